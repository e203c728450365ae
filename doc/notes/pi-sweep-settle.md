# PI: settled code sweep

## 1. Failure

On the extracted interpolator at ff the pi bench's sweep found four codes with bit 4 set that stepped back (124 monotonic codes, steps of -0.49, -0.20, -0.32 and -0.17 ps after codes 27, 46, 91 and 110; pi bench run at ff of 2026-12-21 on commit b87c046). The smallest steps at tt (0.72 to 1.2 ps) lay in the same rows of codes.

## 2. Cause

The sweep changed a code's pins 150 ps before the edge that measured the code below it. A code change kicks charge from the decode's full-swing nets into the buses within one inverter edge, well before the switch gates cross, so that edge had already moved towards or away from the next code. Code 27, for example, was read on an edge moved +2.08 ps by the change to 28. Held for six periods, the same steps on the extraction measure 2.47, 2.44 and 2.44 ps, as on the schematic (the design review, D2). The kick itself is a fault of the layout and is judged by the retimed transient of the pi_skew bench.

## 3. Fix

Every code change now comes 60 ps after the expected measured edge of the code below it, and every code is held two periods and measured on its last rising edge. A code entered across a quadrant boundary is held six periods, because the I sign reaches its switches up to 1.3 ns after the pins at ss and the output edge then overshoots by several picoseconds before it settles. The bench stops if any change lands before the edge that measures the code it leaves, or a quarter period after it, and prints the smallest margin as pi.change_after_ps. Both sides of every bench phase start at their crossing, as in the retimed transient, so the sweep carries no start-up duty error (note PI: output duty error).

The sweep takes 283 periods with the 13 periods of settling at code 0, against 173 before, and one period costs one to one and a half CPU seconds on the reduced extraction, depending on the load of the machine. A hold of one period would leave the new code only 340 ps before its edge, about the time that the decode takes to reach the switches (300 to 600 ps on the first extraction, note PI: code decode retuned to the drawn wiring), so two periods is the shortest hold that can read a settled phase.

## 4. Results

The pi bench gave the figures below (signoff sim signoff/fanburst.toml pi, no mismatch samples, one corner a run, 2026-12-21, on the reduced extraction of the present layout with the junction areas of the note PI: junction areas of joined fingers, and on the schematic with --schematic).

| Figure | tt schematic | tt extracted | ss extracted | ff extracted |
|---|---|---|---|---|
| monotonic_codes | 128 | 128 | 128 | 128 |
| inl_ui | 0.0429 | 0.0510 | 0.0466 | 0.0567 |
| step_min_ps | 1.830 | 2.153 | 0.640 | 2.148 |
| step_max_ps | 4.636 | 4.567 | 4.614 | 4.879 |
| change_after_ps | 57.6 | 51.5 | 41.0 | 60.6 |
| output_skew_ps (code) | 0.32 (5) | 2.76 (99) | 3.19 (99) | 2.25 (99) |
| cpu_s | 268 | 372 | 373 | 476 |

Before the fix the extraction gave 128, 128 and 124 monotonic codes, 0.0536, 0.0471 and 0.0616 UI of INL and smallest steps of 0.720, 0.014 and -0.49 ps at tt, ss and ff (note PI: code decode retuned to the drawn wiring, section 4).

A first cut held the boundary codes four periods. It gave 128 monotonic codes and an INL within 0.0011 UI of these at tt and ff, with a smallest step of 1.833 ps at tt. At ss code 32 was read while its edge still overshot, and the step from 32 to 33 came to -0.37 ps (127 monotonic codes, INL 0.0469 UI, same bench at ss, 2026-12-21). The smallest step at ss still sits at 32 to 33. On the schematic at tt a carry still moves the output for about a nanosecond (code 16 read 1.8 ps later than code 15, against a nominal step of 3.125 ps), so the two-period hold reads the carries about a picosecond early, and the smallest steps there sit at the carries.
