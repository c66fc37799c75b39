* pitmon op-amp, native nmos input pair
.subckt opamp_n VDD VSS VBP VBC INP INN OUT

* bias copy
xmb_a nb1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb_b nb1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbc nbn VBC nb1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbn nbn nbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ w/l 4 keeps the tail vdsat near 0.07 v

* load cascode bias
xmnb vpc nbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpb vpc vpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong inversion, 0.17 to 0.26 v across xm3 and xm4

* tail, 4 ua
xmt_1 tail nbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmt_2 tail nbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair
xm1 nd INN s1 VSS sky130_fd_pr__nfet_05v0_nvt w=200 l=4 nf=20 ad=58 as=58 pd=400.58 ps=400.58 $ weak inversion, 1600 um2 per side with xm1s
xm2 o1 INP s2 VSS sky130_fd_pr__nfet_05v0_nvt w=200 l=4 nf=20 ad=58 as=58 pd=400.58 ps=400.58
xm1s s1 INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=200 l=4 nf=20 ad=58 as=58 pd=400.58 ps=400.58 $ stacked for output resistance, since l 4 is the longest bin at w 10
xm2s s2 INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=200 l=4 nf=20 ad=58 as=58 pd=400.58 ps=400.58

* cascoded mirror load
xm3 s3 nd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 512 um2, w/l 8 for a low vdsat at ff 125 c
xm4 s4 nd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
xm3c nd vpc s3 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm4c o1 vpc s4 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* second stage, 30 ua
xm6 OUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=4 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ vsg 0.48 v at ff 125 c, above the 0.37 v that xm4 and xm4c need
xm7 OUT nbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=4 nf=15 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ 15 x the bias diode

* miller compensation
xrz o1 nz VSS sky130_fd_pr__res_high_po w=1 l=31 $ about 10k
xcc nz OUT sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pf, gbw about 2 mhz
.ends opamp_n
