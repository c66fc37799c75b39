pitmon channel, code loaded after ready

.include $ROOT/benches/channel_pins.inc

* code 8 until 2.14 ms, then code 10 on the pins. Load is high for six periods from 2150.3 us,
* at no fixed phase to the clock.
bcode3 code3_source 0 v=v(VDD)
rcode3 code3_source CODE3 1k
rcode2 CODE2 0 1k
vcode1_unit code1_unit 0 pwl(0 0 2140u 0 2140.005u 1)
bcode1 code1_source 0 v=v(code1_unit)*v(VDD)
rcode1 code1_source CODE1 1k
rcode0 CODE0 0 1k
vload_unit load_unit 0 pwl(0 0 2150.3u 0 2150.305u 1 2173.74u 1 2173.745u 0)
bload load_source 0 v=v(load_unit)*v(VDD)
rload load_source LOAD 1k

* the operating point at zero supply takes 200 to 300 newton iterations, because every filter
* switch is off and the switched plates are held only by junction leakage
.options itl1=500

* the step and the move after ready need no settled level to a microvolt, so reltol is 1e-5,
* which moved them by under 2 uv against 1e-6 at tt, 27 c in a quarter of the cpu time. With the
* logic's bridges in the netlist ngspice takes xtrtol (default 1) for trtol.
.options klu method=gear reltol=1e-5 trtol=1e4 xtrtol=1e4

.control
save v(out) v(load) v(ready) v(vdd)
tran 0.1u 4.25m

* ready after reset, then its fall and rise after load
let period = 3.90625u
let half = v(vdd)[length(v(vdd)) - 1]/2
meas tran ready_s when v(ready)=$&half rise=1
meas tran load_s when v(load)=$&half rise=1
meas tran ready_fall_s when v(ready)=$&half fall=1
meas tran ready_again_s when v(ready)=$&half rise=2
let ready_us = ready_s*1e6
let load_us = load_s*1e6
let load_ready_fall_periods = (ready_fall_s - load_s)/period
let load_ready_periods = (ready_again_s - load_s)/period
print ready_us load_us load_ready_fall_periods load_ready_periods

* adc samples of 20 periods from 2076 us, after ready and before load, at code 8
let first_before = 525
let before_start_us = (25u + first_before*period - 100n)*1e6
let sum = 0
let k = first_before
while k < first_before + 20
  let sample_time = 25u + k*period - 100n
  meas tran code8_out_k find v(out) at=$&sample_time
  let sum = sum + code8_out_k
  let k = k + 1
end
let code8_out_mean = sum/20
print before_start_us code8_out_mean

* adc samples of the 20 periods after ready rises again, at code 10
let k = floor((ready_again_s - 25u + 100n)/period) + 1
let last = k + 19
let sum = 0
while k <= last
  let sample_time = 25u + k*period - 100n
  meas tran code10_out_k find v(out) at=$&sample_time
  let sum = sum + code10_out_k
  let k = k + 1
end
let code10_out_mean = sum/20
let load_step_mv = (code10_out_mean - code8_out_mean)*1e3

* largest distance of those samples from the last one
let k = last - 19
let load_settle_mv = 0
while k < last
  let sample_time = 25u + k*period - 100n
  meas tran out_j find v(out) at=$&sample_time
  let distance = abs(out_j - code10_out_k)*1e3
  if distance gt load_settle_mv
    let load_settle_mv = distance
  end
  let k = k + 1
end
print code10_out_mean load_step_mv load_settle_mv
.endc
.end
