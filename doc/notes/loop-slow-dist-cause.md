# Loop at slow: why every distortion decision reads short

## What failed

In the whole CI run of commit 1ac071f the slow loop held FINE within 662 to 665, but the distortion decisions read "short" nearly every time, DIST climbed to its rail at 23, CAL_FAIL rose and LOCK stayed low (see the note on the slow DIST rail).

## Open-loop runs

We ran the whole core open loop in the distortion mode: N = 12, the codes of `benches/lib/codes.tcl`, ALIGN over the first two REF edges, then injected windows at DIST 0, 6, 12, 18 and 23 and one gated window at DIST 12, with the DCDL and sense amplifier as now committed. TRIM was held at the ESED bench's distortion balance (76 at slow, 56 at typ). E1, E2, E1D, E2D and DEC were read in every window, and the period after injection is taken between the injected falling CLK_OUT edge and the next one, against the free-running period of the same run.

Slow, band 28, FINE 664, 33.3 ps maximum step (the loop's 50 steps a cycle), before the esed_xor fix. The free period is 1667.3 ps and the gated window's E2 - E1 is 1647.3 ps:

| DIST | period after injection, minus free period | E2 - E1, minus gated | E2D - E1D | DEC |
|---|---|---|---|---|
| 0 | -30.9 ps | -28.7 ps | 156.9 ps | short |
| 6 | -24.3 ps | -22.9 ps | 161.7 ps | short |
| 12 | -20.7 ps | -19.1 ps | 169.4 ps | short |
| 18 | -16.8 ps | -15.0 ps | 173.3 ps | short |
| 23 | -13.9 ps | -11.8 ps | 177.0 ps | short |
| gated | | 0 | 188.8 ps | long |

Typ, band 23, FINE 527, 33.3 ps maximum step, TRIM 56, with every change below in place (free period 1664.4 ps, gated E2 - E1 1648.1 ps):

| DIST | period after injection, minus free period | E2 - E1, minus gated | DEC |
|---|---|---|---|
| 0 | -9.4 ps | -7.7 ps | short |
| 6 | -4.0 ps | -2.4 ps | long |
| 12 | +1.2 ps | +2.2 ps | long |
| 18 | +7.0 ps | +8.7 ps | long |
| 23 | +10.2 ps | +12.5 ps | long |

## Cause

At slow the period after injection is about 30 ps short at DIST 0, and the full code adds only 17 ps (0.74 ps a code). Every injected window is therefore shorter than the gated one that set the trim, and every decision reads short whatever DIST is. At typ the same error is 9 ps and the period after injection balances near DIST 11. The ESED reads the period faithfully: E2 - E1 follows the CLK_OUT period within 1 to 2.3 ps at every code, E1 to E1D does not move between injected and gated windows (1540.2 to 1540.9 ps), and the gated window reads long at the bench's balance trim. The DCDL and the sense amplifier are therefore not the cause.

The dac_dist span note measured an untrimmed error of -8.1 ps at slow in an earlier open-loop probe (older codes and injection path, 20 ps step). We have not found which change since then tripled it at slow. The error depends on where REF lands against the ring's own edge, by about 0.13 ps per ps: a run at FINE 664 with 10 ps steps, where REF came 56 to 69 ps late, gave -22.5 ps at DIST 0 and -6.6 ps at DIST 23.

Two faults in the detector made it worse. Both are fixed, and neither alone explains the rail:

- The sense amplifier held its last decision over a band of 8 ps (see the note on its hysteresis), so a distortion decision that followed a short one needed a period about 4 ps longer to read long. At slow the injected windows stay 12 ps or more below the gated one, well outside that band.
- The ring ran 0.19% slower with EN_DIST high than low (1664.4 ps against 1667.5 ps at slow, FINE 664, gated, 33.3 ps step), because esed_xor loaded its input inverter differently in the two modes (see the note on the XOR's mode load). The frequency loop trims the ring in frequency frames, so every distortion window met REF about 38 ps early, which shortens the period after injection by a further 5 ps or so.

## Simulation step

The whole core runs faster with a finer step. Gated at slow, FINE 664, it ran at 600.15 MHz with a 40 ps maximum step (as the code table was taken) and at 602.31 MHz with 10 ps. Open-loop runs at 10 ps therefore meet REF 50 to 70 ps late at the table's codes, and a run meant to compare with the loop must use the loop's own step. The slow table above does, and its 10 ps twin at FINE 637, where the ring runs at the target, gave the same picture (-28.9 ps at DIST 0, -12.2 ps at DIST 23).

## Fix

The DCDL and ESED need no further change for this fault. The untrimmed error at slow came from the EIL, which returned SEL too late after injection, and its faster close puts the balance at DIST 8.3 at slow, 8.3 at typ and 11.6 at fast in the same open-loop windows (note on the EIL's close after injection). A wider dac_dist was not needed.
