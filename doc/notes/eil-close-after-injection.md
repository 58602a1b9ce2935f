# EIL: a late close shortened the period after injection at slow

## What failed

At slow every distortion decision of the closed loop read short, and DIST climbed to its rail (see the notes on the slow DIST rail and its cause). In open-loop windows of the whole core the period after injection was 29.7 ps short at DIST 0 and still 13.0 ps short at DIST 23, so no code of dac_dist balanced it. At typ and fast the same error was 10.7 and 12.6 ps, which dac_dist balances near code 12.

## Cause

We split each period after injection into the ten stage delays of the ring and compared them with a free-running cycle of the same run. Nearly all of the error was in one stage: the first rising MX edge after injection came 25.8 ps early at slow and 6.0 ps early at typ. No other stage moved by more than 4 ps.

While SEL is high, the enables of inj_mux cut the RING leg off MX. The injected MX edge is pulled down by the REFG leg, so the RING leg's PMOS stack node (rp2) stays at VDD, where in a free cycle it follows MX down to about 0.44 V. When SEL falls, rp2 dumps that charge onto MX, and until SELB rises 40 to 60 ps later neither NMOS leg holds MX low. If CLK_OUT falls before MX is back at 0 V, the next MX rise starts from a raised level and comes early.

The EIL returns SEL through the close latch, set by REFG high with CLK high, then sel_b and the SEL and SELB inverters. This path is unstarved logic. It slows at slow while the ring, tuned to 600 MHz, does not.

| corner | REFG rising to SEL falling | SEL falling before the injected CLK_OUT edge |
|---|---|---|
| slow | 495 to 536 ps | 120 to 166 ps |
| typ | 352 to 379 ps | 278 to 316 ps |
| fast | 264 to 278 ps | 388 to 414 ps |

At slow, c_b fell 206 to 246 ps after REFG through the set stack of three 0.6u NMOS, and sel_b took a further 187 ps to rise through its 1u c_b pull-up. With the late close the error also followed REF's phase: with the ring slowed by 20 FINE codes, so that REF came 8 to 26 ps late instead of 43 to 55 ps, the error at DIST 0 grew from 29.7 to 34.4 ps.

The first probe of dac_dist found 8 ps at every corner with an earlier EIL. Since then sel_b became a NAND3 with WIN and en, c_b and SEL gained gates of the realignment and time-out logic, and SEL and SELB gained 4 fF wire estimates, all on the close path. We did not rerun the earlier EIL to split these.

## Fix

- The close latch's set stack (REFG, ck, winen) is 1.5u instead of 0.6u.
- sel_b's pull-up from c_b is one 4u finger instead of 1u. Its pull-ups from WIN and en stay 1u.

SEL now falls 254 to 312 ps after REFG at slow, 348 to 416 ps before the injected CLK_OUT edge, and sel_b rises 73 ps after c_b instead of 187 ps. The window opens 17 ps later at slow (WIN rising to SEL rising, 203 ps against 186 ps) and 10 ps later at typ, because the wider pull-up loads sel_b. REF to REFG is 1 ps slower because of the wider REFG gate in the set stack.

Two other changes were tried and left out:

- Doubling the SEL and SELB drivers as well gave a balance of 7.1 at slow, but the window opened 39 ps later.
- With the mux's enables next to the starve devices, rp2 matches a free cycle at every edge. The RING leg then starts each rise from a node precharged to VDD, so the mux got about 50 ps faster, the ring ran 7% fast at the table's codes and windows missed REF. The code table and the DCO ranges would all move.

## Results

Open-loop windows of the whole core from the schematic with estimated wire loads: N = 12, EN_DIST high, the code table's codes (band 28, FINE 664 at slow, 23/527 at typ, 18/389 at fast), the loop's 33.3 ps maximum step, and windows at DIST 12, 12, 0, 6, 12, 18 and 23 followed by one gated window at DIST 12. The period after injection runs from the injected falling CLK_OUT edge to the next one, and it is given against the same period of the gated window, which sits at the same place in the divider's cycle. The balance is interpolated between codes. Before is commit fb7584d and after is commit 442bd27.

| corner | run | DIST 0 | DIST 6 | DIST 12 | DIST 18 | DIST 23 | balance | balance of E2 - E1 |
|---|---|---|---|---|---|---|---|---|
| slow | before | -29.7 ps | -23.2 ps | -19.7 ps | -16.0 ps | -13.0 ps | none (41 by extrapolation) | none (33) |
| slow | after | -6.1 ps | -1.6 ps | +2.6 ps | +7.0 ps | +10.5 ps | 8.3 | 7.3 |
| typ | before | -10.7 ps | -5.3 ps | -0.1 ps | +4.8 ps | +9.2 ps | 12.1 | 10.0 |
| typ | after | -7.4 ps | -2.0 ps | +3.1 ps | +9.1 ps | +13.1 ps | 8.3 | 6.4 |
| fast | before | -12.6 ps | -6.2 ps | 0.0 ps | +6.9 ps | +11.4 ps | 12.0 | 9.8 |
| fast | after | -11.6 ps | -6.5 ps | +0.5 ps | +7.9 ps | +11.2 ps | 11.6 | 11.0 |

- The mean step over the full code is 0.72 ps at slow, 0.89 ps at typ and 0.99 ps at fast. dac_dist itself did not change.
- REF came 5 to 36 ps late against the ring's own edge in these windows, depending on the previous window's code. With the ring slowed so that REF came within about 12 ps of that edge, the balance moved by less than one code after the fix (typ, FINE 516, two-finger pull-up: 8.6 against 8.6; slow, FINE 644, with SEL and SELB drivers also doubled: 8.0 against 7.1). Before the fix the same typ run gave 11.4.
- The ESED's E2 - E1 scatters around the CLK_OUT period by a few picoseconds from window to window, within 2 ps at slow and 3 ps at typ, and up to 6 ps at fast over two runs of nearly the same netlist. In the typ run with REF on time it read 3 to 5 ps long at every code, so its balance fell at DIST 3.7 while the period's stayed at 8.6 (9.7 and 11.4 before the fix). Most of it comes from E1, whose delay from the injected CLK_OUT edge was 1 to 4.5 ps shorter than in the gated window. E2's delay from its own edge stayed within 0.8 ps of the gated window's at slow and typ, and moved by up to 4 ps at fast.
- The error left at fast (11.6 ps at DIST 0) does not come from the close, which ends about 500 ps before the injected edge there.

## Operating point at fast

With the same pull-up drawn as two fingers, source stepping failed on the DCO bench's anchor deck at band 18, FINE 512 (fast), and ngspice's transient operating point had not finished after 11 minutes. We then ran the operating point of every whole-core deck that skips gmin steps in the DCO and loop benches of the last whole CI run, 21 at fast and 22 each at typ and slow, with each netlist. A deck that was still in the transient operating point after one minute counts as hung.

| EIL | hung at fast | failed source stepping at fast, then finished | typ and slow |
|---|---|---|---|
| before the change | 3 (DCO band 6, FINE 512 and the loop's gated trims 32 and 48) | 1 | all finished source stepping |
| 4u pull-up, two fingers | 2 (DCO band 18, FINE 512 and band 5, FINE 534) | 0 | all finished source stepping |
| 4u pull-up, one finger | 0 | 1 (DCO band 0, FINE 0) | all finished source stepping |

The DCO bench at fast then picked band 5, FINE 530 for N = 6 with the one-finger pull-up, and source stepping failed on that deck too. The EIL before the change fails on the same deck in the same way, so the DCO bench at fast does not finish on either. Which deck fails moves with any small change of the netlist, and the core's decks retry only once ngspice reports a failed operating point, which a transient operating point that runs on never does. The one-finger pull-up is drawn because it failed on fewer decks, not because it is a cure.

To get figures at fast we ran the DCO bench with a local change to the decks that skip gmin steps (`optran 1 0 1 10p 2n 0` in their control section), which ends the transient operating point after 2 ns. That change is not committed. It spoils the decks that need it, because the starve DAC's lines have not settled 2 ns after such a start: band 0, FINE 0 ran at 190.9 MHz against 204.4 MHz after a normal operating point, and band 6, FINE 512 at 290.9 MHz against 316.9 MHz. The range figures of these runs are therefore not used. The 600 MHz code and the top of the range came from normal operating points.

| DCO bench, fast, schematic | before (fb7584d) | after (442bd27) |
|---|---|---|
| highest frequency (band 31, FINE 1023) | 1131.85 MHz | 1131.82 MHz |
| code for N = 12 | band 18, FINE 390 (600.59 MHz) | band 18, FINE 392 (600.62 MHz) |
| REF to MX in lock, N = 12 | 142.4 ps | 143.6 ps |
| capture, N = 12 | 43.5 ps early to 45.3% of T late | 38.0 ps early to 45.5% of T late |
| DIST step, N = 12 | 1.021 ps | 1.029 ps |
| distortion after E2, N = 12 | 4.05 ps | 1.55 ps |
| DIST step, N = 6 | no figure | 2.289 ps |
| dco_half_period | 44.56 % | 44.29 % |

The before run chose its N = 6 code from a spoiled deck (band 7, FINE 343, 0.57% below 300 MHz), so its capture and DIST figures at N = 6 are zero or missing, and its half-period figure is not a fair comparison at N = 6. The after run's N = 6 code (band 5, FINE 558) sits near the last CI run's (band 5, FINE 534), and its dco_half_period of 44.29% is within 0.02 points of that run's 44.27% on commit 2ff5774. The DIST step at N = 6 was 2.375 ps in that run as well, over the plan's 2 ps. The early side of the capture range at N = 12 is 5.5 ps shorter. We did not trace it, and the later window opening is one candidate.
