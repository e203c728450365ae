# Divider clock inputs

## 1. Input stage

Each clock pair of the divider drives the clock transistors of two latches
and nothing else. The ca pair (cap, can) clocks the master and slave of the
divide-by-two, and the cb pair (cbp, cbn) clocks the two retimer latches.
Every pin therefore carries two npn13G2 bases (Nx=1) and 5 fF of estimated
wire. Each transistor has its collector on its latch's data or hold emitter
node, one VBE below vcc, and its emitter on an sg13_lv tail one more VBE
down.

The table gives the devices and tail currents on each pin.

| Pin | Transistors in cells/divider.sp | Tail of each latch |
|---|---|---|
| cap | XQ1f, XQ2e | 350 uA |
| can | XQ1e, XQ2f | 350 uA |
| cbp | XQ3f, XQ4e | 150 uA |
| cbn | XQ3e, XQ4f | 150 uA |

## 2. Dummy

On pi_e0 the minus output drives cap and cbn, and the plus output drives can
and cbp, so each output of pi_e0 sees one ca pin and one cb pin. A dummy for
the other three interpolators must load each output with the same four bases:
two clock transistors at 350 uA and two at 150 uA, with the same collector and
emitter levels, because the base charge depends on both. The clock pairs and
tails of cells/divider.sp keep those levels when the data and hold pairs of
each latch are replaced by one npn13G2 with its base and collector on vcc and
its emitter on both clock collectors. Such a dummy draws 1 mA from vcc.
