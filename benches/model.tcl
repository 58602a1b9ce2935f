#!/usr/bin/env tclsh
source [file join [pwd] benches lib core.tcl]
set started [clock milliseconds]
set python python3

# Codes for N = 12 and N = 6 that tune_core picks on the whole core
set codes {
    typ  {12 21 616 6 7 530}
    slow {12 27 419 6 10 564}
    fast {12 16 411 6 3 580}
}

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

# One ring stage on the DAC's bias at the code, loaded by the next stage,
# with its input and output held by sources at one bias point of the cycle.
# The output source's current, copied to a voltage by a unity CCVS, is the
# stage's short-circuit current noise in A/sqrt(Hz). A resistor in its place
# would add its own thermal noise, far above the stage's.
proc noise_deck {band fine points} {
    global vdd dir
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
        "set num_threads=1"]

    # noise at every bias point of the cycle
    set index 0
    foreach point $points {
        lassign $point vin vout
        lappend lines \
            "alter vin dc = $vin" \
            "alter vhold dc = $vout" \
            "noise v(sense) vin dec 2 1e3 1e10" \
            "setplot noise[expr {2 * $index + 1}]" \
            "wrdata [file join $dir noise_$index.txt] onoise_spectrum"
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
puts [python [file join $root measure isf.py] [file join $dir isf.txt] [file join $dir isf_kicks.txt] \
    --vdd $vdd --points $noise_points --table [file join $dir isf_table.txt] --bias [file join $dir bias.txt]]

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
    puts $handle "$offset [core_frequency $band12 [expr {$fine12 + $offset}] 11]"
}
close $handle

puts [python -m model.bench --dir $dir --points $noise_points --corner $corner \
    --plot [file join $dir phase_noise.png]]
puts "wall_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
