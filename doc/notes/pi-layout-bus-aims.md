# PI layout: bus and bias wiring after three attempts

## 1. Failure

The floor plan of the architecture, section 3, aims at under 30 fF of wiring on each bus and on ibias and under 10 fF on each cascode emitter. The hand-placed layout misses these four aims, though every figure is four to ten times lower than in the previous layout (note PI floor plan, section 3).

## 2. Attempts

Each attempt was drawn, checked and extracted with `make layout` and measured with `python3 layout/pi.py --report build/extracted/pi.spice` at tt on 2026-12-21.

| Attempt | ibus / qbus (fF) | ibias (fF) | cip / cin / cqp / cqn (fF) |
|---|---|---|---|
| 1. ibus below the gate lines and qbus above them, vss shields beside every bus, ties on a vss track beside ibias | 80.3 / 71.7 | 51.5 | 13.1 / 11.7 / 11.5 / 12.6 |
| 2. A copy of each bus for each switch row, outside the gate lines, so that no bus lead crosses a gate line; no shields beside the buses; ties and dummies down to the rail | 55.5 / 56.1 | 42.1 | 13.0 / 11.7 / 11.5 / 12.5 |
| 3. The two buses of a row 2 um apart, and the buses under the sign row moved away from the rail | 50.2 / 53.5 | 42.4 | 12.8 / 11.8 / 11.6 / 12.4 |

The final layout keeps attempt 3, with 50.7 / 53.9 fF on the buses, 42.9 fF on ibias and 11.6 to 12.8 fF on the cascode emitters.

## 3. Cause

The largest parts of each bus are its coupling to vss and the substrate (15.6 fF), the other bus (6.2 fF), the gate lines whose leads cross it (about 10 fF) and the sign switches' own interleaved fingers, about 4 fF to each of the bus's two cascode emitters, which the extraction counts as wiring. The two copies of each bus run the whole array, 110 um each, and a riser and a track under the sign row add another 75 um. ibias runs along both source rows and couples 31 fF to vss and the substrate. Each cascode emitter carries the sign switch's fingers (4 to 5 fF), its track and the riser from its held unit in the array.

## 4. What is left

Under 30 fF a bus would need one copy along a shorter array, for example source rows of half the pitch without a tie beside every source, or the sign switches' drains drawn on a higher metal. Neither was tried.
