#!/usr/bin/env tclsh

set started [clock milliseconds]
source [file join [pwd] benches lib two_run.tcl]

# RUN

# 1. Fit: codes, trims and stand-ins at this corner

set grid {}
for {set band 0} {$band < 32} {incr band} {
    lappend grid [list $band 256] [list $band 768]
}
set map [dac_map $grid]

lassign [search_codes $map $n_to] band_to fine_to rate_to rise_to fall_to
lassign [search_codes $map $n_from] band_from fine_from rate_from rise_from fall_from
figure band_n$n_to $band_to %d "fit"
figure fine_n$n_to $fine_to %d "fit"
figure band_n$n_from $band_from %d "fit"
figure fine_n$n_from $fine_from %d "fit"
figure preset_error_pct [expr {100 * ($rate_to / ($n_to * $fref) - 1)}] %.4f "fit"

# A second transistor point above each preset, where the settling run
# starts and stores its codes, taking a search point in place of a run where
# one lies close enough. The line through two points holds to a few ppm
# over the codes that the settling run visits, because the ring follows the
# replica current as a power law close to one.
foreach entry [list [list $band_to $fine_to $n_to] [list $band_from $fine_from $n_from]] {
    lassign $entry band fine n
    foreach offset [list $fit_span] {
        set wanted [expr {$fine + $offset}]
        set near 0
        foreach point $points {
            lassign $point point_band point_fine
            if {$point_band == $band && abs($point_fine - $wanted) <= $fit_span / 2
                    && abs($point_fine - $fine) >= $fit_span / 2} {
                set near 1
            }
        }
        if {!$near} {
            lassign [gated_core_near $band $wanted [expr {$n - 1}]] code rate
            lappend points [list $band $code $rate]
        }
    }
}

set exact {}
foreach point $points {
    lappend exact [lrange $point 0 1]
}
set map [dict merge $map [dac_map $exact]]

# The settling run's DAC stand-in takes the map's outputs and a lag from a
# FINE step of the fit span at the N = 12 preset
set dac_codes [dict create]
dict for {code current} $map {
    lassign $code band fine
    dict lappend dac_codes $band [list $fine $current {*}[dict get $dac_outputs $code]]
}
set dac_lag_s [dac_lag $band_to $fine_to [expr {$fine_to + $fit_span}]]
set standin_dac [dict create lag $dac_lag_s codes $dac_codes]
figure dac_lag_ns [expr {$dac_lag_s * 1e9}] %.2f "fit, DAC alone"

# Gated runs at N = 12, as the all-transistor bench finds its trims
lassign [calibrate_trims $band_to $fine_to [expr {$n_to - 1}]] trim_freq trim_dist
figure trim_freq $trim_freq %d "fit"
figure trim_dist $trim_dist %d "fit"

# Stand-in sweeps at both presets. The divider first takes the transistor
# delays, and the delay through its bridges and output resistor is then
# taken out by what the first sweep showed.
set divider_vvp [build_divider]
set divider [list $divider_vvp $rise_to $fall_to]
set gain $standin_gain_guess
set table {}
set fit_error 0.0
foreach entry [list [list $band_to $fine_to $rate_to $n_to] [list $band_from $fine_from $rate_from $n_from]] {
    lassign $entry band fine rate n
    set ist_guess [expr {$rate / 1e6 / $gain}]
    set levels [lmap scale {0.95 1.0 1.05} {expr {$scale * $ist_guess}}]
    lassign [standin_sweep $band $fine $divider $levels $n] rates irep_run sweep_rise sweep_fall
    set gain [expr {[lindex $rates 1] / 1e6 / [lindex $levels 1]}]
    if {$band == $band_to} {
        set divider [list $divider_vvp [expr {2 * $rise_to - $sweep_rise}] [expr {2 * $fall_to - $sweep_fall}]]
    }

    # Replica current in the run against the operating point, at the preset
    set run_ratio [expr {$irep_run / [replica $map $band $fine]}]
    set pairs {}
    foreach point $points {
        lassign $point point_band point_fine point_rate
        if {$point_band == $band} {
            lappend pairs [list [expr {$run_ratio * [replica $map $band $point_fine]}] \
                [current_for $levels $rates $point_rate]]
        }
    }
    lassign [line_fit $pairs] offset slope
    lappend table [list $band $offset $slope]
    puts "stand-in band $band: IST/uA of [format %.4f $offset] + [format %.5f $slope] x replica/uA"
    foreach point $points {
        lassign $point point_band point_fine point_rate
        if {$point_band == $band} {
            set current [expr {$offset + $slope * $run_ratio * [replica $map $band $point_fine]}]
            set error [expr {100 * abs([rate_for $levels $rates $current] / $point_rate - 1)}]
            set fit_error [expr {max($fit_error, $error)}]
        }
    }
}

# Stand-in runs at both presets, measured against the transistor runs
set divider_error 0.0
foreach entry [list [list $band_to $fine_to $n_to $rate_to $rise_to $fall_to] \
                    [list $band_from $fine_from $n_from $rate_from $rise_from $fall_from]] {
    lassign $entry band fine n rate rise fall
    lassign [standin_check $band $fine [expr {$n - 1}] $table $divider] check_rate check_rise check_fall
    set fit_error [expr {max($fit_error, 100 * abs($check_rate / $rate - 1))}]
    set divider_error [expr {max($divider_error, abs($check_rise - $rise), abs($check_fall - $fall))}]
}
figure fit_error_pct $fit_error %.4f "fit"
figure divider_fit_error_ps [expr {$divider_error * 1e12}] %.2f "fit"
if {$fit_error > 0.2} {
    fail "the stand-in oscillator is [format %.3f $fit_error]% off the transistor core, against 0.2%"
}

# Fine step and band spacing at the N = 12 code, from the transistor points
# and the replica map
set step_points {}
foreach point $points {
    if {[lindex $point 0] == $band_to} {
        lappend step_points [list [lindex $point 1] [lindex $point 2]]
    }
}
lassign [line_fit $step_points] rate_offset rate_slope
set fine_step_ppm [expr {1e6 * $rate_slope / $rate_to}]
set band_spacing_pct [expr {100 * ([predicted_rate $map [expr {min(31, $band_to + 1)}] $fine_to] / [predicted_rate $map $band_to $fine_to] - 1)}]
figure fine_step_ppm $fine_step_ppm %.2f "fit"
figure band_spacing_pct $band_spacing_pct %.3f "fit, replica map"

# 2. Settling run

set from_points {}
foreach point $points {
    if {[lindex $point 0] == $band_from} {
        lappend from_points [list [lindex $point 1] [lindex $point 2]]
    }
}
lassign [line_fit $from_points] offset_from slope_from
set fine_start [expr {round($fine_from + $start_error * $rate_from / $slope_from)}]
set fine_stored [expr {$fine_to + $step_offset}]
figure fine_start $fine_start %d "settling"

set logic_vvp [build_logic settling [list \
    BAND0 $band_from FINE0 $fine_start DIST0 12 TRIM_FREQ0 $trim_freq TRIM_DIST0 $trim_dist \
    NSEL0 [expr {$n_from - 1}] CALIBRATE 0 START 1 TABLE_N $n_to \
    TABLE_BAND $band_to TABLE_FINE $fine_stored TABLE_DIST 12 \
    TABLE_TRIM_FREQ $trim_freq TABLE_TRIM_DIST $trim_dist] 1]
set preset [list [list band 5 $band_from] [list fine 10 $fine_start] [list dist 5 12] \
    [list trim 7 $trim_freq] [list nsel 4 [expr {$n_from - 1}]]]
set settling [settling_run $logic_vvp [lrange $divider 1 2] $table $preset \
    [expr {7.3e-9 + ($settling_bound + 0.6) * $tref}]]
if {[catch {exec python3 [file join $root measure plot_lock.py] $settling [file join $dir settling.png] \
        --n $n_from --n-after $n_to --write-trace n_written} message]} {
    puts stderr "loop: no settling plot: $message"
}
lassign [run_figures $settling --n $n_from --n-after $n_to --vdd $vdd --write-trace n_written] \
    settled settling_text
set settling_values [figure_values $settling_text]
foreach name {lock_before lock_periods_before lock_after lock_periods_after settling_cycles
              fine_lock dist_lock capture_early_ps capture_late_frac} {
    if {[dict exists $settling_values $name]} {
        figure $name [dict get $settling_values $name] %.6g "settling"
    }
}
if {!$settled} {
    fail "settling figures: $settling_text"
}

# Plant figures of the step for the model. The capture bounds are the WIN
# edges around REF in the settled periods after the step (settling run, EIL
# on transistors, divider stand-in), so they bound the capture range from
# outside.
set step_file [file join $dir step.json]
file delete $step_file
if {$settled} {
    set handle [open $step_file w]
    puts $handle [join [list "\{" \
        "  \"n_from\": $n_from," \
        "  \"n_to\": $n_to," \
        "  \"f_ref_hz\": $fref," \
        "  \"fine_start\": $fine_stored," \
        "  \"fine_lock\": [dict get $settling_values fine_lock]," \
        "  \"band\": $band_to," \
        "  \"fine_step_ppm\": $fine_step_ppm," \
        "  \"band_spacing_pct\": $band_spacing_pct," \
        "  \"capture_early_s\": [expr {[dict get $settling_values capture_early_ps] * 1e-12}]," \
        "  \"capture_late_frac\": [dict get $settling_values capture_late_frac]," \
        "  \"decimation\": [logic_decimation]" \
        "\}"] "\n"]
    close $handle
}

# 3. Transistor runs at the settled N = 12 codes

set fine_lock [expr {[dict exists $settling_values fine_lock] ? [dict get $settling_values fine_lock] : $fine_to}]
set dist_lock [expr {[dict exists $settling_values dist_lock] ? [dict get $settling_values dist_lock] : 12}]

# The REF to CLKO delay of an injected edge places REF in the transistor
# run. The sign of the frequency decisions comes from that run itself.
lassign [sign_piece injection $band_to $fine_lock $dist_lock $trim_freq] first second missed injection_delay
if {$missed} {
    fail "the injection run missed a window at the settled codes"
}
figure injection_delay_ps [expr {$injection_delay * 1e12}] %.1f "transistor"

set logic_vvp [build_logic transistor [list \
    BAND0 $band_to FINE0 $fine_lock DIST0 $dist_lock TRIM_FREQ0 $trim_freq TRIM_DIST0 $trim_dist \
    NSEL0 [expr {$n_to - 1}] CALIBRATE 0 START 2]]
set preset [list [list band 5 $band_to] [list fine 10 $fine_lock] [list dist 5 $dist_lock] \
    [list trim 7 $trim_freq] [list nsel 4 [expr {$n_to - 1}]]]
set ref_delay [expr {[first_window $logic_vvp $preset] - $injection_delay + 0.1 / ($n_to * $fref) - 50e-12}]
while {$ref_delay < 2e-9} {
    set ref_delay [expr {$ref_delay + $tref}]
}
set transistor [transistor_run $logic_vvp $preset $ref_delay [expr {$ref_delay + ($transistor_cycles + 0.6) * $tref}]]
if {[catch {exec python3 [file join $root measure plot_lock.py] $transistor [file join $dir lock.png] --n $n_to} message]} {
    puts stderr "loop: no transistor plot: $message"
}
lassign [run_figures $transistor --n $n_to --vdd $vdd --frames $lock_cycles --lock-periods $lock_cycles --signs] \
    measured transistor_text
set transistor_values [figure_values $transistor_text]
foreach name {lock_periods edges_per_ref_min edges_per_ref_max power_mw lor_periods sign_right
              sign_decisions_above sign_decisions_below period_ps freq_mhz distortion_ps spur_dbc spur_worst_dbc} {
    if {[dict exists $transistor_values $name]} {
        figure $name [dict get $transistor_values $name] %.6g "transistor"
    }
}
if {!$measured} {
    fail "transistor figures: $transistor_text"
}

# 4. Lock in both runs

set lock_settling [expr {[dict exists $settling_values lock_before] && [dict exists $settling_values lock_after]
                         && [dict get $settling_values lock_before] == 1 && [dict get $settling_values lock_after] == 1}]
set lock_transistor [expr {[dict exists $transistor_values lock] && [dict get $transistor_values lock] == 1
                           && [dict exists $transistor_values sign_right] && [dict get $transistor_values sign_right] == 1
                           && [dict exists $transistor_values lor_periods] && [dict get $transistor_values lor_periods] == 0}]
figure lock [expr {$lock_settling && $lock_transistor}] %d "settling and transistor"

# 5. Model against the settling run

if {[file exists $step_file]} {
    if {[catch {exec python3 -m model.step_of_n $step_file} model_text]} {
        fail "model.step_of_n failed: [string trim $model_text]"
    } elseif {![regexp -line {^settling_cycles = (\S+)$} $model_text -> model_cycles]
              || ![string is double -strict $model_cycles]} {
        fail "model.step_of_n printed no settling_cycles"
    } elseif {![dict exists $settling_values settling_cycles]} {
        fail "the settling run gave no settling_cycles to compare with the model"
    } else {
        set measured_cycles [dict get $settling_values settling_cycles]
        figure model_settling_cycles $model_cycles %.6g "model"
        figure model_error_pct [expr {100 * abs($model_cycles - $measured_cycles) / $measured_cycles}] %.3f "model and settling"
    }
} else {
    fail "no step figures for the model"
}

dict for {name minutes} $run_minutes {
    puts "wall_min_$name = [format %.2f $minutes]"
}
puts "wall_min = [format %.2f [expr {([clock milliseconds] - $started) / 60000.0}]]"
if {[llength $failures]} {
    puts stderr "loop: [llength $failures] figure(s) failed"
    exit 1
}
