* pitmon op-amp, pfet_01v8_lvt input pair
.subckt opamp_p VDD VSS VBP VBC INP INN OUT TAIL WELL pair_width=40 pair_length=8 mirror_width=16 mirror_length=6
* pair and mirror default to the sizes the fast loops (filter, voff follower) can carry

* bias copy, 2 ua, the same halves (w 8, l 20 and w 12, l 1) as the core mirror
xmb_a nb1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb_b nb1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbc_a nbn VBC nb1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmbc_b nbn VBC nb1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmbn1 nbn nbn VSS VSS sky130_fd_pr__nfet_01v8 w=2.15 l=4 ad=0.62 as=0.62 pd=4.88 ps=4.88 $ w/l 0.54 sets nbn between the needs of xm3 and xm4c at ff 125 c
xmbn2 vbt nbn VSS VSS sky130_fd_pr__nfet_01v8 w=2.15 l=4 ad=0.62 as=0.62 pd=4.88 ps=4.88
xmbp vbt vbt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ w/l 20 at 2 ua, weak inversion, low vdsat

* tail, 4 x the diode = 8 ua
xmt_1 TAIL vbt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmt_2 TAIL vbt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmt_3 TAIL vbt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmt_4 TAIL vbt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* input pair in a well of its own, tied to TAIL in the filter to keep VDD ripple off the virtual grounds
xm1_a nd INN TAIL WELL sky130_fd_pr__pfet_01v8_lvt w={pair_width} l={pair_length} ad={0.29*pair_width} as={0.29*pair_width} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)} $ 640 um2 per side by default, more loads the follower's output and the filter's summing nodes
xm1_b nd INN TAIL WELL sky130_fd_pr__pfet_01v8_lvt w={pair_width} l={pair_length} ad={0.29*pair_width} as={0.29*pair_width} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)}
xm2_a o1 INP TAIL WELL sky130_fd_pr__pfet_01v8_lvt w={pair_width} l={pair_length} ad={0.29*pair_width} as={0.29*pair_width} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)}
xm2_b o1 INP TAIL WELL sky130_fd_pr__pfet_01v8_lvt w={pair_width} l={pair_length} ad={0.29*pair_width} as={0.29*pair_width} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)}

* cascoded mirror load
xm3 x3 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w={mirror_width} l={mirror_length} ad={0.29*mirror_width} as={0.29*mirror_width} pd={2*(mirror_width+0.29)} ps={2*(mirror_width+0.29)} $ keep w/l near 2.7, since lower cuts the low input range, and a larger area moves the mirror pole toward the fast loops' crossover
xm4 x4 nd VSS VSS sky130_fd_pr__nfet_01v8_lvt w={mirror_width} l={mirror_length} ad={0.29*mirror_width} as={0.29*mirror_width} pd={2*(mirror_width+0.29)} ps={2*(mirror_width+0.29)}
xm3c nd nbn x3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4c o1 nbn x4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* second stage, 24 ua
xm6_1 OUT o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
xm6_2 OUT o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
xm6_3 OUT o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
xm6_4 OUT o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
xm7_1 OUT vbt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=8 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ 12 x the diode, l 8 for gain near the top rail
xm7_2 OUT vbt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=8 ad=92.8 as=92.8 pd=640.58 ps=640.58
xm7_3 OUT vbt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=8 ad=92.8 as=92.8 pd=640.58 ps=640.58
xm7_4 OUT vbt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=8 ad=92.8 as=92.8 pd=640.58 ps=640.58
xm7_5 OUT vbt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=8 ad=92.8 as=92.8 pd=640.58 ps=640.58
xm7_6 OUT vbt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=8 ad=92.8 as=92.8 pd=640.58 ps=640.58

* miller compensation
xrz o1 nz VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=30.04 $ 14.7k, well above 1/gm6, so the zero sits in the left half-plane
xcc nz OUT sky130_fd_pr__cap_mim_m3_1 w=33 l=33 $ 2.2 pf, 3 to 5 mhz in unity gain
.ends opamp_p
