# Logic: DVFS step timing out while the DAC settled

## What failed

In the logic bench the first DVFS step after start-up (the return from N = 11 to N = 12) never locked. Every window after the realignment missed, eight misses in 16 windows started a count search, and RELOCK_SEARCH was set.

## Cause

The first version loaded the target's codes in the same cycle as the realignment. A band step moves the ring by several percent, and with the DAC's 150 ns time constant (7.5 REF cycles) the ring was still far off when injection came back, so REF fell outside the capture range.

Once that was fixed, the next steps locked but took up to 150 cycles. Acquisition overshoots every reversal, because the DAC lags each step by several windows, and tracking started up to two codes from the right one. The decimated tracking loop then walked the last two codes in eighths, with decisions of one sign for longer than the lock window.

## Fix

- The target's BAND, FINE, DIST and trims go to the DACs one cycle after the write, and settle while the drift conversion runs (30 cycles). The shifted FINE is applied and given 16 more cycles before the realignment. Skipping those 16 cycles when the shift was small made 12 of 45 steps late instead of 5, because a band step of N = 12 to 6 doubles the frequency and still has 1 % left after 34 cycles.
- FINE enters tracking from the middle of its last two reversals.
- After a DVFS load acquisition starts at step 1, with the loaded code as the first reversal, because the entry was written at LOCK. The table keeps each entry's tracking fraction, and where acquisition ends within two codes of the loaded code, tracking starts from that code and fraction instead of the middle of the reversals.
- LOCK ignores the frequency signs of the first 15 windows of tracking. With the middle start, LOCK otherwise rose on the dither's sign changes while the fraction was still settling, and fell again about 15 cycles later. This was seen in the smoke bench (`n12_fast`, `n6_fast`, and the preloaded cases).
- A DVFS time-out fires at 128 cycles after the realignment only if the loops are not tracking. Tracking loops get until 256 cycles for LOCK.
- A calibration starts each trim from 64, so its binary steps reach both rails. Started from a preloaded 40, the frequency trim could not rise above 104.

## Runs

Icarus, behavioural plant of the logic bench, 45 steps of N from the table that the full start-up filled. Write to LOCK in REF cycles:

| logic | worst | steps over 200 |
|---|---|---|
| load and realign together | no lock, count search | all |
| settle before the realignment, LOCK signs from the start of tracking | 158 and more, time-outs | cascade of time-outs |
| same, time-out only for loops not tracking, acquisition from step 2 | 222 | 11 |
| same, decimation 2 during the first 15 windows of tracking | 222 | 11 |
| acquisition from step 1 after a load | 212 | 5 |
| same, four blanked windows after each step of 1 | 219 | 6 |
| acquisition from step 1, tracking from the entry's code and fraction where acquisition ends within two codes of it | 187 | 0 |

The last row is the logic as committed: steps from entries that the start-up wrote take 74 to 91 cycles, and the worst is a step from an entry made stale by the 4 % drift. The smoke bench passes all 168 checks with it.

## Open

The time from the start of tracking to LOCK depends on the DAC's time constant, which the plant takes as 150 ns until the DCO bench measures it. A stale entry still walks from the converted code, and its step took 187 of the 200 cycles.
