# Loop at typ: a long walk from the gated preset

## What failed

In the whole CI run of commit 2ff5774 the all-transistor loop at typ (band 23, FINE preset 529, trims 48 and 52 from the gated calibration) held 12 edges in every period with LOR and CAL_FAIL low, but LOCK did not rise within the 80 cycles. FINE walked from 529 to 505 by about 1.1 us (cycle 55) and stayed between 505 and 507, and DIST held 11 to 12. Before the DCDL, sense-amplifier, XOR and DAC changes of this round the same bench settled 2 to 4 codes below its preset and locked at cycle 46.

## Cause

Not confirmed. The injected balance now lies 24 fine codes (about 0.26 %) below the gated preset, so the acquisition walk takes most of the run, and LOCK, which ignores the first 15 tracking windows and then needs a window of 16, cannot rise before about cycle 86. The ESED runs of this round found the DCDL 8 to 9 ps faster in the first window after the operating point than in the windows that follow (note on the DCDL balance), and every gated trim run of the bench decides in its first window, so the bench's trims may sit off the ones the logic would find in running windows.

## Fix

None yet. The next step is gated trim runs that decide in a later window, and a check of the walk against the injected balance.
