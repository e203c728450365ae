# PI layout: first DRC run

The first GDS from layout/pi.py broke six rules of the kit's deck, all in the script's own wiring and none in a PCell.

| Rule | Cause | Fix |
|---|---|---|
| M1.d, M2.d, M3.d | Via pads of 0.29 um square in a via stack, and the drain pads on 0.3 um fingers, were under the minimum metal area | Middle pads of a stack are 0.5 by 0.29 um, drain pads 0.29 by 0.32 um, and a track holds at least 1 um |
| M1.b | The gate pad overhung the gate bar and came 0.16 um from the finger tops | The gate bar and its via sit 0.02 um higher |
| TM1.a | A small MIM's top plate (1.26 um wide) joined the 1.64 um TopMetal1 wire in a notch | The wire covers the PCell's top plate |
| Via and metal off grid | Via arrays centred on boxes of odd width, and capacitors of odd width, fell on half nanometres | Centres are snapped to the 5 nm grid |

The stacked vias of the kit's via rules (Via1 to Via4 at one point) were accepted as drawn.
