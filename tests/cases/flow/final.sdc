###############################################################################
# Created by write_sdc
###############################################################################
current_design pitmon_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 3906.2498 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {code[0]}]
set_input_delay 781.2500 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {code[0]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {code[1]}]
set_input_delay 781.2500 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {code[1]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {code[2]}]
set_input_delay 781.2500 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {code[2]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {code[3]}]
set_input_delay 781.2500 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {code[3]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {load}]
set_input_delay 781.2500 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {load}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {rst_n}]
set_input_delay 781.2500 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {rst_n}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {offset_code[0]}]
set_output_delay 781.2500 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {offset_code[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {offset_code[1]}]
set_output_delay 781.2500 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {offset_code[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {offset_code[2]}]
set_output_delay 781.2500 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {offset_code[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {offset_code[3]}]
set_output_delay 781.2500 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {offset_code[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {ready}]
set_output_delay 781.2500 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[0]$_DFFE_PN0P_/CLK}] [get_ports {ready}]
set_false_path\
    -from [get_ports {load}]\
    -to [get_pins {load_sync[0]$_DFF_PN0_/D}]
set_false_path\
    -from [get_ports {rst_n}]\
    -to [list [get_pins {reset_sync[0]$_DFF_PN0_/RESET_B}]\
           [get_pins {reset_sync[1]$_DFF_PN0_/RESET_B}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0300 [get_ports {ready}]
set_load -pin_load 0.0100 [get_ports {offset_code[3]}]
set_load -pin_load 0.0100 [get_ports {offset_code[2]}]
set_load -pin_load 0.0100 [get_ports {offset_code[1]}]
set_load -pin_load 0.0100 [get_ports {offset_code[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {load}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code[3]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code[2]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
