# Relock from a code 16 steps off

## What failed

Once the model's relock followed the logic, the 16-code preload case, which the plan's relock budget allows, no longer locked within the time-out. Every target N timed out at 256 cycles and went through the FINE count search, and relock_us rose from 0.86 to 62.9 us at typ (row model_relock, 4 us).

## Cause

After a DVFS load the logic starts acquisition at step 1 and counts the loaded code as the first reversal. From 16 codes off FINE walks one code every three or four cycles until the first real reversal, about one code past the right one, and tracking then starts from the middle of the loaded code and that reversal, which is still about eight codes off. In tracking FINE moves an eighth of a step per four net decisions, about 60 cycles a code, so LOCK can't come before the second time-out at 256 cycles.

The same rule makes relock grow quickly with small errors. With the fine step of 110 ppm and the 46-cycle load of the logic at the time, the model (instant DAC) gives 75 cycles for an exact entry, 77 for one code, 104 to 140 for two, 168 to 204 for three and 92 to 232 for four. Three codes or more can pass 200 cycles (4 us). The logic that waits for the DAC's slow tail adds 35 to 115 cycles to each, by the band step, so even two codes can pass 200 cycles.

## Fix

None in the model, which follows the logic. The aged and drift cases, whose preload errors the drift conversion keeps to one or two codes, relock in 77 to 140 cycles with the 46-cycle load. The 16-code case stays in the relock figure, because the plan's budget includes it, so the row fails until the logic or the plan changes. A start at step 2, or the middle rule only where the first reversal lies within two codes of the loaded code, would let a large error walk at full steps.
