pitmon corner monitor index
.include benches/monitor/lines.inc

.param iref_scale=1
vdd VDD 0 {vdd}
iref IREF 0 {2u*iref_scale}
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

* typical lines at the die temperature, and the steps to the slow corner
bline_n line_n 0 v={vn0} + {vn_slope}*(temper - 27)
bline_p line_p 0 v={vp0} + {vp_slope}*(temper - 27)
bslope_n slope_n 0 v={vn_slope}
bslope_p slope_p 0 v={vp_slope}
bstep_n step_n 0 v={sn}
bstep_p step_p 0 v={sp}

.control
op
alter vpsel dc = $&vdd
op
setplot const
let vn = op1.v(PMON)
let vp = op2.v(PMON)
let line_n = op1.v(line_n)
let line_p = op1.v(line_p)
let slope_n = op1.v(slope_n)
let slope_p = op1.v(slope_p)
let sn = op1.v(step_n)
let sp = op1.v(step_p)

* index at the die temperature, and with the temperature 1.5 c off either way
let n_index = (line_n - vn)/sn
let p_index = (line_p - vp)/sp
let index_temp_error = 0
foreach offset -1.5 1.5
  let n_moved = (line_n + slope_n*$offset - vn)/sn
  let p_moved = (line_p + slope_p*$offset - vp)/sp
  if abs(n_moved - n_index) > index_temp_error
    let index_temp_error = abs(n_moved - n_index)
  end
  if abs(p_moved - p_index) > index_temp_error
    let index_temp_error = abs(p_moved - p_index)
  end
end
let vn_mv = vn*1e3
let vp_mv = vp*1e3
print n_index p_index index_temp_error vn_mv vp_mv
.endc
.end
