# DCDL: balance at every N

## What failed

The first DCDL could not reach balance at N = 6. At typ and 305 MHz its trim spanned 0.857 to 0.947 T, while a gated window balanced at about 0.949 T. The sense amplifier decides some 150 ps after E1D crosses mid-supply, and this offset is fixed in time. To absorb it at 600 MHz the whole replica had been made 9% faster than the ring, and a proportional shortfall of 9% cannot match a fixed offset at both ends of N = 6 to 12.

## Fix

The DCDL now has two sections.

- The proportional section is the twelve-stage replica on VBPD and VBND. Its starve devices are 16.6/8.3 um, 4% above ring_stage rather than 9%, so the balance code sits near the middle of the trim at both N.
- The fixed-time section delays E2 on its way to the sense amplifier. It is one inverter whose pull-down is starved from IFIX, a new 1:1 leg of the constant-gm bias, followed by an unstarved inverter that gives the sense amplifier a sharp edge. The starve device is 30 times the IFIX diode and the node carries the smallest cap_cmim. IFIX has its own diode and a 150 fF cap_cmim in the DCDL, and only E2 switches on it, so nothing from the injected cycles reaches it. IREF to dac_starve is the same mirror leg as before.

Balance needs E1D = E1 + T + (E2 to E2D) - (decision offset). The replica's own delay is not a pure multiple of T either: at TRIM 0 and typ it is close to 0.93 T - 76 ps. The fixed section takes up what is left of the offset, so that a single trim code balances a gated window from 300 to 600 MHz.

We set the two sizes from three runs at typ (starve 16 um with a 104 ps section, starve 16.8 um with a 66 ps section, then the final sizes). With 16 um the balance codes were 64 at N = 12 and 32 at N = 6, which showed the decision offset growing by about 22 ps from N = 12 to N = 6 (E1D has a slower edge at N = 6). Interpolating to 16.6 um and 64 ps put both codes near 70.

## Results

From the ESED bench, first sample of each corner, which runs these figures on the corner's plain models. All are from the schematic with estimated wire loads, with the DAC codes that the whole-core tuning picked at each corner (gated windows, frequency mode then distortion mode):

| corner | N | codes (band, fine) | E2 to E2D | trim step | trim span | balance, frequency | balance, distortion |
|---|---|---|---|---|---|---|---|
| typ | 12 | 25, 482 | 64 ps | 1.18 ps | 9.0% T | 70 | 68 |
| typ | 6 | 10, 539 | 64 ps | 2.56 ps | 9.8% T | 68 | 66 |
| slow | 12 | 31, 813 | 91 ps | 0.94 ps | 7.1% T | 78 | 78 |
| slow | 6 | 14, 392 | 91 ps | 2.21 ps | 8.4% T | 82 | 74 |
| fast | 12 | 19, 583 | 46 ps | 1.41 ps | 10.8% T | 78 | 74 |
| fast | 6 | 6, 488 | 46 ps | 2.98 ps | 11.4% T | 68 | 60 |

Every balance code lies between 60 and 82, inside 10 to 117. The trim step is 1.5 ps or less at 600 MHz and the span 5% of T or more at every corner. The binary search ends on the code above the last flip, as the logic's does.
