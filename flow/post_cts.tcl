# PORT BUDGETS FROM THE TREE
set ::clock_tree_built 1
read_sdc $::env(REEF_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# TIMING REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
