pitmon channel, settled start

* bench sources as in the supply-ramp deck. VDD, VREF and CODE3 ramp from zero only in the
* power-up run, with ramp at 0, and CLK starts at once, in phase 2.
.param ramp=0
vdd VDD 0 pwl(0 {vdd*ramp} 20u {vdd})
vref vref_source 0 pwl(0 {0.9*ramp} 20u 0.9)
rvref vref_source VREF 100
vclk_unit clk_unit 0 pulse(0 1 1.953125u 5n 5n 1.94812u 3.90625u)
bclk clk_source 0 v=v(clk_unit)*v(VDD)
rclk clk_source CLK 200
bcode3 code3_source 0 v=v(VDD)
rcode3 code3_source CODE3 1k
rcode2 CODE2 0 1k
rcode1 CODE1 0 1k
rcode0 CODE0 0 1k
biref IREF 0 i=2u*min(v(VDD)/{vdd}, 1)*(1 - exp(-max(v(IREF), 0)/25m))
rref IREF 0 50meg

* the analog channel, its code held at the register's reset value (8) as after ready. The
* control logic would need 512 periods to raise ready, so it runs only in the power-up decks.
xdut VDD 0 IREF VREF CLK CODE0 CODE1 CODE2 CODE3 OUT PEN PSEL PMON pitmon_analog

* adc input
cadc OUT 0 2p
radc OUT 0 10meg

* monitor held off, its output on an adc input
rpen PEN 0 1k
rpsel PSEL 0 1k
cadc_monitor PMON 0 2p
radc_monitor PMON 0 10meg

* die temperature, for the reading only
btemp die 0 v=temper
rdie die 0 1meg

* filter state at a dc input, phase 2 at the start. Charge balance of each integrator gives
* out = in + 2 (summing_a - vag) and integrator_a = out - 2 (summing_b - vag), and the
* settling runs below replace the prediction by the state that they measure. The sampling
* plate is left to the amplifier, which holds it at the input through the on switch.
.param input=0.6 vag=0.6 summing_a=0.6 summing_b=0.6
.param state_out={input + 2*(summing_a - vag)} state_integrator={state_out - 2*(summing_b - vag)}
.ic v(OUT)={state_out} v(xdut.xfilter.integrator_a)={state_integrator}
.ic v(xdut.xfilter.bottom_damp)={state_out}
.ic v(xdut.xfilter.summing_a)={summing_a} v(xdut.xfilter.summing_b)={summing_b}
.ic v(xdut.xfilter.top_a)={vag} v(xdut.xfilter.top_b)={vag}
.ic v(xdut.xfilter.bottom_feedback)={vag} v(xdut.xfilter.bottom_couple)={vag}

* start of the operating points: bias, dac and amplifier from the power-up run, the clock
* generator, code buffers and filter op-amps at their levels in phase 2
.param seed_vbp=0 seed_vbc=0 seed_vocm=0 seed_voff=0 seed_va=0 seed_vb=0 seed_amplifier=0 seed_a1_nd=0 seed_a1_o1=0 seed_a2_nd=0 seed_a2_o1=0 seed_a3_nd=0 seed_a3_o1=0 seed_buffer_nd=0 seed_buffer_o1=0
.nodeset v(xdut.vbp)={seed_vbp} v(xdut.vbc)={seed_vbc} v(xdut.vocm)={seed_vocm} v(xdut.voff)={seed_voff}
.nodeset v(xdut.xina.va)={seed_va} v(xdut.xina.vb)={seed_vb} v(xdut.ina_out)={seed_amplifier} v(xdut.xina.xa1.nd)={seed_a1_nd}
.nodeset v(xdut.xina.xa1.o1)={seed_a1_o1} v(xdut.xina.xa2.nd)={seed_a2_nd} v(xdut.xina.xa2.o1)={seed_a2_o1} v(xdut.xina.xa3.nd)={seed_a3_nd}
.nodeset v(xdut.xina.xa3.o1)={seed_a3_o1} v(xdut.xdac.xbuf.nd)={seed_buffer_nd} v(xdut.xdac.xbuf.o1)={seed_buffer_o1} v(xdut.xclk.clk_b)={vdd}
.nodeset v(xdut.xclk.set2)={vdd} v(xdut.xclk.g1a)={vdd} v(xdut.xclk.g1c)={vdd} v(xdut.P1B)={vdd}
.nodeset v(xdut.xclk.d1a)={vdd} v(xdut.xclk.d1c)={vdd} v(xdut.P1DB)={vdd} v(xdut.xclk.g2b)={vdd}
.nodeset v(xdut.xclk.e2)={vdd} v(xdut.P2)={vdd} v(xdut.xclk.d2b)={vdd} v(xdut.xclk.f2)={vdd}
.nodeset v(xdut.P2D)={vdd} v(xdut.xclk.clk_t)=0 v(xdut.xclk.set1)=0 v(xdut.xclk.g1b)=0
.nodeset v(xdut.xclk.e1)=0 v(xdut.P1)=0 v(xdut.xclk.d1b)=0 v(xdut.xclk.f1)=0
.nodeset v(xdut.P1D)=0 v(xdut.xclk.g2a)=0 v(xdut.xclk.g2c)=0 v(xdut.P2B)=0
.nodeset v(xdut.xclk.d2a)=0 v(xdut.xclk.d2c)=0 v(xdut.P2DB)=0 v(xdut.xdac.c0)=0
.nodeset v(xdut.xdac.c0b)={vdd} v(xdut.xdac.c1)=0 v(xdut.xdac.c1b)={vdd} v(xdut.xdac.c2)=0
.nodeset v(xdut.xdac.c2b)={vdd} v(xdut.xdac.c3)={vdd} v(xdut.xdac.c3b)=0 v(xdut.xfilter.xamp_a.nd)=0.55
.nodeset v(xdut.xfilter.xamp_a.o1)=0.5 v(xdut.xfilter.xamp_b.nd)=0.55 v(xdut.xfilter.xamp_b.o1)=0.5

* tight reltol keeps each time point's newton error out of the settled level, loose trtol the cpu time
.options klu method=gear reltol=1e-6 trtol=1e4

.control
set seed_nodes = ( xdut.vbp xdut.vbc xdut.vocm xdut.voff xdut.xina.va xdut.xina.vb xdut.ina_out xdut.xina.xa1.nd xdut.xina.xa1.o1 xdut.xina.xa2.nd xdut.xina.xa2.o1 xdut.xina.xa3.nd xdut.xina.xa3.o1 xdut.xdac.xbuf.nd xdut.xdac.xbuf.o1 )
set seed_names = ( vbp vbc vocm voff va vb amplifier a1_nd a1_o1 a2_nd a2_o1 a3_nd a3_o1 buffer_nd buffer_o1 )

* power-up, since newton from the default start cycles in the amplifier's op-amps. Its final
* levels seed the operating points of the runs below.
save v(xdut.vbp) v(xdut.vbc) v(xdut.vocm) v(xdut.voff) v(xdut.xina.va) v(xdut.xina.vb) v(xdut.ina_out) v(xdut.xina.xa1.nd) v(xdut.xina.xa1.o1) v(xdut.xina.xa2.nd) v(xdut.xina.xa2.o1) v(xdut.xina.xa3.nd) v(xdut.xina.xa3.o1) v(xdut.xdac.xbuf.nd) v(xdut.xdac.xbuf.o1) v(xdut.vag)
tran 0.1u 29.1875u uic
let index = 1
foreach node $seed_nodes
  set name = $seed_names[$&index]
  let final = v($node)[length(v($node)) - 1]
  alterparam seed_$name = $&final
  let index = index + 1
end
let ground = v(xdut.vag)[length(v(xdut.vag)) - 1]
let amplifier = v(xdut.ina_out)[length(v(xdut.ina_out)) - 1]
alterparam input = $&amplifier
alterparam ramp = 1
alterparam vag = $&ground
reset

* settling runs of ten periods. Out and integrator_a are read at each adc sample instant, and
* each integrator's charge balance, summed over the periods, gives the state at which neither
* moves, with the switches' charge and the op-amps' finite gain in it. A period moves
* integrator_a by 0.01735 (in - out) and out by 0.03532 (integrator_a - out). The second run
* starts from the state that the first one finds, and the measured run from that of the second.
save v(out) v(die) v(xdut.vag) v(xdut.xfilter.integrator_a) v(xdut.xfilter.summing_a) v(xdut.xfilter.summing_b)
foreach pass 1 2
  tran 0.1u 41.015625u
  let out_sum = 0
  let difference_sum = 0
  let j = 0
  while j <= 10
    let sample_time = 1.953125u + j*3.90625u - 100n
    meas tran out_j find v(out) at=$&sample_time
    meas tran integrator_j find v(xdut.xfilter.integrator_a) at=$&sample_time
    if j eq 0
      let out_first = out_j
      let integrator_first = integrator_j
    else
      let difference_sum = difference_sum + out_j - integrator_j
    end
    if j lt 10
      let out_sum = out_sum + out_j
    end
    let j = j + 1
  end
  let state_out_v = out_sum/10 + (integrator_j - integrator_first)/(10*0.01735)
  let state_integrator_v = state_out_v - (out_j - out_first)/(10*0.03532) - difference_sum/10
  meas tran vag_v find v(xdut.vag) at=$&sample_time
  meas tran summing_a_v find v(xdut.xfilter.summing_a) at=38.9625u
  meas tran summing_b_v find v(xdut.xfilter.summing_b) at=$&sample_time
  alterparam vag = $&vag_v
  alterparam summing_a = $&summing_a_v
  alterparam summing_b = $&summing_b_v
  alterparam state_out = $&state_out_v
  alterparam state_integrator = $&state_integrator_v
  reset
end

* measured run of 64 periods, to the clock edge after the last adc sample. From this start
* out stays within 8 uV of its level after 300 periods at tt, -40 and 125 C.
tran 0.1u 251.953125u
let period = 3.90625u

* adc samples of the last 20 periods, 100 ns before the clock edge that ends phase 2,
* where the late-phase kick has settled
let sum = 0
let k = 19
while k >= 0
  let sample_time = 251.953125u - 100n - k*period
  meas tran out_k find v(out) at=$&sample_time
  let sum = sum + out_k
  let k = k - 1
end
let out_mean = sum/20

* kick of the late-phase edge in the last phase 2, and when out is back within 0.1 mv
let phase_start = 251.953125u - 1.953125u
let window = (time gt phase_start) * (time lt sample_time)
let deviation = window*(v(out) - out_k)
let kick_mv = vecmax(deviation)*1e3
if abs(vecmin(deviation)) gt abs(vecmax(deviation))
  let kick_mv = vecmin(deviation)*1e3
end
let settle_us = (vecmax(window*(abs(deviation) gt 0.1m)*time) - phase_start)*1e6
print kick_mv settle_us
meas tran die_c find v(die) at=$&sample_time
let reading_c = -40 + (out_mean - 0.330)/0.00655
let reading_error_c = abs(reading_c - die_c)
print out_mean reading_c reading_error_c
.endc
.end
