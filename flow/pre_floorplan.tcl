# Delay cells kept as drawn

source $::env(FLOW_DIR)/delay_cells.tcl
set_dont_touch $delay_cells
