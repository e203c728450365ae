# PI: junction areas of joined fingers

## 1. Failure

The reduction of the extracted interpolator (layout/reduce.py) joins the fingers of each transistor into one device. It added the drain area of every finger to the joined device's drain area and the source area to its source area. Magic lists alternate fingers with drain and source the other way round, so on those fingers the drain junction sits on the joined device's source net. On the reduced netlist of the present layout 70 of the 104 transistors had up to 0.6 um2 of junction area, with its perimeter, on the wrong terminal, about 0.5 fF on a net at most.

## 2. Fix

Each finger's area and perimeter are now added to the joined device's terminal on the finger's own net. A finger whose drain is the joined device's drain adds ad and pd to ad and pd, and a finger listed the other way adds its ad and pd to as and ps. A device with drain and source on one net keeps its sums as before. A finger that lacks an area or perimeter which the first finger carries, or that holds a number the reduction cannot read, stops the reduction. The grounding of couplings under 1 fF and the totals of every net are unchanged.

## 3. Results

The unit tests join a two-finger device whose second finger lists drain and source the other way round, with unequal areas on the four junctions, in both orders, and check that every net keeps the junction area and perimeter that the fingers gave it.

Rerun on Magic's netlist of the present layout (build of 2026-12-21), the reduction joins 434 fingers and grounds 1,993 couplings as before. 70 of the 104 device lines change, and the drain area moves by 0.045 to 0.60 um2. The pi bench figures of the note PI: settled code sweep come from the corrected reduction. The same bench on the old reduction at tt gave phases within 0.014 ps of these for every code, an INL of 0.050981 against 0.050978 UI and a smallest step of 2.149 against 2.153 ps (signoff sim on a copy of the tree with the old reduced netlist, 2026-12-21), so the fix changes no figure that a row reads.

## Magic's netlist against the reduction on the redrawn layout

The sweep of the pi bench at tt was run once outside CI on both netlists of the redrawn layout (commit b593257, 2026-12-21): Magic's extraction as written (`signoff sim signoff/pi.toml pi --corner tt -D extracted=`, whose deck stopped at the bench's 20-minute bound on the loaded machine and was then run to its end by hand with ngspice) and the reduced netlist that every bench simulates, each on its own frozen thermal state and with the bench's node shunts. The phase table of each was taken from its output with the bench's own functions.

| Netlist | Monotonic codes | INL |
|---|---|---|
| Magic's extraction | 128 | 0.0410 UI |
| Reduced (couplings under 1 fF grounded, fingers joined) | 128 | 0.0404 UI |

Every code's phase on Magic's netlist lies 0.46 to 0.67 ps behind the reduced one, a common delay of 0.55 ps with at most 0.12 ps about it, so the reduction keeps the code-to-phase table and moves the delay by about 0.1 % of a period. An 8 ns cut of the same decks gave 18 output edges within 0.31 to 0.60 ps of each other.
