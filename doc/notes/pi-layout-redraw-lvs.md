# PI layout: LVS of the hand-placed redraw

The first complete draft matched the schematic in LVS (`signoff extract signoff/pi.toml pi -D extracted=`, 2026-12-21). Two later changes of floor plan did not, and each time the script's own spacing check had not seen the fault.

## 1. Unit nodes shorted through the dummies

When the ties of the unit array moved from a vss track to the lower rail, the dummy sources were given a short piece of vss at the unit node level to join their gates and drains. The script drew one track for each net and level, so the nine pieces became one vss track along the array, across every unit node. LVS found 63 nMOS in the layout against 146 in the schematic and unmatched ibus and qbus. A track may now be drawn in separate pieces of one net, and each dummy has its own.

## 2. vcc shorted to vss

When the output followers moved to the ends of the cascode row, the right follower Qfn overlapped the first cell of Qtr, which then still began the bias group at the same end. LVS reported the ports vcc and vss shorted through the substrate. The overlap lay in the kit's fixed npn13G2 cells, whose shapes carry no net in the script, so its check could not see it. The bias group now starts beyond the core's end riser, and later moved to its own row below the array.
