# DCO bench: wall time

The DCO bench should finish in 5 minutes a corner on one core, and must stay under 15. It runs eleven ngspice decks one after another: the DC table of the DAC and bias, six anchor transients and two check transients of the whole core, and one injection deck for each N. Almost all of the time goes into device evaluation of the whole core (about 590 PSP devices, 2154 equations), at 4 to 5 ms a Newton iteration and about six iterations a time point on this machine.

| part | work in one deck | time a deck |
|---|---|---|
| DC table | 384 operating points of the DAC and bias, most with gmin steps | 28 to 42 s |
| anchor or check transient | 21.5 periods at 50 steps a period: about 1290 time points, 7400 iterations | 27 to 45 s |
| operating point of one whole-core deck | gmin steps: 3100 iterations, about 12 s; source stepping: 210 iterations, under 1 s | |
| injection, N = 12 | 20 reference periods, 12800 time points | 200 to 260 s |
| injection, N = 6 | 24 reference periods, 8900 time points | 160 to 220 s |

The ranges come from scratch runs on a machine shared with up to eight other ngspice processes, so a deck's time moves by a third from run to run.

## What we changed

The anchor and check transients now find their operating point by source stepping alone, and `run_ngspice` falls back to gmin steps if that fails. This saves about 10 s a deck. At fast the eight decks all converged this way, the anchors moved by 0.08% or less against the previous run, and the chosen codes for N = 6 and 12 ran 0.097% and 0.048% from their targets.

## What was tried and not kept

| change | saving | cost |
|---|---|---|
| source stepping in the DC table | 42 s to 28 s (typ) | currents moved by up to 1.1e-5, and the 255/256 step by up to 6% of itself, because the operating points converge less tightly |
| 1 TOhm shunt on every node of the DC table | within run-to-run scatter | currents moved by up to 4.6e-6 |
| injection at 25 steps a ring period (N = 12, typ) | 12835 to 7699 time points, but still six iterations a point, and 244 s | the ring's phase moved: capture offsets by up to 140 ps, DIST after E2 45.7 ps against 1.6 ps |
| KLU in an anchor | transient 32.6 s to 29.3 s | the operating point landed elsewhere and the frequency moved by 0.05% |
| five counted periods instead of ten | about 30% of each anchor | the count wobbles by 0.025% over the divider's twelve-period pattern, and five periods read 0.025% off ten |
| fewer ALIGN periods at the start | one reference period a deck | the divider can need 16 ring periods to open its first window under ALIGN, which the present count just covers |

## Where it stands

DCO bench on the schematic (`signoff sim`), typ and fast side by side on commit 28e7b6b, slow alone on 6d7b9bf, each next to four to six other ngspice processes:

| corner | tuning | injection | whole bench | last whole CI run |
|---|---|---|---|---|
| typ | 314 s | 498 s | 13.5 min | 27.6 min |
| fast | 339 s | 522 s | 14.4 min | 17.8 min |
| slow | 300 s | 411 s | 11.8 min | 26.1 min |

Most of the gap to the last whole CI run is load, because that run had every bench going at once. Source stepping accounts for about 80 s a corner.

The injection decks alone take about 8 minutes a corner here, so the bench cannot reach 5 or even 10 minutes without a change of what it covers. The choices are the same as before:

- injection cases at N = 12 only, with N = 6 as a recorded run outside CI;
- a reduced core for the injection cases, with the ESED replaced by the input stages that load CLK_OUT and WIN (136 of the 590 devices), which needs its own core netlist.
