# Logic: every REF fall clocked the loop twice in d_cosim

## What failed

In the first transistor loop the logic ran at twice the rate it should have. The `to_logic` adc_bridge gives X while REF is between its two thresholds, and Icarus takes both 1 to X and X to 0 as a negedge. Every REF fall therefore clocked the logic twice, about 20 ps apart, so the synchronisers, the tag pipeline and the frame counters all stepped two places a reference period.

## Fix

- The loop deck now gives the input bridges one threshold.
- `reatick_loop_cosim` keeps the last 0 or 1 of every input bit and ignores X, so a clock that crosses the thresholds makes exactly one edge whatever the bridge.
- The wrapper brings out `REF_TICK` (FLAGS bit 9), a flop toggled by the REF falls that the loop sees.

## Test

`tests/logic_smoke/run_cosim.sh` drives REF with 1 ns edges through an adc_bridge with `in_low = 0.5` and `in_high = 0.7`, so every fall passes through X, and counts REF falls against REF_TICK toggles. With the wrapper as it is, a 2 us run gives 99 falls and 99 loop edges. With REF wired straight from the vector, as before, the same run gives 199 loop edges and the test fails.
