# Whole run: the fast loop's failed operating points

The whole `.ci/run` of commit 9caf464 did not finish within CI's 120 minutes. In a local whole run of the same commit on 8 cores the spec check took 8815 s and ended in an error, because the loop bench at fast passed its own 120-minute time-out.

## Cause

- Since the flop's y precharge and qb keeper, the first three operating-point attempts of the fast loop deck fail (gmin steps off, with node shunts of 1e12 and 1e13 ohm and without a shunt). Only the fourth, with gmin steps, converges.
- `run_ngspice` read an attempt's log after ngspice had ended. A failed attempt therefore ran its whole transient operating point and then the 125-cycle transient, about 73 minutes under the load of that run, before the next attempt started.
- The ESED mismatch samples now run the whole core, 60 of them in the two configurations. They all start before the loop runs, and with both configurations on every core, 16 runs shared 8 cores for the first half hour. The loop runs started 26 minutes in.

## Fix

- ngspice runs through a pipe, and an attempt whose output shows a failed operating point is stopped there. ngspice writes those messages on stderr before its analysis, 7 s into the fast loop deck. Three failed attempts and a 5 ns analysis of that deck then took 58 s. `tests/test_run_ngspice.py` checks the attempts with a stand-in ngspice.
- The ESED mismatch deck runs on KLU and saves only the nets it probes. Sample 1 at typ then took 147 s of CPU against 171 s, with the same figures.
- The front end's configuration runs on a quarter of the cores (two of eight) beside the main one.

## Whole run after the fix

The whole `.ci/run` of commit 21c4a2b, in a clean clone with an empty HOME on 8 cores, took 77 minutes. reatick ended SIGNOFF OPEN, failing only the listed rows model_agreement and flow_setup_slow (-0.642 ns). The spec check took 3574 s and the faults check 955 s, with all three faults caught. esed_front ended SIGNOFF PASS, with its spec check at 2190 s. The fast loop's fourth attempt started 8 minutes after the bench, once its gated tuning had finished, and the loop runs started 15 minutes in. They took 39.9, 33.6 and 44.6 minutes (typ, slow, fast), and the ESED samples 2.9 minutes on average in the main configuration and 2.4 in the front end's.

KLU is not neutral in these samples: against the sparse solver's runs on the same circuits it moved single samples by up to 0.13 ps (schematic, typ sample 8, 0.68 to 0.55 ps), and most by 0.02 ps or less. With KLU, halving the 5 ps step moved sample 1 from 0.48 to 0.44 ps at typ and from 0.51 to 0.57 ps at slow, and typ sample 8 from 0.55 to 0.59 ps (hand decks of that run's samples, schematic). The sparse solver's halved run of typ sample 8 went through a transient operating point and is not a figure.
