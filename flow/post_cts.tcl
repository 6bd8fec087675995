# Port budgets on the built tree, then timing repair

source $::env(FLOW_DIR)/delay_cells.tcl
set_dont_touch $delay_cells

# Read the constraints again so that the port delays follow the tree's mean arrival.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
