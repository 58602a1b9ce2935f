if {[info procs core_line] eq ""} {
    source [file join [file dirname [info script]] lib core.tcl]
}

namespace eval tuning {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable dir $::env(SIGNOFF_DIR)
    variable vdd $::env(SIGNOFF_VDD)
    variable fine_codes {0 128 255 256 384 511 512 640 767 768 896 1023}
    variable anchors {{0 0} {6 512} {12 512} {18 512} {24 512} {31 1023}}
    variable frequencies {}
}

# PROBE CURRENT OVER EVERY CODE

# The DAC and bias alone at DC, with a copy of the ring's PMOS starve device as
# the probe. The ring frequency follows this current, and a DC table resolves a
# fine step (about 1e-4) that a transient of the whole core would not.
proc tuning::currents {} {
    variable dir
    variable vdd
    variable fine_codes
    # Solver notes on stderr can split a printed line in the log, so the
    # values go to a file of their own.
    set values [file join $dir dco_currents.values]
    file delete $values
    set lines [list "reatick DCO probe current" \
        ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\"" \
        "vdd vdda 0 $vdd" \
        [::code_sources band 5 0] [::code_sources fine 10 0] \
        "xbias iref ifix vdda 0 bias" \
        "* the dcdl's fixed-section diode on IFIX" \
        "xifix ifix ifix 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1" \
        "xdac [::nodes band 5] [::nodes fine 10] iref vbp vbn vbpd vbnd vdda 0 dac_starve" \
        "xprobe drain vbp vdda vdda sg13_lv_pmos w=32u l=0.5u ng=8 m=1" \
        "vprobe drain 0 [expr {$vdd - 0.3}]" \
        ".control" "set num_threads=1" "set numdgt=12"]
    for {set band 0} {$band < 32} {incr band} {
        foreach code $fine_codes {
            foreach node [::nodes band 5] level [::bits $band 5] {
                lappend lines "alter v$node dc=[expr {$level * $vdd}]"
            }
            foreach node [::nodes fine 10] level [::bits $code 10] {
                lappend lines "alter v$node dc=[expr {$level * $vdd}]"
            }
            lappend lines "op" "let current_${band}_$code = i(vprobe)" \
                "print current_${band}_$code >> $values" "destroy all"
        }
    }
    lappend lines ".endc" ".end"
    ::run_ngspice dco_currents [join $lines "\n"]
    if {[catch {open $values} handle]} {
        error "ngspice wrote no probe currents: $handle"
    }
    set log [read $handle]
    close $handle

    set handle [open [file join $dir dco_currents.txt] w]
    puts $handle "band fine current"
    set table [dict create]
    for {set band 0} {$band < 32} {incr band} {
        foreach code $fine_codes {
            set current [::value $log current_${band}_$code]
            puts $handle "$band $code $current"
            dict set table $band,$code $current
        }
    }
    close $handle
    return $table
}

# CORE FREQUENCY, INJECTION GATED

# Ten periods from the tenth rising edge, at 50 steps a period. The first
# cycles run up to 0.3% slow while the DAC lines settle to the ring's
# switching. The guess must not be above the true frequency, or the window
# ends before the last edge.
#
# Source stepping alone finds the operating point in about a second, where
# the default gmin steps take about ten. run_ngspice falls back to gmin steps
# if it fails.
proc tuning::core_frequency {band fine guess} {
    variable vdd
    variable dir
    set period [expr {1.0 / $guess}]
    set values [file join $dir core_${band}_$fine.values]
    file delete $values
    set deck [join [list \
        [::preamble "reatick core tuning, band $band fine $fine"] \
        [::code_sources band 5 $band] [::code_sources fine 10 $fine] [::code_sources dist 5 12] \
        [::code_sources trim 7 64] [::code_sources nsel 4 11] \
        "ven_dist en_dist 0 0" "vgate gate 0 $vdd" "valign align 0 0" "vlor lor 0 0" "vref ref 0 0" \
        [::core_line] \
        [::ring_start] \
        ".option method=trap gminsteps=0" \
        ".control" \
        "set num_threads=1" \
        "tran [expr {$period / 50}] [expr {21.5 * $period}]" \
        "meas tran edge_first when v(xcore.clk_out)=[expr {$vdd / 2}] rise=10" \
        "meas tran edge_last when v(xcore.clk_out)=[expr {$vdd / 2}] rise=20" \
        "let freq = 10 / (edge_last - edge_first)" \
        "set numdgt=12" \
        "print freq >> $values" \
        ".endc" \
        ".end"] "\n"]
    ::run_ngspice core_${band}_$fine $deck
    if {[catch {open $values} handle]} {
        error "ngspice wrote no frequency for band $band fine $fine: $handle"
    }
    set log [read $handle]
    close $handle
    return [::value $log freq]
}

# ANCHORS ACROSS THE RANGE

# The first guess sits below the slowest corner's 149 MHz. Each later guess
# scales the last frequency with the square root of the current ratio, below
# the ring's own slope over the whole range.
proc tuning::anchors {currents} {
    variable dir
    variable anchors
    variable frequencies
    set guess 130e6
    set previous {}
    foreach anchor $anchors {
        lassign $anchor band fine
        set current [dict get $currents $band,$fine]
        if {$previous ne ""} {
            lassign $previous last_current last_freq
            set guess [expr {0.9 * $last_freq * sqrt($current / $last_current)}]
        }
        set freq [core_frequency $band $fine $guess]
        lappend frequencies [list $band $fine $freq]
        set previous [list $current $freq]
    }
    set handle [open [file join $dir dco_frequencies.txt] w]
    puts $handle "band fine freq_hz"
    foreach point $frequencies {
        puts $handle [join $point " "]
    }
    close $handle
}

proc tuning::figures {} {
    variable root
    variable dir
    set script [file join $root measure dco_tuning.py]
    if {[catch {exec python3 $script [file join $dir dco_currents.txt] [file join $dir dco_frequencies.txt]} out]} {
        error "dco_tuning.py failed: $out"
    }
    return $out
}

# CHOSEN CODES ON THE CORE

proc tuning::check_codes {figures} {
    set worst 0.0
    foreach n {6 12} {
        regexp -line "^band_n$n = (\\d+)" $figures -> band
        regexp -line "^fine_n$n = (\\d+)" $figures -> fine
        set target [expr {$n * 50e6}]
        set freq [core_frequency $band $fine [expr {0.95 * $target}]]
        set error [expr {100.0 * ($freq / $target - 1)}]
        puts "core_n${n}_mhz = [format %.4f [expr {$freq / 1e6}]]"
        puts "core_n${n}_error_pct = [format %.3f $error]"
        set worst [expr {max($worst, abs($error))}]
    }
    puts "core_error_max_pct = [format %.3f $worst]"
}

set tuning::started [clock milliseconds]
set tuning::table [tuning::currents]
tuning::anchors $tuning::table
set tuning::out [tuning::figures]
puts $tuning::out
tuning::check_codes $tuning::out
puts "tuning_wall_s = [format %.1f [expr {([clock milliseconds] - $tuning::started) / 1000.0}]]"
