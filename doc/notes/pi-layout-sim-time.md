# PI layout: extracted netlist too slow to simulate

## 1. Failure

The first run of the pi bench on the extracted interpolator (`signoff sim` of the interpolator's configuration, tt, sweep only) stopped at its 8 minute bound with no figure. The same deck cut to 8 ns and run by hand with ngspice took 30 s of CPU on the schematic and 331 s on Magic's extraction, so the whole sweep would have taken about 45 CPU minutes at each corner.

## 2. Cause

Magic's netlist of that layout (`signoff extract`, capacitance only) held 2,742 capacitors, and 1,943 of them coupled two signal nets, mostly where a stub crosses another net's track (1,184 of them under 0.1 fF). They fill the circuit matrix, which took about three quarters of the time. Magic also gives every gate finger a device of its own, so the 104 transistors of the schematic (514 fingers) became 514 PSP instances.

## 3. Fix

The interpolator's configuration simulates the project's own netlist (layout/reduce.py), written from Magic's by `make layout`. It keeps every capacitor to a supply and every coupling of 1 fF or more, moves each smaller coupling to ground on both of its nets, and joins the fingers of each transistor into one device with the summed width, ng and junction areas and perimeters. The 8 ns deck then took 18 s, and none of its 20 output edges moved by more than 0.82 ps against Magic's full netlist.

| Netlist of the interpolator | CPU for 8 ns (s) |
|---|---|
| Schematic | 30 |
| Magic's extraction | 331 |
| Couplings under 1 fF grounded | 64 |
| Couplings grounded and fingers joined | 18 |

For the present layout Magic gives 2,989 capacitors (2,089 between signal nets) and 3,273 fF of wiring, and the reduced netlist 1,593 capacitors (100 between signal nets) and 3,455 fF, because each grounded coupling counts on both of its nets. The whole sweep takes about 3 CPU minutes a corner on it. `signoff run signoff/pi.toml -D extracted=` judges Magic's own netlist instead.
