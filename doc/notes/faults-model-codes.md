# Planted model fault and the stored codes

The model bench runs at the 600 MHz codes stored in `benches/lib/codes.tcl` and stops when the gated ring is more than 1% from 600 MHz at those codes. A planted circuit fault aimed at a model row must therefore leave the ring's gated frequency at the stored codes alone. Otherwise the bench stops before any row is judged, and signoff does not count a bench that stops as a catch.

Our first two attempts stopped the bench:

- The MOS caps of dac_dist drawn ten times too long (M19 at 5.8 um) raised the DIST step from about 0.86 ps to 7.41 ps at typ, enough to take the DIST loop's bandwidth past 1 MHz. Their load on TAP in every cycle slowed the gated ring by 3.54%, and the bench stopped at typ.
- Fine bits 5 and 6 of dac_starve with their unit counts swapped leave every stored 600 MHz code as it was. At slow the N = 6 code's neighbours 16 codes either side (424 and 456) then trade currents, and the bench stopped with "FINE up does not raise the frequency or the stage current".

The planted fault draws fine bit 5 with 16 units instead of 32. Bit 5 is clear in the 600 MHz code at every corner (527, 664 and 389), and every pair of codes the bench compares still rises with FINE. With the patch on commit fb7584d, `signoff sim signoff/reatick.toml model` gave, on the schematic:

| corner | ring at the stored code | drift residual over 154 codes | relock_us |
|---|---|---|---|
| typ | 601.00 MHz | 63.1 codes | 60.18 |
| slow | 600.81 MHz | 190.1 codes | 61.04 |
| fast | 601.34 MHz | 52.7 codes | 59.12 |

Every residual lies beyond the 32-code clamp, so the drifted entry goes through the FINE count search. Without the patch the same bench at slow gave a residual of 1.9 codes and 3.42 us. After merging the EIL and bench changes of main, the patched bench at typ gave the same 63.1 codes and 60.18 us.

We also looked at the jitter row, which is the cheaper target because it runs at typ alone. In a kept typ run of the model bench the ring's slow part (3.46 ps) dominates the 3.92 ps, and `.noise` of one stage at its first bias point puts 97% of the output noise at 300 kHz in the bias cell and the starve DAC. Run on that typ run's block figures, the model alone needed twenty times the DIST step to pass 8 ps, and a fine step 4.75 times larger gave 4.70 ps. Raising the bias lines' noise enough means shorter mirror or starve devices, which would also move the ring's current, so we ran none of them.
