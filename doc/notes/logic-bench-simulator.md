# Logic: bench simulator and run time

The logic bench is meant to take about one minute on one core. It runs in Icarus and takes longer.

## Verilator

We first built the bench in Verilator, which ran the smoke bench 30 times faster than Icarus. With 96 cases it generated 58 MB of C++ and took 6 min 39 s to build. Verilator writes the timing code of every instance separately, about 0.8 MB each, even when all the cases share one parameter set and read their settings from variables. Two cases alone took 44 s to build. The build alone is over the budget, so the bench stays in Icarus, where the reset test must run anyway.

## Icarus

The logic costs about 120 us of CPU a REF cycle in Icarus (8000 cycles of the logic alone, no plant), and the plant brings a case to about 250 us a cycle. The full start-up takes about 53,000 cycles. The bench therefore runs one full start-up, which goes on through every ordered step of N, the drift and the stale entries, and runs the other cases from preloaded codes (START 1 or 2):

- the 16 phases with frequency errors of 0 and +-0.01 % start from preloaded codes and a realignment, the start-up's last step, not from reset through the whole sequence,
- the locked runs and the loss-of-reference cases start in lock,
- the cases of the capture range and of the failing calibration start from a preload.

Every loss-of-reference case ends with the 1056-cycle counting check, and the locked runs need 7 x 11,000 cycles, so these two groups take most of the time. The bench prints its wall time, which was 72 to 115 s on one core shared with other simulations (the last 115 s under `signoff sim`).
