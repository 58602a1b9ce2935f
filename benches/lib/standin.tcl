# STAND-IN RING
# Five starved stages whose drive current is one control node (IST, in uA).
# A stage pulls its output towards the rail that its input selects, with
# the current falling off within 0.1 V of the rail. Scaling IST scales every
# edge of the ring alike, so the frequency follows IST closely, and the
# transistor loads on the ring nodes stay as they are in the circuit.
set standin_node_f 20e-15    ;# estimate of a ring_stage output node, next stage gates included
set standin_ref_pull_ua 600  ;# REFG pull-down of inj_mux, two 4 um NMOS in series fully on

proc standin_stage {name in out} {
    global vdd
    set half [expr {$vdd / 2}]
    set high "(0.5 + 0.5 * tanh((v($in) - $half) / 0.08))"
    set low "(0.5 - 0.5 * tanh((v($in) - $half) / 0.08))"
    return "b$name 0 $out i = 1e-6 * v(ist) * ($low * tanh((v(vdd) - v($out)) / 0.1) - $high * tanh(v($out) / 0.1))"
}

# inj_mux: the ring path is starved like a stage, the REFG path pulls MX
# up through the starved leg and down through the unstarved one
proc standin_mux {} {
    global vdd standin_ref_pull_ua
    set half [expr {$vdd / 2}]
    foreach node {clk_out refg sel selb} {
        set high($node) "(0.5 + 0.5 * tanh((v($node) - $half) / 0.08))"
        set low($node) "(0.5 - 0.5 * tanh((v($node) - $half) / 0.08))"
    }
    set up "1e-6 * v(ist) * ($low(clk_out) * $low(sel) + $low(refg) * $low(selb)) * tanh((v(vdd) - v(mx)) / 0.1)"
    set down "(1e-6 * v(ist) * $high(clk_out) * $high(selb) + [expr {$standin_ref_pull_ua * 1e-6}] * $high(refg) * $high(sel)) * tanh(v(mx) / 0.1)"
    return "bmux 0 mx i = $up - $down"
}

# Control of IST. A sweep takes IST from outside. The fitted control maps
# the current of a replica of the ring's NMOS starve device on VBN to IST,
# with one straight line for each band, so the DAC's own settling and the
# logic's dither reach the ring as they do in the circuit.
proc standin_control {control} {
    global vdd
    if {[lindex $control 0] eq "sweep"} {
        return ""
    }
    set lines {}
    set expression ""
    set close ""
    set lines_table [lindex $control 1]
    foreach entry [lrange $lines_table 0 end-1] {
        lassign $entry band offset slope
        append expression "(abs(v(bandv) - $band) < 0.5) ? ($offset + $slope * v(irep)) : ("
        append close ")"
    }
    lassign [lindex $lines_table end] band offset slope
    append expression "$offset + $slope * v(irep)$close"
    lappend lines "bist ist 0 v = max(1, $expression)"
    return [join $lines "\n"]
}

# DAC STAND-IN
# The DAC's outputs at every mapped code, straight between the mapped FINE
# codes of a band, through one first-order lag. The replica current drives
# IST as it does behind the transistor DAC. An empty map keeps the
# transistor DAC.
set standin_dac {}

proc standin_dac_lines {} {
    global vdd standin_dac
    set lag [dict get $standin_dac lag]
    set bits {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend bits "(v(fine$bit) > [expr {$vdd / 2}] ? [expr {1 << $bit}] : 0)"
    }
    set lines [list "bfine finev 0 v = [join $bits { + }]" "* IREF load of the DAC's input mirror" \
        "xiref iref iref 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=14"]
    set bands [lsort -integer [dict keys [dict get $standin_dac codes]]]
    foreach output {irep vbp vbn vbpd vbnd} index {1 2 3 4 5} {
        set expression ""
        set close ""
        foreach band $bands {
            set pairs {}
            foreach point [lsort -real -index 0 [dict get $standin_dac codes $band]] {
                lappend pairs [lindex $point 0] [lindex $point $index]
            }
            set curve "pwl(v(finev), [join $pairs {, }])"
            if {$band == [lindex $bands end]} {
                append expression $curve$close
            } else {
                append expression "(abs(v(bandv) - $band) < 0.5) ? $curve : ("
                append close ")"
            }
        }
        lappend lines "b${output}_target ${output}_target 0 v = $expression" \
            "r${output}_lag ${output}_target $output 1k" "c${output}_lag $output 0 [expr {$lag / 1e3}]"
    }
    return [join $lines "\n"]
}

# reatick_core with the ring replaced and the divider left out. The ports
# follow reatick_core, with IST added for the sweep. The divider stand-in is
# placed at the top of the deck, beside the logic.
proc standin_core {control} {
    global vdd standin_node_f standin_dac
    set ports "ref [nodes band 5] [nodes fine 10] [nodes dist 5] [nodes trim 7] en_dist gate align lor [nodes nsel 4] clko dec miss win timeout ist vdd 0"
    set codes "[nodes band 5] [nodes fine 10]"
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend bits "(v(band$bit) > [expr {$vdd / 2}] ? [expr {1 << $bit}] : 0)"
    }
    if {[llength $standin_dac]} {
        set dac [list "* BIAS AND DAC STAND-IN" "xbias iref ifix vdd 0 bias" [standin_dac_lines]]
    } else {
        set dac [list "* BIAS AND DAC" \
            "xbias iref ifix vdd 0 bias" \
            "xdac $codes iref vbp vbn vbpd vbnd vdd 0 dac_starve" \
            "* replica of the ring's NMOS starve device, a quarter of its width" \
            "xrep drep vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1" \
            "vrep drep 0 [expr {$vdd / 2}]" \
            "hrep irep 0 vrep -1e6"]
    }
    set lines [list \
        ".subckt reatick_core_standin $ports" \
        "bband bandv 0 v = [join $bits { + }]" \
        {*}$dac \
        [standin_control $control] \
        "* RING" \
        [standin_mux] \
        [standin_stage s1 mx r1] \
        [standin_stage s2 r1 tap] \
        [standin_stage s3 tap r3] \
        [standin_stage s4 r3 clk_out] \
        "cmx mx 0 $standin_node_f" \
        "cr1 r1 0 $standin_node_f" \
        "ctap tap 0 $standin_node_f" \
        "cr3 r3 0 $standin_node_f" \
        "cclk clk_out 0 $standin_node_f" \
        "xbuf clk_out clko vdd 0 outbuf" \
        "cw1 clk_out 0 6f" \
        "cw2 tap 0 3f" \
        "cw3 iref 0 2f" \
        "* INJECTION" \
        "xeil ref win align gate lor clk_out tap vbp vbn ifix refg sel selb miss timeout vdd 0 eil" \
        "xpulse refg clk_out win pulse vdd 0 pulse_gen" \
        "xdist [nodes dist 5] pulse tap vdd 0 dac_dist" \
        "* DETECTOR" \
        "xesed clk_out en_dist win [nodes trim 7] vbpd vbnd ifix e1 e1d e2 dec vdd 0 esed" \
        "cw_win win 0 6f" \
        "cw_refg refg 0 4f" \
        "cw_pulse pulse 0 4f" \
        ".ends reatick_core_standin"]
    return [join $lines "\n"]
}

# DIVIDER STAND-IN
# The count and the next WIN run in d_cosim. The WIN flop is an XSPICE flop
# on MX rising with delays fitted to the transistor divider. WIN leaves
# through 1 kOhm, about the output PMOS of the transistor cell. The
# divider's inputs come first in the input vector of its d_cosim, and its
# output last.
set divider_inputs {align xcore.refg nsel3 nsel2 nsel1 nsel0 xcore.mx}

# d_cosim outputs change this long after the input event. A delay of a few
# time steps keeps the solver from stepping back past an event that Icarus
# has already run, which the Icarus shim cannot undo. The logic's codes
# then change 0.3 ns after REF falls, and the divider's next WIN well
# before the next MX rising edge.
set cosim_delay 300e-12

proc divider_bridges {rise fall} {
    global vdd divider_inputs
    set half [expr {$vdd / 2}]
    return [join [list \
        ".model div_in adc_bridge(in_low=$half in_high=$half rise_delay=1e-12 fall_delay=1e-12)" \
        ".model div_flop d_dff(clk_delay=1e-12 rise_delay=$rise fall_delay=$fall)" \
        ".model div_out dac_bridge(out_low=0 out_high=$vdd out_undef=$half t_rise=60p t_fall=60p)" \
        "adiv_in \[$divider_inputs\] \[[divider_analog_names]\] div_in" \
        "adiv_flop div_next div_xcore_mx NULL NULL div_win div_win_b div_flop" \
        "adiv_out \[div_win\] \[win_s\] div_out" \
        "rwin win_s win 1k"] "\n"]
}

proc divider_analog_names {} {
    global divider_inputs
    return [lmap node $divider_inputs {string map {. _} div_$node}]
}

# WIN from the flop comes first
proc divider_digital_inputs {} {
    return [concat div_win [divider_analog_names]]
}

# The divider alone, for the decks without logic
proc standin_divider {vvp rise fall} {
    global cosim_delay
    return [join [list \
        [divider_bridges $rise $fall] \
        ".model div_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=$cosim_delay" \
        "adiv \[[divider_digital_inputs]\] \[div_next\] div_logic"] "\n"]
}

proc build_divider {} {
    global root dir
    set vvp [file join $dir divider.vvp]
    exec -ignorestderr iverilog -g2012 -o $vvp [file join $root benches lib divider_standin.sv]
    return $vvp
}
