pitmon channel

* supply ramp, with the reference, bias current and pins following it
vdd VDD 0 pwl(0 0 20u {vdd})
vref vref_source 0 pwl(0 0 20u 0.9)
rvref vref_source VREF 100
vclk_unit clk_unit 0 pulse(0 1 25u 5n 5n 1.94812u 3.90625u)
bclk clk_source 0 v=v(clk_unit)*v(VDD)
rclk clk_source CLK 200
bcode3 code3_source 0 v=v(VDD)
rcode3 code3_source CODE3 1k
rcode2 CODE2 0 1k
rcode1 CODE1 0 1k
rcode0 CODE0 0 1k

* the reference sink loses its 2 ua below about 0.1 v on the pin, so that iref is never
* pulled under ground while the core is still off
biref IREF 0 i=2u*min(v(VDD)/{vdd}, 1)*(1 - exp(-max(v(IREF), 0)/25m))
rref IREF 0 50meg

xdut VDD 0 IREF VREF CLK CODE0 CODE1 CODE2 CODE3 OUT pitmon

* adc input
cadc OUT 0 2p
radc OUT 0 10meg

* die temperature, for the reading only
btemp die 0 v=temper
rdie die 0 1meg

* the operating point at zero supply takes 200 to 300 newton iterations, because every filter
* switch is off and the switched plates are held only by junction leakage
.options itl1=500

* tight reltol keeps each time point's newton error out of the settled level, loose trtol the cpu time
.options klu method=gear reltol=1e-6 trtol=1e4

.control
save v(out) v(die)
tran 0.1u 3m

* adc samples of the last 20 periods, 100 ns before the clock edge that ends phase 2,
* where the late-phase kick has settled
let period = 3.90625u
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
