# Deck pieces shared by the command benches. Every deck includes the corner's
# header and the listed leaf netlists that signoff writes.

set root [pwd]
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set fref 50e6
set tref [expr {1.0 / $fref}]

# Operating point of the free-running core decks. Source stepping alone is
# fastest, but at some codes of the fast corner it falls into a transient op
# that does not finish, so benches that tune across many codes use the
# default gmin steps.
set core_op_options "gminsteps=0"

# CODES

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

# Static code inputs through 1 kOhm, as a register output would drive them
proc code_sources {name width value} {
    global vdd
    set lines {}
    foreach node [nodes $name $width] level [bits $value $width] {
        lappend lines "v$node ${node}_d 0 [expr {$level * $vdd}]" "r$node ${node}_d $node 1k"
    }
    return [join $lines "\n"]
}

# Code inputs that step once, as the logic changes a code on REF falling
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

# DECKS

proc core_line {} {
    return "xcore ref [nodes band 5] [nodes fine 10] [nodes dist 5] [nodes trim 7] en_dist gate align lor [nodes nsel 4] clko dec miss win timeout vdda 0 reatick_core"
}

# A configuration that lists only some cells names the rest, which stay
# schematic, in fixture_cells.
set fixture_cells {}

proc preamble {title} {
    global header netlist root vdd fixture_cells
    return [join [list \
        $title \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        {*}[lmap cell $fixture_cells {format {.include "%s"} [file join $root build netlist $cell.spice]}] \
        ".include \"$root/spice/dco.spice\"" \
        ".include \"$root/spice/esed.spice\"" \
        ".include \"$root/spice/reatick.spice\"" \
        "vdd vdda 0 $vdd" \
        "* tile clock load" \
        "xload clko 0 cap_cmim w=11.5u l=11.5u m=1" \
        ] "\n"]
}

# A kick on the ring nodes starts the ring from its operating point. Source
# stepping alone settles the divider and latch states, which have several.
proc ring_start {} {
    global vdd
    return ".ic v(xcore.mx)=0 v(xcore.xdco.r1)=$vdd v(xcore.tap)=0 v(xcore.xdco.r3)=$vdd"
}

# REF through 200 Ohm with 100 ps edges
proc reference_source {delay} {
    global vdd tref
    set half [expr {$tref / 2 - 100e-12}]
    return "vref ref_s 0 pulse(0 $vdd $delay 100p 100p $half $tref)\nrref ref_s ref 200"
}

# Wall time of every ngspice run, in minutes, by run name
set run_minutes [dict create]

# Where every stepping fails, ngspice runs a transient operating point of
# 10 us in 100 ns steps by default, which on a ring oscillator can run for
# hours. One nanosecond in 10 ps steps ends it. Its first three flags
# override the deck's own gmin and source stepping options, so they follow
# the deck.
proc bounded_optran {deck} {
    set gmin [expr {[string match "*gminsteps=0*" $deck] ? 0 : 1}]
    return [string map [list "\n.control\n" "\n.control\noptran 1 $gmin 1 10p 1n 0\n"] $deck]
}

# Messages of an operating point that failed; ngspice writes them on stderr
# before the analysis starts.
set op_failure {operating point could not be simulated|Transient op (started|failed)}

# One ngspice run of a deck, after every file it appends to is cut back. An
# attempt whose operating point fails is stopped there, before its analysis.
proc ngspice_attempt {deck path log_path appended failed_name} {
    global op_failure
    upvar $failed_name failed
    dict for {file size} $appended {
        if {[file exists $file]} {
            set handle [open $file r+]
            chan truncate $handle $size
            close $handle
        }
    }
    set handle [open $path w]
    puts $handle [bounded_optran $deck]
    close $handle
    set output [open $log_path w]
    set run [open |[list ngspice -b $path 2>@1] r]
    set stopped 0
    while {[gets $run line] >= 0} {
        puts $output $line
        if {!$stopped && [regexp $op_failure $line]} {
            exec kill {*}[pid $run]
            set stopped 1
        }
    }
    close $output
    set failed [expr {[catch {close $run}] || $stopped}]
    set handle [open $log_path]
    set log [read $handle]
    close $handle
    return $log
}

# A measure named in may_fail may fail without failing the run; the deck
# must then test for its value itself.
proc run_ngspice {name deck {may_fail {}}} {
    global dir run_minutes op_failure
    set started [clock milliseconds]

    # 1 TOhm a node lets source stepping finish on most whole-core decks; it
    # moves the DC currents by a few ppm.
    regsub -all -line {^(\.option .*gminsteps=0)$} $deck {\1 rshunt=1e12} deck

    # OPERATING POINT ATTEMPTS
    # Newton's method still fails at a few codes and corners, and another
    # node shunt or the default gmin steps then converge. A transient
    # operating point only ends an attempt: on the whole core it leaves the
    # bias lines far from their DC state (the ring 5% fast after 1 ns and 4%
    # slow after 100 ns, band 18 at fast).
    # Shunts below 1e12 ohm move the DAC's weak currents: with 1e11 a DCO
    # anchor at fast, -40 C ran 8% slow.
    set attempts [list $deck]
    if {[string match "*gminsteps=0*" $deck]} {
        lappend attempts [string map {"rshunt=1e12" "rshunt=1e13"} $deck]
        lappend attempts [string map {" rshunt=1e12" ""} $deck]
        lappend attempts [string map {" gminsteps=0" ""} $deck]
        lappend attempts [string map {"rshunt=1e12" "rshunt=1e14"} $deck]
    } else {
        foreach shunt {1e12 1e13 1e14} {
            lappend attempts [string map [list "\n.control\n" "\n.option rshunt=$shunt\n.control\n"] $deck]
        }
    }
    # A failed attempt may have appended figures before it stopped, so every
    # file the deck appends to is cut back before the next attempt.
    set appended [dict create]
    foreach {match file} [regexp -all -inline {>>\s*(\S+)} $deck] {
        dict set appended $file [expr {[file exists $file] ? [file size $file] : 0}]
    }

    set path [file join $dir $name.sp]
    set log_path [file join $dir $name.log]
    foreach attempt $attempts {
        set log [ngspice_attempt $attempt $path $log_path $appended failed]
        if {![regexp $op_failure $log]} {
            break
        }
    }
    if {[regexp $op_failure $log]} {
        error "no operating point for $name in [llength $attempts] attempts: see $log_path"
    }

    # TIME STEP ATTEMPTS
    # The DCO bench's injection cases at fast (N = 6, band 5, FINE 528) stopped
    # on a time step too small at 249 ns; the same deck ran through without
    # KLU, or with an absolute current tolerance of 10 pA.
    if {[regexp -nocase {timestep too small} $log]} {
        set retries {}
        if {[string match "* klu*" $attempt]} {
            lappend retries [string map {" klu" ""} $attempt]
        }
        lappend retries [regsub -line {^(\.option .*)$} $attempt {\1 abstol=1e-11}]
        foreach retry $retries {
            set log [ngspice_attempt $retry $path $log_path $appended failed]
            if {![regexp -nocase {timestep too small} $log] && ![regexp $op_failure $log]} {
                break
            }
        }
    }

    dict set run_minutes $name [expr {([clock milliseconds] - $started) / 60000.0}]
    if {$failed} {
        error "ngspice failed on $name: see $log_path"
    }
    foreach line [split [string map {"\r" "\n"} $log] "\n"] {
        if {[regexp {^\s*Error: measure\s+(\S+)} $line -> measure] && $measure in $may_fail} {
            continue
        }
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

# FREE-RUNNING FREQUENCY OF THE WHOLE CORE

# Injection gated, so the EIL, divider, pulse generator, dac_dist and ESED
# load the ring nodes as they do in the loop. The ring runs about 0.1% faster
# with a 33 ps maximum step than with 40 ps (typ, band 23), so a run that
# presets a loop takes the loop's own step; the code table keeps 40 ps.
proc core_frequency {band fine nsel {step 40e-12}} {
    global vdd core_op_options
    set target [expr {($nsel + 1) * 50e6}]

    # The first cycles run up to 0.3% off while the DAC lines settle to the
    # ring's switching, so the count starts at the tenth rising edge. A band
    # far below the target needs a longer run, tried only when the short one
    # ends too soon.
    foreach span {1 2 4} {
        set deck [join [list \
            [preamble "reatick core free-running frequency, band $band fine $fine"] \
            [code_sources band 5 $band] [code_sources fine 10 $fine] [code_sources dist 5 12] \
            [code_sources trim 7 64] [code_sources nsel 4 $nsel] \
            "ven_dist en_dist 0 0" "vgate gate 0 $vdd" "valign align 0 0" "vlor lor 0 0" \
            "vref ref 0 0" \
            [core_line] \
            [ring_start] \
            ".option method=trap $core_op_options" \
            ".control" \
            "set num_threads=1" \
            "tran $step [expr {$span * 24.0 / $target + 6e-9}]" \
            "meas tran tstart when v(xcore.clk_out)=[expr {$vdd / 2}] rise=10" \
            "meas tran tstop when v(xcore.clk_out)=[expr {$vdd / 2}] rise=22" \
            "if tstop > 0" \
            "let freq = 12 / (tstop - tstart)" \
            "else" \
            "let freq = 0" \
            "end" \
            "print freq" \
            ".endc" \
            ".end"] "\n"]
        set rate [value [run_ngspice core_${nsel}_${band}_$fine $deck tstop] freq]
        if {$rate > 0} {
            return $rate
        }
    }
    error "core at band $band fine $fine made fewer than 22 rising edges in [expr {4 * 24.0 / $target + 6e-9}] s"
}

# A run already made at the same codes and step gives the same deck and the
# same figure, so it is read back and not run again.
set core_rates [dict create]
proc core_rate_once {band fine nsel step} {
    global core_rates
    set key [list $band $fine $nsel $step]
    if {![dict exists $core_rates $key]} {
        dict set core_rates $key [core_frequency $band $fine $nsel $step]
    }
    return [dict get $core_rates $key]
}

# Codes for N x 50 MHz by the sequencer's rule, all on the whole core: BAND
# with FINE at a quarter of its span, then FINE by secant steps to within
# 0.1%, moving one band if FINE ends outside a quarter of either end.
# The band is the highest whose FINE 256 runs at or below the target. A
# start band, from the code table, is taken when it and the band above it
# bracket the target, which is the band the search would find, in two runs
# in place of five. Otherwise the whole search runs.
proc tune_core {n {step 40e-12} {start {}}} {
    set nsel [expr {$n - 1}]
    set target [expr {$n * 50e6}]
    set low 0
    set high 31
    if {$start ne "" && [core_rate_once $start 256 $nsel $step] <= $target
            && ($start == 31 || [core_rate_once [expr {$start + 1}] 256 $nsel $step] > $target)} {
        set low $start
        set high $start
    }
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[core_rate_once $middle 256 $nsel $step] <= $target} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    set band $low
    for {set move 0} {$move < 2} {incr move} {
        set codes [list 256 768]
        set rates [list [core_rate_once $band 256 $nsel $step] [core_rate_once $band 768 $nsel $step]]
        for {set pass 0} {$pass < 4} {incr pass} {
            lassign [lrange $codes end-1 end] code_a code_b
            lassign [lrange $rates end-1 end] rate_a rate_b
            set slope [expr {($rate_b - $rate_a) / double($code_b - $code_a)}]
            if {$slope <= 0} {
                error "fine code does not raise the frequency in band $band"
            }
            set fine [expr {max(0, min(1023, round($code_b + ($target - $rate_b) / $slope)))}]
            if {$fine == $code_b} {
                break
            }
            lappend codes $fine
            lappend rates [core_rate_once $band $fine $nsel $step]
            if {abs([lindex $rates end] / $target - 1) < 0.001} {
                break
            }
        }
        set fine [lindex $codes end]
        set rate [lindex $rates end]
        if {$fine < 256 && $band > 0} {
            incr band -1
        } elseif {$fine > 767 && $band < 31} {
            incr band
        } else {
            break
        }
    }
    if {abs($rate / $target - 1) >= 0.001} {
        error "no code within 0.1% of [expr {$target / 1e6}] MHz: band $band fine $fine gives [format %.2f [expr {$rate / 1e6}]] MHz"
    }
    return [list $band $fine $rate]
}

# DCDL TRIM FROM GATED WINDOWS

# DEC of the last gated window in each ESED mode, the whole core running free.
# The run takes the closed loop's maximum step, a fiftieth of the target
# period, because the ring's period and the DCDL's delay both move with it.
proc gated_decisions {band fine trim_freq trim_dist nsel} {
    global vdd tref
    set switch [expr {2.2 * $tref}]
    set step [expr {$tref / ($nsel + 1) / 50}]
    set deck [join [list \
        [preamble "reatick gated decisions, trims $trim_freq and $trim_dist"] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] [code_sources dist 5 12] \
        [stepped_sources trim 7 $trim_freq $trim_dist $switch] [code_sources nsel 4 $nsel] \
        "ven_dist en_dist 0 pwl(0 0 $switch 0 [expr {$switch + 100e-12}] $vdd)" \
        "vgate gate 0 $vdd" "valign align 0 0" "vlor lor 0 0" \
        [reference_source 5n] \
        [core_line] \
        [ring_start] \
        "* Where source stepping fails, ngspice falls back on a transient operating\n* point, which ran for over half an hour at typ. 1 TOhm a node lets source\n* stepping finish." \
        ".option method=trap gminsteps=0 rshunt=1e12" \
        ".control" \
        "set num_threads=1" \
        "tran $step [expr {4.2 * $tref}]" \
        "meas tran dec_freq find v(dec) at=[expr {$switch - 0.1e-9}]" \
        "meas tran dec_dist find v(dec) at=[expr {4.2 * $tref - 0.1e-9}]" \
        "meas tran windows_freq pp v(win) from=[expr {0.7 * $tref}] to=$switch" \
        "meas tran windows_dist pp v(win) from=[expr {$switch + 0.7 * $tref}] to=[expr {4.2 * $tref}]" \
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
proc calibrate_trims {band fine nsel} {
    set trim_freq 64
    set trim_dist 64
    foreach step {32 16 8 4 2 1 1} {
        lassign [gated_decisions $band $fine $trim_freq $trim_dist $nsel] long_freq long_dist
        set trim_freq [expr {max(0, min(127, $trim_freq + ($long_freq ? -$step : $step)))}]
        set trim_dist [expr {max(0, min(127, $trim_dist + ($long_dist ? -$step : $step)))}]
    }
    return [list $trim_freq $trim_dist]
}
