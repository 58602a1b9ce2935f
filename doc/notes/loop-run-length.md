# Loop bench: lock one period short of the row

## What failed

In the whole CI run of commit 1ac071f the loop locked at typ and fast but reported `lock = 0`. LOCK rose at cycle 46 (typ) and 47 (fast) and held, with 12 edges in every period, to the end of the 66-cycle run, which leaves 19 locked periods against the 20 that loop_lock asks for.

## Cause

With the new distortion DAC the preset DIST of 12 lies three to four codes above the balance (8 to 9 in these runs). During acquisition DIST takes one decision in four windows and every step blanks two, so walking those codes took about 30 cycles, and LOCK waits for both loops to track.

## Fix

The closed-loop run was set to 80 reference cycles (105 later, as the walk from the preset grew). The same deck, run by hand for 80 cycles at the presets and trims of the CI run, held LOCK over the last 33 periods at typ and fast, with distortion 3.56 and 5.57 ps and spur -35.1 and -32.1 dBc.

## After the ESED's mismatch fix

In the whole CI run of commit 1ad0502, the first with the window XOR and the flop keepers, the slow loop took its gated trims at 68 and 72 instead of 68 and 82, and DIST walked from its preset of 12 down to 7, where it stayed. LOCK rose at cycle 92 and held to the end of the 105-cycle run, 12 periods against 20, so that run reported `lock = 0` at slow (typ locked with 26 periods). The run now lasts 125 reference cycles.
