# dac_starve: the FINE MSB carry

## What failed

In the whole CI run of commit e584447 the loop at typ walked FINE down in steps of two codes. The step from 513 to 511, across the MSB carry, stretched the ring's periods from 1667 ps to 1891 ps within one reference period and to 3070 ps in the next, so the next two windows missed, the EIL stopped the ring for one period to realign, and acquisition started again at step 2.

The settling bench had no step across the MSB carry. A copy of it with one-code and two-code steps across 511/512 (typ, schematic, replica current of one ring stage) showed the fault on the DAC alone:

| step | glitch | t(0.1%) |
|---|---|---|
| 513 to 511 | 16.6% | 42 ns |
| 511 to 512 | 4.1% | 34 ns |
| 512 to 511 | 16.6% | 42 ns |

## Cause

Every bit had one 0.15/0.13 um switch pair a unit, 512 pairs at the MSB. At a code change the sum switches that close take channel charge from ns, and the dump switches that open release theirs into the unit drains, which the closing sum switches now join to ns. The dump gates are driven by 0.3 um inverters, so at the MSB they move in 1 to 2 ns while the sum gates move in 0.2 ns. On a probe of the DAC's nodes (typ, 513 to 511) ns fell by 28 mV within 0.5 ns, VBN by 13 mV a few nanoseconds later, and the ring leg's mirror with its decoupling took about 40 ns to recover. By our estimate of the gate area on ns that is a net charge of some tens of femtocoulombs.

## Fix

Each bit now has one switch pair, and bits 7, 8 and 9 have 2, 4 and 8, so the switch area that moves at the MSB carry falls by a factor of 64. A bit's current now crosses a smaller switch than its share, but the 1.2 um long units see little of the extra drop, and the MSB carry step stays at one mean step (table below).

We tried three other schemes on a copy of the netlist first (typ, the same steps):

| scheme | 513 to 511 | 511 to 512 |
|---|---|---|
| dump inverters scaled with the bit (up to 4/2.4 um) | 15.0% | 1.9% |
| both switches driven by scaled inverters | 5.6% | 6.9% |
| the same with half-size dummies on ns | 5.5% | 6.4% |
| one pair a bit, 2, 4 and 8 for bits 7 to 9 (chosen) | 0.03% | 0.34% |
| one pair for every bit | 0.20% | 0.39% |

## Results

Settling bench with the new switches on commit fb7584d's netlist (scratch copy of `benches/dac_settling.tcl` with the MSB steps added, schematic). The mean step is the 154-code step over 154.

| figure | typ | slow | fast |
|---|---|---|---|
| glitch, 513 to 511 | 0.03% | 0.02% | 0.03% |
| glitch, 511 to 512 | 0.34% | 0.20% | 0.50% |
| MSB carry step, mean steps | 1.01 | 1.04 | 0.99 |
| glitch, FINE +1 at a six-bit carry (before) | 0.22% (1.03%) | 0.007% (0.006%) | 0.05% (0.013%) |
| FINE steps to 0.1% | 27 ns at most | 27 ns at most | 27 ns at most |

The settling bench now steps across the MSB carry in both directions at the end of its run (`make dac-settling`).
