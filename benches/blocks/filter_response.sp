pitmon filter response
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

* input: 0.5 v, then a 0.6 v step at 600 us
vin in_source 0 pwl(0 0.5 600u 0.5 601u 1.1)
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

.options method=gear reltol=1e-4

* samples fall where the adc takes them, 100 ns before the end of phase 2
.save v(OUT) v(IN) v(VAG)
.tran 3.90625u 2.6m 1.853125u

.control
run
linearize v(out) v(in) v(vag)
wrdata filter_step.dat v(out) v(in)
let period = 3.90625e-6
let tstep = 600.5e-6

* settled levels before the step and at its end
let k1 = 152
let k2 = 664
let out_low = v(out)[k1]
let in_low = v(in)[k1]
let out_high = v(out)[k2]
let in_high = v(in)[k2]
let vag_low = v(vag)[k1]
let dc_gain = (out_high - out_low)/(in_high - in_low)
let offset_mv = ((out_low - vag_low) - dc_gain*(in_low - vag_low))*1e3

* step: overshoot and 0.1 % settling
let kfirst = k1 + 1
let span = out_high - out_low
let peak = out_low
let klast = kfirst
let k = kfirst
while k <= k2
  if v(out)[k] > peak
    let peak = v(out)[k]
  end
  if abs(v(out)[k] - out_high) > 1e-3*abs(span)
    let klast = k
  end
  let k = k + 1
end
let overshoot = (peak - out_high)/span
let logos = ln(overshoot)
let zeta = -logos/sqrt(pi*pi + logos*logos)
let overshoot_pct = overshoot*100
let q = 1/(2*zeta)
let settle_us = (time[klast+1] - tstep)*1e6

* 1 khz gain from the transform of the sampled step response
let kprev = k1
let rising = v(out)[kfirst,k2] - v(out)[kprev,k2-1]
let ts = time[kfirst,k2]
let count = length(rising)
let real_part = mean(rising*cos(2*pi*1000*ts))*count
let imaginary_part = mean(rising*sin(2*pi*1000*ts))*count
let gain_squared = (real_part*real_part + imaginary_part*imaginary_part)/((in_high - in_low)*(in_high - in_low))
let gain_1khz_db = 10*log10(gain_squared)

* f0 from the 1 khz gain and the q of the step, second-order low-pass
let linear_term = 2 - 1/(q*q)
let constant_term = 1 - dc_gain*dc_gain/gain_squared
let ratio = (linear_term + sqrt(linear_term*linear_term - 4*constant_term))/2
let f0_hz = 1000/sqrt(ratio)

print dc_gain offset_mv
print gain_1khz_db f0_hz q overshoot_pct settle_us
print out_low out_high in_low in_high
.endc
.end
