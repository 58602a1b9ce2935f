#!/usr/bin/env tclsh
# ESED path mismatch of one mismatch sample, driven by the whole core. The
# codes, trims, balance and window delays are benches/esed_design.tcl.

set started [clock milliseconds]
source [file join [pwd] benches lib core.tcl]
source [file join [pwd] benches lib codes.tcl]
source [file join [pwd] benches lib esed_bench.tcl]

# RUN
print_mismatch
puts "wall_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
