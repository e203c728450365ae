# PI bench: CPU time per run

## 1. Failure

The pi bench took 189 CPU seconds at tt and 129 to 152 on the five mismatch samples (signoff sim signoff/fanburst.toml pi, tt with its samples, 2026-12-20), where the bench budget allows under a minute a run and CI needs about 45 seconds. The bench now takes about 125 to 135 seconds a run, which is still about three times that.

## 2. Cause

The sweep costs about 0.7 CPU seconds per 400 ps period at a 5 ps largest step, with about 109 time points and 3.5 Newton iterations per point. The interpolator cell itself (104 sg13_lv devices, 24 npn13G2 and 55 rppd) takes most of each iteration, and the real loads (two samplers and the divider) about a quarter. A sweep cannot hold a code for less than one period, and 128 codes with their extra holds come to 172 periods.

The following were tried on the tt deck and dropped.

| Change | Effect on cost | Effect on figures | Reason to drop |
|---|---|---|---|
| Largest step 6, 8, 10 or 20 ps (also with trtol=1 or gear) | no full run | no figures | the transient stops with a timestep too small in an npn13G2 of the clock receiver or interpolator, after 3 to 8 ns |
| Largest step 7 ps | 11 % fewer iterations | no full run | stops at 2.5 ns once the bench phases are smooth, so no margin |
| One period for codes that move three or more weight bits | 28 periods fewer | smallest step 0.72 ps instead of 1.71 ps, INL within 0.0001 UI | the codes are not settled after one period |
| Bench phases without breakpoints (trapezoid with 1 ps rounded corners) | 22 % fewer points, 98 CPU seconds at tt | INL 0.0523 UI instead of 0.0489, smallest step 1.10 ps instead of 1.71 ps | the figures move by more than a few thousandths of a UI |

Most of the time points below 5 ps fall on the 20 ps edges of the bench phases, where every PULSE corner is a breakpoint. The figures depend on those points, so they stay.

## 3. Fix

The bench runs one transient where it ran two. At tt the five skewed code changes are taken inside the sweep, each held five periods, in place of a second 55-period transient. Code 0 settles for six periods in place of nine.

The table below compares the old and the new bench on the same corner decks and cell netlists (the old tt and sample figures from signoff sim, the others from scratch runs of each bench, 2026-12-20). CPU seconds depend on the load of the machine, and both columns were taken under a similar load.

| Run | INL old (UI) | INL new (UI) | Smallest step old (ps) | Smallest step new (ps) | CPU old (s) | CPU new (s) |
|---|---|---|---|---|---|---|
| tt | 0.0489 | 0.0489 | 1.709 | 1.708 | 189 | 134 |
| ss | 0.0519 | 0.0521 | 0.411 | 0.411 | 127 | 124 |
| ff | 0.0622 | 0.0605 | 1.515 | 1.513 | 145 | 130 |
| tt, mismatch sample 1 | 0.0501 | 0.0503 | 1.614 | 1.608 | 129 | 125 |

Every run keeps 128 monotonic codes. The phases of single codes differ by up to 0.26 ps between the two benches, because their time grids differ, and at ff that moves the INL by 0.0017 UI.

With the divider's clock level shift in place, signoff sim signoff/fanburst.toml pi gave the figures below, one run at a time on a quieter machine (2026-12-20).

| Run | Monotonic codes | INL (UI) | Smallest step (ps) | CPU (s) |
|---|---|---|---|---|
| tt | 128 | 0.0490 | 1.705 | 113 |
| ss | 128 | 0.0521 | 0.403 | 103 |
| ff | 128 | 0.0606 | 1.521 | 90 |
| tt, mismatch sample 1 | 128 | 0.0504 | 1.623 | 83 |
| tt, mismatch sample 2 | 128 | 0.0516 | 1.761 | 94 |

The remaining cost is set by the cell's device count and the 5 ps step that its npn13G2 devices need. The redrawn cell is the place to look again, for example at the number of decode devices per weight bit.

The bench phases were later made smooth after a PULSE start, once a 2.5 ps reference run showed that the old phase table, not the smooth one, carried the larger error. The note PI bench: time grid and breakpoints records that comparison.
