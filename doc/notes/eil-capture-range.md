# EIL: early capture range at N = 12

## What failed

A REF edge was accepted only about 56 ps ahead of its lock phase at N = 12 (typ), and 0.1 T early was missed at the slow corner. In the slow loop run the windows missed REF, and the logic fell back into the count search.

## Cause

An early REF is accepted only if the REF-low latch (`rl`) is set while REF is still low. The latch was set from `winen`, four gates after WIN: the enable NAND, the `winen` driver, the latch NAND and its inverter. SEL came through the same first two gates. At typ and N = 12, WIN rose 420 ps before REF in lock, but `rl` was set only 113 ps before it and SEL 180 ps before it.

## Fix

- The REF-low latch takes WIN directly. Its pull-down is a four-high stack of REF low (or `rl`), WIN, `c_b` and `en`, so a gated window still sets nothing. An extra PMOS on `en` holds `rl_b` high while the window is gated.
- SEL is a NAND3 of WIN, `en` and `c_b` followed by the 4u/2u driver, two gates from WIN.
- The `rl` inverter is 2u/0.6u, because `rl` drives 4.4 um of the fire gate and the latch.

We first gated the arm with `en` instead of putting `en` in the latch. The series PMOS in the arm inverter delayed `arm` by 20 ps, and an early REF was then injected only 7 ps ahead of the ring's own edge at typ, against 36 ps before. The arm is unchanged in the final circuit.

`winen` still drives the close latch, the close timer and the REFG hold, where two more gates do no harm.

## Accepted and injected

Acceptance and the injected edge are set by different parts. The window (`rl`) decides whether an early REF is accepted at all. `arm`, one starved stage after TAP, decides how early the injected edge can be, and an early REF waits for it. So a REF that comes well ahead of its lock phase is still injected, but only a few tens of picoseconds ahead of the ring's own edge at N = 12.

The earliest injected edge cannot reach 120 ps at N = 12 without breaking the 40% floor at N = 6. It is `arm` plus a fixed delay, while `arm` scales with T. At typ the edge comes 38 ps early at N = 12 and 170 ps (0.05 T) early at N = 6, where CLKO already falls to 38.9%. Moving it to 120 ps at N = 12 would put it 250 to 330 ps (0.076 to 0.1 T) early at N = 6, depending on whether the fixed or the scaled part of the arm is shortened. The arm would have to depend on N, or CLKO's own duty error would have to shrink.

## Results

Every figure comes from the schematic, with the kit's pre-layout junctions and the drawn wire estimates. Each run is an open-loop run of the whole core (`reatick_core`, leaf netlists of this branch) at fixed codes, the ESED bench's codes for that corner and N, with DIST at 12 and TRIM at 64. REF came through 200 Ohm with 100 ps edges. Its period was N free-running periods of the core at those codes with injection gated, so the lock phase holds without a frequency error. After an aligning start, single REF edges were moved early by 0.1, 0.15 and 0.2 T, each followed by two edges at the lock phase, and then the lock phase was stepped late by 0.3 T and by a further 0.4 T. Times are taken at VDD/2, REF at the core's REF pin.

| corner, N | REF to MX in lock | `rl` set before REF in lock | early, accepted | early, missed | late, accepted | injected edge ahead of the lock edge | shortest CLKO half-period, early cases |
|---|---|---|---|---|---|---|---|
| typ, 12 | 177 ps | 274 to 284 ps | 0.2 T (332 ps) | none tried | 0.4 T | 35 to 41 ps | 47.1% |
| slow, 12 | 235 ps | 189 to 204 ps | 0.15 T (249 ps) | 0.18 T (299 ps) | 0.4 T | 46 to 49 ps | 48.3% |
| fast, 12 | 138 ps | 416 to 428 ps | 0.2 T (333 ps) | none tried | 0.4 T | 85 to 90 ps | 42.8% |
| typ, 6 | 177 ps | 971 to 1019 ps | 0.2 T (665 ps) | none tried | 0.4 T | 164 to 177 ps | 38.9% |
| slow, 6 | 241 ps | 794 to 829 ps | 0.2 T (665 ps) | none tried | 0.4 T | 103 to 119 ps | 42.8% |
| fast, 6 | 137 ps | 1188 to 1235 ps | 0.2 T (665 ps) | none tried | 0.4 T | 283 to 293 ps | 34.1% |

The slow corner at N = 12 took two runs, because a missed window holds the ring until the close timer and the following edges then came too early. The late steps were run again on their own, followed by 0.18 T early. With the previous circuit at typ and N = 12, `rl` was set 113 to 120 ps before REF in lock, and a REF 0.1 T early was accepted with `rl` set 41 ps after the REF edge.

The late side was not searched past 0.4 T. In lock the close timer's output (`tmo`) rises 750 to 800 ps after REF at N = 12 and 1.3 to 1.6 ns after it at N = 6, so the late limit lies between 0.4 T and about 0.47 T.

WIN and PULSE keep the timing the ESED needs. In every run WIN rose at least 0.13 T after a CLK_OUT falling edge and at least 0.21 T before the next rising edge, and it fell at least 0.12 T after a falling edge and 0.26 T before the next rising edge. In every injected window PULSE fell 85 to 175 ps after E2, the first CLK_OUT rising edge after the injected falling edge.

## Still open

At N = 6 an early REF gives CLKO a half-period under 40%: 38.9% at typ and 34.1% at fast. At fast it is injected 0.088 T ahead of the ring, MX is high for 39.5% of the period before it, and CLKO, whose own half-periods at that corner go down to 44.5%, loses another 5%. This is the arm limit described above, and the arm is unchanged.

## Capture range with the realignment after a miss

We measured the capture range again once the EIL realigned after a missed window. Each run is the injection part of the DCO bench with its own case list, on the schematic, at the codes and free-running rates that the tuning part chose in the last whole CI run (REF period 0.3% longer than N free-running periods). After the aligning start, single REF edges came 0.05, 0.1, 0.15, 0.2 and 0.25 T early against the lock phase, each followed by two edges at the lock phase. The lock phase then moved late by 0.3, 0.4, 0.45 and 0.5 T in turn, each step followed by two edges. The offsets below are measured against the ring's own edge, less the REF-to-MX latency in lock, so they differ a little from the steps.

| corner, N | REF to MX in lock | early, accepted | early, injected as REF says | lead of the injected edge, largest | early with CLKO at 40% or more | late, injected as REF says |
|---|---|---|---|---|---|---|
| typ, 12 | 183 ps | 0.181 T (0.232 T missed) | 0.032 T | 0.045 T (75 ps) | 0.181 T (41.2%) | 0.55 T (largest tried) |
| typ, 6 | 182 ps | 0.243 T (largest tried) | 0.093 T | 0.103 T (344 ps) | 0.044 T (0.093 T gave 34.1%) | 0.48 T (0.53 T injected 0.03 T late) |
| fast, 12 | 142 ps | 0.235 T (largest tried) | 0.037 T | 0.077 T (126 ps) | 0.037 T (0.085 T gave 37.3%) | 0.55 T (largest tried) |
| fast, 6 | 144 ps | 0.245 T (largest tried) | 0.097 T | 0.126 T (419 ps) | none (0.049 T gave 39.5%) | 0.47 T (0.52 T injected 0.005 T late) |
| slow, 12 | 245 ps | 0.114 T (0.164 T missed) | none | 0.003 T (5.5 ps) | 0.114 T (45.8%) | 0.57 T (largest tried) |
| slow, 6 | 248 ps | 0.237 T (largest tried) | 0.038 T | 0.079 T (262 ps) | 0.038 T (0.087 T gave 36.5%) | 0.53 T (largest tried) |

An edge that is accepted but comes before `arm` waits for it, so the injected edge leads by at most the figure in the fifth column. The same run at fast and N = 12 with the EIL before the change gave the same early side (lead 0.077 to 0.079 T, CLKO 36.2 to 36.9%) and accepted 0.55 T late with the injected edge 0.04 T later than REF said. At slow and N = 12 `arm` comes no earlier than the ring's own edge, so an early REF is accepted but moves the ring by 5.5 ps at most. This was so before the change as well (the DCO bench's 60 ps step read 2 ps).

The floor still limits the early side at both N. At fast and N = 12 an edge 0.085 T early already leaves CLKO at 37.3%, so the early REF that the plan allows cannot be met at fast with the present arm.
