# esed_sa: decision offset of the drawn cell

## What failed

With the drawn sense amplifier the ESED bench's gated balance searches ran to TRIM 0 at N = 6 and 12 in both modes at typ, so the DCDL can no longer reach the balance (ESED bench, layout of commit d3f50f1). E2D may now cross mid-supply more than 207 ps after E1D at N = 12 and still count as first, against 151 ps on the schematic.

## Cause

Every net of the drawn cell crosses a channel of 20 tracks, so the nets that decide carry several times the schematic's 1 fF estimates: 8.1 and 7.5 fF on outa and outb, 9.6 fF on cki and 4.1 fF on ckb. The tail fires later (E1D to cki 105 ps against 83 ps) and the latch integrates longer. A search of the amplifier alone flips 254 ps after E1D against 164 ps on the schematic (typ, plain models, E1D rising in 375 ps and E2D in 100 ps, each through 200 Ohm, DEC loaded by 5 fF, run by hand outside signoff). The flip also follows the balance of outa and outb: 1 fF more on outa moves it by -3 ps, on outb by +12 ps.

## What was tried

Five rearrangements were drawn and extracted, and each was searched alone as above. None beat the first. Shortening the tracks took less off the nets than the new couplings put on, and the flip is lowest where outa is the heavier side, as in the first arrangement, which none of the others kept. Most of what stays is coupling between neighbouring tracks and vertical runs, 1 to 2 fF for each pair (cki to outa, outb and ckb, outa to outb).

| layout | cki | ckb | outa | outb | flip |
|---|---|---|---|---|---|
| as committed: clock buffer at the right end, 20 track lines | 9.6 fF | 4.1 fF | 8.1 fF | 7.5 fF | 254 ps |
| second buffer stage at the centre, mirrored pairs sharing lines (17) | 8.3 fF | 5.5 fF | 6.8 fF | 8.1 fF | 285 ps |
| as above, lines ordered by each net's NMOS and PMOS pins | 8.0 fF | 5.3 fF | 7.1 fF | 8.1 fF | 313 ps |
| core from x = 2.4 to 13.2, latch nets on the core's lines (14) | 8.2 fF | 6.3 fF | 6.3 fF | 7.4 fF | 302 ps |
| as above, MB3 moved out of the core and cki between outa and outb | 8.9 fF | 8.1 fF | 6.3 fF | 7.3 fF | 271 ps |
| as committed, lines reordered so that outa and outb have matching neighbours | 8.2 fF | 4.2 fF | 6.9 fF | 7.1 fF | 262 ps |

With every wiring capacitor of the committed cell scaled by 0.5 the same search flips at 188 ps, and by 0.3 at 161 ps. A drawing must therefore carry about half of the present wiring capacitance before the DCDL's trim reaches the balance again with some margin at typ.

## Still open

The committed layout keeps the first arrangement. A track channel gives every net several femtofarads, so either the core is drawn in another way, with the input pair, the cross-coupled pair and the tail on shared diffusion so that outa, outb, p, n and t need no channel, or the schematic takes the extracted loads and the DCDL's fixed section grows by about 100 ps to match the amplifier's longer decision. Until then the loop cannot move onto the extracted sense amplifier.
