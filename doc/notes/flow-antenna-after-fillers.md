# Flow: antenna diodes after detailed routing find no free site

## What failed

In the whole CI run of a9fda9e the flow bench stopped in detailed routing. The router ended with no DRC violation after 55 minutes, the antenna check after it found 2 violations, and the 10 diodes of the repair could not be placed (DPL-0036). The logic of that commit wrote the gating of injection as one function, which the synthesis check mapped to 8,194 cells against 8,211 without it, and the placement that followed left the two antenna faults.

## Cause

`flow/fill.tcl` placed the fillers before detailed routing, so every free site was taken when the repair after routing wanted one. The runs before this one had no antenna fault after routing, so that repair never ran.

## What we did

The function was taken out again, and the logic is that of a524845 again. The flow bench on a working tree with that logic (`signoff sim signoff/reatick.toml flow`) routed with no violation: 10,533 cells, setup slack -0.610 ns at slow and 1.163 ns at fast, hold slack 0.188 and 0.048 ns.

## Fix

The fillers now go in at the flow's own fill step after routing, and `flow/fill.tcl` is gone. The same change came with a looser floorplan to shorten the router (note on the router's time). Six runs of `flow/run.sh` on the logic of b3b4385, one thread each and six side by side, all routed with no DRC or antenna violation:

| run | fillers | utilization, density | clock buffer | router | flow | setup slow | hold slow | setup fast | hold fast |
|---|---|---|---|---|---|---|---|---|---|
| as before | before routing | 45%, 0.60 | buf_16 | 55.3 min | 69.9 min | -0.610 | 0.188 | 1.163 | 0.048 |
| A | after | 45%, 0.60 | buf_16 | 47.9 | 62.5 | -0.614 | 0.188 | 1.163 | 0.048 |
| B | after | 35%, 0.50 | buf_16 | 37.7 | 52.9 | -0.695 | 0.198 | 1.154 | 0.048 |
| C | after | 45%, 0.60 | buf_8 | 49.3 | 63.8 | -0.622 | 0.209 | 1.183 | 0.058 |
| D, taken | after | 35%, 0.50 | buf_8 | 38.3 | 52.6 | -0.642 | 0.191 | 1.169 | 0.050 |
| E | before | 35%, 0.50 | buf_16 | 38.4 | 53.2 | -0.690 | 0.198 | 1.154 | 0.048 |

Slacks are in ns with the 5% derate. Run D has 10,649 cells and 141,543 um2 of cells. The flow bench has not yet been run on this configuration inside a whole CI run.
