pitmon sensor core, saturation headroom over temperature

vsupply VDD 0 {vdd}
iref IREF 0 2u
xcore VDD 0 IREF E1 E8 VBP VBC sensor_core

.dc temp -40 125 5

.control
set num_threads=1
save v(e1) v(e8)
+ @m.xcore.xmr_a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xmr_a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcore.xmr_b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xmr_b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcore.xmrc_a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xmrc_a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcore.xmrc_b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xmrc_b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcore.xm1_a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xm1_a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcore.xm1_b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xm1_b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcore.xm1c_a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xm1c_a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcore.xm1c_b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xm1c_b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcore.xm8_a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xm8_a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcore.xm8_b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xm8_b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcore.xm8c_a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xm8c_a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcore.xm8c_b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xm8c_b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
run
let last = length(v(e1)) - 1

let vds = abs(@m.xcore.xmr_a.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xcore.xmr_a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xmr_a = vecmin(vds - vdsat)
let cold_vds = vds[0]
let cold_vdsat = vdsat[0]
let hot_vds = vds[last]
let hot_vdsat = vdsat[last]
echo "xmr_a at -40 C: vds $&cold_vds vdsat $&cold_vdsat, at 125 C: vds $&hot_vds vdsat $&hot_vdsat"
print headroom_xmr_a

let vds = abs(@m.xcore.xmr_b.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xcore.xmr_b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xmr_b = vecmin(vds - vdsat)
let cold_vds = vds[0]
let cold_vdsat = vdsat[0]
let hot_vds = vds[last]
let hot_vdsat = vdsat[last]
echo "xmr_b at -40 C: vds $&cold_vds vdsat $&cold_vdsat, at 125 C: vds $&hot_vds vdsat $&hot_vdsat"
print headroom_xmr_b

let vds = abs(@m.xcore.xmrc_a.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xcore.xmrc_a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xmrc_a = vecmin(vds - vdsat)
let cold_vds = vds[0]
let cold_vdsat = vdsat[0]
let hot_vds = vds[last]
let hot_vdsat = vdsat[last]
echo "xmrc_a at -40 C: vds $&cold_vds vdsat $&cold_vdsat, at 125 C: vds $&hot_vds vdsat $&hot_vdsat"
print headroom_xmrc_a

let vds = abs(@m.xcore.xmrc_b.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xcore.xmrc_b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xmrc_b = vecmin(vds - vdsat)
let cold_vds = vds[0]
let cold_vdsat = vdsat[0]
let hot_vds = vds[last]
let hot_vdsat = vdsat[last]
echo "xmrc_b at -40 C: vds $&cold_vds vdsat $&cold_vdsat, at 125 C: vds $&hot_vds vdsat $&hot_vdsat"
print headroom_xmrc_b

let vds = abs(@m.xcore.xm1_a.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xcore.xm1_a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xm1_a = vecmin(vds - vdsat)
let cold_vds = vds[0]
let cold_vdsat = vdsat[0]
let hot_vds = vds[last]
let hot_vdsat = vdsat[last]
echo "xm1_a at -40 C: vds $&cold_vds vdsat $&cold_vdsat, at 125 C: vds $&hot_vds vdsat $&hot_vdsat"
print headroom_xm1_a

let vds = abs(@m.xcore.xm1_b.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xcore.xm1_b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xm1_b = vecmin(vds - vdsat)
let cold_vds = vds[0]
let cold_vdsat = vdsat[0]
let hot_vds = vds[last]
let hot_vdsat = vdsat[last]
echo "xm1_b at -40 C: vds $&cold_vds vdsat $&cold_vdsat, at 125 C: vds $&hot_vds vdsat $&hot_vdsat"
print headroom_xm1_b

let vds = abs(@m.xcore.xm1c_a.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xcore.xm1c_a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xm1c_a = vecmin(vds - vdsat)
let cold_vds = vds[0]
let cold_vdsat = vdsat[0]
let hot_vds = vds[last]
let hot_vdsat = vdsat[last]
echo "xm1c_a at -40 C: vds $&cold_vds vdsat $&cold_vdsat, at 125 C: vds $&hot_vds vdsat $&hot_vdsat"
print headroom_xm1c_a

let vds = abs(@m.xcore.xm1c_b.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xcore.xm1c_b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xm1c_b = vecmin(vds - vdsat)
let cold_vds = vds[0]
let cold_vdsat = vdsat[0]
let hot_vds = vds[last]
let hot_vdsat = vdsat[last]
echo "xm1c_b at -40 C: vds $&cold_vds vdsat $&cold_vdsat, at 125 C: vds $&hot_vds vdsat $&hot_vdsat"
print headroom_xm1c_b

let vds = abs(@m.xcore.xm8_a.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xcore.xm8_a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xm8_a = vecmin(vds - vdsat)
let cold_vds = vds[0]
let cold_vdsat = vdsat[0]
let hot_vds = vds[last]
let hot_vdsat = vdsat[last]
echo "xm8_a at -40 C: vds $&cold_vds vdsat $&cold_vdsat, at 125 C: vds $&hot_vds vdsat $&hot_vdsat"
print headroom_xm8_a

let vds = abs(@m.xcore.xm8_b.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xcore.xm8_b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xm8_b = vecmin(vds - vdsat)
let cold_vds = vds[0]
let cold_vdsat = vdsat[0]
let hot_vds = vds[last]
let hot_vdsat = vdsat[last]
echo "xm8_b at -40 C: vds $&cold_vds vdsat $&cold_vdsat, at 125 C: vds $&hot_vds vdsat $&hot_vdsat"
print headroom_xm8_b

let vds = abs(@m.xcore.xm8c_a.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xcore.xm8c_a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xm8c_a = vecmin(vds - vdsat)
let cold_vds = vds[0]
let cold_vdsat = vdsat[0]
let hot_vds = vds[last]
let hot_vdsat = vdsat[last]
echo "xm8c_a at -40 C: vds $&cold_vds vdsat $&cold_vdsat, at 125 C: vds $&hot_vds vdsat $&hot_vdsat"
print headroom_xm8c_a

let vds = abs(@m.xcore.xm8c_b.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xcore.xm8c_b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_xm8c_b = vecmin(vds - vdsat)
let cold_vds = vds[0]
let cold_vdsat = vdsat[0]
let hot_vds = vds[last]
let hot_vdsat = vdsat[last]
echo "xm8c_b at -40 C: vds $&cold_vds vdsat $&cold_vdsat, at 125 C: vds $&hot_vds vdsat $&hot_vdsat"
print headroom_xm8c_b

.endc

.end
