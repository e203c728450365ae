# PI: output duty error at the bench start

## 1. Failure

In the transistor lane the samplers on each interpolator's minus output decide 1.6 to 3.4 ps after those on its plus output. The pi bench shows the same sign of error at the interpolator itself. With code 0 held, the differential output's falling crossing came 3.1 ps less than half a period after its rising crossing, averaged from 6 to 9 ns (scratch runs of the pi bench's sweep deck with constant code pins, tt, 2026-12-21).

## 2. Cause

The error is not a mismatch in the interpolator or in its loads. The runs below change one thing at a time on the same deck (tt, code 0, 6 to 9 ns).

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

From 6 to 9 ns the error is -0.7 ps at the summing node and -3.1 ps at the output, because every pair in the chain, the two restoring stages included, started with one side hot. In the chip the bench phases never stop, so the pairs share their heat and the outputs carry no such error.

## 3. Fix

The interpolator is not changed for this finding. The pi bench's retimed transient holds both sides of every bench phase at their crossing for the first 0.1 ns, so the operating point splits each pair's current evenly and no start-up error builds up. It prints pi.output_skew_ps, the duty error averaged over the last three periods of its 16 measured code holds, which reads -0.002, 0.073 and -0.001 ps at tt, ss and ff (note PI: code retiming bank, section 4). The sweep keeps its old start, so its first codes still carry the decaying error.

The lane's bench phases also started from a standing operating point, so its measured gap between the minus and plus samplers most likely held this start-up error. They now grow from zero swing over their first 300 ps (lane.clock_envelope), which the characterisation's clock runs share, and the lane prints each interpolator's duty error over its measured time (output_skew_pi_d0_ps and the three others).
