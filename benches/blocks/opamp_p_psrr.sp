* opamp_p supply rejection in unity gain
.include $ROOT/circuits/sensor_core.spice
.include $ROOT/circuits/opamp_p.spice
vdd vdd 0 dc {vdd} ac 1
iref iref 0 2u
rref iref 0 50meg
xcore vdd 0 iref e1 e8 vbp vbc sensor_core
vin inp 0 dc 0.6
xa vdd 0 vbp vbc inp out out tail vdd opamp_p
cl out 0 3p
.control
set noaskquit
save out
ac dec 10 1e3 1e7
meas ac out_1mhz find vm(out) at=1e6
let psrr_1mhz_db = -db(out_1mhz)
print psrr_1mhz_db
meas ac out_10khz find vm(out) at=1e4
let psrr_10khz_db = -db(out_10khz)
print psrr_10khz_db
.endc
.end
