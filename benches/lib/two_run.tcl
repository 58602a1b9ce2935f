source [file join [pwd] benches lib core.tcl]
source [file join [pwd] benches lib standin.tcl]

set n_from 11
set n_to 12
set failures {}

# One time step for every run of the loop, 50 to a ring period at 600 MHz.
# The ring frequency moves by several tenths of a percent with the step, so
# the fit runs take the same step as the loop runs. A coarser step saves
# little in the settling run, because the truncation error already sets
# the step on the ring's edges.
set time_step [expr {$tref / 12 / 50}]

set fit_span 40          ;# FINE codes above a preset of the second fit point
set start_error 0.0025   ;# settling run starts this much fast at N = 11
set step_offset 16       ;# stored FINE for N = 12 above its preset
set settling_bound 260   ;# reference cycles, if DONE never comes
set sign_offset 8        ;# FINE steps of the transistor sign checks
set transistor_cycles 10
set lock_cycles 10       ;# of the transistor run, counted from its end

# Ring frequency against the replica current at the typical corner (band 21,
# FINE 597 at 600.4 MHz, and the power of the current that the ring follows).
# They only seed the band search.
set seed_points {{21 597 600.4e6}}
set gamma_guess 0.83
set points {}

# Stand-in frequency against IST, MHz/uA, at the typical corner. It only
# places the levels of the sweep.
set standin_gain_guess 5.96

proc figure {name value {format %.6g} {run ""}} {
    if {[string is integer -strict $value]} {
        puts "$name = $value"
    } else {
        puts "$name = [format $format $value]"
    }
    if {$run ne ""} {
        puts "run $name $run"
    }
}

proc fail {message} {
    global failures
    lappend failures $message
    puts stderr "loop: $message"
}

# DAC MAP
# Current of a replica of the ring's NMOS starve device on VBN, from
# operating points of the bias and DAC alone. It orders the bands and
# interpolates FINE, and it drives the stand-in ring.

# The values go to a file of their own. In the log, a note that an
# operating point prints on stderr can split a value that stdout has
# buffered.
proc dac_map {codes} {
    global vdd dac_outputs dir
    set name dac_map_[llength $codes]_[lindex $codes 0 0]
    set values_path [file join $dir $name.values]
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
        foreach output {vbp vbn vbpd vbnd} {
            lappend control "let level = v($output)" "echo ${output}_$index = \$&level >> $values_path"
        }
        incr index
    }
    lappend control ".endc"
    set deck [join [list \
        [preamble "reatick DAC replica current map"] \
        [code_sources band 5 0] [code_sources fine 10 0] \
        "xbias iref ifix vdda 0 bias" \
        "xdac [nodes band 5] [nodes fine 10] iref vbp vbn vbpd vbnd vdda 0 dac_starve" \
        "cw3 iref 0 2f" \
        "xrep drep vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1" \
        "vrep drep 0 [expr {$vdd / 2}]" \
        [join $control "\n"] \
        ".end"] "\n"]
    run_ngspice $name $deck
    if {![file exists $values_path]} {
        error "$name wrote no values"
    }
    set handle [open $values_path]
    set log [read $handle]
    close $handle
    set map [dict create]
    set index 0
    foreach code $codes {
        dict set map $code [value $log map_$index]
        dict set dac_outputs $code [lmap output {vbp vbn vbpd vbnd} {value $log ${output}_$index}]
        incr index
    }
    return $map
}

# Lag of the DAC stand-in: the time the replica current takes to cover 63%
# of a FINE step, in a transient of the bias and DAC alone. The last
# crossing is taken, because the switching legs first pull the replica
# current down by half for some 40 ns (typ, 40 codes up from FINE 519).
proc dac_lag {band fine_before fine_after} {
    global vdd
    set at 5e-9
    set deck [join [list \
        [preamble "reatick DAC settling, FINE $fine_before to $fine_after"] \
        [code_sources band 5 $band] [stepped_sources fine 10 $fine_before $fine_after $at] \
        "xbias iref ifix vdda 0 bias" \
        "xdac [nodes band 5] [nodes fine 10] iref vbp vbn vbpd vbnd vdda 0 dac_starve" \
        "cw3 iref 0 2f" \
        "xrep drep vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1" \
        "vrep drep 0 [expr {$vdd / 2}]" \
        "hrep irep 0 vrep -1e6" \
        ".option method=trap" \
        ".control" \
        "set num_threads=1" \
        "tran 1n 2u" \
        "meas tran before find v(irep) at=[expr {$at - 1e-9}]" \
        "meas tran after find v(irep) at=2u" \
        "let level = before + 0.632 * (after - before)" \
        "meas tran crossed when v(irep)=\$&level cross=last td=$at" \
        "let lag = crossed - $at" \
        "print lag" \
        ".endc" \
        ".end"] "\n"]
    return [value [run_ngspice dac_lag $deck] lag]
}

# Replica current at any FINE of a band, straight between the mapped codes
proc replica {map band fine} {
    set below {}
    set above {}
    dict for {code current} $map {
        lassign $code mapped_band mapped_fine
        if {$mapped_band != $band} {
            continue
        }
        if {$mapped_fine <= $fine && ($below eq "" || $mapped_fine > [lindex $below 0])} {
            set below [list $mapped_fine $current]
        }
        if {$mapped_fine >= $fine && ($above eq "" || $mapped_fine < [lindex $above 0])} {
            set above [list $mapped_fine $current]
        }
    }
    if {$below eq "" || $above eq ""} {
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
        if {$below eq ""} {
            lassign [lrange $points 0 1] below above
        } else {
            lassign [lrange $points end-1 end] below above
        }
    }
    lassign $below fine_a current_a
    lassign $above fine_b current_b
    if {$fine_a == $fine_b} {
        return $current_a
    }
    return [expr {$current_a + ($current_b - $current_a) * ($fine - $fine_a) / double($fine_b - $fine_a)}]
}

# GATED TRANSISTOR CORE
# Injection gated, so every block loads the ring as in the loop. The count
# starts at the tenth rising edge, after the DAC lines have settled to the
# ring's switching. WIN delays run from the MX rising edge before each WIN
# edge, at VDD/2.

proc gated_measures {ring win period} {
    global vdd
    set half [expr {$vdd / 2}]
    return [list \
        "meas tran tstart when v($ring)=$half rise=10" \
        "meas tran tstop when v($ring)=$half rise=16" \
        "let freq = 6 / (tstop - tstart)" \
        "print freq" \
        {*}[win_measures $win $period]]
}

proc win_measures {win period} {
    global vdd
    set half [expr {$vdd / 2}]
    set early [expr {0.9 * $period}]
    return [list \
        "meas tran win_up when v($win)=$half rise=1 td=3n" \
        "let mx_from = win_up - $early" \
        "meas tran mx_up when v(xcore.mx)=$half rise=1 td=\$&mx_from" \
        "meas tran win_down when v($win)=$half fall=1 td=\$&win_up" \
        "let mx_from = win_down - $early" \
        "meas tran mx_down when v(xcore.mx)=$half rise=1 td=\$&mx_from" \
        "let win_rise = win_up - mx_up" \
        "let win_fall = win_down - mx_down" \
        "print win_rise win_fall"]
}

# The gated decks take source stepping alone with 1 TOhm from every node
# to ground, about a picoampere a node. At fast, band 21, FINE 591, the
# default gmin steps and source stepping alone both failed and fell into a
# transient operating point that did not finish, and with the shunt source
# stepping finishes at once.
proc gated_core {band fine nsel} {
    global vdd time_step core_op_options
    set period [expr {1.0 / (($nsel + 1) * 50e6)}]
    set deck [join [list \
        [preamble "reatick gated core, band $band fine $fine"] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] [code_sources dist 5 12] \
        [code_sources trim 7 64] [code_sources nsel 4 $nsel] \
        "ven_dist en_dist 0 0" "vgate gate 0 $vdd" "valign align 0 0" "vlor lor 0 0" \
        "vref ref 0 0" \
        [core_line] \
        [ring_start] \
        ".option method=trap $core_op_options rshunt=1e12" \
        ".control" \
        "set num_threads=1" \
        "tran $time_step [expr {19 * $period + 3e-9}]" \
        {*}[gated_measures xcore.clk_out win $period] \
        ".endc" \
        ".end"] "\n"]
    set log [run_ngspice gated_${nsel}_${band}_$fine $deck]
    return [list [value $log freq] [value $log win_rise] [value $log win_fall]]
}

# The operating point of the whole core fails at a few codes with every
# stepping method, and the next code up or down then succeeds. The code that
# ran is returned first.
proc gated_core_near {band fine nsel} {
    foreach move {0 1 -1} {
        set code [expr {max(0, min(1023, $fine + $move))}]
        if {![catch {gated_core $band $code $nsel} result]} {
            return [list $code {*}$result]
        }
        if {![string match "ngspice failed*" $result]} {
            error $result
        }
        puts stderr "loop: $result; trying the next code"
    }
    error "no operating point at band $band around FINE $fine: $result"
}

# CODES BY THE SEQUENCER'S RULE
# The band is the highest whose frequency at FINE 256 lies at or below the
# target, moved by one where FINE falls outside 256 to 767, as tune_core
# does. Frequencies come from the replica map as a power law of the replica
# current through the nearest transistor run, with the exponent taken from
# the two runs furthest apart once there are two.

proc predicted_rate {map band fine} {
    global seed_points gamma_guess
    set points [expr {[llength $::points] ? $::points : $seed_points}]
    set current [replica $map $band $fine]
    set nearest {}
    foreach point $points {
        lassign $point point_band point_fine point_rate
        set distance [expr {abs(log([replica $map $point_band $point_fine] / $current))}]
        if {$nearest eq "" || $distance < [lindex $nearest 0]} {
            set nearest [list $distance [replica $map $point_band $point_fine] $point_rate]
        }
    }
    set gamma $gamma_guess
    set currents [lsort -real [lmap point $points {replica $map [lindex $point 0] [lindex $point 1]}]]
    if {[llength $currents] > 1 && [lindex $currents end] / [lindex $currents 0] > 1.03} {
        set low [lindex $points [lsearch -real [lmap point $points {replica $map [lindex $point 0] [lindex $point 1]}] [lindex $currents 0]]]
        set high [lindex $points [lsearch -real [lmap point $points {replica $map [lindex $point 0] [lindex $point 1]}] [lindex $currents end]]]
        set gamma [expr {log([lindex $high 2] / [lindex $low 2]) / log([lindex $currents end] / [lindex $currents 0])}]
    }
    lassign $nearest distance near_current near_rate
    return [expr {$near_rate * pow($current / $near_current, $gamma)}]
}

proc predicted_codes {map target} {
    set low 0
    for {set band 0} {$band < 32} {incr band} {
        if {[predicted_rate $map $band 256] <= $target} {
            set low $band
        }
    }
    set band $low
    for {set move 0} {$move < 2} {incr move} {
        set at_low [predicted_rate $map $band 256]
        set at_high [predicted_rate $map $band 768]
        set fine [expr {round(256 + 512 * log($target / $at_low) / log($at_high / $at_low))}]
        if {$fine < 256 && $band > 0} {
            incr band -1
        } elseif {$fine > 767 && $band < 31} {
            incr band
        } else {
            break
        }
    }
    set fine [expr {max(0, min(1023, $fine))}]

    # One pass of Newton on the interpolated map, which bends with FINE
    set rate [predicted_rate $map $band $fine]
    set slope [expr {([predicted_rate $map $band [expr {min(1023, $fine + 8)}]] - $rate) / 8.0}]
    if {$slope > 0} {
        set fine [expr {max(0, min(1023, round($fine + ($target - $rate) / $slope)))}]
    }
    return [list $band $fine]
}

proc search_codes {map n} {
    global points
    set nsel [expr {$n - 1}]
    set target [expr {$n * 50e6}]
    set tried {}
    for {set pass 0} {$pass < 5} {incr pass} {
        lassign [predicted_codes $map $target] band fine
        if {[list $band $fine] in $tried} {
            break
        }
        lappend tried [list $band $fine]
        lassign [gated_core_near $band $fine $nsel] fine rate win_rise win_fall
        lappend points [list $band $fine $rate]
        if {abs($rate / $target - 1) < 0.001} {
            return [list $band $fine $rate $win_rise $win_fall]
        }
    }
    error "no code within 0.1% of [expr {$target / 1e6}] MHz: band $band fine $fine gives [format %.2f [expr {$rate / 1e6}]] MHz"
}

# STAND-IN FIT
# A sweep of IST on the stand-in core at the N = 12 preset gives its
# frequency against IST. Each band's line from replica current to IST then
# goes through the transistor frequencies at that band's codes.

proc standin_deck {title control divider band fine nsel extra measures stop} {
    global vdd time_step
    return [join [list \
        [preamble $title] \
        [standin_core $control] \
        [standin_divider {*}$divider] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] [code_sources dist 5 12] \
        [code_sources trim 7 64] [code_sources nsel 4 $nsel] \
        "ven_dist en_dist 0 0" "vgate gate 0 $vdd" "valign align 0 0" "vlor lor 0 0" "vref ref 0 0" \
        $extra \
        "xcore ref [nodes band 5] [nodes fine 10] [nodes dist 5] [nodes trim 7] en_dist gate align lor [nodes nsel 4] clko dec miss win timeout ist vdda 0 reatick_core_standin" \
        ".ic v(xcore.mx)=0 v(xcore.r1)=$vdd v(xcore.tap)=0 v(xcore.r3)=$vdd" \
        ".option method=trap" \
        ".control" \
        "set num_threads=1" \
        "tran $time_step $stop" \
        {*}$measures \
        ".endc" \
        ".end"] "\n"]
}

proc standin_sweep {band fine divider levels n} {
    global vdd standin_gain_guess
    set half [expr {$vdd / 2}]
    set pwl [list 0 [lindex $levels 0]]
    set measures {}
    set time 0.0
    set index 0
    foreach level $levels {
        set period [expr {1.0 / ($standin_gain_guess * 1e6 * $level)}]
        if {$index > 0} {
            lappend pwl $time $previous [expr {$time + 50e-12}] $level
        }
        set from [expr {$time + 2 * $period}]
        lappend measures \
            "meas tran first_$index when v(xcore.mx)=$half rise=1 td=$from" \
            "meas tran last_$index when v(xcore.mx)=$half rise=6 td=$from" \
            "let freq_$index = 5 / (last_$index - first_$index)" \
            "print freq_$index"
        set time [expr {$time + 9 * $period}]
        set previous $level
        incr index
    }
    set period [expr {1.0 / ($standin_gain_guess * 1e6 * [lindex $levels 0])}]
    lappend measures "meas tran irep_mean avg v(xcore.irep) from=[expr {2 * $period}] to=$time" "print irep_mean"
    lappend measures {*}[win_measures win $period]
    set deck [standin_deck "reatick stand-in sweep of IST, band $band" sweep $divider $band $fine [expr {$n - 1}] \
        "vist ist 0 pwl([join $pwl { }])" $measures $time]
    set log [run_ngspice standin_sweep_$band $deck]
    set rates {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        lappend rates [value $log freq_$index]
    }
    return [list $rates [value $log irep_mean] [value $log win_rise] [value $log win_fall]]
}

proc standin_check {band fine nsel table divider} {
    set period [expr {1.0 / (($nsel + 1) * 50e6)}]
    set deck [standin_deck "reatick stand-in check, band $band fine $fine" [list fit $table] $divider \
        $band $fine $nsel "" [gated_measures xcore.clk_out win $period] [expr {19 * $period + 3e-9}]]
    set log [run_ngspice standin_${band}_$fine $deck]
    return [list [value $log freq] [value $log win_rise] [value $log win_fall]]
}

# IST for a frequency, from the sweep as a power law between its nearest levels
proc current_for {levels rates rate} {
    set pairs [lsort -real -index 1 [lmap level $levels measured $rates {list $level $measured}]]
    set lower [lindex $pairs 0]
    set upper [lindex $pairs 1]
    for {set index 1} {$index < [llength $pairs]} {incr index} {
        set lower [lindex $pairs [expr {$index - 1}]]
        set upper [lindex $pairs $index]
        if {$rate <= [lindex $upper 1]} {
            break
        }
    }
    lassign $lower level_a rate_a
    lassign $upper level_b rate_b
    set power [expr {log($rate_b / $rate_a) / log($level_b / $level_a)}]
    return [expr {$level_a * pow($rate / $rate_a, 1.0 / $power)}]
}

proc rate_for {levels rates current} {
    set pairs [lsort -real -index 0 [lmap level $levels measured $rates {list $level $measured}]]
    set lower [lindex $pairs 0]
    set upper [lindex $pairs 1]
    for {set index 1} {$index < [llength $pairs]} {incr index} {
        set lower [lindex $pairs [expr {$index - 1}]]
        set upper [lindex $pairs $index]
        if {$current <= [lindex $upper 0]} {
            break
        }
    }
    lassign $lower level_a rate_a
    lassign $upper level_b rate_b
    set power [expr {log($rate_b / $rate_a) / log($level_b / $level_a)}]
    return [expr {$rate_a * pow($current / $level_a, $power)}]
}

# Least-squares line through (replica current, IST)
proc line_fit {pairs} {
    set count [llength $pairs]
    set sum_x 0.0
    set sum_y 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        return [list $mean_y 0.0]
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$mean_y - $slope * $mean_x}] $slope]
}

# LOGIC IN D_COSIM

# Widths of the wrapper's vectors, so that flag and input bits appended at
# the top are carried without naming them here
proc wrapper_widths {} {
    global root
    set handle [open [file join $root rtl cosim reatick_loop_cosim.sv]]
    set text [read $handle]
    close $handle
    set widths {}
    foreach port {IN CODES FLAGS} {
        if {![regexp "(input|output)\\s+logic\\s+\\\[(\\d+):0\\\]\\s+$port\\M" $text -> direction msb]} {
            error "no vector $port in the cosim wrapper"
        }
        lappend widths [expr {$msb + 1}]
    }
    return $widths
}

proc module_parameters {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [regexp -all -inline {parameter\s+(?:int|bit|logic)?\s*(\w+)\s*=} $text]
}

proc logic_decimation {} {
    global root
    set handle [open [file join $root rtl cosim reatick_loop_cosim.sv]]
    set text [read $handle]
    close $handle
    if {![regexp {parameter\s+int\s+DECIMATION\s*=\s*(\d+)} $text -> decimation]} {
        error "no DECIMATION in the cosim wrapper"
    }
    return $decimation
}

# The settling image holds the logic itself, with its own write of N and
# end flag and the divider stand-in, so its parameters reach reatick_loop
# through defparam lines in the run folder.
proc build_logic {name settings {settling 0}} {
    global root dir n_to
    set loop_source [file join $root rtl reatick_loop.sv]
    set wrapper [file join $root rtl cosim reatick_loop_cosim.sv]
    set known [module_parameters [expr {$settling ? $loop_source : $wrapper}]]
    foreach {parameter setting} $settings {
        if {$parameter ni $known} {
            error "the loop logic has no parameter $parameter, which the loop bench needs"
        }
    }
    set vvp [file join $dir $name.vvp]
    if {!$settling} {
        set options {}
        foreach {parameter setting} $settings {
            lappend options -P reatick_loop_cosim.$parameter=$setting
        }
        exec -ignorestderr iverilog -g2012 -o $vvp {*}$options $wrapper $loop_source
        return $vvp
    }
    set handle [open [file join $dir loop_settings.vh] w]
    foreach {parameter setting} $settings {
        puts $handle "defparam loop.$parameter = $setting;"
    }
    close $handle
    exec -ignorestderr iverilog -g2012 -o $vvp -I $dir -s settling_cosim -P settling_cosim.STEP_N=$n_to \
        [file join $root benches lib settling_cosim.sv] [file join $root benches lib divider_standin.sv] $loop_source
    return $vvp
}

# Bridges between the deck and the logic. The bridges drive zero during the
# operating point, so the preset codes are given there as initial conditions
# behind 1 kOhm. Without them the DAC decoupling settles from a wrong bias
# for hundreds of nanoseconds.
proc logic_lines {vvp preset {divider_delays {}}} {
    global vdd cosim_delay
    lassign [wrapper_widths] in_width codes_width flags_width
    # CLKO is the watchdog's ring clock
    set inputs {ref rst dec miss win clko timeout}
    if {$in_width != [llength $inputs]} {
        error "the cosim wrapper's IN vector has $in_width bits, the bench knows [llength $inputs]"
    }
    set inputs [lreverse $inputs]
    set codes [concat [nodes nsel 4] [nodes band 5] [nodes trim 7] [nodes dist 5] [nodes fine 10]]
    if {$codes_width != 31} {
        error "the cosim wrapper's CODES vector has $codes_width bits, the bench knows 31"
    }
    set named {lor ready n_error relock_search n_written}
    set flags {}
    for {set bit [expr {$flags_width - 1}]} {$bit >= 10} {incr bit -1} {
        lappend flags [expr {$bit < 15 ? [lindex $named [expr {$bit - 10}]] : "flag$bit"}]
    }
    lappend flags ref_tick cal_fail state3 state2 state1 state0 lock align gate en_dist

    set lines {}
    set half [expr {$vdd / 2}]
    set digital_inputs [lmap node $inputs {set node ${node}_d}]
    set digital_flags [lmap node $flags {set node ${node}_d}]
    set outputs "\[[lmap node $codes {set node ${node}_d}]\] \[$digital_flags\]"
    if {[llength $divider_delays]} {
        lappend lines [divider_bridges {*}$divider_delays]
        set digital_inputs [concat [divider_digital_inputs] $digital_inputs]
        set outputs "\[[lmap node $codes {set node ${node}_d}]\] \[div_next done_d $digital_flags\]"
        lappend lines "adone \[done_d\] \[done\] from_logic"
    }
    lappend lines \
        "* One threshold, so that a clock crossing it never passes through X, which\n* Icarus would count as a second edge." \
        ".model to_logic adc_bridge(in_low=$half in_high=$half rise_delay=10p fall_delay=10p)" \
        ".model from_logic dac_bridge(out_low=0 out_high=$vdd out_undef=$half t_rise=50p t_fall=50p)" \
        ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=$cosim_delay" \
        "ain \[$inputs\] \[[lmap node $inputs {set node ${node}_d}]\] to_logic" \
        "alogic \[$digital_inputs\] $outputs logic" \
        "acodes \[[lmap node $codes {set node ${node}_d}]\] \[[lmap node $codes {set node ${node}_q}]\] from_logic" \
        "aflags \[[lmap node $flags {set node ${node}_d}]\] \[$flags\] from_logic"
    foreach node $codes {
        lappend lines "r$node ${node}_q $node 1k"
    }
    set levels {}
    foreach entry $preset {
        lassign $entry name width code
        foreach node [nodes $name $width] level [bits $code $width] {
            lappend levels "v($node)=[expr {$level * $vdd}]"
        }
    }
    lappend lines ".ic [join $levels { }]"
    return [join $lines "\n"]
}

proc code_sum {name width} {
    global vdd
    set terms {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend terms "(v($name$bit) gt [expr {$vdd / 2}]) * [expr {1 << $bit}]"
    }
    return "let $name = [join $terms { + }]"
}

set saved_traces {v(ref) v(clko) v(xcore.refg) v(xcore.mx) v(win) v(lock) v(cal_fail) v(ref_tick) v(dec) v(miss) v(en_dist) v(gate) v(align) v(n_written) v(lor) i(vdd) fine dist nsel band}

# RST is released at 60 ns, after the first injection. The EIL's TIMEOUT
# can be high from the operating point until then, and the watchdog takes a
# TIMEOUT that is already high at reset for a time-out and raises LOR.
proc reset_source {} {
    global vdd
    return "vrst rst 0 pwl(0 0 60n 0 60.1n $vdd)"
}

# SETTLING RUN
# The run stops once the logic raises DONE, and stop is only its bound. The
# settling deck takes the default gmin steps. With the DAC stand-in,
# source stepping failed at typ and fast, and the transient operating point
# that followed ran for minutes without an end.

proc settling_run {vvp divider_delays table preset stop} {
    global vdd time_step dir saved_traces
    set deck [join [list \
        [preamble "reatick settling run, stand-in oscillator and divider"] \
        [standin_core [list fit $table]] \
        [reference_source 7.3n] \
        [reset_source] \
        "xcore ref [nodes band 5] [nodes fine 10] [nodes dist 5] [nodes trim 7] en_dist gate align lor [nodes nsel 4] clko dec miss win timeout ist vdda 0 reatick_core_standin" \
        [logic_lines $vvp $preset $divider_delays] \
        ".ic v(xcore.mx)=0 v(xcore.r1)=$vdd v(xcore.tap)=0 v(xcore.r3)=$vdd" \
        ".option method=trap" \
        ".control" \
        "set num_threads=1" \
        "stop when v(done) > [expr {$vdd / 2}]" \
        "tran $time_step $stop" \
        [code_sum fine 10] [code_sum dist 5] [code_sum nsel 4] [code_sum band 5] \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata [file join $dir settling.txt] $saved_traces v(done)" \
        ".endc" \
        ".end"] "\n"]
    run_ngspice settling $deck
    return [file join $dir settling.txt]
}

# TRANSISTOR RUN

proc transistor_deck {title vvp preset ref_delay stop measures} {
    global vdd time_step
    return [join [list \
        [preamble $title] \
        [reference_source $ref_delay] \
        [reset_source] \
        [core_line] \
        [logic_lines $vvp $preset] \
        [ring_start] \
        ".option method=trap gminsteps=0" \
        ".control" \
        "set num_threads=1" \
        "tran $time_step $stop" \
        {*}$measures \
        ".endc" \
        ".end"] "\n"]
}

# The logic starts in lock and does not realign, so REF must meet the
# ring's first window. The deck without REF gives the CLKO falling edge that
# the first window would inject; the operating point is the same as in the
# run, because REF is low at time zero in both. REF then comes the injection
# delay before that edge and a tenth of a ring period late, inside the
# capture range on its late side.
proc first_window {vvp preset} {
    global vdd
    set half [expr {$vdd / 2}]
    set period [expr {1.0 / 600e6}]
    set deck [transistor_deck "reatick transistor run, first window" $vvp $preset 1e-6 [expr {18 * $period + 3e-9}] \
        [list "meas tran win_up when v(win)=$half rise=1 td=3n" \
              "meas tran edge when v(clko)=$half fall=1 td=\$&win_up" \
              "print edge"]]
    return [value [run_ngspice first_window $deck] edge]
}

proc transistor_run {vvp preset ref_delay stop} {
    global dir saved_traces
    set deck [transistor_deck "reatick transistor run, started in lock" $vvp $preset $ref_delay $stop \
        [list [code_sum fine 10] [code_sum dist 5] [code_sum nsel 4] [code_sum band 5] \
              "set wr_singlescale" "set wr_vecnames" \
              "wrdata [file join $dir transistor.txt] $saved_traces"]]
    run_ngspice transistor $deck
    return [file join $dir transistor.txt]
}

# Fixed codes and ALIGN as the logic drives it after reset: low at first,
# since the divider holds WIN high from an operating point under ALIGN and
# nothing would inject, then high over two REF edges. DEC of the next two
# windows in frequency mode is read just after the REF falling edge that the
# logic would take it on, and MISS with it. The deck takes the gated decks'
# teraohm shunt, because its operating point at typ, band 23, FINE 519 fell
# into a transient operating point that did not finish.
proc sign_piece {name band fine dist trim} {
    global vdd time_step tref core_op_options
    set half [expr {$vdd / 2}]
    set first_edge 5e-9
    set align_start [expr {$first_edge + 0.5 * $tref}]
    set align_end [expr {$first_edge + 2.5 * $tref}]
    set stop [expr {$first_edge + 4.65 * $tref}]
    set reads {}
    foreach window {1 2} {
        set at [expr {$first_edge + ($window + 2.5) * $tref + 0.2e-9}]
        lappend reads "meas tran dec_$window find v(dec) at=$at" "meas tran miss_$window find v(miss) at=$at"
    }
    set ref_edge [expr {$first_edge + 3 * $tref + 50e-12}]
    lappend reads "meas tran injected when v(clko)=$half fall=1 td=[expr {$ref_edge + 0.3e-9}]" \
        "let injection_delay = injected - $ref_edge" "print injection_delay"
    set deck [join [list \
        [preamble "reatick transistor sign check, FINE $fine"] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] [code_sources dist 5 $dist] \
        [code_sources trim 7 $trim] [code_sources nsel 4 11] \
        "ven_dist en_dist 0 0" "vgate gate 0 0" "vlor lor 0 0" \
        "valign align_s 0 pwl(0 0 $align_start 0 [expr {$align_start + 100e-12}] $vdd $align_end $vdd [expr {$align_end + 100e-12}] 0)" \
        "ralign align_s align 1k" \
        [reference_source $first_edge] \
        [core_line] \
        [ring_start] \
        ".option method=trap $core_op_options rshunt=1e12" \
        ".control" \
        "set num_threads=1" \
        "tran $time_step $stop" \
        {*}$reads \
        ".endc" \
        ".end"] "\n"]
    set log [run_ngspice $name $deck]
    return [list [expr {[value $log dec_1] > $half}] [expr {[value $log dec_2] > $half}] \
        [expr {[value $log miss_1] > $half || [value $log miss_2] > $half}] [value $log injection_delay]]
}

# FIGURES OF A RUN

proc run_figures {args} {
    global root
    if {[catch {exec python3 [file join $root measure loop_figures.py] {*}$args} output]} {
        regsub {child process exited abnormally$} $output {} output
        return [list 0 [string trim $output]]
    }
    return [list 1 [string trim $output]]
}

proc figure_values {text} {
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name number]} {
            dict set values $name $number
        }
    }
    return $values
}

