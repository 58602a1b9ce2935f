set root [file normalize [file join [file dirname [info script]] ..]]
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set dont_use_args {}
foreach cell $dont_use { lappend dont_use_args -dont_use $cell }

# READ
yosys read_liberty -lib $liberty
yosys read_slang [file join $root rtl reatick_loop.sv] --top reatick_loop
yosys hierarchy -check -top reatick_loop

# SYNTHESIS
yosys synth -top reatick_loop -flatten
yosys select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*

# read_slang turns an incomplete always_comb into a mux feeding itself rather
# than a latch, so the loop check is the one that finds it.
yosys check -assert

# MAPPING
yosys dfflibmap -liberty $liberty {*}$dont_use_args
yosys abc -liberty $liberty {*}$dont_use_args
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys select -assert-none t:\$*
yosys check -assert

# A flop that only holds its reset value is optimised to an undefined constant.
set netlist_file [file tempfile netlist_path]
close $netlist_file
yosys write_verilog -noattr $netlist_path
set netlist_file [open $netlist_path]
set netlist [read $netlist_file]
close $netlist_file
file delete $netlist_path
if {[regexp {'[bh][0-9a-f]*x} $netlist]} {
  error "undefined constant in the mapped netlist"
}

# REPORT
set stat_file [file tempfile stat_path]
close $stat_file
yosys tee -q -o $stat_path stat -liberty $liberty
set stat_file [open $stat_path]
set report [read $stat_file]
close $stat_file
file delete $stat_path
if {![regexp {\n\s*(\d+)\s+\S+\s+cells\n} $report -> cells]
    || ![regexp {Chip area for module '\\reatick_loop':\s+([0-9.]+)} $report -> area]} {
  error "no cell count in the statistics"
}
puts "cells = $cells"
puts "area_um2 = $area"
