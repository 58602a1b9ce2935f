# Logic: relock from a stale DVFS entry

## What failed

The phase-domain model stepped through the logic's own DVFS sequence and gave a relock of 64.8 us at every corner against the 4 us row. Its case of an entry 16 fine codes off went through the FINE count search after the time-out. The logic bench had no such case, because every entry it stepped to had been written at LOCK a few thousand cycles before.

## Cause

After a load, FINE acquired at step 1 with the loaded code standing in for the first reversal. From an entry 16 codes off, acquisition walked 16 codes at step 1 and ended at its first reversal, and tracking started from the middle of the loaded code and that reversal. That middle is about 8 codes short of the right code. Tracking moves FINE in eighths of a step after every fourth decision, so 8 codes would take several hundred cycles, and the 128-cycle time-out sent the step into the count search. With a single reversal there is no pair of reversals to take a middle of.

## Fix

We tried three rules on the logic bench before the DAC's fix, when the plant still carried the slow tail of 15 % with 570 ns:

- Doubling the step up to 4 until the first reversal. The tail kept the decisions one-sided after the wait, the walk overshot, and fresh steps went from 135 to 200 cycles to 133 to 300.
- Acquiring at step 1 to a second reversal where the first one lies more than four codes out. Fresh steps took up to 329 cycles, again because the tail moved the right code during the walk.
- Taking the first reversal itself. This is the rule we kept.

At step 1 with two blanked decisions after every step, each decision used comes from a window on the code in use. The first reversal therefore brackets the right code between the last two codes. Tracking now starts halfway between them (fraction 4). Where the entry was loaded without a drift and its code is one of the two, the entry's code and fraction are taken instead, as before. A miss during the walk keeps step 1, because the EIL's realignment in the next window clears the phase that caused it. Once the band chain of the starve DAC settled within 315 ns, the decisions after the wait no longer follow a moving ring, and the rule holds for fresh and stale entries alike.

With the settled DAC we added one doubling back: a walk that agrees with itself for four decisions goes on at step 2, and halves back to step 1 at its first reversal, whose successor at step 1 brackets the code as before. This took the worst step to an entry 16 codes off from 145 to 124 cycles and the worst step after the drift from 83 to 95.

## Results

Logic bench with the plant of the settled DAC (Icarus, behavioural plant), write to LOCK in REF cycles:

| case | old rule, plant with the slow tail | new rule, plant of the settled DAC |
|---|---|---|
| every ordered step to an entry 16 codes low and high (84) | time-out into the count search | 106 to 124 |
| every ordered step after a drift of 154 fine steps at N = 12, ring fast and slow (84) | not run | 65 to 95 |
| every ordered step from start-up entries (42) | 135 to 200 | 63 to 81 |

The model reads the logic's counts but carries its own copy of the acquisition rules. Run with these rules and the EIL's realignment after a miss added to its sequencer (a local copy, on the kept block runs of each corner), it gave relock_us of 2.22 at typ and fast and 2.90 at slow, with no count search. The worst case is the entry 16 codes off at slow, where an early REF pulls the ring only 10 ps a window. Its unchanged sequencer gives 62.7 us on the same RTL.
