#!/usr/bin/env tclsh
# Closed-loop run of reatick on transistors, with the loop logic in d_cosim.

set root [pwd]
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set started [clock milliseconds]

set nsel 11
set fref 50e6
set tref [expr {1.0 / $fref}]
set target [expr {($nsel + 1) * $fref}]
set cycles 90

# DECK PIECES

proc bits {value width} {
    set out {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend out [expr {($value >> $bit) & 1}]
    }
    return $out
}

proc nodes {name width} {
    set out {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend out $name$bit
    }
    return $out
}

proc core_line {} {
    return "xcore ref [nodes band 5] [nodes fine 10] [nodes dist 5] [nodes trim 7] en_dist gate align lor [nodes nsel 4] clko dec miss vdda 0 reatick_core"
}

# Static code inputs through 1 kOhm, as a register output would drive them
proc code_sources {name width value} {
    global vdd
    set lines {}
    foreach node [nodes $name $width] level [bits $value $width] {
        lappend lines "v$node ${node}_d 0 [expr {$level * $vdd}]" "r$node ${node}_d $node 1k"
    }
    return [join $lines "\n"]
}

proc preamble {title} {
    global header netlist root vdd
    return [join [list \
        $title \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$root/spice/dco.spice\"" \
        ".include \"$root/spice/esed.spice\"" \
        ".include \"$root/spice/reatick.spice\"" \
        "vdd vdda 0 pwl(0 0 2n $vdd)" \
        "xload clko 0 cap_cmim w=14u l=14u m=1" \
        ] "\n"]
}

proc reference_source {delay} {
    global vdd tref
    set half [expr {$tref / 2 - 100e-12}]
    return "vref ref_s 0 pulse(0 $vdd $delay 100p 100p $half $tref)\nrref ref_s ref 200"
}

proc run_ngspice {name deck} {
    global dir
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    if {[catch {exec ngspice -b $path >& [file join $dir $name.log]} message]} {
        error "ngspice failed on $name: see [file join $dir $name.log]"
    }
    set handle [open [file join $dir $name.log]]
    set log [read $handle]
    close $handle
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small} $line]} {
            error "ngspice reported an error in $name: $line"
        }
    }
    return $log
}

proc value {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> number] || ![string is double -strict $number]} {
        error "no value of $name in the ngspice log"
    }
    return $number
}

# FREE-RUNNING FREQUENCY, INJECTION GATED

proc frequency {band fine} {
    global vdd
    set deck [join [list \
        [preamble "reatick free-running frequency, band $band fine $fine"] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] [code_sources dist 5 12] \
        [code_sources trim 7 64] [code_sources nsel 4 11] \
        "ven_dist en_dist 0 0" "vgate gate 0 $vdd" "valign align 0 0" "vlor lor 0 0" \
        "vref ref 0 0" \
        [core_line] \
        ".option method=trap" \
        ".control" \
        "set num_threads=1" \
        "tran 20p 60n uic" \
        "meas tran tstart when v(clko)=[expr {$vdd / 2}] rise=20" \
        "meas tran tstop when v(clko)=[expr {$vdd / 2}] rise=30" \
        "let freq = 10 / (tstop - tstart)" \
        "print freq" \
        ".endc" \
        ".end"] "\n"]
    return [value [run_ngspice free_${band}_$fine $deck] freq]
}

# Band search with FINE at a quarter of its span, then FINE by interpolation
proc tune {target} {
    set low 0
    set high 31
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[frequency $middle 256] <= $target} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    set band $low
    for {set tries 0} {$tries < 2} {incr tries} {
        set bottom [frequency $band 0]
        set top [frequency $band 1023]
        set fine [expr {round(1023.0 * ($target - $bottom) / ($top - $bottom))}]
        if {$fine < 256 && $band > 0} {
            incr band -1
        } elseif {$fine > 767 && $band < 31} {
            incr band
        } else {
            break
        }
    }
    set fine [expr {max(0, min(1023, $fine))}]
    return [list $band $fine $bottom $top]
}

# DCDL TRIM FROM GATED WINDOWS

# E1D minus E2 in gated windows of each EN_DIST setting, at one trim
proc detector_offsets {band fine trim} {
    global vdd tref
    set switch [expr {3.5 * $tref}]
    set deck [join [list \
        [preamble "reatick detector offsets, trim $trim"] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] [code_sources dist 5 12] \
        [code_sources trim 7 $trim] [code_sources nsel 4 11] \
        "ven_dist en_dist 0 pwl(0 0 $switch 0 [expr {$switch + 100e-12}] $vdd)" \
        "vgate gate 0 $vdd" "valign align 0 0" "vlor lor 0 0" \
        [reference_source 5n] \
        [core_line] \
        ".option method=trap" \
        ".control" \
        "set num_threads=1" \
        "tran 20p [expr {7 * $tref}] uic" \
        "meas tran e1_freq when v(xcore.e1)=[expr {$vdd / 2}] rise=2" \
        "meas tran e1d_freq when v(xcore.e1d)=[expr {$vdd / 2}] rise=2" \
        "meas tran e2_freq when v(xcore.e2)=[expr {$vdd / 2}] rise=2" \
        "meas tran e1_dist when v(xcore.e1)=[expr {$vdd / 2}] rise=1 from=[expr {$switch + 2 * $tref}]" \
        "meas tran e1d_dist when v(xcore.e1d)=[expr {$vdd / 2}] rise=1 from=[expr {$switch + 2 * $tref}]" \
        "meas tran e2_dist when v(xcore.e2)=[expr {$vdd / 2}] rise=1 from=[expr {$switch + 2 * $tref}]" \
        "let offset_freq = e1d_freq - e2_freq" \
        "let offset_dist = e1d_dist - e2_dist" \
        "let span_freq = e2_freq - e1_freq" \
        "print offset_freq offset_dist span_freq" \
        ".endc" \
        ".end"] "\n"]
    set log [run_ngspice detector_$trim $deck]
    return [list [value $log offset_freq] [value $log offset_dist]]
}

proc trim_for {low high} {
    set trim [expr {round(127.0 * $low / ($low - $high))}]
    return [expr {max(0, min(127, $trim))}]
}

# CLOSED LOOP

proc closed_loop {band fine trim_freq trim_dist} {
    global vdd tref cycles root dir nsel
    set vvp [file join $dir loop.vvp]
    exec iverilog -g2012 -o $vvp \
        -P reatick_loop_cosim.BAND0=$band -P reatick_loop_cosim.FINE0=$fine \
        -P reatick_loop_cosim.TRIM_FREQ0=$trim_freq -P reatick_loop_cosim.TRIM_DIST0=$trim_dist \
        -P reatick_loop_cosim.NSEL0=$nsel -P reatick_loop_cosim.CALIBRATE=0 \
        [file join $root rtl cosim reatick_loop_cosim.sv] [file join $root rtl reatick_loop.sv]

    set codes [concat [nodes nsel 4] [nodes band 5] [nodes trim 7] [nodes dist 5] [nodes fine 10]]
    set flags [list state3 state2 state1 state0 lock align gate en_dist]
    set digital_codes {}
    foreach node $codes { lappend digital_codes ${node}_d }
    set digital_flags {}
    foreach node $flags { lappend digital_flags ${node}_d }
    set fine_sum {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend fine_sum "(v(fine$bit) > [expr {$vdd / 2}]) * [expr {1 << $bit}]"
    }
    set stop [expr {$cycles * $tref}]
    set deck [join [list \
        [preamble "reatick closed loop"] \
        [reference_source 7.3n] \
        "vrst rst 0 pwl(0 0 3n 0 3.1n $vdd)" \
        "vlor lor 0 0" \
        [core_line] \
        ".model to_logic adc_bridge(in_low=[expr {0.4 * $vdd}] in_high=[expr {0.6 * $vdd}] rise_delay=10p fall_delay=10p)" \
        ".model from_logic dac_bridge(out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2}] t_rise=50p t_fall=50p)" \
        ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]" \
        "ain \[ref rst dec miss\] \[ref_d rst_d dec_d miss_d\] to_logic" \
        "alogic \[miss_d dec_d rst_d ref_d\] \[$digital_codes\] \[$digital_flags\] logic" \
        "acodes \[$digital_codes\] \[$codes\] from_logic" \
        "aflags \[$digital_flags\] \[$flags\] from_logic" \
        ".option method=trap" \
        ".control" \
        "set num_threads=1" \
        "tran [expr {$tref / 12 / 50}] $stop uic" \
        "let fine = [join $fine_sum { + }]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata [file join $dir loop.txt] v(ref) v(clko) v(lock) v(dec) v(en_dist) v(gate) i(vdd) fine" \
        ".endc" \
        ".end"] "\n"]
    run_ngspice loop $deck
    return [file join $dir loop.txt]
}

# RUN

lassign [tune $target] band fine bottom top
puts "band = $band"
puts "fine_preset = $fine"
puts "free_band_low_mhz = [format %.2f [expr {$bottom / 1e6}]]"
puts "free_band_high_mhz = [format %.2f [expr {$top / 1e6}]]"

lassign [detector_offsets $band $fine 0] freq_low dist_low
lassign [detector_offsets $band $fine 127] freq_high dist_high
set trim_freq [trim_for $freq_low $freq_high]
set trim_dist [trim_for $dist_low $dist_high]
puts "trim_freq_preset = $trim_freq"
puts "trim_dist_preset = $trim_dist"
puts "detector_span_ps = [format %.2f [expr {($freq_high - $freq_low) * 1e12}]]"

set data [closed_loop $band $fine $trim_freq $trim_dist]
exec python3 [file join $root measure plot_lock.py] $data [file join $dir lock.png] --n [expr {$nsel + 1}]

# A run that did not lock still reports its lock figure. The figures it
# could not measure are then missing, and their rows fail on that.
if {[catch {exec python3 [file join $root measure loop_figures.py] $data --n [expr {$nsel + 1}] --vdd $vdd --frames 20} figures]} {
    regsub {child process exited abnormally$} $figures {} figures
    if {![regexp -line {^lock = } $figures]} {
        error "loop figures failed: $figures"
    }
}
puts [string trim $figures]
puts "wall_min = [format %.2f [expr {([clock milliseconds] - $started) / 60000.0}]]"
