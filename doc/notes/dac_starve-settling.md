# dac_starve: settling after code steps

The fine array now steers each unit between the sum diode (ns) and a dump node (nd) that is held at the sum's voltage, and its gate line (vf) is driven by four times the current on a tenth of the gate area a unit. FINE steps of 1, 16 and 154 codes settle to 0.1% of the ring current within 35 ns at typ, slow and fast. BAND and DVFS steps still take 165 to 315 ns, limited by the band chain.

## What failed

The settling bench (bias and dac_starve driving the ring's starve devices, schematic) showed every step arriving in two parts, a fast part and a tail of 13 to 18% of the step with a time constant of 340 to 570 ns. Worse, a FINE step pulled the ring current far outside the span of the step for tens of nanoseconds. A step of 16 codes at a carry of bit 5 (543 to 544 is a single code) dropped the replica current by 48% at typ, and 154 codes dropped it by 83%. The logic dithers FINE in tracking, so every dither step disturbed the ring.

## Causes

We probed the DAC's internal nodes in a copy of the settling deck (scratch, typ, slow and fast) and found two nodes at fault.

- **ns.** A dumped unit's drain sat at VSS through its dump switch, 0.26 V below ns. Every unit steered to the sum brought its drain capacitance down to 0 V, and its charge was taken from ns when the sum switch closed. When FINE went from 559 to 713, nc (the cascode gate stacked on ns) fell from 0.54 V to 0.30 V within 2 ns. The sum diode is in weak inversion, so the ring current fell to 15% of its value for about 20 ns before ns recovered. The same drain step coupled through each unit's gate-drain capacitance into vf.
- **vf.** The reference diode of 375 units (1/4 um) took 1/17 of the band current, about 0.5 uA, and held the gates of 1398 units of 4 um² each. In weak inversion that is a time constant near 400 ns (407 ns fitted on vf after a band step at typ). Every band step moves vf by a few millivolts, and the fine share of the ring current (up to 16%) followed it slowly. This was the tail.

The band chain is slower than 100 ns too, mainly at n2 (80 NMOS units of 1/8 um), whose 63% time is 45 to 50 ns at typ and slow. The chain is left as it was (see Open).

## Fix

- The dump switches now go to nd, held by M34 (a copy of the sum diode M33) fed from M28 (a copy of M27). nd carries the sum's band current plus the dumped units, at most 16% more than ns carries, so in weak inversion it sits within about 5 mV of ns at any code and a unit's drain does not move when it is switched.
- The fine units are 0.3/1.2 um instead of 1/4 um. The W/L is the same, so the units stay in weak inversion near the same gate voltage, on a tenth of the area.
- M25 has 4 units instead of one and the reference diode M31 has 1500 units instead of 375, so the full-scale fine current is unchanged. On the copy of the deck, the vf tail after a band step fell to 39 ns at typ, 38 ns at slow and 27 ns at fast.
- The sum and dump switches are 0.15/0.13 um a unit instead of 0.5/0.13 um, still scaled with each bit's units. The switch carries a few nanoamperes a unit, and the charge it moves at a code change grows with its area. At the bit 5 carry this halved the disturbance against 0.5 um switches.

Two other schemes did not help and were left out. Dummy switches on ns (gated by fb, half and full size) and a driver that makes every switch close before the other opens changed the carry disturbance by a factor of 2 at most, and made the 154-code step worse.

## Results

Settling bench, `signoff sim benches/dac_settling.toml dac_settling --corner C`, schematic, replica proxy of the ring current. Before is commit dffe809, after is commit f3a78b6. The step is the change of the final value, the glitch is the farthest excursion beyond the span of the step within 100 ns, and t(0.1%) is the time after which the response stays within 0.1% of its final value (0 when it never leaves).

| step | corner | step | glitch before | glitch after | t(0.1%) before | t(0.1%) after |
|---|---|---|---|---|---|---|
| FINE +1 | typ | 0.0142% | 48.4% | 1.03% | 65 ns | 23 ns |
| FINE +1 | slow | 0.0131% | 0.107% | 0.0056% | 12 ns | 0 |
| FINE +1 | fast | 0.0146% | 0.90% | 0.0130% | 22 ns | 0 |
| FINE +16 | typ | 0.228% | 16.5% | 0.126% | 53 ns | 11 ns |
| FINE +16 | slow | 0.211% | 32.3% | 0.181% | 78 ns | 21 ns |
| FINE +16 | fast | 0.235% | 22.1% | 0.314% | 45 ns | 14 ns |
| FINE +154 | typ | 2.17% | 83.1% | 0.335% | 471 ns | 19 ns |
| FINE +154 | slow | 2.01% | 79.7% | 0.130% | 524 ns | 35 ns |
| FINE +154 | fast | 2.24% | 90.2% | 2.13% | 436 ns | 30 ns |
| BAND +1 | typ | 5.14% | 38.0% | 40.5% | 657 ns | 307 ns |
| BAND +1 | slow | 5.92% | 0.010% | 0.010% | 879 ns | 238 ns |
| BAND +1 | fast | 5.44% | 0.006% | 0.006% | 489 ns | 166 ns |
| DVFS up | typ | 126% | 37.7% | 2.02% | 1511 ns | 283 ns |
| DVFS up | slow | 148% | 31.5% | 1.40% | 1953 ns | 173 ns |
| DVFS up | fast | 105% | 20.9% | 20.8% | 1088 ns | 221 ns |
| DVFS down | typ | -58.8% | 69.1% | 1.53% | 2226 ns | 247 ns |
| DVFS down | slow | -62.7% | 33.2% | 0.58% | 2556 ns | 314 ns |
| DVFS down | fast | -54.8% | 80.9% | 1.91% | 2017 ns | 203 ns |

The fitted tail of the 154-code step at typ had a share of 0.18 and a time constant of 337 ns before, and a time constant of 6 ns after. Each run took 0.75 to 0.94 minutes.

The DC transfer was compared with operating points of the bias, the DAC and one stage's starve pair (scratch deck, schematic) at bands 0, 12, 24 and 31 and the carry codes, and at the code table's codes.

| figure | typ | slow | fast |
|---|---|---|---|
| replica current at the table's codes, change | +0.027 to +0.040% | +0.013 to +0.078% | -0.005 to +0.062% |
| replica current at any code checked, change | +0.008 to +0.058% | -0.42 to +0.44% | -0.05 to +0.10% |
| carry steps 255/256, 511/512, 767/768, mean steps | 0.98 to 1.03 | 0.99 to 1.03 | 0.98 to 1.02 |
| supply current of bias and DAC, rise | 6.7 to 9.6% | 6.3 to 9.6% | 6.8 to 9.6% |

The only change above 0.3% is band 0 at slow, where the fine span fell from 16.7% to 15.7% of the band current. The old dump node at VSS let the off sum switches leak from ns at 125 C, which lowered the current at FINE 0 most. With nd at the sum voltage that leakage is gone, and the fine span at slow now runs 15.7, 15.5, 15.1 and 14.7% over bands 0, 12, 24 and 31. The code table's codes move by less than 0.1%, so the table holds.

The DCO bench (`signoff sim signoff/reatick.toml dco`, schematic, whole core at its anchor codes) was run before (commit dffe809) and after (commit f3a78b6) at every corner.

Each cell gives the figure before and after.

| figure | typ | slow | fast |
|---|---|---|---|
| dco_range spare | 18.58, 18.56% | 15.53, 15.55% | 10.27, 10.24% |
| dco_fine_spare | 28.94, 28.74% | 29.13, 28.64% | 25.32, 26.20% |
| dco_fine_step | 2.155, 2.156 ps | 1.724, 1.711 ps | 2.563, 2.569 ps |
| lowest frequency | 171.79, 171.92 MHz | 153.01, 153.67 MHz | 204.79, 205.07 MHz |
| highest frequency | 861.81, 862.09 MHz | 682.17, 682.17 MHz | 1131.6, 1132.2 MHz |
| carry steps over the 32 bands, mean steps | 0.942 to 1.055, 0.943 to 1.055 | 0.936 to 1.060, 0.938 to 1.060 | 0.942 to 1.056, 0.942 to 1.056 |
| band/FINE for N = 6 | 9/409, 9/411 | 12/468, 12/466 | 5/518, 5/522 |
| band/FINE for N = 12 | 23/520, 23/520 | 28/673, 28/672 | 18/391, 18/386 |
| dco_half_period | 46.9, 46.9% | 47.24, 47.24% | 26.95, 28.37% |

Each run took 12 to 18 minutes. The lowest frequency at slow rises by 0.43%, which is the band 0 change above. Elsewhere the range moves by less than 0.15% and the bench's codes by 5 FINE codes at most. The half-period row at fast was missed before the change as well.

## Open

- A one-code step across a carry of six bits (543 to 544) still moves the ring current by 1% for about 10 ns at typ, 70 times the step. The sum switches that open dump their channel charge into ns before their dump switches close, while the one that closes takes its charge mostly from nd. The net charge is a few femtocoulombs, and the one-code step is about 4 nA in the sum. Slowing the code edges to 5 ns did not change it. Keeping the disturbance below the step needs that charge balanced to about 0.1 fC, or a segmented array in which a one-code step switches one unit.
- The band chain is the remaining limit for BAND and DVFS steps (165 to 315 ns to 0.1%). On the copy of the netlist, units of 0.25/2 um (NMOS) and 1/0.5 um (PMOS) in the chain brought a band step to 0.1% within 46 to 56 ns at typ, but the DC transfer moved by +2.4 to +16% depending on corner and band, because the shorter copies gain more from their drain voltage. Halving the unit count at n2, p3 and p5 gained only 20% in speed and moved the transfer by 3 to 5%. Either needs the band ratios set again from the DCO bench and a new code table.
- The BAND carry 23 to 24 at typ overshoots by 40% for about 100 ns, because the BAND[3] segment switches at once while the drop from BAND[2:0] reaches it through p1 and n2.
