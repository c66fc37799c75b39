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

* nmos sense, one core unit
xnc_a nc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ halves of the core mirror, so the ratio holds at every corner
xnc_b nc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncc_a ncd VBC nc VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xncc_b ncd VBC nc VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnsw_n ncd en vn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain side, vbp and vbc never swing; l 0.5 for leakage at 125 c
xnsw_p ncd en_b vn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58 $ weak inversion, 100 um2 for 0.44 mv sigma

* pmos sense, three core units
xpc_a pc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc_b pc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc_c pc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc_d pc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc_e pc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc_f pc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcc_a pcd VBC pc VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcc_b pcd VBC pc VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcc_c pcd VBC pc VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcc_d pcd VBC pc VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcc_e pcd VBC pc VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcc_f pcd VBC pc VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpsw_n pcd en vp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsw_p pcd en_b vp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps VSS VSS vp vp sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ own well on its source, so vdd sets no body bias; 6 ua keeps vp within 0.30 to 0.85 v

* follower bias, one core unit into the core's reference branch again
xbc_a bc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbc_b bc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbcc_a bcd VBC bc VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbcc_b bcd VBC bc VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbsw bcd en nb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
