# Model: the ring's slow noise and the two lobes of the ISF

The model bench gave 3.93 ps of integrated jitter at typ against 8 ps. Its ring noise let the bias lines' flicker cancel between the rising and the falling transition. Added by its correlation, the same design's noise gives 8.82 ps. The starve DAC's chain from IREF to the sum now runs at four times its current, which brings it to 6.20 ps.

## What failed

The slow part of the ring's increment was taken as (5 T mean(h sqrt(S_x)))^2, with h the shift per coulomb on R1 and S_x the slow excess of the stage's output current noise at each phase of the cycle. h is positive on one transition and negative on the other, and sqrt(S_x) is never negative, so the noise of the pull-up branch on one lobe cancelled that of the pull-down branch on the other.

A rise in the starve current puts charge of opposite signs into the node on the two transitions, and h turns both into an advance. Noise on VBP and VBN, which comes from one chain of mirrors, therefore adds over the two lobes. No model test put noise of one sign on both lobes, so the tests passed.

## Fix in the model

The `.noise` deck now writes the part of the output noise that each of the stage's own four transistors makes, beside the total. The own transistors go through the signed h and add in power over transistors and stages. The rest, the bias lines, goes through |h| and adds in amplitude over the five stages. A model test puts a relative noise of the starve current on both ramps of a stage and must get T^2 S of the period. The old sum gave about 1e-31 of it.

On the design of commit 7065622 the model bench at typ gave 8.821 ps. The ring's slow part was 8.65 ps, and the bias lines made 99.5% of the slow noise at 100 kHz (`signoff sim signoff/reatick.toml model --corner typ`, schematic).

## Where the bias lines' noise came from

We split the output noise of the stage by device (`.noise` with a summary at every point, a copy of the typ deck) at four phases of the cycle, and the shares were alike at the three phases where the bias lines dominate. At the phase where the stage's input is at 0.91 V and its output at 0.82 V, the shares of the output noise power were:

| group | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| bias | 28% | 29% | 29% | 1% |
| band chain of the starve DAC (M1 to M27) | 16% | 35% | 57% | 57% |
| sum, ring leg and VBP and VBN diodes | 47% | 31% | 12% | 36% |
| the stage's own transistors | 8% | 5% | 2% | 3% |

The biggest single devices were the bias's PMOS diode and the DAC's PMOS mirrors of 4/2 um, which run in weak inversion at 5 to 26 uA. Most of the jitter lies from 1 to 25 MHz (59 of 74 ps^2 of the ring and code parts), where the band chain and the last leg dominate.

## Attempts

1. **Chain at four times the current, IREF as it was.** Every unit from M2 to the sum (M32, M33) got four times its count, with the fine array and its switches, and the ring leg's cascodes kept theirs, so the ring current did not change. The same density keeps every node's time constant. Noise decks on a copy gave 6.20 ps at typ, and 5.73 ps with the ring leg and its diodes (M45 to M49) doubled as well. In the DAC settling bench the FINE steps settled faster, but a BAND step at typ took 435 ns to 0.1% against 306 ns, and 453 against 236 ns at slow. The dac_starve input diode M1 had kept its 14 units and now held the gates of 64, so the IREF node was 2.6 times slower, and every band switch kicked it.
2. **IREF at four times as well, ring leg doubled.** The bias's IREF leg (M5) got 4 units and M1 56. BAND and DVFS steps then settled within 302 ns at every corner against 312 ns before. The fine switches at four times their area doubled the glitch of a FINE step across a carry (0.99% against 0.52% at typ, 1.34% against 0.72% at fast), because the charge they dump grew four times and the sum node's capacitance only twice. With the switches back to their old counts the carry glitch fell to 0.14 to 0.28%, and the model bench gave 5.77, 4.90 and 5.99 ps (typ, slow, fast). But the DCO bench at fast found no operating point for the whole core at band 18, FINE 395 in any of its five attempts. In copies of that deck the chain at four times and the ring leg doubled each let source stepping finish alone, and not together.
3. **Ring leg as it was.** This is the design now. Source stepping finishes on that deck, and the ring runs at the same frequency at the table's codes as before the change (601.0, 600.8 and 601.4 MHz in the kick runs), so the code table holds.

With the chain at four times, the bias is about half of the bias lines' noise at 100 kHz and 1 MHz (its PMOS diode M3 and rsil resistor R1 most), and the ring leg most of the rest.

## Results

Model bench, `signoff sim signoff/reatick.toml model --corner C` on the design of commit 4caedea, model estimate on schematic block runs:

| figure | typ | slow | fast |
|---|---|---|---|
| jitter_ps, before (correlated sum, old DAC) | 8.82 | | |
| jitter_ps | 6.20 | 5.15 | 6.42 |
| of it the ring's slow noise | 5.99 | 4.91 | 6.18 |
| slow ring noise at 100 kHz | 4.6e-31 s^2/Hz | 3.6e-31 s^2/Hz | 4.5e-31 s^2/Hz |
| relock_us | 2.42 | 3.34 | 2.42 |

DAC settling bench (`signoff sim benches/dac_settling.toml dac_settling --corner C`, schematic), before on commit 7065622 and after on the design of commit 4caedea, time to stay within 0.1% of the final value and the glitch of a one-code step across a carry:

| step | typ | slow | fast |
|---|---|---|---|
| BAND + 1 | 306, 303 ns | 236, 233 ns | 166, 163 ns |
| DVFS down | 245, 240 ns | 312, 305 ns | 202, 198 ns |
| FINE + 512 | 32, 22 ns | 37, 25 ns | 20, 10 ns |
| FINE across a carry, up | 27, 12 ns | 31, 11 ns | 25, 11 ns |
| carry glitch, up | 0.52, 0.14% | 0.34, 0.10% | 0.72, 0.20% |

DCO bench (`signoff sim signoff/reatick.toml dco --corner C`, schematic) on the same design: range spare 18.59, 15.50 and 10.29%, fine spare 29.2, 28.9 and 25.8%, fine step 2.155, 1.711 and 2.573 ps, half-period 45.24, 46.14 and 44.3% (typ, slow, fast), within 0.3 percentage points and 0.004 ps of the whole CI run of bba280b.

The bias and the starve DAC draw 0.43 mA more from the supply at typ, 0.89 mA against 0.46 mA in an operating point of the stage noise deck (one stage and its load included).
