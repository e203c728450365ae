# laff bench operating point and time step

## 1. Failure

With the mismatch models the bench stopped before its first time point.
At ss every sample reported that dynamic gmin stepping failed, which the
spice runner then treated as a failed run, although true gmin stepping
converged. The runner now accepts such a recovered stage. A second kind of stop came later in the run: at ss with mismatch
the transient reported a timestep too small in an HBT of the LA input pair
or of a sampler, each time at a clock source corner.

## 2. Cause

The first Newton pass sends the self-heating HBT model to NaN. Nodesets on
the latch outputs, the bias pins and the LA outputs cure the samplers and
the LA each on its own, and the whole deck at tt, but not the whole deck at
ss. Neither rshunt, itl1 nor a transient operating point helped there. The
2 kohm rppd that lifted the sampler's bias pin also reached the resistor
model's vmax during those iterations. The later stops depend on the largest
step: the same ss sample completed at 2 ps and stopped at 4 ps.

## 3. Fix

The bench sets those nodesets, and the sampler mirror is now a
long-channel diode on the pin itself, without the series resistor. A run
that stops at the 4 ps step is repeated once at 2 ps, and the bench prints
the count as retries. A 5 ps step stopped at tt in the LA, while 4 ps
differed from 2 ps by at most 18 mV on the sampler outputs at tt.

Ramping vcc from zero with every source hung from it gave a clean
operating point at every corner and sample, but the wide mirror gates of
the LA and the samplers are kicked up through their drain capacitance
during the ramp. The LA bias pin was still 0.1 V high 4 ns later, with the
supply current 10% high, so the ramp was removed. With the nodesets and
the new mirror, two ss mismatch samples completed, each after one or two
retries at 2 ps, which doubles their CPU time.
