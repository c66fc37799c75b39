* pitmon channel
.subckt pitmon VDD VSS IREF VREF CLK RST_N LOAD CODE0 CODE1 CODE2 CODE3 READY OUT PEN PSEL PMON
xanalog VDD VSS IREF VREF CLK OFFSET0 OFFSET1 OFFSET2 OFFSET3 OUT PEN PSEL PMON pitmon_analog
xctrl VDD VSS CLK RST_N LOAD CODE0 CODE1 CODE2 CODE3 OFFSET0 OFFSET1 OFFSET2 OFFSET3 READY pitmon_ctrl

* estimated wire loads, logic to dac
cw_offset0 OFFSET0 VSS 10f
cw_offset1 OFFSET1 VSS 10f
cw_offset2 OFFSET2 VSS 10f
cw_offset3 OFFSET3 VSS 10f
.ends pitmon
