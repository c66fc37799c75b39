* two op-amp stage for the probe insertion tests
.subckt amp VDD VSS INP INN OUT
rin INP INN 1meg
rout OUT VSS 1meg
.ends amp

.subckt stage VDD VSS IN OUT
xfirst VDD VSS IN MID NODE1 amp
rfeed NODE1 MID 10k
rground MID VSS 10k
xfollow VDD VSS NODE1 OUT
+ OUT amp
xcint NODE1 MID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cload OUT VSS 1p
.ends stage
