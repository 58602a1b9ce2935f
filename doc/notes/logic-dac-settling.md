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

## Plant

The logic bench plant (`benches/logic/plant.sv`) moves the ring's frequency in two parts at every code change: 85 % of the step with 5 ns and a tail of 15 % with 570 ns. The fast part stands for the FINE steps, whose 63 % point lies under a nanosecond at every corner. The tail takes the longest time constant at the slow corner (569 ns, DVFS down) and the largest share at the slow corner (0.18 for the band step, about 0.14 in frequency) for every step. That worst-of choice is the margin, because the logic cannot tell which step it makes from which part of the DAC. The glitch is not modelled, because the logic gates injection during every large step.

## Logic

- The DVFS load waits after the shifted codes are applied: 70 REF cycles for a band step of one, and 20 more for each doubling of the band step (2, 4, 8, 16). The tail falls by a fixed factor in a fixed time, so the wait grows with the logarithm of the step. Realigned earlier, tracking started one or two codes off and walked in eighths for 60 cycles or more.
- The drift conversion takes two multiplier and two quotient bits a cycle and checks the quotient's range first, so it takes 10 cycles instead of 29.
- SEARCH_SETTLE stays at 32 REF cycles. After the largest band-search step (about 60 %) the plant's tail biases the following 256-cycle count by under one count, and a band within that of its boundary is caught by the band move rule.
- The blanking after a band hop or a trim step (8 windows) and the 15 windows of tracking that LOCK ignores stay as they were.

## Bench

Icarus logic bench with the plant above (`benches/logic.tcl`, 84 s):

| figure | first cut logic, 150 ns plant | this logic, measured plant |
|---|---|---|
| failures | 0 | 0 |
| write to LOCK, 42 steps from fresh entries | 74 to 168 | 135 to 200 |
| write to LOCK, worst over all 45 steps | 187 | 200 |
| ready_cycles | 53,310 | 52,630 |

The down steps of 12 to 6 and 12 to 8 and the stale step of 6 to 12 take the full 200 cycles. The smoke bench passes its 168 checks on the same plant.

The result is not monotonic in the wait. Runs of the same bench with other waits each put two to four steps over 200 cycles:

| LOAD_SETTLE, LOAD_OCTAVE | worst write to LOCK | steps over 200 |
|---|---|---|
| 60, 28 | 216 | 2 |
| 65, 24 | 207 | 3 |
| 70, 20 | 200 | 0 |
| 70, 24 | 248 | 4 |
| 75, 20 | 205 | 3 |
| 80, 20 | 246 | 4 |

Whether tracking starts on the right code or one off depends on where acquisition stands when the tail passes, and each code that tracking has to walk in eighths costs about 40 REF cycles. The committed pair passes, but by chance as much as by margin.

## Open

- The tail, not the logic, now sets the DVFS relock. Steps at the edge of the 4 us row leave no margin at the slow corner, and the model's relock figure will follow the same tail. A faster tail in dac_starve (its low-current internal nodes) is the fix. The logic's waits are two localparams, LOAD_SETTLE and LOAD_OCTAVE, which can come down with the tail.
- The glitch disturbs tracking. A FINE step of one code that carries through six bits moves the replica current by 48 % for 20 to 40 ns at typ, and a step of 16 codes moves the whole core's frequency by 16 % in the windows around it at slow. The tracking dither changes FINE every second REF cycle. The loop bench's distortion and spur figures will show it. Slower code edges or charge cancellation in the DAC's switches would cut it.
- The loop bench's settling run covers a step of 11 to 12, which now waits about 82 REF cycles (band step of one) before the realignment instead of 47.
- In a scratch probe of the bias lines deck at fast, dac_starve's node vf held 12 % of its 19 mV step 600 ns after the DVFS step and 3 % after 1 us, and VBP and VBN followed it, while the bias's own nodes did not move. That node is where the tail comes from.
