# Benches: runs that never left the operating point

## What failed

Two whole-core runs hung in their operating point after the DCDL, DAC and esed_xor changes of this round. A gated trim run of the loop bench at typ (band 23, FINE 527, trims 48 and 48) ran for 37 minutes, and a DCO anchor run at typ (band 31, FINE 1023) for 15 minutes, both without a time step. Neither printed a failure, so the bench's own retries, which wait for one, never started, and each bench would have run into its time-out.

## Cause

Both decks skip gmin stepping (`gminsteps=0`), because source stepping alone settles the divider and latches fastest. Where source stepping fails, ngspice does not stop but starts a transient operating point ("Transient op started"), which ran on without end on these decks.

## Fix

`run_ngspice` in `benches/lib/core.tcl` adds `rshunt=1e12` to every option line that skips gmin steps, so every node has 1 TOhm to ground. Both decks then finished source stepping at once (same decks run alone at typ). A node draws about a picoampere through its shunt, which the DCO bench measured as a change of a few ppm in the DAC's DC currents. The retries that drop `gminsteps=0` and then add the shunt stay for decks that still fail.

## It came back at fast

After the starve DAC's switch change, a core-frequency run of the loop bench at fast (band 18, FINE 768, 33.3 ps step) failed source stepping with the shunt, its retry without `gminsteps=0` failed gmin and source stepping as well, and the retry's transient operating point ran for 25 minutes before we stopped it. The DCO bench at fast ran into its 40-minute time-out the same way (band 5, FINE 533).

A transient operating point is no cure on this circuit. Bounded to 1 ns, 20 ns and 100 ns (`optran`), it finished, but the same deck then ran at 598.2, 598.7 and 658.1 MHz, against 629.8 MHz from a converged operating point, because the bias lines and their decoupling were still far from their DC state. Newton's method itself fails only at a few codes and corners, and a small change lets it converge: the same deck converged with a shunt of 1e11 or 1e13 ohm, or with none (deck run alone).

`run_ngspice` now bounds the transient operating point of every attempt to 1 ns in 10 ps steps, so that a failed attempt ends in seconds, and treats it as a failure. It tries the deck, then a shunt of 1e13 ohm, then no shunt, then the default gmin steps, then 1e14 ohm (decks with gmin steps try shunts of 1e12, 1e13 and 1e14 ohm), and fails the run when none converges. The fast deck above converged on its second attempt at 629.9 MHz. A first version also tried 1e11 ohm, and on the DCO bench at fast (band 6, FINE 512, -40 C) that shunt gave 291.8 MHz against 316.8 MHz in the last whole CI run: at the cold corner 10 pA a volt is no longer small against the DAC's fine currents, so no shunt below 1e12 ohm is tried.

A failed attempt still runs its analysis from the transient operating point, and decks that append their figures to a file (`print ... >>`) kept the failed attempts' lines ahead of the good one. The DCO bench at fast read band 0, FINE 0 at 190.67 MHz from its first, failed attempt, where the converged third attempt gave 204.33 MHz. `run_ngspice` now cuts every file the deck appends to back to its length before the first attempt.

## A time step too small at fast

In the whole CI run of commit c30870c the DCO bench's injection cases at fast (N = 6, band 5, FINE 528, `method=trap klu`) stopped at 249 ns on a time step too small, at the node band3, so the bench printed no half-period, capture or DIST figures at fast. The same deck ran through without KLU (243 s), with `method=gear` (283 s) and with `abstol=1e-11` (227 s), each run alone. `run_ngspice` now retries a deck that stops on a time step too small, first without KLU and then with `abstol=1e-11`.
