# PI layout: gate lines into the array

## 1. Failure

In the hand-placed layout the decode sits beside the array and the units of each weight are spread over it, so each gate line runs from its divider to the far units of its bit. In the previous layout each bit's decode sat in one row with its own switches. In the first draft of the redraw the twelve gate lines ran side by side at a 0.8 um pitch along the array and the decode rows stood in one column up to 150 um above it, and g0i carried 38 fF (its ten largest couplings) against 5.2 fF before.

## 2. Attempts

The table below gives the wiring of each gate line in the previous layout and after each later step, from Magic's netlist (`signoff extract`, 2026-12-21). The second column has the lines 1 um apart and the decode rows in one column, the third the decode rows on both sides of the array's channel, and the last the final layout, with the dividers of bit 1 at the end of their row.

| Net | Previous layout (fF) | One column (fF) | Both sides (fF) | Final (fF) |
|---|---|---|---|---|
| g0i / g0q | 5.2 / 5.8 | 17.7 / 20.8 | 16.9 / 20.0 | 17.6 / 19.9 |
| g1i / g1q | 5.8 / 6.0 | 27.0 / 35.4 | 26.9 / 30.7 | 24.9 / 27.9 |
| g2i / g2q | 7.3 / 7.5 | 32.9 / 38.0 | 28.1 / 33.3 | 27.8 / 31.9 |
| g3i / g3q | 10.0 / 10.2 | 47.9 / 54.9 | 39.0 / 46.2 | 37.2 / 45.6 |
| g4i / g4q | 11.7 / 12.0 | 58.7 / 74.6 | 49.0 / 64.4 | 54.2 / 65.4 |
| gfi / gfq | 5.6 / 6.2 | 20.3 / 24.9 | 20.6 / 22.9 | 20.7 / 22.7 |
| gip / gin | 15.2 / 14.8 | 28.0 / 39.6 | 25.1 / 32.1 | 25.2 / 31.9 |
| gqp / gqn | 14.9 / 14.6 | 37.5 / 49.5 | 34.6 / 40.1 | 34.8 / 40.3 |

Most of what is left is the run along the array's channel, 60 to 130 um of Metal3 from the decode's edge to the units, which the common-centroid order makes necessary. Moving the lines of the smallest bits to the inside of the bundle changed none of them by more than 0.7 fF.

## 3. Fix

Each gate cap_cmim of cells/pi.sp was cut by its line's added wiring at the kit's 1.5 fF/um2, so that the node keeps its capacitance and its time constant. Bits 3 and 4 and the Q sign are fully compensated. C1q, C1i, C2q, C2i, Cip and Cin went down to the kit's smallest MIM (1.15 um square) and still carry 1 to 16 fF more than the cell they were sized against, and bit 0 and the fixed unit, already at the smallest MIM, carry 12 to 16 fF more. Their pin-to-gate timing is therefore slower than before, which the pi bench judges.

| Capacitor | Was | Now |
|---|---|---|
| C4q / C4i | 2u x 37u | 2u x 19.3u / 2u x 23.5u |
| C3q / C3i | 2u x 17.5u | 2u x 5.5u / 2u x 8u |
| C2q / C2i | 2u x 7.4u | 1.15u x 1.15u |
| C1q / C1i | 2u x 3u | 1.15u x 1.15u |
| Cqn / Cqp | 11u x 11u | 10.2u x 10.2u / 10.4u x 10.4u |
| Cin / Cip | 2.5u x 2.5u | 1.15u x 1.15u |

On this extraction the interpolator's own configuration gave 128 monotonic codes at tt, ss and ff, with an INL of 0.049, 0.043 and 0.055 UI and steps of 1.74 to 4.93 ps at tt (`signoff run signoff/pi.toml`, 2026-12-21, with the bias group still at the right end of the cascode row).
