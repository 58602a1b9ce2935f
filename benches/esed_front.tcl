#!/usr/bin/env tclsh
# ESED path mismatch on the drawn front end: the ESED bench's deck with the
# XOR, both flops and the sense amplifier extracted. The other blocks are the
# bench's fixture and stay schematic.

set started [clock milliseconds]
source [file join [pwd] benches lib core.tcl]
set fixture_cells {ring_stage inj_mux dac_starve dac_dist bias tspc_div eil pulse_gen dcdl outbuf}
source [file join [pwd] benches lib codes.tcl]
source [file join [pwd] benches lib esed_bench.tcl]

# RUN
print_mismatch
puts "wall_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
