* pitmon non-overlapping clock generator

.subckt clock_inverter A Y VDD VSS nwidth=0.42 pwidth=0.84 nlength=0.15 plength=0.15
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={nwidth} l={nlength} ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={pwidth} l={plength} ad={pwidth*0.29} as={pwidth*0.29} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
.ends clock_inverter

.subckt clock_nor A B Y VDD VSS nwidth=0.42 pwidth=1.68
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={nwidth*0.29} as={nwidth*0.29} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xmpa mid A VDD VDD sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={pwidth*0.29} as={pwidth*0.29} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
xmpb Y B mid VDD sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={pwidth*0.29} as={pwidth*0.29} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
.ends clock_nor

.subckt clock_gen VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB

* input buffer
xin1 CLK clk_b VDD VSS clock_inverter
xin2 clk_b clk_t VDD VSS clock_inverter

* cross-coupled nor, each side waits for the other side's delayed phase
xnor1 clk_b P2D set1 VDD VSS clock_nor
xnor2 clk_t P1D set2 VDD VSS clock_nor

* phase 1 non-overlap delay
xg1a set1 g1a VDD VSS clock_inverter nlength=8 plength=8 $ 21 ns of non-overlap at ff 125 c 1.98 v, 26 ns at ss -40 c 1.62 v
xg1b g1a g1b VDD VSS clock_inverter nlength=8 plength=8
xg1c g1b g1c VDD VSS clock_inverter
xg1d g1c e1 VDD VSS clock_inverter

* phase 1 drivers
xb1b e1 P1B VDD VSS clock_inverter nwidth=1 pwidth=2
xb1 P1B P1 VDD VSS clock_inverter nwidth=1 pwidth=2

* phase 1 late delay
xd1a P1 d1a VDD VSS clock_inverter nlength=6 plength=6 $ 20 ns early to late at ff 125 c 1.98 v
xd1b d1a d1b VDD VSS clock_inverter nlength=6 plength=6
xd1c d1b d1c VDD VSS clock_inverter
xd1d d1c f1 VDD VSS clock_inverter
xb1db f1 P1DB VDD VSS clock_inverter nwidth=1 pwidth=2 $ 4 switch gates and 35 ff of wire on the late lines, edges under 5 ns
xb1d P1DB P1D VDD VSS clock_inverter nwidth=1 pwidth=2

* phase 2 non-overlap delay
xg2a set2 g2a VDD VSS clock_inverter nlength=8 plength=8
xg2b g2a g2b VDD VSS clock_inverter nlength=8 plength=8
xg2c g2b g2c VDD VSS clock_inverter
xg2d g2c e2 VDD VSS clock_inverter

* phase 2 drivers
xb2b e2 P2B VDD VSS clock_inverter nwidth=1 pwidth=2
xb2 P2B P2 VDD VSS clock_inverter nwidth=1 pwidth=2

* phase 2 late delay
xd2a P2 d2a VDD VSS clock_inverter nlength=6 plength=6
xd2b d2a d2b VDD VSS clock_inverter nlength=6 plength=6
xd2c d2b d2c VDD VSS clock_inverter
xd2d d2c f2 VDD VSS clock_inverter
xb2db f2 P2DB VDD VSS clock_inverter nwidth=1 pwidth=2
xb2d P2DB P2D VDD VSS clock_inverter nwidth=1 pwidth=2
.ends clock_gen
