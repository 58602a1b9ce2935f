#!/usr/bin/env tclsh
# ESED front end and DCDL fed from the IP's own bias and starve DAC.

set started [clock milliseconds]
source [file join [pwd] benches lib core.tcl]
set core_op_options ""
set seed $::env(SIGNOFF_SEED)

# The first sample checks the code table on the whole core and searches a
# stale entry again, so the DCDL is never biased for the wrong period.
source [file join [pwd] benches lib codes.tcl]

proc codes_for {n} {
    global codes corner retuned
    if {[info exists retuned($n)]} {
        return $retuned($n)
    }
    foreach {size band fine} [dict get $codes $corner] {
        if {$size == $n} {
            return [list $band $fine]
        }
    }
    error "no codes for N = $n at $corner"
}

# DETECTOR DECK

# Windows come every six clock periods. WIN rises 0.14 T before a rising CLK
# edge, as the divider's clock-to-Q puts it, and falls 0.7 T after the falling
# edge that follows. EN_DIST and TRIM change halfway between windows.
proc detector_deck {title n windows modes trims measures {step 10p}} {
    global header netlist root vdd
    lassign [codes_for $n] band fine
    set period [expr {1.0 / ($n * 50e6)}]
    set spacing [expr {6 * $period}]
    set first [expr {3 * $period}]
    set switch_at [expr {$first + $spacing / 2}]
    set stop [expr {$first + ($windows - 1) * $spacing + 4 * $period}]

    set lines [list $title \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$root/spice/esed.spice\"" \
        "vdd vdda 0 $vdd"]

    # bias and DAC at the codes for this N
    lappend lines [code_sources band 5 $band] [code_sources fine 10 $fine] \
        "xbias iref ifix vdda 0 bias" \
        "xdac [nodes band 5] [nodes fine 10] iref vbp vbn vbpd vbnd vdda 0 dac_starve"

    # clock from a starved ring stage on the ring's own bias, loaded by the next one;
    # the source is high for less than half a period because that stage rises more slowly
    set delay [expr {$first + 0.7 * $period - 0.15 * $period - $period}]
    lappend lines \
        "vck clock_in 0 pulse(0 $vdd $delay 40p 40p [expr {$period / 2 - 95e-12}] $period)" \
        "xdrive clock_in clk vbp vbn vdda 0 ring_stage" \
        "xnext clk ring_next vbp vbn vdda 0 ring_stage" \
        "cwclk clk 0 5f"

    # window and mode through inverters, as the divider and the logic drive them
    lappend lines \
        "vwin window_in 0 pulse($vdd 0 [expr {$first - 20e-12}] 40p 40p [expr {$period - 40e-12}] $spacing)" \
        "xwn win window_in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1" \
        "xwp win window_in vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1"
    set points "0 [expr {[lindex $modes 0] ? 0 : $vdd}]"
    for {set window 1} {$window < $windows} {incr window} {
        set at [expr {$switch_at + ($window - 1) * $spacing}]
        set before [expr {[lindex $modes [expr {$window - 1}]] ? 0 : $vdd}]
        set after [expr {[lindex $modes $window] ? 0 : $vdd}]
        append points " $at $before [expr {$at + 40e-12}] $after"
    }
    lappend lines "vmode mode_in 0 pwl($points)" \
        "xen en_dist mode_in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1" \
        "xep en_dist mode_in vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1"

    # trim inputs through 1 kOhm, one code a window
    foreach node [nodes trim 7] bit {6 5 4 3 2 1 0} {
        set level [expr {(([lindex $trims 0] >> $bit) & 1) * $vdd}]
        set points "0 $level"
        for {set window 1} {$window < $windows} {incr window} {
            set at [expr {$switch_at + ($window - 1) * $spacing}]
            set after [expr {(([lindex $trims $window] >> $bit) & 1) * $vdd}]
            append points " $at $level [expr {$at + 100e-12}] $after"
            set level $after
        }
        lappend lines "v$node ${node}_d 0 pwl($points)" "r$node ${node}_d $node 1k"
    }

    lappend lines \
        "xdut clk en_dist win [nodes trim 7] vbpd vbnd ifix e1 e1d e2 dec vdda 0 esed" \
        "* synchroniser input" \
        "xsn sync_in dec 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1" \
        "xsp sync_in dec vdda vdda sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1" \
        "cwdec dec 0 5f" \
        ".option method=trap" \
        ".control" \
        "set num_threads=1" \
        "tran $step $stop" \
        [join $measures "\n"] \
        ".endc" \
        ".end"
    return [join $lines "\n"]
}

# Start of window k (1-based) and a point just before the next one
proc window_start {n k} {
    set period [expr {1.0 / ($n * 50e6)}]
    return [expr {3 * $period + ($k - 1) * 6 * $period - 0.1 * $period}]
}

proc window_end {n k} {
    set period [expr {1.0 / ($n * 50e6)}]
    return [expr {3 * $period + $k * 6 * $period - 2.2 * $period}]
}

# MISMATCH

# Each offset is E2 - E1 less the interval of the two CLK edges that made them.
# The DCDL and the sense amplifier see the same E1 and E2 edges in both modes,
# so their offsets are common and drop out of the difference.
proc mismatch {} {
    global vdd
    set half [expr {$vdd / 2}]
    set measures {}
    foreach {mode edge k} {rise rise 1 fall fall 2} {
        set from [window_start 12 $k]
        lappend measures \
            "meas tran win_$mode when v(win)=$half rise=1 from=$from" \
            "meas tran clk_${mode}_a when v(clk)=$half $edge=1 td=win_$mode" \
            "meas tran clk_${mode}_b when v(clk)=$half $edge=2 td=win_$mode" \
            "meas tran e1_$mode when v(e1)=$half rise=1 td=win_$mode" \
            "meas tran e2_$mode when v(e2)=$half rise=1 td=win_$mode"
    }
    lappend measures \
        "let offset_rise = ((e2_rise - e1_rise) - (clk_rise_b - clk_rise_a)) * 1e12" \
        "let offset_fall = ((e2_fall - e1_fall) - (clk_fall_b - clk_fall_a)) * 1e12" \
        "let mismatch = abs(offset_rise - offset_fall)" \
        "print offset_rise offset_fall mismatch"
    set log [run_ngspice mismatch [detector_deck "ESED path mismatch" 12 2 {0 1} {64 64} $measures 5p]]
    return [list [value $log offset_rise] [value $log offset_fall] [value $log mismatch]]
}

# DCDL TRIM

# E1 to E1D delay at TRIM 0 and 127 in gated windows of the frequency mode
proc trim_range {n} {
    global vdd
    set half [expr {$vdd / 2}]
    set measures {}
    foreach k {1 2} {
        lappend measures \
            "meas tran e1_$k when v(e1)=$half rise=1 from=[window_start $n $k]" \
            "meas tran e1d_$k when v(e1d)=$half rise=1 td=e1_$k" \
            "meas tran e2_$k when v(e2)=$half rise=1 td=e1_$k" \
            "meas tran e2d_$k when v(xdut.e2d)=$half rise=1 td=e2_$k" \
            "let delay_$k = (e1d_$k - e1_$k) * 1e12" \
            "let fixed_$k = (e2d_$k - e2_$k) * 1e12" \
            "print delay_$k fixed_$k"
    }
    set log [run_ngspice trim_$n [detector_deck "DCDL trim range, N = $n" $n 2 {0 0} {0 127} $measures]]
    return [list [value $log delay_1] [value $log delay_2] [value $log fixed_1]]
}

# DEC of one gated window in each mode. DEC = 1 means E2 came first, so the
# DCDL is longer than the period.
proc decisions {n trim_freq trim_dist} {
    global vdd
    set half [expr {$vdd / 2}]
    set measures {}
    foreach {mode k} {freq 1 dist 2} {
        lappend measures \
            "meas tran e1d_$mode when v(e1d)=$half rise=1 from=[window_start $n $k]" \
            "meas tran dec_$mode find v(dec) at=[window_end $n $k]"
    }
    set log [run_ngspice decide_${n}_${trim_freq}_$trim_dist \
        [detector_deck "ESED gated decisions, N = $n" $n 2 {0 1} [list $trim_freq $trim_dist] $measures]]
    value $log e1d_freq
    value $log e1d_dist
    return [list [expr {[value $log dec_freq] > $half}] [expr {[value $log dec_dist] > $half}]]
}

# Binary search as the logic does it, ending on the code below the flip
proc balance {n} {
    set trim_freq 64
    set trim_dist 64
    foreach step {32 16 8 4 2 1 1} {
        lassign [decisions $n $trim_freq $trim_dist] long_freq long_dist
        set trim_freq [expr {max(0, min(127, $trim_freq + ($long_freq ? -$step : $step)))}]
        set trim_dist [expr {max(0, min(127, $trim_dist + ($long_dist ? -$step : $step)))}]
    }
    return [list $trim_freq $trim_dist]
}

# INJECTED AGAINST GATED

# E1 to E1D delay of six windows on the whole core, all in the frequency mode.
# ALIGN is held over the first two REF edges, as the logic holds it through a
# realignment, so the windows after it inject unless GATE is high. ALIGN rises
# after the operating point, because an EIL solved with ALIGN high could miss
# both edges. The bias lines settle for two windows after the realignment
# (1.4 ps at typ), so the first two windows are not compared. The gated window
# sits between the injected ones, so a slow drift of the bias does not read as
# an injection shift. DIST and GATE change on REF falling edges, as the logic
# changes them.
proc window_delays {band fine} {
    global vdd tref
    set half [expr {$vdd / 2}]
    set first [expr {5e-9 + $tref}]
    set stop [expr {$first + 5 * $tref + 8e-9}]
    set plan {{0 0} {0 0} {0 0} {12 0} {12 1} {23 0}}
    set windows [llength $plan]
    set dist_lines {}
    foreach node [nodes dist 5] bit {4 3 2 1 0} {
        set level [expr {(([lindex $plan 0 0] >> $bit) & 1) * $vdd}]
        set points "0 $level"
        for {set k 1} {$k < $windows} {incr k} {
            set at [expr {$first + ($k - 0.5) * $tref}]
            set next [expr {(([lindex $plan $k 0] >> $bit) & 1) * $vdd}]
            append points " $at $level [expr {$at + 100e-12}] $next"
            set level $next
        }
        lappend dist_lines "v$node ${node}_d 0 pwl($points)" "r$node ${node}_d $node 1k"
    }
    set gate_on [expr {$first + 3.5 * $tref}]
    set gate_off [expr {$first + 4.5 * $tref}]
    set measures {}
    for {set k 1} {$k <= $windows} {incr k} {
        set centre [expr {$first + ($k - 1) * $tref}]
        lappend measures \
            "meas tran e1_$k when v(xcore.e1)=$half rise=1 from=[expr {$centre - 0.4 * $tref}]" \
            "meas tran e1d_$k when v(xcore.e1d)=$half rise=1 td=e1_$k" \
            "let delay_$k = (e1d_$k - e1_$k) * 1e12" \
            "meas tran sel_$k max v(xcore.sel) from=[expr {$centre - 4e-9}] to=[expr {$centre + 4e-9}]" \
            "print delay_$k sel_$k"
    }
    set deck [join [list \
        [preamble "ESED window delays, injected and gated"] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] [join $dist_lines "\n"] \
        [code_sources trim 7 64] [code_sources nsel 4 11] \
        "ven_dist en_dist 0 0" "vlor lor 0 0" \
        "vgate gate 0 pwl(0 0 $gate_on 0 [expr {$gate_on + 100e-12}] $vdd $gate_off $vdd [expr {$gate_off + 100e-12}] 0)" \
        "valign align 0 pwl(0 0 0.5n 0 0.6n $vdd 35n $vdd 35.1n 0)" \
        [reference_source 5n] \
        [core_line] \
        [ring_start] \
        ".option method=trap" \
        ".control" \
        "set num_threads=1" \
        "tran 10p $stop" \
        [join $measures "\n"] \
        ".endc" \
        ".end"] "\n"]
    set log [run_ngspice windows $deck]
    set delays {}
    for {set k 1} {$k <= $windows} {incr k} {
        set gated [lindex $plan [expr {$k - 1}] 1]
        if {([value $log sel_$k] > $half) == $gated} {
            error "window $k [expr {$gated ? {was not gated} : {did not inject}}]"
        }
        lappend delays [value $log delay_$k]
    }
    return $delays
}

# RUN

lassign [mismatch] offset_rise offset_fall mismatch_ps
puts "offset_rise_ps = [format %.3f $offset_rise]"
puts "offset_fall_ps = [format %.3f $offset_fall]"
puts "mismatch_ps = [format %.3f $mismatch_ps]"

# The trim, balance and window figures describe the design, so the first
# sample runs them on the corner's plain models: its own header with every
# mismatch library swapped for the plain one. A mismatch sample moves the ring
# by a few percent at fixed codes, which the tuning would take up.
if {$seed == 1} {
    set handle [open $header]
    set text [read $handle]
    close $handle
    set count [regsub -all -line {^(\.lib\s+\S+\s+\S+)_mismatch\s*$} $text {\1} text]
    if {$count == 0} {
        error "no mismatch library in $header"
    }
    set header [file join $dir nominal_header.spice]
    set handle [open $header w]
    puts $handle $text
    close $handle

    foreach n {12 6} {
        lassign [codes_for $n] band fine
        set rate [core_frequency $band $fine [expr {$n - 1}]]
        set error_pct [expr {100 * ($rate / ($n * 50e6) - 1)}]
        puts "code_error_n${n}_pct = [format %.3f $error_pct]"
        # A stale entry is searched again here, which costs a few minutes,
        # and reported so that the table can be renewed with `make codes`
        set stale [expr {abs($error_pct) >= 0.2}]
        puts "code_stale_n$n = $stale"
        if {$stale} {
            lassign [tune_core $n] band fine rate
            set retuned($n) [list $band $fine]
            puts "code_retuned_n${n}_band = $band"
            puts "code_retuned_n${n}_fine = $fine"
        }

        set period_ps [expr {1e12 / ($n * 50e6)}]
        lassign [trim_range $n] shortest longest fixed
        puts "fixed_delay_n${n}_ps = [format %.2f $fixed]"
        puts "trim_step_n${n}_ps = [format %.3f [expr {($longest - $shortest) / 127}]]"
        puts "trim_span_n${n}_pct = [format %.2f [expr {100 * ($longest - $shortest) / $period_ps}]]"
        puts "delay_trim0_n${n}_t = [format %.4f [expr {$shortest / $period_ps}]]"

        lassign [balance $n] trim_freq trim_dist
        puts "balance_freq_n$n = $trim_freq"
        puts "balance_dist_n$n = $trim_dist"
    }

    lassign [codes_for 12] band fine
    lassign [window_delays $band $fine] realignment settling dist0 dist12 gated dist23
    set worst 0
    foreach dist {0 12 23} {
        set shift [expr {[set dist$dist] - $gated}]
        puts "injected_shift_dist${dist}_ps = [format %.3f $shift]"
        set worst [expr {max($worst, abs($shift))}]
    }
    puts "injected_vs_gated_ps = [format %.3f $worst]"
}

puts "wall_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
