* bench sources, ramped from zero for the power-up run
vdd VDD 0 dc {vdd} pwl(0 0 20u {vdd})
biref IREF 0 i=2u*min(v(VDD)/{vdd}, 1)*(1 - exp(-max(v(IREF), 0)/25m))
rref IREF 0 50meg
vref vref_source 0 dc 0.9 pwl(0 0 20u 0.9)
rvref vref_source VREF 100
vcode3 code3_source 0 dc {vdd*bit3} pwl(0 0 20u {vdd*bit3})
rcode3 code3_source CODE3 1k
vcode2 code2_source 0 dc {vdd*bit2} pwl(0 0 20u {vdd*bit2})
rcode2 code2_source CODE2 1k
vcode1 code1_source 0 dc {vdd*bit1} pwl(0 0 20u {vdd*bit1})
rcode1 code1_source CODE1 1k
vcode0 code0_source 0 dc {vdd*bit0} pwl(0 0 20u {vdd*bit0})
rcode0 code0_source CODE0 1k

* core and dac
xcore VDD 0 IREF E1 E8 VBP VBC sensor_core
xdac VDD 0 VBP VBC VREF CODE0 CODE1 CODE2 CODE3 VOCM VAG VOFF offset_dac

* the clock generator and the filter are placed unpowered ahead of the amplifier, in the order
* of the filter deck, so that under mismatch every block takes the same draws in every deck
xclock DEAD DEAD DEAD DEAD DEAD DEAD DEAD DEAD DEAD DEAD DEAD clock_gen
xfilter DEAD DEAD DEAD DEAD DEAD DEAD DEAD DEAD DEAD DEAD DEAD DEAD DEAD DEAD DEAD filter
rdead DEAD 0 1

* amplifier
xina VDD 0 VBP VBC E1 E8 VOCM VOFF INA_OUT ina
cw_e1 E1 0 30f
cw_e8 E8 0 30f
cw_ina INA_OUT 0 60f
