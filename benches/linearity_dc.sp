pitmon linearity, sensor core and amplifier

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

* core, dac and amplifier
xcore VDD 0 IREF E1 E8 VBP VBC sensor_core
xdac VDD 0 VBP VBC VREF CODE0 CODE1 CODE2 CODE3 VOCM VAG VOFF offset_dac
xina VDD 0 VBP VBC E1 E8 VOCM VOFF INA_OUT ina
cw_e1 E1 0 30f
cw_e8 E8 0 30f
cw_ina INA_OUT 0 60f

.control
save v(ina_out)
dc temp -40 125 1
wrdata linearity_dc.dat v(ina_out)
.endc
.end
