# dac_starve: fine ladder carries

## What failed

The steps at the FINE carries 255/256, 511/512 and 767/768 must lie between half and twice the band's mean step. They do not. The table gives the step at each carry in mean steps, from the DC probe currents of the tuning bench (DAC and bias alone, schematic).

| corner | band | 255/256 | 511/512 | 767/768 |
|---|---|---|---|---|
| typ | 0 | 1.68 | 1.05 | 1.71 |
| typ | 12 | 0.74 | 0.04 | 0.85 |
| typ | 24 | 0.25 | -0.01 | 0.40 |
| slow | 0 | -1.86 | -3.67 | -1.62 |
| slow | 24 | -1.47 | -2.99 | -1.24 |
| fast | 0 | 2.74 | 2.16 | 2.71 |
| fast | 31 | -0.29 | -3.33 | -0.11 |

The MSB carry at typ, band 24 matches the flat carry seen on the first cut's transient (f(511) and f(512) equal within 2 ppm). The error moves with band current at typ and fast, and it is a nearly constant deficit at slow (125 C), so more than one cause is at work.

## What we tried

Every trial changed one thing and reran the DC table at one corner.

| change | corner | 511/512 at band 0 and 24 | result |
|---|---|---|---|
| dump switches to a diode matching the sum node | typ | 0.52, -0.58 | worse |
| sum and dump switches 4 um wide | typ | 0.81, -0.02 | no change |
| switches 0.5 um long | slow | -3.83, -3.07 | no change |
| ladder units 2/4 um | typ | 2.89, -0.06 | wider spread |
| ladder units 4/4 um | typ | 4.98, 0.73 | wider spread |

Neither the drain voltage of the legs nor the switches explain it. The ladder's operating point, which moves with band current and temperature, is the likely cause. The ladder is left as in the first cut until it is found.

## Band carry into band 16

BAND[4] adds 24 units to 14. The chain below it reaches only 2.25 times band 0 at typ where 2.55 was designed, so the carry into band 16 is 11% in current and 10% in frequency. With 22 units the carry falls to 6% in current (typ and fast), but every band from 16 up loses about 5% of its current, and the slow corner's top falls below the 10% range spare. It stays at 24 until the range has margin to give.
