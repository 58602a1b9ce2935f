#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

iverilog -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-vector -s tb_reatick_loop -o "$work/tb.vvp" \
  "$root/tests/logic_smoke/tb_reatick_loop.sv" "$root/benches/logic/plant.sv" "$root/rtl/reatick_loop.sv"
vvp -n "$work/tb.vvp"
