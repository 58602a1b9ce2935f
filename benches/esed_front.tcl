#!/usr/bin/env tclsh

set started [clock milliseconds]
source [file join [pwd] benches lib core.tcl]
source [file join [pwd] benches lib codes.tcl]

# TIMING
# N = 12, as in the ESED bench: the first window opens 1.5 T in, the second
# six periods later in the falling mode. WIN rises 0.14 T before the CLK edge
# that samples it, as the divider places it.
set period [expr {1.0 / 600e6}]
set first [expr {1.5 * $period}]
set spacing [expr {6 * $period}]
set switch_at [expr {$first + $spacing / 2}]
set stop [expr {$first + $spacing + 2.6 * $period}]
set half [expr {$vdd / 2}]

# DECK

# CLK comes from a starved ring stage on the IP's own bias and starve DAC at
# the code table's 600 MHz codes, loaded by the next stage, as in the ESED
# bench: the rising against falling mismatch follows the ring's edge shape.
# Those blocks are the bench's fixture and stay schematic. The source is
# high for less than half a period because the stage rises more slowly.
foreach {size band fine} [dict get $codes $corner] {
    if {$size == 12} {
        break
    }
}
if {$size != 12} {
    error "no codes for N = 12 at $corner"
}
set clock_delay [expr {$first + 0.7 * $period - 0.15 * $period - $period}]
set lines [list "ESED front end alone, rising against falling path" \
    ".include \"$header\"" ".include \"$netlist\"" \
    {*}[lmap cell {bias dac_starve ring_stage} {format {.include "%s"} [file join $root build netlist $cell.spice]}] \
    "vdd vdda 0 $vdd" \
    [code_sources band 5 $band] [code_sources fine 10 $fine] \
    "xbias iref ifix vdda 0 bias" \
    "xdac [nodes band 5] [nodes fine 10] iref vbp vbn vbpd vbnd vdda 0 dac_starve" \
    "vck clock_in 0 pulse(0 $vdd $clock_delay 40p 40p [expr {$period / 2 - 95e-12}] $period)" \
    "xdrive clock_in clk vbp vbn vdda 0 ring_stage" \
    "xnext clk ring_next vbp vbn vdda 0 ring_stage" \
    "cwclk clk 0 5f"]

# window and mode through inverters, as the divider and the logic drive them
lappend lines \
    "vwin window_in 0 pulse($vdd 0 [expr {$first - 20e-12}] 40p 40p [expr {$period - 40e-12}] $spacing)" \
    "xwn win window_in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1" \
    "xwp win window_in vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1" \
    "vmode mode_in 0 pwl(0 $vdd $switch_at $vdd [expr {$switch_at + 40e-12}] 0)" \
    "xen en_dist mode_in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1" \
    "xep en_dist mode_in vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1"

# Front end as spice/esed.spice wires it. E1 and E2 are loaded with the gates
# of the DCDL's first stage and of its fixed section.
lappend lines \
    "xxor clk en_dist clkx vdda 0 esed_xor" \
    "xdff1 win clkx e1 vdda 0 esed_dff" \
    "xdff2 e1 clkx e2 vdda 0 esed_dff" \
    "cwclkx clkx 0 3f \$ wire estimate, 15 um of Metal2 to both flop clocks" \
    "cwe1 e1 0 4f \$ wire estimate, 20 um to the second flop and the DCDL" \
    "cwe2 e2 0 2f \$ wire estimate, 10 um to the DCDL fixed section" \
    "xl1p delay_in e1 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 m=1" \
    "xl1n delay_in e1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1" \
    "xl2p fixed_in e2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1" \
    "xl2n fixed_in e2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1"

# MEASURES
# Each offset is E2 - E1 less the interval of the two CLK edges that made
# them, so the flops' own delays drop out and what is left differs between
# the modes only through the XOR's two paths.
set measures {}
foreach {mode edge start} [list rise rise [expr {$first - 0.1 * $period}] fall fall [expr {$first + $spacing - 0.1 * $period}]] {
    lappend measures \
        "meas tran win_$mode when v(win)=$half rise=1 from=$start" \
        "meas tran clk_${mode}_a when v(clk)=$half $edge=1 td=win_$mode" \
        "meas tran clk_${mode}_b when v(clk)=$half $edge=2 td=win_$mode" \
        "meas tran e1_$mode when v(e1)=$half rise=1 td=win_$mode" \
        "meas tran e2_$mode when v(e2)=$half rise=1 td=win_$mode"
}
lappend measures \
    "let path_rise_ps = (e1_rise - clk_rise_a) * 1e12" \
    "let path_fall_ps = (e1_fall - clk_fall_a) * 1e12" \
    "let offset_rise_ps = ((e2_rise - e1_rise) - (clk_rise_b - clk_rise_a)) * 1e12" \
    "let offset_fall_ps = ((e2_fall - e1_fall) - (clk_fall_b - clk_fall_a)) * 1e12" \
    "let mismatch_ps = abs(offset_rise_ps - offset_fall_ps)" \
    "print path_rise_ps path_fall_ps offset_rise_ps offset_fall_ps mismatch_ps"

lappend lines ".option method=trap" ".control" "set num_threads=1" \
    "tran 5p $stop" {*}$measures ".endc" ".end"

# RUN
set log [run_ngspice front [join $lines "\n"]]
foreach name {path_rise_ps path_fall_ps offset_rise_ps offset_fall_ps mismatch_ps} {
    puts "$name = [format %.3f [value $log $name]]"
}
puts "wall_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
