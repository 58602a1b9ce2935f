# Logic: undefined outputs and hidden latches in synthesis

BAND and NSEL were first registers loaded at reset and never written afterwards. Yosys treats such a flop as holding an undefined value before reset and replaced both outputs by `x` constants, which passed `check`. They are now plain constants from the parameters, and `scripts/synth_check.tcl` fails on any undefined constant in the mapped netlist.

An `always_comb` that misses an assignment did not give a latch cell. `read_slang` turns it into a mux that feeds itself, so a search for latch cells finds nothing. The script runs `check -assert` on the generic netlist, which reports the loop, before mapping. After mapping the loop is hidden inside library cells.
