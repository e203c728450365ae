# CTLE slicing level and edge skew

## 1. Failure

In the first transistor lane at tt the CTLE output's best slicing level was
+14.8 mV with no mismatch, and falling edges reached the sampler inputs
about 7 ps after rising ones (14 ps in the preamble). Most decision errors
past the edges of the phase scan were zeros read as ones.

## 2. Cause

Two causes add up, and the pattern is by far the larger one. A path that is
linear and symmetric still shifts both figures when the pattern is not
balanced, because the intersymbol interference of the long channel differs
before rising and falling edges. The lane's driver also starts from an
operating point at a 1, so the channel's baseline is still settling during
the preamble (a mean of +9.6 mV differential at the pads). A front end that
is symmetric gives exactly opposite figures for a pattern and its
complement, so half their sum is the circuit's own part.

The following table gives both parts from a scratch front fixture (driver,
long channel, rx_term, CTLE at code 4, LA into 250 fF per side) at tt, with
the CTLE as it was.

| Window | Pattern's level | Circuit's level | Pattern's skew at the LA | Circuit's skew at the LA |
|---|---|---|---|---|
| PRBS7 | 22.5 mV | 1.0 mV | 5.5 ps | 0.13 ps |
| preamble | 20.4 mV | 1.7 mV | 12.2 ps | 0.9 ps |

The circuit's part came from the c2 switch of stage 2. Its single n-well was
tied to e2p, so e2p carried 40 fF more than e2n, and the switch's body
effect depended on the sign of the emitter voltage. With that switch
balanced by hand in the fixture, the circuit's part fell to 0.05 mV and
0.05 ps in both windows.

## 3. Fix

The c2 switch is now two halves of 100 um (XMC1, XMC2), each in its own
well, tied to opposite emitters, and the well load is shared equally
between e2p and e2n. The ctle bench runs the pattern and its complement over
the long channel at code 4 and prints the circuit's part, and the pattern's
own figures beside it. The functions are in fanburst.asymmetry
(slicing_level, edge_skew, balanced).

The following table gives the ctle bench's figures with the final CTLE and
LA (signoff sim ctle, 2026-12-21). The circuit's part stays under 0.01 mV
and 0.01 ps at every corner.

| Corner | slicing_level_mv | edge_skew_ps | pattern_slicing_level_mv | pattern_edge_skew_ps |
|---|---|---|---|---|
| tt | 0.003 | -0.001 | 24.93 | 7.06 |
| ss | 0.003 | -0.001 | 11.04 | 5.84 |
| ff | 0.003 | -0.001 | 183.6 | 8.90 |

At ff the pattern's own eye at code 4 opens widest far above its centre,
and its complement's far below, so the pattern's level there says little.
The lane's figures over its counted bits hold the pattern's part, so they
will stay near the pattern's figures above until the lane's pattern is
balanced or its complement is run.
