# Port delays count from the built tree, so the constraints are read again
# before timing repair. SDC_FILE is no longer set at this step.
set ::clock_tree_built 1
read_sdc $::env(REATICK_SDC)
repair_timing_helper
detailed_placement
