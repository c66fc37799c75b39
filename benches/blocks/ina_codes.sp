* amplifier output over temperature at offset codes 0, 8 and 15
.include $ROOT/circuits/sensor_core.spice
.include $ROOT/circuits/opamp_n.spice
.include $ROOT/circuits/opamp_p.spice
.include $ROOT/circuits/offset_dac.spice
.include $ROOT/circuits/ina.spice

vdd VDD 0 {vdd}
iref IREF 0 2u
rref IREF 0 50meg
vref vref_source 0 0.9
rvref vref_source VREF 100
.param code=0
vcode0 code0_source 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_source 0 {vdd*floor(code/8)}
rcode0 code0_source CODE0 1k
rcode1 code1_source CODE1 1k
rcode2 code2_source CODE2 1k
rcode3 code3_source CODE3 1k

xcore VDD 0 IREF E1 E8 VBP VBC sensor_core
xdac VDD 0 VBP VBC VREF CODE0 CODE1 CODE2 CODE3 VOCM VAG VOFF offset_dac
xina VDD 0 VBP VBC E1 E8 VOCM VOFF INA_OUT ina
cw_e1 E1 0 30f
cw_e8 E8 0 30f
cload INA_OUT 0 1.1p

.control
save v(ina_out)

alterparam code = 0
reset
dc temp -40 125 1
wrdata codes_0.dat v(ina_out)
let code0_low_v = v(ina_out)[0]
let code0_high_v = v(ina_out)[165]
print code0_low_v code0_high_v

alterparam code = 8
reset
dc temp -40 125 1
wrdata codes_8.dat v(ina_out)
let code8_low_v = v(ina_out)[0]
let code8_high_v = v(ina_out)[165]
print code8_low_v code8_high_v

alterparam code = 15
reset
dc temp -40 125 1
wrdata codes_15.dat v(ina_out)
let code15_low_v = v(ina_out)[0]
let code15_high_v = v(ina_out)[165]
print code15_low_v code15_high_v
.endc
.end
