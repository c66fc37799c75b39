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

* predicted state at a dc input, phase 2 at the start. Charge balance of each integrator gives
* out = in + 2 (summing_a - vag) and integrator_a = out - 2 (summing_b - vag), so a short run
* first finds the op-amps' virtual grounds.
.param vag=0.6 low_summing_a=0.6 low_summing_b=0.6 high_summing_a=0.6 high_summing_b=0.6
.param low_out={0.5 + 2*(low_summing_a - vag)} low_integrator={low_out - 2*(low_summing_b - vag)}
.param high_out={1.2 + 2*(high_summing_a - vag)} high_integrator={high_out - 2*(high_summing_b - vag)}
.ic v(OUT_LOW)={low_out} v(xlow.integrator_a)={low_integrator} v(xlow.bottom_damp)={low_out}
.ic v(OUT_HIGH)={high_out} v(xhigh.integrator_a)={high_integrator} v(xhigh.bottom_damp)={high_out}
.ic v(xlow.summing_a)={low_summing_a} v(xlow.summing_b)={low_summing_b}
.ic v(xhigh.summing_a)={high_summing_a} v(xhigh.summing_b)={high_summing_b}
.ic v(xlow.bottom_in)=0.5 v(xhigh.bottom_in)=1.2
.ic v(xlow.top_a)={vag} v(xlow.top_b)={vag} v(xhigh.top_a)={vag} v(xhigh.top_b)={vag}
.ic v(xlow.bottom_feedback)={vag} v(xlow.bottom_couple)={vag}
.ic v(xhigh.bottom_feedback)={vag} v(xhigh.bottom_couple)={vag}

* design levels that start the operating point: the clock generator and code buffers in
* phase 2, the bias pair one lvt pfet vsg and the drop across ra below vdd, and every
* opamp_p first stage near one nfet vgs. Newton from the default start cycles in the
* clock generator's latch and in the op-amps' first stages.
.include $ROOT/benches/clock_levels.inc
.nodeset v(xdac.c0)=0 v(xdac.c0b)={vdd} v(xdac.c1)=0 v(xdac.c1b)={vdd} v(xdac.c2)=0 v(xdac.c2b)={vdd}
.nodeset v(xdac.c3)={vdd} v(xdac.c3b)=0 v(VBP)={vdd-0.81} v(VBC)={vdd-0.925} v(VOFF)=0.3
.nodeset v(xdac.xbuf.nd)=0.55 v(xdac.xbuf.o1)=0.5 v(xlow.xamp_a.nd)=0.55 v(xlow.xamp_a.o1)=0.5
.nodeset v(xlow.xamp_b.nd)=0.55 v(xlow.xamp_b.o1)=0.5 v(xhigh.xamp_a.nd)=0.55 v(xhigh.xamp_a.o1)=0.5
.nodeset v(xhigh.xamp_b.nd)=0.55 v(xhigh.xamp_b.o1)=0.5

.options klu method=gear

* tight reltol keeps each time point's newton error out of the settled level, loose trtol the cpu time
.options reltol=1e-6 trtol=700

.control
save v(vag) v(in_low) v(in_high) v(out_low) v(out_high)
save v(xlow.summing_a) v(xlow.summing_b) v(xhigh.summing_a) v(xhigh.summing_b)
foreach temperature 27 -40 125

  * virtual grounds, ten periods from the present state
  reset
  option temp=$temperature
  tran 3.90625u 39.0625u
  meas tran vag_v find v(vag) at=39u
  meas tran low_summing_a_v find v(xlow.summing_a) at=39u
  meas tran low_summing_b_v find v(xlow.summing_b) at=39u
  meas tran high_summing_a_v find v(xhigh.summing_a) at=39u
  meas tran high_summing_b_v find v(xhigh.summing_b) at=39u
  alterparam vag = $&vag_v
  alterparam low_summing_a = $&low_summing_a_v
  alterparam low_summing_b = $&low_summing_b_v
  alterparam high_summing_a = $&high_summing_a_v
  alterparam high_summing_b = $&high_summing_b_v
  reset
  option temp=$temperature

  * adc samples of every period after the first two, each output less its input because echo
  * keeps six digits; the script fits the settled level
  tran 3.90625u 101.5625u
  let error_low = v(out_low) - v(in_low)
  let error_high = v(out_high) - v(in_high)
  let k = 2
  while k < 26
    let sample_time = 1.953125u + k*3.90625u - 100n
    meas tran in_low_k find v(in_low) at=$&sample_time
    meas tran error_low_k find error_low at=$&sample_time
    meas tran in_high_k find v(in_high) at=$&sample_time
    meas tran error_high_k find error_high at=$&sample_time
    echo "filter_sample $temperature low $&k $&in_low_k $&error_low_k"
    echo "filter_sample $temperature high $&k $&in_high_k $&error_high_k"
    let k = k + 1
  end
end
.endc
.end
