#!/bin/sh
# reatick_loop inside ngspice through d_cosim:
#   iverilog -g2012 -o reatick_loop_cosim.vvp [-P reatick_loop_cosim.FINE0=528 ...] \
#     rtl/cosim/reatick_loop_cosim.sv rtl/reatick_loop.sv
#   .model loop d_cosim simulation="ivlng" sim_args=["reatick_loop_cosim.vvp"]
#   aloop [miss dec rst_n ref] [codes30 .. codes0] [flags7 .. flags0] loop
# with the inputs through adc_bridge and the outputs through dac_bridge, each
# bridge given a delay of its own. The deck below runs 2 us with DEC toggling
# out of step with REF and fails unless TRIM moves in calibration and FINE
# moves after realignment.
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$work"

iverilog -g2012 -o reatick_loop_cosim.vvp \
  "$root/rtl/cosim/reatick_loop_cosim.sv" "$root/rtl/reatick_loop.sv"

codes=""
for bit in $(seq 30 -1 0); do codes="$codes codes$bit"; done
flags=""
for bit in $(seq 7 -1 0); do flags="$flags flags$bit"; done

cat > loop.cir <<EOF
reatick_loop in d_cosim

vref ref 0 pulse(0 1.2 10n 40p 40p 9.96n 20n)
vrst rst 0 pwl(0 0 100n 0 100.05n 1.2)
vdec dec 0 pulse(0 1.2 37n 50p 50p 85n 170n)
vmiss miss 0 0

.model adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
.model loop d_cosim simulation="ivlng" sim_args=["reatick_loop_cosim.vvp"]

ain [ref rst dec miss] [ref_d rst_n dec_d miss_d] adc
aloop [miss_d dec_d rst_n ref_d] [$codes] [$flags] loop
aout [codes0 codes1 codes2 codes3 codes4 codes5 codes6 codes7 codes8 codes9
+ codes15 codes16 codes17 codes18 codes19 codes20 codes21 flags1]
+ [fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 gate] dac

.control
set num_threads=1
tran 0.1n 2u
let fine = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5)
+ + 64*v(fine6) + 128*v(fine7) + 256*v(fine8) + 512*v(fine9)) / 1.2
let trim = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5)
+ + 64*v(trim6)) / 1.2
meas tran trim_min min trim from=0.15u to=1u
meas tran trim_max max trim from=0.15u to=1u
meas tran fine_min min fine from=1.2u to=2u
meas tran fine_max max fine from=1.2u to=2u
meas tran gate_end find v(gate) at=1.99u
.endc
.end
EOF

ngspice -b loop.cir > loop.log 2>&1 || { cat loop.log; exit 1; }
grep -E '^(trim|fine|gate)_' loop.log

awk '
  /^trim_min/ { trim_min = $3 } /^trim_max/ { trim_max = $3 }
  /^fine_min/ { fine_min = $3 } /^fine_max/ { fine_max = $3 }
  /^gate_end/ { gate_end = $3 }
  END {
    if (trim_max == "" || fine_max == "" || gate_end == "") { print "measurements missing"; exit 1 }
    if (trim_max - trim_min < 1) { print "TRIM did not move in calibration"; exit 1 }
    if (fine_max - fine_min < 1) { print "FINE did not move after realignment"; exit 1 }
    if (gate_end > 0.6) { print "GATE still high at the end"; exit 1 }
    print "cosim passed"
  }' loop.log
