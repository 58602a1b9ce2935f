# DCDL: untrimmed delay against the decision offset

## What failed

The sense amplifier decides DEC = 1 while E2 is still up to 148 ps (typ) to 186 ps (slow) behind E1D, and the first flop adds about 20 ps. The balance of a gated window is therefore at a DCDL delay about 170 ps below T_ring at 600 MHz. The first DCDL was a plain replica, 0.97 to 1.0 T at TRIM 0, and its 9 % trim span only adds delay, so calibration would sit at TRIM 0.

## Fix

The DCDL starve devices are drawn wider than the ring's, so the replica runs faster on the same bias. With 12 % more width the gated search at typ ended at TRIM 118, and with 6 % at TRIM 32, so one percent of width moves the balance by about 14 codes. The width was then set 9 % above the ring's, which put the typ balance near the middle of the trim at 600 MHz. That left N = 6 out of reach, and the fixed-time section that replaced this approach is described in the note on DCDL balance at every N.
