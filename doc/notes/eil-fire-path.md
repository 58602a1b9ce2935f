# EIL: fire path, ALIGN race and the late close

## What failed

In the typ loop run a ring only about 0.25% slow already lost its injections. Once REF led the ring's own edge by 35 to 50 ps, the window no longer caught it, and 11-edge periods followed. The REF to REFG path was five gates, including a NAND4, and the mux's REFG leg added about 190 ps. Under ALIGN the latch armed only once CLK_OUT was high, so a REF edge within about 0.1 ns of that moment was missed, and the ring waited a further reference period. The window could also close on its timer before a REF edge 0.3 T late.

## Cause

- Everything between REF and MX falling adds to the time by which REF must lead the ring's edge in lock. With 460 ps of latency at typ, the window opened only about 70 ps before REF.
- The REF-low latch, which keeps a REF held high from firing, was set only after the arm. A REF rising just after the arm found the latch still clear.

## Fix

- REF drives the fire gate directly. The gate pulls `x` low through three NMOS in series (REF next to `x`, then the REF-low latch, then `arm`), and one 4u/2u inverter drives REFG. REF to REFG is two gates.
- The REF-low latch is set as soon as the ungated window opens with REF low, and it is cleared by the close. A REF edge at any time after the window opens therefore fires, in ALIGN as well, and the ring waits at most one reference period after the window opens.
- REFG is held by itself until the window closes, so a REF that falls inside the window changes nothing.
- The close timer starts from CLK_OUT rising in an open window, through two starved stages of a quarter of ring_stage's current. It is off in ALIGN.
- GATE and LOR pass through a latch that is transparent only while WIN is low.

## How early an edge may be injected

An injected edge that comes ε early shortens the MX half-period before it to 0.5 T - ε, so the specification's 40% floor allows 0.1 T at most (167 ps at N = 12). The plan's 300 ps at N = 12 cannot be met together with the floor, and we keep the floor. A REF that comes before `arm` waits for it.

We first gated the fire on CLK_OUT. That failed the other way: with the mux on REFG the ring's own edge is blocked, and the injected edge then came from CLK_OUT through the fire gate, REFG and the REFG leg, about 80 ps later than the ring's own edge would have come at N = 12 (typ). The injected period was never shorter than the free-running one, so a ring slower than REF by any amount slipped out of lock.

`arm` now comes from TAP through one starved stage of a quarter of ring_stage's size (about 1.5 ring stages) and an inverter. It rises about 0.15 T before the ring's own edge, and the fire path adds its fixed delay to that. Because the fire path is fixed in time while T scales with N, the limit moves with N and corner.

## Results so far

Schematic runs of the injection bench with a shortened case list (scratch runs, codes from one gated core run at each corner, REF period 0.3% longer than N free-running periods):

| corner, N | REF to MX in lock | early side | late side | shortest half-period |
|---|---|---|---|---|
| typ, 12 | 173 ps | 56 ps | 21% of T or more (largest step tried) | 47.4% |
| typ, 6 | 177 ps | 106 ps | 41% of T | 37.7% at CLKO, from a REF 0.1 T early |
| slow, 12 | 245 ps | none | none measured, lock lost | 47.3% |
| slow, 6 | 237 ps | 150 ps | 38% of T | 48.1% |
| fast, 12 | 137 ps | 90 ps or more (largest step tried) | 44% of T | 39.8% at CLKO |

- At N = 6 the arm lets an edge in up to about 0.1 T early, and CLKO, whose own duty cycle is about 48%, then has a 37.7% half-period. An arm one stage long gave 31%. The arm delay has to depend on N to meet the floor at N = 6 and keep an early side at N = 12.
- At the slow corner the window itself opens only 100 to 140 ps before REF in lock, because the divider's WIN edge and the four gates from WIN to SEL and to the REF-low latch are slow there. A REF 0.1 T early then comes before the window, and the bench loses lock. Setting the REF-low latch from WIN directly, with GATE and LOR moved into the fire gate, would save two of those gates.

The window has since been opened two gates earlier, and the figures at every corner and at N = 6 and 12 are in the note on the early capture range.
