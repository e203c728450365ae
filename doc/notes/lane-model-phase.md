# Model eye centre against the transistor lane

## 1. Failure

At the typical corner the model placed the eye centre at the sampler inputs
8.2 ps later than the transistor lane showed it, and the interpolator's
clock reached D0 6.1 ps earlier in the lane than in the clock-path run. The
two nearly cancelled, and the phase gap read 0.044 UI against its limit of
0.1 UI (signoff sim signoff/fanburst.toml lane --corner tt, first complete
transistor run).

## 2. Cause

The model passes the data through the LA's small-signal response and then
limits it. The LA is saturated by the CTLE's output, and a saturated stage
crosses zero sooner than its small-signal group delay suggests, so the
model's centre is late. The clock-path run fed its interpolator from an
ideal 50 uA reference and loaded the clock receivers with a capacitor in
place of pi_d1, while the lane has the bias cell and both interpolators.

## 3. Fix

The clock-path run now carries the bias cell and two interpolators on the
clock receivers, stepping through codes a quadrant and half a step apart,
so the lane's loads are met and every fourth code is measured. The LA's
large-signal delay is a limit of the model's form and is left to the
model; the lane prints it as centre_shift_ps.
