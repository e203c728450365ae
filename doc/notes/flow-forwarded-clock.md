# Forwarded clock in the logic's flow

## 1. Failure

The first run of the stock OpenROAD flow on the logic (`make flow`, 2026-12-21) stopped in timing-driven global placement. The resizer warned that it failed to trace the timing path for the load word_clock_out while it buffered that port's output buffer, and OpenROAD then aborted on an assertion in the timer's required-time search (signal 6 in Rebuffer::fullyRebuffer).

## 2. Cause

The constraints put the forwarded clock, a generated clock divided by two from the word clock, on the port word_clock_out. The port is driven by the divider flop through the output buffer that the flow inserts, so the buffer's net is at once a clock and a data net, and the resizer cannot rebuffer it.

## 3. Fix

The constraint file creates the generated clock only when FANBURST_FORWARDED_CLOCK is set to 1, which the flow bench does in its own timing sessions on the routed design, one library corner at a time. In the flow the output words are timed against the word clock with the same budgets. That view is pessimistic on setup and optimistic on hold by the forwarded clock's own delay to its pin, about 1 ns, and the hold side keeps more than 2 ns either way. The second run went through placement with this change.
