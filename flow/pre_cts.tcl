# Delay cells open to the tree builder

source $::env(FLOW_DIR)/delay_cells.tcl
unset_dont_touch $delay_cells
