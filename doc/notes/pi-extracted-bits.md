# PI: code decode retuned to the drawn wiring

## 1. Failure

On the extracted interpolator the pi bench sweep lost monotonic codes at every corner, although the schematic gave 128 (note PI layout: wiring capacitance on the code path, section 4). Every group of four codes stepped by about 0, 1.5, 5 and 6.5 ps instead of 3.1 ps. The table below compares the schematic with the first extracted layout.

| Corner | Schematic codes | Schematic INL (UI) | Extracted codes | Extracted INL (UI) | Extracted smallest step (ps) |
|---|---|---|---|---|---|
| tt | 128 | 0.046 | 120 | 0.059 | -0.31 |
| ss | 128 | 0.042 | 119 | 0.069 | -0.61 |
| ff | 128 | 0.061 | 127 | 0.061 | -2.26 |

## 2. Cause

The decode was sized as scaled copies of bit 0, which holds only if every node capacitance scales with the bit. The wiring does not. Bit 0 carries 11 fF of wiring on w0f, 7 fF on b0, 13 fF on d0i and 5 to 6 fF on each gate, with another 7 fF spread along each divider's twelve resistor segments, against 6 fF of filter cap_cmim and 3 fF of gate cap_cmim. Bit 4 gains 10 to 25%. Every stage of bit 0 was slower, the inverters most, because they took a slow edge from the filter into a heavy load.

A deck of the interpolator alone with static clocks, all five weight bits toggled together (15 to 16 and back) behind 100 ohm, measured when each switch pair's gates cross. The crossing times after the pin edge are listed below (extracted, tt).

| Bit | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| Pair crossing (ps) | 602 | 479 | 353 | 314 | 300 |
| Against the mean (ps) | +192 | +70 | -57 | -96 | -109 |

Bits 0 and 1 reached their switches up to half a code hold after the others, which gives the step pattern of section 1.

The same deck with a quadrant boundary (31 to 32) found a second delay. The I sign and the fixed unit run through minimum-size gates with 11 to 34 fF of wiring on x, xs1, xs2, xi and fs, and 66 fF sits on s1f. At ss the I sign gates crossed 2.3 to 2.5 ns after s0 on the extracted cell, against 1.27 to 1.34 ns on the schematic, so they moved after the four-period hold of codes 32 and 96. The fixed unit lagged further, and the Q sign's first inverter (61 fF on bs1) made the Q sign 135 ps late.

## 3. Fix

Only device sizes changed, in cells/pi.sp and in the device table of layout/pi.py.

The decode of bits 0 to 3 is sized up against its wiring, and the inverter widths and divider resistor widths of each bit rise together, so the gate levels stay where they were. The factors over a scaled copy are given below.

| Bit | Inverters and divider resistors | Pin filter resistor | Pin filter cap_cmim | Gate cap_cmim |
|---|---|---|---|---|
| 0 | 3 | 2 (1 um wide) | 1.15 um square | 1.15 um square |
| 1 | 2 | 2 (2 um wide) | 2 by 2.4 um | 2 by 3 um |
| 2 | 1.6 | 1 | 2 by 8 um | 2 by 7.4 um |
| 3 | 1.15 | 1 | 2 by 16 um | 2 by 17.5 um |
| 4 | 1 | 1 | 2 by 32 um | 2 by 37 um |

On the extracted cell every pair then crosses within 4 ps of the five bits' mean behind 100 ohm at tt, in both directions (deck of section 2).

The I sign and the fixed unit were resized in the same way. The xor pin filters take 1 um resistors and 1.15 um capacitors, the xor and the I sign buffers are twice their former size, the xor's RC uses a 1.5 um resistor and a 1.5 um square capacitor, the fixed unit's gate is six times and its drivers and dividers five times the minimum size, and the sign gate capacitors shrink to 2.5 um square. The Q sign's first inverter doubles and its filter capacitor shrinks to 4.5 um square. At ss the I sign then crosses 1.20 to 1.25 ns after s0 and the fixed unit 0 to 25 ps later, and at 63 to 64 the Q sign crosses 445 ps after s1 with the fixed unit within 25 ps of it (before the xor's resistor was widened, scratch deck, 2026-12-21).

pMOS devices wider than 2.3 um per finger are split into fingers, because a taller NWell makes the kit's DRC deck generate buried n-layer that breaks NBL.a beside the well tie. layout/pi.py stops on such a finger and snaps the drain pad to the 5 nm grid.

## 4. Results

The pi bench in full mode gave the figures below on the retuned cell (signoff sim of the project's configuration, pi bench, no mismatch samples, one corner a run, runs retune-pi-tt, retune-pi-ss and retune-pi-ff on a copy of the tree whose extracted netlist equals the one make layout now writes). The schematic column repeats the note PI: code retiming bank, section 4.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| monotonic_codes | 128 | 128 | 128 | 128 | 128 | 124 |
| inl_ui | 0.0463 | 0.0536 | 0.0417 | 0.0471 | 0.0613 | 0.0616 |
| step_min_ps | 1.972 | 0.720 | 1.004 | 0.014 | 1.992 | -0.49 |
| step_max_ps | | 5.48 | | 7.95 | | 5.66 |
| skew_codes | 0.643 | 2.634 | 1.319 | 2.289 | 0.514 | none |
| retime_skew_ps | 6.39 | 14.1 | 7.26 | 21.5 | 4.74 | none |

The full run at ff stopped at 3.5 ns with a time step too small in an npn of the bench's I clock receiver, so its ff column comes from the same sweep deck run by hand with gear integration, and no retimed figure exists for ff. The sweep rows hold at tt and ss. The smallest step at ss sits at 32 to 33, right after the boundary code, where the output still drifts back from the sign change. At ff four steps are negative (-0.5 to -0.2 ps), all in codes where bit 4 is set: 27 to 28 and 91 to 92, carries into bit 2, and 46 to 47 and 110 to 111, where only bit 0 falls. The smallest steps at tt (0.7 to 1.2 ps) lie in the same rows of codes.

A variant aligned for pin drivers scaled like the retiming bank (bits 0 to 3 sized 4, 2.5, 1.9 and 1.3 times, the gate caps of bits 1 to 4 a quarter smaller) gave 124 monotonic codes and a skew of 2.85 codes at tt, so the bits stay aligned for the sweep's equal sources. A 20 ps skew between s1 and s0 at 63 to 64 moved xo by at most 0.08 V and left xs1 low at ss (scratch deck, 2026-12-21).

## 5. What is left

The monotonic row still fails at ff, and the retimed transient misses pi_skew_codes at tt and ss. The worst cases are carries (15 to 16 and 16 to 15 at tt, 112 to 111 and 79 to 80 at ss). On the extracted cell the first output edge after such a carry moves 2 to 3 codes the wrong way before it settles, where the schematic moved 0.4 and 1.4 codes in the direction of the new code. The bit alignment is not the main cause, since the bank-aligned variant did worse. The likely cause is the wiring of the switch buses. ibus and qbus carry 261 and 226 fF of wiring, the cascode emitters cip to cqn 72 to 121 fF and ibias 266 fF, because every weight row reaches them through the spine and a full-width track. A carry moves 31 units between the buses, and these nodes take longer to settle than in the schematic. The likely fix is in the floor plan, with all weight and sign switches placed in one row below the cascodes so that the buses stay short.

The retiming bank sizes its slices to the pin filters. Bits 0 and 1 and the xor filters now have half the filter resistance the bank assumes, so its slices for w0, w1 and s0 would need twice as many copies, and s1 one more, to keep its ratio of driver to filter resistance. The bank has since been resized so (note PI: retiming bank slices for the retuned pin filters).

## 6. CI run of commit b87c046

The first CI run with the extracted interpolator in every bench (2026-12-21) gave 128 monotonic codes and 0.054 and 0.047 UI of INL at tt and ss, and 2.63 and 2.29 codes in the retimed transient. At ff the pi bench lost its step in the sweep at 5 ps, ran it again at 2.5 ps and then passed its 15-minute bound, so no ff figure came from the run; the bound is now 40 minutes. The model, with the extracted phase table, lost one start of 1,000 on the short channel at tt and at ff (0.155 and 0.160 UI from eye centre after lock, against 0.15 UI), where the schematic's table lost none. The transistor lane was error-free at every corner, and its interpolators showed duty errors of up to 2.6 ps with self-heating off, where the schematic lane gave under 0.02 ps, so the drawn halves are not yet matched (sump carries 42 fF of wiring, sumn 37 fF).
