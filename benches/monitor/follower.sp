pitmon corner monitor follower stability
vdd VDD 0 {vdd}
iref IREF 0 2u
rref IREF 0 50meg
xcore VDD 0 IREF E1 E8 VBP VBC sensor_core

vpen pen_source 0 {vdd}
rpen pen_source PEN 1k
vpsel psel_source 0 0
rpsel psel_source PSEL 1k
xdut VDD 0 VBP VBC PEN PSEL PMON corner_monitor
cadc PMON 0 2p
radc PMON 0 10meg

* estimated wire loads, as in the channel
cw_vbp VBP 0 150f
cw_vbc VBC 0 150f
cw_pmon PMON 0 50f

* the follower again, on the monitor's own supply, bias and input, with its loop opened at the
* output and the same load, the adc and the drain of the monitor's off switch
xprobe xdut.vddf 0 xdut.vbp_local xdut.vbc_local xdut.fin probe_inn probe_out opamp_n miller_side=62
vinject probe_inn probe_out dc 0 ac 1
cprobe probe_out 0 2p
rprobe probe_out 0 10meg
cw_probe probe_out 0 50f
xprobe_off probe_out xdut.en_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
op
setplot const
let supply = op1.v(VDD)
let pm_deg = 180
foreach select 0 1
  if $select = 1
    alter vpsel dc = $&supply
  end
  ac dec 40 10 1g
  let loop = -v(probe_out)/v(probe_inn)
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  meas ac crossing when gain_db=0 fall=1
  meas ac phase_at find phase_deg at=crossing
  let margin = 180 + phase_at
  if margin < const.pm_deg
    let const.pm_deg = margin
  end
end
setplot const
print pm_deg
.endc
.end
