# PI layout: wiring capacitance on the code path

## 1. Failure

The first floor plan put the resistors, the capacitors and the switches of the code decode in rows of their own, as the kit's device kinds suggest. Extracted with `signoff extract`, it gave the bit 0 switch gates g0q and g0i 50 fF of wiring, against 3 fF of gate cap_cmim, and 115 to 140 fF on the gates of bit 4 and of the fixed unit. The summing nodes had 50 fF each and the outputs 64 and 82 fF, because both output tracks ran the whole 330 um core row.

## 2. Cause

Every net that met two rows rose in the Metal2 spine at the left edge, so each gate ran the width of the block twice and sat beside its neighbours for up to 300 um. Inside a row the gate and drain leads of each small inverter ran side by side, 0.26 um apart, for the height of the row, which gave 7 to 8 fF between the input and output of the bit 0 inverters.

## 3. Fix

Each weight bit is now one group in one row (pin filter, inverters, dividers, gate capacitors, switches and unit source), and each divider is turned so that its gate end faces its switch. The I sign chain from the xor to the sign buffers sits in one row with the fixed unit, which reads its filtered nodes. Resistors are split into series segments (at most 13.5 um, and about 5 um in the rows of bits 0 and 1 and of the xor), so those rows are low and their leads short. Each channel gives its lowest tracks to its shortest nets and its top tracks to the supplies. The gate lead of every transistor leaves 1.2 um away from its drain lead. The core row is a mirror image about Cs, with each output stage at its own end, so the output tracks are short and equal.

The extraction of the present layout gives the figures below (`signoff extract`, Magic's netlist, all wiring capacitance of the net).

| Net | First floor plan (fF) | Now (fF) | Schematic estimate (fF) |
|---|---|---|---|
| sump / sumn | 50 / 52 | 42 / 37 | 10 |
| outp / outn | 64 / 82 | 7.4 / 7.1 | 15 |
| ip / in | 16 / 12 | 5.8 / 5.8 | 10 |
| g0q / g0i | 50 / 50 | 5.6 / 4.9 | none |
| w0f | 37 | 11 | none |
| g4q / g4i | 116 / 139 | 12 / 12 | none |
| x | 102 | 11 | none |

About 12 fF of each summing node's wiring is coupling to the other summing node, which adds to Cs, and the rest is mostly to ground. The node holds about 870 fF, so the pole moves by a few percent.

## 4. What is left

The wiring still slows the smallest bits against the largest. Bit 0's pin filter node w0f holds 11 fF of wiring beside its 6 fF cap_cmim, and its gates 5 to 6 fF beside 3 fF, while bit 4 gains only 10 to 25%. In the pi bench on the extracted netlist (`signoff run signoff/pi.toml`, sweep only) bits 0 and 1 settle late within each one-period code hold, so each group of four codes steps by about 0, 1.5, 5 and 6.5 ps instead of 3.1 ps each.

| Corner | INL (UI) | Monotonic codes | Smallest step (ps) | Largest step (ps) |
|---|---|---|---|---|
| tt | 0.059 | 120 | -0.31 | 7.2 |
| ss | 0.069 | 119 | -0.61 | 9.8 |
| ff | 0.061 | 127 | -2.26 | 8.3 |

The INL row holds at every corner. The decode was then resized against this wiring (note PI: code decode retuned to the drawn wiring).

## 5. Later

The rows and channels of this note were replaced by the hand-placed floor plan of the architecture, section 3, whose wiring is given in the note PI floor plan: hand-placed interpolator.
