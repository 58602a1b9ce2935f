#!/usr/bin/env tclsh
# ESED design figures: the code table checked by one gated run at N = 12 and
# 6 (searched again where it is stale), the DCDL trim range, both balance
# codes and the injected against the gated window delays. They describe the
# design, so they run on the corner's plain models, one run a corner. The
# esed bench takes the path mismatch over the mismatch samples.

set started [clock milliseconds]
source [file join [pwd] benches lib core.tcl]
set core_op_options ""
source [file join [pwd] benches lib codes.tcl]
source [file join [pwd] benches lib esed_bench.tcl]

# A mismatch sample moves the ring by a few percent at fixed codes, which the
# tuning would take up, so a header with a mismatch library is refused.
set handle [open $header]
set text [read $handle]
close $handle
if {[regexp -line {^\.lib\s+\S+\s+\S+_mismatch\s*$} $text]} {
    error "the design figures need the plain models, and $header has a mismatch library"
}

# RUN

set points {}
foreach n {12 6} {
    set part [clock milliseconds]
    lassign [codes_for $n] band fine
    set rate [gated_rate $band $fine [expr {$n - 1}]]
    set error_pct [expr {100 * ($rate / ($n * 50e6) - 1)}]
    puts "code_error_n${n}_pct = [format %.3f $error_pct]"
    set stale [expr {abs($error_pct) >= 0.2 || $fine < 256 || $fine > 767}]
    puts "code_stale_n$n = $stale"
    if {$stale} {
        if {![info exists map]} {
            set grid {}
            for {set trial 0} {$trial < 32} {incr trial} {
                lappend grid [list $trial 256] [list $trial 768]
            }
            set map [dac_map $grid]
        }
        lappend points [list [replica $map $band $fine] $rate]
        lassign [find_codes $map $n] band fine rate runs
        set found($n) [list $band $fine]
        puts "code_retuned_n${n}_band = $band"
        puts "code_retuned_n${n}_fine = $fine"
        puts "code_retuned_n${n}_error_pct = [format %.3f [expr {100 * ($rate / ($n * 50e6) - 1)}]]"
        puts "code_runs_n$n = [expr {$runs + 1}]"
    }
    puts "codes_n${n}_s = [format %.1f [expr {([clock milliseconds] - $part) / 1000.0}]]"
}

foreach n {12 6} {
    set part [clock milliseconds]
    set period_ps [expr {1e12 / ($n * 50e6)}]
    lassign [trim_range $n] shortest longest fixed gap_low gap_high gap_dist
    set step [expr {($longest - $shortest) / 127}]
    puts "fixed_delay_n${n}_ps = [format %.2f $fixed]"
    puts "trim_step_n${n}_ps = [format %.3f $step]"
    puts "trim_span_n${n}_pct = [format %.2f [expr {100 * ($longest - $shortest) / $period_ps}]]"
    puts "delay_trim0_n${n}_t = [format %.4f [expr {$shortest / $period_ps}]]"
    set offset_freq [dict get $sa_offset [table_corner $sa_offset] freq $n]
    set offset_dist [dict get $sa_offset [table_corner $sa_offset] dist $n]
    set start_freq [expr {round(127 * ($gap_low - $offset_freq) / ($gap_low - $gap_high))}]
    set start_dist [expr {round(64 + ($gap_dist - $offset_dist) / $step)}]
    puts "balance_start_freq_n$n = $start_freq"
    puts "balance_start_dist_n$n = $start_dist"

    lassign [balance $n freq $start_freq] trim_freq decks_freq
    lassign [balance $n dist $start_dist] trim_dist decks_dist
    puts "balance_freq_n$n = $trim_freq"
    puts "balance_dist_n$n = $trim_dist"
    puts "balance_decks_n$n = [expr {$decks_freq + $decks_dist}]"
    puts "balance_gap_n${n}_ps = [format %.1f [expr {$gap_low - ($gap_low - $gap_high) * $trim_freq / 127.0}]]"
    puts "balance_gap_dist_n${n}_ps = [format %.1f [expr {$gap_dist - ($trim_dist - 64) * $step}]]"
    puts "trim_n${n}_s = [format %.1f [expr {([clock milliseconds] - $part) / 1000.0}]]"
}

set part [clock milliseconds]
lassign [codes_for 12] band fine
lassign [window_delays $band $fine] realignment settling dist0 dist12 gated dist23
set worst 0
foreach dist {0 12 23} {
    set shift [expr {[set dist$dist] - $gated}]
    puts "injected_shift_dist${dist}_ps = [format %.3f $shift]"
    set worst [expr {max($worst, abs($shift))}]
}
puts "injected_vs_gated_ps = [format %.3f $worst]"
puts "windows_s = [format %.1f [expr {([clock milliseconds] - $part) / 1000.0}]]"

puts "wall_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
