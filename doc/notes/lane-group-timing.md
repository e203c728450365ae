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

The clock converter now takes the divide-by-two inverted (div_oan on its plus input), so the 1.25 GHz clock rises about half its period after group A's data change and about 200 ps after group B's. In the tt lane run of 2026-12-21 on that wiring (`signoff sim signoff/fanburst.toml lane --corner tt`, measured again from its waveforms with the lane's final measurement code) group A had 423 ps of setup and 370 ps of hold, and group B 214 ps and 579 ps. Both groups keep more than 200 ps on either side.

## 4. Group A in the lane

Since commit 65d322e only D2 carries a stream in the lane, and the other samplers end in demux input stages, so group A's setup and hold into the deser are no longer printed. Where group A's timing is covered now, and the demux clock spacing that the lane prints in its place, is given in the note on the lane's demux loads.
