pitmon instrumentation amplifier linearity
.include circuits/ina.spice

* bench sources, ramped from zero for the power-up run
vdd VDD 0 dc {vdd} pwl(0 0 20u {vdd})
biref IREF 0 i=2u*min(v(VDD)/{vdd}, 1)*(1 - exp(-max(v(IREF), 0)/25m))
rref IREF 0 50meg
vref vref_source 0 dc 0.9 pwl(0 0 20u 0.9)
rvref vref_source VREF 100
.param code=8
vcode3 code3_source 0 dc {vdd} pwl(0 0 20u {vdd})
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

* start of each operating point, from a power-up run
.include $ROOT/benches/amplifier_seeds.inc

.control
* power-up, since newton from the default start cycles in the op-amps' first stages
save $seed_nodes
tran 1u 300u uic
let index = 1
foreach node $seed_nodes
  set name = $seed_names[$&index]
  let final = v($node)[length(v($node)) - 1]
  alterparam seed_$name = $&final
  let index = index + 1
end
reset

* the output moves by less than reltol 1e-3 resolves from one point to the next
option reltol=1e-8 vntol=1e-10 abstol=1e-15
save v(ina_out)
dc vdif 0.0422 0.0724 0.0002
wrdata ina_dc.dat v(ina_out)
.endc
.end
