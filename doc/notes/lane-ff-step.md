# Lane at the fast corner on the final cells

## 1. Failure

The lane at ff (`signoff sim signoff/fanburst.toml lane --corner ff`, 2026-12-21, runs final_lane_ff and final_lane_ff2) gave no figures. On the codes that the logic found on the model (CTLE code 4, c = 3) every rung of the integration ladder lost its step within the first 6 ns: trapezoidal at 5 ps at 4.26 ns in xctle.xq1, gear at 10 ps at 3.86 ns in xla.xqc1, gear at 4 ps at 5.66 ns in xpi_e1.xqr1, and trapezoidal at 2 ps did not finish within the bench's 40 minutes. The same deck cut to 9 ns also stopped with trtol=1 (5.46 ns), gear with maxord=2 (4.86 ns), xmu=0.3 (4.66 ns), reltol=5e-4 with either method (4.26 and 4.66 ns) and itl4=500 with gmin=1e-11 (4.26 ns), each in an input pair of the CTLE or the LA. With CTLE code 5 in place of 4 it stopped at 3.56 ns in xctle.xq1, and with the clock converter's inputs back in their first order at 4.26 ns.

The CI run of 2026-12-21 (`.ci/run` on a clean clone, commit 6156abc) ran the ff lane on the codes of the final loop (CTLE code 5, c = 33) with the ladder of trapezoidal at 5 ps, gear at 10 ps and gear at 4 ps. They stopped at 6.96 ns in xla.xqc1, 6.56 ns in xd0.xqm1 and 11.46 ns in xla.xqa1a.

## 2. Cause

Not found. The stops fall where the first edges of the preamble reach the front end, in the CTLE's and LA's input pairs, and neither the CTLE code nor the clock converter's wiring moves them. The last ff lane that ran through (2026-12-21, 01:08, CTLE code 5, c = 65, 0 errors in 143 bits) ran on the CTLE before its emitter capacitors were enlarged for the slow HBT with fast passives (doc/notes/crossed-ctle-slow_rcfast.md), but the same deck cut to 9 ns on the earlier capacitors stopped too, at 4.66 ns in xctle.xq1, so that change is not the cause. Among what differs from the run that ended, the interpolator codes (c = 3 against 65) were not tried.

## 3. Fix

None yet. The lane rows at ff stand in the pending list with this note.
