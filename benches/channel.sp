pitmon channel

.include $ROOT/benches/channel_pins.inc

* code 8 on the pins, load low
bcode3 code3_source 0 v=v(VDD)
rcode3 code3_source CODE3 1k
rcode2 CODE2 0 1k
rcode1 CODE1 0 1k
rcode0 CODE0 0 1k
rload LOAD 0 1k

* the operating point at zero supply takes 200 to 300 newton iterations, because every filter
* switch is off and the switched plates are held only by junction leakage
.options itl1=500

* tight reltol keeps each time point's newton error out of the settled level, loose trtol the cpu
* time. With the logic's bridges in the netlist ngspice takes xtrtol (default 1) for trtol.
.options klu method=gear reltol=1e-6 trtol=1e4 xtrtol=1e4

.control
save v(out) v(die) v(ready) v(vdd)
tran 0.1u 3m

* ready must rise before the samples below and stay high through them
let period = 3.90625u
let half = v(vdd)[length(v(vdd)) - 1]/2
let window_start = 25u + 742*period - 100n
meas tran ready_s when v(ready)=$&half rise=1
meas tran ready_window_min_v min v(ready) from=$&window_start to=3m
let ready_us = ready_s*1e6
let ready_margin_us = (window_start - ready_s)*1e6
let ready_window_low = ready_window_min_v lt half
print ready_us ready_margin_us ready_window_low

* adc samples of the last 20 periods, 100 ns before the clock edge that ends phase 2,
* where the late-phase kick has settled
let sum = 0
let k = 742
while k < 762
  let sample_time = 25u + k*period - 100n
  meas tran out_k find v(out) at=$&sample_time
  let sum = sum + out_k
  let k = k + 1
end
let out_mean = sum/20

* kick of the late-phase edge in the last phase 2, and when out is back within 0.1 mv
let phase_start = 25u + 760*period + 1.953125u
let window = (time gt phase_start) * (time lt sample_time)
let deviation = window*(v(out) - out_k)
let kick_mv = vecmax(deviation)*1e3
if abs(vecmin(deviation)) gt abs(vecmax(deviation))
  let kick_mv = vecmin(deviation)*1e3
end
let settle_us = (vecmax(window*(abs(deviation) gt 0.1m)*time) - phase_start)*1e6
print kick_mv settle_us
meas tran die_c find v(die) at=2.99m
let reading_c = -40 + (out_mean - 0.330)/0.00655
let reading_error_c = abs(reading_c - die_c)
print out_mean reading_c reading_error_c
.endc
.end
