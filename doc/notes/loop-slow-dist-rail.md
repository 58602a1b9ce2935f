# Loop at slow: DIST climbs to its rail

## What failed

In the whole CI run of commit 1ac071f the slow loop held 12 edges in every reference period, and FINE tracked within 662 to 665 from a preset of 664. The distortion decisions read "short" nearly every time, so DIST climbed from 12 to 23 by cycle 54, CAL_FAIL rose and LOCK stayed low. The open-loop probe of the distortion DAC at slow puts its balance near code 11, where the period after injection is within a picosecond of the free-running one, and it is 8.9 ps long at code 23.

## Cause

Not found yet. The distortion trim from the gated calibration was 110 at slow against 80 at typ and fast, and the ESED bench of the same run put the slow balance codes at 118 and 114, past the trim's range. A DCDL that cannot reach the ring's period at slow biases every distortion decision one way, which is what the loop shows. A run of the model bench's capture deck also saw DIST move the injected CLK_OUT edge itself by about 1.7 ps a code, which the ESED's comparison would not see as a change of the period after injection. Both need an open-loop run at slow with E1, E2 and E1D read against DIST in injected windows.

## Fix

The cause was the EIL's late close after injection (note on the EIL's close after injection). With the faster close, the loop bench at slow (commit ac68c56, 90 cycles, schematic) held DIST at 15 and 16 from cycle 25 on, with CAL_FAIL low. FINE walked from its preset of 655 to 633 by cycle 55, and LOCK rose at cycle 78, ten periods before the end, so the bench now runs 105 cycles.
