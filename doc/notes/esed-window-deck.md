# ESED window deck: missed realignment and settling

## What failed

After dac_dist and the codes changed, the whole-core deck that compares E1 to E1D in injected and gated windows saw no injection at all at typ and slow. ALIGN was high from the operating point and fell at 15 ns, so the realignment had only the REF edge at 5 ns. The ring had not armed a window by then, and without a realignment the divider never met REF again.

Once the realignment took the REF edge at 25 ns instead, the first compared window read 0.68 ps short at typ (1571.99 ps against 1572.67 ps gated). The windows that followed agreed within 0.05 ps whether they injected or not, so this was the bias lines settling after the operating point, as the first window had shown before. The 0.53 ps reported at fast in the earlier run has the same shape (1532.22, 1532.62, 1532.75 gated, 1532.60 ps).

## Fix

ALIGN now rises at 0.6 ns, after the operating point, and stays high until the REF falling edge at 35 ns, so the realignment can take either of two REF edges. The deck runs six windows and leaves the first two out of the comparison.

## Bench time

The first sample of the last full run took 786 s at typ and the other samples 30 to 40 s each. In that run the parts of the first sample took:

| part | time |
|---|---|
| mismatch deck | 45 s |
| code check, N = 12 and N = 6 (whole core) | 79 s and 88 s |
| trim range, N = 12 and N = 6 | 24 s and 31 s |
| binary search, seven decisions each, N = 12 and N = 6 | 110 s and 181 s |
| window deck (whole core, five windows) | 228 s |

The mismatch deck spends 85% of its time loading the device equations of about 260 PSP instances, 180 of them in dac_starve and the DCDL, at 4506 points fixed by the 5 ps maximum step. The sixth window adds about 40 s. The bench is not yet inside five minutes a corner.
