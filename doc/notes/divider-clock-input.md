# Divider clock inputs

## 1. Input stage

Each clock pair of the divider drives the clock transistors of two latches
through a level shift. The ca pair (cap, can) clocks the master and slave of
the divide-by-two, and the cb pair (cbp, cbn) clocks the two retimer
latches. Every pin feeds its two npn13G2 bases (Nx=1) through 4 kohm of rppd
bypassed by 150 fF of cap_cmim, and the base node returns to vss through
26 kohm. The bases then sit about 0.2 V below the pin, and each pin draws
about 50 uA. Each clock transistor has its collector on its latch's data or
hold emitter node, one VBE below vcc, and its emitter on an sg13_lv tail one
more VBE down.

The table gives the devices and tail currents behind each pin.

| Pin | Base node | Transistors in cells/divider.sp | Tail of each latch |
|---|---|---|---|
| cap | kap | XQ1f, XQ2e | 350 uA |
| can | kan | XQ1e, XQ2f | 350 uA |
| cbp | kbp | XQ3f, XQ4e | 150 uA |
| cbn | kbn | XQ3e, XQ4f | 150 uA |

## 2. Dummy

On pi_e0 the minus output drives cap and cbn, and the plus output drives can
and cbp, so each output of pi_e0 sees one ca pin and one cb pin. A dummy for
the other three interpolators must load each output with the same network:
two level shifts, each ahead of two clock transistors, one pair at 350 uA
and one at 150 uA, with the same collector and emitter levels, because the
base charge depends on both. The shunt resistors must be copied as well.
They carry the DC load of about 100 uA on each output, and they drain the
interpolator's outputs when its follower tails switch off at power-down.
The clock pairs and tails of cells/divider.sp keep those levels when the
data and hold pairs of each latch are replaced by one npn13G2 with its base
and collector on vcc and its emitter on both clock collectors. Such a dummy
draws 1 mA from vcc.
