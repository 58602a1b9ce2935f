# ESED front end: schematic against extracted

We drew esed_xor, esed_dff and esed_sa in Magic (`layout/esed_front.tcl`) and compared the drawn cells, extracted with capacitance only, against their schematics. The schematics keep their estimated wire loads. Every other block stays schematic.

## ESED bench at typ

Runs: `signoff sim signoff/reatick.toml esed --corner typ --samples 2` in scratch copies of the project: one with the three cells schematic as the models configuration has them, one whose models configuration gives all three their layout keys (layout of commit d3f50f1), and one that gives them to the XOR and the flop alone (layout of commit a18c304, whose XOR and flop differ from d3f50f1 only by a 0.06 um longer Q stub). The offsets and the mismatch are sample 1 (mismatch seed 1). The codes and the balance come from the same sample's design runs on the plain models.

| figure | schematic | all three extracted | XOR and flops extracted |
|---|---|---|---|
| offset, rising path (EN_DIST low) | -14.10 ps | -16.38 ps | -16.38 ps |
| offset, falling path (EN_DIST high) | -15.83 ps | -16.41 ps | -16.42 ps |
| mismatch, sample 1 | 1.730 ps | 0.035 ps | 0.043 ps |
| mismatch, sample 2 | 1.821 ps | 0.150 ps | 0.151 ps |
| sense amplifier decision offset, N = 12, frequency mode | 150.6 ps | over 207.3 ps | 149.8 ps |
| same, distortion mode | 142.9 ps | over 198.8 ps | 142.9 ps |
| same, N = 6, frequency mode | 166.2 ps | over 267.8 ps | 166.3 ps |
| same, N = 6, distortion mode | 147.9 ps | over 244.0 ps | 144.8 ps |
| balance codes, N = 12 (frequency, distortion) | 57, 56 | 0, 0 (not reached) | 63, 63 |
| balance codes, N = 6 | 49, 48 | 0, 0 (not reached) | 55, 56 |
| gated ring at the table's code, N = 12 | +0.017 % | -0.490 % | -0.495 % |
| gated ring at the table's code, N = 6 | -0.030 % | -0.474 % | -0.475 % |
| injected against gated E1 to E1D delay | 0.130 ps | 0.140 ps | 0.100 ps |

The decision offset is the gap from E1D to E2D at the balance that the bench's gated search finds. With the extracted sense amplifier every search ran to TRIM 0 and still read DEC = 1, so the offset lies beyond the gap at TRIM 0, which is the figure given.

## Block bench at typ

Runs: `signoff sim signoff/esed_front.toml front --corner typ --samples 10` with the bench of commit 3f5e5c4, on the extracted cells of commit d3f50f1 and, in a scratch copy pointed at the xschem netlists, on the schematics with their wire estimates. The bench clocks the XOR and both flops from a starved ring stage on the IP's bias, as the ESED bench does. The path delay runs from the CLK edge to E1.

| figure, worst of 10 samples | schematic | extracted |
|---|---|---|
| path delay, rising path | 464.9 to 478.7 ps | 465.0 to 491.0 ps |
| path delay, falling path | 428.5 to 447.0 ps | 435.4 to 449.2 ps |
| mismatch | 1.534 to 1.919 ps | 0.002 to 0.199 ps |

## Why

- **Path delays.** Both paths are about 10 to 20 ps longer. The drawn cells carry 3.5 to 6 fF on CLKX, Q and the flops' inner nodes where the schematics estimate 0.5 to 1 fF, and the layout's junction areas replace the kit's defaults. CLKX rises in 61 and 63 ps (20 to 80 %, rising and falling mode) instead of 54 and 55 ps.
- **Mismatch.** The mismatch of the schematic comes from the flops, not from the XOR. We reran sample 1 of the block bench's deck by hand with the cells mixed, the schematic ones without their wire estimates. With the extracted XOR and schematic flops the mismatch stays at 1.86 ps, and with the schematic XOR and extracted flops it falls to 0.07 ps. In the extracted flop it is the dynamic node n2 that matters: with every wiring capacitor removed the mismatch returns to 1.81 ps, and with only those on n2 kept it is 0.04 ps. The layout puts 3.5 fF on n2 (to the supplies, CLK, n1, y, z and qb) against the schematic's 0.5 fF estimate. No part of that does it alone: the capacitors to the supplies give 1.38 ps, to CLK 1.60 ps and to the neighbours 2.03 ps. Dropping the layout's junction areas leaves it at 0.09 ps. We did not isolate the mechanism further. The XOR's two paths are not the cause, because CLKX's edge differs more between the modes after extraction (1.7 ps against 0.8 ps), yet the mismatch falls.
- **Decision offset.** The sense amplifier integrates longer before it regenerates, so a later E2D still wins. Its nets carry far more than the schematic's 1 fF estimates: 8.1 and 7.5 fF on outa and outb, 9.6 fF on cki, 4.1 fF on ckb, 2.5, 2.7 and 1.9 fF on p, n and t, and 6.5 fF on the CK input. In a search of the amplifier alone (typ, plain models, 300 ps E1D edge, 100 ps E2D edge, run by hand) DEC flips 164 ps after E1D on the schematic and 254 ps after it on the extracted cell, and cki fires 83 and 105 ps after E1D. Taking the layout's capacitors off outa and outb brings the flip to 192 ps, off cki and ckb to 191 ps, off p, n and t to 221 ps. The note on the sense amplifier's layout offset has what was tried.
- **Balance codes with the schematic sense amplifier.** With the XOR and flops extracted and the sense amplifier schematic, the decision offset stays where it was (149.8 against 150.6 ps) and the balance codes move by 6 or 7 codes, well within the trim. The bench ran at the codes it found again (FINE 571 instead of 527 at N = 12), which also set the DCDL's bias (its fixed section is 51.4 ps against 53.3 ps), so part of that move comes from the codes.
- **Ring frequency.** The XOR's CLK input is a ring node. The drawn CLK carries 2.0 fF of wire and coupling beyond the gates, and the input inverter's drain n0 now has its layout junctions, so the gated ring runs 0.49 % slow at the table's N = 12 code. The bench found a code again within 0.1 % (band 23, FINE 571 instead of 527). The first layout slowed it by 2.8 % (note on the XOR's ring load).
