pitmon supply ripple
.include circuits/ina.spice
.include circuits/pitmon_analog.spice

* quiet and rippled supplies, 20 mvpp at 1 mhz. The quiet supply, vref and code3 ramp from
* zero only in the power-up run, with ramp at 0.
.param ramp=0
vquiet VDD_QUIET 0 pwl(0 {vdd*ramp} 20u {vdd})
vrippled VDD_RIPPLED 0 dc {vdd} sin({vdd} 10m 1meg 20u)

* bench sources, one set for each channel. The sinks follow the quiet supply through the
* power-up and lose their current below about 0.1 v on the pin.
biref_quiet IREF_QUIET 0 i=2u*min(v(VDD_QUIET)/{vdd}, 1)*(1 - exp(-max(v(IREF_QUIET), 0)/25m))
rref_quiet IREF_QUIET 0 50meg
biref_rippled IREF_RIPPLED 0 i=2u*min(v(VDD_QUIET)/{vdd}, 1)*(1 - exp(-max(v(IREF_RIPPLED), 0)/25m))
rref_rippled IREF_RIPPLED 0 50meg
vref vref_source 0 pwl(0 {0.9*ramp} 20u 0.9)
rvref_quiet vref_source VREF_QUIET 100
rvref_rippled vref_source VREF_RIPPLED 100
vclk clk_source 0 pulse(0 {vdd} 1.953125u 5n 5n 1.94812u 3.90625u)
rclk_quiet clk_source CLK_QUIET 200
rclk_rippled clk_source CLK_RIPPLED 200
vcode3 code3_source 0 pwl(0 {vdd*ramp} 20u {vdd})
rcode3_quiet code3_source CODE3_QUIET 1k
rcode3_rippled code3_source CODE3_RIPPLED 1k
rcode_low_quiet CODE_LOW_QUIET 0 1k
rcode_low_rippled CODE_LOW_RIPPLED 0 1k

* two analog channels, each code held at the register's reset value (8)
xquiet VDD_QUIET 0 IREF_QUIET VREF_QUIET CLK_QUIET CODE_LOW_QUIET CODE_LOW_QUIET CODE_LOW_QUIET CODE3_QUIET OUT_QUIET MONITOR_OFF_QUIET MONITOR_OFF_QUIET PMON_QUIET pitmon_analog
xrippled VDD_RIPPLED 0 IREF_RIPPLED VREF_RIPPLED CLK_RIPPLED CODE_LOW_RIPPLED CODE_LOW_RIPPLED CODE_LOW_RIPPLED CODE3_RIPPLED OUT_RIPPLED MONITOR_OFF_RIPPLED MONITOR_OFF_RIPPLED PMON_RIPPLED pitmon_analog

* adc inputs
cadc_quiet OUT_QUIET 0 2p
radc_quiet OUT_QUIET 0 10meg
cadc_rippled OUT_RIPPLED 0 2p
radc_rippled OUT_RIPPLED 0 10meg

* monitors held off, their outputs on adc inputs
rmonitor_off_quiet MONITOR_OFF_QUIET 0 1k
rmonitor_off_rippled MONITOR_OFF_RIPPLED 0 1k
cadc_monitor_quiet PMON_QUIET 0 2p
radc_monitor_quiet PMON_QUIET 0 10meg
cadc_monitor_rippled PMON_RIPPLED 0 2p
radc_monitor_rippled PMON_RIPPLED 0 10meg

* predicted filter state at a dc input, phase 2 at the start. Charge balance of each
* integrator gives out = in + 2 (summing_a - vag) and integrator_a = out - 2 (summing_b - vag);
* the input and the virtual grounds come from a short run before the measured one. The
* sampling plate is left to the amplifier, which holds it at the input through the on switch.
.param input=0.6 vag=0.6 summing_a=0.6 summing_b=0.6
.param state_out={input + 2*(summing_a - vag)} state_integrator={state_out - 2*(summing_b - vag)}
.ic v(OUT_QUIET)={state_out} v(xquiet.xfilter.integrator_a)={state_integrator}
.ic v(xquiet.xfilter.bottom_damp)={state_out}
.ic v(xquiet.xfilter.summing_a)={summing_a} v(xquiet.xfilter.summing_b)={summing_b}
.ic v(xquiet.xfilter.top_a)={vag} v(xquiet.xfilter.top_b)={vag}
.ic v(xquiet.xfilter.bottom_feedback)={vag} v(xquiet.xfilter.bottom_couple)={vag}
.ic v(OUT_RIPPLED)={state_out} v(xrippled.xfilter.integrator_a)={state_integrator}
.ic v(xrippled.xfilter.bottom_damp)={state_out}
.ic v(xrippled.xfilter.summing_a)={summing_a} v(xrippled.xfilter.summing_b)={summing_b}
.ic v(xrippled.xfilter.top_a)={vag} v(xrippled.xfilter.top_b)={vag}
.ic v(xrippled.xfilter.bottom_feedback)={vag} v(xrippled.xfilter.bottom_couple)={vag}

* start of the operating points. The amplifier, bias and dac levels come from a power-up
* of the quiet channel, and the clock generator, code buffers and filter op-amps take their
* levels in phase 2.
.param seed_vbp=0 seed_vbc=0 seed_vocm=0 seed_voff=0 seed_va=0 seed_vb=0 seed_amplifier=0 seed_a1_nd=0 seed_a1_o1=0 seed_a2_nd=0 seed_a2_o1=0 seed_a3_nd=0 seed_a3_o1=0 seed_buffer_nd=0 seed_buffer_o1=0
.nodeset v(xquiet.vbp)={seed_vbp} v(xquiet.vbc)={seed_vbc} v(xquiet.vocm)={seed_vocm} v(xquiet.voff)={seed_voff}
.nodeset v(xquiet.xina.va)={seed_va} v(xquiet.xina.vb)={seed_vb} v(xquiet.ina_out)={seed_amplifier} v(xquiet.xina.xa1.nd)={seed_a1_nd}
.nodeset v(xquiet.xina.xa1.o1)={seed_a1_o1} v(xquiet.xina.xa2.nd)={seed_a2_nd} v(xquiet.xina.xa2.o1)={seed_a2_o1} v(xquiet.xina.xa3.nd)={seed_a3_nd}
.nodeset v(xquiet.xina.xa3.o1)={seed_a3_o1} v(xquiet.xdac.xbuf.nd)={seed_buffer_nd} v(xquiet.xdac.xbuf.o1)={seed_buffer_o1} v(xquiet.xclk.clk_b)={vdd}
.nodeset v(xquiet.xclk.set2)={vdd} v(xquiet.xclk.g1a)={vdd} v(xquiet.xclk.g1c)={vdd} v(xquiet.P1B)={vdd}
.nodeset v(xquiet.xclk.d1a)={vdd} v(xquiet.xclk.d1c)={vdd} v(xquiet.P1DB)={vdd} v(xquiet.xclk.g2b)={vdd}
.nodeset v(xquiet.xclk.e2)={vdd} v(xquiet.P2)={vdd} v(xquiet.xclk.d2b)={vdd} v(xquiet.xclk.f2)={vdd}
.nodeset v(xquiet.P2D)={vdd} v(xquiet.xclk.clk_t)=0 v(xquiet.xclk.set1)=0 v(xquiet.xclk.g1b)=0
.nodeset v(xquiet.xclk.e1)=0 v(xquiet.P1)=0 v(xquiet.xclk.d1b)=0 v(xquiet.xclk.f1)=0
.nodeset v(xquiet.P1D)=0 v(xquiet.xclk.g2a)=0 v(xquiet.xclk.g2c)=0 v(xquiet.P2B)=0
.nodeset v(xquiet.xclk.d2a)=0 v(xquiet.xclk.d2c)=0 v(xquiet.P2DB)=0 v(xquiet.xdac.c0)=0
.nodeset v(xquiet.xdac.c0b)={vdd} v(xquiet.xdac.c1)=0 v(xquiet.xdac.c1b)={vdd} v(xquiet.xdac.c2)=0
.nodeset v(xquiet.xdac.c2b)={vdd} v(xquiet.xdac.c3)={vdd} v(xquiet.xdac.c3b)=0 v(xquiet.xfilter.xamp_a.nd)=0.55
.nodeset v(xquiet.xfilter.xamp_a.o1)=0.5 v(xquiet.xfilter.xamp_b.nd)=0.55 v(xquiet.xfilter.xamp_b.o1)=0.5
.nodeset v(xrippled.vbp)={seed_vbp} v(xrippled.vbc)={seed_vbc} v(xrippled.vocm)={seed_vocm} v(xrippled.voff)={seed_voff}
.nodeset v(xrippled.xina.va)={seed_va} v(xrippled.xina.vb)={seed_vb} v(xrippled.ina_out)={seed_amplifier} v(xrippled.xina.xa1.nd)={seed_a1_nd}
.nodeset v(xrippled.xina.xa1.o1)={seed_a1_o1} v(xrippled.xina.xa2.nd)={seed_a2_nd} v(xrippled.xina.xa2.o1)={seed_a2_o1} v(xrippled.xina.xa3.nd)={seed_a3_nd}
.nodeset v(xrippled.xina.xa3.o1)={seed_a3_o1} v(xrippled.xdac.xbuf.nd)={seed_buffer_nd} v(xrippled.xdac.xbuf.o1)={seed_buffer_o1} v(xrippled.xclk.clk_b)={vdd}
.nodeset v(xrippled.xclk.set2)={vdd} v(xrippled.xclk.g1a)={vdd} v(xrippled.xclk.g1c)={vdd} v(xrippled.P1B)={vdd}
.nodeset v(xrippled.xclk.d1a)={vdd} v(xrippled.xclk.d1c)={vdd} v(xrippled.P1DB)={vdd} v(xrippled.xclk.g2b)={vdd}
.nodeset v(xrippled.xclk.e2)={vdd} v(xrippled.P2)={vdd} v(xrippled.xclk.d2b)={vdd} v(xrippled.xclk.f2)={vdd}
.nodeset v(xrippled.P2D)={vdd} v(xrippled.xclk.clk_t)=0 v(xrippled.xclk.set1)=0 v(xrippled.xclk.g1b)=0
.nodeset v(xrippled.xclk.e1)=0 v(xrippled.P1)=0 v(xrippled.xclk.d1b)=0 v(xrippled.xclk.f1)=0
.nodeset v(xrippled.P1D)=0 v(xrippled.xclk.g2a)=0 v(xrippled.xclk.g2c)=0 v(xrippled.P2B)=0
.nodeset v(xrippled.xclk.d2a)=0 v(xrippled.xclk.d2c)=0 v(xrippled.P2DB)=0 v(xrippled.xdac.c0)=0
.nodeset v(xrippled.xdac.c0b)={vdd} v(xrippled.xdac.c1)=0 v(xrippled.xdac.c1b)={vdd} v(xrippled.xdac.c2)=0
.nodeset v(xrippled.xdac.c2b)={vdd} v(xrippled.xdac.c3)={vdd} v(xrippled.xdac.c3b)=0 v(xrippled.xfilter.xamp_a.nd)=0.55
.nodeset v(xrippled.xfilter.xamp_a.o1)=0.5 v(xrippled.xfilter.xamp_b.nd)=0.55 v(xrippled.xfilter.xamp_b.o1)=0.5

.options klu method=gear

* the shift is a difference at fixed instants and moved by 0.5 mC with trtol raised from 7,
* at a third of the cpu time
.options trtol=100

.control
set seed_nodes = ( xquiet.vbp xquiet.vbc xquiet.vocm xquiet.voff xquiet.xina.va xquiet.xina.vb xquiet.ina_out xquiet.xina.xa1.nd xquiet.xina.xa1.o1 xquiet.xina.xa2.nd xquiet.xina.xa2.o1 xquiet.xina.xa3.nd xquiet.xina.xa3.o1 xquiet.xdac.xbuf.nd xquiet.xdac.xbuf.o1 )
set seed_names = ( vbp vbc vocm voff va vb amplifier a1_nd a1_o1 a2_nd a2_o1 a3_nd a3_o1 buffer_nd buffer_o1 )
* power-up of the quiet channel, since newton from the default start cycles in the
* amplifier's op-amps. It ends at an adc sample instant, where vag has settled and the
* amplifier output is within 0.2 mv of its dc level, which the next run reads.
save v(xquiet.vbp) v(xquiet.vbc) v(xquiet.vocm) v(xquiet.voff) v(xquiet.xina.va) v(xquiet.xina.vb) v(xquiet.ina_out) v(xquiet.xina.xa1.nd) v(xquiet.xina.xa1.o1) v(xquiet.xina.xa2.nd) v(xquiet.xina.xa2.o1) v(xquiet.xina.xa3.nd) v(xquiet.xina.xa3.o1) v(xquiet.xdac.xbuf.nd) v(xquiet.xdac.xbuf.o1) v(xquiet.vag)
tran 0.1u 29.1875u uic
let index = 1
foreach node $seed_nodes
  set name = $seed_names[$&index]
  let final = v($node)[length(v($node)) - 1]
  alterparam seed_$name = $&final
  let index = index + 1
end
let ground = v(xquiet.vag)[length(v(xquiet.vag)) - 1]
let amplifier = v(xquiet.ina_out)[length(v(xquiet.ina_out)) - 1]
alterparam input = $&amplifier
alterparam ramp = 1
alterparam vag = $&ground
reset

save v(out_quiet) v(out_rippled) v(xquiet.ina_out) v(xquiet.vag)
save v(xquiet.xfilter.summing_a) v(xquiet.xfilter.summing_b)

* virtual grounds, ten periods from the nominal state, and the amplifier's dc output at the start
tran 3.90625u 39.0625u
let amplifier = v(xquiet.ina_out)[0]
alterparam input = $&amplifier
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
