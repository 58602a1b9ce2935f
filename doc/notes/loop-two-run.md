# Loop bench in two runs

The whole loop on transistors took 52 to 64 minutes a corner, so the loop bench now follows the specification's two-run fallback. A settling run carries the loop through lock, a step of N from 11 to 12 and relock, with the ring and divider as behavioural stand-ins fitted at the corner being run. A short run with every block on transistors then starts in lock at the codes the settling run ended on. Every figure is printed with the run that made it (a line `run NAME RUN` follows it).

## Fit

All fit runs are gated runs of the whole core (`reatick_core` with GATE high), at the loop's own time step of 1/50 of a 600 MHz period. The ring frequency moves by several tenths of a percent between 40 ps and 80 ps steps, so a preset found at another step would not hold in the loop runs.

- **Codes.** Operating points of the bias and DAC alone give the current of a replica of the ring's NMOS starve device at FINE 256 and 768 of every band (64 operating points in one ngspice run, a few seconds). The ring frequency follows that current as a power law (exponent 0.83 at typ), so one transistor run at the predicted codes, or two, lands within 0.1% of N x 50 MHz. The band is chosen by the sequencer's rule as in `tune_core`.
- **Fit points.** The ring is measured at each preset and 40 codes either side, reusing search runs that fall close enough.
- **Trims.** One gated run at the N = 12 codes runs a binary search of both DCDL trims in alternate windows (`trim_search.sv` in d_cosim, the logic's steps 32 down to 1). The divider runs at N = 6 in this run, so a window comes every six ring periods. The gated decision compares the DCDL with one ring period and does not depend on N.
- **Stand-ins.** Each preset gets a sweep of the stand-in ring's current (three levels, 5% apart), with every other block of the settling run on transistors. A straight line per band then maps the replica current to the stand-in current through the transistor points. A check run of the fitted stand-in at each preset gives `fit_error_pct` against the transistor run there. The larger of that and the line's own error at the fit points is printed.

## Stand-ins

The stand-in ring has five behavioural stages on the ring nodes of the circuit, so the EIL, pulse generator, distortion DAC, XOR and output buffer load them as they load the transistor ring. A stage drives its output towards the rail its input selects with one current, IST, and the mux stage takes REFG through an unstarved pull-down when SEL is high, as `inj_mux` does. IST follows the replica's current on the real VBN line, so FINE reaches the ring through the DAC's own settling and the logic's dither is filtered as in the circuit.

The divider's count runs in d_cosim, and its WIN flop is an XSPICE flop on MX with delays fitted to the transistor divider. The count module gives the next WIN level on MX falling, half a period ahead, because d_cosim sets its outputs a fixed delay after an input event.

## Runs

The settling run starts at N = 11 with FINE 0.25% fast (about 22 codes at typ) and the logic in its preload and realign start. N is written as 12 at REF falling edge 100, with the stored N = 12 FINE 16 codes above its preset, and the run goes on for 70 reference cycles. The lock figure is taken over the last 20 periods before the write and the last 20 of the run, and `settling_cycles` counts REF falling edges from the write to LOCK.

The transistor run starts the logic in tracking at the settled codes and runs 12 reference cycles, of which the last 10 give lock, distortion, spur and power. Two short transistor runs with fixed codes, FINE 8 steps above and below the settled code, realign on the first REF edge and read DEC after the second window. A fast ring must give DEC = 0 and a slow one DEC = 1.

## What went wrong on the way

- **d_cosim output delay.** d_cosim sets its outputs 1 ns after the input event unless `delay` is given. A divider written with its delays in Verilog therefore gave WIN 1 ns late. The divider's delays now sit in the XSPICE flop.
- **One VVP image a process.** A second Icarus d_cosim in the same deck stops with "This VVP simulation has already run and can not be reused". The logic and the divider stand-in share one image (`settling_cosim.sv`), with the logic's parameters set by defparam lines written into the run folder. d_cosim takes at most three vectors, so WIN rides on top of the flags.
- **Time reversal.** With an output delay of 1 ps the Icarus shim reported "time reversal" at every REF falling edge, because the solver stepped back past the event after the codes jumped. An output delay of 0.3 ns keeps the solver's retries after the event.

## Run time

Every figure below is from the schematic at typ, on a machine with all eight cores busy.

| run | simulated | wall |
|---|---|---|
| replica map, 64 operating points | | 0.1 min |
| gated core, each of about 6 | 35 ns | 0.8 min |
| trims | 175 ns | 5 min |
| stand-in sweep or check, each of 4 | 35 to 50 ns | 0.7 min |
| settling run | 3.4 us | about 70 min |
| transistor run | 12.6 reference cycles | 6.5 min |
| sign runs, each of 2 | 2.8 reference cycles | 1.5 min |

A time point costs 24 ms in the settling run against 30 ms on the whole core, because the blocks that stay on transistors (DAC, EIL, DCDL, distortion DAC, ESED) hold about 420 of the core's 560 devices. The settling run needs about 80 time points a ring period and about 2000 ring periods, so it alone is several times the 15 minutes a corner that the bench is allowed.
