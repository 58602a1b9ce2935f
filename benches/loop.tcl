#!/usr/bin/env tclsh
# Closed-loop run of reatick on transistors, with the loop logic in d_cosim.

set started [clock milliseconds]
source [file join [pwd] benches lib core.tcl]
source [file join [pwd] benches lib codes.tcl]

set n 12
set nsel [expr {$n - 1}]
# FINE walks 14 to 23 codes from the gated preset, LOCK rose at cycle 92 at
# slow in the whole CI run of 1ad0502, and the lock figure needs 20 periods
# held
set cycles 125

# CLOSED LOOP

proc closed_loop {band fine trim_freq trim_dist} {
    global vdd tref cycles root dir nsel n
    set vvp [file join $dir loop.vvp]
    exec -ignorestderr iverilog -g2012 -o $vvp \
        -P reatick_loop_cosim.BAND0=$band -P reatick_loop_cosim.FINE0=$fine \
        -P reatick_loop_cosim.TRIM_FREQ0=$trim_freq -P reatick_loop_cosim.TRIM_DIST0=$trim_dist \
        -P reatick_loop_cosim.NSEL0=$nsel -P reatick_loop_cosim.CALIBRATE=0 \
        [file join $root rtl cosim reatick_loop_cosim.sv] [file join $root rtl reatick_loop.sv]

    set codes [concat [nodes nsel 4] [nodes band 5] [nodes trim 7] [nodes dist 5] [nodes fine 10]]
    set flags [list n_written relock_search n_error ready lor ref_tick cal_fail state3 state2 state1 state0 lock align gate en_dist]
    set digital_codes {}
    set driven_codes {}
    set code_wires {}
    foreach node $codes {
        lappend digital_codes ${node}_d
        lappend driven_codes ${node}_q
        lappend code_wires "r$node ${node}_q $node 1k"
    }
    set digital_flags {}
    foreach node $flags { lappend digital_flags ${node}_d }
    set fine_sum {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend fine_sum "(v(fine$bit) gt [expr {$vdd / 2}]) * [expr {1 << $bit}]"
    }
    set dist_sum {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend dist_sum "(v(dist$bit) gt [expr {$vdd / 2}]) * [expr {1 << $bit}]"
    }
    # The bridges drive zero during the operating point, so the preset codes are
    # given there as initial conditions behind 1 kOhm. Without them the DAC
    # decoupling settles from a wrong bias for hundreds of nanoseconds.
    set preset [list [list band 5 $band] [list fine 10 $fine] [list dist 5 12] \
        [list trim 7 $trim_freq] [list nsel 4 $nsel]]
    set levels {}
    foreach entry $preset {
        lassign $entry name width code
        foreach node [nodes $name $width] level [bits $code $width] {
            lappend levels "v($node)=[expr {$level * $vdd}]"
        }
    }
    set stop [expr {$cycles * $tref}]
    set deck [join [list \
        [preamble "reatick closed loop"] \
        [reference_source 7.3n] \
        "vrst rst 0 pwl(0 0 60n 0 60.1n $vdd)" \
        [core_line] \
        "* One threshold, so that a clock crossing it never passes through X, which\n* Icarus would count as a second edge.\n.model to_logic adc_bridge(in_low=[expr {0.5 * $vdd}] in_high=[expr {0.5 * $vdd}] rise_delay=10p fall_delay=10p)" \
        ".model from_logic dac_bridge(out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2}] t_rise=50p t_fall=50p)" \
        ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]" \
        "ain \[timeout clko ref rst dec miss win\] \[timeout_d ring_d ref_d rst_d dec_d miss_d win_d\] to_logic" \
        "alogic \[timeout_d ring_d win_d miss_d dec_d rst_d ref_d\] \[$digital_codes\] \[$digital_flags\] logic" \
        "acodes \[$digital_codes\] \[$driven_codes\] from_logic" \
        [join $code_wires "\n"] \
        "aflags \[$digital_flags\] \[$flags\] from_logic" \
        [ring_start] \
        ".ic [join $levels { }]" \
        "* 1 TOhm a node keeps a failed source stepping out of the transient operating point" \
        ".option method=trap gminsteps=0 rshunt=1e12" \
        ".control" \
        "set num_threads=1" \
        "tran [expr {$tref / $n / 50}] $stop" \
        "let fine = [join $fine_sum { + }]" \
        "let dist = [join $dist_sum { + }]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata [file join $dir loop.txt] v(ref) v(clko) v(xcore.refg) v(xcore.mx) v(lock) v(cal_fail) v(ref_tick) v(dec) v(miss) v(en_dist) v(gate) v(lor) i(vdd) fine dist" \
        ".endc" \
        ".end"] "\n"]
    run_ngspice loop $deck
    return [file join $dir loop.txt]
}

# RUN

# The preset is tuned at the closed loop's maximum step, from the code
# table's band where the table has this corner
set table_band {}
if {[dict exists $codes $corner]} {
    foreach {size code_band code_fine} [dict get $codes $corner] {
        if {$size == $n} {
            set table_band $code_band
        }
    }
}
lassign [tune_core $n [expr {$tref / $n / 50}] $table_band] band fine rate
puts "band = $band"
puts "fine_preset = $fine"
puts "preset_mhz = [format %.3f [expr {$rate / 1e6}]]"
puts "preset_error_pct = [format %.3f [expr {100 * ($rate / ($n * $fref) - 1)}]]"

lassign [calibrate_trims $band $fine $nsel] trim_freq trim_dist
puts "trim_freq_preset = $trim_freq"
puts "trim_dist_preset = $trim_dist"

set data [closed_loop $band $fine $trim_freq $trim_dist]
exec python3 [file join $root measure plot_lock.py] $data [file join $dir lock.png] --n $n

# A run that did not lock still reports its lock figure. The figures it
# could not measure are then missing, and their rows fail on that.
if {[catch {exec python3 [file join $root measure loop_figures.py] $data --n $n --vdd $vdd --frames 20} figures]} {
    regsub {child process exited abnormally$} $figures {} figures
    if {![regexp -line {^lock = } $figures]} {
        error "loop figures failed: $figures"
    }
}
puts [string trim $figures]
puts "wall_min = [format %.2f [expr {([clock milliseconds] - $started) / 60000.0}]]"
