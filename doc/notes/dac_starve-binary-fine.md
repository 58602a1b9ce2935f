# dac_starve: binary fine array and the range at the fast corner

The fine DAC is now a binary array of matched PMOS units (1/4 um, m = 2^k for bit k), fed from one reference diode of the same unit. Each bit has its own pair of switches, scaled with its units, that steer its current to the sum diode or to VSS. The reference diode (375 units) takes 1/17 of the band current through M25, so full scale is about 16% of the sum current at every band. The band chain keeps its cascaded mirrors with new ratios.

## What failed

- The MOS R-2R ladder put the steps at the FINE carries 255/256, 511/512 and 767/768 between -3.7 and 2.8 mean steps, and the error moved with the band current (see the note on the fine carries).
- The carry into band 16 was 9 to 10% in frequency against a fine span of about one band, so N = 9 landed at FINE 46 of band 16 at typ (dco_fine_spare 4.6%).
- At the fast corner band 0 ran at 230 MHz on the loaded core, and dco_range was 7.3%. The DAC currents were those of the earlier runs, but the ring had become about 15% faster per unit of current after the mux, EIL and divider changes.

## Causes

- A MOS ladder divides exactly only while every device obeys the same square or exponential law with its source and drain voltages. The legs and series elements sit at different drain voltages, and the share of each leg drifts with the inversion level, which the band current sets.
- In every stage of the band chain, a switched segment gives about 0.8 to 0.88 of its nominal share, because its switch and the moving diode voltage take some of its drain voltage. Bands 0 to 15 therefore reached only 2.24 of band 0 while BAND[4] jumped to 2.50.

## Fix

- In the binary array only the units steered to the sum count, and all of them sit at the sum diode's voltage through switches of the same current density, so each bit carries exactly its share of units. Leakage through an off switch also scales with the bit's units, so it only moves the span.
- BAND[1:0] base 13 of 14 units, BAND[2] 17/13, BAND[3] 50/30 and BAND[4] 38/14, so bands 4, 8 and 15 land near the fourth, eighth and fifteenth power of the mean step (5.9% in current) and the carry into band 16 is 7% in current.
- The two bases at 13 units move the whole range 14% lower, which puts band 0 at fast near 200 MHz. BAND[4] keeps its 24 units so that the top of the slow range stays above 640 MHz.

We checked the array first in a copy of the netlist (DC probe-current table at every corner), then drew it in the schematic and compared the two netlists device by device.

## Results

Every figure comes from the DCO bench on the schematic (`signoff sim signoff/reatick.toml dco`), at typ, slow and fast on commit 45fc6b1.

| figure | budget or row | typ | slow | fast | previous DAC (typ, slow, fast) |
|---|---|---|---|---|---|
| dco_range | at least 10% | 19.7% | 13.0% | 11.1% | 15.2, 19.8, 7.3% |
| tuning range | | 167 to 842 MHz | 149 to 667 MHz | 199 to 1105 MHz | |
| dco_fine_spare | at least 10% | 34.5% | 27.1% | 31.6% | 4.6, 27.1, 27.0% |
| dco_fine_step | at most 3 ps | 2.18 ps | 1.79 ps | 2.51 ps | 2.26, 1.69, 2.54 ps |
| fine step at the 600 MHz code | 100 to 120 ppm | 109 ppm | 89 ppm | 125 ppm | 85 to 127 ppm |
| step at 255/256, mean steps | 0.5 to 2 | 1.04 to 1.05 | 1.05 to 1.06 | 1.04 to 1.05 | |
| step at 511/512 | 0.5 to 2 | 0.99 to 1.00 | 0.99 to 1.00 | 0.99 to 1.00 | -3.7 to 2.8 at the three carries |
| step at 767/768 | 0.5 to 2 | 0.94 to 0.95 | 0.94 to 0.95 | 0.94 to 0.96 | |
| widest band spacing | 5% or less | 6.4% (band 0) | 6.0% (band 0) | 6.7% (band 0) | 9 to 10.4% (band 15) |
| fine span, narrowest against widest spacing | two spacings | 1.59 | 1.50 | 1.63 | 0.99 |

The steps at the carries are whole-table extremes over the 32 bands. They fall from 1.05 at 255/256 to 0.94 at 767/768 because the sum diode's voltage rises with the code and takes a little drain voltage from every unit. This is a smooth bow across the code, not a step at a carry.

## Open

- Band spacing is 6 to 7% at the lowest bands against the 5% budget. With the bias current 1.58 times higher at fast than at slow at the same code, 10% range spare at both ends needs about 6.8:1 in current, which 31 steps of 5% do not give. The range row is kept and the spacing budget is missed.
- The fine step at the 600 MHz code is 89 ppm at slow and 125 ppm at fast against 100 to 120 ppm. The span in current is the same at every corner (16%), and the ring's frequency follows its current with a slope (relative step in frequency against relative step in current) of about 0.6 at 600 MHz at slow and 0.86 at fast. Closing it needs a fine span that grows with temperature, or a bias with less spread.
- The fine span is 1.5 to 1.7 band spacings when the narrowest span (top band) is set against the widest spacing (band 0). Within any one band the span is 2.3 spacings or more at every corner.
