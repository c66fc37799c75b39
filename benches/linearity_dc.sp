pitmon linearity, sensor core and amplifier

* bench sources, ramped from zero for the power-up run
vdd VDD 0 dc {vdd} pwl(0 0 20u {vdd})
biref IREF 0 i=2u*min(v(VDD)/{vdd}, 1)*(1 - exp(-max(v(IREF), 0)/25m))
rref IREF 0 50meg
vref vref_source 0 dc 0.9 pwl(0 0 20u 0.9)
rvref vref_source VREF 100
vcode3 code3_source 0 dc {vdd} pwl(0 0 20u {vdd})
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

* start of each operating point, from the power-up run or the sweep before
.param seed_vbp=0 seed_vbc=0 seed_vocm=0 seed_voff=0 seed_va=0 seed_vb=0 seed_out=0 seed_a1_nb1=0
.param seed_a1_nbn=0 seed_a1_vpc=0 seed_a1_tail=0 seed_a1_nd=0 seed_a1_o1=0 seed_a2_nb1=0 seed_a2_nbn=0
.param seed_a2_vpc=0 seed_a2_tail=0 seed_a2_nd=0 seed_a2_o1=0 seed_a3_nb1=0 seed_a3_nbn=0 seed_a3_vbt=0
.param seed_a3_nd=0 seed_a3_o1=0 seed_a3_tail=0 seed_buffer_nb1=0 seed_buffer_nbn=0 seed_buffer_vbt=0
.param seed_buffer_nd=0 seed_buffer_o1=0 seed_buffer_tail=0
.nodeset v(vbp)={seed_vbp} v(vbc)={seed_vbc} v(vocm)={seed_vocm} v(voff)={seed_voff}
.nodeset v(xina.va)={seed_va} v(xina.vb)={seed_vb} v(ina_out)={seed_out} v(xina.xa1.nb1)={seed_a1_nb1}
.nodeset v(xina.xa1.nbn)={seed_a1_nbn} v(xina.xa1.vpc)={seed_a1_vpc} v(xina.xa1.tail)={seed_a1_tail} v(xina.xa1.nd)={seed_a1_nd}
.nodeset v(xina.xa1.o1)={seed_a1_o1} v(xina.xa2.nb1)={seed_a2_nb1} v(xina.xa2.nbn)={seed_a2_nbn} v(xina.xa2.vpc)={seed_a2_vpc}
.nodeset v(xina.xa2.tail)={seed_a2_tail} v(xina.xa2.nd)={seed_a2_nd} v(xina.xa2.o1)={seed_a2_o1} v(xina.xa3.nb1)={seed_a3_nb1}
.nodeset v(xina.xa3.nbn)={seed_a3_nbn} v(xina.xa3.vbt)={seed_a3_vbt} v(xina.xa3.nd)={seed_a3_nd} v(xina.xa3.o1)={seed_a3_o1}
.nodeset v(xina.tail3)={seed_a3_tail} v(xdac.xbuf.nb1)={seed_buffer_nb1} v(xdac.xbuf.nbn)={seed_buffer_nbn} v(xdac.xbuf.vbt)={seed_buffer_vbt}
.nodeset v(xdac.xbuf.nd)={seed_buffer_nd} v(xdac.xbuf.o1)={seed_buffer_o1} v(xdac.tail_buffer)={seed_buffer_tail}

* the code buffers at their logic levels, since newton from the default start can cycle in them
.nodeset v(xdac.c0)=0 v(xdac.c0b)={vdd} v(xdac.c1)=0 v(xdac.c1b)={vdd} v(xdac.c2)=0 v(xdac.c2b)={vdd} v(xdac.c3)={vdd} v(xdac.c3b)=0

.control
* power-up at -40 C, since newton from the default start cycles in the op-amps' first stages
option temp=-40
save v(vbp) v(vbc) v(vocm) v(voff) v(xina.va) v(xina.vb) v(ina_out) v(xina.xa1.nb1) v(xina.xa1.nbn) v(xina.xa1.vpc) v(xina.xa1.tail) v(xina.xa1.nd) v(xina.xa1.o1) v(xina.xa2.nb1) v(xina.xa2.nbn) v(xina.xa2.vpc) v(xina.xa2.tail) v(xina.xa2.nd) v(xina.xa2.o1) v(xina.xa3.nb1) v(xina.xa3.nbn) v(xina.xa3.vbt) v(xina.xa3.nd) v(xina.xa3.o1) v(xina.tail3) v(xdac.xbuf.nb1) v(xdac.xbuf.nbn) v(xdac.xbuf.vbt) v(xdac.xbuf.nd) v(xdac.xbuf.o1) v(xdac.tail_buffer)
tran 1u 300u uic
let seed_vbp_v = v(vbp)[length(v(vbp)) - 1]
let seed_vbc_v = v(vbc)[length(v(vbc)) - 1]
let seed_vocm_v = v(vocm)[length(v(vocm)) - 1]
let seed_voff_v = v(voff)[length(v(voff)) - 1]
let seed_va_v = v(xina.va)[length(v(xina.va)) - 1]
let seed_vb_v = v(xina.vb)[length(v(xina.vb)) - 1]
let seed_out_v = v(ina_out)[length(v(ina_out)) - 1]
let seed_a1_nb1_v = v(xina.xa1.nb1)[length(v(xina.xa1.nb1)) - 1]
let seed_a1_nbn_v = v(xina.xa1.nbn)[length(v(xina.xa1.nbn)) - 1]
let seed_a1_vpc_v = v(xina.xa1.vpc)[length(v(xina.xa1.vpc)) - 1]
let seed_a1_tail_v = v(xina.xa1.tail)[length(v(xina.xa1.tail)) - 1]
let seed_a1_nd_v = v(xina.xa1.nd)[length(v(xina.xa1.nd)) - 1]
let seed_a1_o1_v = v(xina.xa1.o1)[length(v(xina.xa1.o1)) - 1]
let seed_a2_nb1_v = v(xina.xa2.nb1)[length(v(xina.xa2.nb1)) - 1]
let seed_a2_nbn_v = v(xina.xa2.nbn)[length(v(xina.xa2.nbn)) - 1]
let seed_a2_vpc_v = v(xina.xa2.vpc)[length(v(xina.xa2.vpc)) - 1]
let seed_a2_tail_v = v(xina.xa2.tail)[length(v(xina.xa2.tail)) - 1]
let seed_a2_nd_v = v(xina.xa2.nd)[length(v(xina.xa2.nd)) - 1]
let seed_a2_o1_v = v(xina.xa2.o1)[length(v(xina.xa2.o1)) - 1]
let seed_a3_nb1_v = v(xina.xa3.nb1)[length(v(xina.xa3.nb1)) - 1]
let seed_a3_nbn_v = v(xina.xa3.nbn)[length(v(xina.xa3.nbn)) - 1]
let seed_a3_vbt_v = v(xina.xa3.vbt)[length(v(xina.xa3.vbt)) - 1]
let seed_a3_nd_v = v(xina.xa3.nd)[length(v(xina.xa3.nd)) - 1]
let seed_a3_o1_v = v(xina.xa3.o1)[length(v(xina.xa3.o1)) - 1]
let seed_a3_tail_v = v(xina.tail3)[length(v(xina.tail3)) - 1]
let seed_buffer_nb1_v = v(xdac.xbuf.nb1)[length(v(xdac.xbuf.nb1)) - 1]
let seed_buffer_nbn_v = v(xdac.xbuf.nbn)[length(v(xdac.xbuf.nbn)) - 1]
let seed_buffer_vbt_v = v(xdac.xbuf.vbt)[length(v(xdac.xbuf.vbt)) - 1]
let seed_buffer_nd_v = v(xdac.xbuf.nd)[length(v(xdac.xbuf.nd)) - 1]
let seed_buffer_o1_v = v(xdac.xbuf.o1)[length(v(xdac.xbuf.o1)) - 1]
let seed_buffer_tail_v = v(xdac.tail_buffer)[length(v(xdac.tail_buffer)) - 1]
alterparam seed_vbp = $&seed_vbp_v
alterparam seed_vbc = $&seed_vbc_v
alterparam seed_vocm = $&seed_vocm_v
alterparam seed_voff = $&seed_voff_v
alterparam seed_va = $&seed_va_v
alterparam seed_vb = $&seed_vb_v
alterparam seed_out = $&seed_out_v
alterparam seed_a1_nb1 = $&seed_a1_nb1_v
alterparam seed_a1_nbn = $&seed_a1_nbn_v
alterparam seed_a1_vpc = $&seed_a1_vpc_v
alterparam seed_a1_tail = $&seed_a1_tail_v
alterparam seed_a1_nd = $&seed_a1_nd_v
alterparam seed_a1_o1 = $&seed_a1_o1_v
alterparam seed_a2_nb1 = $&seed_a2_nb1_v
alterparam seed_a2_nbn = $&seed_a2_nbn_v
alterparam seed_a2_vpc = $&seed_a2_vpc_v
alterparam seed_a2_tail = $&seed_a2_tail_v
alterparam seed_a2_nd = $&seed_a2_nd_v
alterparam seed_a2_o1 = $&seed_a2_o1_v
alterparam seed_a3_nb1 = $&seed_a3_nb1_v
alterparam seed_a3_nbn = $&seed_a3_nbn_v
alterparam seed_a3_vbt = $&seed_a3_vbt_v
alterparam seed_a3_nd = $&seed_a3_nd_v
alterparam seed_a3_o1 = $&seed_a3_o1_v
alterparam seed_a3_tail = $&seed_a3_tail_v
alterparam seed_buffer_nb1 = $&seed_buffer_nb1_v
alterparam seed_buffer_nbn = $&seed_buffer_nbn_v
alterparam seed_buffer_vbt = $&seed_buffer_vbt_v
alterparam seed_buffer_nd = $&seed_buffer_nd_v
alterparam seed_buffer_o1 = $&seed_buffer_o1_v
alterparam seed_buffer_tail = $&seed_buffer_tail_v

* a temperature sweep solves every point afresh from the nodesets, so it runs in 10 C
* pieces, each started from the last point of the one before
set appendwrite
setplot const
let piece_start = -40
while piece_start le 125
  setplot const
  let piece_end = min(piece_start + 9, 125)
  reset
  * the output moves by less than reltol 1e-3 resolves from one point to the next
  option reltol=1e-8 vntol=1e-10 abstol=1e-15
  save v(vbp) v(vbc) v(vocm) v(voff) v(xina.va) v(xina.vb) v(ina_out) v(xina.xa1.nb1) v(xina.xa1.nbn) v(xina.xa1.vpc) v(xina.xa1.tail) v(xina.xa1.nd) v(xina.xa1.o1) v(xina.xa2.nb1) v(xina.xa2.nbn) v(xina.xa2.vpc) v(xina.xa2.tail) v(xina.xa2.nd) v(xina.xa2.o1) v(xina.xa3.nb1) v(xina.xa3.nbn) v(xina.xa3.vbt) v(xina.xa3.nd) v(xina.xa3.o1) v(xina.tail3) v(xdac.xbuf.nb1) v(xdac.xbuf.nbn) v(xdac.xbuf.vbt) v(xdac.xbuf.nd) v(xdac.xbuf.o1) v(xdac.tail_buffer)
  dc temp $&piece_start $&piece_end 1
  wrdata linearity_dc.dat v(ina_out)
  let seed_vbp_v = v(vbp)[length(v(vbp)) - 1]
  let seed_vbc_v = v(vbc)[length(v(vbc)) - 1]
  let seed_vocm_v = v(vocm)[length(v(vocm)) - 1]
  let seed_voff_v = v(voff)[length(v(voff)) - 1]
  let seed_va_v = v(xina.va)[length(v(xina.va)) - 1]
  let seed_vb_v = v(xina.vb)[length(v(xina.vb)) - 1]
  let seed_out_v = v(ina_out)[length(v(ina_out)) - 1]
  let seed_a1_nb1_v = v(xina.xa1.nb1)[length(v(xina.xa1.nb1)) - 1]
  let seed_a1_nbn_v = v(xina.xa1.nbn)[length(v(xina.xa1.nbn)) - 1]
  let seed_a1_vpc_v = v(xina.xa1.vpc)[length(v(xina.xa1.vpc)) - 1]
  let seed_a1_tail_v = v(xina.xa1.tail)[length(v(xina.xa1.tail)) - 1]
  let seed_a1_nd_v = v(xina.xa1.nd)[length(v(xina.xa1.nd)) - 1]
  let seed_a1_o1_v = v(xina.xa1.o1)[length(v(xina.xa1.o1)) - 1]
  let seed_a2_nb1_v = v(xina.xa2.nb1)[length(v(xina.xa2.nb1)) - 1]
  let seed_a2_nbn_v = v(xina.xa2.nbn)[length(v(xina.xa2.nbn)) - 1]
  let seed_a2_vpc_v = v(xina.xa2.vpc)[length(v(xina.xa2.vpc)) - 1]
  let seed_a2_tail_v = v(xina.xa2.tail)[length(v(xina.xa2.tail)) - 1]
  let seed_a2_nd_v = v(xina.xa2.nd)[length(v(xina.xa2.nd)) - 1]
  let seed_a2_o1_v = v(xina.xa2.o1)[length(v(xina.xa2.o1)) - 1]
  let seed_a3_nb1_v = v(xina.xa3.nb1)[length(v(xina.xa3.nb1)) - 1]
  let seed_a3_nbn_v = v(xina.xa3.nbn)[length(v(xina.xa3.nbn)) - 1]
  let seed_a3_vbt_v = v(xina.xa3.vbt)[length(v(xina.xa3.vbt)) - 1]
  let seed_a3_nd_v = v(xina.xa3.nd)[length(v(xina.xa3.nd)) - 1]
  let seed_a3_o1_v = v(xina.xa3.o1)[length(v(xina.xa3.o1)) - 1]
  let seed_a3_tail_v = v(xina.tail3)[length(v(xina.tail3)) - 1]
  let seed_buffer_nb1_v = v(xdac.xbuf.nb1)[length(v(xdac.xbuf.nb1)) - 1]
  let seed_buffer_nbn_v = v(xdac.xbuf.nbn)[length(v(xdac.xbuf.nbn)) - 1]
  let seed_buffer_vbt_v = v(xdac.xbuf.vbt)[length(v(xdac.xbuf.vbt)) - 1]
  let seed_buffer_nd_v = v(xdac.xbuf.nd)[length(v(xdac.xbuf.nd)) - 1]
  let seed_buffer_o1_v = v(xdac.xbuf.o1)[length(v(xdac.xbuf.o1)) - 1]
  let seed_buffer_tail_v = v(xdac.tail_buffer)[length(v(xdac.tail_buffer)) - 1]
  alterparam seed_vbp = $&seed_vbp_v
  alterparam seed_vbc = $&seed_vbc_v
  alterparam seed_vocm = $&seed_vocm_v
  alterparam seed_voff = $&seed_voff_v
  alterparam seed_va = $&seed_va_v
  alterparam seed_vb = $&seed_vb_v
  alterparam seed_out = $&seed_out_v
  alterparam seed_a1_nb1 = $&seed_a1_nb1_v
  alterparam seed_a1_nbn = $&seed_a1_nbn_v
  alterparam seed_a1_vpc = $&seed_a1_vpc_v
  alterparam seed_a1_tail = $&seed_a1_tail_v
  alterparam seed_a1_nd = $&seed_a1_nd_v
  alterparam seed_a1_o1 = $&seed_a1_o1_v
  alterparam seed_a2_nb1 = $&seed_a2_nb1_v
  alterparam seed_a2_nbn = $&seed_a2_nbn_v
  alterparam seed_a2_vpc = $&seed_a2_vpc_v
  alterparam seed_a2_tail = $&seed_a2_tail_v
  alterparam seed_a2_nd = $&seed_a2_nd_v
  alterparam seed_a2_o1 = $&seed_a2_o1_v
  alterparam seed_a3_nb1 = $&seed_a3_nb1_v
  alterparam seed_a3_nbn = $&seed_a3_nbn_v
  alterparam seed_a3_vbt = $&seed_a3_vbt_v
  alterparam seed_a3_nd = $&seed_a3_nd_v
  alterparam seed_a3_o1 = $&seed_a3_o1_v
  alterparam seed_a3_tail = $&seed_a3_tail_v
  alterparam seed_buffer_nb1 = $&seed_buffer_nb1_v
  alterparam seed_buffer_nbn = $&seed_buffer_nbn_v
  alterparam seed_buffer_vbt = $&seed_buffer_vbt_v
  alterparam seed_buffer_nd = $&seed_buffer_nd_v
  alterparam seed_buffer_o1 = $&seed_buffer_o1_v
  alterparam seed_buffer_tail = $&seed_buffer_tail_v
  setplot const
  let piece_start = piece_end + 1
end
.endc
.end
