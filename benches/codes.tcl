#!/usr/bin/env tclsh
# Codes by the sequencer's rule on the whole core, for the table the ESED bench reads

source [file join [pwd] benches lib core.tcl]
set core_op_options ""

foreach n {6 12} {
    lassign [tune_core $n] band fine rate
    puts "n${n}_band = $band"
    puts "n${n}_fine = $fine"
    puts "n${n}_mhz = [format %.3f [expr {$rate / 1e6}]]"
}
