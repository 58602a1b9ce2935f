set started [clock milliseconds]
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir [file join $root build flow]
}
file mkdir $dir

proc fail {message} {
    puts stderr $message
    exit 1
}

# FLOW AND CORNER TIMING
set log [file join $dir flow.log]
set ::env(FLOW_WORK) [file join $dir orfs]
if {[catch {exec bash [file join $root flow run.sh] >& $log}]} {
    fail "flow failed, see $log"
}

# FIGURES
set reports [file join $::env(FLOW_WORK) reports ihp-sg13g2 reatick_loop base]
set logs [file join $::env(FLOW_WORK) logs ihp-sg13g2 reatick_loop base]
set arguments [list --drc [file join $reports 5_route_drc.rpt] \
                   --antenna [file join $reports drt_antennas.log] \
                   --route-log [file join $logs 5_2_route.log] \
                   --final-log [file join $logs 6_report.log]]
foreach corner {slow fast} {
    lappend arguments --corner $corner [file join $reports timing_$corner.rpt]
}
if {[catch {exec python3 [file join $root measure flow_figures.py] {*}$arguments} output]} {
    fail $output
}
puts $output

puts "wall_min = [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]]"
