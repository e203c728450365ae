# PI floor plan: hand-placed interpolator

## 1. Floor plan

The interpolator is drawn by layout/pi.py from the kit's PCells, placed by hand in explicit coordinates. The script reads every device and size from the .subckt pi of cells/pi.sp and stops when the floor plan leaves a device out, places one twice or names one the schematic lacks. x = 0 is the axis of the matched halves, and every device right of it is the mirror image of its twin on the left.

The core holds, from the top:

1. The summing loads Rsp and Rsn and the summing capacitor as two 16 um by 8 um halves (Csa, Csb) with their plates crossed, so that sump and sumn each carry one top and one bottom plate.
2. The eight pair HBTs in one row, with the collectors of sump and sumn at mirrored places and a substrate tie along the row above and below it, tied to vss at every gap between two cells. The tie below also serves the cascode row. The restoring stages Qa1, Qr2 and their twins end the row. The summing trunks run low on one side of the axis and high on the other and cross over at it, so each sees both track levels alike.
3. The cascodes under their pairs, with the output followers and their tails at the two ends of the row.
4. The sign switches with their half-size dummies under the cascodes.
5. The unit array (section 2), with the gate lines and both buses in the channel along its middle.
6. The tails of the restoring stages and the bias line (Qtr, Qta, Qd, Qc, Mc, Cc, Rl and their resistors) in a row below the array.

The decode sits left of the core inside a substrate-tie ring. Its rows lie above and below the array's middle channel, the upper ones drawn upside down, with the rows of the smallest gate capacitors nearest the channel. Each row's dividers end the row, the gate lines leave it on its outermost tracks, rise beside the decode behind the vss riser of the ring and enter the array's channel and the sign row's channel. No full-swing decode net leaves the ring.

## 2. Unit array

Every weight is drawn as unit cells. A unit cell is one 2u/1u source with its own 1.5u/0.13u I and Q switch, and the schematic lists each unit with its own source node. The array has two rows of 21 columns at a 4.6 um pitch, with a dummy source at each end of each row. Slot (0, c) pairs with slot (1, 20 - c), point-symmetric about the array's centre. Bit 0 and the fixed unit share the centre column. The four held units sit in the upper row beside it, facing the sign switches, with the bias diode Mn and three dummies as their partners in the lower row. The outermost inner pair holds two more dummies. The script fills the remaining pairs from the centre out, the side taken first alternating, and interleaves the weights by their number of pairs.

The order of the sources is given below (upper row first, left to right, Me are dummies).

| Row | Sources |
|---|---|
| Upper | Me2 Me5 M4_7 M2_4 M4_3 M1_2 M4_14 M2_2 M4_10 Mkip Mkin Mf Mkqp Mkqn M3_2 M4_12 M3_4 M4_16 M3_6 M4_5 M3_8 M4_9 Me1 |
| Lower | Me4 M4_8 M3_7 M4_4 M3_5 M4_15 M3_3 M4_11 M3_1 Me9 Me8 M0_1 Mn Me7 M4_1 M2_1 M4_13 M1_1 M4_2 M2_3 M4_6 Me6 Me3 |

The centroid of each group against the array's centre is given below, from the slot centres (tests/test_layout.py checks bits 1 to 4 within 1 nm and bit 0 in the centre column).

| Group | Units | Centroid x (um) | Centroid y (um) |
|---|---|---|---|
| Bit 0 | 1 | 0 | -18.48 |
| Bit 1 | 2 | 0 | 0 |
| Bit 2 | 4 | 0 | 0 |
| Bit 3 | 8 | 0 | 0 |
| Bit 4 | 16 | 0 | 0 |
| Fixed unit | 1 | 0 | +18.48 |
| Held units | 4 | 0 | +18.48 |
| Bias diode | 1 | +4.6 | -18.48 |

A single unit cannot straddle the two rows, so bit 0 sits half the row spacing off centre in y, and the fixed unit as far the other way.

## 3. Wiring

The figures below are wiring capacitance alone, from Magic's netlist of the layout (`make layout`, then `python3 layout/pi.py --report build/extracted/pi.spice`, commit 7ccebf4, 2026-12-21). The previous layout is the script of commit b77541c, drawn and extracted the same way. A net's figure sums every capacitor on it, to ground and to other nets. The kick is the coupling of every decode net other than the supplies and the filtered gate lines into the bus, times the 1.2 V swing, so it is an upper bound on the charge of one carry.

| Figure | Aim | Previous layout | Hand-placed |
|---|---|---|---|
| sump / sumn (fF) | within 0.5 fF | 41.6 / 37.2 | 23.40 / 23.46 |
| ibus / qbus (fF) | under 30 | 261.9 / 226.4 | 50.7 / 53.9 |
| ibias (fF) | under 30 | 266.0 | 42.9 |
| ibias to a bus (fF) | under 2 | 100.5 | 1.46 |
| cip / cin / cqp / cqn (fF) | under 10 | 72 / 85 / 121 / 111 | 12.8 / 11.8 / 11.6 / 12.4 |
| Kick into ibus / qbus (fC) | under 1 | 21.9 / 68.5 | 0 / 0 |
| All wiring (fF) | none | 3,547 | 2,816 |

The summing nodes, the bias line's coupling and the kick meet their aims. The buses, ibias and the cascode emitters do not (note PI layout: bus and bias wiring after three attempts).

The gate lines now run from the decode to unit cells spread over the array, so they carry 12 to 54 fF more wiring than in the previous layout, where each bit's decode sat beside its own switches (note PI layout: gate lines into the array).

## 4. Area

The cell's bounding box is 454.6 um by 209.9 um, 95,444 um2 (`signoff run signoff/pi.toml`, figure pi.area_um2), against 92,906 um2 for the previous layout. The decode and its ring take 292 um of the width.

## 5. Simulation

The interpolator's own configuration (`signoff run signoff/pi.toml -j 1`, commit eed4651, 2026-12-21) passed DRC and LVS, caught the planted via fault in LVS and gave the sweep figures below on the reduced extraction, with the verdict SIGNOFF PASS.

| Corner | Monotonic codes | INL (UI) | Smallest step (ps) | Largest step (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | 128 | 0.048 | 1.50 | 4.97 | 255 |
| ss | 128 | 0.042 | 0.83 | 6.52 | 270 |
| ff | 128 | 0.054 | 1.91 | 5.02 | 333 |

The previous layout gave 124 monotonic codes at ff. The slice's pi bench at tt on the same extraction (`signoff sim signoff/fanburst.toml pi --corner tt --samples 0 -j 1`, commit 7ccebf4, 742 CPU seconds) gave 128 codes, an INL of 0.048 UI, an output duty error of -0.011 ps, and a largest edge displacement at a retimed carry or boundary of 2.19 codes, against 2.63 codes on the previous layout and the project row's 2 codes. Since the carry's kick is gone and the displacement did not move when the gate capacitors were changed (note PI layout: gate lines into the array), what is left of it lies elsewhere than the layout's couplings and was not traced.
