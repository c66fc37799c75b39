* pitmon sensor core
.subckt sensor_core VDD VSS IREF E1 E8 VBP VBC

* reference branch, low-voltage cascode set by the drop across ra
xmr_a nr VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 160 um2 a half at gm/id 6.3, for a core offset sigma near 0.11 mv with the pnp
xmr_b nr VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrc_a VBP VBC nr VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ w/l 24 a pair, weak inversion, vdsat under 0.1 v at 125 c
xmrc_b VBP VBC nr VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xra_a VBP ra_mid VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=28 $ 2 x 28.8k, splits the headroom between mirror and cascode at every crossing
xra_b ra_mid VBC VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=28
xrb VBC IREF VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=24.2 $ 25k, keeps the pin off the cascode gate

* unit branch
xm1_a n1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ abba with xm8 halves
xm1_b n1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1c_a E1 VBC n1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1c_b E1 VBC n1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* eight-unit branch
xm8_a n8 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm8_b n8 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm8c_a E8 VBC n8 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm8c_b E8 VBC n8 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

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
