# Demux group A into the deserialiser

## 1. Failure

With the full slice's clock loads on the divider, the clock converter and wclk, the lane prints the setup and hold of both demux groups into the deser cells, taken at the cell pins from the converter output's crossings to the rising crossings of the 1.25 GHz clock. In the lane runs of 2026-12-20 and 2026-12-21 (`signoff sim signoff/fanburst.toml lane --corner tt`, then ss and ff) group A's data changed only about 20 ps before the clock edge, and 9 ps in a first tt run on the cells of 2026-12-20. The table below gives both groups.

| Group | Demux clock | Corner | Setup (ps) | Hold (ps) |
|---|---|---|---|---|
| A (D0 stream) | divide-by-two | tt | 22.2 | 771 |
| A (D0 stream) | divide-by-two | ss | 19.6 | 771 |
| A (D0 stream) | divide-by-two | ff | 18.1 | 752 |
| B (D2 stream) | retimer | tt | 615 | 179 |
| B (D2 stream) | retimer | ss | 609 | 182 |
| B (D2 stream) | retimer | ff | 612 | 158 |

## 2. Cause

The 1.25 GHz clock comes from the divide-by-two output through one c2c. Group A's demuxes are clocked from the same divide-by-two, and their outputs pass through a c2c of the same kind, so their data edges reach the deser pins at almost the same time as the clock edge that shifts them. Group B is clocked from the retimer, 200 ps later, and its data change about 200 ps after the shift edge. Which bit a group A shift takes then rests on the deser's internal clock delay and on how the two converter paths track over corners.

## 3. Fix

None yet, since the divider and the deserialiser are not part of the lane's own cells. Moving the group A demux clock or the clock converter's input to a phase a quarter of a 1.25 GHz period away from group A's data would centre both groups. The lane's stream check runs on group B only, so a slip in group A would not show as stream errors there.
