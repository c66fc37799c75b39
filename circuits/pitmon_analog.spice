* pitmon analog channel, code from the control logic
.subckt pitmon_analog VDD VSS IREF VREF CLK CODE0 CODE1 CODE2 CODE3 OUT PEN PSEL PMON
xcore VDD VSS IREF E1 E8 VBP VBC sensor_core
xdac VDD VSS VBP VBC VREF CODE0 CODE1 CODE2 CODE3 VOCM VAG VOFF offset_dac
xina VDD VSS VBP VBC E1 E8 VOCM VOFF INA_OUT ina
xclk VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clock_gen
xfilter VDD VSS VBP VBC VAG P1 P1B P1D P1DB P2 P2B P2D P2DB INA_OUT OUT filter
xmonitor VDD VSS VBP VBC PEN PSEL PMON corner_monitor

* estimated wire loads, core to amplifier and across the channel
cw_e1 E1 VSS 30f
cw_e8 E8 VSS 30f
cw_vbp VBP VSS 150f
cw_vbc VBC VSS 150f
cw_vocm VOCM VSS 60f
cw_voff VOFF VSS 40f
cw_vag VAG VSS 60f
cw_ina INA_OUT VSS 60f
cw_out OUT VSS 50f
cw_pmon PMON VSS 50f
.ends pitmon_analog
