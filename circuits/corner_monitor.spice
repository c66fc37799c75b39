* pitmon process-corner monitor
.subckt corner_monitor VDD VSS VBP VBC PEN PSEL PMON

* enable and select buffers
xeni1 en_b PEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.19 as=0.19 pd=1.88 ps=1.88
xeni2 en_b PEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.5 ad=0.38 as=0.38 pd=3.18 ps=3.18
xeni3 en en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.19 as=0.19 pd=1.88 ps=1.88
xeni4 en en_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.5 ad=0.38 as=0.38 pd=3.18 ps=3.18
xseli1 sel_b PSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.19 as=0.19 pd=1.88 ps=1.88
xseli2 sel_b PSEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.5 ad=0.38 as=0.38 pd=3.18 ps=3.18
xseli3 sel sel_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.19 as=0.19 pd=1.88 ps=1.88
xseli4 sel sel_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.5 ad=0.38 as=0.38 pd=3.18 ps=3.18

* slow gate of the copy switches, about 2 us an edge, so that the copies' charge reaches vbp slowly
xslow_p1 gate_b en slow_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xslow_p2 slow_p en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xslow_n1 gate_b en slow_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xslow_n2 slow_n en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xslow_c gate_b VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf

* charge return on vbp. The copies give up inversion charge when they start to conduct, and this
* gate takes as much back as it inverts, so the channel's biases see no net charge.
xcompi comp gate_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcompj comp gate_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
xcomp comp VBP comp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ area set on the coupling bench at ff_hot

* nmos sense, 2 ua
xnc nc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the core unit's w/l at a quarter of its area: a quarter of the charge, 1.1 % sigma
xnsw nc gate_b ncs VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ between copy and cascode, so the cascode's source stays near its level when off
xncc_a vn VBC ncs VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ the core's cascode density, which keeps the copy saturated
xncc_b vn VBC ncs VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xns vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58 $ weak inversion, 100 um2 for 0.44 mv sigma

* pmos sense, 6.5 ua
xpc pc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times the core's w/l in 15 um2, since 1 % moves the pmos index by 0.01
xpsw pc gate_b pcs VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide enough that the copy stays saturated at 1.62 v
xpcc_a vp VBC pcs VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xpcc_b vp VBC pcs VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xps VSS VSS vp vp sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ own well on its source, so vdd sets no body bias; the current keeps vp within 0.30 to 0.86 v

* follower bias, a copy into the core's reference branch again
xbc bc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.7 l=2.5 ad=0.49 as=0.49 pd=3.98 ps=3.98 $ 1.8 ua, the follower at 0.9 of its current for the 60 ua budget
xbsw bc gate_b bcs VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbcc_a nb VBC bcs VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbcc_b nb VBC bcs VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbn nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbs vbc_local nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbr_a br vbp_local vddf vddf sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbr_b br vbp_local vddf vddf sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbrc_a vbp_local vbc_local br vddf sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbrc_b vbp_local vbc_local br vddf sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbra_a vbp_local bra_mid VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=28
xbra_b bra_mid vbc_local VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=28

* follower supply
xhead vddf en_b VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cuts the output stage, whose gate floats low once the bias stops; l 0.5 for leakage at 125 c

* off state
xnoff vn en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sense nodes held, since left to leakage they slow the clocked benches fivefold
xvpoff vp en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xboff nb en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfoff vddf en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a floating follower supply leaks into pmon for tens of us
xpoff vbp_local en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcoff vbc_local en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff PMON en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select, psel low reads the nmos
xseln_n vn sel_b fin VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseln_p vn sel fin VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselp_n vp sel fin VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselp_p vp sel_b fin VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower into the adc
xf vddf VSS vbp_local vbc_local fin PMON PMON opamp_n miller_side=62 $ twice the miller area, for 55 degrees at 125 c with the adc on the output
.ends corner_monitor
