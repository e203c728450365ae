# Lane operating point with latches

## 1. Failure

The lane deck with every cell on the full supplies did not reach an
operating point. Dynamic gmin stepping, true gmin stepping and source
stepping all failed, and the transient stopped at its first time point in
the CTLE's input pair. A front-end AC deck whose LA drove eight samplers
converged only after dynamic gmin stepping had reported a failure, which the
spice runner then treated as a failed run. The runner now accepts a stepping
failure that a later stage recovers.

## 2. Cause

A latch that holds at the operating point is bistable, and with balanced
data or a divider loop its symmetric solution is where Newton lands. The
kit's HBT model with self-heating also sends the first Newton pass to NaN
when an ideal source sits on a base. Ramping every cell from zero does not
help either, because the interpolator's own cascode bias then takes about
5 ns to settle, and its delay drifts by a few ps while it does.

## 3. Fix

Only the cells with latches (sampler, divider, demux, c2c, deser, wclk) sit
on rails that ramp from zero in 0.5 ns. Every other cell, and bias, starts
from its operating point, and measurements begin 2 ns into the run. Each
deck carries `.options rshunt=1e9`, with 1e10 and 1e8 tried in turn, and the
first transient step is 10 ps, since 1 ps failed at the initial time point.
The front-end AC run loads the LA with the samplers' charge-equivalent input
capacitance, measured in the pin-load run, instead of the samplers.

The split rails were later replaced by one VCC for every CML cell, started from its operating point at 60 % of VCC (note "Lane stop at the fast corner").
