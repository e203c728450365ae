# Incremental global routing in the logic's flow

## 1. Failure

The second run of the stock OpenROAD flow on the logic (`make flow`, 2026-12-21) stopped in global routing with GRT-0116 (global routing finished with congestion). The first global route had no overflow at all, with Metal2 at 30% and Metal3 at 25% of their adjusted capacity. The error came from the incremental reroute after the repair of setup violations on global-route parasitics, which had inserted 133 buffers and resized 191 cells.

## 2. Cause

The full route and the incremental reroute disagree on the same placement, and the OpenROAD project has reported a fault of this kind in the incremental router's update of edge resources after repairs (congestion on edges whose usage is counted below zero). Nothing in the placement was congested.

## 3. Fix

The flow's set-up sets SKIP_INCREMENTAL_REPAIR to 1, so the last timing repair is the one after clock tree synthesis and global routing runs once. The third run then routed with no detailed-routing violation and no antenna violation. The repair that is skipped had moved the slow corner's worst slack from -5.553 to -5.122 ns on global-route parasitics in the second run, so it is worth having back once the logic is near closing. Lower layer adjustments or another global router were not tried.
