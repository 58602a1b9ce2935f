# DCDL: trim step at fast and balance at slow

## What failed

With the 0.3 um trim unit and starve devices 4% above ring_stage, the ESED bench put the balance at code 118 (frequency mode, N = 12, slow), above the 117 that leaves ten codes spare, and the trim step at 600 MHz was 1.68 ps at fast against 1.5 ps. Every balance code lay between 94 and 118, so the replica ran too fast for the middle of the trim.

## Fix

- The trim unit is 0.24/0.13 um. The step falls by a little more than the width, because the off-state gate load on s6 falls with it.
- The starve devices are 32.1/16.05 um, 0.3% above ring_stage. The lighter dac_dist already moved the 600 MHz codes to a lower ring current, which slowed the DCDL by about 3% at a fixed size, and the smaller trim unit took off another 3.5% at code 0, so two sizes were tried (31.8 and 32.1 um) before the balance came near the middle.

## Results

Schematic with estimated wire loads, plain models of each corner, the bench's trim range and binary search on a copy of the ESED bench procedures, at the codes of the new table (N = 12 and 6, band and fine: typ 21/353 and 7/292, slow 26/471 and 10/311, fast 16/172 and 3/366, each within 0.16% of N x 50 MHz on the whole core with injection gated).

| corner | trim step, N = 12 | span, N = 12 | balance N = 12, frequency / distortion | balance N = 6, frequency / distortion |
|---|---|---|---|---|
| typ | 1.148 ps | 8.75% T | 48 / 40 | 42 / 32 |
| slow | 0.919 ps | 7.01% T | 72 / 64 | 56 / 46 |
| fast | 1.419 ps | 10.81% T | 54 / 46 | 56 / 46 |

E1 to E1D, injected windows against the gated one on the whole core (DIST 0, 12 and 23):

| corner | DIST 0 | DIST 12 | DIST 23 |
|---|---|---|---|
| typ | -0.04 ps | +0.01 ps | 0.00 ps |
| slow | -0.06 ps | +0.01 ps | +0.10 ps |
| fast | -0.07 ps | 0.00 ps | -0.08 ps |

The fast row comes from the five-window deck, whose realignment took the first REF edge. The 0.53 ps reported before at fast was the bias still settling after the realignment, not an injection shift, and the deck now lets two windows settle (see the note on the ESED window deck).

The untrimmed path mismatch of the two worst fast samples of the last full run went from 2.06 to 2.19 ps (sample 4) and from 2.02 to 2.13 ps (sample 3) with the new codes. The other samples were not rerun.

## Balance in the whole CI run

The ESED bench of the whole CI run of commit 1ac071f, at the codes of `benches/lib/codes.tcl`, put the balance codes at N = 12 at 90 and 80 (typ), 118 and 114 (slow) and 88 and 72 (fast), frequency and distortion mode, far above the 32 to 72 of the probe runs above, which used older codes. The slow frequency-mode code lies one past the 117 the plan allows (pending item dcdl-trim).
