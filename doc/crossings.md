# Crossings

The DCO and ESED benches were run once, outside CI, at the four crossings of `benches/crossings.toml` with `make crossings` (one `signoff sim` per bench). All figures are from the schematic with estimated wire loads. Every ESED design run used the circuits of commit 651b64c, and the path mismatch was measured again on those of commit 49f5620, driven by the whole core (`signoff sim benches/crossings.toml esed --corner ... --samples 2`). The DCO runs were made again on commit 4caedea (`signoff sim benches/crossings.toml dco --corner ... --samples 0`, four runs side by side), after the starve DAC's chain current was raised, and the range spare, fine step and half-period moved by less than 0.1 points from the runs before and the fine spare by up to 0.3. The capture figures also follow the circuits changed since 651b64c. The corners of the sign-off configuration run at 1.14 V and 125 C for slow and 1.26 V and -40 C for fast, so the crossings below take the other ends.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | worst (wcs) |
| fast_hot | ff | 1.14 V | 125 C | best (bcs) |
| slow_rc_fast | ss | 1.14 V | 125 C | best (bcs) |
| fast_rc_slow | ff | 1.26 V | -40 C | worst (wcs) |

## DCO bench

| figure | limit | slow_cold | fast_hot | slow_rc_fast | fast_rc_slow |
|---|---|---|---|---|---|
| range spare (dco_range) | at least 10 % | **-1.66 %** | **9.95 %** | 19.2 % | 17.4 % |
| fine spare (dco_fine_spare) | at least 10 % | **0 %** | 27.6 % | 27.3 % | 25.5 % |
| fine step (dco_fine_step) | at most 3 ps | 1.92 ps | 2.46 ps | 1.67 ps | 2.59 ps |
| shortest half-period (dco_half_period) | at least 40 % | 46.1 % | 45.1 % | 46.0 % | 44.4 % |
| lowest and highest frequency | | 126 to 592 MHz | 214 to 1080 MHz | 189 to 764 MHz | 161 to 962 MHz |
| widest band spacing | | 5.7 % | 6.5 % | 5.8 % | 6.7 % |
| carry steps, in mean steps | | 0.94 to 1.04 | 0.92 to 1.07 | 0.92 to 1.06 | 0.94 to 1.05 |
| earliest REF that injects, N = 12 / N = 6 | | 0 / 86 ps | 36 / 107 ps | 0 / 92 ps | 45 / 112 ps |
| latest REF that injects, N = 12 / N = 6 | | 45.0 / 48.5 % T | 45.5 / 32.5 % T | 45.3 / 48.5 % T | 44.9 / 33.0 % T |
| bench wall time | | 10.9 min | 6.9 min | 6.9 min | 8.7 min |

- At slow_cold the DCO cannot reach 600 MHz. Band 31 at FINE 1023 gives 592.2 MHz on the whole core, so N = 12 runs on the top code, 1.3 % slow, and its fine spare is zero. At this process and supply the core is slower cold than hot (592 MHz at the top code against 682 MHz at the slow corner, which is hot), and the band chain's top ratio was set at the sign-off corners. The band chain needs more range at its top end. This is listed in `signoff/pending` (dco-range-slow-cold).
- At fast_hot the range spare is 9.95 %, just under the 10 % floor. Its lower end comes from band 0, as at the fast corner, where the spare is 10.3 %. Listed in `signoff/pending` (dco-range-fast-hot).
- The half-period floor holds at every crossing with the EIL that realigns after a missed window.

## ESED bench

The design figures come from the first sample on the plain models, measured at the codes of the process corner's table entry before the sample searched its own codes, so the ring then ran off its 600 MHz by the figure in the first row. The path mismatch row comes from samples 1 and 2 of the ESED bench as it now stands, which runs the whole core at the table entry's code.

| figure | limit | slow_cold | fast_hot | slow_rc_fast | fast_rc_slow |
|---|---|---|---|---|---|
| table entry's error at N = 12 | | -15.7 % | +3.2 % | +13.9 % | -18.9 % |
| codes found, N = 12 / N = 6 (band, FINE) | | none at N = 12 | 17, 518 / 5, 262 | 24, 665 / 8, 445 | 22, 432 / 9, 561 |
| path mismatch, samples 1 / 2 | at most 3 ps | not measured | 0.25 / 0.29 ps | not measured | not measured |
| trim step at 600 MHz | at most 1.5 ps | | 1.35 ps | 0.90 ps | 1.40 ps |
| balance codes N = 12, frequency / distortion | 10 to 117 | | 70 / 70 | 77 / 77 | 59 / 57 |
| balance codes N = 6, frequency / distortion | 10 to 117 | | 52 / 50 | 66 / 65 | 54 / 53 |
| injected against gated, worst | at most 0.3 ps | | 0.19 ps | 0.06 ps | 0.10 ps |
| first sample wall time | | stopped | 15.5 min | 13.0 min | 12.6 min |

- At slow_cold the design bench stopped, because no code gives 600 MHz (the DCO limit above).
- The path mismatch was measured at fast_hot alone. At slow_cold and fast_rc_slow the table's code runs the ring 16 to 19 % slow, so the EN_DIST low window ended after EN_DIST rose (50.1 to 52.4 ns against 49.5 ns) and the bench stopped. At slow_rc_fast, with the ring 13.9 % fast, no window came after 30 ns in either sample, which was not looked into further. The bench would need a code table entry for each crossing to measure it there.
- The design figures hold at the three crossings where they were measured.
