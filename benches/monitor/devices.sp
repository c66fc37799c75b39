pitmon corner monitor sense devices
* the two sense devices alone, at the monitor's geometry and current
in 0 gate_n 2u
xn gate_n gate_n 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58
ip 0 source_p 6u
xp 0 0 source_p source_p sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
op
let vgs_n_mv = v(gate_n)*1e3
let vsg_p_mv = v(source_p)*1e3
print vgs_n_mv vsg_p_mv
.endc
.end
