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
draws no current from that node, and a 20 kohm and 150 fF filter keeps its
tails' kickback off the interpolator's units. A dummy draws 0.98 mA from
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
drawing 1.56 mA at 7 ns, so 20 kohm was kept. The even data-to-edge
spacing shows no effect on the sampling phases.
