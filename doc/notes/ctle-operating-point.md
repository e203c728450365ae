# CTLE and LA operating point

## 1. Failure

Decks holding the CTLE and the LA often stopped before the AC analysis with
"Dynamic gmin stepping failed" and then source stepping failed, for some
codes and not others. Later, at ss, the term bench stopped on a singular
matrix warning at the emitter of the bench's own VCM reference transistor.
Loading the LA with eight real samplers made every corner but tt fail with
each convergence aid tried.

## 2. Cause

The kit's npn13G2 includes self-heating, and ngspice reports that its
temperature limiting function received NaN on the first Newton pass of every
HBT deck, even a lone differential pair. The operating point then depends on
gmin stepping, which sometimes reports a failed stage before a later one
completes. A static clock leaves one latch of every sampler holding, so the
sampler load adds a bistable pair to the operating point.

## 3. Fix

Both benches set a node shunt to ground and try a short list of values
(1e9, 1e10, 1e8 and 1e11 ohm), printing the number of retries as op_retries.
No retry was needed at tt, ss or ff in the final runs. The bench VCM is a
1.75 V source, which is also the far-end common mode. The LA load in the
ctle and term benches is 250 fF of cparasitic per side, and the real sampler
inputs are left to the laff bench, which runs in transient.
