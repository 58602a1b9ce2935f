# DCO bench: injection cases

The injection part of the DCO bench runs the whole core at the codes the tuning part chose for N = 12 and N = 6, with a reference whose period is N free-running periods plus 0.3%. Every reference period is one case (alignment, DIST 0, 12 and 23, early and late capture, REF stopped high and low, GATE and LOR toggled), and half_period.py reads the half-periods of MX, the four ring nodes and CLKO, the capture range and the DIST figures from one waveform per N.

## What failed

The measurement stopped at every corner with "DIST 0 and 23 give different edge counts after E2", so dco_half_period had no figure.

## Cause

Each DIST figure compares the CLK_OUT edges after E2 up to the next REF edge. The case after DIST 23 is an early capture, whose REF edge comes 0.07 T (N = 12) to 0.2 T (N = 6) early. The last free-running edge before it, which lies 0.06 to 0.15 T before a nominal REF edge, then fell after it in the DIST 23 window alone. The circuit was not at fault.

Read again with the fix below, the typ waveforms of the last run before the new fine DAC give a shortest half-period of 46.7%.

## Fix

Windows whose edge counts differ by one are compared over the edges they share. A difference of two or more edges is still an error, because it is a runt.

## Start of the deck

Three more faults of the bench's own timing showed up once the DIST count was mended.

- The bench held ALIGN high from the start. The hand-drawn divider settles at its operating point with WIN held high under ALIGN, and the EIL's enable latch opens only while WIN is low, so no window opened and nothing was injected for the whole run (typ and fast). ALIGN now rises half a reference period in, on a running divider, as the logic raises it.
- At fast, N = 6, the operating point of the whole core settled with WIN at 0.78 V and SEL and REFG high. REFG then holds MX low, and the ring never started. The deck now sets WIN, SEL and REFG low as initial conditions, next to the kick on the ring nodes.
- At slow, N = 12, the window opened 70, 20 and then -30 ps from the REF edge in three periods in a row, so the DIST 23 window lost lock and every later case ran on a free ring. A realignment now follows the DIST cases and precedes the stops. A DIST window that lost lock leaves its N without DIST figures, with the reason printed, because no row reads them.

## Presets and wire loads

The injection cases need the ring within about 0.2% of its preset, because a ring slow by more than the early side corrects loses lock. Two things moved it:

- The tuning part counted edges 5 to 11, while the DAC lines were still settling, which read 0.3 to 0.5% low. It now counts ten periods from the tenth rising edge.
- The wire estimate on MX to the divider (6 fF) slows the ring by about 2.4%, so presets measured before it was added do not lock. The bench takes its presets from its own tuning part, so this only bites when presets are carried over from older runs.

## Phases of the stop cases

By default the bench runs REF stopped high and low, GATE and LOR at two phases each. With DCO_STOP_PHASES=8 it runs eight phases of each across the window:

| case | phases (ring periods from the nominal REF edge) | follows |
|---|---|---|
| REF rises late, then stays high | 0 to 0.35 | a window without an edge, then a realignment |
| REF falls, then stays low | 0.1 to 0.45 | a window without an edge |
| GATE toggled | -0.35 to 0.35 | |
| LOR toggled | -0.35 to 0.35 | |

A REF edge late beyond the capture range may or may not inject, so the ring's phase is unknown afterwards and each stop high ends in a realignment. The eight-phase list takes about 67 reference periods at N = 12 and 71 at N = 6, roughly four times the default.

## Results

Default list (two phases), DCO bench on the schematic, commit 45fc6b1:

| corner | shortest half-period | earliest REF that injects, N = 12 / 6 | latest, N = 12 / 6 | bench wall time |
|---|---|---|---|---|
| typ | 46.9% | 0 / 52 ps | 6.9 / 4.9% of T | 14.8 min |
| slow | 47.3% | 0 / 154 ps | 7.4 / 5.3% of T | 12.9 min |
| fast | 33.1% | 0 / 205 ps | 8.3 / 0% of T | 13.9 min |

The capture figures come from one early and one or two late steps at each N, so they are coarse, and they belong to the EIL.

At fast the row fails. At N = 6 REF came back after the window of the stop high without an edge, 0.2 T late on the reference's own schedule. The missed window had held the ring until the EIL's timer closed it, so the returning edge led the ring's own edge by 0.9 ns (0.27 T). SEL was open, the edge was injected (REFG 0.48 ns after REF), MX was high for 39% of the period, and CLKO for 33.1%. The LOR case gave 33.5% and the following lock case 36.2% by the same route. A run of the injection part alone at the same codes, with the ring rate counted over edges 10 to 22 instead of 10 to 20 (301.23 against 300.59 MHz), put the returning edge elsewhere and gave 46.5%, so the figure depends on where REF returns. A REF edge that returns at any phase after a stop can meet the ring this way, so this is a fault of the EIL's acceptance after a missed window, not of the bench.

With eight phases at typ (the injection part alone, at the codes of the typ tuning run, commit bd7bb9f), the shortest half-period was 35.5% at R1, N = 6. It comes from the realignments that follow each stop high, and from the case right after each of them, not from a stop itself. In the worst one MX rose at 265.23 ns, SEL opened at 265.70 ns, REF rose 14 ps later, REFG followed 0.8 ns after REF, and MX fell at 266.59 ns, 0.3 ns before the ring's own edge. MX was high for 41% of the period, and R1 low for 35.6%. A realignment whose REF edge lands just after SEL opens is therefore an early injection. At N = 12 the shortest was 41.2%, in a stop high 0.2 T late.

With eight phases at slow (the injection part alone at the codes of the slow tuning run, commit 45fc6b1), the shortest half-period was 38.2% at R1, N = 6, in the stop high 0.2 T late, and 38.2% in the early capture 0.054 T early. At N = 12 every case stayed at 42% or more. The eight-phase lists took 26 minutes (typ) and 21 minutes (slow) for the injection part alone.

After the EIL with the time-out was merged (commit f28e858), the default list gave 46.9% at typ and 33.4% at fast (DCO bench), and 47.2% at slow (the same bench script run outside signoff). The fast figure again comes from N = 6.

The fast failure came from the EIL taking the returning REF edge early into a ring that the missed window had held (see the note on the realignment after a missed window). With the EIL that realigns after a miss, the default list gave these figures (DCO bench on the schematic, `signoff sim`, typ and fast on commit 28e7b6b, slow on 6d7b9bf, which adds the re-centred DCDL):

| corner | shortest half-period | capture_early_ps, N = 12 / 6 | capture_late_pct, N = 12 / 6 | bench wall time |
|---|---|---|---|---|
| typ | 45.25% | 27.7 / 101.2 ps | 45.6 / 48.2% | 13.5 min |
| fast | 44.25% | 37.3 / 112.4 ps | 45.5 / 33.4% | 14.4 min |
| slow | 46.15% | 0.5 / 90.4 ps | 46.9 / 48.4% | 11.8 min |

At fast the 0.45 T late step at N = 6 landed 0.49 T late and was injected after the REF-timed point, so capture_late_pct_n6 reads the 0.33 T step. The wall times are for typ and fast run side by side and slow alone, next to other simulations.

With eight phases (DCO_STOP_PHASES=8, the injection part alone at N = 6 and the codes of the last whole CI run, EIL of commit 28e7b6b), the shortest half-period was 45.08% at typ (35.5% before) and 44.21% at fast. The N = 6 deck took 10.0 and 11.0 minutes.
