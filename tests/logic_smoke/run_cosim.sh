#!/bin/sh
# reatick_loop inside ngspice through d_cosim:
#   iverilog -g2012 -o reatick_loop_cosim.vvp [-P reatick_loop_cosim.FINE0=528 ...] \
#     rtl/cosim/reatick_loop_cosim.sv rtl/reatick_loop.sv
#   .model loop d_cosim simulation="ivlng" sim_args=["reatick_loop_cosim.vvp"]
#   aloop [timeout clk_ring win miss dec rst_n ref] [codes30 .. codes0] [flags14 .. flags0] loop
# with the inputs through adc_bridge and the outputs through dac_bridge, each
# bridge given a delay of its own. The deck runs 2 us from preset codes with
# DEC toggling out of step with REF. REF falls slowly through an adc_bridge
# whose thresholds differ, so every fall passes through X. The run fails
# unless the loop sees exactly one clock edge for each REF fall, FINE moves
# after realignment and GATE ends low. A second deck starts from reset with
# WIN 0.5 % faster than REF/N and fails unless the count search takes FINE
# down from 512 to 256 at its first step.
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$work"

iverilog -g2012 -o reatick_loop_cosim.vvp -P reatick_loop_cosim.CALIBRATE=0 \
  -P reatick_loop_cosim.TRIM_FREQ0=40 -P reatick_loop_cosim.TRIM_DIST0=86 \
  "$root/rtl/cosim/reatick_loop_cosim.sv" "$root/rtl/reatick_loop.sv"

codes=""
for bit in $(seq 30 -1 0); do codes="$codes codes$bit"; done
flags=""
for bit in $(seq 14 -1 0); do flags="$flags flags$bit"; done

iverilog -g2012 -o search.vvp \
  "$root/rtl/cosim/reatick_loop_cosim.sv" "$root/rtl/reatick_loop.sv"

cat > loop.cir <<EOF
reatick_loop in d_cosim

vref ref 0 pulse(0 1.2 10n 1n 1n 9n 20n)
vrst rst 0 pwl(0 0 100n 0 100.05n 1.2)
vdec dec 0 pulse(0 1.2 37n 50p 50p 85n 170n)
vmiss miss 0 0
vring ring 0 0
vtimeout timeout 0 0
vwin win 0 pulse(0 1.2 13n 100p 100p 9.9n 20.1n)

.model adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
.model loop d_cosim simulation="ivlng" sim_args=["reatick_loop_cosim.vvp"]

ain [ref rst dec miss win ring timeout] [ref_d rst_n dec_d miss_d win_d ring_d timeout_d] adc
aloop [timeout_d ring_d win_d miss_d dec_d rst_n ref_d] [$codes] [$flags] loop
aout [codes0 codes1 codes2 codes3 codes4 codes5 codes6 codes7 codes8 codes9 flags1 flags9]
+ [fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 gate tick] dac

.control
set num_threads=1
tran 0.1n 2u
let fine = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5)
+ + 64*v(fine6) + 128*v(fine7) + 256*v(fine8) + 512*v(fine9)) / 1.2
meas tran fine_min min fine from=0.3u to=2u
meas tran fine_max max fine from=0.3u to=2u
meas tran gate_end find v(gate) at=1.99u
set wr_singlescale
wrdata edges.txt v(ref) v(tick)
.endc
.end
EOF

ngspice -b loop.cir > loop.log 2>&1 || { cat loop.log; exit 1; }
grep -E '^(fine|gate)_' loop.log

# REF falls and REF_TICK toggles, each counted at mid-supply
awk 'NR > 1 {
       ref = ($2 > 0.6); tick = ($3 > 0.6)
       if (NR > 2 && last_ref && !ref) falls++
       if (NR > 2 && tick != last_tick) ticks++
       last_ref = ref; last_tick = tick
     }
     END { printf "ref_falls = %d\nloop_edges = %d\n", falls, ticks }' edges.txt > edges.log
cat edges.log

cat loop.log edges.log | awk '
  /^fine_min/ { fine_min = $3 } /^fine_max/ { fine_max = $3 }
  /^gate_end/ { gate_end = $3 }
  /^ref_falls/ { falls = $3 } /^loop_edges/ { edges = $3 }
  END {
    if (fine_max == "" || gate_end == "" || falls == "" || edges == "") { print "measurements missing"; exit 1 }
    if (falls < 90) { print "too few REF falls in the run"; exit 1 }
    if (edges != falls) { print "the loop saw " edges " clock edges for " falls " REF falls"; exit 1 }
    if (fine_max - fine_min < 1) { print "FINE did not move after realignment"; exit 1 }
    if (gate_end > 0.6) { print "GATE still high at the end"; exit 1 }
    print "cosim passed"
  }'

cat > search.cir <<EOF
reatick_loop count search in d_cosim

vref ref 0 pulse(0 1.2 10n 1n 1n 9n 20n)
vrst rst 0 pwl(0 0 100n 0 100.05n 1.2)
vdec dec 0 0
vmiss miss 0 0
vring ring 0 0
vtimeout timeout 0 0
vwin win 0 pulse(0 1.2 13n 1n 1n 8.95n 19.9n)

.model adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
.model loop d_cosim simulation="ivlng" sim_args=["search.vvp"]

ain [ref rst dec miss win ring timeout] [ref_d rst_n dec_d miss_d win_d ring_d timeout_d] adc
aloop [timeout_d ring_d win_d miss_d dec_d rst_n ref_d] [$codes] [$flags] loop
aout [codes0 codes1 codes2 codes3 codes4 codes5 codes6 codes7 codes8 codes9]
+ [fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9] dac

.control
set num_threads=1
tran 1n 8u
let fine = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5)
+ + 64*v(fine6) + 128*v(fine7) + 256*v(fine8) + 512*v(fine9)) / 1.2
meas tran fine_first find fine at=1u
meas tran fine_second find fine at=7.9u
.endc
.end
EOF

ngspice -b search.cir > search.log 2>&1 || { cat search.log; exit 1; }
grep -E '^fine_' search.log

awk '
  /^fine_first/ { first = $3 } /^fine_second/ { second = $3 }
  END {
    if (first == "" || second == "") { print "measurements missing"; exit 1 }
    if (first != 512 || second != 256) { print "count search went from " first " to " second ", not 512 to 256"; exit 1 }
    print "count search passed"
  }' search.log
