# Loop decision paths at the slow corner

## 1. Failure

The burst sequencer, the loop filter and the interpolator code registers must each close in one 3.2 ns word-clock cycle at the slow corner with a 5 % derate. A quick mapping of the whole logic (yosys 0.69 with read_slang, synth, dfflibmap and abc on sg13g2_stdcell_slow_1p08V_125C, then OpenROAD repair_design and repair_timing without placement or wire parasitics, 3.2 ns clock, derate 1.05 late and 0.95 early, ports at zero delay, 2026-12-21) gives these worst slacks:

| Module | Before the changes | After the changes |
|---|---|---|
| burst_sequencer | -2.42 ns (wait_count) | -0.65 ns (state) |
| burst_sequencer, calibration | -1.68 ns (cal_failed) | -0.36 ns (best_run) |
| loop_filter | -4.17 ns (freq) | -1.13 ns (freq) |
| pi_outputs | +0.01 ns | -1.30 ns (pi_e0_w) |

Plain OpenSTA on the unbuffered netlist is dominated by the reset net (one inverter driving 234 flops, 3.6 ns), so the table is taken after buffering. The netlists and reports are not kept.

## 2. Cause

Every remaining path starts at the vote or transition counts of the word that arrives at the edge, and decides at the same edge: the sign of the vote sum (early and late counts plus the sum of the words before) picks the phase, freq or search candidate, and the detection sums pick the half-UI move. The sign arrives about 3.0 ns after the clock. The code loads add the candidate, override and reflection multiplexers of the interpolator codes behind it, which cost pi_outputs its slack.

Loading the codes from the next phase on tracking decisions as well, with the data offset folded into the phase candidates, missed by 2.97 ns at pi_d0_w, so tracking decisions still reach the codes a word after the phase.

## 3. Fix

These are in: registered acquisition time-out compare, registered load candidates, carry-selected phase candidates (the fraction's carry picks one of four sums of c), limited freq candidates, a parallel-prefix vote sum taken from the early and late counts, and calibration bookkeeping in two cycles (the code's result, widest width and next code a cycle after its last point).

The paths above still miss the cycle. Registering the signed vote count (early less late) in the vote counter was tried alone in the same mapping and did not help (pi_outputs -1.56 ns), because the detection sums then set the path. Two changes remain untried: the sequencer registering detect_min less the previous word's transitions, so detection compares one count, and pi_outputs taking the reflected switch words of each load candidate, so a load adds one multiplexer behind the sign.
