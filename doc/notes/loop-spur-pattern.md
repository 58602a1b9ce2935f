# Loop: where the reference spur comes from

## What failed

At fast the 80-cycle closed-loop run at the CI presets (all transistors, schematic) gave a reference spur of -32.1 dBc against the row's -35 dBc. The typ run of the same deck gave -35.1 dBc, just inside.

## What the edge times show

We split the rising CLKO edge pattern of the last 20 reference periods of both runs into periods, counted from the one that holds the injected falling edge (period 0). Each column is the mean over the 20 frames, less T_ref/N.

| period | typ | fast |
|---|---|---|
| 0, holds the injected edge | -32.3 ps | -46.1 ps |
| 1, after injection (set by DIST) | +1.7 ps | +2.6 ps |
| 2 to 11, free running, mean | +4.1 ps | +5.8 ps |

The spur of each part alone, with the other periods taking up its sum, is:

| part | typ | fast |
|---|---|---|
| period 0 | -32.7 dBc | -29.6 dBc |
| period 1 | -58.2 dBc | -54.4 dBc |
| spread of periods 2 to 11 about their mean | -45.9 dBc | -39.0 dBc |

- The spur is the injected period. The free-running periods are 4 to 6 ps long on average, so each injection pulls the ring back by 32 to 46 ps.
- The distortion loop has done its part. The period after injection is within 3 ps, and DIST held one code (8 at typ, 9 at fast) through the 20 frames, so there is no DIST dither in the figure.
- FINE dither goes with it. FINE follows the logic's eight-cycle dither (387 to 389 at fast, 523 to 525 at typ), and the mean free-running period follows FINE with a lag of one or two cycles, swinging from -4 to +15 ps between frames at fast. That is about 40 times what two static fine steps give (131 ppm a step at fast, 0.2 ps). Period 0 swings from -172 to +96 ps from frame to frame, and its mean is the -46 ps above.

## Cause

Not settled. The loop settles where the ESED balances, and there the ring's mean free-running period sits 0.25% (typ) to 0.35% (fast) above T_ref/N. Either the DAC's transient at a one-code step or the ring's own recovery from the previous correction makes the frame-to-frame swing, because the static step is 40 times too small for it. Neither was run open loop.

## Fix

None in the loop bench. A circuit or logic change is needed (a smaller transient of the FINE DAC per code, or a dither that averages out in the DAC), and it is not part of this bench's work.
