# tspc_div: DC operating point of the bench

## What failed

With the divider in the deck, ngspice spent about 80 % of a 20 ns run in the operating point. Dynamic and true gmin stepping both failed before source stepping converged.

## Cause

The TSPC flops and the EIL latches have several stable DC states, and gmin stepping does not settle between them.

## Fix

The bench sets `.option gminsteps=0`, so ngspice goes to source stepping at once. The operating point then takes about 300 iterations instead of 2800.
