# esed_sa: decision offset of the drawn cell

## What failed

With the drawn sense amplifier the ESED bench's gated balance searches ran to TRIM 0 at N = 6 and 12 in both modes at typ, so the DCDL can no longer reach the balance (ESED bench, layout of commit d3f50f1). E2D may now cross mid-supply more than 207 ps after E1D at N = 12 and still count as first, against 151 ps on the schematic.

## Cause

Every net of the drawn cell crosses a channel of 20 tracks, so the nets that decide carry several times the schematic's 1 fF estimates: 8.1 and 7.5 fF on outa and outb, 9.6 fF on cki and 4.1 fF on ckb. The tail fires later (E1D to cki 105 ps against 83 ps) and the latch integrates longer. A search of the amplifier alone at typ flips 254 ps after E1D against 164 ps on the schematic. The flip also follows the balance of outa and outb: 1 fF more on outa moves it by -3 ps, on outb by +12 ps.

## What was tried

Two rearrangements that shortened cki and ckb made it worse, because each left outb heavier than outa:

| layout | cki | outa | outb | flip |
|---|---|---|---|---|
| as committed, clock buffer at the right end | 9.6 fF | 8.1 fF | 7.5 fF | 254 ps |
| second buffer stage at the centre, shared track lines | 8.3 fF | 6.8 fF | 8.1 fF | 285 ps |
| whole buffer at the centre, tracks ordered by NMOS and PMOS pins | 7.8 fF | 6.5 fF | 7.7 fF | 305 ps |

## Still open

The committed layout keeps the first arrangement. Either the cell is drawn denser, with the input pair, the cross-coupled pair and the tail on shared diffusion so that outa, outb, p, n and t need no channel, or the schematic takes the extracted loads and the DCDL's fixed section grows by about 100 ps to match the amplifier's longer decision. Until then the loop cannot move onto the extracted sense amplifier.
