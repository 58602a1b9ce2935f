#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-1}" "${@:-finish}"

# A named flow target stops here
[ $# -eq 0 ] || exit 0

# TIMING AT EACH CORNER
export RESULTS=$work/results/ihp-sg13g2/reatick_loop/base
export REATICK_SDC=$root/flow/constraint.sdc
reports=$work/reports/ihp-sg13g2/reatick_loop/base
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C; do
  CORNER_LIB=$kit_lib/${corner#*:}.lib openroad -no_init -exit "$root/flow/slack.tcl" \
    > "$reports/timing_${corner%%:*}.rpt"
done
