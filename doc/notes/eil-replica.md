# EIL: replica timer slower than the ring

## What failed

The window closed about 0.85 T after CLK_OUT rose instead of about 0.4 T. A window without a REF edge then held CLK_OUT high for 1.2 T.

## Cause

The replica stages were copies of an earlier ring_stage with a quarter of the present starve width. With the same VBP and VBN they ran at less than half the ring's speed (220 ps against 95 ps a stage at typ).

## Fix

The replica now copies the present ring_stage sizes (starve 16u/0.5u and 8u/0.5u, switches 6u and 3u at 0.13u, 3 fF wire estimate) and is driven from a 4x inverter. It uses three stages, because the CLK input buffer and the close logic add about one stage delay. The replica has to be updated with every change of ring_stage.

The close is still late at 600 MHz. SEL falls 1.05 ns (0.69 T) after CLK_OUT rises at 600 MHz and 1.53 ns (0.48 T) at 300 MHz (typ). The buffer and close logic add about 0.4 ns that does not scale with T. One replica stage less would suit 600 MHz, but not 300 MHz.
