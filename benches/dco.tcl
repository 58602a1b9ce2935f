#!/usr/bin/env tclsh
# reatick DCO bench: tuning of the whole loaded core, then injection cases

set started [clock milliseconds]
source [file join [pwd] benches lib core.tcl]

source [file join $root benches dco_tuning.tcl]
source [file join $root benches dco_injection.tcl]

puts "wall_min = [format %.2f [expr {([clock milliseconds] - $started) / 60000.0}]]"
