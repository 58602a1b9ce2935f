# Logic: missed windows walked the loop out of capture

## What failed

The closed loop at typ never locked. After the realignment the undecimated frequency loop stepped FINE by 8 codes a window on decisions of one sign, overshot by two steps at each reversal, and walked the ring out of the capture range. From then on every window reported MISS, each missed decision still moved FINE, and nothing brought the ring back.

The Icarus bench had passed with this fault, because its plant injected every window once aligned, captured REF over a symmetric 0.4 T, had no bias settling and started within 16 codes.

## Fix in the logic

- A window that reports MISS moves nothing. Its decision takes no FINE or DIST step, no trim vote and no lock count, and it clears the lock's clean-window count.
- Every acquisition step blanks the next two windows, which ran on the old code.
- Acquisition starts at step 4 after a count search and at step 2 after a preload. A miss sends FINE back to undecimated acquisition at step 2. DIST restarts from its held code at step 1 and takes one window in four during acquisition.
- FINE is clamped to the code held at realignment plus or minus 32. Reaching the clamp, or eight misses in the last 16 windows, starts a FINE count search.
- The count search gates injection and counts divider edges (WIN) in their own domain. The count crosses into the REF domain in Gray code through two flops. FINE is searched from 512 in steps of 256 down to 8, each over 256 REF cycles after 32 cycles for the DAC to settle, and a final count over 1024 cycles corrects FINE by 9 codes a count. The search takes 2784 REF cycles (56 us), and then the loop realigns.
- CAL_FAIL is set while a trim or DIST sits at its rail, or FINE does with BAND at its own end. LOCK needs CAL_FAIL low, both loops tracking, no MISS and both frequency signs over the last 16 windows.

With CALIBRATE set, reset starts with the count search, then calibrates the DCDL and realigns. With CALIBRATE clear the codes count as a preload and the loop realigns at once.

## Fix in the bench

The plant in `tests/logic_smoke/tb_reatick_loop.sv` now follows the transistors more closely:

| property | model | parameter |
|---|---|---|
| capture | REF accepted from 300 ps ahead of the ring's own edge to 0.3 T_ring behind it, judged on the phase accumulated since the last injection | `EARLY_NS`, `LATE_FRACTION` |
| missed window | the ring waits for the close timer, so the half-period stretches by 0.3 T_ring, then runs free for the whole reference period | |
| DAC settling | the ring period follows FINE with a first-order time constant of 150 ns | `TAU_NS` |
| divider | WIN runs free at N ring periods | |

New cases start from preloaded codes 0.25 % off with a phase error larger than the window (N = 12 and N = 6), 1 % off, and just beyond each end of the capture range. One more case puts the right code beyond FINE's span with BAND at its top, where CAL_FAIL must rise and LOCK stay low. The forced miss in `n12_fast` is now a lost REF edge, so the stretch makes the following windows miss as well and the loop goes through a count search before it locks again.

The case `fixed_signs` used to check that FINE saturates at 1023. FINE now stops at its clamp and re-enters the count search, so the case checks that instead, and still checks that DIST saturates at 0 without wrapping.

## Results

All 13 cases pass (168 checks) with the present logic. A copy of the logic in which MISS is ignored again fails 7 checks in `n12_fast`, `miss_early` and `miss_late`, among them "missed windows moved a code" and "LOCK high within 16 windows of a miss". These are Icarus runs of the behavioural plant, not of the schematic.

## Loop run at typ

We ran the loop bench at typ (`signoff sim signoff/reatick.toml loop --corner typ`, schematic, 54 min) with this logic and the deck wired for the new WIN, CAL_FAIL and REF_TICK bits. The preset was band 25, FINE 482 (0.048 % fast on the whole core), trims 72 and 72. Every reference period after the realignment held 12 output edges, so injection was kept through the run. DEC read 0 at every REF fall after the realignment, and FINE walked down at step 2, one step every four windows, from 482 to 454, which is 0.3 % slow. LOCK never rose. The run ended 4 codes short of the clamp, which would have started a count search.

Twenty-eight codes move the injected edge by about 60 ps at N = 12, so the frequency decision in injected windows carries an offset larger than that against the trim found in gated windows. This matches the shift between injected and gated cycles that the design review lists for the DCDL bias. The logic no longer walks out of capture on it, but it can't lock until that offset is removed.
