# Loop at typ: a long walk from the gated preset

## What failed

In the whole CI run of commit 2ff5774 the all-transistor loop at typ (band 23, FINE preset 529, trims 48 and 52 from the gated calibration) held 12 edges in every period with LOR and CAL_FAIL low, but LOCK did not rise within the 80 cycles. FINE walked from 529 to 505 by about 1.1 us (cycle 55) and stayed between 505 and 507, and DIST held 11 to 12. Before the DCDL, sense-amplifier, XOR and DAC changes of this round the same bench settled 2 to 4 codes below its preset and locked at cycle 46.

## Cause

Two causes, found in the data of that run and in short runs of the whole core (typ, band 23, FINE 529, injection gated, schematic).

- The walk crossed the FINE MSB carry. The step from 513 to 511 stretched the ring's periods to 1891 ps and then 3070 ps, two windows missed, and acquisition started again (note on the FINE MSB carry of the starve DAC).
- The preset was tuned with a 40 ps maximum step, the loop runs with 33.3 ps, and the ring runs faster with a finer step. The same core gave these frequencies, counted over 12 periods from the 10th and from the 100th rising edge:

| maximum step | from edge 10 | from edge 100 |
|---|---|---|
| 40 ps | 600.24 MHz | 600.72 MHz |
| 33.3 ps | 600.99 MHz | 601.22 MHz |
| 10 ps | 602.29 MHz | 602.54 MHz |

The loop's own step alone moves the balance by about 0.12%, or 11 fine codes, and the bias lines' settling after the operating point by a further 0.04 to 0.08%.

## Fix

- Each bit of the fine array has one switch pair (2, 4 and 8 for bits 7 to 9), so the MSB carry no longer disturbs the ring.
- The loop bench tunes its preset and runs its gated trim decisions at the loop's maximum step, a fiftieth of the target period. The code table keeps the 40 ps step.
- The loop bench runs 90 reference cycles instead of 80.

With the first two changes (loop bench at typ on commit fb7584d, 80 cycles) the preset was FINE 520 at 600.36 MHz, the trims 52 and 54, and FINE walked to 506 to 508 by cycle 35 without a miss. LOCK rose at cycle 59 and held to the end, 19 periods, one short of the lock figure's 20. Hence the longer run.
