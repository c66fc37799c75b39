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

* a time point at every adc sample instant, so that no sample is interpolated
vsample sample_mark 0 pulse(0 1 1.853125u 1n 1n 10n 3.90625u)
rsample sample_mark 0 1meg

* bias, analog ground and clocks as in the channel
xcore VDD 0 IREF E1 E8 VBP VBC sensor_core
xdac VDD 0 VBP VBC VREF CODE0 CODE1 CODE2 CODE3 VOCM VAG VOFF offset_dac

xclock VDD 0 CLK P1 P1B P1D P1DB P2 P2B P2D P2DB clock_gen

* one filter, driven at each input level in turn behind the amplifier's output resistance
.param input=0.5
vin in_source 0 {input}
rin in_source IN 100
xfilter VDD 0 VBP VBC VAG P1 P1B P1D P1DB P2 P2B P2D P2DB IN OUT filter
cadc OUT 0 2p
radc OUT 0 10meg

* predicted state at a dc input, phase 2 at the start. Charge balance of each integrator gives
* out = in + 2 (summing_a - vag) and integrator_a = out - 2 (summing_b - vag), so a short run
* first finds the op-amps' virtual grounds.
.param vag=0.6 summing_a=0.6 summing_b=0.6
.param state_out={input + 2*(summing_a - vag)} state_integrator={state_out - 2*(summing_b - vag)}
.ic v(OUT)={state_out} v(xfilter.integrator_a)={state_integrator} v(xfilter.bottom_damp)={state_out}
.ic v(xfilter.summing_a)={summing_a} v(xfilter.summing_b)={summing_b} v(xfilter.bottom_in)={input}
.ic v(xfilter.top_a)={vag} v(xfilter.top_b)={vag}
.ic v(xfilter.bottom_feedback)={vag} v(xfilter.bottom_couple)={vag}

* design levels that start the operating point: the clock generator and code buffers in
* phase 2, the bias pair one lvt pfet vsg and the drop across ra below vdd, and every
* opamp_p first stage near one nfet vgs. Newton from the default start cycles in the
* clock generator's latch and in the op-amps' first stages.
.include $ROOT/benches/clock_levels.inc
.nodeset v(xdac.c0)=0 v(xdac.c0b)={vdd} v(xdac.c1)=0 v(xdac.c1b)={vdd} v(xdac.c2)=0 v(xdac.c2b)={vdd}
.nodeset v(xdac.c3)={vdd} v(xdac.c3b)=0 v(VBP)={vdd-0.81} v(VBC)={vdd-0.925} v(VOFF)=0.3
.nodeset v(xdac.xbuf.nd)=0.55 v(xdac.xbuf.o1)=0.5 v(xfilter.xamp_a.nd)=0.55 v(xfilter.xamp_a.o1)=0.5
.nodeset v(xfilter.xamp_b.nd)=0.55 v(xfilter.xamp_b.o1)=0.5

.options klu method=gear

* the 50 ns step limit resolves the settling after each late-phase kick, which the truncation
* error alone left to a few points, so that the samples jittered by up to 40 uV. With it the
* settled levels at reltol 1e-5 lie within 0.12 mV of those at 1e-6, at about half the cpu time.
.options reltol=1e-5 trtol=700

.control
save v(vag) v(in) v(out) v(xfilter.summing_a) v(xfilter.summing_b)

* capacitors that set the poles, at this corner and sample
foreach capacitor xc_int_a xc_in xc_feedback xc_int_b xc_couple xc_damp
  set device = "@c.xfilter.{$capacitor}.c1[capacitance]"
  let value = $device
  echo "filter_capacitor $capacitor $&value"
end

let periods = 20
foreach temperature 27 -40 125

  * virtual grounds, six periods at the low level from the present state
  alterparam input = 0.5
  reset
  option temp=$temperature
  tran 3.90625u 23.4375u 0 50n
  meas tran vag_v find v(vag) at=23.4u
  meas tran summing_a_v find v(xfilter.summing_a) at=23.4u
  meas tran summing_b_v find v(xfilter.summing_b) at=23.4u
  alterparam vag = $&vag_v
  alterparam summing_a = $&summing_a_v
  alterparam summing_b = $&summing_b_v

  * adc samples of every period after the first two at each level, the output less its input
  * because echo keeps six digits; the script fits the settled level
  foreach input 0.5 1.2
    set level = low
    if $input > 1
      set level = high
    end
    alterparam input = $input
    reset
    option temp=$temperature
    let stop_time = periods*3.90625u
    tran 3.90625u $&stop_time 0 50n
    let error = v(out) - v(in)
    let k = 2
    while k < periods
      let sample_time = 1.953125u + k*3.90625u - 100n
      meas tran in_k find v(in) at=$&sample_time
      meas tran error_k find error at=$&sample_time
      echo "filter_sample $temperature $level $&k $&in_k $&error_k"
      let k = k + 1
    end
  end
end
.endc
.end
