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

# RESET TEST, ICARUS
set reset_vvp [file join $dir reset.vvp]
set reset_log [file join $dir reset.log]
if {[catch {exec iverilog -g2012 -Wno-timescale -s tb_reset -o $reset_vvp $reset_bench $wrapper $rtl \
               >& [file join $dir reset_build.log]}]} {
    fail "iverilog failed, see [file join $dir reset_build.log]"
}
if {[catch {exec vvp -n $reset_vvp > $reset_log 2>@1}]} {
    fail "reset simulation failed, see $reset_log"
}
figures $reset_log {unknown_outputs}

# CLOSED-LOOP BENCH, ICARUS
set vvp [file join $dir bench.vvp]
set run_log [file join $dir run.log]
if {[catch {exec iverilog -g2012 -Wno-timescale -s tb_logic -o $vvp $bench $rtl \
               >& [file join $dir build.log]}]} {
    fail "iverilog failed, see [file join $dir build.log]"
}
if {[catch {exec vvp -n $vvp > $run_log 2>@1}]} {
    fail "bench simulation failed, see $run_log"
}
figures $run_log {cases failures ready_cycles relock_cycles_max lor_delay_ns_max lor_clear_ns_max}

puts "wall_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
