# ESED bench: DAC codes, mismatch samples and the window after a realignment

The ESED bench feeds the DCDL from the IP's own bias and dac_starve, and clocks the detector from a ring_stage on the ring's VBP and VBN. The codes are the ones that tune_core picked on the whole core at each corner, kept as a table in the bench. The first sample checks each entry on the whole core with injection gated and fails if the ring is 0.2% or more off N x 50 MHz.

## Codes on a mismatch sample

Signoff runs every sample of this bench with mismatch models, and none with the plain ones. Our first check ran on sample 1 at typ and failed: band 25, fine 482 gave 617.7 MHz, 2.95% above 600 MHz, while the plain models gave 600.3 MHz. The DAC's mirrors carry the mismatch, so a sample needs its own codes. Tuning every sample would cost about four minutes a sample.

The first sample therefore writes a copy of its header with the plain model libraries and runs the code check, trim range, balance search and window delays on it. Every sample measures the untrimmed path mismatch on its own models at the table's codes. That figure comes from the XOR and the flops, which are not starved, so a few percent of bias error moves it very little.

## Window after a realignment

The E1 to E1D delay on the whole core drifts slowly after the realignment that starts the run. At typ the five windows read 1551.98 ps (first injected window after the realignment), then 1552.70, 1552.81, 1552.84 (gated) and 1552.90 ps. The first window is 0.9 ps short, and later windows creep up by about 0.06 ps a reference period whether they inject or not. The bench leaves the first window out and places the gated window between the injected ones, so that the drift does not read as an injection shift.

| corner | DIST 0 | DIST 12 | DIST 23 | worst |
|---|---|---|---|---|
| typ | -0.14 ps | -0.03 ps | +0.06 ps | 0.14 ps |
| slow | -0.05 ps | -0.08 ps | +0.05 ps | 0.08 ps |
| fast | -0.25 ps | -0.19 ps | -0.25 ps | 0.25 ps |

These are injected minus gated delays from the first sample of each corner, schematic, at 10 ps maximum step. The budget is 0.3 ps. At the fast corner the injected windows read 0.2 to 0.25 ps shorter than the gated one on both sides of it, so that shift is not drift and leaves little margin.

## Untrimmed path mismatch

Worst of the ten fixed-seed mismatch samples at each corner, schematic, from the same bench (limit 3 ps):

| corner | worst | sample |
|---|---|---|
| typ | 0.42 ps | 4 |
| slow | 0.80 ps | 10 |
| fast | 0.86 ps | 4 |
