# PI layout: DRC of the hand-placed redraw

The hand-placed layout was checked with the kit's DRC deck after every change of floor plan (`signoff run signoff/pi.toml --only drc,lvs`, 2026-12-21), and each run took 11 to 40 s. The device generators, which passed the deck in the previous layout, passed again. Every violation was in the new wiring, as listed below.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| M2.d, M3.d | 64 gate and drain wires of the upper switch row | A wire that leaves its pin on Metal4 left the pin's own 0.29 um pads alone on Metal2 and Metal3, under the minimum area | The via stack at a pin that changes metal has pads stretched to 0.52 um along the wire |
| npnG2.d1, npnG2.d2 | Rtp and Rtn beside the follower tails | The resistor's poly and salicide block came within 0.9 um of the npn13G2 emitter window | The resistors moved 4 um out |
| V2.b | Cascode emitter tracks | Two leads of one net met their track 0.12 um apart, and their Via2 cuts were closer than 0.22 um | A via whose pads would come within the metal space of another of its net is left out, and the two pads are joined |
| M2.b, M4.b | Crossover of sump and sumn at the axis | The 0.2 um jog left a notch against the 0.29 um via pads | The jog is drawn at pad width |
| M2.b, M3.b | Bias row channel | Two pads of one net 0.45 um apart left a notch | The joining of the V2.b row now applies up to 0.5 um |
| M1.d, M2.d | Ties along the HBT rows | The Metal2 pad in the middle of each tie's via stack to Metal3 was under the minimum area, and the outermost stacks fell beyond the tie's own Metal1 | Middle pads of a stack are 0.5 um by 0.29 um, and the stacks stay on the tie |

The script also checks its own wiring before it writes the GDS: every wire it draws carries its net, and it stops where wires of two nets on one metal touch or come closer than the metal's space. That check found the first short of the LVS note and several track clashes before any DRC run.
