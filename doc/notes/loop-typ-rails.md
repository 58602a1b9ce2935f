# Loop at typ: preset error, DCDL trim rail and DIST rail

## What failed

After the logic stopped counting each REF fall twice and missed windows stopped moving codes, the typ loop run on the first-cut circuits held 12 edges in every reference period but never asserted LOCK. DEC read 0 in every window, FINE walked down 2 codes every four periods from 482 to 454, and CAL_FAIL rose after 58 periods. On the circuits with the wider ring starve devices the gated calibration then walked both trims from 64 towards 0.

## Causes

We probed the whole core in open loop (fixed codes, injection on, EN_DIST low, ALIGN for the first two periods) and read E1, E2 and E1D in every window.

- **Preset.** The core frequency was counted over rising edges 4 to 10, while the DAC lines were still settling to the ring's switching. At band 25, FINE 482 that count gave 600.29 MHz. The settled gated period was 1662.7 ps (601.4 MHz), and with injection the free-running periods were 1660.6 ps (602.2 MHz). The preset was therefore about 0.3% fast, and DEC = 0 was the right answer. The loop would have needed about 30 codes to reach lock, close to its 32-code clamp.
- **Trim rail.** The ring's starve devices were doubled for range at the slow corner, with its DAC diodes doubled to keep the ring current, while the DCDL kept its old devices on an unchanged leg. At band 21, FINE 445 (typ) E1D - E1 was 1856 ps at TRIM 64 against a ring period of 1665 ps, beyond the trim's span.
- **DIST rail.** The period after injection was 14.2 ps short at DIST 0 and 8.1 ps short at DIST 23 (typ, ring about 0.1% fast). The DAC moves it 0.27 ps a code, so the distortion loop saturated and CAL_FAIL held LOCK low.

## Fixes

- The core frequency is counted over rising edges 10 to 22, and the preset is searched to within 0.1%.
- The DCDL starve devices (33.2/16.6 um) and the VBPD/VBND diodes (16/8 um) follow the ring's, so the DCDL again runs 4% above the ring's stage current with the same device sizes. The open-loop probe then gave E1D - E1 = 1549 ps at TRIM 64, which puts the balance near code 70.
- The 36 fixed units of dac_dist load TAP while PULSE is high instead of while it is low. With 30 units and the ring about 0.25% slow, the period after injection was 4.5 ps short at DIST 0 and 0.1 ps short at DIST 23 (typ), and 2.7 ps short to 3.1 ps long (fast). Wider code units (0.45 um) would have spanned the error but slowed the ring by 6.6%, so they were not kept.

## Open

The DIST span is only 4 to 6 ps for an untrimmed error that moves by about that much between typ and fast, so the fixed units centre the code at one corner at a time. A DAC with a wider span and less fixed load on TAP, or a smaller untrimmed error at its source, is still needed.
