# Port budgets count from the built tree, so the SDC is read again before the timing repair.
# The flow has unset SDC_FILE by now.
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
