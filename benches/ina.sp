pitmon instrumentation amplifier linearity
.include circuits/ina.spice

* bench sources
vdd VDD 0 {vdd}
iref IREF 0 2u
rref IREF 0 50meg
vref vref_source 0 0.9
rvref vref_source VREF 100
vcode3 code3_source 0 {vdd}
rcode3 code3_source CODE3 1k
rcode2 CODE2 0 1k
rcode1 CODE1 0 1k
rcode0 CODE0 0 1k

* the core sets the bias and the common mode at this temperature
xcore VDD 0 IREF E1C E8C VBP VBC sensor_core
xdac VDD 0 VBP VBC VREF CODE0 CODE1 CODE2 CODE3 VOCM VAG VOFF offset_dac

* differential drive about the core's common mode, behind the emitters' vt/ie
vdif dif 0 dc 0.0543
be1 e1_source 0 v='0.5*(v(E1C)+v(E8C)) + 0.5*v(dif)'
be8 e8_source 0 v='0.5*(v(E1C)+v(E8C)) - 0.5*v(dif)'
rs1 e1_source E1 12.9k
rs8 e8_source E8 12.9k
cw_e1 E1 0 30f
cw_e8 E8 0 30f

xina VDD 0 VBP VBC E1 E8 VOCM VOFF INA_OUT ina

* filter input sampling capacitor and wire
cload INA_OUT 0 1.1p

.control
save v(ina_out)
dc vdif 0.0422 0.0724 0.0002
wrdata ina_dc.dat v(ina_out)
.endc
.end
