# DCO bench: wall time

The DCO bench must finish in 5 minutes a corner on one core. It took 14.8, 12.9 and 13.9 minutes (typ, slow, fast, commit 45fc6b1, on a machine shared with other simulations), and this note says where the time goes and what was tried.

| part | runs | wall time (typ, slow, fast) |
|---|---|---|
| tuning: DC table of the DAC and bias (384 operating points), whole-core frequency at six anchors and at the codes for N = 6 and 12 (8 transients of 21.5 periods) | | 419, 389, 363 s |
| injection cases, N = 12 (20 reference periods) and N = 6 (24) | | 471, 385, 472 s |

A time point of the whole core (about 550 devices) costs 15 to 25 ms. The injection cases therefore cost about 0.8 s for every nanosecond of simulated time at N = 12, and about 0.6 s at N = 6.

## What was tried

- Every operating point of the DC table falls back to gmin stepping, and the table is slowest at typ and fast (80 to 115 s for the first-cut DAC). Skipping the first Newton attempt (`.option noopiter`) left the time unchanged (39 s against about 40 s at typ), because gmin stepping does the work. A DC sweep of one index source driving the code bits through behavioural sources also stepped gmin at every point and took longer (97 s at typ).
- The frequency count now starts at the tenth rising edge, after the DAC lines settle, which doubles each anchor transient against the first cut. An earlier count reads 0.3 to 0.5% low, which the injection cases cannot afford.
- Four anchors instead of six change the predicted frequencies by up to 0.4% and the fine spare by up to 3 points (fast), so we kept six.

## What would bring it to 5 minutes

The injection cases alone need about 9 minutes at 50 steps a ring period. Reaching 5 minutes a corner needs one of these, and each is a change of what the bench covers:

- injection cases at N = 12 only, with N = 6 as a recorded run outside CI;
- a reduced core for the injection cases, with the ESED replaced by the input stages that load CLK_OUT and WIN;
- the eight-phase stop cases (DCO_STOP_PHASES=8), which take about four times the default list, kept outside CI.
