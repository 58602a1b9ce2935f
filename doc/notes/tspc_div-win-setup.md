# tspc_div: WIN late in the first drafts

## What failed

We saw two failures in the standalone bench against the previous cell, at 600 MHz with 100 ps clock edges.

- In the first draft, WIN fell 10 to 14 ps later than in the previous cell at typ, and rose 6 ps later.
- In the second draft, WIN rose 340 ps after MX at slow instead of 210 ps.

## Cause

In the first draft, WIN drove the load mux and the hold term directly, which is 5.7 um of gate on a node that the previous cell left unloaded.

In the second draft, the count term of the WIN flop input went through the carry gate (NAND and inverter) that also feeds the increment. At slow, TAP falling to the count flop clock took 200 ps, clock to carry 290 ps, and the inverter and the AOI a further 220 ps. The WIN flop's first stage then rose only 30 ps before TAP did, so the flop evaluated from a half-charged node.

## Fix

- WIN drives a single 0.3/0.15 um inverter, and a second inverter drives the load mux and the hold term.
- The count term takes c[3:0] directly in a four-high 0.9 um NMOS stack. That takes two gate delays out of the half period. At slow and 600 MHz the WIN flop input now falls 250 ps before TAP rises, and the first stage is up 160 ps before it (with the final 0.3/0.15 um TAP inverter). The WIN figures after both fixes are in the note on the hand-drawn divider.
