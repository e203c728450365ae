# PI: code retiming bank

## 1. Design

Each interpolator has a retiming bank (cell pi_ret) placed beside it. The bank holds seven D flip-flops in sg13_lv CMOS on VDD, one for each code pin, and takes the code on the falling edge of the word clock. The logic launches its code bits on the rising edge, so the bank samples them half a word (1.6 ns) after their launch and half a word before the next one. Setup and hold to the logic are therefore both close to 1.6 ns, less the logic's clock-to-pin delay and bus skew on the setup side, at every corner and for every code offset. The word clock is pi_e0's output divided by eight, so its falling edge is a fixed phase of that output, and every bank moves its interpolator's code at the same instant of the word.

The ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| ds0 ds1 dw0 to dw4 | in | code bits from the logic, s1 s0 quadrant and w4..w0 reflected weight |
| wck | in | 312.5 MHz word clock, about 5 fF of gates |
| s0 s1 w0 to w4 | out | retimed code bits to the interpolator's pins |
| vdd vss | supply | 1.2 V CMOS supply and ground |

A local clock buffer makes the two clock phases, matched as in the deserialiser, and all seven flops hang on these two nets. Every slice (flop and two-inverter driver) is m copies of one unit slice, with m equal to the units of the interpolator pin filters it drives, one unit for each 0.5 um of rppd width: 2 for w0, 4 for w1 and w2, 8 for w3, 16 for w4, 2 for s0 and 18 for s1 (note PI: retiming bank slices for the retuned pin filters). Each pin then sees the same ratio of driver to filter resistance, so the seven outputs cross together into filters whose sizes differ by up to 17 times. Copies are used in place of fingers, because a multi-finger device carries less drain area per finger than a single one and the smaller slices were up to 36 ps slower. The n and p widths of the slave's output inverter and the first driver stage balance rising and falling outputs. Every code pin has an rppd and cap_cmim filter of about 60 ps, scaled with its slice, and every stage of the flop is a weak driver into a heavy gate, so that no device exceeds its voltage limit at ff (note PI: thin-oxide overstress in the code retiming bank). From the falling word clock edge to the outputs the bank takes about 433 ps at tt, 606 ps at ss and 315 ps at ff (scratch runs of the bank on the interpolator's pin filters, 2026-12-21). The first cut took 316, 440 and 231 ps.

## 2. Retimed transient

The pi_skew bench (benches/pi.py --skew) runs one transient in which the code bits come from a stand-in for the logic through the bank. The bits reach the bank 200 ps after the rising word clock edge, with 200 ps of skew between the bits that lead and those that follow, either s1 and w4 first or the other five first. The word clock is a 312.5 MHz CMOS source with 60 ps edges behind 100 ohm. The transient enters every carry (15/16, 47/48, 79/80, 111/112) and every quadrant boundary (31/32, 63/64, 95/96, 127/0) from below and returns, one change a word, with a jump to the next pair in between. Both bit orders occur in both directions, for carries and for boundaries.

The word clock keeps one phase against the bench phases while the output edge moves by 50 ps from one pair to the next (16 codes). The eight pairs therefore take the code change at eight places 50 ps apart in the output period, which covers the offsets at which the data interpolators run from pi_e0. At tt the first carry's outputs move about 40 ps after the output edge, where an unretimed carry moved most.

The bench prints pi_skew.skew_codes, the largest distance of any output edge from the nearer of the old and new codes' settled edges, in steps of 400/128 ps. The settled edges are the means of the last three edges before the change and before the next one. The bench also prints pi_skew.retime_skew_ps, the largest spread of the bank outputs' VDD/2 crossings after one falling edge, and pi_skew.output_skew_ps, the mean duty error over the last three periods of its 16 measured code holds (note PI: output duty error). The pi bench runs the code sweep alone.

## 3. Failures found by the retimed transient

With the bank in place, the first run still moved an output edge by 2.32 codes at tt, on a carry taken downwards. Two causes were found in the interpolator, and both were fixed by size changes only.

The weight bits did not reach their switches together. With drivers scaled to the pin filters, bit 4's switch pair crossed up to 9 ps before the mean of the five bits at ss, and bits 0 to 2 after it, since the lower bits, with their narrower rppd resistors, were relatively slower. The gate cap_cmim of bits 2, 3 and 4 is now 7.8, 17.5 and 37 um long (8, 16 and 32 before). Every pair then crossed within 1.1 ps of the five bits' mean at tt and ff and within 2.2 ps at ss, in both directions (scratch runs of the final interpolator with ideal pin drivers scaled like the bank, 2026-12-21). This alone brought the worst tt case from 2.32 to 2.08 codes, and ss then stood at 2.81 codes.

A carry moves all 31 weight units at once. With the weight switch gates swinging from VDD/3, both switches of a pair were driven near 0.8 V where they cross, the unit sources' drains fell from 0.41 to 0.22 V and the shared ibias line by 20 mV, and the total current dropped by about a fifth for some 150 ps (tt, 48 to 47). Through the summing node's pole such a dip shifts the edges that follow it. The weight dividers now set a low level of 0.55 VDD, as the sign dividers do, with the same Thevenin resistance, so the gates cross near 0.93 V. Runs of single carries on the worst places gave the results below (scratch runs, tt and ss, 2026-12-21, and the full bench runs of section 4 for 0.55 VDD).

| Low level of the weight gates | 48 to 47 at tt (codes) | 80 to 79 at ss (codes) |
|---|---|---|
| VDD/3 | 2.09 | 2.81 |
| 0.45 VDD | 1.11 | 2.20 |
| 0.50 VDD | 0.85 | 1.78 |
| 0.55 VDD | 0.64 | 1.32 |

## 4. Results

The bench gave the figures below after both changes, with the first cut of the bank (signoff sim signoff/fanburst.toml pi, one corner a run, build/signoff/retime-pi-tt, -ss and -ff, 2026-12-21).

| Figure | tt | ss | ff |
|---|---|---|---|
| skew_codes | 0.643 | 1.319 | 0.514 |
| retime_skew_ps | 6.39 | 7.26 | 4.74 |
| output_skew_ps | -0.002 | 0.073 | -0.001 |
| clkrx_swing_mv | 270.4 | 288.1 | 252.6 |
| inl_ui | 0.0463 | 0.0417 | 0.0613 |
| step_min_ps | 1.972 | 1.004 | 1.992 |
| monotonic_codes | 128 | 128 | 128 |
| cpu_s | 345 | 351 | 377 |

clkrx_swing_mv is half the peak-to-peak of the clock receiver's differential output, v(ip)-v(in), while code 0 settles before the sweep, which equals its single-ended swing. These runs used the clock receiver with its mirrored tail. Against the note PI bench: time grid and breakpoints, the INL moved from 0.0472, 0.0513 and 0.0619 UI at tt, ss and ff to the values above and the smallest step at ss from 0.406 to 1.004 ps, with both interpolator changes and the new clock receiver tail in between.

The bank was then changed against thin-oxide overstress (section 5). Its retimed transient was repeated on the same interpolator, clock receiver and load netlists as the runs above, with only pi_ret replaced (scratch runs of the bench's retimed transient, 2026-12-21). The table below compares the two banks.

| Figure | Bank | tt | ss | ff |
|---|---|---|---|---|
| skew_codes | first cut | 0.643 | 1.319 | 0.514 |
| skew_codes | final | 0.788 | 1.563 | 0.640 |
| retime_skew_ps | first cut | 6.39 | 7.26 | 4.74 |
| retime_skew_ps | final | 7.10 | 8.40 | 4.27 |
| output_skew_ps | final | 0.043 | -0.035 | 0.002 |

The sweep does not use the bank, so its figures stand. At tt the transient with the final bank stopped on an HBT time step at 3.95 ns in the interpolator, and the bench makes no second attempt, so the tt figures come from a repeat at half the time step (2.5 ps).

The largest bank output spread comes at the carries, where bit 0 leaves 4 to 7 ps after bits 3 and 4, and bits 1 and 2 fall in between. Loads that do not scale with the bit, the 2 fF wire estimate and the pin filters' edge capacitance, weigh most on the single-copy driver, which most likely explains the order. The quadrant bits spread by up to 5.4 ps at tt and 6.7 ps at ss. The worst case is a carry taken downwards at every corner (80 to 79 at ss). The retimed transient adds about 200 CPU seconds a corner to the sweep's 150, because the bank's 154 MOS devices about double the cost of a time point.

## 5. Device stress

The first cut of the bank put up to 1.378 V across its devices on the stress bench at ff, against 1.32 V. The code edges of the bench's sources reached the 49 open master pass gates and lifted ckd and ckb up to 0.12 V past the rails, and every inverter with a fast input kicked its output 40 to 90 mV past the rail through its gate-drain capacitance. Each code pin now has a 60 ps pin filter, and every flop stage is a weak driver into a heavy gate, as in the deserialiser. The bank's largest device voltage at ff is 1.301 V at -5 C and 1.296 V at 105 C (run retstress-stress-ff). The slower edges add 85 to 165 ps of delay and about 1 ps of output spread, and the slave inverter's pMOS width sets the balance of rising and falling outputs. The note PI: thin-oxide overstress in the code retiming bank gives the cause, the fix and the figures at every corner.

The interpolator's decode was later sized again to the drawn wiring, so the gate capacitor lengths of section 3 and the figures of section 4 belong to the schematic before that change (note PI: code decode retuned to the drawn wiring).
