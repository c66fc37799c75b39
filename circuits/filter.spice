* pitmon fleischer-laker low-pass biquad
.subckt filter_switch A B ON ONB VDD VSS
xmn A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt minimum length
.ends filter_switch

.subckt filter VDD VSS VBP VBC VAG P1 P1B P1D P1DB P2 P2B P2D P2DB IN OUT

* integrator a, charge moves on phase 1
xamp_a VDD VSS VBP VBC VAG summing_a integrator_a tail_a tail_a opamp_p
xc_int_a summing_a integrator_a sky130_fd_pr__cap_mim_m3_1 w=75.76 l=75.76 $ 11.53 pf, unit over 0.01735
xc_in top_a bottom_in sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pf unit, kt/c about 25 uv at out
xc_feedback top_a bottom_feedback sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ equal to xc_in for a dc gain of exactly 1

* top plates of the input and feedback capacitors
xs_top_a_sum top_a summing_a P1 P1B VDD VSS filter_switch
xs_top_a_ground top_a VAG P2 P2B VDD VSS filter_switch

* input sampled on phase 2, dumped on phase 1
xs_in_sample bottom_in IN P2D P2DB VDD VSS filter_switch
xs_in_ground bottom_in VAG P1D P1DB VDD VSS filter_switch

* output fed back on phase 1, cleared on phase 2
xs_feedback_out bottom_feedback OUT P1D P1DB VDD VSS filter_switch
xs_feedback_ground bottom_feedback VAG P2D P2DB VDD VSS filter_switch

* integrator b, charge moves on phase 2
xamp_b VDD VSS VBP VBC VAG summing_b OUT tail_b tail_b opamp_p
xc_int_b summing_b OUT sky130_fd_pr__cap_mim_m3_1 w=53.06 l=53.06 $ 5.66 pf, unit over 0.03532
xc_couple top_b bottom_couple sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc_damp top_b bottom_damp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ k4 = 0.03532 from the pole match, sets q

* top plates of the coupling and damping capacitors
xs_top_b_sum top_b summing_b P2 P2B VDD VSS filter_switch
xs_top_b_ground top_b VAG P1 P1B VDD VSS filter_switch

* integrator a sampled on phase 1, dumped on phase 2
xs_couple_in bottom_couple integrator_a P1D P1DB VDD VSS filter_switch
xs_couple_ground bottom_couple VAG P2D P2DB VDD VSS filter_switch

* damping capacitor across b on phase 2, cleared on phase 1
xs_damp_out bottom_damp OUT P2D P2DB VDD VSS filter_switch
xs_damp_ground bottom_damp VAG P1D P1DB VDD VSS filter_switch

* estimated wire loads
cw_p1 P1 VSS 25f
cw_p1b P1B VSS 25f
cw_p1d P1D VSS 35f
cw_p1db P1DB VSS 35f
cw_p2 P2 VSS 25f
cw_p2b P2B VSS 25f
cw_p2d P2D VSS 35f
cw_p2db P2DB VSS 35f
cw_summing_a summing_a VSS 5f
cw_summing_b summing_b VSS 5f
cw_integrator_a integrator_a VSS 20f
cw_vag VAG VSS 30f
cw_in IN VSS 10f
cw_out OUT VSS 20f
.ends filter
