# esed_xor: ring frequency that followed EN_DIST

## What failed

The whole core ran slower with EN_DIST high than with it low. Gated, N = 12, at the codes of `benches/lib/codes.tcl` and a 33.3 ps maximum step, the free-running period was:

| corner | EN_DIST low | EN_DIST high | shift |
|---|---|---|---|
| typ | 1664.12 ps | 1668.09 ps | +0.24% |
| slow | 1664.39 ps | 1667.54 ps | +0.19% |
| fast | 1664.10 ps | 1668.74 ps | +0.28% |

The frequency loop trims the ring in frequency frames. In every distortion frame the ring then runs slow by this much, so REF meets it about 40 ps early at N = 12, which moves the period after injection that the distortion loop is trying to trim.

## Cause

The XOR's input inverter drives n1, which feeds the inverting branch and the always-on pass gate. In the frequency mode the mux passes the pass-gate branch, so n1 also drives the mux, Cw2 and the 6 um output stage. In the distortion mode it drives only the inverting branch. The input inverter's gate-drain charge couples n1's edge back onto CLK_OUT, and a more slowly moving n1 couples less of it during CLK_OUT's own edge. The lighter n1 of the distortion mode therefore loaded CLK_OUT more.

## Fix

A buffer of 4/8 um now sits between the input inverter (now driving n0) and n1, so CLK_OUT sees a load that does not depend on the mode. The buffer inverts CLK once more, so the mode inverters' outputs swap names and the mux still passes CLK unchanged with EN_DIST low.

The buffer size also sets how fast the ring runs, because n0's load enters through the same coupling. At slow a 1/0.5 um buffer gave 1675.9 ps, 2/1 um 1673.6 ps, 4/2 um 1669.9 ps and 8/4 um 1665.3 ps. The 8/4 um buffer keeps the ring within 0.06% of the old frequency-mode figure at every corner, so the code table, which was taken in the frequency mode, stays valid.

## Results

Same runs, schematic with estimated wire loads. The size sweep and the typ and fast rows were run with the 1 fF wire estimate on n1, the slow row on the drawn cell, which has it on n0:

| corner | EN_DIST low | EN_DIST high |
|---|---|---|
| typ | 1664.82 ps | 1664.88 ps |
| slow | 1665.04 ps | 1665.11 ps |
| fast | 1665.11 ps | 1664.93 ps |

The untrimmed path mismatch grew a little, because CLKX now comes one inverter later and with a different edge. Worst of ten fixed-seed samples of the bench's mismatch deck on the drawn cell (seeds 1 to 10 of the model's own mismatch, run outside signoff, limit 3 ps):

| corner | worst | sample | range |
|---|---|---|---|
| typ | 2.157 ps | 9 | 1.575 to 2.157 ps |
| slow | 1.565 ps | 9 | 1.003 to 1.565 ps |
| fast | 2.279 ps | 9 | 1.679 to 2.279 ps |
