* pitmon control logic, co-simulation view
* The register, synchroniser and count run in Icarus (rtl/pitmon_ctrl.sv) through d_cosim, whose
* model pitmon_ctrl_logic the bench defines with the path of the compiled logic. Inputs switch
* at half the nominal supply. Outputs leave through two inverters of kit devices on VDD, as a
* cell's output stage does, so that they follow the supply during the ramp with real edges.
.subckt pitmon_ctrl VDD VSS CLK RST_N LOAD CODE0 CODE1 CODE2 CODE3 OFFSET0 OFFSET1 OFFSET2 OFFSET3 READY

* input pins, a cell input each
cin_clk CLK VSS 2f
cin_rst RST_N VSS 2f
cin_load LOAD VSS 2f
cin_code0 CODE0 VSS 2f
cin_code1 CODE1 VSS 2f
cin_code2 CODE2 VSS 2f
cin_code3 CODE3 VSS 2f
ain [CLK RST_N LOAD CODE3 CODE2 CODE1 CODE0] [clk_d rst_n_d load_d code3_d code2_d code1_d code0_d] pitmon_ctrl_in
.model pitmon_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n

* logic
alogic [clk_d rst_n_d load_d code3_d code2_d code1_d code0_d] [offset3_d offset2_d offset1_d offset0_d ready_d] pitmon_ctrl_logic

* output stages
aout [offset3_d offset2_d offset1_d offset0_d ready_d] [offset3_a offset2_a offset1_a offset0_a ready_a] pitmon_ctrl_out
.model pitmon_ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
xo0 offset0_a OFFSET0 VDD VSS pitmon_ctrl_buffer
xo1 offset1_a OFFSET1 VDD VSS pitmon_ctrl_buffer
xo2 offset2_a OFFSET2 VDD VSS pitmon_ctrl_buffer
xo3 offset3_a OFFSET3 VDD VSS pitmon_ctrl_buffer
xready ready_a READY VDD VSS pitmon_ctrl_buffer
.ends pitmon_ctrl

.subckt pitmon_ctrl_buffer A Z VDD VSS
xp1 ZB A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter
xn1 ZB A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 Z ZB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output inverter, drives pin and wire
xn2 Z ZB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends pitmon_ctrl_buffer
