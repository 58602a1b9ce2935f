# Injection cases on the whole loaded core: capture range, stopped reference,
# GATE and LOR mid-window, and edges after E2 against DIST. Sourced after
# benches/lib/core.tcl, which sets the corner, the deck pieces and tune_core.

set injection_started [clock milliseconds]

# SCHEDULE

# Piecewise-linear levels from a list of (time level) changes, 100 ps edges
proc levels {changes start} {
    global vdd
    set points [list 0 [expr {$start * $vdd}]]
    set level $start
    set last 0
    foreach {at next} $changes {
        if {$at < $last} {
            error "source changes out of order at $at s"
        }
        set last [expr {$at + 100e-12}]
        if {$next == $level} {
            continue
        }
        lappend points $at [expr {$level * $vdd}] [expr {$at + 100e-12}] [expr {$next * $vdd}]
        set level $next
    }
    return "pwl([join $points { }])"
}

# Every REF period is one case. Times are offsets from the nominal REF edge,
# in ring periods. The lock phase follows every phase step, so a capture case
# moves one edge alone. A REF period costs 50 N time steps, so N = 12 gets the
# shorter list. The stop, GATE and LOR cases run at two phases each, or at
# DCO_STOP_PHASES phases across the window, which takes about 15 minutes of
# simulation a corner for eight.
proc injection_cases {n tring {phases 2}} {
    set cases {}

    # The divider starts anywhere in its count of up to 16, so ALIGN holds
    # until a REF edge comes at least 16 ring periods after the start.
    for {set k 0} {$k < 1 + int(ceil(16.0 / $n))} {incr k} {
        lappend cases {align 0}
    }
    lappend cases {dist 0} {dist 12} {dist 23}

    # A DIST step can lose lock where the window opens close to REF (slow
    # corner), so every section after it starts from a realignment.
    lappend cases {realign 0}

    # Early capture. The edge moves alone, so the next edge is late by as much
    # and is caught on the wide late side. Each REF period is 0.3% long, so an
    # edge comes 0.003 N T late before any step. The steps are set in ps,
    # because the fire path is fixed in time.
    if {$n >= 9} {
        set early_ps {60}
        set late_steps {0.40}
    } else {
        set early_ps {60 120}
        set late_steps {0.30 0.45}
    }
    foreach offset $early_ps {
        set step [expr {$offset * 1e-12 / $tring + 0.003 * $n}]
        lappend cases [list early [format %.4f $step]] {lock 0}
    }

    # REF stopped high after an edge inside the window, and stopped low after
    # a fall inside the window. Each is followed by one window without an edge.
    if {$phases == 2} {
        lappend cases {realign 0} {high 0.10} {held 0.10} {low 0.15} {held 0}
        lappend cases {gate -0.15} {gate 0.15} {lor 0.0} {lor 0.30} {lock 0}
        return [concat $cases [late_cases $late_steps]]
    }

    # Phases across the window, in ring periods from the nominal REF edge. A
    # late REF edge that the window may or may not take leaves the ring's
    # phase unknown, so every stop high ends in a realignment.
    set step [expr {0.8 / $phases}]
    lappend cases {realign 0}
    for {set k 0} {$k < $phases} {incr k} {
        set late [format %.3f [expr {$k * 0.4 / $phases}]]
        set fall [format %.3f [expr {0.1 + $k * 0.4 / $phases}]]
        lappend cases [list high $late] [list held $late] {realign 0}
        lappend cases [list low $fall] {held 0}
    }

    # GATE and LOR: one change a window, on and off in turn
    for {set k 0} {$k < $phases} {incr k} {
        lappend cases [list gate [format %.3f [expr {-0.35 + $k * $step}]]]
    }
    for {set k 0} {$k < $phases} {incr k} {
        lappend cases [list lor [format %.3f [expr {-0.35 + $k * $step}]]]
    }
    lappend cases {realign 0} {lock 0}
    return [concat $cases [late_cases $late_steps]]
}

proc late_cases {late_steps} {
    set cases {}

    # Late capture last, because a late step that misses leaves the ring unlocked
    foreach step $late_steps {
        lappend cases [list late $step]
    }
    return $cases
}

# Source lines and the case table for ring period tring
proc injection_sources {tring tref cases} {
    set first 5e-9
    set phase 0.0
    set ref {}
    set align {}
    set gate {}
    set lor {}
    set dist {}
    set gate_level 0
    set lor_level 0
    set table {}
    set align_end 0
    set k 0
    foreach case $cases {
        lassign $case kind value
        set nominal [expr {$first + $k * $tref}]
        switch -- $kind {
            late { set phase [expr {$phase + $value * $tring}] }
            held { set resume [expr {($value + 0.2) * $tring}] }
        }
        set edge [expr {$nominal + $phase}]
        set start [expr {$edge - 0.5 * $tref}]
        set stop [expr {$edge + 0.5 * $tref}]
        if {$kind eq "early"} {
            set edge [expr {$edge - $value * $tring}]
        }
        if {$kind ne "dist" && [llength $dist] && [lindex $dist end] != 12} {
            lappend dist $start 12
        }
        switch -- $kind {
            high {
                set edge [expr {$edge + $value * $tring}]
                lappend ref $edge 1
            }
            held {
                # REF falls far from any window. The next edge comes late by
                # 0.2 T plus any shift that the stopped edge injected, so it
                # lands inside the wide late side whatever the ring did.
                lappend ref [expr {$edge + 0.5 * $tref}] 0
                set phase [expr {$phase + $resume}]
            }
            low {
                lappend ref $edge 1 [expr {$edge + $value * $tring}] 0
            }
            gate {
                set gate_level [expr {1 - $gate_level}]
                lappend gate [expr {$edge + $value * $tring}] $gate_level
                lappend ref $edge 1 [expr {$edge + 0.5 * $tref}] 0
            }
            lor {
                set lor_level [expr {1 - $lor_level}]
                lappend lor [expr {$edge + $value * $tring}] $lor_level
                lappend ref $edge 1 [expr {$edge + 0.5 * $tref}] 0
            }
            realign {
                lappend align $start 1 $stop 0
                lappend ref $edge 1 [expr {$edge + 0.5 * $tref}] 0
            }
            align {
                set align_end [expr {$edge + 0.5 * $tref}]
                lappend ref $edge 1 [expr {$edge + 0.5 * $tref}] 0
            }
            dist {
                lappend dist $start $value
                lappend ref $edge 1 [expr {$edge + 0.5 * $tref}] 0
            }
            default {
                lappend ref $edge 1 [expr {$edge + 0.5 * $tref}] 0
            }
        }
        lappend table [format "%s %.6g %.6g %.6g %.6g" $kind $value $start $stop $edge]
        incr k
    }

    # ALIGN rises half a reference period in, as the logic raises it on a
    # running divider. A divider that starts under ALIGN settles with WIN held
    # high, and the EIL never opens.
    set align [linsert $align 0 [expr {$first + 0.5 * $tref}] 1 $align_end 0]
    set lines [list "vref ref_s 0 [levels $ref 0]" "rref ref_s ref 200"]
    lappend lines "valign align_s 0 [levels [lsort -real -stride 2 -index 0 $align] 0]" "ralign align_s align 1k"
    lappend lines "vgate gate_s 0 [levels $gate 0]" "rgate gate_s gate 1k"
    lappend lines "vlor lor_s 0 [levels $lor 0]" "rlor lor_s lor 1k"
    foreach bit {4 3 2 1 0} {
        set changes {}
        foreach {at code} $dist {
            lappend changes $at [expr {($code >> $bit) & 1}]
        }
        lappend lines "vdist$bit dist${bit}_d 0 [levels $changes [expr {(12 >> $bit) & 1}]]" "rdist$bit dist${bit}_d dist$bit 1k"
    }
    return [list [join $lines "\n"] [join $table "\n"] $stop]
}

# RUN

# The reference period is N free-running periods plus 0.3%, as if the ring
# ran 0.3% fast. The search leaves the ring up to 0.2% either way, and a
# ring that is slow by more than the early side corrects loses lock.
#
# The operating point of the whole core can settle with WIN at mid-rail and
# REFG and SEL high (fast, N = 6), which holds MX low for good, so the deck
# starts with the window closed.
proc injection_run {n band fine rate} {
    global vdd dir
    set nsel [expr {$n - 1}]
    set tring [expr {1.0 / $rate}]
    set tref [expr {1.003 * $n * $tring}]
    set phases 2
    if {[info exists ::env(DCO_STOP_PHASES)]} {
        set phases $::env(DCO_STOP_PHASES)
    }
    set cases [injection_cases $n $tring $phases]
    lassign [injection_sources $tring $tref $cases] sources table stop
    set waves [file join $dir injection_n$n.txt]
    set handle [open [file join $dir injection_n$n.cases] w]
    puts $handle $table
    close $handle

    set deck [join [list \
        [preamble "reatick injection cases, N $n, band $band fine $fine"] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] \
        [code_sources trim 7 64] [code_sources nsel 4 $nsel] \
        "ven_dist en_dist 0 0" \
        $sources \
        [core_line] \
        [ring_start] \
        ".ic v(win)=0 v(xcore.sel)=0 v(xcore.refg)=0" \
        ".option method=trap klu" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran [expr {$tring / 50}] $stop" \
        "let r1 = v(xcore.xdco.r1)" \
        "let r2 = v(xcore.tap)" \
        "let r3 = v(xcore.xdco.r3)" \
        "let r4 = v(xcore.clk_out)" \
        "let mx = v(xcore.mx)" \
        "let refg = v(xcore.refg)" \
        "let vdd = v(vdda)" \
        "wrdata $waves v(ref) refg mx r1 r2 r3 r4 v(clko) vdd v(dist4) v(dist3) v(dist2) v(dist1) v(dist0) v(win) v(xcore.sel) v(xcore.pulse) v(miss)" \
        ".endc" \
        ".end"] "\n"]
    run_ngspice injection_n$n $deck
    return [list $waves [file join $dir injection_n$n.cases]]
}

# CODES

# The tuning part of the same bench leaves its chosen codes in its figures and
# the core frequency at those codes in a values file of its own. Its check runs
# the divider at N = 12, which loads the ring as any other N does.
proc injection_codes {n} {
    global dir dco_codes
    if {[info exists dco_codes($n)]} {
        return $dco_codes($n)
    }
    if {[info exists ::tuning::out]
            && [regexp -line "^band_n$n = (\\d+)" $::tuning::out -> band]
            && [regexp -line "^fine_n$n = (\\d+)" $::tuning::out -> fine]} {
        set path [file join $dir core_${band}_$fine.values]
        if {[catch {open $path} handle]} {
            error "no core frequency from the tuning part at band $band fine $fine: $handle"
        }
        set log [read $handle]
        close $handle
        return [list $band $fine [value $log freq]]
    }
    return [tune_core $n]
}

set injection_files {}
foreach n {12 6} {
    lassign [injection_codes $n] band fine rate
    puts [format "# injection N %d: band %d fine %d, %.2f MHz free-running" $n $band $fine [expr {$rate / 1e6}]]
    lappend injection_files $n {*}[injection_run $n $band $fine $rate]
}

if {[catch {exec python3 [file join $root measure half_period.py] {*}$injection_files} report]} {
    error "half_period.py failed: $report"
}
puts $report
puts "injection_wall_s = [format %.1f [expr {([clock milliseconds] - $injection_started) / 1000.0}]]"
