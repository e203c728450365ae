# Stress bench convergence

## 1. Failure

Three fixture runs stopped before any figure was made. The bias fixture's
operating point reported a singular matrix at the sink's gate, and at the slow
corner the clock and sampler fixtures stopped with a timestep too small in an
input transistor (clkrx, then sampler).

## 2. Cause

The bench current sources were given compliance as 1 - exp(-v/0.1) clamped
at zero volts, whose slope jumps at the clamp, and every node of the bias
fixture starts the Newton iteration there. The clock fixture ran with a 10 ps
largest step under 20 ps bench phase edges of 800 mV.

## 3. Fix

The compliance is now a tanh, smooth through zero. The steady runs use a
largest step of 5 ps and a relative tolerance of 1e-4. Under Gear integration
the sampler and clock fixtures still stopped at tt, and under the trapezoidal
rule the sampler stopped at ss, each time in the HBT model. With the tighter
tolerance all five failing decks complete under the trapezoidal rule, and a
run that still stops is repeated once with Gear integration, which the bench
prints.

The stress bench with real loads has since moved to a relative tolerance of
1e-3 and a longer list of repeats (see the note on the stress bench with
real loads).
