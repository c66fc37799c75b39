* pitmon op-amp, native nmos input pair
.subckt opamp_n VDD VSS VBP VBC INP INN OUT miller_side=44

* bias copy, 2 ua, the same halves (w 8, l 20 and w 12, l 1) as the core mirror
xmb_a nb1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb_b nb1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbc_a nbn VBC nb1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmbc_b nbn VBC nb1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmbn nbn nbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ w/l 4 keeps the tail vdsat near 0.07 v

* load cascode bias
xmnb vpc nbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpb vpc vpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=5.7 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong inversion, splits the ff 125 c headroom between xm3 and xm3c

* tail, 4 ua
xmt_1 tail nbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmt_2 tail nbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair
xm1 nd INN s1 VSS sky130_fd_pr__nfet_05v0_nvt w=200 l=4 nf=20 ad=58 as=58 pd=400.58 ps=400.58 $ weak inversion, 1600 um2 per side with xm1s
xm2 o1 INP s2 VSS sky130_fd_pr__nfet_05v0_nvt w=200 l=4 nf=20 ad=58 as=58 pd=400.58 ps=400.58
xm1s s1 INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=200 l=4 nf=20 ad=58 as=58 pd=400.58 ps=400.58 $ stacked for output resistance, since l 4 is the longest bin at w 10
xm2s s2 INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=200 l=4 nf=20 ad=58 as=58 pd=400.58 ps=400.58

* cascoded mirror load
xm3 s3 nd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=34 l=20 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ w/l 1.7, strong inversion for a low offset
xm4 s4 nd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=34 l=20 ad=9.86 as=9.86 pd=68.58 ps=68.58
xm3c nd vpc s3 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm4c o1 vpc s4 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* second stage, 30 ua
xm6 OUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ w/l 20, o1 low enough for xm4c at ff 125 c and high enough for the inputs at ss -40 c
xm7 OUT nbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=480 l=8 nf=30 ad=139.2 as=139.2 pd=960.58 ps=960.58 $ 15 x the bias diode, l 8 for gain at a 0.3 v output

* miller compensation
xrz o1 nz VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=21.07 $ 10.5k
xcc nz OUT sky130_fd_pr__cap_mim_m3_1 w={miller_side} l={miller_side} $ 3.9 pf at the default side of 44, gbw about 2 mhz
.ends opamp_n
