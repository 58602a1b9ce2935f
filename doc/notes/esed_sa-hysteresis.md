# esed_sa: decisions that remember the last one

## What failed

A gated decision in the distortion mode depended on the decision before it. We ran two gated windows in one detector deck (typ, N = 12, distortion mode), the first at TRIM 0 or 127 to force DEC low or high, and searched the second window's balance from each. After a low decision the second window flipped at E2D - E1D = 151 ps (DEC high at 150.7 ps, low at 151.8 ps). After a high one it flipped at 159 ps (high at 158.9 ps, low at 159.9 ps). The decision therefore held its last value over a band of 8 ps, about 7 trim codes.

This is the same effect the ESED bench met when both modes shared one decision deck. A decision that depends on the path of a search also makes the search's end depend on its path, as the non-monotonic decisions near the balance at fast did.

## Cause

The StrongARM latch drove the NAND latch straight from outa and outb. During a decision both nodes fall together before one of them recovers. On the side that will flip the stored DEC, the NAND gate's output swings as its input falls, and its gate-drain charge loads that side. On the side that only repeats the stored value the NAND output does not move. A decision that repeats the last one therefore regenerates against a lighter load than one that changes it, and near the balance, where E2D still rises during the regeneration, that asymmetry is worth several picoseconds.

## Fix

outa and outb now drive two inverters each (0.5/0.3 um, then 1/0.5 um), and the second inverters drive the NAND latch. Before every decision both buffers sit in the same state, so the load on outa and outb no longer depends on DEC. The 1 fF wire estimates stay on outa and outb, and the NAND latch inputs get their own.

## Results

Same two-window deck, schematic with estimated wire loads, typ, N = 12, distortion mode:

| latch drive | flip after DEC low | flip after DEC high | band |
|---|---|---|---|
| NAND latch on outa and outb | 151.2 ps | 159.4 ps | 8.2 ps |
| buffers of 1/0.5 um, then 1/0.5 um | 162.0 ps | 161.5 ps | under 1 ps |
| buffers of 0.5/0.3 um, then 1/0.5 um (drawn) | 153.4 ps | 153.3 ps | under 1 ps |

The smaller first buffer keeps the decision offset close to its old value, so the DCDL balance codes move by only a few codes.

## Decisions near the balance at fast

With the NAND latch on outa and outb, single-window decisions at fast (N = 12, distortion mode) were not monotonic in TRIM near the balance: codes 82 and 83 read short, 84 long, 85 and 86 short and 87 long. Every one of those decks started from an operating point, where DEC can settle either way, and with the hysteresis a decision near the balance leans towards that state. We did not rerun the old latch to confirm that this was the cause. With the buffered latch, the same single-window decisions at codes 54 to 64 (the balance of the re-centred DCDL) read short up to 58 and long from 59 on, monotonic over the whole scan (schematic, plain fast models, one deck per code).
