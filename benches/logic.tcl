set started [clock milliseconds]
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
file mkdir $dir

set rtl [file join $root rtl reatick_loop.sv]
set wrapper [file join $root rtl cosim reatick_loop_cosim.sv]
set bench [file join $root benches logic tb_logic.sv]
set plant [file join $root benches logic plant.sv]
set reset_bench [file join $root benches logic tb_reset.sv]

proc fail {message} {
    puts stderr $message
    exit 1
}

# Lines of the form "name = number" pass through as figures, and every
# figure named in wanted must be among them.
proc figures {log wanted} {
    set file [open $log]
    set text [read $file]
    close $file
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^FAIL } $line]} {
            puts $line
        } elseif {[regexp {^([a-z_]+) = (-?[0-9.]+)$} $line -> name value]} {
            puts $line
            lappend found $name
        }
    }
    foreach name $wanted {
        if {[lsearch -exact $found $name] < 0} {
            fail "$name missing from $log"
        }
    }
}

# Build and run one Icarus bench, then pass its figures on
proc simulate {name top sources wanted} {
    global dir
    set vvp [file join $dir $name.vvp]
    set build_log [file join $dir ${name}_build.log]
    set log [file join $dir $name.log]
    if {[catch {exec iverilog -g2012 -Wno-timescale -s $top -o $vvp {*}$sources >& $build_log}]} {
        fail "iverilog failed, see $build_log"
    }
    if {[catch {exec vvp -n $vvp > $log 2>@1}]} {
        fail "$name simulation failed, see $log"
    }
    figures $log $wanted
}

# RESET TEST, ICARUS
simulate reset tb_reset [list $reset_bench $wrapper $rtl] {unknown_outputs}

# CLOSED-LOOP BENCH, ICARUS
simulate bench tb_logic [list $bench $plant $rtl] \
    {cases failures ready_cycles relock_cycles_fresh_min relock_cycles_fresh_max relock_cycles_drift_slow_max
     relock_cycles_drift_fast_max relock_cycles_offset_max relock_cycles_max lor_delay_ns_max lor_clear_ns_max}

puts "wall_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
