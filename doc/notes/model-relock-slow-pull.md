# Relock at slow: an early REF pulled about 6 ps

## What failed

With the sequencer on the present logic, the model bench met model_relock at typ and fast but gave 62.94 us at slow, against 4 us. The worst case is an entry 16 codes low at N = 6. Every step into N = 6 with a band step of 4 or more timed out at 256 cycles and went through the FINE count search (3143 to 3147 cycles). After the merge, steps from the same entry into N = 7 to 11 locked in 252 to 256 cycles, also over the row. The exact, drift and aged cases locked in 69 to 81 cycles. This held on two runs, before and after the merge that buffered the input of esed_xor, with pulls of 5.7 and 6.3 ps.

## Cause

The capture run at slow injects a REF 190 to 198 ps early only about 6 ps ahead of the ring's own edge, against 10.2 ps in the kept run before the starve DAC's last change. A ring 16 codes slow at N = 6 is 28 ps a reference period behind, so about 22 ps a period stays as phase. The walk misses twice, at 498 and 502, and the EIL realigns after each. After the second miss the phase builds up again to 175 ps without reaching the early limit, so nothing clears it. The decisions follow that phase, not the code, and the walk at step 1 runs on to 517 before it reverses. Tracking starts at 516 and four eighths, about four codes above the right code, and in eighths of a step that takes longer than the time-out.

Whether the phase reaches the early limit once more, and is realigned, turns on a fraction of a picosecond of pull. With the slow inputs of the run after the merge and only the pull changed, the worst step for the 16-code case gives:

| pull (ps) | worst write to LOCK (cycles) |
|---|---|
| 4.0 | 192 |
| 5.0 | 129 |
| 5.5 to 6.27 (measured) | 3147, count search |
| 6.5 and 7.0 | 258 |
| 8.0 | 129 |
| 10.0 | 145 |
| 12.0 | 129 |
| 20.0 | 113 |

The relock model carries no noise on the phase, so each band of pulls is sharp. We have not checked how the ring's and the reference's jitter would move or blur them. Note that 258 cycles also exceed the 200 cycles of the row, so of the pulls tried only those of 8 ps and more, and 4 and 5 ps, meet it.

## Fix

The logic now realigns once when its step-1 walk after a load ends more than two codes from the loaded code, which clears the standing phase error (note on relock with a weak pull). The model follows it and gives 171 cycles (3.42 us) for this case at slow. A larger pull at slow, from the EIL, has not been tried.
