# DCO bench: no operating point at band 0, fast

## What failed

In the whole CI run of commit 1ac071f the DCO bench stopped at the fast corner on its first anchor, band 0 and FINE 0. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient gave up with "timestep too small" on CLKO. The same bench had passed at fast before the new DCDL and distortion DAC were merged, and typ and slow passed in the same run.

## Cause

At band 0 the starve DAC gives its smallest current, and at the fast corner the ring's starved nodes and the latch nodes of the EIL and divider are held by little more than junction leakage. Neither stepping method found a consistent state for those nearly floating nodes.

## Fix

`run_ngspice` in `benches/lib/core.tcl` tries once more with `.option rshunt=1e12` when the operating point fails after the usual steps. One teraohm from every node to ground draws about a picoampere a node and lets source stepping finish. The failing deck ran with it and gave 204.9 MHz, and 1e10 ohm with a small shunt capacitance gave the same edges within 1 ps. The retry is taken only where the operating point fails, so no other run changes.
