# clkrx tail current

## 1. Failure

clkrx had a 790 ohm rppd tail, so its current and swing followed the bench
phases' common mode, VBE and the rppd corner. The design review put the
swing near 230 mV. A deck run by hand (one clkrx on the lane's bench phase
source, loaded by the inputs of two interpolators, at each corner's
libraries, 2026-12-21) gave 243 mV at ss and -5 C and 303 mV at ff and
105 C, outside the 250 to 300 mV CML level at both ends.

## 2. Cause

The tail node sits one VBE below the high input level, which the bench
sets, so the tail current is that level less a VBE over the resistor. The
swing then moves with the bench, with temperature and with the load
resistors' corner together.

## 3. Fix

The tail is an sg13_hv nMOS that mirrors ibias (w=36u l=0.5u against a
w=1u l=0.5u diode, 1.8 mA from 50 uA), so its current no longer follows
the input. It is hv because the tail node sits at 1.25 to 1.61 V, beyond
sg13_lv, and an npn tail biased from ibias had saturated while VCC ramped
up. A MOS tail has no base-collector junction to forward-bias, and the
input pair keeps its levels. The ibias pin sits at 1.12 to 1.39 V, inside
the bias outputs' compliance range.

The table gives the single-ended swing from the same hand-run deck.

| Corner | Temperature | Swing | Tail node |
|---|---|---|---|
| tt | 27 C | 275 mV | 1.41 V |
| ss | 105 C | 292 mV | 1.34 V |
| ss | -5 C | 294 mV | 1.26 V |
| ff | -5 C | 257 mV | 1.52 V |
| ff | 105 C | 255 mV | 1.61 V |

The remaining spread follows the load resistors, since the tail current is
now fixed. The stress bench met its rows after the change (signoff sim
signoff/fanburst.toml stress, runs tails-stress-tt and tails-stress-ff of
2026-12-21). The table gives its figures.

| Corner | Collector-emitter | Base-collector forward bias | sg13_lv device |
|---|---|---|---|
| tt | 1.413 V (xctle.xq3) | 0.331 V (xpi.xqip2) | 1.251 V (xcd.xm11) |
| ff, both ends | 1.440 V (xphd.xq1f, -5 C) | 0.395 V (xbias.xqs, 105 C) | 1.318 V (xctle.xmc1, 105 C) |

No clkrx device is the worst in any figure, at power-up or in steady state.
The pi bench does not print the clkrx swing yet.
