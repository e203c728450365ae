# Lane start and the bias nodes

## 1. Design

The lane starts from its operating point with VCC at 0.6 of its value, where the latches' tails are starved and the solution is unique, and VCC then ramps to full value in 0.5 ns. Every CML cell sits on that one VCC. The bias cell is the exception: its supply (vccb) stands at full VCC from the operating point on, as it would after a chip's supply ramp of microseconds. vccb is VCC plus a series step that falls to zero over the ramp, so the bias cell's current still flows through the VCC source and the lane's power figure counts it. The outputs' mirror currents are the same at both supplies (49.9 uA into a sampler's diode with VCC at 1.5 V, 50.1 uA at 2.5 V), so the cells' operating point at the start does not change.

## 2. Failure

In the tt lane run of 2026-12-21 (commit 65d322e) every bias node started about 0.1 V high after the ramp and settled over tens of nanoseconds, so the tails ran high through the lane's power window (2 ns to the end) and the lane's power figure (277.9 mW) read high.

## 3. Cause

There are two causes, one slow and one fast.

The slow one is the bias cell's mirror gate line (iref). It carries the gates of the reference, the 44 outputs and the VCM regulator's two mirrors, and only the reference diode can move it. Most of that capacitance returns to VCC, but the drain overlaps and the gate line wiring return to nodes that do not follow VCC, so a 1 V ramp in 0.5 ns leaves the line behind. A deck of the bias cell alone, with each output in the diode of the cell it serves and the lane's ramp, gave the figures below (tt, 2026-12-21).

| Time | Source-gate voltage of the mirror | Output current |
|---|---|---|
| operating point, VCC 1.5 V or 2.5 V | 1.069 V | 50.1 uA |
| 1 ns | 1.095 V | 57.6 uA |
| 2 ns | 1.093 V | 55.9 uA |
| 20 ns | 1.093 V | 55.9 uA |
| 40 ns | 1.084 V | 53.7 uA |
| 59 ns | 1.078 V | 52.3 uA |

The fast one is the tails themselves. At 0.6 of VCC the tails of the interpolators and the other CML cells sit in triode, and as VCC ramps they move into saturation, so their gate capacitance falls and the charge left on each bias node lifts it. Each node then recovers through its own diode, with a time constant near 4 ns on an interpolator's reference, where 32 units and the dummy divider inputs share one 50 uA diode.

## 4. Fix

The bias cell starts at full VCC (`supplies()` in fanburst/lane.py), which removes the slow part. The bias cell itself is not at fault, because a chip's supply ramps over microseconds, far slower than the mirror line settles.

The fast part remains. A start from an operating point at full VCC would remove it, but ngspice finds none: on a short deck of four clock receivers, two interpolators, four samplers, the divider, one dummy divider input and the bias cell, dynamic and true gmin stepping, source stepping and the transient operating point all failed at full VCC (tt, 2026-12-21), as they do on the whole lane. A start that carries the operating point up to full VCC by a DC sweep of the supply, and hands the last point's node voltages to the transient as initial conditions, was tried on the same short deck (tt, 2026-12-21): its sweep from 1.5 V in 25 mV steps lost convergence at 1.825 V in a clock receiver's input device, so it gives no start either.

The characterisation's decks (fanburst/characterise.py) still put the bias cell on the ramped VCC, so the block figures that the model takes come from tails that run high in the same way.

## 5. Runs

The short deck above (clock receivers, pi_d0 with a dummy divider input, pi_e0 with the divider, each with its two samplers on held data, and the bias cell with every other output in its cell's diode) was run at tt on 2026-12-21 with the lane's ramp, before and after the change, with the 20 kohm and then the 2 kohm dummy gate filter (doc/notes/divider-dummy.md). The table below gives each figure as its mean over 0.8 ns from the time given.

| Time | Mirror source-gate voltage, before / after | pi_e0 reference, before / after | pi_d0 reference, before / after | Divider supply, before / after |
|---|---|---|---|---|
| 0 (operating point) | 1.069 / 1.069 V | 0.639 / 0.639 V | 0.639 / 0.639 V | |
| 1 ns | 1.094 / 1.069 V | 0.779 / 0.768 V | 0.777 / 0.763 V | 4.19 / 4.11 mA |
| 2 ns | 1.093 / 1.069 V | 0.751 / 0.738 V | 0.749 / 0.738 V | 4.09 / 4.01 mA |
| 3 ns | 1.092 / 1.069 V | 0.729 / 0.715 V | 0.729 / 0.722 V | 4.03 / 3.95 mA |
| 6 ns | 1.093 / 1.069 V | 0.691 / 0.674 V | 0.695 / 0.689 V | 3.97 / 3.89 mA |
| 10 ns | 1.096 / 1.069 V | 0.672 / 0.651 V | 0.679 / 0.665 V | 3.96 / 3.88 mA |
| 18 ns | 1.094 / 1.069 V | 0.664 / 0.641 V | 0.670 / 0.646 V | 3.96 / 3.87 mA |

Each run lasted 20 ns, and they took 168 and 125 CPU seconds. After the change the references come within 2 and 7 mV of the operating point by 18 ns, where before they were still 25 and 31 mV above it.

The lane was run at tt on this change (`signoff sim signoff/fanburst.toml lane --corner tt`, run lane_tt of 2026-12-21, with the dummy divider inputs' 2 kohm filter). The table below compares it with the run of commit eeb3e93 (doc/notes/lane-demux-loads.md). Both ran without self-heating, after the attempts with it had lost the step.

| Figure | Commit eeb3e93 | This change |
|---|---|---|
| Sampler errors (bits compared) | 0 (143) | 0 (143) |
| D2 stream errors (bits compared) | 0 (17) | 0 (17) |
| Slice power | 277.9 mW | 258.9 mW |
| D2 demux | 5.16 mW (2.06 mA) | 4.70 mW (1.88 mA) |
| divider_in, each | 3.48 mW (1.39 mA) | 2.91 mW (1.16 mA) |
| CTLE output eye, height / width | 290.6 mVppd / 0.900 UI | 252.6 mVppd / 0.888 UI |
| Model against transistors, eye height / width gap | 16.5 % / 2.8 % | 8.0 % / 0.4 % |
| Phase gap D0 / D1 / D2 / D3 | 0.068 / 0.070 / 0.070 / 0.048 UI | 0.093 / 0.091 / 0.090 / 0.071 UI |
| Smallest swing fraction | 1.096 | 1.000 |
| Group B setup / hold at the deser pins | 215 / 578 ps | 214 / 576 ps |
| Bench CPU (characterisation, transient attempts) | 1214 s | 1268 s (250, 1017) |

The power fell by 19.0 mW. The D2 demux still draws 4% more than at its operating point (1.80 mA) and each dummy 18% more than its settled 0.98 mA, because of the fast part of section 3. The eye at the CTLE output is 38 mVppd lower, and the model's eye, taken from the characterisation, now agrees with it within 8%. The phase gap grew by about 0.023 UI on all four data samplers and stands at 0.093 UI against the specification's 0.1 UI. Its cause was not traced. In the short deck the clock path (clock receiver and interpolator) moved by only 0.3 to 0.5 ps between the two starts, so the shift lies in the data path or in the characterisation, whose transients still start the bias cell on the ramped VCC.

In the tt lane run on this change (CTLE code 5, codes 63 and 95, 2026-12-21) the first attempt, KLU with self-heating, stopped at its first time point in xctle.xq1. The same deck with the bias cell back on the ramped VCC stopped there too, in xctle.xq2, after dynamic gmin stepping had found its operating point (transients of 30 ps, 69 and 39 CPU seconds), so that attempt fails on this deck either way.
