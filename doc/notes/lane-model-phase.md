# Model phase against the transistor lane

## 1. Failure

The phase gap is the sum of two shifts, which the lane prints as
centre_shift_ps (transistor eye centre at the sampler inputs less the
model's) and clock_shift_ps (D0's clock crossing in the lane less the
clock-path run's delay at the chosen code). In the first complete
transistor run at the typical corner they were -8.2 ps and -6.1 ps, and
the gap read 0.044 UI. In the latest run, with later CTLE and sampler
cells, they were -1.8 ps and -7.1 ps, and the gap read 0.029 UI. Both are
within the specification's 0.1 UI, but the clock shift takes most of it.

## 2. Cause

The model passes the data through the LA's small-signal response and then
limits it. A saturated stage crosses zero sooner than its small-signal
group delay suggests, so the model's centre is late when the CTLE drives
the LA hard. The clock shift first looked like a load difference, because
the clock-path run fed its interpolator from a bench reference and loaded
the clock receivers with a capacitor in place of pi_d1. With the bias cell
and both interpolators in that run the shift stayed at about 7 ps, so its
cause is still open. The lane's samplers see toggling data and the
clock-path run's samplers static data, which is the main difference left.

## 3. Fix

The clock-path run now carries the bias cell and both interpolators, so
that the lane's loads are met. No fix for the remaining clock shift has
been tried. The LA's large-signal delay is a limit of the model's form.
