# EIL: closing the window after an ALIGN injection

## What failed

In our first draft of the EIL the window closed only on the replica timer, and the timer is disabled in ALIGN mode. Working the ALIGN sequence through that draft, before it was simulated, showed a deadlock. After the aligning REF edge, SEL stays on REFG with REFG high, so MX is held low. The ring stops with TAP low, the divider sees no TAP edge, WIN never falls, and REFG is never cleared.

## Cause

In ALIGN mode nothing returned SEL to RING after the injection. The mux must be back on RING before CLK_OUT falls, 0.4 T after the injected MX edge, or the ring cannot move on.

## Fix

The close latch is now also set by REFG high while CLK is high. Both mux inputs are then high, so SEL can return at once, and MX keeps falling through the RING path. This path closes every injected window a few gate delays after REFG, in ALIGN mode and in normal mode alike. The replica timer remains for windows without a REF edge.
