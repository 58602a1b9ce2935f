# CODES

# The code table comes from benches/lib/codes.tcl. The design bench checks
# each entry by one gated run and searches a stale one again from a map of
# the DAC. The map gives the current of a replica of the ring's NMOS starve
# device from operating points of the bias and DAC alone. The ring frequency
# follows that current as a power law, so a prediction from the table's run
# lands close to the target.
set gamma_guess 0.83

proc dac_map {codes} {
    global vdd dir
    set values_path [file join $dir dac_map.values]
    file delete $values_path
    set control [list ".control" "set num_threads=1"]
    set index 0
    foreach code $codes {
        lassign $code band fine
        foreach node [nodes band 5] level [bits $band 5] {
            lappend control "alter v$node = [expr {$level * $vdd}]"
        }
        foreach node [nodes fine 10] level [bits $fine 10] {
            lappend control "alter v$node = [expr {$level * $vdd}]"
        }
        lappend control "op" "let irep = -i(vrep) * 1e6" "echo map_$index = \$&irep >> $values_path"
        incr index
    }
    lappend control ".endc"

    # The values go to a file of their own, because a note that an operating
    # point prints on stderr can split a value in the log.
    set deck [join [list \
        [preamble "reatick DAC replica current map"] \
        [code_sources band 5 0] [code_sources fine 10 0] \
        "xbias iref ifix vdda 0 bias" \
        "xdac [nodes band 5] [nodes fine 10] iref vbp vbn vbpd vbnd vdda 0 dac_starve" \
        "xrep drep vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1" \
        "vrep drep 0 [expr {$vdd / 2}]" \
        [join $control "\n"] \
        ".end"] "\n"]
    run_ngspice dac_map $deck
    if {![file exists $values_path]} {
        error "dac_map wrote no values"
    }
    set handle [open $values_path]
    set log [read $handle]
    close $handle
    set map [dict create]
    set index 0
    foreach code $codes {
        dict set map $code [value $log map_$index]
        incr index
    }
    return $map
}

# Replica current at any FINE of a band, straight between the mapped codes
proc replica {map band fine} {
    set points {}
    dict for {code current} $map {
        if {[lindex $code 0] == $band} {
            lappend points [list [lindex $code 1] $current]
        }
    }
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 2} {
        error "band $band is not in the replica map"
    }
    set index 0
    while {$index < [llength $points] - 2 && [lindex $points [expr {$index + 1}] 0] < $fine} {
        incr index
    }
    lassign [lindex $points $index] fine_a current_a
    lassign [lindex $points [expr {$index + 1}]] fine_b current_b
    return [expr {$current_a + ($current_b - $current_a) * ($fine - $fine_a) / double($fine_b - $fine_a)}]
}

# Power law through the nearest known point, with the exponent of the two
# points furthest apart once they differ by more than 3%
proc predicted_rate {points current} {
    global gamma_guess
    set currents [lsort -real -index 0 $points]
    set gamma $gamma_guess
    lassign [lindex $currents 0] low_current low_rate
    lassign [lindex $currents end] high_current high_rate
    if {$high_current / $low_current > 1.03} {
        set gamma [expr {log($high_rate / $low_rate) / log($high_current / $low_current)}]
    }
    set nearest {}
    foreach point $points {
        set distance [expr {abs(log([lindex $point 0] / $current))}]
        if {$nearest eq "" || $distance < [lindex $nearest 0]} {
            set nearest [list $distance {*}$point]
        }
    }
    lassign $nearest distance near_current near_rate
    return [expr {$near_rate * pow($current / $near_current, $gamma)}]
}

# The sequencer's rule: the highest band whose rate at FINE 256 lies at or
# below the target, moved by one where FINE falls outside 256 to 767
proc predicted_codes {map points target} {
    set band 0
    for {set trial 0} {$trial < 32} {incr trial} {
        if {[predicted_rate $points [replica $map $trial 256]] <= $target} {
            set band $trial
        }
    }
    for {set move 0} {$move < 2} {incr move} {
        set fine [fine_for $map $points $band $target]
        if {$fine < 256 && $band > 0} {
            incr band -1
        } elseif {$fine > 767 && $band < 31} {
            incr band
        } else {
            break
        }
    }
    return [list $band [expr {max(0, min(1023, $fine))}]]
}

# FINE by bisection on the interpolated map, which bends with FINE
proc fine_for {map points band target} {
    set low 0
    set high 1023
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[predicted_rate $points [replica $map $band $middle]] <= $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set rate_low [predicted_rate $points [replica $map $band $low]]
    set rate_high [predicted_rate $points [replica $map $band $high]]
    return [expr {abs($rate_high - $target) < abs($target - $rate_low) ? $high : $low}]
}

# Gated core, counted over six periods from the tenth rising edge, after the
# DAC lines have settled to the ring's switching
proc gated_rate {band fine nsel} {
    global vdd core_op_options
    set target [expr {($nsel + 1) * 50e6}]
    set half [expr {$vdd / 2}]
    set deck [join [list \
        [preamble "reatick gated core, band $band fine $fine"] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] [code_sources dist 5 12] \
        [code_sources trim 7 64] [code_sources nsel 4 $nsel] \
        "ven_dist en_dist 0 0" "vgate gate 0 $vdd" "valign align 0 0" "vlor lor 0 0" \
        "vref ref 0 0" \
        [core_line] \
        [ring_start] \
        ".option method=trap $core_op_options" \
        ".control" \
        "set num_threads=1" \
        "tran 40p [expr {19.0 / $target + 3e-9}]" \
        "meas tran tstart when v(xcore.clk_out)=$half rise=10" \
        "meas tran tstop when v(xcore.clk_out)=$half rise=16" \
        "let freq = 6 / (tstop - tstart)" \
        "print freq" \
        ".endc" \
        ".end"] "\n"]
    return [value [run_ngspice gated_${nsel}_${band}_$fine $deck] freq]
}

# Codes within 0.1% of N x 50 MHz. Every run adds a point to the law, so a
# second prediction lands closer.
proc find_codes {map n} {
    global points
    set target [expr {$n * 50e6}]
    set tried {}
    for {set pass 0} {$pass < 4} {incr pass} {
        lassign [predicted_codes $map $points $target] band fine
        if {[list $band $fine] in $tried} {
            break
        }
        lappend tried [list $band $fine]
        set rate [gated_rate $band $fine [expr {$n - 1}]]
        set current [replica $map $band $fine]
        lappend points [list $current $rate]
        puts "code_point_n${n}_${pass}_ua = [format %.5f $current]"
        puts "code_point_n${n}_${pass}_mhz = [format %.4f [expr {$rate / 1e6}]]"
        if {abs($rate / $target - 1) < 0.001} {
            return [list $band $fine $rate [llength $tried]]
        }
    }
    error "no code within 0.1% of [expr {$target / 1e6}] MHz: band $band fine $fine gives [format %.2f [expr {$rate / 1e6}]] MHz"
}

# The crossings have no table entries of their own. They take the entry
# of their process corner, which the design bench checks and searches again.
proc table_corner {table} {
    global corner
    if {[dict exists $table $corner]} {
        return $corner
    }
    return [dict get {tt typ ss slow ff fast} $::env(SIGNOFF_PROCESS)]
}

proc codes_for {n} {
    global codes corner found
    if {[info exists found($n)]} {
        return $found($n)
    }
    foreach {size band fine} [dict get $codes [table_corner $codes]] {
        if {$size == $n} {
            return [list $band $fine]
        }
    }
    error "no codes for N = $n at $corner"
}

# DETECTOR DECK

# Everything holds its operating point until the clock source's first edge,
# 1.05 T in, so the first window comes 1.5 T after the start
set lead 1.5

# Windows come every six clock periods. WIN rises 0.14 T before a rising CLK
# edge, as the divider's clock-to-Q puts it, and falls 0.7 T after the falling
# edge that follows. EN_DIST and TRIM change halfway between windows.
proc detector_deck {title n windows modes trims measures {step 10p} {tail 4}} {
    global header netlist root vdd lead
    lassign [codes_for $n] band fine
    set period [expr {1.0 / ($n * 50e6)}]
    set spacing [expr {6 * $period}]
    set first [expr {$lead * $period}]
    set switch_at [expr {$first + $spacing / 2}]
    set stop [expr {$first + ($windows - 1) * $spacing + $tail * $period}]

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
    global lead
    set period [expr {1.0 / ($n * 50e6)}]
    return [expr {$lead * $period + ($k - 1) * 6 * $period - 0.1 * $period}]
}

proc window_end {n k} {
    global lead
    set period [expr {1.0 / ($n * 50e6)}]
    return [expr {$lead * $period + $k * 6 * $period - 2.2 * $period}]
}

# MISMATCH

# The ESED as the core drives it: the whole core, gated at the table's N = 12
# code, TRIM 64 and DIST 12, so CLK_OUT comes from the ring, WIN from the
# divider and the DCDL's lines from the starve DAC. Each window kicks the
# DCDL's bias lines, which take most of the next 20 ns to recover, so in the
# loop every window starts on the tail of the one before. The first window
# has none (E1 to E1D 1.9 ps short at typ), so EN_DIST is low for the second
# and high for the third. Each offset is E2D - E1D at the sense amplifier's
# inputs less the interval of the two CLK_OUT edges that launched E1 and E2:
# rising edges with EN_DIST low, falling edges with it high. Its change
# between the modes is the untrimmed mismatch of the whole detection path.
# The parts of it are E2 - E1 less the CLK_OUT interval (XOR and flops), E1
# to E1D (DCDL) and E2 to E2D (fixed section).
# A mismatch sample moves the ring by a few percent at the table's code
# (2.4% slow in sample 5 at typ), so the third window can end after 64 ns.
# The step stays at 5 ps: at 10 ps sample 1 at typ read 0.16 ps against
# 0.48 ps. KLU and saving only the probed nets took that sample from 171 s
# to 147 s of CPU; KLU, and halving the step, move single samples by up to
# 0.13 and 0.06 ps.
set mismatch_settle 30e-9
set mismatch_switch 50e-9
set mismatch_stop 67e-9

proc mismatch {} {
    global vdd mismatch_settle mismatch_switch mismatch_stop
    set half [expr {$vdd / 2}]
    lassign [codes_for 12] band fine
    set measures {}
    foreach {mode edge from} [list rise rise $mismatch_settle fall fall [expr {$mismatch_switch + 0.5e-9}]] {
        lappend measures \
            "meas tran win_$mode when v(win)=$half rise=1 from=$from" \
            "meas tran clk_${mode}_a when v(xcore.clk_out)=$half $edge=1 td=win_$mode" \
            "meas tran clk_${mode}_b when v(xcore.clk_out)=$half $edge=2 td=win_$mode" \
            "meas tran e1_$mode when v(xcore.e1)=$half rise=1 td=win_$mode" \
            "meas tran e2_$mode when v(xcore.e2)=$half rise=1 td=e1_$mode" \
            "meas tran e1d_$mode when v(xcore.e1d)=$half rise=1 td=e1_$mode" \
            "meas tran e2d_$mode when v(xcore.xesed.e2d)=$half rise=1 td=e2_$mode" \
            "let interval_$mode = clk_${mode}_b - clk_${mode}_a" \
            "let flops_$mode = ((e2_$mode - e1_$mode) - interval_$mode) * 1e12" \
            "let dcdl_$mode = (e1d_$mode - e1_$mode) * 1e12" \
            "let fixed_$mode = (e2d_$mode - e2_$mode) * 1e12" \
            "let offset_$mode = ((e2d_$mode - e1d_$mode) - interval_$mode) * 1e12" \
            "print win_$mode e2d_$mode flops_$mode dcdl_$mode fixed_$mode offset_$mode"
    }
    # The changes are taken in ngspice, because print keeps six figures of
    # an offset of some 1500 ps.
    foreach part {flops dcdl fixed offset} {
        lappend measures "let ${part}_change = ${part}_fall - ${part}_rise" "print ${part}_change"
    }
    set deck [join [list \
        [preamble "ESED path mismatch, driven by the core"] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] [code_sources dist 5 12] \
        [code_sources trim 7 64] [code_sources nsel 4 11] \
        "ven_dist en_dist 0 pwl(0 0 $mismatch_switch 0 [expr {$mismatch_switch + 40e-12}] $vdd)" \
        "vgate gate 0 $vdd" "valign align 0 0" "vlor lor 0 0" \
        [reference_source 5n] \
        [core_line] \
        [ring_start] \
        ".option method=trap klu" \
        ".control" \
        "set num_threads=1" \
        "save win xcore.clk_out xcore.e1 xcore.e2 xcore.e1d xcore.xesed.e2d" \
        "tran 5p $mismatch_stop" \
        [join $measures "\n"] \
        ".endc" \
        ".end"] "\n"]
    set log [run_ngspice mismatch $deck]

    # Each window must lie wholly in its mode.
    if {[value $log e2d_rise] > $mismatch_switch - 0.5e-9} {
        error "the EN_DIST low window ends at [value $log e2d_rise] s, after EN_DIST rises"
    }
    if {[value $log win_fall] > $mismatch_switch + 12e-9} {
        error "no window within 12 ns of EN_DIST rising"
    }
    set figures {}
    foreach part {flops dcdl fixed offset} {
        foreach kind {rise fall change} {
            dict set figures ${part}_$kind [value $log ${part}_$kind]
        }
    }
    return $figures
}

proc print_mismatch {} {
    set figures [mismatch]
    foreach part {flops dcdl fixed} {
        puts "${part}_change_ps = [format %.3f [dict get $figures ${part}_change]]"
    }
    puts "offset_rise_ps = [format %.3f [dict get $figures offset_rise]]"
    puts "offset_fall_ps = [format %.3f [dict get $figures offset_fall]]"
    puts "mismatch_ps = [format %.3f [expr {abs([dict get $figures offset_change])}]]"
}

# DCDL TRIM

# E1 to E1D delay at TRIM 0 and 127 in gated windows of the frequency mode,
# and a third window in the distortion mode at TRIM 64. E1D against E2D in
# each window places the balance of each mode on the trim line.
proc trim_range {n} {
    global vdd
    set half [expr {$vdd / 2}]
    set measures {}
    foreach k {1 2 3} {
        lappend measures \
            "meas tran e1_$k when v(e1)=$half rise=1 from=[window_start $n $k]" \
            "meas tran e1d_$k when v(e1d)=$half rise=1 td=e1_$k" \
            "meas tran e2_$k when v(e2)=$half rise=1 td=e1_$k" \
            "meas tran e2d_$k when v(xdut.e2d)=$half rise=1 td=e2_$k" \
            "let delay_$k = (e1d_$k - e1_$k) * 1e12" \
            "let fixed_$k = (e2d_$k - e2_$k) * 1e12" \
            "let gap_$k = (e2d_$k - e1d_$k) * 1e12" \
            "print delay_$k fixed_$k gap_$k"
    }
    set log [run_ngspice trim_$n [detector_deck "DCDL trim range, N = $n" $n 3 {0 0 1} {0 127 64} $measures]]
    return [lmap name {delay_1 delay_2 fixed_1 gap_1 gap_2 gap_3} {value $log $name}]
}

# E2D after E1D where the sense amplifier's decision flips, ps, for each
# mode and N, from the design bench's balance at each corner. Only the first
# decisions depend on it. In the frequency mode it is 3 to 15 ps larger at
# N = 6, where E1D has a slower edge.
set sa_offset {
    typ  {freq {12 150 6 165} dist {12 143 6 149}}
    slow {freq {12 185 6 200} dist {12 178 6 187}}
    fast {freq {12 103 6 106} dist {12 91 6 89}}
}

# DEC of one gated window, alone in its deck. DEC = 1 means E2 came first,
# so the DCDL is longer than the period.
proc decision {n mode trim} {
    global vdd
    set half [expr {$vdd / 2}]
    set measures [list \
        "meas tran e1d when v(e1d)=$half rise=1 from=[window_start $n 1]" \
        "meas tran dec find v(dec) at=[window_end $n 1]"]
    set log [run_ngspice decide_${n}_${mode}_$trim \
        [detector_deck "ESED gated decision, N = $n" $n 1 [list [expr {$mode eq "dist"}]] [list $trim] $measures]]
    value $log e1d
    return [expr {[value $log dec] > $half}]
}

# Binary search as the logic does it, ending on the code below the flip.
# The last three steps start from the code that the trim line predicts, which
# reach 3 codes either way. If the decisions never changed, the balance may
# lie beyond their reach, and the whole search from code 64 runs instead.
proc search {n mode trim steps} {
    set seen {}
    foreach step $steps {
        set long [decision $n $mode $trim]
        lappend seen $long
        set trim [expr {max(0, min(127, $trim + ($long ? -$step : $step)))}]
    }
    return [list $trim [expr {[llength [lsort -unique $seen]] > 1}]]
}

proc balance {n mode start} {
    lassign [search $n $mode [expr {max(0, min(127, $start))}] {2 1 1}] trim settled
    if {$settled} {
        return [list $trim 3]
    }
    puts stderr "esed: N = $n $mode balance not bracketed from $start; full search"
    lassign [search $n $mode 64 {32 16 8 4 2 1 1}] trim
    return [list $trim 10]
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
    set stop [expr {$first + 5 * $tref + 4.2e-9}]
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

