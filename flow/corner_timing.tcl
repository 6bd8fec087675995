# Worst slack of the routed logic at one corner

# Load one corner's Liberty alone, so that no generated clock's latency mixes two corners.
set corner $::env(FLOW_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Read the constraints on the built tree, so that the port budgets follow its mean arrival.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Write the figures first, then the worst paths behind them, and name the report only once it is whole.
set report $::env(REPORTS_DIR)/flow_timing_$corner.rpt
set partial $report.part
set stream [open $partial w]
puts $stream "corner = $corner"
puts $stream "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $stream "hold_slack_ns = [format %.4f [worst_slack -min]]"
close $stream
report_checks -path_delay max -format full_clock_expanded -digits 3 >> $partial
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $partial
check_setup -verbose >> $partial
file rename -force $partial $report
