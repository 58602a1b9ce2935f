# Flow: antenna diodes after detailed routing find no free site

## What failed

In the whole CI run of a9fda9e the flow bench stopped in detailed routing. The router ended with no DRC violation after 55 minutes, the antenna check after it found 2 violations, and the 10 diodes of the repair could not be placed (DPL-0036). The logic of that commit wrote the gating of injection as one function, which the synthesis check mapped to 8,194 cells against 8,211 without it, and the placement that followed left the two antenna faults.

## Cause

`flow/fill.tcl` places the fillers before detailed routing, so every free site is taken when the repair after routing wants one. The runs before this one had no antenna fault after routing, so that repair never ran.

## What we did

The function was taken out again, and the logic is that of a524845 again. The flow bench on a working tree with that logic (`signoff sim signoff/reatick.toml flow`) routed with no violation: 10,533 cells, setup slack -0.610 ns at slow and 1.163 ns at fast, hold slack 0.188 and 0.048 ns.

The order of the fillers is unchanged, so another change of the logic can meet the same stop. A trial took the logic of a9fda9e through `flow/run.sh` with `PRE_DETAIL_ROUTE_TCL` removed from a copy of `flow/config.mk`, so that the flow's own fill step places the fillers after routing. The repair then placed its diodes, the router ended with no DRC violation, the antenna check found none, and the slack was -0.618 ns setup and 0.210 ns hold at slow, 1.160 ns and 0.057 ns at fast. Its routing step took 70 minutes, against 55 in the stopped run, because the router ran again after the repair. That change is the fix we propose, and it has not been run through the flow bench.
