pitmon corner monitor switching
vdd VDD 0 {vdd}
vmonitor VDD VDD_MONITOR 0
iref IREF 0 2u
rref IREF 0 50meg
xcore VDD 0 IREF E1 E8 VBP VBC sensor_core

* enabled at 10 us, pmos read from 40 us, nmos again from 70 us, disabled at 100 us
vpen pen_source 0 pwl(0 0 10u 0 10.005u {vdd} 100u {vdd} 100.005u 0)
rpen pen_source PEN 1k
vpsel psel_source 0 pwl(0 0 40u 0 40.005u {vdd} 70u {vdd} 70.005u 0)
rpsel psel_source PSEL 1k
xdut VDD_MONITOR 0 VBP VBC PEN PSEL PMON corner_monitor
cadc PMON 0 2p
radc PMON 0 10meg

* estimated wire loads, as in the channel
cw_vbp VBP 0 150f
cw_vbc VBC 0 150f
cw_pmon PMON 0 50f

.options method=gear reltol=1e-5

.control
tran 10n 130u

* settling to within 1 mv of the level at the end of each interval
compose starts values 10u 40u 70u 100u
compose times values 0 0 0 0
let index = 0
while index < 4
  let start = starts[index]
  let stop = start + 29.9u
  meas tran level find v(PMON) at=$&stop
  let outside = (abs(v(PMON) - level) > 1m)*(time >= start)*(time <= stop)
  let times[index] = (vecmax(outside*time) - start)*1e6
  let index = index + 1
end
let settle_enable_us = times[0]
let settle_pmos_us = times[1]
let settle_nmos_us = times[2]
let settle_disable_us = times[3]
let settle_us = vecmax(times)

meas tran idd_n avg i(vmonitor) from=35u to=39.9u
meas tran idd_p avg i(vmonitor) from=65u to=69.9u
meas tran idd_off avg i(vmonitor) from=125u to=129.9u
let idd_on_ua = max(idd_n, idd_p)*1e6
let idd_off_ua = idd_off*1e6
print settle_enable_us settle_pmos_us settle_nmos_us settle_disable_us settle_us idd_on_ua idd_off_ua
.endc
.end
