# Logic: DAC settling on the transistors

## What failed

The logic's waits and its bench plant took the ring to follow a step of the starve DAC with one time constant of 150 ns, a figure from the plan. A transient of the bias and DAC alone in an earlier loop run put the replica current's 63 % point at 13.7 ns (typ), which suggested much shorter waits. Neither describes the DAC. The settling deck shows two things the logic has to live with:

- a glitch on every code change, larger than the step itself for small steps, which recovers in 40 to 60 ns,
- a slow tail that holds about an eighth of every step and decays with a time constant of 0.3 to 0.6 us.

The 63 % point is fast because the tail is small. The time to 0.1 % of the final frequency is set by the tail and runs to microseconds for a DVFS step. With the tail in the plant, the DVFS load of the first cut (47 REF cycles from the write to the realignment) put injection back with the ring still 1 to 2 % off after a band step of N = 6 to 12, and tracking then walked the remaining codes in eighths for longer than the relock budget.

## Runs

`make dac-settling` runs `benches/dac_settling.tcl` at typ, slow and fast, one corner after another. Codes come through 1 kOhm with 100 ps edges, as from the logic's flops, and each step starts from the settled end of the one before.

- Bias lines: bias and dac_starve drive the gates of every starve device of the ring (four stages and the mux) and the EIL timers, with their drains held at the operating point. The frequency is taken as the harmonic mean of one stage's NMOS and PMOS starve currents. 17 us at 0.5 ns steps, about one minute a corner.
- Whole core with injection gated (`CORE=1`): the ring frequency itself, over windows of 12 ring cycles. A DVFS step held 2.3 us and a FINE step of 16, 3.2 us in all, 20 to 35 minutes a corner.

The steps are N = 6 to N = 12 codes (DVFS up), FINE + 16, FINE + 1, FINE + 154, BAND + 1, and back to the N = 6 codes (DVFS down), at the codes of the code table. `measure/dac_settling.py` takes the figures.

## Results

Bias lines deck, schematic, the bench as committed:

Times are from the step to 63 % of it and to within 0.1 % of the final value, in ns. The share is the slow tail's share of the step, fitted where the error lies between 0.3 % and 15 % of the step, and its time constant is in ns. The glitch is the largest excursion beyond the step within 100 ns, in % of the final current.

| step | corner | step (%) | 63 % | 0.1 % | tail share | tail (ns) | glitch (%) |
|---|---|---|---|---|---|---|---|
| DVFS up | typ | 126 | 58 | 1511 | 0.13 | 358 | 38 |
| | slow | 148 | 61 | 1953 | 0.13 | 481 | 32 |
| | fast | 105 | 23 | 1088 | 0.05 | 352 | 21 |
| FINE + 16 | typ | 0.23 | 0.2 | 53 | 0.12 | 342 | 17 |
| | slow | 0.22 | 0.4 | 78 | 0.17 | 383 | 32 |
| | fast | 0.23 | 0.2 | 45 | | | 22 |
| FINE + 1 | typ | 0.014 | 0.2 | 65 | | | 48 |
| | slow | 0.014 | 47 | 12 | 0.13 | 382 | 0.1 |
| | fast | 0.015 | 0.2 | 22 | 0.11 | 281 | 0.9 |
| FINE + 154 | typ | 2.2 | 0.4 | 471 | 0.18 | 337 | 83 |
| | slow | 2.0 | 89 | 524 | 0.14 | 440 | 80 |
| | fast | 2.2 | 0.3 | 436 | 0.16 | 306 | 90 |
| BAND + 1 | typ | 5.1 | 19 | 657 | -0.19 | 300 | 38 |
| | slow | 5.9 | 130 | 879 | 0.18 | 383 | 0.01 |
| | fast | 5.4 | 86 | 489 | 0.13 | 259 | 0.01 |
| DVFS down | typ | -59 | 3.9 | 2226 | 0.05 | 532 | 69 |
| | slow | -63 | 4.9 | 2556 | 0.07 | 569 | 33 |
| | fast | -55 | 3.1 | 2017 | 0.06 | 452 | 81 |

Each corner took under a minute. A step smaller than 0.1 % counts as settled once its glitch is over. The empty tail fits found no run of the error inside the fitted range. The glitch grows with the number of code bits that switch: the FINE + 1 step is a carry through six bits at typ (543 to 544) and one bit at slow, and the band step switches four bits at typ and one at slow. The band step's tail at typ lies on the far side of the step after its overshoot.

Whole core, schematic:

The whole-core part as committed, except that the run ended at 3.2 us instead of 3.21 us, so the FINE step is measured over 0.69 us. Slow corner, 34 minutes.

| step | step (%) | 63 % | 90 % | 0.1 % | tail share | tail (ns) | glitch (%) |
|---|---|---|---|---|---|---|---|
| DVFS up, 300 to 600 MHz | 99.9 | 65 | 81 | 1662 | 0.10 | 460 | 19 |
| FINE + 16 | 0.17 | 94 | 120 | 82 | 0.13 | 331 | 16 |

An earlier version of the deck, with holds of 0.5 us, ran the whole core at typ (21 minutes). Its DVFS step reached 63 % after 63 ns, and 400 and 475 ns after the step the frequency was still 1.6 % and 1.3 % below 600 MHz.

The two decks agree on the tail's time constant. The frequency's tail share is about 0.8 of the current's (0.10 against 0.13 for the DVFS step at slow), because the frequency moves with about 0.83 of the current's relative change.

## After the DAC's fix

The starve DAC now steers its dumped fine units into a node held at the sum's voltage and drives its fine gate line harder (note "dac_starve: settling after code steps"). We merged that schematic and ran `make dac-settling` on it, bias lines deck only, one corner after another (schematic, 0.95, 0.85 and 1.27 minutes at typ, slow and fast):

| step | corner | step (%) | 63 % | 0.1 % | glitch (%) |
|---|---|---|---|---|---|
| DVFS up | typ | 126 | 33 | 283 | 2.0 |
| | slow | 148 | 45 | 173 | 1.4 |
| | fast | 105 | 24 | 221 | 20.8 |
| FINE + 16 | typ | 0.23 | 1.8 | 11 | 0.13 |
| | slow | 0.21 | 23 | 21 | 0.18 |
| | fast | 0.23 | 1.2 | 14 | 0.31 |
| FINE + 1 | typ | 0.014 | 0.1 | 23 | 1.0 |
| | slow | 0.013 | 2.6 | 0 | 0.006 |
| | fast | 0.015 | 15 | 0 | 0.013 |
| FINE + 154 | typ | 2.2 | 1.9 | 19 | 0.33 |
| | slow | 2.0 | 19 | 35 | 0.13 |
| | fast | 2.2 | 0.9 | 30 | 2.1 |
| BAND + 1 | typ | 5.1 | 19 | 307 | 40.5 |
| | slow | 5.9 | 123 | 238 | 0.01 |
| | fast | 5.4 | 85 | 166 | 0.006 |
| DVFS down | typ | -59 | 40 | 247 | 1.5 |
| | slow | -63 | 53 | 314 | 0.58 |
| | fast | -55 | 34 | 203 | 1.9 |

Times are in ns. The two-part fit of the first runs no longer describes these responses (its shares come out negative or above one), so it is left out. Every FINE step settles to 0.1 % within 35 ns, and every BAND and DVFS step within 315 ns, limited by the band chain. The glitch of BAND + 1 at typ is the carry of 23 to 24.

## Plant

The logic bench plant (`benches/logic/plant.sv`) splits every code change in two. The part of the step that BAND makes settles with 46 ns, which puts the worst corner's time to 0.1 % (314 ns, DVFS down at slow) at seven time constants. The part that FINE makes settles with 5.1 ns (35 ns to 0.1 %, FINE + 154 at slow). The glitch is not modelled, because injection is gated during every BAND step and the FINE glitches are now below the step at slow and fast.

## Logic

- The DVFS load applies the new BAND in its first cycle and the shifted FINE in its twelfth, and waits 21 REF cycles after that, and 2 more for each doubling of the band step (2, 4, 8, 16). The realignment therefore comes at least 32 cycles (640 ns) after the BAND change, twice the worst time to 0.1 %. A doubling of the step needs ln 2 times 46 ns, about 32 ns, more to reach the same error in codes.
- The drift conversion takes two multiplier and two quotient bits a cycle and checks the quotient's range first, so it takes 10 cycles instead of 29.
- SEARCH_SETTLE stays at 32 REF cycles (640 ns), also twice the worst time to 0.1 %.
- The blanking after a band hop or a trim step (8 windows) and the 15 windows of tracking that LOCK ignores stay as they were.

With the slow tail of the first runs the logic waited 70 cycles and 20 more for each doubling, and the write to LOCK took 135 to 200 cycles from fresh entries, with no margin on the relock limit. Changes of that wait by 5 to 10 cycles put two to four steps over 200 cycles, because tracking started on the right code or one off depending on where acquisition stood when the tail passed.

## Bench

Icarus logic bench with the plant above (`benches/logic.tcl`), write to LOCK in REF cycles:

| figure | slow tail, 70 + 20 cycles | settled DAC, 21 + 2 cycles |
|---|---|---|
| failures | 0 | 0 |
| 42 steps from fresh entries | 135 to 200 | 63 to 81 |
| worst over every step, offsets and drifts included | 200 | 124 |
| ready_cycles | 52,630 | 55,464 |

## Open

- A one-code FINE step across a carry of six bits (543 to 544) still moves the ring current by 1 % for about 10 ns at typ. The tracking dither changes FINE every second REF cycle, so the loop bench's distortion and spur figures will show it.
- The loop bench's settling run covers a step of 11 to 12, which now waits 35 REF cycles (band step of one or two) before the realignment.
