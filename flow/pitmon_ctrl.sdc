current_design pitmon_ctrl

set period 3906.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# offset_code drives the DAC's transmission gates beside the block, ready leaves the channel
set_load 0.01 [get_ports {offset_code[*]}]
set_load 0.03 [get_ports ready]

# port budgets, from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {code[*] load rst_n}]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# asynchronous inputs
# load may change at any time against clk and only the synchroniser's first flop samples it
set_false_path -from [get_ports load] -to [get_pins {load_sync[0]*/D}]
# rst_n asserts at once and its release is retimed by the two reset flops
set_false_path -from [get_ports rst_n] -to [get_pins {reset_sync[*]*/RESET_B}]
