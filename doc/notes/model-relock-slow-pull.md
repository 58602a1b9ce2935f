# Relock at slow: an early REF pulled 5.7 ps

## What failed

With the sequencer on the present logic, the model bench met model_relock at typ and fast but gave 62.94 us at slow, against 4 us. The worst case is an entry 16 codes low at N = 6. Every step into N = 6 from a band step of 4 or more timed out at 256 cycles and went through the FINE count search (3143 to 3147 cycles). Steps into N = 7 to 12 from the same entry locked in 172 to 178 cycles, and the exact, drift and aged cases in 69 to 81.

## Cause

The capture run at slow injects a REF 198 ps early only 5.7 ps ahead of the ring's own edge, against 10.2 ps in the kept run before the starve DAC's last change. A ring 16 codes slow at N = 6 is 27 ps a reference period behind, so about 20 ps a period stays as phase. The first miss comes at step 1 and the second at step 2, and the EIL realigns after each. After the second the phase builds up again to 160 ps without reaching the early limit, so nothing clears it. The decisions follow that phase, not the code, and the walk at step 1 runs on to 517 before it reverses. Tracking starts at 516 and four eighths, about four codes above the right code, and in eighths of a step that takes longer than the time-out.

Whether the phase reaches the early limit once more, and is realigned, turns on a fraction of a picosecond of pull. With the slow inputs of the same run and only the pull changed, the 16-code case gives:

| pull (ps) | worst write to LOCK (cycles) |
|---|---|
| 4.0 | 131 |
| 5.0 to 5.684 (measured) | 3147 to 3160, count search |
| 5.69 to 6.0 | 178 |
| 6.5 | 130 |
| 9.0 | 145 |
| 12.0 | 117 |
| 20.0 | 113 |

The relock model carries no noise on the phase, so the band of pulls that ends in the search is sharp. We have not checked how the ring's and the reference's jitter would move or blur it.

## Fix

None in the model, which follows the logic and takes the pull as measured, so the row fails at slow on this run. The pull is how far ahead of the ring's own edge the EIL lets an early REF inject. A pull clear of the band above, or a logic that clears a standing phase error during the walk, would remove the case, but we have run neither.
