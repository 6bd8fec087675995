# Calibration logic constraints

# Port budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl

set ref_period 8.0
set clk_period [expr {2 * $ref_period}]
# TAP at 4.7 GHz / 64, the dividers' limit
set tap_period 13.6
# share of the logic period given to the analog blocks and the host at each port
set port_share 0.30
# the detector's reset pulse, after which up and dn are low in lock
set reset_pulse 0.42

# clocks
create_clock -name ref -period $ref_period [get_ports ref_clk]
create_clock -name tap -period $tap_period [get_ports tap]

# The divider's register drives the logic clock with no gate after it, so the clock is created on its Q.
create_generated_clock -name clk -source [get_ports ref_clk] -divide_by 2 \
    [get_pins -of_objects [get_nets clk] -filter "direction == output"]

# The lock samples are taken through the two delay cells of each edge_delay. These clocks carry each
# corner's cell delay into the sample edge, so no data path runs through the cells.
create_generated_clock -name ref_late -source [get_ports ref_clk] -combinational [get_pins ref_delay.second/X]
create_generated_clock -name tap_late -source [get_ports tap] -combinational [get_pins tap_delay.second/X]

# TAP is asynchronous to REF. Every signal between the two groups crosses through sync2 or is read only
# after a synchronised done, so the groups are cut.
set_clock_groups -asynchronous -group {ref clk ref_late} -group {tap tap_late}

# port electrical environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# host and supply inputs, against the logic clock's mean arrival
set host_inputs [get_ports {rst_n pgood preset_* reg_addr* reg_wdata* reg_we}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$port_share * $clk_period}] $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs

# codes, en, hold and flags are static levels to the analog blocks and the host
set_output_delay {*}$outside -max [expr {$port_share * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# up and dn rise at the REF or TAP edge and are low one reset pulse after it in lock. They are sampled on
# the same edge, delayed by edge_delay, so setup is checked on that edge (multicycle 0). Hold then checks
# that the pulse of the next edge arrives after the sample.
set_input_delay -clock ref -max $reset_pulse [get_ports {up dn}]
set_input_delay -clock ref -min 0.0 [get_ports {up dn}]
set_input_delay -clock tap -max $reset_pulse [get_ports {up dn}] -add_delay
set_input_delay -clock tap -min 0.0 [get_ports {up dn}] -add_delay
set_multicycle_path -setup 0 -from [get_ports {up dn}]

# rst_n releases the detector's registers on ref_late without a synchroniser. At release each of them holds
# its reset value at D or samples up and dn, so removal against ref_late is not checked.
set_false_path -hold -from [get_ports rst_n] -to [get_clocks ref_late]

# 5 % on-chip variation at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
