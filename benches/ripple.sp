pitmon supply ripple
.include circuits/ina.spice
.include circuits/pitmon.spice

* quiet and rippled supplies, 20 mvpp at 1 mhz
vquiet VDD_QUIET 0 {vdd}
vrippled VDD_RIPPLED 0 dc {vdd} sin({vdd} 10m 1meg 20u)

* bench sources, one set for each channel
iref_quiet IREF_QUIET 0 2u
rref_quiet IREF_QUIET 0 50meg
iref_rippled IREF_RIPPLED 0 2u
rref_rippled IREF_RIPPLED 0 50meg
vref vref_source 0 0.9
rvref_quiet vref_source VREF_QUIET 100
rvref_rippled vref_source VREF_RIPPLED 100
vclk clk_source 0 pulse(0 {vdd} 1.953125u 5n 5n 1.94812u 3.90625u)
rclk_quiet clk_source CLK_QUIET 200
rclk_rippled clk_source CLK_RIPPLED 200
vcode3 code3_source 0 {vdd}
rcode3_quiet code3_source CODE3_QUIET 1k
rcode3_rippled code3_source CODE3_RIPPLED 1k
rcode_low_quiet CODE_LOW_QUIET 0 1k
rcode_low_rippled CODE_LOW_RIPPLED 0 1k

xquiet VDD_QUIET 0 IREF_QUIET VREF_QUIET CLK_QUIET CODE_LOW_QUIET CODE_LOW_QUIET CODE_LOW_QUIET CODE3_QUIET OUT_QUIET pitmon
xrippled VDD_RIPPLED 0 IREF_RIPPLED VREF_RIPPLED CLK_RIPPLED CODE_LOW_RIPPLED CODE_LOW_RIPPLED CODE_LOW_RIPPLED CODE3_RIPPLED OUT_RIPPLED pitmon

* adc inputs
cadc_quiet OUT_QUIET 0 2p
radc_quiet OUT_QUIET 0 10meg
cadc_rippled OUT_RIPPLED 0 2p
radc_rippled OUT_RIPPLED 0 10meg

* predicted filter state at a dc input, phase 2 at the start. Charge balance of each
* integrator gives out = in + 2 (summing_a - vag) and integrator_a = out - 2 (summing_b - vag);
* the input and the virtual grounds come from a short run before the measured one.
.param input=0.6 vag=0.6 summing_a=0.6 summing_b=0.6
.param state_out={input + 2*(summing_a - vag)} state_integrator={state_out - 2*(summing_b - vag)}
.ic v(OUT_QUIET)={state_out} v(xquiet.xfilter.integrator_a)={state_integrator}
.ic v(xquiet.xfilter.bottom_in)={input} v(xquiet.xfilter.bottom_damp)={state_out}
.ic v(xquiet.xfilter.summing_a)={summing_a} v(xquiet.xfilter.summing_b)={summing_b}
.ic v(xquiet.xfilter.top_a)={vag} v(xquiet.xfilter.top_b)={vag}
.ic v(xquiet.xfilter.bottom_feedback)={vag} v(xquiet.xfilter.bottom_couple)={vag}
.ic v(OUT_RIPPLED)={state_out} v(xrippled.xfilter.integrator_a)={state_integrator}
.ic v(xrippled.xfilter.bottom_in)={input} v(xrippled.xfilter.bottom_damp)={state_out}
.ic v(xrippled.xfilter.summing_a)={summing_a} v(xrippled.xfilter.summing_b)={summing_b}
.ic v(xrippled.xfilter.top_a)={vag} v(xrippled.xfilter.top_b)={vag}
.ic v(xrippled.xfilter.bottom_feedback)={vag} v(xrippled.xfilter.bottom_couple)={vag}

* the filter op-amps see only capacitors at dc, where gmin stepping stalls
.options gminsteps=0 klu method=gear

* the shift is a difference at fixed instants and moved by 0.5 mC with trtol raised from 7,
* at a third of the cpu time
.options trtol=100

.control
save v(out_quiet) v(out_rippled) v(xquiet.ina_out) v(xquiet.vag)
save v(xquiet.xfilter.summing_a) v(xquiet.xfilter.summing_b)

* amplifier output and virtual grounds, ten periods from the nominal state
op
let amplifier = v(xquiet.ina_out)
let ground = v(xquiet.vag)
alterparam input = $&amplifier
alterparam vag = $&ground
reset
tran 3.90625u 39.0625u
meas tran vag_v find v(xquiet.vag) at=39u
meas tran summing_a_v find v(xquiet.xfilter.summing_a) at=39u
meas tran summing_b_v find v(xquiet.xfilter.summing_b) at=39u
alterparam vag = $&vag_v
alterparam summing_a = $&summing_a_v
alterparam summing_b = $&summing_b_v
reset

tran 10n 599.609375u 0 20n

* adc samples, 100 ns before each clock edge that ends phase 2, over the last 0.5 ms
let period = 3.90625u
let worst = 0
let k = 0
while k < 128
  let sample_time = 599.609375u - 100n - k*period
  meas tran quiet_v find v(out_quiet) at=$&sample_time
  meas tran rippled_v find v(out_rippled) at=$&sample_time
  let shift = abs(rippled_v - quiet_v)
  if shift > worst
    let worst = shift
  end
  let k = k + 1
end
let shift_mv = worst*1e3
echo "largest shift of out, mV: $&shift_mv"
let shift_c = worst/6.55e-3
print shift_c
.endc
.end
