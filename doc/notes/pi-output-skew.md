# PI: output duty error

## 1. Failure

The duty error is the time from a rising zero crossing of the interpolator's differential output to the falling one, less half a period, so it is the skew between the two outputs' crossings as the samplers see them. Two failures were found.

At the bench start, the samplers in the transistor lane on each interpolator's minus output decided 1.6 to 3.4 ps after those on its plus output, and the pi bench showed the same sign of error at the interpolator itself. With code 0 held, the falling crossing came 3.1 ps less than half a period after the rising one, averaged from 6 to 9 ns (scratch runs of the pi bench's sweep deck with constant code pins, tt, 2026-12-21).

On the drawn interpolator, the lane's interpolators showed duty errors of up to 2.6 ps with self-heating off (output_skew_pi_d1_ps -2.24 at tt, output_skew_pi_d0_ps -2.58 at ss and -2.06 at ff, CI run of commit b87c046), where the schematic lane gave under 0.02 ps and a deck of the drawn interpolator alone 0.66 ps at tt.

## 2. Cause at the bench start

The start-up error is not a mismatch in the interpolator or in its loads. The runs below change one thing at a time on the same deck (tt, code 0, 6 to 9 ns).

| Run | Duty error at the output (ps) |
|---|---|
| bench deck, no sampler or divider load | -3.14 |
| bench deck with its loads, gear integration (the trapezoidal run stopped at 3.9 ns) | -3.22 |
| 2.5 ps time step | -3.15 |
| code 64 (output inverted) | +3.14 |
| interpolator inputs swapped | +3.14 |
| clock receiver inputs swapped | +3.14 |
| self-heating off in every npn13G2 (selft=0) | 0.000 |

The error follows the polarity of the bench phases, whichever block inverts them, and vanishes without self-heating. The operating point is solved with the bench phases standing still, so one transistor of every clock receiver and interpolator pair carries the whole tail current and starts about 10 K hotter than its partner. Its lower VBE makes the edges it starts come early until both transistors reach the same mean temperature. The kit's thermal time constant for these devices is about 5 ns, and through the chain of stages the error decays over tens of nanoseconds. The table below gives the decay in a 40 ns run of the same deck without loads.

| Time (ns) | 5 | 8 | 12 | 16 | 20 | 25 | 30 | 36 |
|---|---|---|---|---|---|---|---|---|
| Duty error at the output (ps) | -3.84 | -2.76 | -1.85 | -1.26 | -0.87 | -0.56 | -0.35 | -0.20 |

In the chip the bench phases never stop, so the pairs share their heat and the outputs carry no such error.

## 3. Cause on the drawn interpolator

The pi bench now reads the duty error of every code in its sweep. A code entered by more than bit 0 is still moving at the falling edges around its measured edge (up to 4.6 ps of apparent error on the schematic at tt), so the error is read on the 64 codes entered by a change of bit 0 alone, as the mean of the falling crossings before and after the measured rising one, less that rising crossing. On the schematic these codes read 0.32 ps at most, which is the resolution of the reading. On the extraction the error follows the quadrant. The table below gives the mean over each quadrant's odd codes and the largest reading (pi bench, no mismatch samples, 2026-12-21, on the reduced extraction of the present layout and, with --schematic, on the schematic).

| Run | Quadrant 0 (ps) | Quadrant 1 (ps) | Quadrant 2 (ps) | Quadrant 3 (ps) | Largest (ps), code |
|---|---|---|---|---|---|
| schematic, tt | -0.03 | +0.02 | +0.01 | +0.02 | 0.32, code 5 |
| extraction, tt | +0.69 | -0.14 | -0.57 | -1.42 | 2.76, code 99 |
| extraction, ss | +0.27 | -0.94 | -1.13 | -2.10 | 3.19, code 99 |
| extraction, ff | +0.62 | +0.37 | -0.42 | -0.92 | 2.25, code 99 |

The lane's figures lie in this range, so the difference between the lane and a deck of the block alone can come from the codes each runs on. It does not come from self-heating, which is on in these runs and off in the lane's, since the scratch decks below read almost the same error without it.

Scratch decks of the pi bench with one code held for 30 periods and a balanced start gave the duty error at each stage below (extraction, tt, 2026-12-21). Each variant moves chosen couplings of the reduced extraction to ground on both of their nets.

| Netlist | Code 99 (ps) | Code 17 (ps) |
|---|---|---|
| reduced extraction | -2.33 | +0.57 |
| sump to cqn (9.47 fF) grounded | -0.33 | +0.07 |
| ta to cqp (15.99 fF) grounded | -2.34 | +0.57 |
| cip to cin and cqp to cqn (30.7 and 46.0 fF) grounded | -2.34 | +0.60 |
| sump to cqn grounded, 4.34 fF added on sumn | -0.27 | +0.07 |
| reduced extraction, self-heating off in every npn13G2 (selft=0) | -2.37 | +0.63 |

The error already stands at the summing node (-2.38 ps at code 99) and passes through the restoring stages and followers unchanged. Its cause is the 9.47 fF coupling between sump and cqn, the emitter of the Q-negative cascode, where sumn has no coupling larger than 1.6 fF to any cascode emitter. The summing node's swing drives a current through it into the cascode. The Q pair steers that current back to sump or sumn in step with the Q clock, so the returned current is the product of two clocks, which holds an even harmonic and moves the rising and falling crossings apart. How much of that current reaches the pair, and in which phase against the Q clock, depends on the code, so the error changes in size and sign from one quadrant to the next. The 4.3 fF difference in wiring to ground between sump and sumn does almost nothing on its own (code 99 moved from -0.33 to -0.27 ps), because a linear load on one side adds no even harmonic.

## 4. Fix

The pi bench's transients hold both sides of every bench phase at their crossing for the first 0.1 ns, so the operating point splits each pair's current evenly and no start-up error builds up. The lane's bench phases grow from zero swing over their first 300 ps (lane.clock_envelope), which the characterisation's clock runs share, and the lane prints each interpolator's duty error over its measured time (output_skew_pi_d0_ps and the three others).

The drawn error must be removed in the layout. sump and sumn must not run beside any cascode emitter, switch node or bus, or must run beside them equally, since a coupling from a summing node to a node that carries a steered current turns into an even harmonic. The pi bench prints the largest reading over the odd codes as pi.output_skew_ps, with its code as pi.output_skew_code, so the redrawn cell can be judged on it.
