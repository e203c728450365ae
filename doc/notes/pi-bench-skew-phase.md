# PI bench: skewed carry late in the period

## 1. Failure

With the skewed code changes placed 40 ps after the output edge of the code being left, the 15 to 16 change moves one output period by 2.71 steps at tt and the next one by -1.65 steps (signoff sim signoff/fanburst.toml pi --corner tt, 2026-12-20, skew_max_steps = 2.71). A code change with 20 ps of skew between its bits may move a period by two steps at most. The separate skew transient used before reported 1.21 steps.

## 2. Cause

The earlier skew transient placed every change 40 ps after the edge of code 0, so each change fell somewhere else in the period of the code it left, from 10 ps before that code's edge (15 to 16) to about 250 ps before it (95 to 96). The move depends on where the change falls. The table below gives the 15 to 16 move at tt, from short runs of the same deck up to code 20 (2026-12-20).

| Change against the edge of code 15 | Skew | Largest move (steps) |
|---|---|---|
| 60 ps before | 20 ps | 1.47 |
| 10 ps before | 20 ps | 0.71 |
| 40 ps after | 0 | 1.04 |
| 40 ps after | 20 ps | 2.71 |
| 140 ps after | 20 ps | 3.44 |

Without skew the move is the code's own step. With w4 and s1 leading, the 16 units of w4 still reach Q before the 15 units of w3..w0 leave it, and the summing node briefly holds part of code 31. How far that moves an output edge depends on how close to a crossing of the summing node it arrives.

## 3. Fix

The cell is not changed here, because it is being redrawn. The bench now places every skewed change at the same point, 40 ps after the previous code's edge, and prints the miss. The code bits still reach the interpolators without retiming. Retiming beside each interpolator fixes where in the period a change lands and sets the skew that is left, and the redrawn cell must keep the move under two steps at that point. CHANGE_AFTER in the bench must then follow the retiming phase.
