# Relock from a code 16 steps off

## What failed

Once the model's relock followed the logic, the 16-code preload case, which the plan's relock budget allows, no longer locked within the time-out. Every target N timed out at 256 cycles and went through the FINE count search, and relock_us rose from 0.86 to 62.9 us at typ (row model_relock, 4 us).

## Cause

After a DVFS load the logic starts acquisition at step 1 and counts the loaded code as the first reversal. From 16 codes off FINE walks one code every three or four cycles until the first real reversal, about one code past the right one, and tracking then starts from the middle of the loaded code and that reversal, which is still about eight codes off. In tracking FINE moves an eighth of a step per four net decisions, about 60 cycles a code, so LOCK can't come before the second time-out at 256 cycles.

The same rule makes relock grow quickly with small errors. With the fine step of 110 ppm and the 46-cycle load of the logic at the time, the model (instant DAC) gives 75 cycles for an exact entry, 77 for one code, 104 to 140 for two, 168 to 204 for three and 92 to 232 for four. Three codes or more can pass 200 cycles (4 us). The logic that waits for the DAC's slow tail adds 35 to 115 cycles to each, by the band step, so even two codes can pass 200 cycles.

## Fix

The fix is in the logic (note "Logic: relock from a stale DVFS entry"), and the model's sequencer now follows it:

- At step 1 the first reversal after a load brackets the right code, and FINE tracks from halfway between the two codes (fraction 4). The entry's own code and fraction are kept only where the entry was loaded without a drift and its code is one of the two.
- A walk that agrees with itself for four decisions goes on at step 2, once, and halves back to step 1 at its first reversal.
- A miss during the walk keeps step 1. The EIL realigns in the next window, and the logic drops that window's decision.

The model reads the step after a miss in the walk, the run before the doubling, the doubled step and the fraction of the middle from the statements of the logic that set them, as it reads the other counts.

## Results

With the sequence of the sequencer tests (46-cycle load, 110 ppm, instant DAC) an exact entry locks in 75 cycles, one code low in 79, and 16 codes either way in 119, with no count search. The logic bench gives 106 to 124 cycles for its 84 steps to an entry 16 codes off, and the model with the plant's figures gives 107 to 111 on the present RTL. The model bench results of each corner are in the model's document (section Results).
