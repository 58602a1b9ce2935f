# Fine step of the model bench

The first model bench took the fine step from the DC currents of one stage on the DAC's bias, with the ring's frequency taken to follow the current. At 600 MHz that gave 136, 133 and 139 ppm (typ, slow, fast), against 113, 85 and 127 ppm from the DCO bench's held-edge shifts. The ring's frequency moves less than its starve current, most of all at slow, so the model's dither, tracking bandwidth and REF offset per code came out pessimistic.

The bench now runs the whole core with injection gated 32 codes either side of the 600 MHz code and takes the step from those two frequencies (114, 92 and 128 ppm). The stage currents still give the step's ratio between the N = 6 and N = 12 codes, the DAC's curve over 154 codes and the supply and temperature drift, each counted in the currents' own codes. The two runs add about 70 s a corner.
