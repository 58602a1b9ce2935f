# DAC step response for the relock model

## What failed

We tried to give the relock model the DAC's lag as one first-order time constant, taken from a FINE step at the 600 MHz code: the area between a stage's rate and its final value, over the size of the step. At typ it came out 1.2 us for a step of 16 codes and 21 us for a step of one, far beyond any settling seen in the loop runs.

## Cause

The step is not first order. Right after the code changes, the charging and discharging currents of a stage on the DAC's bias fall by 14% (519 to 535, bit 4 alone) to 16% (527 to 528, bits 0 to 4), recover in about 30 ns, and then approach the final value with about 88% of the step reached 80 ns after the change and a slow tail over the next microsecond. The dip is 100 times the step itself, so it sets the area.

The probe deck held bias, dac_starve, the mux and four ring stages (as gate load at fixed levels) and two probe stages with their outputs at mid-supply, with FINE through 1 kOhm and 100 ps edges as the other benches drive codes. It ran outside the bench, at typ only, and the ring's own frequency was not simulated through the step. Whether the dip moves the ring as much as it moves a held stage's current is not known.

## Fix

The relock model takes the DAC as instant, and the bench has no settling run. The relock figures therefore leave out the DAC's lag. `model.sequencer.Target` takes a lag in REF cycles for comparisons, such as the logic bench's plant (150 ns, 7.5 cycles). The dip belongs to dac_starve and is listed for its owner.
