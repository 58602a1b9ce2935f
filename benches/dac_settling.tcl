#!/usr/bin/env tclsh
# Settling of the starve DAC after steps of BAND and FINE, on the bias lines and on the whole core

set started [clock milliseconds]
source [file join [pwd] benches lib core.tcl]
source [file join $root benches lib codes.tcl]

# The crossings have no code table of their own. They take the codes of the
# nearer corner, which moves the frequency but not the DAC's own settling.
set table_corner [dict get {typ typ slow slow fast fast slow_cold slow fast_hot fast} $corner]
lassign [dict get $codes $table_corner] n_high band_high fine_high n_low band_low fine_low
set fine_small [expr {$fine_high + 16}]
set fine_large [expr {$fine_small + 154}]
puts "band_low = $band_low"
puts "fine_low = $fine_low"
puts "band_high = $band_high"
puts "fine_high = $fine_high"

# Code bits through 1 kOhm with 100 ps edges, as the logic's flops drive them
proc sequence_sources {name width initial changes} {
    global vdd
    set lines {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        set level [expr {(($initial >> $bit) & 1) * $vdd}]
        set points [list 0 $level]
        foreach {at value} $changes {
            set next [expr {(($value >> $bit) & 1) * $vdd}]
            lappend points $at $level [expr {$at + 100e-12}] $next
            set level $next
        }
        lappend lines "v$name$bit $name${bit}_d 0 pwl([join $points { }])" "r$name$bit $name${bit}_d $name$bit 1k"
    }
    return [join $lines "\n"]
}

# Band and FINE sources and the measure's step arguments for a list of
# {name at band fine length}
proc schedule {steps} {
    global band_low fine_low
    set band_changes {}
    set fine_changes {}
    set arguments {}
    foreach {name at band fine length} $steps {
        lappend band_changes $at $band
        lappend fine_changes $at $fine
        lappend arguments --step $name $at $length
    }
    return [list [sequence_sources band 5 $band_low $band_changes] [sequence_sources fine 10 $fine_low $fine_changes] $arguments]
}

proc figures {data source arguments} {
    global root vdd
    if {[catch {exec python3 [file join $root measure dac_settling.py] $data --vdd $vdd {*}$source {*}$arguments} figures]} {
        error "settling figures failed: $figures"
    }
    return [string trim $figures]
}

# BIAS AND DAC WITH THE RING'S STARVE DEVICES
# bias and dac_starve drive the gates of every starve device of the ring,
# the mux and the EIL, held with their drains at the operating point. One
# ring stage's pair is measured. Each step holds 3 us, long enough for the
# slow tail of the DAC's low-current nodes. The last two are one-code steps
# across the FINE MSB carry, where every bit switches.
set hold 3e-6
set steps [list \
    dvfs_up    0.5e-6  $band_high               $fine_high             $hold \
    fine_16    3.5e-6  $band_high               $fine_small            2e-6 \
    fine_1     5.5e-6  $band_high               [expr {$fine_small + 1}] 2e-6 \
    fine_154   7.5e-6  $band_high               $fine_large            $hold \
    band_1     10.5e-6 [expr {$band_high + 1}]  $fine_large            $hold \
    dvfs_down  13.5e-6 $band_low                $fine_low              $hold \
    fine_512   16.5e-6 $band_low                512                    1e-6 \
    carry_down 17.5e-6 $band_low                511                    1e-6 \
    carry_up   18.5e-6 $band_low                512                    1e-6]
set stop [expr {19.5e-6 + 10e-9}]
lassign [schedule $steps] band_lines fine_lines arguments
set data [file join $dir lines.txt]
set deck [join [list \
    "reatick DAC settling, bias lines loaded with the starve devices" \
    ".include \"$header\"" \
    ".include \"$netlist\"" \
    "vdd vdda 0 $vdd" \
    $band_lines $fine_lines \
    "xbias iref ifix vdda 0 bias" \
    "xdac [nodes band 5] [nodes fine 10] iref vbp vbn vbpd vbnd vdda 0 dac_starve" \
    "* wire estimate, bias to DAC" \
    "cw3 iref 0 2f" \
    "* four ring stages and the mux, drains at their starved operating point" \
    "xmp sp vbp vdda vdda sg13_lv_pmos w=32u l=0.5u ng=8 m=1" \
    "xmn sn vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1" \
    "vsp sp 0 0.96" "vsn sn 0 0.3" \
    "xlp sl vbp vdda vdda sg13_lv_pmos w=32u l=0.5u ng=8 m=3" \
    "xln nl vbn 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=3" \
    "xmuxp ml vbp vdda vdda sg13_lv_pmos w=72u l=0.5u ng=8 m=1" \
    "xmuxg gl vbp vdda vdda sg13_lv_pmos w=32u l=0.5u ng=8 m=1" \
    "xmuxn nm vbn 0 0 sg13_lv_nmos w=36u l=0.5u ng=4 m=1" \
    "* EIL timers" \
    "xeiln ne vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=3" \
    "vsl sl 0 0.96" "vml ml 0 0.96" "vgl gl 0 0.96" \
    "vnl nl 0 0.3" "vnm nm 0 0.3" "vne ne 0 0.3" \
    ".option method=trap" \
    ".control" \
    "set num_threads=1" \
    "tran 0.5n $stop" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata $data i(vsn) i(vsp)" \
    ".endc" \
    ".end"] "\n"]
run_ngspice lines $deck
puts [figures $data {--replica i(vsn) i(vsp)} $arguments]

# WHOLE CORE, INJECTION GATED
# The ring frequency itself over a DVFS step and a FINE step. This run costs
# about half an hour a corner, so it is made only when asked for.
if {[info exists ::env(DAC_SETTLING_CORE)] && [string is true -strict $::env(DAC_SETTLING_CORE)]} {
    set steps [list \
        core_dvfs_up  0.2e-6 $band_high $fine_high  2.3e-6 \
        core_fine_16  2.5e-6 $band_high $fine_small 0.7e-6]
    set stop [expr {3.2e-6 + 10e-9}]
    lassign [schedule $steps] band_lines fine_lines arguments
    set data [file join $dir core.txt]
    set deck [join [list \
        [preamble "reatick DAC settling, whole core with injection gated"] \
        $band_lines $fine_lines \
        [code_sources dist 5 12] [code_sources trim 7 64] [code_sources nsel 4 [expr {$n_high - 1}]] \
        "ven_dist en_dist 0 0" "vgate gate 0 $vdd" "valign align 0 0" "vlor lor 0 0" \
        "vref ref 0 0" \
        [core_line] \
        [ring_start] \
        ".save v(xcore.clk_out)" \
        ".option method=trap $core_op_options" \
        ".control" \
        "set num_threads=1" \
        "tran 40p $stop" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $data v(xcore.clk_out)" \
        ".endc" \
        ".end"] "\n"]
    run_ngspice core $deck
    puts [figures $data {--clock xcore.clk_out} $arguments]
}

puts "wall_min = [format %.2f [expr {([clock milliseconds] - $started) / 60000.0}]]"
