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
- sel_b's pull-up from c_b is 4u instead of 1u. Its pull-ups from WIN and en stay 1u.

SEL now falls 247 to 306 ps after REFG at slow, 354 to 423 ps before the injected CLK_OUT edge. The window opens 11 ps later at slow (WIN rising to SEL rising, 197 ps against 186 ps) and 7 ps later at typ, because the wider pull-up loads sel_b. REF to REFG is 1 ps slower because of the wider REFG gate in the set stack.

Two other changes were tried and left out:

- Doubling the SEL and SELB drivers as well gave a balance of 7.1 at slow, but the window opened 39 ps later.
- With the mux's enables next to the starve devices, rp2 matches a free cycle at every edge. The RING leg then starts each rise from a node precharged to VDD, so the mux got about 50 ps faster, the ring ran 7% fast at the table's codes and lost lock. The code table and the DCO ranges would all move.

## Results

Open-loop windows of the whole core from the schematic with estimated wire loads: N = 12, EN_DIST high, the code table's codes (band 28, FINE 664 at slow, 23/527 at typ, 18/389 at fast), the loop's 33.3 ps maximum step, and windows at DIST 12, 12, 0, 6, 12, 18 and 23 followed by one gated window at DIST 12. The period after injection runs from the injected falling CLK_OUT edge to the next one, and it is given against the same period of the gated window, which sits at the same place in the divider's cycle. The balance is interpolated between codes. Before is commit fb7584d and after is commit 2b6c0bb.

| corner | run | DIST 0 | DIST 6 | DIST 12 | DIST 18 | DIST 23 | balance | balance of E2 - E1 |
|---|---|---|---|---|---|---|---|---|
| slow | before | -29.7 ps | -23.2 ps | -19.7 ps | -16.0 ps | -13.0 ps | none (41 by extrapolation) | none (33) |
| slow | after | -6.0 ps | -1.5 ps | +2.7 ps | +7.2 ps | +10.7 ps | 8.1 | 7.0 |
| typ | before | -10.7 ps | -5.3 ps | -0.1 ps | +4.8 ps | +9.2 ps | 12.1 | 10.0 |
| typ | after | -7.6 ps | -2.2 ps | +3.0 ps | +9.0 ps | +13.0 ps | 8.6 | 6.2 |
| fast | before | -12.6 ps | -6.2 ps | 0.0 ps | +6.9 ps | +11.4 ps | 12.0 | 9.8 |
| fast | after | -11.0 ps | -5.4 ps | +1.1 ps | +8.5 ps | +12.2 ps | 11.0 | 7.9 |

- The mean step over the full code is 0.73 ps at slow, 0.89 ps at typ and 1.01 ps at fast. dac_dist itself did not change.
- In the runs after the fix REF came 5 to 34 ps late against the ring's own edge, depending on the previous window's code. At slow with REF within 7 ps of that edge (FINE 644), the fix with twice-wide SEL and SELB drivers gave a balance of 8.0 against 7.1 at FINE 664, so REF's phase now moves the balance by about one code.
- The ESED's E2 - E1 follows the period within 2 ps at slow and 3 ps at typ. At fast it reads 3 to 6 ps longer than the CLK_OUT period, so the loop should balance about three codes below the period's own balance there.
- The error left at fast (11 ps at DIST 0) does not come from the close, which ends 500 ps before the injected edge there.
