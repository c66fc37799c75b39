* pitmon sensor core
.subckt sensor_core VDD VSS IREF E1 E8 VBP VBC

* reference branch, low-voltage cascode set by the drop across ra
xmr_a nr VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long l for low flicker noise and mismatch
xmr_b nr VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrc VBP VBC nr VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ w/l 4, so its vsg sits below the mirror's
xra_a VBP ra_mid VSS sky130_fd_pr__res_high_po w=0.35 l=53 $ 2 x 50k, 0.2 v of cascode headroom at 2 ua
xra_b ra_mid VBC VSS sky130_fd_pr__res_high_po w=0.35 l=53
xrb VBC IREF VSS sky130_fd_pr__res_high_po w=0.35 l=26 $ 25k, keeps the pin off the cascode gate

* unit branch
xm1_a n1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ abba with xm8 halves
xm1_b n1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c E1 VBC n1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* eight-unit branch
xm8_a n8 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8_b n8 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8c E8 VBC n8 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pnp array, unit in the centre
xq1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_1 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_2 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_3 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_4 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_5 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_6 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_7 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_8 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends sensor_core
