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
set cycles 66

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
        "vdd vdda 0 $vdd" \
        "xload clko 0 cap_cmim w=14u l=14u m=1" \
        ] "\n"]
}

# A kick on the ring nodes starts the ring from its operating point. Source
# stepping alone settles the divider and latch states, which have several.
proc ring_start {} {
    global vdd
    return ".ic v(xcore.mx)=0 v(xcore.xdco.r1)=$vdd v(xcore.tap)=0 v(xcore.xdco.r3)=$vdd"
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
    foreach line [split [string map {"\r" "\n"} $log] "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector} $line]} {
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

# FREE-RUNNING FREQUENCY

# The oscillator alone, with its next stages as kit-sized inverters, as on the DCO bench
proc frequency {band fine} {
    global vdd
    set loads {}
    foreach {node count} {clk_out 4 tap 1 mx 1} {
        for {set k 0} {$k < $count} {incr k} {
            lappend loads "xload_${node}_$k $node l_${node}_$k vdda 0 load_inv" "cload_${node}_$k l_${node}_$k 0 2f"
        }
    }
    set deck [join [list \
        [preamble "reatick free-running frequency, band $band fine $fine"] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] \
        "vrefg refg 0 0" "vsel sel 0 0" "vselb selb 0 $vdd" \
        "xdco [nodes band 5] [nodes fine 10] refg sel selb clk_out mx tap clko vbp vbn vbpd vbnd vdda 0 dco" \
        ".subckt load_inv a y vdd vss" \
        "xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1" \
        "xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1" \
        ".ends" \
        [join $loads "\n"] \
        ".ic v(mx)=0 v(xdco.r1)=$vdd v(tap)=0 v(xdco.r3)=$vdd" \
        ".option method=trap gminsteps=0" \
        ".control" \
        "set num_threads=1" \
        "tran 40p 60n" \
        "meas tran tstart when v(clk_out)=[expr {$vdd / 2}] rise=3" \
        "meas tran tstop when v(clk_out)=[expr {$vdd / 2}] rise=9" \
        "let freq = 6 / (tstop - tstart)" \
        "print freq" \
        ".endc" \
        ".end"] "\n"]
    return [value [run_ngspice free_${band}_$fine $deck] freq]
}

# The whole core, injection gated: the EIL, divider and DACs load the ring nodes
proc core_frequency {band fine} {
    global vdd nsel target
    set deck [join [list \
        [preamble "reatick core free-running frequency, band $band fine $fine"] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] [code_sources dist 5 12] \
        [code_sources trim 7 64] [code_sources nsel 4 $nsel] \
        "ven_dist en_dist 0 0" "vgate gate 0 $vdd" "valign align 0 0" "vlor lor 0 0" \
        "vref ref 0 0" \
        [core_line] \
        [ring_start] \
        ".option method=trap gminsteps=0" \
        ".control" \
        "set num_threads=1" \
        "tran 40p [expr {12.0 / $target + 6e-9}]" \
        "meas tran tstart when v(xcore.clk_out)=[expr {$vdd / 2}] rise=4" \
        "meas tran tstop when v(xcore.clk_out)=[expr {$vdd / 2}] rise=10" \
        "let freq = 6 / (tstop - tstart)" \
        "print freq" \
        ".endc" \
        ".end"] "\n"]
    return [value [run_ngspice core_${band}_$fine $deck] freq]
}

# Band search with FINE at a quarter of its span on the oscillator alone, then
# FINE by interpolation, corrected twice against the whole core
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
    set aim $target
    for {set pass 0} {$pass < 3} {incr pass} {
        set bottom [frequency $band 0]
        set top [frequency $band 1023]
        set fine [expr {max(0, min(1023, round(1023.0 * ($aim - $bottom) / ($top - $bottom))))}]
        if {$pass == 2} {
            break
        }
        set ratio [expr {[core_frequency $band $fine] / [frequency $band $fine]}]
        set aim [expr {$target / $ratio}]
        if {$aim < $bottom + 0.25 * ($top - $bottom) && $band > 0} {
            incr band -1
        } elseif {$aim > $bottom + 0.75 * ($top - $bottom) && $band < 31} {
            incr band
        }
    }
    return [list $band $fine $bottom $top]
}

# DCDL TRIM FROM GATED WINDOWS

# Code inputs that step once, at the same time, as the logic changes TRIM with EN_DIST
proc stepped_sources {name width before after at} {
    global vdd
    set lines {}
    foreach node [nodes $name $width] first [bits $before $width] second [bits $after $width] {
        set low [expr {$first * $vdd}]
        set high [expr {$second * $vdd}]
        lappend lines "v$node ${node}_d 0 pwl(0 $low $at $low [expr {$at + 100e-12}] $high)" "r$node ${node}_d $node 1k"
    }
    return [join $lines "\n"]
}

# DEC of the last gated window in each ESED mode, the whole core running free
proc decisions {band fine trim_freq trim_dist} {
    global vdd tref nsel
    set switch [expr {2.2 * $tref}]
    set deck [join [list \
        [preamble "reatick gated decisions, trims $trim_freq and $trim_dist"] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] [code_sources dist 5 12] \
        [stepped_sources trim 7 $trim_freq $trim_dist $switch] [code_sources nsel 4 $nsel] \
        "ven_dist en_dist 0 pwl(0 0 $switch 0 [expr {$switch + 100e-12}] $vdd)" \
        "vgate gate 0 $vdd" "valign align 0 0" "vlor lor 0 0" \
        [reference_source 5n] \
        [core_line] \
        [ring_start] \
        ".option method=trap gminsteps=0" \
        ".control" \
        "set num_threads=1" \
        "tran 20p [expr {4.2 * $tref}]" \
        "meas tran dec_freq find v(dec) at=[expr {$switch - 0.1e-9}]" \
        "meas tran dec_dist find v(dec) at=[expr {4.2 * $tref - 0.1e-9}]" \
        "meas tran windows_freq pp v(xcore.win) from=[expr {0.7 * $tref}] to=$switch" \
        "meas tran windows_dist pp v(xcore.win) from=[expr {$switch + 0.7 * $tref}] to=[expr {4.2 * $tref}]" \
        ".endc" \
        ".end"] "\n"]
    set log [run_ngspice gated_${trim_freq}_$trim_dist $deck]
    foreach mode {freq dist} {
        if {[value $log windows_$mode] < 0.5 * $vdd} {
            error "no window in $mode mode of the gated run"
        }
    }
    return [list [expr {[value $log dec_freq] > 0.5 * $vdd}] [expr {[value $log dec_dist] > 0.5 * $vdd}]]
}

# Binary search as the logic does it: DEC = 1 means the DCDL is longer than T_ring
proc calibrate {band fine} {
    set trim_freq 64
    set trim_dist 64
    foreach step {32 16 8 4 2 1 1} {
        lassign [decisions $band $fine $trim_freq $trim_dist] long_freq long_dist
        set trim_freq [expr {max(0, min(127, $trim_freq + ($long_freq ? -$step : $step)))}]
        set trim_dist [expr {max(0, min(127, $trim_dist + ($long_dist ? -$step : $step)))}]
    }
    return [list $trim_freq $trim_dist]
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
    set driven_codes {}
    set code_wires {}
    foreach node $codes {
        lappend digital_codes ${node}_d
        lappend driven_codes ${node}_q
        lappend code_wires "r$node ${node}_q $node 1k"
    }
    set digital_flags {}
    foreach node $flags { lappend digital_flags ${node}_d }
    set fine_sum {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend fine_sum "(v(fine$bit) gt [expr {$vdd / 2}]) * [expr {1 << $bit}]"
    }
    # The bridges drive zero during the operating point, so the preset codes are
    # given there as initial conditions behind 1 kOhm. Without them the DAC
    # decoupling settles from a wrong bias for hundreds of nanoseconds.
    set preset [list [list band 5 $band] [list fine 10 $fine] [list dist 5 12] \
        [list trim 7 $trim_freq] [list nsel 4 $nsel]]
    set levels {}
    foreach entry $preset {
        lassign $entry name width code
        foreach node [nodes $name $width] level [bits $code $width] {
            lappend levels "v($node)=[expr {$level * $vdd}]"
        }
    }
    set stop [expr {$cycles * $tref}]
    set deck [join [list \
        [preamble "reatick closed loop"] \
        [reference_source 7.3n] \
        "vrst rst 0 pwl(0 0 60n 0 60.1n $vdd)" \
        "vlor lor 0 0" \
        [core_line] \
        "* One threshold, so that a clock crossing it never passes through X, which\n* Icarus would count as a second edge.\n.model to_logic adc_bridge(in_low=[expr {0.5 * $vdd}] in_high=[expr {0.5 * $vdd}] rise_delay=10p fall_delay=10p)" \
        ".model from_logic dac_bridge(out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2}] t_rise=50p t_fall=50p)" \
        ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]" \
        "ain \[ref rst dec miss\] \[ref_d rst_d dec_d miss_d\] to_logic" \
        "alogic \[miss_d dec_d rst_d ref_d\] \[$digital_codes\] \[$digital_flags\] logic" \
        "acodes \[$digital_codes\] \[$driven_codes\] from_logic" \
        [join $code_wires "\n"] \
        "aflags \[$digital_flags\] \[$flags\] from_logic" \
        [ring_start] \
        ".ic [join $levels { }]" \
        ".option method=trap gminsteps=0" \
        ".control" \
        "set num_threads=1" \
        "tran [expr {$tref / 12 / 50}] $stop" \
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

lassign [calibrate $band $fine] trim_freq trim_dist
puts "trim_freq_preset = $trim_freq"
puts "trim_dist_preset = $trim_dist"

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
