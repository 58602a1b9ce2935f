# Loop bench in two runs

The whole loop on transistors took 52 to 64 minutes a corner, so the loop bench now follows the specification's two-run fallback. A settling run carries the loop through lock, a step of N from 11 to 12 and relock, with the ring, divider and DAC as behavioural stand-ins fitted at the corner being run. Short runs with every block on transistors then start at the codes the settling run ended on. Every figure is printed with the run that made it (a line `run NAME RUN` follows it).

## Fit

All fit runs are gated runs of the whole core (`reatick_core` with GATE high) at the loop's own time step, 1/50 of a 600 MHz period. The ring frequency moves by several tenths of a percent between 40 ps and 80 ps steps, so a preset found at another step would not hold in the loop runs.

- **Codes.** Operating points of the bias and DAC alone give the current of a replica of the ring's NMOS starve device, with VBP, VBN, VBPD and VBND, at FINE 256 and 768 of every band (64 operating points in one ngspice run). The ring frequency follows that current as a power law (exponent 0.83 at typ), so one transistor run at the predicted codes, seldom two, lands within 0.1% of N x 50 MHz. The band follows the sequencer's rule, as in `tune_core`. Where the whole core's operating point fails at a code, the next code up or down is taken.
- **Fit points.** The ring is measured at each preset and 40 codes above it, where the settling run starts and stores its codes, and a search run close enough stands in for the second point. The ring follows the replica current as a power law close to one, so a line through two points holds over the codes the settling run visits. The operating points are repeated at every measured code, so the map is exact there.
- **DAC lag.** A transient of the bias and DAC alone with a FINE step of 40 codes at the N = 12 preset gives the time the replica current takes to cover 63% of the step (`dac_lag_ns`, 13.7 ns at typ).
- **Trims.** One gated run at the N = 12 codes runs a binary search of both DCDL trims in alternate windows (`trim_search.sv` in d_cosim, the logic's steps 32 down to 1). The divider runs at N = 6 in this run, so a window comes every six ring periods. A gated decision compares the DCDL with one ring period, whatever N is.
- **Stand-ins.** Each preset gets a sweep of the stand-in ring's current (three levels 5% apart) with the DAC stand-in and every other block of the settling run on transistors. A straight line for each band then maps the replica current to the stand-in's current through the transistor points. A check run of the fitted stand-in at each preset is compared with the transistor run there, and `fit_error_pct` is the larger of that error and the line's own error at the fit points.

## Stand-ins

The stand-in ring has five behavioural stages on the ring nodes of the circuit, so the EIL, pulse generator, distortion DAC, XOR and output buffer load them as they load the transistor ring. A stage drives its output towards the rail its input selects with one current, IST. The mux stage takes REFG through an unstarved pull-down while SEL is high, as `inj_mux` does. IST follows the replica current of the DAC stand-in, so a FINE step reaches the ring through the fitted lag, and the logic's dither is filtered by it.

The DAC stand-in gives the replica current and the four bias lines at the code on its inputs, straight between the mapped FINE codes of the band, each through one first-order lag of the fitted time constant. The replica current drives the stand-in ring as before, and VBP, VBN, VBPD and VBND bias the EIL and the DCDL. A 14-finger diode keeps the bias's IREF loaded as the DAC's input mirror does. The DAC's own settling under the ring's switching is not in the lag, because it comes from the DAC alone.

The divider's count and next WIN level run in d_cosim, half a period ahead of an XSPICE WIN flop on MX rising whose delays are fitted to the transistor divider. The lead is needed because d_cosim sets its outputs a fixed delay after an input event. Under ALIGN the stand-in releases WIN on the first MX rising edge after REFG has risen, because REFG can be back low by that edge once the EIL closes its window. MX reaches the flop through an adc_bridge, which detects an edge at the next time point, so the stand-in's WIN delays scatter by up to one time step (33 ps).

## Runs

The settling run starts at N = 11 with FINE 0.25% fast (about 22 codes at typ) and the logic in its preload and realign start. The logic writes N = 12 at the 100th REF falling edge after reset, with the stored N = 12 FINE 16 codes above its preset, and the run goes on for 70 reference cycles. The write is marked by the logic's N_WRITTEN flag. The lock figure is taken over the last 20 periods before the write and the last 20 of the run, and `settling_cycles` counts REF falling edges from the write to LOCK.

Two short transistor runs with fixed codes, FINE 8 steps above and below the settled code, are realigned under ALIGN as the logic does it and read DEC after the next two windows. A fast ring must give DEC = 0 and a slow one DEC = 1. They also give the delay from REF to the injected CLKO edge.

The transistor run starts the logic in tracking with its lock history full (START = 2) at the settled codes. This start does not realign, so REF is placed to meet the ring's first window. A run without REF, with the same operating point, gives the CLKO falling edge that the first window would inject, and REF comes the injection delay before it and a tenth of a ring period late. The run lasts 10.6 reference cycles, and the last 10 give lock, distortion, spur and power.

The plant figures of the step go to `step.json` for `model.step_of_n`. The fine step comes from the transistor fit points, and the band spacing from the replica map through the power law. The capture bounds are the WIN edges around REF in the settled periods after the step, so they bound the real capture range from outside.

## What went wrong on the way

- **d_cosim output delay.** d_cosim sets its outputs 1 ns after the input event unless `delay` is given, so a divider with its delays written in Verilog gave WIN 1 ns late. The divider's delays now sit in the XSPICE flop.
- **One VVP image a process.** A second Icarus d_cosim in the same deck stops with "This VVP simulation has already run and can not be reused". The logic and the divider stand-in share one image (`settling_cosim.sv`), with the logic's parameters set by defparam lines written into the run folder. d_cosim takes at most three vectors, so WIN rides on top of the flags.
- **Time reversal.** With an output delay of 1 ps the Icarus shim reported a time reversal at every REF falling edge, because the solver stepped back past the event after the codes jumped. An output delay of 0.3 ns keeps the solver's retries after the event.
- **WIN driven twice.** The stand-in's WIN flop first drove the digital node that the logic's input bridge makes from WIN. Both drove it, and WIN fell one ring period late after the aligning injection, so every later window opened after its REF edge and missed. That is why the first whole typ run (below) did not lock. The flop now has nodes of its own.
- **LOR driven twice.** The logic's wrapper now gives LOR, which the decks had tied low with a source of their own, and the operating point failed on a singular matrix. The logic now drives the EIL's LOR.
- **Transistor run out of phase.** Started in lock without a realignment, the ring's windows missed REF for nine cycles and LOCK fell. REF is now placed on the first window as above.
- **Sign runs at the gated preset.** At the gated 600 MHz code (typ, band 21, FINE 591) with DIST 12, both FINE 583 and FINE 599 gave DEC = 0, and the transistor run at FINE 591 gave DEC = 0 in every window. In injected operation, with the distortion loop not settled, the balance lies more than 8 codes below the gated preset. The sign runs and the transistor run therefore take FINE and DIST from the end of the settling run.

- **EIL ports.** The EIL gained IFIX and TIMEOUT, and the stand-in core still placed it with the old ports, so the settling deck stopped on "too few nodes". The stand-in core now follows the EIL's ports.
- **DAC map values cut in two.** With the bias lines added, a note that an operating point prints on stderr landed inside a value that stdout had buffered, and the value could not be read from the log. The map now echoes its values into a file of its own.
- **Settling run's operating point.** With the DAC stand-in, source stepping failed at the typ and fast codes of the bench, and the transient operating point that ngspice then starts ran for five minutes at typ and seven at fast without an end. The run's own fallback waits for a failure message and never got one. The settling deck now takes the default gmin steps, which found the operating point at fast at once.

## Status

The whole bench ran once at typ before the last two divider fixes. Its fit gave band 21, FINE 591 for N = 12 (600.00 MHz) and band 19, FINE 562 for N = 11 (549.97 MHz), trims 76 and 88, a fit error of 0.062% and a fine step of 108.6 ppm. Its settling run missed every window after the realignment (the WIN fault above) and fell into the FINE count search, so it gave no lock and no settling figure. After the fixes an 84-cycle start of the settling run at typ (no N write yet) injected in every window after the realignment. FINE walked from 584 to 558, four codes below the gated N = 11 preset, and tracked there between 557 and 559. DIST walked from 12 to its rail at 0 and CAL_FAIL held LOCK low from cycle 56. The stand-in is fitted to the gated frequency alone, so the period after an injected edge is its own and not the transistor ring's, and the distortion loop follows it to the rail. Fitting that period as well (the strength of the stand-in's REFG pull-down against an injected transistor run) is the next step. The transistor run and the sign runs were run on their own at the gated preset (FINE 591, DIST 12): REF met the first window, every period held 12 edges and LOCK stayed high, but every frequency decision was DEC = 0, as above. The whole bench has not been run end to end since, at any corner. At slow the fit found band 27, FINE 369 for N = 12 and band 24, FINE 543 for N = 11 before the run was stopped.

## Runs with the DAC stand-in

The bench with the DAC stand-in ran at typ and fast, one corner on each of two cores. The fit ran in the bench at both corners. The settling deck that each bench wrote was then run by hand, because the bench's own settling run hung in the transient operating point described above, and the transistor runs followed from the same code on the hand run's trace.

| figure | typ | fast |
|---|---|---|
| N = 12 preset (band, FINE) | 21, 591 | 16, 387 |
| N = 11 preset (band, FINE) | 19, 570 | 15, 462 |
| `preset_error_pct` | 0.0264 | 0.0009 |
| `dac_lag_ns` | 13.70 | 11.22 |
| trims (FREQ, DIST) | 76, 88 | 80, 90 |
| `fit_error_pct` | 0.0943 | 0.0662 |
| `divider_fit_error_ps` | 15.66 | 8.82 |
| `fine_step_ppm` | 105.32 | 131.70 |
| `band_spacing_pct` | 4.152 | 4.658 |
| `fine_start` | 593 | 481 |
| whole fit | 9.2 min | about 10 min |

At typ the settling run did not lock. After the realignment every window injected, but every frequency decision was DEC = 0, so FINE walked down two codes every four reference cycles from 593 through the N = 11 preset to 563, and DIST rose from 12 to 23. At 1.4 us the logic left tracking for its FINE search (FINE 512, GATE high) and stayed there to the end, so the run gave no lock figure, no `settling_cycles` and no step figures for the model. This is the one-sided decision seen before in the transistor run at the gated preset, now in the settling run, where the ESED and DCDL are on transistors. It is a fault of the decision path or its trims, not of the stand-ins.

The transistor runs at typ then took the N = 12 preset, because the settling run gave no settled codes. Both sign runs (FINE 599 and 583, DIST 12) gave DEC = 0, so `sign_right` = 0, with an injection delay of 1173 ps. The settling run at fast was still running when this note was written.

## Run time

Figures from the schematic at typ, with seven or eight of the machine's eight cores busy. The bench prints the wall time of every ngspice run (`wall_min_NAME`) and of the whole bench (`wall_min`).

| run | simulated | wall before | wall now |
|---|---|---|---|
| replica map, 64 operating points | | 0.3 min | 0.6 min |
| gated core | 35 ns | 7 runs, 0.8 min each | 4 runs, 0.7 to 0.8 min each |
| DAC lag, DAC alone | 2 us | | 0.1 min |
| trims | 175 ns | 5 min | 3.9 min |
| stand-in sweep or check, each of 4 | 35 to 50 ns | 0.7 min | 0.3 to 0.5 min |
| whole fit | | 11 min | 9.2 min |
| settling run | 3.4 us | about 50 min | 36 min (166 700 points, 13 ms a point) |
| sign runs, each of 2 | 4.7 reference cycles | 1.5 min | 1.5 to 1.6 min |
| first window | 33 ns | 0.5 min | 0.9 min |
| transistor run | 10.6 reference cycles (15.6 before) | 7 min | see below |

The bench is still well over its 15 minutes a corner, and the settling run is most of it. We measured where its time goes on pieces of the run at typ (the first 20 reference cycles, 420 ns, with the logic and the divider stand-in as in the bench):

| settling piece | time points | wall | a time point |
|---|---|---|---|
| DAC on transistors, step 1/50 | 20 200 | 5.7 min | 17 ms |
| DAC stand-in, step 1/50 | 19 600 to 20 500 | 4.5 min | 13 ms |
| DAC stand-in, step 1/25 | 18 100 | 4.4 min | 15 ms |
| 10 cycles, EIL, pulse generator and distortion DAC replaced by constants | 10 700 | 1.0 min | 5.6 ms |
| 10 cycles, ESED and DCDL replaced as well | 10 800 | 0.2 min | 1.1 ms |

- The DAC stand-in saves a quarter of the settling run.
- A coarser step saves almost nothing, because the truncation error already sets the step on the ring's edges (43 points a nanosecond at 1/25 against 47 at 1/50). Over the 20 cycles the 1/25 run gave the same DEC, FINE, DIST and LOCK at every REF falling edge except one MISS sample, so the bench keeps 1/50.
- The pieces without the EIL, pulse generator and distortion DAC do not inject, so their figures give only the cost of a time point. With those three as stand-ins the full settling run would take about 15 minutes, and with the ESED and DCDL as stand-ins too about 3 minutes. Only the second fits the budget.
- The settling run cannot be shortened much. Acquisition from 0.25% off walks FINE by two codes every four reference cycles at typ, and the logic's own bench gives 74 to 91 cycles from an N write to LOCK, against 70 in this run.
