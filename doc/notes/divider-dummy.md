# Dummy divider clock inputs

## 1. Failure

Only pi_e0 clocks the divider. The other three interpolators carried a
capacitor on each output in place of the divider's clock inputs, sized as
the charge-equivalent capacitance of one ca and one cb pin, in the lane and
in the characterisation of the clock path. A capacitor draws none of the
clock pins' DC current (about 100 uA an output through the level-shift
shunts) and none of the base charge's dependence on level, so the three
interpolators saw a different load from pi_e0's.

## 2. Cause

The divider's clock inputs were replaced by a linear stand-in instead of a
copy of their devices.

## 3. Fix

cells/divider_in.sp holds the divider's clock-pin network as the divider
has it (the 4 kohm level shifts with their 150 fF bypass, the 26 kohm
shunts and the pin wiring) and its four clock pairs with their nMOS tails
(350, 350, 150 and 150 uA). The pairs' collectors sit where the divider
puts them, one VBE below vcc, held by diode-connected npn13G2 (Nx=1) in
place of the latch pairs. The slice has no spare bias output, so the tails
mirror the reference diode of the interpolator beside the dummy (its ibias
pin, a w=2u l=1u sg13_lv nMOS at 50 uA, the divider's unit). The dummy
draws no current from that node, and a 2 kohm and 150 fF filter keeps its
tails' kickback off the interpolator's units (20 kohm at first, see
section 4). A dummy draws 0.98 mA from
vcc at tt once its reference has settled.
The unit tests hold its clock-pin lines to the divider's.

The lane puts a dummy on pi_d0, pi_e1 and pi_d1, with ca on the minus
output and cb on the plus as the divider has on pi_e0. The
characterisation's interpolators carry one too, so the clock delays that
the model takes come from the same load, and the pin-load run no longer
measures a divider clock capacitance. The stress bench's clock fixture puts
one on its second interpolator and measures it.

A deck run by hand at tt (each pin ramped by 0.28 V in 50 ps through
50 ohm, the other pins held at clock levels, 2026-12-21) gave the same
charge-equivalent capacitance for the dummy as for the divider, 26.3 fF on
a ca pin and 25.6 fF on a cb pin for both.

The lane met every row at tt with the dummies in place (signoff sim
signoff/fanburst.toml lane --corner tt, run tails-lane-tt of 2026-12-21,
rerun without self-heating after the first attempt lost its step in
xctle.xq1 at 0.75 ns). The table gives its figures.

| Figure | Value |
|---|---|
| Errors at the data samplers (bits compared) | 0 (143) |
| Errors through the D2 stream (bits compared) | 0 (17) |
| CTLE output eye, height / width | 290.6 mVppd / 0.900 UI |
| Model against transistors, eye height / width gap | 16.5 % / 2.8 % |
| Phase gap | 0.069 UI |
| Data-to-edge spacing, D0 to D3 | 49.99, 50.02, 50.01, 50.00 ps |
| Clock arrival against the characterised delay | -2.0 ps |
| Power | 275.6 mW |

Power rose by 16.8 mW against the CI run of commit c397b52 (258.8 mW). The
dummies take 10.1 mW of it at 3.35 mW each, more than in steady state,
because every tail reference in the lane is still settling from its start
at 0.6 of vcc. The interpolator references were at 0.71 V at 2 ns and
0.67 V at 7 ns against 0.64 V settled. The dummy's gate filter adds charge
that holds its interpolator's reference 2 to 7 mV above pi_e0's over 2 to
7 ns (a shortened copy of the lane deck). A 2 kohm filter doubled that
difference, and a 100 kohm filter cut it to 2 mV but left the dummy
drawing 1.56 mA at 7 ns, so 20 kohm was kept then. The even data-to-edge
spacing shows no effect on the sampling phases.

## 4. Gate filter

In the tt lane run of 2026-12-21 on commit 65d322e each dummy drew 3.48 mW
(about 1.39 mA) over the lane's power window, against 0.98 mA once settled.
Behind 20 kohm the tail gates carry the 150 fF filter and about 320 fF of
gate, a time constant near 9 ns, so the charge that the supply ramp leaves
on them outlasts the lane's first counted bits. In the short deck of
doc/notes/lane-start-bias.md the dummy drew 1.64 mA at 1 ns, 1.56 mA at
6 ns and 1.29 mA at 18 ns, with its gates lagging its interpolator's
reference by up to 46 mV (25 mV above it at 18 ns).

The filter is now 2 kohm (rppd w=0.5u l=3.6u) with the same 150 fF, a
pole near 160 MHz. Its gates then follow the reference within about 1 ns,
while the tails' ripple at the clock's harmonics (5 GHz and up) is still
cut by a factor of about 30. Without a filter the ripple on the
interpolator's reference grew to 2.7 times that of pi_e0, whose divider
sits on a bias output of its own. The table below gives the ripple on the
reference of the interpolator with the dummy (pi_d0) and of pi_e0 in the
short deck at tt, over the last 2.4 ns of each run, after a 400 ps moving
mean was taken out.

| Dummy gate filter | pi_d0 reference, pp | pi_e0 reference, pp | Window |
|---|---|---|---|
| 20 kohm | 0.73 mV | 0.71 mV | 17.6 to 20 ns |
| 2 kohm | 0.67 mV | 0.64 mV | 17.6 to 20 ns |
| 2 kohm | 0.73 mV | 0.68 mV | 9.6 to 12 ns |
| none | 1.81 mV | 0.68 mV | 9.6 to 12 ns |

The 20 kohm row comes from the run before the bias cell was started at
full VCC, and the others from runs after it. The table below gives the
dummy's supply current against time in the same deck, as its mean over
0.8 ns from the time given, with the 20 kohm filter and the old start
(before) and with the 2 kohm filter and the bias cell started at full VCC
(after).

| Time | Dummy supply, before | Dummy supply, after | pi_d0 reference, after |
|---|---|---|---|
| 1 ns | 1.64 mA | 1.70 mA | 0.763 V |
| 2 ns | 1.64 mA | 1.64 mA | 0.738 V |
| 3 ns | 1.63 mA | 1.54 mA | 0.722 V |
| 6 ns | 1.56 mA | 1.31 mA | 0.689 V |
| 10 ns | 1.45 mA | 1.15 mA | 0.665 V |
| 18 ns | 1.29 mA | 1.04 mA | 0.646 V |

A second deck put two interpolators on the same clock receivers and the
same code, one with the divider and one with the 2 kohm dummy on its own
reference, each with two samplers, and compared their output crossings
from 3 to 7 ns (tt, bias cell started at full VCC). The table below gives
the results.

| Code | Dummy against divider, crossing | Reference ripple, dummy / divider | Dummy supply, 5 to 7 ns |
|---|---|---|---|
| 0 | -0.09 ps | not saved | 1.35 mA |
| 24 | -0.18 ps | 0.85 / 0.80 mV pp | 1.34 mA |
| 48 | -0.09 ps | 0.81 / 0.78 mV pp | 1.34 mA |
| 100 | -0.03 ps | 0.89 / 0.84 mV pp | 1.35 mA |

The two interpolators' phases agree within 0.06 of a code, and the ripple
on the reference beside the dummy is 4 to 6% above that of the reference
beside the divider, against 3% with 20 kohm. The dummy still draws about
1.34 mA at 5 to 7 ns, because the interpolator's reference that it mirrors
is itself still high after the ramp (0.693 V against 0.639 V at the
operating point), and the reference beside a dummy sits about 15 mV above
pi_e0's over that time, since it carries the dummy's tail gates as well.
Neither comes from the filter, and neither is fixed
(doc/notes/lane-start-bias.md). The dummy does not draw its designed
current from the lane's first counted bit.

In the tt lane run on this change (run lane_tt of 2026-12-21, with the
bias cell started at full VCC) each dummy drew 2.91 mW (1.16 mA) over the
lane's power window, against 3.48 mW before.
