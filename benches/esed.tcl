#!/usr/bin/env tclsh
# ESED front end and DCDL fed from the IP's own bias and starve DAC: the
# untrimmed path mismatch of one mismatch sample. The codes, trims, balance
# and windows are benches/esed_design.tcl.

set started [clock milliseconds]
source [file join [pwd] benches lib core.tcl]
set core_op_options ""
source [file join [pwd] benches lib codes.tcl]
source [file join [pwd] benches lib esed_bench.tcl]

# RUN

lassign [mismatch] offset_rise offset_fall mismatch_ps
puts "offset_rise_ps = [format %.3f $offset_rise]"
puts "offset_fall_ps = [format %.3f $offset_fall]"
puts "mismatch_ps = [format %.3f $mismatch_ps]"

puts "wall_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
