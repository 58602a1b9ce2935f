# Benches: runs that never left the operating point

## What failed

Two whole-core runs hung in their operating point after the DCDL, DAC and esed_xor changes of this round. A gated trim run of the loop bench at typ (band 23, FINE 527, trims 48 and 48) ran for 37 minutes, and a DCO anchor run at typ (band 31, FINE 1023) for 15 minutes, both without a time step. Neither printed a failure, so the bench's own retries, which wait for one, never started, and each bench would have run into its time-out.

## Cause

Both decks skip gmin stepping (`gminsteps=0`), because source stepping alone settles the divider and latches fastest. Where source stepping fails, ngspice does not stop but starts a transient operating point ("Transient op started"), which ran on without end on these decks.

## Fix

`run_ngspice` in `benches/lib/core.tcl` adds `rshunt=1e12` to every option line that skips gmin steps, so every node has 1 TOhm to ground. Both decks then finished source stepping at once (same decks run alone at typ). A node draws about a picoampere through its shunt, which the DCO bench measured as a change of a few ppm in the DAC's DC currents. The retries that drop `gminsteps=0` and then add the shunt stay for decks that still fail.
