pitmon clock phases under the filter's switch load
.include $ROOT/circuits/sensor_core.spice
.include $ROOT/circuits/opamp_p.spice
.include $ROOT/circuits/clock_gen.spice
.include $ROOT/circuits/filter.spice

* supply, bias and bench clock
vdd VDD 0 {vdd}
iref IREF 0 2u
rref IREF 0 50meg
xcore VDD 0 IREF E1 E8 VBP VBC sensor_core
vclk clk_source 0 pulse(0 {vdd} 1.953125u 5n 5n 1.948125u 3.90625u)
rclk clk_source CLK 200

* analog ground as the offset dac builds it
vref vref_source 0 0.9
rvref vref_source VREF 100
xrag_top VREF VAG 0 sky130_fd_pr__res_high_po w=0.35 l=31.23
xrag_bot_a VAG rag_mid 0 sky130_fd_pr__res_high_po w=0.35 l=31.23
xrag_bot_b rag_mid 0 0 sky130_fd_pr__res_high_po w=0.35 l=31.23
xcag VAG 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* input behind the amplifier's output impedance, adc load
vin in_source 0 0.5
rin in_source IN 2.5k
xclock VDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clock_gen
xfilter VDD 0 VBP VBC VAG P1 P1B P1D P1DB P2 P2B P2D P2DB IN OUT filter
cadc OUT 0 2p
radc OUT 0 10meg

* switched nodes start at their phase 2 state
.ic v(VAG)=0.6 v(OUT)=0.5 v(xfilter.integrator_a)=0.5
.ic v(xfilter.summing_a)=0.6 v(xfilter.summing_b)=0.6 v(xfilter.top_a)=0.6 v(xfilter.top_b)=0.6
.ic v(xfilter.bottom_in)=0.5 v(xfilter.bottom_feedback)=0.6 v(xfilter.bottom_couple)=0.6 v(xfilter.bottom_damp)=0.5

* design levels that start the operating point: the clock generator in phase 2, the bias
* pair and every op-amp first stage, since newton from the default start cycles in them
.include $ROOT/benches/clock_levels.inc
.nodeset v(VBP)={vdd-0.81} v(VBC)={vdd-0.925} v(xfilter.xamp_a.nd)=0.55 v(xfilter.xamp_a.o1)=0.5
.nodeset v(xfilter.xamp_b.nd)=0.55 v(xfilter.xamp_b.o1)=0.5

.options method=gear

.save v(VDD) v(P1) v(P1B) v(P1D) v(P1DB) v(P2) v(P2B) v(P2D) v(P2DB)
.tran 1n 18u 0 10n

.control
run
let vddv = v(vdd)[0]
let low = 0.1*vddv
let mid = 0.5*vddv
let high = 0.9*vddv

* phase 1 ends on the clock edge at 11.72 us, phase 2 at 13.67 us
meas tran p1d_off when v(p1d)=$&low fall=1 td=10u
meas tran p1db_off when v(p1db)=$&high rise=1 td=10u
meas tran p2_on when v(p2)=$&low rise=1 td=10u
meas tran p2b_on when v(p2b)=$&high fall=1 td=10u
meas tran p2d_off when v(p2d)=$&low fall=1 td=12u
meas tran p2db_off when v(p2db)=$&high rise=1 td=12u
meas tran p1_on when v(p1)=$&low rise=1 td=12u
meas tran p1b_on when v(p1b)=$&high fall=1 td=12u
let gap_12 = min(p2_on, p2b_on) - max(p1d_off, p1db_off)
let gap_21 = min(p1_on, p1b_on) - max(p2d_off, p2db_off)
let nonoverlap_12_ns = gap_12*1e9
let nonoverlap_21_ns = gap_21*1e9
let nonoverlap_min_ns = min(gap_12, gap_21)*1e9

* early phase fully open before the late phase starts to open
meas tran p1_mid_fall when v(p1)=$&mid fall=1 td=10u
meas tran p1b_mid_rise when v(p1b)=$&mid rise=1 td=10u
meas tran p1d_mid_fall when v(p1d)=$&mid fall=1 td=10u
meas tran p1db_mid_rise when v(p1db)=$&mid rise=1 td=10u
meas tran p2_mid_fall when v(p2)=$&mid fall=1 td=12u
meas tran p2b_mid_rise when v(p2b)=$&mid rise=1 td=12u
meas tran p2d_mid_fall when v(p2d)=$&mid fall=1 td=12u
meas tran p2db_mid_rise when v(p2db)=$&mid rise=1 td=12u
let late_1 = min(p1d_mid_fall, p1db_mid_rise) - max(p1_mid_fall, p1b_mid_rise)
let late_2 = min(p2d_mid_fall, p2db_mid_rise) - max(p2_mid_fall, p2b_mid_rise)
let early_late_1_ns = late_1*1e9
let early_late_2_ns = late_2*1e9
let early_late_min_ns = min(late_1, late_2)*1e9

* duty cycles of the early phases
meas tran p1_mid_rise when v(p1)=$&mid rise=1 td=12u
meas tran p1_mid_fall_next when v(p1)=$&mid fall=1 td=12u
meas tran p2_mid_rise when v(p2)=$&mid rise=1 td=10u
meas tran p2_mid_fall_next when v(p2)=$&mid fall=1 td=10u
let duty_p1_pct = (p1_mid_fall_next - p1_mid_rise)*256e3*100
let duty_p2_pct = (p2_mid_fall_next - p2_mid_rise)*256e3*100

* edges of the heaviest lines
meas tran p1d_fall trig v(p1d) val=$&high fall=1 td=10u targ v(p1d) val=$&low fall=1 td=10u
meas tran p1db_rise trig v(p1db) val=$&low rise=1 td=10u targ v(p1db) val=$&high rise=1 td=10u
meas tran p2d_fall trig v(p2d) val=$&high fall=1 td=12u targ v(p2d) val=$&low fall=1 td=12u
meas tran p2db_rise trig v(p2db) val=$&low rise=1 td=12u targ v(p2db) val=$&high rise=1 td=12u
let edge_max_ns = max(max(p1d_fall, p1db_rise), max(p2d_fall, p2db_rise))*1e9

print nonoverlap_12_ns nonoverlap_21_ns nonoverlap_min_ns
print early_late_1_ns early_late_2_ns early_late_min_ns
print duty_p1_pct duty_p2_pct edge_max_ns
.endc
.end
