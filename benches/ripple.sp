pitmon supply ripple
.include circuits/ina.spice
.include circuits/pitmon_analog.spice

* quiet and rippled supplies, 20 mvpp at 1 mhz. The quiet supply, vref and code3 ramp from
* zero only in the power-up run, with ramp at 0.
.param ramp=0
vquiet VDD_QUIET 0 pwl(0 {vdd*ramp} 20u {vdd})
vrippled VDD_TEST 0 dc {vdd} sin({vdd} 10m 1meg 20u)

* bench sources, one set for each channel. The sinks follow the quiet supply through the
* power-up and lose their current below about 0.1 v on the pin.
biref_quiet IREF_QUIET 0 i=2u*min(v(VDD_QUIET)/{vdd}, 1)*(1 - exp(-max(v(IREF_QUIET), 0)/25m))
rref_quiet IREF_QUIET 0 50meg
biref_test IREF_TEST 0 i=2u*min(v(VDD_QUIET)/{vdd}, 1)*(1 - exp(-max(v(IREF_TEST), 0)/25m))
rref_test IREF_TEST 0 50meg
vref vref_source 0 pwl(0 {0.9*ramp} 20u 0.9)
rvref_quiet vref_source VREF_QUIET 100
rvref_test vref_source VREF_TEST 100
vclk clk_source 0 pulse(0 {vdd} 1.953125u 5n 5n 1.94812u 3.90625u)
rclk_quiet clk_source CLK_QUIET 200
rclk_test clk_source CLK_TEST 200
vcode3 code3_source 0 pwl(0 {vdd*ramp} 20u {vdd})
rcode3_quiet code3_source CODE3_QUIET 1k
rcode3_test code3_source CODE3_TEST 1k
rcode_low_quiet CODE_LOW_QUIET 0 1k
rcode_low_test CODE_LOW_TEST 0 1k

* quiet channel and test channel, the latter on the rippled supply, each code held at the
* register's reset value (8)
xquiet VDD_QUIET 0 IREF_QUIET VREF_QUIET CLK_QUIET CODE_LOW_QUIET CODE_LOW_QUIET CODE_LOW_QUIET CODE3_QUIET OUT_QUIET MONITOR_OFF_QUIET MONITOR_OFF_QUIET PMON_QUIET pitmon_analog
xtest VDD_TEST 0 IREF_TEST VREF_TEST CLK_TEST CODE_LOW_TEST CODE_LOW_TEST CODE_LOW_TEST CODE3_TEST OUT_TEST MONITOR_OFF_TEST MONITOR_OFF_TEST PMON_TEST pitmon_analog

* adc inputs
cadc_quiet OUT_QUIET 0 2p
radc_quiet OUT_QUIET 0 10meg
cadc_test OUT_TEST 0 2p
radc_test OUT_TEST 0 10meg

* monitors held off, their outputs on adc inputs
rmonitor_off_quiet MONITOR_OFF_QUIET 0 1k
rmonitor_off_test MONITOR_OFF_TEST 0 1k
cadc_monitor_quiet PMON_QUIET 0 2p
radc_monitor_quiet PMON_QUIET 0 10meg
cadc_monitor_test PMON_TEST 0 2p
radc_monitor_test PMON_TEST 0 10meg

.include $ROOT/benches/channel_pair.inc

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

save v(out_quiet) v(out_test) v(xquiet.ina_out) v(xquiet.vag)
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

* reset clears the save list, so it is given again for the measured run
save v(out_quiet) v(out_test)
tran 10n 599.609375u 0 20n

* adc samples, 100 ns before each clock edge that ends phase 2, over the last 0.5 ms
let period = 3.90625u
let worst = 0
let k = 0
while k < 128
  let sample_time = 599.609375u - 100n - k*period
  meas tran quiet_v find v(out_quiet) at=$&sample_time
  meas tran test_v find v(out_test) at=$&sample_time
  let shift = abs(test_v - quiet_v)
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
