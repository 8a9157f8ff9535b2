# PORT BUDGETS FROM THE TREE
set ::clock_tree_built 1
read_sdc $::env(REEF_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# TIMING REPAIR
# Only hold is repaired here. Setup repair after the tree moved the worst slack by tenths of a ns
# on paths that miss by tens (-39.4 to -37.6 ns in 25 minutes unbounded, -19.29 to -19.16 ns in 50
# bounded iterations), and on the two-stage engine the bounded repair stopped OpenROAD on an
# assertion in its journal (dbDatabase::commitEco from Resizer::journalEnd), so it is left out
# until the paths are near their periods (design notes, Routed logic). Hold repair may add delay on
# paths whose setup already fails.
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -allow_setup_violations -verbose
detailed_placement
check_placement -verbose
