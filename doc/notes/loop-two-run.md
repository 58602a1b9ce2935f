# Loop bench in two runs

The whole loop on transistors takes 44 to 52 minutes a corner, so `benches/loop_two_run.tcl` follows the specification's two-run fallback. A settling run carries the loop through lock, a step of N from 11 to 12 and relock, with the ring, its DAC and the divider as behavioural stand-ins fitted at the corner being run, and every other block on transistors. A run of every block on transistors then starts in lock at the codes the settling run ended on. Every figure is printed with the run that made it (a line `run NAME RUN` follows it), and `lock` is 1 only when both runs show lock. The all-transistor bench stays in `benches/loop.tcl`, which is the `loop` entry of the sign-off configuration, until the two-run bench locks at typ and is no slower.

## Fit

All fit runs of the whole core have GATE high and take the loop's time step, 1/50 of a 600 MHz period, except the trim calibration, which takes the all-transistor bench's 20 ps.

- **Codes.** Operating points of the bias and DAC alone give the current of a replica of the ring's NMOS starve device, with VBP, VBN, VBPD and VBND, at FINE 256 and 768 of every band (64 operating points in one run). The ring frequency follows that current as a power law, so one gated run at the predicted codes, seldom two, lands within 0.1% of N x 50 MHz. The band follows the sequencer's rule, as in `tune_core`.
- **Fit points.** The ring is measured at each preset and 40 codes above it, and a line through the two points maps the replica current to the stand-in's drive over the codes the settling run visits.
- **DAC lag.** A transient of the bias and DAC alone with a FINE step of 40 codes at the N = 12 preset gives the time the replica current takes to cover 63% of the step, at its last crossing (`dac_lag_ns`).
- **Trims.** `calibrate_trims` in `benches/lib/core.tcl`, the gated binary search of the all-transistor bench: seven gated runs at N = 12, each deciding both modes.
- **Stand-ins.** Each preset gets a sweep of the stand-in ring's drive (three levels 5% apart) with the DAC stand-in and every other block on transistors, and a check run of the fitted stand-in. `fit_error_pct` is the larger of the check's frequency error and the line's own error at the fit points.

## Stand-ins

The stand-in ring has five behavioural stages on the ring nodes of the circuit, so the EIL, pulse generator, distortion DAC, XOR and output buffer load them as they load the transistor ring. A stage drives its output towards the rail its input selects with one current, IST. The mux stage takes REFG through an unstarved pull-down while SEL is high, as `inj_mux` does. IST follows the replica current of the DAC stand-in.

The DAC stand-in gives the replica current and the four bias lines at the code on its inputs, straight between the mapped FINE codes of the band, each through one first-order lag of the fitted time constant. VBP, VBN, VBPD and VBND bias the EIL and the DCDL. A 14-finger diode keeps the bias's IREF loaded as the DAC's input mirror does. The transistor DAC's dip after a code change (below) is not in the stand-in.

The divider's count and next WIN level run in d_cosim, half a period ahead of an XSPICE WIN flop on MX rising whose delays are fitted to the transistor divider. Under ALIGN the stand-in releases WIN on the first MX rising edge after REFG has risen. MX reaches the flop through an adc_bridge, so the stand-in's WIN delays scatter by up to one time step (33 ps).

## Runs

The settling run starts at N = 11 with FINE 0.25% fast and the logic in its preload and realign start (START = 1), with a phase error larger than the window. The logic, the write of N and the divider stand-in share one Icarus image (`benches/lib/settling_cosim.sv`), which writes N = 12 once LOCK has held for 22 REF falls, with the stored N = 12 FINE 16 codes above its preset. It raises DONE once LOCK has fallen after the write and held again for 22 REF falls, and the deck stops the transient on DONE (`stop when`). The run is bounded at 260 reference cycles. The lock figures are taken over the last 20 periods before the write and the last 20 of the run, and `settling_cycles` counts REF falling edges from the write to LOCK.

One short run with fixed codes at the settled N = 12 codes, realigned under ALIGN as the logic does it, gives the delay from REF to the injected CLKO edge. The transistor run then starts the logic in tracking with its lock history full (START = 2) at the settled codes, with REF placed on the ring's first window from a run without REF. It lasts 10.6 reference cycles. The last 10 give lock, distortion, spur, power, the number of periods with LOR high (`lor_periods`, must be 0) and `sign_right`: every frequency decision taken while FINE was above the run's median FINE must say fast (DEC low), and every one below it slow, with at least one of each.

The plant figures of the step go to `step.json` for `python3 -m model.step_of_n`, which gives `model_error_pct` against the settling run's `settling_cycles`.

## What went wrong on the way

- **Trims at N = 6.** The settling run on the earlier circuits never locked, because every frequency decision read DEC = 0. Its trims came from one gated run that searched both trims in alternate windows with the divider at N = 6. At typ (band 23, FINE 527) that search gives 64 and 64, the same search at N = 12 gives 72 and 80, and the seven gated runs of the all-transistor bench give 80 and 80, with which the whole loop locks. The bench now takes the seven gated runs. Why the alternating search differs at N = 12 was not found.
- **Sign runs at fixed codes.** Two runs with fixed codes 8 steps either side of the lock code (typ, band 23, FINE 516 and 532, DIST 8, trim 80), realigned under ALIGN, gave DEC = 0 in both windows read. The whole loop at the same trim gives DEC = 0 at FINE 525 and DEC = 1 at FINE 523 once locked. In the fixed-code runs E2D trailed E1D by 160 to 168 ps at FINE 516, against 155 to 157 ps in a gated run that decides DEC = 1, so the injected balance in those runs lies below FINE 516. The sign check is therefore taken from the decisions of the transistor run in lock.
- **DAC lag.** The 63% crossing of a FINE step gave 0.38 ns, because the replica current first falls by half for some 40 ns when the new legs switch on (typ, FINE 519 to 559) and crosses the level on its way down. The last crossing gives 57.5 ns.
- **TIMEOUT and LOR.** The core gained TIMEOUT as a port and the logic takes the ring clock and TIMEOUT. Both decks feed CLKO and TIMEOUT to the logic, and the logic's LOR drives the EIL's LOR with no other driver.
- **d_cosim.** d_cosim sets its outputs 1 ns after an input event unless `delay` is given, runs one VVP image in a process, and takes at most three vectors, so the divider's delays sit in an XSPICE flop, the logic and divider share one image, and WIN and DONE ride on top of the flags. With an output delay of 1 ps the Icarus shim reported a time reversal at every REF falling edge, and 0.3 ns keeps the solver's retries after the event.
- **WIN driven twice.** The divider stand-in's WIN flop first drove the node that the logic's input bridge makes from WIN, and WIN fell one ring period late after the aligning injection. The flop now has nodes of its own.
- **Operating point.** With the DAC stand-in, source stepping failed at typ and fast and the transient operating point ran for minutes. The settling deck takes the default gmin steps.

## Status

Figures from the schematic, one run of the bench at each corner (typ and fast stopped in the settling run, see the note on LOR at the start).

| figure | typ | slow | fast |
|---|---|---|---|
| N = 12 preset (band, FINE) | 23, 519 | 28, 648 | 18, 383 |
| N = 11 preset (band, FINE) | 21, 503 | 26, 448 | 16, 516 |
| `preset_error_pct` | 0.0420 | -0.0174 | 0.0452 |
| `dac_lag_ns` | 57.52 | 69.86 | 64.47 |
| trims (FREQ, DIST) | 74, 78 | 110, 110 | 76, 80 |
| `fit_error_pct` | 0.1137 | 0.0528 | 0.3067 |
| `divider_fit_error_ps` | 19.12 | 32.39 | 20.38 |
| `fine_step_ppm` | 109.60 | 89.00 | 126.70 |
| `band_spacing_pct` | 4.278 | 4.252 | 4.424 |
| `fine_start` | 525 | 474 | 536 |

At fast the stand-in's N = 11 check ran at 551.8 MHz against 550, so `fit_error_pct` is over its 0.2% and the bench fails that figure. The N = 12 check was within 0.07%.

The slow settling run raised LOR at 55 ns and never locked. The slow transistor run then started at the N = 12 preset (FINE 648, DIST 12), had LOR high in 6 of its last 10 periods and 11 to 13 edges a period, and gave `lock = 0` and 1.10 mW.

## Run time

Wall time of every ngspice run at slow, with two other runs of this bench and other benches beside it on the machine's eight cores. The bench prints these as `wall_min_NAME` and the whole as `wall_min`.

| run | simulated | wall |
|---|---|---|
| replica map, 64 operating points | | 0.1 min |
| gated core, 7 runs for codes and fit points | 35 ns each | 0.5 to 0.7 min each, 4.5 min |
| DAC lag, DAC alone | 2 us | 0.2 min |
| trims, 7 gated runs | 84 ns each at 20 ps | 1.4 to 2.4 min each, 13.6 min |
| stand-in sweeps and checks, 4 runs | 35 to 50 ns | 0.4 to 0.5 min each, 1.8 min |
| whole fit | | 20.3 min |
| settling run, to its bound | 5.2 us | 55.8 min |
| injection delay | 4.7 reference cycles | 2.1 min |
| first window | 33 ns | 1.1 min |
| transistor run | 10.6 reference cycles | 4.3 min |
| whole bench | | 83.8 min |

The bench is 69 minutes over its 15 minutes a corner. The settling run is most of it: a run that locks at about cycle 60, writes N 22 cycles later and relocks within the logic's 74 to 91 cycles ends near cycle 200, or 4 us, which is 40 to 45 minutes at these rates. The trim calibration is the largest part of the fit, and the one-run search at N = 12, which took 6.5 minutes at typ, does not give the same trims yet.
