#!/usr/bin/env tclsh
source [file join [pwd] benches lib core.tcl]
set started [clock milliseconds]
set python python3

source [file join [pwd] benches lib codes.tcl]

# The whole core at slow finds no operating point by source stepping alone,
# and the transient operating point after it outlasts the bench's time-out.
# Gmin steps ahead of source stepping let it finish in about 20 s.
set core_op_options ""

proc codes_for {n} {
    global codes corner
    foreach {size band fine} [dict get $codes $corner] {
        if {$size == $n} {
            return [list $band $fine]
        }
    }
    error "no codes for N = $n at $corner"
}

set kicks 30
set kick_charge 3e-15
set kick_width 20e-12
set kick_spacing 2    ;# ring cycles between kicks, plus a thirtieth to sweep the phase
set settle 18e-9
set noise_points 10

# IMPULSE SENSITIVITY

# Charge kicks on R1 of the whole core with injection gated. The current
# source is the bench's probe, outside the IP.
proc isf_deck {band fine period} {
    global vdd dir kicks kick_charge kick_width kick_spacing settle core_op_options
    set peak [expr {2 * $kick_charge / $kick_width}]
    set spacing [expr {($kick_spacing + 1.0 / $kicks) * $period}]
    set points [list 0 0]
    set times {}
    for {set kick 0} {$kick < $kicks} {incr kick} {
        set at [expr {$settle + $kick * $spacing}]
        lappend times $at
        lappend points [expr {$at - $kick_width / 2}] 0 $at $peak [expr {$at + $kick_width / 2}] 0
    }
    set stop [expr {$settle + $kicks * $spacing + 2 * $period}]

    set handle [open [file join $dir isf_kicks.txt] w]
    puts $handle "charge $kick_charge"
    puts $handle "period_estimate $period"
    foreach at $times {
        puts $handle "kick $at"
    }
    close $handle

    return [join [list \
        [preamble "reatick core, charge kicks on R1, band $band fine $fine"] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] [code_sources dist 5 12] \
        [code_sources trim 7 64] [code_sources nsel 4 11] \
        "ven_dist en_dist 0 0" "vgate gate 0 $vdd" "valign align 0 0" "vlor lor 0 0" \
        "vref ref 0 0" \
        [core_line] \
        "ikick 0 xcore.xdco.r1 pwl([join $points { }])" \
        [ring_start] \
        ".option method=trap $core_op_options" \
        ".control" \
        "set num_threads=1" \
        "tran 25p $stop 0 25p" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata [file join $dir isf.txt] v(xcore.mx) v(xcore.xdco.r1) v(xcore.tap) v(xcore.xdco.r3) v(xcore.clk_out)" \
        ".endc" \
        ".end"] "\n"]
}

# STAGE NOISE AND STARVE CURRENT

# Noise vectors of the stage's own transistors, named as ngspice names the
# kit's device inside each instance
proc stage_noise_vectors {} {
    set handle [open $::netlist]
    set lines [split [read $handle] "\n"]
    close $handle
    set inside 0
    set vectors {}
    foreach line $lines {
        set fields [string tolower $line]
        if {[lrange $fields 0 1] eq {.subckt ring_stage}} {
            set inside 1
        } elseif {$inside && [lindex $fields 0] eq ".ends"} {
            break
        } elseif {$inside && [string match x* [lindex $fields 0]] && [string match sg13_lv_?mos [lindex $fields 5]]} {
            lappend vectors "onoise_n.xstage.[lindex $fields 0].n[lindex $fields 5]"
        }
    }
    if {[llength $vectors] == 0} {
        error "no transistors in ring_stage"
    }
    return $vectors
}

# One ring stage on the DAC's bias at the code, loaded by the next stage,
# with its input and output held by sources at one bias point of the cycle.
# The output source's current, copied to a voltage by a unity CCVS, is the
# stage's short-circuit current noise in A/sqrt(Hz). A resistor in its place
# would add its own thermal noise, far above the stage's. Each of the stage's
# own transistors is written beside it, and the rest comes from the bias lines.
proc noise_deck {band fine points} {
    global vdd dir
    set own [stage_noise_vectors]
    set lines [list \
        "reatick ring stage noise at the cycle's bias points, band $band fine $fine" \
        ".include \"$::header\"" ".include \"$::netlist\"" \
        "vdd vdda 0 $vdd" \
        [code_sources band 5 $band] [code_sources fine 10 $fine] \
        "xbias iref ifix vdda 0 bias" \
        "xdac [nodes band 5] [nodes fine 10] iref vbp vbn vbpd vbnd vdda 0 dac_starve" \
        "vin in 0 dc [expr {$vdd / 2}] ac 0" \
        "xstage in out vbp vbn vdda 0 ring_stage" \
        "xnext out next vbp vbn vdda 0 ring_stage" \
        "vhold out 0 dc [expr {$vdd / 2}]" \
        "hsense sense 0 vhold 1" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames"]

    # noise at every bias point of the cycle
    set index 0
    foreach point $points {
        lassign $point vin vout
        lappend lines \
            "alter vin dc = $vin" \
            "alter vhold dc = $vout" \
            "noise v(sense) vin dec 2 1e3 1e10 1" \
            "setplot noise[expr {2 * $index + 1}]" \
            "wrdata [file join $dir noise_$index.txt] onoise_spectrum $own"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# Charging and discharging currents of a stage with its output held at
# mid-supply, at each code listed, then at a higher temperature and at a
# higher supply. The ring's frequency follows 1 / (1/Ip + 1/In) / VDD.
proc current_deck {entries shift} {
    global vdd dir
    set lines [list "reatick stage currents at the codes of N = 6 and 12" \
        ".include \"$::header\"" ".include \"$::netlist\"" "vdd vdda 0 $vdd"]
    foreach {tag band fine} $entries {
        lappend lines \
            [string map [list band band${tag}_] [code_sources band 5 $band]] \
            [string map [list fine fine${tag}_] [code_sources fine 10 $fine]] \
            "xbias$tag iref$tag ifix$tag vdda 0 bias" \
            "xdac$tag [nodes band${tag}_ 5] [nodes fine${tag}_ 10] iref$tag vbp$tag vbn$tag vbpd$tag vbnd$tag vdda 0 dac_starve" \
            "vlow$tag low$tag 0 0" "vhigh$tag high$tag 0 $vdd" \
            "xup$tag low$tag up$tag vbp$tag vbn$tag vdda 0 ring_stage" \
            "xdown$tag high$tag down$tag vbp$tag vbn$tag vdda 0 ring_stage" \
            "vup$tag up$tag 0 [expr {$vdd / 2}]" "vdown$tag down$tag 0 [expr {$vdd / 2}]"
    }
    lappend lines ".control" "set num_threads=1"
    set conditions [list \
        nominal {} \
        supply [list "alter vdd dc = [expr {1.03 * $vdd}]"] \
        temperature [list "alter vdd dc = $vdd" "option temp = [expr {$::env(SIGNOFF_TEMP) + $shift}]"]]
    foreach {condition commands} $conditions {
        lappend lines {*}$commands "op"
        foreach {tag band fine} $entries {
            lappend lines "print abs(i(vup$tag)) abs(i(vdown$tag)) > [file join $dir current_${condition}_$tag.txt]"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# CAPTURE RANGE AND DIST STEP

# Open-loop run of the whole core at the 600 MHz code. ALIGN rises after the
# operating point and holds over the REF edges at 5 and 25 ns, because the
# divider can take up to 16 ring periods to reach the realignment. Each later
# REF edge is placed against the edge that the ring would make on its own
# after the injection before it, and the offsets that count are measured in
# the run. The ring runs up to 60 ps a period fast for about ten periods
# after the long wait of the realignment (typ), so the first window is set
# late, where it injects whatever that costs. A late REF holds the ring until
# it comes, so the two late windows start their periods after injection
# alike and give the DIST step. The early window asks for 120 ps: at slow the
# EIL's later close and window refused a REF 200 ps early, and the ring then
# waited for the next one, which put the last window out of the run.
set capture_windows {
    {0 late 0.1}
    {12 early 120e-12}
    {23 late 0.38}
}
# The N periods after an injection fall short of N free periods by about
# this much (typ), after a late and after an early REF
set capture_lead {late -40e-12 early -110e-12}
set capture_pull 60e-12     ;# an early REF injects at most about this far ahead of the ring's own edge
set capture_dist 0.9e-12    ;# change of the period after injection for one DIST code

proc levels {changes start} {
    global vdd
    set points [list 0 [expr {$start * $vdd}]]
    set level $start
    foreach {at next} $changes {
        if {$next == $level} {
            continue
        }
        lappend points $at [expr {$level * $vdd}] [expr {$at + 100e-12}] [expr {$next * $vdd}]
        set level $next
    }
    return "pwl([join $points { }])"
}

proc capture_deck {band fine period} {
    global vdd dir tref capture_windows capture_lead capture_pull capture_dist
    set ref [list 5e-9 1 [expr {5e-9 + $tref / 2}] 0 25e-9 1 [expr {25e-9 + $tref / 2}] 0]
    set edge 25e-9
    set injected $edge
    set lead 0
    set dist 12
    set dist_changes {}
    set schedule [list "window align $dist $edge 0"]

    # REF times stand for the injected MX edges less the latency
    foreach window $capture_windows {
        lassign $window code side amount
        set target [expr {$side eq "late" ? -$amount * $period : $amount}]
        set own [expr {$injected + 12 * $period + $lead + $capture_dist * ($dist - 12)}]
        lappend dist_changes [expr {$edge + $tref / 2}] $code
        set dist $code
        set edge [expr {$own - $target}]
        set injected [expr {$target > $capture_pull ? $own - $capture_pull : $edge}]
        set lead [dict get $capture_lead $side]
        lappend ref $edge 1 [expr {$edge + $tref / 2}] 0
        lappend schedule "window test $code $edge $target"
    }
    set stop [expr {$edge + 2.5 * $period}]

    set handle [open [file join $dir capture.schedule] w]
    puts $handle [join $schedule "\n"]
    close $handle

    set sources {}
    foreach bit {4 3 2 1 0} {
        set changes {}
        foreach {at code} $dist_changes {
            lappend changes $at [expr {($code >> $bit) & 1}]
        }
        lappend sources "vdist$bit dist${bit}_d 0 [levels $changes [expr {(12 >> $bit) & 1}]]" "rdist$bit dist${bit}_d dist$bit 1k"
    }

    # The operating point can settle with WIN at mid-rail and REFG and SEL
    # high, which holds MX low, so the deck starts with the window closed.
    return [join [list \
        [preamble "reatick capture range and DIST step, band $band fine $fine"] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] {*}$sources \
        [code_sources trim 7 64] [code_sources nsel 4 11] \
        "ven_dist en_dist 0 0" "vgate gate 0 0" "vlor lor 0 0" \
        "vref ref_s 0 [levels $ref 0]" "rref ref_s ref 200" \
        "valign align_s 0 [levels [list 0.6e-9 1 [expr {25e-9 + $tref / 2}] 0] 0]" "ralign align_s align 1k" \
        [core_line] \
        [ring_start] \
        ".ic v(win)=0 v(xcore.sel)=0 v(xcore.refg)=0" \
        ".option method=trap klu" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran [expr {$period / 50}] $stop" \
        "wrdata [file join $dir capture.txt] v(ref) v(xcore.refg) v(xcore.mx) v(xcore.clk_out) v(win) v(miss) v(vdda)" \
        ".endc" \
        ".end"] "\n"]
}

# DCDL TRIM STEP

# The DCDL on the DAC's own leg at the 600 MHz code, fed from the bias and
# loaded by the sense amplifier as in the ESED. E1 rises through 200 Ohm with
# 40 ps edges at TRIM 0, then again at TRIM 127, and E2 follows each one a
# ring period later.
proc trim_deck {band fine period} {
    global vdd dir
    set trims {}
    foreach node [nodes trim 7] {
        lappend trims "v$node ${node}_d 0 pwl(0 0 4n 0 4.1n $vdd)" "r$node ${node}_d $node 1k"
    }
    set high [expr {$period / 2}]
    return [join [list \
        "reatick DCDL trim step, band $band fine $fine" \
        ".include \"$::header\"" ".include \"$::netlist\"" \
        "vdd vdda 0 $vdd" \
        [code_sources band 5 $band] [code_sources fine 10 $fine] {*}$trims \
        "xbias iref ifix vdda 0 bias" \
        "xdac [nodes band 5] [nodes fine 10] iref vbp vbn vbpd vbnd vdda 0 dac_starve" \
        "ve1 e1_s 0 pulse(0 $vdd 1n 40p 40p $high 6n)" "re1 e1_s e1 200" \
        "ve2 e2_s 0 pulse(0 $vdd [expr {1e-9 + $period}] 40p 40p $high 6n)" "re2 e2_s e2 200" \
        "xdcdl e1 e2 [nodes trim 7] vbpd vbnd ifix e1d e2d vdda 0 dcdl" \
        "xsa e1d e2d dec vdda 0 esed_sa" \
        "* wire estimates of the ESED" \
        "cwe1 e1 0 4f" "cwe1d e1d 0 3f" "cwe2 e2 0 2f" "cwe2d e2d 0 2f" \
        ".option method=trap" \
        ".control" \
        "set num_threads=1" \
        "tran 10p 10n" \
        "meas tran e1_a when v(e1)=[expr {$vdd / 2}] rise=1" \
        "meas tran e1d_a when v(e1d)=[expr {$vdd / 2}] rise=1" \
        "meas tran e1_b when v(e1)=[expr {$vdd / 2}] rise=2" \
        "meas tran e1d_b when v(e1d)=[expr {$vdd / 2}] rise=2" \
        "let delay_low = (e1d_a - e1_a) * 1e12" \
        "let delay_high = (e1d_b - e1_b) * 1e12" \
        "print delay_low delay_high" \
        ".endc" \
        ".end"] "\n"]
}

# FINE STEP

# Free-running frequency of the whole core with injection gated, over eight
# periods from the tenth rising edge. This is the count of core_frequency
# four periods shorter, which saves about a quarter of each run. The two runs
# only set a ratio, and the DAC lines settle alike in both.
proc core_rate {band fine} {
    global vdd core_op_options
    set half [expr {$vdd / 2}]
    set deck [join [list \
        [preamble "reatick core free-running frequency, band $band fine $fine"] \
        [code_sources band 5 $band] [code_sources fine 10 $fine] [code_sources dist 5 12] \
        [code_sources trim 7 64] [code_sources nsel 4 11] \
        "ven_dist en_dist 0 0" "vgate gate 0 $vdd" "valign align 0 0" "vlor lor 0 0" \
        "vref ref 0 0" \
        [core_line] \
        [ring_start] \
        ".option method=trap $core_op_options" \
        ".control" \
        "set num_threads=1" \
        "tran 40p [expr {18.0 / 600e6 + 4e-9}]" \
        "meas tran tstart when v(xcore.clk_out)=$half rise=10" \
        "meas tran tstop when v(xcore.clk_out)=$half rise=18" \
        "let freq = 8 / (tstop - tstart)" \
        "print freq" \
        ".endc" \
        ".end"] "\n"]
    return [value [run_ngspice core_${band}_$fine $deck] freq]
}

# RUNS

proc python {args} {
    global python
    if {[catch {exec $python {*}$args 2>@1} output]} {
        error "$args failed: $output"
    }
    return $output
}

lassign [codes_for 12] band12 fine12
lassign [codes_for 6] band6 fine6
set period [expr {1.0 / 600e6}]
puts "band = $band12"
puts "fine = $fine12"

run_ngspice isf [isf_deck $band12 $fine12 $period]
set isf [python [file join $root measure isf.py] [file join $dir isf.txt] [file join $dir isf_kicks.txt] \
    --vdd $vdd --points $noise_points --table [file join $dir isf_table.txt] --bias [file join $dir bias.txt]]
puts $isf
if {![regexp -line {^isf_period_ps = (\S+)} $isf -> ring_ps]} {
    error "no ring period from the kick run"
}
set ring_period [expr {$ring_ps * 1e-12}]

run_ngspice capture [capture_deck $band12 $fine12 $ring_period]
puts [python [file join $root measure capture.py] [file join $dir capture.txt] [file join $dir capture.schedule] \
    --out [file join $dir capture_figures.txt]]

set log [run_ngspice trim [trim_deck $band12 $fine12 $ring_period]]
set trim_step [expr {([value $log delay_high] - [value $log delay_low]) / 127}]
if {$trim_step <= 0} {
    error "TRIM 127 does not lengthen the DCDL: [format %.2f [value $log delay_low]] ps at 0,\
        [format %.2f [value $log delay_high]] ps at 127"
}
puts "trim_step_ps = [format %.3f $trim_step]"
set handle [open [file join $dir trim_step.txt] w]
puts $handle "step_s [expr {$trim_step * 1e-12}]"
close $handle

set points {}
set handle [open [file join $dir bias.txt]]
foreach line [split [string trim [read $handle]] "\n"] {
    lappend points [lrange $line 1 2]
}
close $handle
run_ngspice noise [noise_deck $band12 $fine12 $points]

set entries {}
foreach offset {0 16 -16 154 -154} {
    lappend entries n12_[string map {- m} $offset] $band12 [expr {$fine12 + $offset}]
}
foreach offset {0 16 -16} {
    lappend entries n6_[string map {- m} $offset] $band6 [expr {$fine6 + $offset}]
}
run_ngspice currents [current_deck $entries 10]

# fine step of the whole core, 32 codes either side of the 600 MHz code
set handle [open [file join $dir core_step.txt] w]
foreach offset {-32 32} {
    puts $handle "$offset [core_rate $band12 [expr {$fine12 + $offset}]]"
}
close $handle

# The plot takes about 10 s, so it is drawn on request only
set plot {}
if {[info exists ::env(MODEL_PLOT)]} {
    set plot [list --plot [file join $dir phase_noise.png]]
}
puts [python -m model.bench --dir $dir --points $noise_points --corner $corner --bands $band6 $band12 {*}$plot]
puts "wall_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
