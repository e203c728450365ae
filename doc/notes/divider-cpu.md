# Divider bench CPU time

## 1. Failure

The divider bench took 44.8 CPU seconds at tt, 130 at ss and 141 at ff
(signoff sim signoff/fanburst.toml divider, 2026-12-21), where a block bench
must stay under 45 seconds a run with both temperature ends together. The ff
run needed one retry at 105 C.

## 2. Cause

The deck holds the divider, eight demux loads and the clock c2c, about 280
npn13G2 devices with self-heating, and each 22.7 ns transient took 2,809 time
points and 10,387 Newton iterations at tt. Device evaluation took more than
half of the time and the sparse factorisation a fifth. A 10 ps step limit alone
allows 2,270 points, and the two PULSE clock sources added the rest, because
each of their four corners a period is a breakpoint that restarts the step.

Steps of 15 and 20 ps stop with a timestep too small at the first clock edge
or during the supply ramp, so the 10 ps limit stays. At ff and 105 C a 10 ps
run stops at its first clock edge under trapezoidal and Gear integration
alike, with or without KLU, with another reltol or abstol, and with a larger
gmin. Newton fails at every step size down to 1e-23 s in a demux clock
transistor or a bench follower. Whether it stops depends on where the time
points fall against the edge. A 6 ps run went through, a 7 ps run passed its
first 4 ns, and 6.5 and 8 ps runs stopped. A 5 ps run goes through, as a 5 ps
run with a tighter reltol did before.

Moving the clock start or shortening the four settling periods would move
the figures, because the supply current still drifts with a time constant of
about 2 ns for the first 20 periods after the clock starts.

## 3. Fix

The bench clock is a B source, a clipped sine with rounded corners. Its edges
are the 25 ps linear ramps of the PULSE sources, with the same crossings and
20 ps 10-90 % time, and it holds the PULSE level until the trough before the
first edge. With no breakpoints every step sits at the 10 ps limit, 2,281
points a run.

Gear integration at a uniform 10 ps step lags a 2 ps run by about 1 ps on the
output crossings, so the bench now integrates with the trapezoidal rule,
which stays within 0.2 ps. KLU halves the factorisation time (2.9 s against
6.0 s on the same tt deck). A run that stops is repeated at 5 ps, then under
Gear at reltol = 1e-4 and 2 ps without KLU in case an operating point fails
under it.

The table below compares the bench before and after at each corner (signoff
sim, 2026-12-21, 04:18 to 04:26 before and 04:49 to 04:52 after, the machine
at a load average of 5 to 7). The second end of ss is -5 C and of ff 105 C.
The 2 ps column is a scratch run of the new tt deck with a 2 ps step limit.

| Figure | tt before | tt after | tt 2 ps | ss before | ss after | ss other end before | ss other end after | ff before | ff after | ff other end before | ff other end after |
|---|---|---|---|---|---|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| periods | 49 | 49 | 49 | 49 | 49 | 49 | 49 | 49 | 49 | 49 | 49 |
| delay oa (ps) | 30.5 | 30.3 | 30.3 | 38.5 | 39.0 | 35.7 | 36.3 | 24.2 | 24.5 | 25.9 | 26.0 |
| delay ob (ps) | 45.1 | 45.4 | 45.2 | 60.7 | 60.7 | 54.1 | 54.4 | 34.5 | 34.6 | 38.7 | 38.8 |
| delay oc (ps) | 50.5 | 49.8 | 49.9 | 69.0 | 68.4 | 60.2 | 59.3 | 38.3 | 38.1 | 43.9 | 44.0 |
| ob duty (%) | 49.99 | 49.99 | 49.99 | 49.99 | 49.99 | 49.99 | 49.99 | 50.08 | 50.00 | 49.99 | 49.99 |
| oa swing (V) | 0.267 | 0.270 | 0.267 | 0.289 | 0.287 | 0.278 | 0.276 | 0.248 | 0.248 | 0.253 | 0.254 |
| ob swing (V) | 0.257 | 0.258 | 0.259 | 0.275 | 0.275 | 0.267 | 0.268 | 0.240 | 0.241 | 0.245 | 0.245 |
| oc swing (V) | 0.281 | 0.280 | 0.281 | 0.308 | 0.307 | 0.296 | 0.294 | 0.258 | 0.258 | 0.266 | 0.266 |
| ob below vcc (V) | 0.850 | 0.848 | 0.849 | 0.791 | 0.791 | 0.879 | 0.878 | 0.873 | 0.872 | 0.780 | 0.780 |
| oc below vcc (V) | 0.845 | 0.845 | 0.845 | 0.786 | 0.787 | 0.874 | 0.875 | 0.869 | 0.869 | 0.775 | 0.776 |
| power (mW) | 9.938 | 9.891 | 9.891 | 8.507 | 8.480 | 8.119 | 8.070 | 11.890 | 11.862 | 12.316 | 12.300 |
| retries | 0 | 0 | 0 | 0 | 0 | | | 1 | 1 | | |
| CPU (s) | 44.8 | 29.8 | 108.6 | 130 | 41.0 | | | 141.1 | 52.7 | | |

The delays moved by up to 0.9 ps. At tt the old Gear steps were up to 0.6 ps
off the 2 ps run, and the new steps are within 0.2 ps of it. The power is a
plain mean over the time points, and the PULSE runs crowded points at the
clock edges, where the supply current differs. The time-weighted mean of the
old tt run is 9.891 mW, as the new bench gives. The swings are read half way
between output edges, 30 ps after the opposite clock edge, on the tail of its
kickback, where the level moves by about 1 mV a picosecond, so they move by 1
to 3 mV with the time grid.

The ff run still needs its retry at 105 C, and at 52.7 s it stays above the
45 s budget. A 6 ps retry would save about 6 s, but it has been tried in one
scratch run only.
