# Bias VCM regulator at power-up

## 1. Failure

With vcc ramped from 0 in 100 ns and the far end pushing its common-mode
current, the sense device QS showed 1.06 V of base-collector forward bias
while vcc passed 2.1 V. A later run with the far-end current limited still
showed 0.8 V near vcc = 0.9 V.

## 2. Cause

Three effects added up. The follower tail was a mirror of the reference, so
the sink gate was not pulled down until the reference had headroom, and vcm
followed the pushed current upwards. The compensation capacitor held sense at
ground while vcm rose, so QS saturated. The 100 uA reference also needs about
150 ns to pull the mirror gate line (about 15 pF) down from vcc, so at a
100 ns ramp the mirror was still off when vcc reached its final value.

## 3. Fix

RG (8 kohm to vss) replaces the follower tail, so the sink is on as soon as
vcm exceeds its threshold. The compensation capacitor and its zero resistor
return to vcc, so sense rises with the supply. The stress bench ramps the
supplies in 1 us, which is still faster than an on-chip regulator, and models
the far end as a source that cannot lift vcm above three quarters of vcc. The
worst base-collector forward bias in the bias fixture is then 0.26 V at ss and
ff (power sequence of the stress bench, run outside signoff with the existing
cells).
