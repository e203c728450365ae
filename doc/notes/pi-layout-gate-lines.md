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

The first fix cut each gate cap_cmim by its line's added wiring at the kit's 1.5 fF/um2, so that each node would keep its own time constant. That holds for bits 3 and 4 and the Q sign, but bits 0, 1 and 2, the fixed unit and the I sign reached the kit's smallest MIM (1.15 um square) and stayed 1 to 16 fF heavy, so the time constants of bits 0 and 1 grew by about 50 ps against those of bits 3 and 4 (an estimate from each divider's resistance and the added wiring). The final fix keeps the bits together instead. By the same estimate the gate lines lengthen the divider time constants of bits 0, 2, 3 and 4 by 58, 53, 51 and 44 ps with their cap_cmim as before, and bit 1's by 76 ps. Bit 0 is already at the smallest MIM, so the capacitors of bits 2, 3 and 4 and of the signs are kept, and only bit 1's are cut (C1q to 1.15 um square, C1i to 2u by 1.35u) to cross with the others. The fixed unit gains about 40 ps and the sign gates 10 to 25 ps, so by this estimate the fixed unit follows its sign 15 to 30 ps later than before.

Both fixes were run on the same layout (commits 67af4f5 and 7ccebf4, 2026-12-21), and the table below compares them (`signoff run signoff/pi.toml -j 1` for the sweep at each corner, and the slice's pi bench at tt with `--samples 0 -j 1` for the displacement).

| Figure | Capacitors cut by the wiring | Capacitors kept, bit 1 cut |
|---|---|---|
| INL at tt / ss / ff (UI) | 0.0487 / 0.0424 / 0.0543 | 0.0483 / 0.0417 / 0.0540 |
| Monotonic codes at tt / ss / ff | 128 / 128 / 128 | 128 / 128 / 128 |
| Smallest step at tt (ps) | 1.75 | 1.50 |
| Largest displacement at a retimed carry or boundary, tt (codes) | 2.20 | 2.19 |

The second fix was kept, for its slightly lower INL at every corner and because it keeps the bits crossing together, which the decode was sized for. The displacement stays above the project row's 2 codes with either.
