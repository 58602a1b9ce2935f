# Whole run: the order in which the benches start

The whole `.ci/run` of the commit that mended loss of reference in the calibration slot did not finish within CI's 120 minutes: its spec check alone took 5710 s, and the faults check was stopped. A local whole run of the same commit on 8 cores gave 5625 s for spec and 2054 s for faults.

## Cause

- signoff starts a configuration's runs in the order of its `[[spec]]` rows, one core a run, and not in the order of the `[[bench]]` entries. The specification's rows come first: DCO, ESED, loop, model, logic, flow. The comment in the configuration that the loop and flow benches start first was wrong.
- The ESED bench ran its design figures (code check, trim range, balance searches, window delays) in its first mismatch sample, about 11 minutes at each corner beside the other benches. With the three DCO runs those three samples held six of the eight workers, so the fast loop, the longest run, started about 11 minutes in and the flow about 28 minutes in.
- The loop bench searched the band from scratch at every corner, five whole-core runs, and then ran the chosen band's FINE 256 run a second time.
- The faults check gives each of the three faults 8 // 3 = 2 cores, so the DCO bench of the doubled fine reference runs its three corners in two rounds.

## Fix

- The design figures are a bench of their own, `benches/esed_design.tcl`, one run a corner on the corner's plain models. Its row, `esed_code_error` (the code table's 600 MHz entry within 0.2%, the threshold at which the bench searches the code again), is the project's own stretch row in `signoff/reatick.toml`, so it follows the specification's rows and its runs start after the loop, model, logic and flow runs. The mismatch samples then took about 12 s each unloaded (they run the whole core since; note on the fast loop's failed operating points).
- `tune_core` takes the code table's band when that band and the one above it bracket the target, which is the band the full search finds, and reads back a run it has already made. At fast the loop bench chose band 18, FINE 381 and trims 50 and 50 as before, and its closed-loop deck was the same file; the preset and trims took 7.2 minutes against 12.1 (`signoff sim` of the loop bench at fast on this machine, two or three other runs beside it).
- The esed_design bench at typ took 283.5 s and gave code error 0.016%, balance codes 57/56 at N = 12 and 49/48 at N = 6 (`signoff sim ... esed_design --corner typ`, schematic).

The DCO bench's two rounds in the faults check are not changed.

## Whole run after the fix

The whole `.ci/run` of commit 27e738a, in a clean clone with an empty HOME on 8 cores, took 61 minutes and ended SIGNOFF OPEN, failing only the listed rows loop_distortion (9.14 ps at slow), model_agreement and flow_setup_slow (-0.642 ns); the front end's configuration ended SIGNOFF PASS. The spec check took 2537 s against 5625 s before, and the faults check 1040 s, with all three faults caught. The loop runs started about two minutes in, the flow about eight. Every bench ran faster than in the run before, not only the loop: the loop took 37.0, 32.5 and 40.2 minutes (typ, slow, fast) against 72.2, 63.2 and 79.3, the flow 30.7 against 56.6, the DCO bench 10.7, 9.4 and 14.4 against 21.2, 19.2 and 28.0. The figures of every row were the same as before. Fewer whole-core runs side by side in the first half hour is the likely cause of that speed-up; it was not measured on its own.
