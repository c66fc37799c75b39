pitmon linearity, settled filter transfer

* bench sources
vdd VDD 0 {vdd}
iref IREF 0 2u
rref IREF 0 50meg
vref vref_source 0 0.9
rvref vref_source VREF 100
vcode3 code3_source 0 {vdd}
rcode3 code3_source CODE3 1k
rcode2 CODE2 0 1k
rcode1 CODE1 0 1k
rcode0 CODE0 0 1k
vclk clk_source 0 pulse(0 {vdd} 1.953125u 5n 5n 1.94812u 3.90625u)
rclk clk_source CLK 200

* bias, analog ground and clocks as in the channel
xcore VDD 0 IREF E1 E8 VBP VBC sensor_core
xdac VDD 0 VBP VBC VREF CODE0 CODE1 CODE2 CODE3 VOCM VAG VOFF offset_dac
xclock VDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clock_gen

* two input levels behind the amplifier's output resistance
vlow low_source 0 0.5
rlow low_source IN_LOW 100
vhigh high_source 0 1.2
rhigh high_source IN_HIGH 100
xlow VDD 0 VBP VBC VAG P1 P1B P1D P1DB P2 P2B P2D P2DB IN_LOW OUT_LOW filter
xhigh VDD 0 VBP VBC VAG P1 P1B P1D P1DB P2 P2B P2D P2DB IN_HIGH OUT_HIGH filter
cadc_low OUT_LOW 0 2p
radc_low OUT_LOW 0 10meg
cadc_high OUT_HIGH 0 2p
radc_high OUT_HIGH 0 10meg

* predicted state at a dc input, phase 2 at the start: both integrators at the input level,
* then at the levels that the previous temperature settled to
.param low_out=0.5 low_integrator=0.5 high_out=1.2 high_integrator=1.2
.ic v(OUT_LOW)={low_out} v(xlow.integrator_a)={low_integrator} v(xlow.bottom_damp)={low_out}
.ic v(OUT_HIGH)={high_out} v(xhigh.integrator_a)={high_integrator} v(xhigh.bottom_damp)={high_out}
.ic v(xlow.bottom_in)=0.5 v(xhigh.bottom_in)=1.2
.ic v(xlow.summing_a)=0.6 v(xlow.summing_b)=0.6 v(xlow.top_a)=0.6 v(xlow.top_b)=0.6
.ic v(xhigh.summing_a)=0.6 v(xhigh.summing_b)=0.6 v(xhigh.top_a)=0.6 v(xhigh.top_b)=0.6
.ic v(xlow.bottom_feedback)=0.6 v(xlow.bottom_couple)=0.6 v(xhigh.bottom_feedback)=0.6 v(xhigh.bottom_couple)=0.6

* the filter op-amps see only capacitors at dc, where gmin stepping stalls
.options gminsteps=0

* at the default reltol the charge error of each phase moves the settled gain by up to 0.5 %
.options reltol=3e-4

.control
save v(in_low) v(in_high) v(out_low) v(out_high) v(xlow.integrator_a) v(xhigh.integrator_a)

* 102 periods at 27 c, which leaves 2 % of a first-state error, then 26 periods at each end
set stops = ( 398.4375u 101.5625u 101.5625u )
set index = 1
foreach temperature 27 -40 125
  option temp=$temperature
  tran 3.90625u $stops[$index]
  let stop = time[length(time)-1]
  let last = stop - 4*3.90625u
  let state = stop - 20n
  meas tran in_low_v avg v(in_low) from=$&last to=$&stop
  meas tran out_low_v avg v(out_low) from=$&last to=$&stop
  meas tran in_high_v avg v(in_high) from=$&last to=$&stop
  meas tran out_high_v avg v(out_high) from=$&last to=$&stop
  meas tran low_out_state find v(out_low) at=$&state
  meas tran low_integrator_state find v(xlow.integrator_a) at=$&state
  meas tran high_out_state find v(out_high) at=$&state
  meas tran high_integrator_state find v(xhigh.integrator_a) at=$&state
  echo "filter_point $temperature $&in_low_v $&out_low_v"
  echo "filter_point $temperature $&in_high_v $&out_high_v"
  alterparam low_out = $&low_out_state
  alterparam low_integrator = $&low_integrator_state
  alterparam high_out = $&high_out_state
  alterparam high_integrator = $&high_integrator_state
  reset
  let index = $index + 1
  set index = "$&index"
end
.endc
.end
