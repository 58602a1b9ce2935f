#!/usr/bin/env tclsh
# reatick DCO bench: tuning of the whole loaded core, then injection cases

set started [clock milliseconds]
source [file join [pwd] benches lib core.tcl]

source [file join $root benches dco_tuning.tcl]

# A failure of the injection cases leaves their figures unprinted, and the
# tuning figures above still print. The bench still exits non-zero.
set injection_failed [catch {source [file join $root benches dco_injection.tcl]} message]
if {$injection_failed} {
    puts "# injection cases failed, no capture, half-period or DIST figures: [lindex [split $message \n] 0]"
    puts stderr "dco injection cases failed: $message"
}

puts "wall_min = [format %.2f [expr {([clock milliseconds] - $started) / 60000.0}]]"
exit $injection_failed
