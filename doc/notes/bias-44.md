# Bias outputs for every tail

## 1. Failure

The slice has 44 tail references (ctle 1, la 1, clkrx 4, pi 4, sampler 8,
divider 1, demux 8, c2c 17), but the bias cell had 32 outputs. The lane and
the characterisation ended the outputs they did not use in 10 kohm
resistors, and the clkrx inputs were only terminated, so the full slice
could not be biased. The bias bench held every output at an ideal voltage,
so no bench loaded an output with the input it serves.

## 2. Cause

The output count was sized for the cells that the lane carries, not for
the slice.

## 3. Fix

The bias cell has 44 outputs (ib0 to ib43) and no spare. The gate line
carries about 24% more gate area, so its filter grows from 25 x 25 um to
28 x 28 um of cap_cmim and its wiring estimate from 60 fF to 80 fF. The
output devices are unchanged.

A deck takes one output for each tail it carries. Where it lacks a cell,
the output ends in that cell's reference diode (lane.BIAS_INPUTS, which the
unit tests hold to the cells), so the lane ends its 14 missing c2c outputs
in c2c diodes and uses all 44 outputs exactly once. The characterisation
ends its leftover outputs in c2c diodes, the input that most outputs serve.
The dummy divider clock inputs take no output (see the divider dummy note).

The bias bench keeps its instance with every output at both ends of the
compliance range (0.5 V and vcc - 0.6 V) and adds a second instance whose
outputs each end in the reference diode of the cell they serve, in the
slice's order. bias.error_pct is the worst current or vcm error of both.
The table gives the bench's figures (signoff sim signoff/fanburst.toml bias,
runs tails-bias-tt, tails-bias-ss and tails-bias-ff of 2026-12-21).

| Corner | Worst error, compliance ends | Current error, served | vcm error, served | Served pins | Power |
|---|---|---|---|---|---|
| tt | 0.39 % | 0.33 % | 0.22 % | 0.64 to 1.23 V | 9.36 mW |
| ss | 0.45 % | 0.24 % | 0.34 % | 0.73 to 1.39 V | 8.62 mW |
| ff | 0.44 % | 0.42 % | 0.33 % | 0.58 to 1.12 V | 10.18 mW |

The 12 added outputs raise the cell's power by 1.5 mW at tt (7.86 mW
before). The stress bench's bias fixture loads every port with a diode and
gave 0.395 V of base-collector forward bias in xbias.xqs at ff and 105 C,
as before (run tails-stress-ff).
