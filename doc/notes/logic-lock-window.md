# Logic: LOCK dropping in tracking

LOCK needs an up and a down frequency decision within the last 16 REF cycles. Three things broke that in the Icarus bench (`tests/logic_smoke`) while FINE was already settled.

## Dithering trim

With plain bang-bang trim tracking (one step per gated calibration) each trim step moved the frequency loop's target by about half a fine step, because the DCDL error maps one to one onto the injected edge. Whenever the target crossed a code, FINE had to walk two codes in one direction. At decimation 8 that is about 20 decisions of one sign, longer than the lock window.

We now test the trim and the trim plus one in alternate calibrations of each mode. The trim moves only after four calls in a row to leave that pair, so in steady state it does not move at all.

## Acquisition overshoot

The undecimated acquisition uses every decision, and a decision is used three edges after its mode was set, so each reversal overshoots by two steps. Both signs showed up within 16 cycles long before FINE settled, LOCK rose, and it fell again when tracking walked FINE back (rise at cycle 82 and fall at cycle 110 in the N = 6 case). LOCK now counts signs from the start of tracking only.

## Comparator noise

A tracking limit cycle holds one sign for DECIMATION + 2 frequency decisions, the two being in flight through the synchroniser, and a frame puts up to four other slots among them. At decimation 8 this is 14 of the 16 cycles. One noisy decision at either end of a run is then enough to drop LOCK. We measured the drops with Gaussian noise added to the model's comparison (five locking cases, 20000 REF cycles each, noiseless except where stated):

| trim tracking | DECIMATION | noise (rms) | unexpected LOCK drops |
|---|---|---|---|
| plain bang-bang | 8 | 0 | 317 |
| test pair, four votes | 8 | 0 | 0 |
| test pair, four votes | 8 | 0.1 ps | 56 |
| test pair, four votes | 8 | 0.3 ps | 121 |
| test pair, four votes | 6 | 0.1 ps | 18 |
| test pair, four votes | 6 | 0.3 ps | 33 |

The default stays at 8. The noiseless bench holds LOCK, and the noisy case in the bench checks settling only and prints its drops. A smaller decimation or a longer lock window would cut the drops, and either changes the tracking bandwidth or the lock rule, so it is left open.
