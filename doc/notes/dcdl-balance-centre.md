# DCDL: balance codes re-centred at the present code table

## What failed

The ESED bench of the whole CI run of commit 1ac071f put the balance codes at N = 12 at 90 and 80 (typ), 118 and 114 (slow) and 88 and 72 (fast), frequency and distortion mode. The slow frequency-mode code lay past the 117 that leaves ten codes spare. Our own runs of the same circuit at the present code table gave 91 / 86, 119 / 113 and 88 / 87 at N = 12, and 80 / 77, 98 / 96 and 82 / 81 at N = 6.

The probe runs that had put every code between 32 and 72 used the code table of the earlier dac_starve. We did not look further into why the present codes move the balance by 30 to 45 codes, and re-centred the DCDL at the codes that the loop uses.

## Fix

The DCDL now runs slower on the same bias, by two changes:

- The proportional section's starve devices went from 32.1/16.05 um to 31.7/15.85 um, 1% under ring_stage's. The delay at TRIM 0 rose from 0.881 T to 0.894 T (typ, N = 12).
- The switch of the fixed-time section went from 1/0.13 um to 2/0.13 um, which takes the section from 64 ps to 53 ps at typ (91 to 75 ps at slow, 46 to 39 ps at fast). A fixed-time change moves the N = 12 balance about twice as far in codes as the N = 6 one, and most at slow, where the codes were highest, so it narrows the spread across N and corner.

Doubling the fixed section's starve device (60 to 120 um) took under 2 ps off its delay, and removing its cap_cmim took 6 ps off. The section's delay is therefore set by its switch and the load on f1, and IFIX sets little of it. We kept the starve device and the cap as drawn.

Two widths were run at every corner before the last one. At 31.6 um (with the 2 um switch) the N = 12 codes were 54 / 45 (typ), 74 / 65 (slow) and 56 / 52 (fast), and the N = 6 codes predicted from the trim line went down to 43. One interpolation step to 31.7 um moved every code up by about 5.

## Results

Schematic with estimated wire loads, plain models of each corner, the ESED bench's trim deck and balance search run outside signoff, at the codes of `benches/lib/codes.tcl`, with the buffered sense amplifier (see the note on its hysteresis). The balance is the code at which the search ends, frequency / distortion mode.

| corner | N | trim step | span | TRIM 0 delay | fixed section | balance |
|---|---|---|---|---|---|---|
| typ | 12 | 1.132 ps | 8.63% T | 0.894 T | 53.4 ps | 57 / 56 |
| typ | 6 | 2.542 ps | 9.69% T | 0.925 T | 53.3 ps | 49 / 47 |
| slow | 12 | 0.899 ps | 6.85% T | 0.880 T | 75.1 ps | 76 / 76 |
| slow | 6 | 2.139 ps | 8.15% T | 0.917 T | 75.1 ps | 62 / 59 |
| fast | 12 | 1.399 ps | 10.66% T | 0.906 T | 38.5 ps | 59 / 59 |
| fast | 6 | 2.960 ps | 11.28% T | 0.926 T | 38.7 ps | 58 / 56 |

Every balance code lies between 47 and 76, inside 10 to 117, and the step at 600 MHz is at most 1.40 ps (fast). Before the sense amplifier was buffered the same DCDL gave 59 / 50, 80 / 71 and 61 / 61 at N = 12 and 51 / 47, 62 / 57 and 58 / 56 at N = 6.

## First window after the operating point

Each decision deck of the bench decides in the first window after the operating point. In that window the DCDL is 8 to 9 ps faster than in the windows that follow, because its bias lines are still settling to the switching (typ, N = 12, three gated windows 10 ns apart at TRIM 0 and 52: E1 to E1D 1490.0, 1498.2 and 1499.9 ps, and 1544.9, 1553.9 and 1555.7 ps). A decision taken in the second of two windows at the same code balanced at TRIM 48 in both modes, where the first-window search gave 57 and 56. The balance that the loop calibrates in running windows may therefore lie up to about 9 codes below the bench figures, which would still leave every code above 38.
