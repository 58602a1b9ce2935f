# esed_xor: drawn CLK input slowed the ring

## What failed

In the first layout (commit 6b658f0) every port track of a cell ran across the whole cell, so that the top cell could land on it from either side. The ESED bench at typ with the three cells extracted found the table's codes 2.84 % slow at N = 12 and 2.79 % slow at N = 6, and had to search them again.

## Cause

CLK is a ring node. Its track crossed the whole XOR (12.5 um) between VSS and n0, and the input inverter stood in the fourth column. The extracted CLK carried 4.9 fF of wire and coupling against no estimate in the schematic, 0.78 fF of it to n0, which swings against CLK and so counts about twice.

## Fix

A port track now reaches only the side where the top cell lands on it, the CLK inverter stands in the first column next to the port, and the static EN_DIST track lies beside CLK instead of n0. The extracted CLK carries 2.0 fF, 0.14 fF of it to n0, and the gated ring is 0.49 % slow at N = 12 and 0.47 % at N = 6 (same bench, layout of commit d3f50f1). The remaining shift is the price of drawing the XOR, and the code table must be remade once the loop runs on the extracted cells.
