# Forwarded clock skew in the logic's flow

## 1. Failure

The first two runs of the flow bench (`signoff sim signoff/fanburst.toml flow`, 2026-12-22) timed the output words against word_clock_out on the routed design. In the first run the words kept only 0.43 ns of hold at the slow library, against about 2.2 ns for a forwarded clock that leaves with its words. The second run, with a lower placement density, missed hold at the slow library by 0.657 ns on edge_out[37]. At the slow library word_clock_out reached its pin 2.9 ns after the word clock's root edge in the first run and 4.0 ns after it in the second, behind chains of four and seven sg13g2_buf_1 repeaters from the divider flop, while the words reached theirs about 1.2 ns after it.

## 2. Cause

The flow times the words against the word clock itself, because a generated clock on the port stops the resizer (note: forwarded clock in the logic's flow). The port word_clock_out then carried no constraint in the flow, so the resizer buffered its long wire for slew alone and the forwarded clock drifted most of a word behind its data.

## 3. Fix

In the flow the port word_clock_out gets the same maximum output delay as the words, so the resizer keeps it within 2.2 ns of the word clock's root edge like them.

In the third run of the flow bench (2026-12-22) word_clock_out reached its pin 2.2 ns after the root edge at the slow library, behind two repeaters, and the words kept 1.165 ns of hold against it. The forwarded clock still trails its words by about 1 ns, because the bound does not tie the two together.
