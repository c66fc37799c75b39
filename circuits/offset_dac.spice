* pitmon offset dac
.subckt offset_dac VDD VSS VBP VBC VREF CODE0 CODE1 CODE2 CODE3 VOCM VAG VOFF

* output common mode, 20k thevenin
xrocm_top VREF VOCM VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=137.89 $ 32.1k, same width as r2 since it is part of it
xrocm_bot_a VOCM rocm_mid VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=137.89 $ 2 x 32.1k, same segment as the top
xrocm_bot_b rocm_mid VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=137.89
xcocm VOCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf

* filter analog ground, kept apart from vocm so that switch kicks stay off the amplifier
xrag_top VREF VAG VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=31.23 $ 30k
xrag_bot_a VAG rag_mid VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=31.23
xrag_bot_b rag_mid VSS VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=31.23
xcag VAG VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pf, holds vag through the switch charge

* voff string, 2 ua, 1.42 mv a step, tap 0 highest
xrtop_a VREF rtop_1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=340.63 $ 4 x 78.8k
xrtop_b rtop_1 rtop_2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=340.63
xrtop_c rtop_2 rtop_3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=340.63
xrtop_d rtop_3 T0 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=340.63
xrs1 T0 T1 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.97 $ 710 ohm, wide to keep the head share small
xrs2 T1 T2 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.97
xrs3 T2 T3 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.97
xrs4 T3 T4 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.97
xrs5 T4 T5 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.97
xrs6 T5 T6 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.97
xrs7 T6 T7 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.97
xrs8 T7 T8 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.97
xrs9 T8 T9 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.97
xrs10 T9 T10 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.97
xrs11 T10 T11 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.97
xrs12 T11 T12 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.97
xrs13 T12 T13 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.97
xrs14 T13 T14 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.97
xrs15 T14 T15 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.97
xrbot_a T15 rbot_1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=332.81 $ 2 x 77.0k, trimmed so that the typical corner lands on the nominal line
xrbot_b rbot_1 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=332.81

* code buffers
xi0a C0B CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0b C0B CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0c C0 C0B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0d C0 C0B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1a C1B CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1b C1B CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1c C1 C1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1d C1 C1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2a C2B CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2b C2B CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2c C2 C2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2d C2 C2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3a C3B CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3b C3B CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3c C3 C3B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3d C3 C3B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* selection tree, nmos only since every tap sits near 0.3 v and no dc current flows
xs0_0 T0 C0B S0_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l 0.5 for low leakage
xs0_1 T1 C0 S0_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_2 T2 C0B S0_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_3 T3 C0 S0_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_4 T4 C0B S0_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_5 T5 C0 S0_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_6 T6 C0B S0_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_7 T7 C0 S0_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_8 T8 C0B S0_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_9 T9 C0 S0_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_10 T10 C0B S0_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_11 T11 C0 S0_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_12 T12 C0B S0_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_13 T13 C0 S0_6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_14 T14 C0B S0_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_15 T15 C0 S0_7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_0 S0_0 C1B S1_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_1 S0_1 C1 S1_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_2 S0_2 C1B S1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_3 S0_3 C1 S1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_4 S0_4 C1B S1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_5 S0_5 C1 S1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_6 S0_6 C1B S1_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_7 S0_7 C1 S1_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_0 S1_0 C2B S2_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_1 S1_1 C2 S2_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_2 S1_2 C2B S2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_3 S1_3 C2 S2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_0 S2_0 C3B SEL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_1 S2_1 C3 SEL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* voff follower
xbuf VDD VSS VBP VBC SEL VOFF VOFF tail_buffer VDD opamp_p
.ends offset_dac
