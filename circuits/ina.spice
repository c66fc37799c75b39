* pitmon instrumentation amplifier
.subckt ina VDD VSS VBP VBC E1 E8 VOCM VOFF OUT

* first stage, g1 = 1 + 2 rf/rg = 4.75
xa1 VDD VSS VBP VBC E1 INN1 VA opamp_n
xa2 VDD VSS VBP VBC E8 INN2 VB opamp_n
xrf1 VA INN1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=346.68 $ 80.2k, w 1.41 for matching
xrg INN1 INN2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=184.28 $ 42.8k, 1.7 ua at 72 mv
xrf2 VB INN2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=346.68

* difference stage, g2 = r2/r1 = 7.56
* the offset reaches the inverting side through r3 from voff, and the matching r3 of the
* non-inverting side goes to vss, so no divider node carries a signal current through r3
* a3 takes twice the pair and 6 times the mirror area of the filter op-amps for a lower offset,
* since its loop crosses over near 0.3 mhz, far below the larger mirror's pole
xa3 VDD VSS VBP VBC INP3 INN3 OUT tail3 VDD opamp_p pair_width=80 mirror_width=40 mirror_length=15
xr1p VA INP3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=230.68 $ 53.5k
xr1n VB INN3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=230.68
xr2p_a INP3 r2p_1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=413.94 $ 4 x 95.8k, 404k less the 21.4k of the vocm divider
xr2p_b r2p_1 r2p_2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=413.94
xr2p_c r2p_2 r2p_3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=413.94
xr2p_d r2p_3 VOCM VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=413.94
xr2n_a INN3 r2n_1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=437.14 $ 4 x 101.1k
xr2n_b r2n_1 r2n_2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=437.14
xr2n_c r2n_2 r2n_3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=437.14
xr2n_d r2n_3 OUT VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=437.14
xr3p INP3 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=290.99 $ 67.4k, r2/r3 = 6
xr3n INN3 VOFF VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=290.99

* estimated wire loads
cw_va VA VSS 40f
cw_vb VB VSS 40f
cw_inp3 INP3 VSS 20f
cw_inn3 INN3 VSS 20f
.ends ina
