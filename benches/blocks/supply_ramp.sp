pitmon channel through a 1 ms supply ramp
.include $ROOT/circuits/sensor_core.spice
.include $ROOT/circuits/opamp_n.spice
.include $ROOT/circuits/opamp_p.spice
.include $ROOT/circuits/offset_dac.spice
.include $ROOT/circuits/clock_gen.spice
.include $ROOT/circuits/filter.spice
.include $ROOT/circuits/ina.spice
.include $ROOT/circuits/corner_monitor.spice
.include $ROOT/circuits/pitmon_analog.spice
.include $ROOT/circuits/pitmon_ctrl.spice
.include $ROOT/circuits/pitmon.spice

* supply ramp, with the reference, bias current and pins following it and the clock running.
* RST_N is released at 0.85 ms, once VDD has passed 1.5 V.
vdd VDD 0 pwl(0 0 1m {vdd})
vref vref_source 0 pwl(0 0 1m 0.9)
rvref vref_source VREF 100
vclk_unit clk_unit 0 pulse(0 1 1.953125u 5n 5n 1.94812u 3.90625u)
bclk clk_source 0 v=v(clk_unit)*v(VDD)
rclk clk_source CLK 200
vreset_unit reset_unit 0 pwl(0 0 0.85m 0 0.850005m 1)
breset reset_source 0 v=v(reset_unit)*v(VDD)
rreset reset_source RST_N 1k
bcode3 code3_source 0 v=v(VDD)
rcode3 code3_source CODE3 1k
rcode2 CODE2 0 1k
rcode1 CODE1 0 1k
rcode0 CODE0 0 1k
rload LOAD 0 1k
biref IREF 0 i=2u*min(v(VDD)/{vdd}, 1)*(1 - exp(-max(v(IREF), 0)/25m))
rref IREF 0 50meg

xdut VDD 0 IREF VREF CLK RST_N LOAD CODE0 CODE1 CODE2 CODE3 READY OUT PEN PSEL PMON pitmon
cadc OUT 0 2p
radc OUT 0 10meg
cready READY 0 20f

* monitor held off, its output on an adc input
rpen PEN 0 1k
rpsel PSEL 0 1k
cadc_monitor PMON 0 2p
radc_monitor PMON 0 10meg

* control logic, compiled into the run folder by make ramp
.model pitmon_ctrl_logic d_cosim simulation="ivlng" sim_args=["pitmon_ctrl"]

* settling to 1 mv needs no tighter reltol than the default. With the logic's bridges in the
* netlist ngspice takes xtrtol (default 1) for trtol, so it is set to trtol's default.
.options klu method=gear xtrtol=7

.control
save v(out) v(xdut.xanalog.vag) v(xdut.xanalog.p1) v(xdut.xanalog.p2) v(xdut.xanalog.p1d) v(xdut.xanalog.p2d) v(VDD) v(IREF) v(READY)
tran 0.1u 3.5m

* final level from the last 20 adc samples
let period = 3.90625u
let sum = 0
let k = 876
while k < 896
  let sample_time = 1.953125u + k*period - 100n
  meas tran out_k find v(out) at=$&sample_time
  let sum = sum + out_k
  let k = k + 1
end
let out_final = sum/20

* last adc sample more than 1 mv from the final level
let settled_at = 0
let k = 256
while k < 876
  let sample_time = 1.953125u + k*period - 100n
  meas tran out_k find v(out) at=$&sample_time
  if abs(out_k - out_final) gt 1m
    let settled_at = sample_time + period
  end
  let k = k + 1
end
let settle_after_ramp_us = (settled_at - 1m)*1e6

* ready, and the first adc sample after it against the final level
let ready_level = v(VDD)[length(v(VDD)) - 1]/2
meas tran ready_s when v(READY)=$&ready_level rise=1
let ready_us = ready_s*1e6
let k = floor((ready_s - 1.953125u + 100n)/period) + 1
let sample_time = 1.953125u + k*period - 100n
meas tran out_ready find v(out) at=$&sample_time
let ready_error_mv = (out_ready - out_final)*1e3

* phase overlap and analog ground during the ramp
let half = v(VDD)/2
let overlap = (v(xdut.xanalog.p1) gt half) * (v(xdut.xanalog.p2) gt half)
let all_on = overlap * (v(xdut.xanalog.p1d) gt half) * (v(xdut.xanalog.p2d) gt half)
meas tran overlap_s integ overlap from=0 to=1m
meas tran all_on_s integ all_on from=0 to=1m
meas tran vag_up when v(xdut.xanalog.vag)=0.55 rise=1
meas tran vag_min_v min v(xdut.xanalog.vag) from=$&vag_up to=1m
meas tran iref_min_v min v(IREF)
let overlap_us = overlap_s*1e6
let all_on_us = all_on_s*1e6
print out_final settle_after_ramp_us ready_us ready_error_mv overlap_us all_on_us vag_min_v iref_min_v
.endc
.end
