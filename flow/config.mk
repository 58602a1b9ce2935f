FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = reatick_loop
export DESIGN_NICKNAME = reatick_loop

export VERILOG_FILES = $(FLOW_DIR)/../rtl/reatick_loop.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Wrapped arithmetic and its synthesis script bring the watchdog's shortest
# period from 4.8 to 3.7 ns in the floorplan estimate. The flow swaps the
# operator modules only in a hierarchical run.
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# LIBERTY
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# FLOORPLAN
# A looser floorplan and placement leave the detailed router fewer Metal2
# conflicts to repair: its passes took 38 minutes against 55 at 45 and 0.60.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
# The stock choice, sg13g2_buf_16, is twice as wide for clock nets of 8 sinks
export CTS_BUF_LIST = sg13g2_buf_8
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export REATICK_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.05

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# The flow's own fill step runs after routing, so an antenna repair finds free sites
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
