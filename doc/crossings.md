# Crossings

The DCO and ESED benches were run once, outside CI, at the four crossings of `benches/crossings.toml` with `make crossings` (one `signoff sim` per bench). All figures are from the schematic with estimated wire loads. The slow_cold and fast_hot DCO runs and every ESED run used the circuits of commit 651b64c. The slow_rc_fast and fast_rc_slow DCO runs used those of commit 38d7e2f, which differ only in esed_xor's input buffer, a load on CLK_OUT that moved the ring by under 0.1 % at the sign-off corners. The corners of the sign-off configuration run at 1.14 V and 125 C for slow and 1.26 V and -40 C for fast, so the crossings below take the other ends.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | worst (wcs) |
| fast_hot | ff | 1.14 V | 125 C | best (bcs) |
| slow_rc_fast | ss | 1.14 V | 125 C | best (bcs) |
| fast_rc_slow | ff | 1.26 V | -40 C | worst (wcs) |

## DCO bench

| figure | limit | slow_cold | fast_hot | slow_rc_fast | fast_rc_slow |
|---|---|---|---|---|---|
| range spare (dco_range) | at least 10 % | **-1.65 %** | **9.92 %** | 19.2 % | 17.3 % |
| fine spare (dco_fine_spare) | at least 10 % | **0 %** | 27.3 % | 27.0 % | 25.2 % |
| fine step (dco_fine_step) | at most 3 ps | 1.91 ps | 2.46 ps | 1.67 ps | 2.60 ps |
| shortest half-period (dco_half_period) | at least 40 % | 46.1 % | 45.0 % | 46.0 % | 44.4 % |
| lowest and highest frequency | | 125 to 592 MHz | 214 to 1080 MHz | 190 to 764 MHz | 161 to 963 MHz |
| widest band spacing | | 5.6 % | 6.5 % | 5.8 % | 6.7 % |
| carry steps, in mean steps | | 0.95 to 1.05 | 0.93 to 1.07 | 0.93 to 1.07 | 0.94 to 1.05 |
| earliest REF that injects, N = 12 / N = 6 | | 9 / 91 ps | 29 / 96 ps | 0.4 / 90 ps | 41 / 114 ps |
| latest REF that injects, N = 12 / N = 6 | | 46.7 / 48.3 % T | 45.8 / 48.8 % T | 46.9 / 48.7 % T | 45.1 / 48.5 % T |
| bench wall time | | 19.4 min | 13.0 min | 10.8 min | 13.2 min |

- At slow_cold the DCO cannot reach 600 MHz. Band 31 at FINE 1023 gives 592.3 MHz on the whole core, so N = 12 runs on the top code, 1.2 % slow, and its fine spare is zero. At this process and supply the core is slower cold than hot (592 MHz at the top code against 682 MHz at the slow corner, which is hot), and the band chain's top ratio was set at the sign-off corners. The band chain needs more range at its top end. This is listed in `signoff/pending` (dco-range-slow-cold).
- At fast_hot the range spare is 9.92 %, just under the 10 % floor. Its lower end comes from band 0, as at the fast corner, where the spare is 10.3 %. Listed in `signoff/pending` (dco-range-fast-hot).
- The half-period floor holds at every crossing with the EIL that realigns after a missed window.

## ESED bench

First sample, which runs the design figures on the plain models, and the path mismatch of the second sample (the fewest `signoff sim` allows). Both samples measure the path mismatch at the codes of the process corner's table entry, before the first sample searches its own codes, so the ring then runs off its 600 MHz by the figure in the second row.

| figure | limit | slow_cold | fast_hot | slow_rc_fast | fast_rc_slow |
|---|---|---|---|---|---|
| table entry's error at N = 12 | | -15.7 % | +3.2 % | +13.9 % | -18.9 % |
| codes found, N = 12 / N = 6 (band, FINE) | | none at N = 12 | 17, 518 / 5, 262 | 24, 665 / 8, 445 | 22, 432 / 9, 561 |
| path mismatch, plain models / second sample | at most 3 ps | 1.86 / 11.1 ps | 1.30 / 1.31 ps | 0.76 / 0.99 ps | 2.78 / 2.58 ps |
| trim step at 600 MHz | at most 1.5 ps | | 1.35 ps | 0.90 ps | 1.40 ps |
| balance codes N = 12, frequency / distortion | 10 to 117 | | 70 / 70 | 77 / 77 | 59 / 57 |
| balance codes N = 6, frequency / distortion | 10 to 117 | | 52 / 50 | 66 / 65 | 54 / 53 |
| injected against gated, worst | at most 0.3 ps | | 0.19 ps | 0.06 ps | 0.10 ps |
| first sample wall time | | stopped | 15.5 min | 13.0 min | 12.6 min |

- At slow_cold the bench stopped, because no code gives 600 MHz (the DCO limit above). Its second sample's 11.1 ps was taken with the ring 15.7 % slow, so it is not a figure of the detector at its operating point.
- At the other three crossings every figure holds. The mismatch at fast_rc_slow (2.78 ps) is the closest to its limit, and it was measured with the ring 18.9 % slow, so it is not the figure at 600 MHz either. The bench would need a code table entry for each crossing to measure it there.
