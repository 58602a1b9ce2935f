source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name REF -period 20.0 [get_ports REF]

# CLK_DIV runs at the reference rate in lock, but the free-running search
# can put the top of the ring's range (600 MHz) through N = 6.
create_clock -name WIN -period 10.0 [get_ports WIN]
create_clock -name CLK_RING -period 1.667 [get_ports CLK_RING]

# Watchdog clock, the fixed divide-by-two of the ring
create_generated_clock -name ring_half -source [get_ports CLK_RING] -divide_by 2 \
  [get_pins {ring_half$_DFF_PN0_/Q}]

# TIMEOUT is a single pulse from the EIL's timer and clocks one toggle flop.
# Its period only sets the flop's own toggle path.
create_clock -name TIMEOUT -period 20.0 [get_ports TIMEOUT]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Every crossing goes through a synchroniser: two flops for DEC, MISS, LOR and
# the resets, Gray code for the divider edge count, three flops for the REF
# toggle, WIN, TIMEOUT and the tracking flag in the watchdog.
set_clock_groups -asynchronous -group REF -group WIN -group {CLK_RING ring_half} -group TIMEOUT

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set register_inputs [get_ports {REG_ADDR[*] REG_WDATA[*] REG_WE}]
set ring_inputs [get_ports {DEC MISS}]
set code_outputs [get_ports {BAND[*] FINE[*] DIST[*] TRIM[*] EN_DIST GATE ALIGN NSEL[*]}]
set status_outputs [get_ports {LOCK READY LOR CAL_FAIL N_ERROR RELOCK_SEARCH STATE[*]}]
set read_outputs [get_ports {REG_RDATA[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port delays count from the registers' mean REF arrival, the later corner's
# in a session with both. Every REF register captures on the falling edge.
proc ref_arrival {} {
  set latest 0.0
  foreach scene [sta::scenes] {
    set latest [expr {max($latest, [mean_clock_arrival REF $scene])}]
  }
  return $latest
}
set arrival [ref_arrival]

# The register bus is launched on REF rising by the tile, half a period
# ahead of the capturing edge.
set_input_delay -clock REF -max [expr {$arrival + 4.0}] $register_inputs
set_input_delay -clock REF -min [expr {$arrival + 0.5}] $register_inputs

# DEC resolves within about 6 ns of the injecting REF rising edge and MISS is
# valid by then. During acquisition DEC has no fixed phase, which the
# two-flop synchronisers absorb.
set_input_delay -clock REF -max [expr {$arrival + 6.0}] $ring_inputs
set_input_delay -clock REF -min [expr {$arrival + 1.0}] $ring_inputs

# Codes must reach the DACs, divider and EIL 4 ns ahead of the next
# injection, and the bus samples status and read data on REF rising.
set_output_delay -clock REF -max [expr {4.0 - $arrival}] [concat $code_outputs $status_outputs $read_outputs]
set_output_delay -clock REF -min [expr {0.0 - $arrival}] [concat $code_outputs $status_outputs $read_outputs]

# RST_N asserts asynchronously and is released through a two-flop
# synchroniser in each domain, so only a bound is kept on its release.
set_input_delay -clock REF 0.0 [get_ports RST_N]
set_max_delay -ignore_clock_latency -from [get_ports RST_N] 10.0
set_false_path -hold -from [get_ports RST_N]
