# Logic: DVFS step timing out while the DAC settled

## What failed

In the logic bench the first DVFS step after start-up (the return from N = 11 to N = 12) never locked. Every window after the realignment missed, eight misses in 16 windows started a count search, and RELOCK_SEARCH was set.

## Cause

The first version loaded the target's codes in the same cycle as the realignment. A band step moves the ring by several percent, and with the DAC's 150 ns time constant (7.5 REF cycles) the ring was still far off when injection came back, so REF fell outside the capture range.

Once that was fixed, the next steps locked but took up to 150 cycles. Acquisition overshoots every reversal, because the DAC lags each step by several windows, and tracking started up to two codes from the right one. The decimated tracking loop then walked the last two codes in eighths, with decisions of one sign for longer than the lock window.

## Fix

- The target's BAND, FINE, DIST and trims go to the DACs one cycle after the write, and settle while the drift conversion runs (30 cycles). The shifted FINE is applied and given 16 more cycles before the realignment.
- FINE enters tracking from the middle of its last two reversals.
- LOCK ignores the frequency signs of the first 15 windows of tracking. With the middle start, LOCK otherwise rose on the dither's sign changes while the fraction was still settling, and fell again about 15 cycles later. This was seen in the smoke bench (`n12_fast`, `n6_fast`, and the preloaded cases).
- A calibration starts each trim from 64, so its binary steps reach both rails. Started from a preloaded 40, the frequency trim could not rise above 104.

## Runs

Icarus, behavioural plant of the logic bench. Relock after the 42 ordered steps from the table that the start-up filled: at most 118 REF cycles from the write to LOCK before the LOCK change (the bench prints the present figure as `relock_cycles_max`). The smoke bench passes all 168 checks with these changes.
