# ESED: path mismatch as the core drives it

The ESED bench used to clock the XOR and flops from a stand-in ring stage, with WIN from a source, and took the mismatch at E1 and E2. It assumed that the DCDL and the sense amplifier see the same edges in both modes. The bench now runs the whole core gated at the table's N = 12 code, so CLK_OUT comes from the ring, WIN from the divider and the DCDL's lines from the starve DAC, and it takes E2D - E1D at the sense amplifier's inputs less the CLK_OUT interval that launched each window. Driven that way the drawn front end missed the 3 ps row at slow.

## What failed

First runs of the new bench on the design of commit 2dd8512 (`signoff sim ... --samples 3`, samples 1 to 3, every other block schematic):

| | typ | slow | fast |
|---|---|---|---|
| drawn XOR, flops and sense amplifier | 2.46 to 2.86 ps | 3.18 to 3.27 ps | 1.07 to 1.34 ps |
| schematic | 0.47 to 0.82 ps | 2.76 to 3.00 ps | 0.05 to 0.29 ps |

Nearly all of it was E2 - E1 less the CLK_OUT interval, the part of the XOR and flops. The DCDL moved by 0.05 to 0.32 ps between the modes and the fixed section by 0.15 ps at most.

Two choices of the bench matter. The first window after the ring starts has E1 to E1D 1.9 ps short at typ, so the bench compares the second and third windows (with EN_DIST held low the second, third and fourth agree within 0.06 ps). The DCDL's bias line VBPD stays at 0.6412 V until the first window, which moves its average by 4.4 mV during the window; about 5, 10 and 15 ns after it VBPD is still 1.5, 0.7 and 0.3 mV high (hand deck of typ sample 1 at a 10 ps step, circuits of 49f5620). Every window after the first therefore starts on the tail of the one before, as it does in the loop. At the loop's 33.3 ps step the flop part of the same windows read 4.5 ps against 2.3 ps at 5 ps, so the bench runs at 5 ps.

## Cause

- **WIN met the sampling edge.** The divider places WIN a quarter period from both CLK_OUT edges, but CLKX comes 335 to 385 ps after CLK_OUT through the XOR, 0.2 T at 600 MHz. In the falling mode WIN fell 12 ps before the CLKX edge that sampled it (typ, drawn, plain models), against 800 ps of margin in the rising mode.
- **The flop kept the mode in its floating nodes.** In the rising mode both edges of WIN reach the first flop while CLKX is low, in the falling mode while it is high. The charge left on y (0.50 V against 0.04 V at the edge) and on the floating qb (1.181 V against 1.199 V) then followed the mode, and each moved the first flop's clock-to-Q. Hand decks on the plain models put it in the drawn first flop. With the window XOR in place, the XOR schematic and only the first flop drawn, the part was 1.85 ps at typ and 2.76 ps at slow, and with only the second flop drawn 0.25 and 0.43 ps. Its drawn y and qb carry 0.4 to 1.2 fF of wiring to n2 and z that the schematic does not have.

## Fix

- WIN reaches the first flop through a second esed_xor held in the rising mode (EN_DIST on VSS), so WIND keeps the same distance from CLKX as the divider gives WIN from CLK_OUT. It is drawn on top of the first XOR in the front end's top cell.
- The flop precharges y with n2 through a 0.5 um PMOS on CLK, and holds a high qb at VDD with a 0.3/0.3 um PMOS keeper gated by Q. Neither node then remembers the phase in which D last changed. The keeper is weak enough that M8 and M9 pull qb down against it on the capturing edge.

## Attempts

Drawn front end, `signoff sim` with samples 1 to 3, except where a hand deck is named:

1. The window XOR alone: 1.94 to 2.36 ps at typ, 2.78 to 3.24 ps at slow, 1.28 to 1.29 ps at fast. The schematic fell to 0.13 to 0.49 ps.
2. With the y precharge as well: 1.77 to 1.90 ps at typ, 2.64 to 2.72 ps at slow, 1.39 to 1.49 ps at fast, with the sign reversed (the flop part -1.7 to -2.8 ps). The floating qb (1.230 V against 1.257 V at the edge) now set the sign.
3. With the qb keeper as well: the design now, figures in the README.

Hand decks on the plain models at typ and slow, with the window XOR in place, that did not serve: a first stage of twice the width (2.12 to 1.80 ps at typ), M5 and M6 swapped so that the clocked device sits on top (-2.76 and -4.67 ps), M8 of twice the width (1.53 and 1.98 ps), and, with the y precharge, a keeper with an NMOS as well, which moved E1 to E1D by 0.7 ps between the modes.

In the loop the fix brought the slow corner's two gated trims to 68 and 72 (68 and 82 before), and DIST settled at 7 instead of 16 and 17 (note on the loop's run length).
