# dac_dist: span, fixed load and the edge after E2

## What failed

The first DAC was 23 code units and 36 fixed units of 0.15/0.13 um PMOS capacitance on TAP, all switched by PULSE. It spanned only 4 to 6 ps, about the spread of the untrimmed error between typ and fast, so in the loop DIST walked to 0 at fast and CAL_FAIL held LOCK low. Wider code units (0.45 um) spanned the error but slowed the ring by 6.6%.

The same runs showed a second fault. At DIST 23 (typ) E2 moved 11.6 ps later, but the falling edge after it moved only 4.2 ps, so 7.4 ps of the correction was undone after E2.

## Causes

- Every unit loads TAP through its gate overlap in every cycle, whether its bit is on or not, while only its channel is switched. At the minimum length the overlap is a large part of the unit, so a wide span costs ring speed.
- PULSE ends at E2 with TAP high. The falling S/D of every active unit pulls TAP down through the overlap, and a starved stage restores a level near the rail only slowly, so TAP starts its next fall from a lower level and that fall comes early.

## Fix

- The switched capacitance is set by channel length at the minimum width. Bits 0 to 2 are single devices of 0.25, 0.36 and 0.58 um length, and bits 3 and 4 are two and four of the 0.58 um device. There are no fixed units.
- Each cap has an NMOS dummy of 0.15/0.13 um with its source and drain on TAP and its gate on ctlb. Its overlap sees the opposite swing, so the two kicks cancel at both ends of PULSE.
- A dummy inverts while its bit is off and TAP is low, so it takes the load of about 0.14 um of cap length away when its bit turns on. The cap lengths are that 0.14 um plus a binary 0.11, 0.22 and 0.44 um. A first try with lengths in plain ratios (0.2, 0.4, 0.8 um) gave a weak LSB and carries of two average steps, 3.1 ps at fast.

## Results

Open-loop probe of the whole core from the schematic with estimated wire loads (N = 12, injection on, EN_DIST low, TRIM 64, five reference periods at 20 ps maximum step). Figures are the mean of the last two injected windows. The period after injection is taken between falling CLK_OUT edges and compared with the median free-running period of the same run, and the codes put that period within 0.1% of 1666.7 ps.

| corner | band, fine | free period | DIST 0 | DIST 12 | DIST 23 | mean step | balance |
|---|---|---|---|---|---|---|---|
| typ | 21, 326 | 1666.9 ps | -8.16 ps | +2.46 ps | +12.37 ps | 0.89 ps | 9.1 |
| slow | 27, 90 | 1664.9 ps | -8.08 ps | +0.76 ps | +8.88 ps | 0.74 ps | 11.0 |
| fast | 16, 145 | 1668.1 ps | -8.26 ps | +4.36 ps | +15.81 ps | 1.05 ps | 7.9 |

The untrimmed error is 8.1 to 8.3 ps short at every corner, and its balance lies 7.9 to 11 steps from code 0 and 12 to 15 steps from code 23. The low half-period after E2 stays within 0.5 ps of its DIST 0 value at every corner and code, and so does the period after it.

The lighter TAP runs the ring about 2.9% faster at a fixed code. With injection gated, the 600 MHz code on the whole core moved from band 21, fine 616 to fine 353 at typ (599.99 MHz), from band 27, fine 419 to band 26, fine 471 at slow, and from band 16, fine 411 to fine 172 at fast. The slow and fast entries were set by hand from two runs each and do not follow the sequencer's band rule, and the fast one sits below 25% of FINE.
