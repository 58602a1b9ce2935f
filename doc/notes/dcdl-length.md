# dcdl: delay against the ring period

The first DCDL was ten ring stages with the trim caps on the middle node. Its delay from IN rising to OUT rising was 0.79 T_ring at typ (1347 ps against 1700 ps at 590 MHz), because the ring's own stages are slower than a bare stage: the mux has a three-high stack, and CLK_OUT and TAP carry the gate loads of the EIL, pulse_gen, esed_xor, the divider and the output buffer.

Twelve stages gave 0.92 T, and the trim span (units of 0.15/0.13 um) was only 70 ps, 4.2% of T. We drew the trim units at 0.3/0.13 um and put half of the CLK_OUT gate load on the third stage.

| corner | band, FINE | T_ring | delay, TRIM 0 | delay, TRIM 127 | step |
|---|---|---|---|---|---|
| typ | 24, 369 | 1667 ps | 0.977 T | 1.073 T | 1.26 ps |
| typ | 10, 257 | 3318 ps | 0.994 T | | |
| typ | 31, 1023 | 1204 ps | 0.974 T | | |
| slow | 29, 623 | 1666 ps | 0.983 T | 1.062 T | 1.04 ps |
| slow | 13, 331 | 3331 ps | 0.996 T | | |
| fast | 19, 270 | 1660 ps | 0.975 T | 1.087 T | 1.47 ps |
| fast | 6, 303 | 3302 ps | 0.996 T | | |

The untrimmed delay stays under T everywhere we ran it, but by under 1% near 300 MHz, where the ring's fixed loads matter less. OUT returns low within 1.8 to 3.5 ns after IN falls.
