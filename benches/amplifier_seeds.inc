* start of the amplifier's operating points: each node's level from a power-up run, taken by
* the deck's seed loop, and the code buffers at the logic levels of the deck's code, since
* newton from the default start cycles in the op-amps' first stages and can cycle in the buffers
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
.param bit3={floor(code/8)} bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}
.nodeset v(xdac.c0)={vdd*bit0} v(xdac.c0b)={vdd*(1 - bit0)} v(xdac.c1)={vdd*bit1} v(xdac.c1b)={vdd*(1 - bit1)}
.nodeset v(xdac.c2)={vdd*bit2} v(xdac.c2b)={vdd*(1 - bit2)} v(xdac.c3)={vdd*bit3} v(xdac.c3b)={vdd*(1 - bit3)}

.control
set seed_nodes = ( vbp vbc vocm voff xina.va xina.vb ina_out xina.xa1.nb1 xina.xa1.nbn xina.xa1.vpc xina.xa1.tail xina.xa1.nd xina.xa1.o1 xina.xa2.nb1 xina.xa2.nbn xina.xa2.vpc xina.xa2.tail xina.xa2.nd xina.xa2.o1 xina.xa3.nb1 xina.xa3.nbn xina.xa3.vbt xina.xa3.nd xina.xa3.o1 xina.tail3 xdac.xbuf.nb1 xdac.xbuf.nbn xdac.xbuf.vbt xdac.xbuf.nd xdac.xbuf.o1 xdac.tail_buffer )
set seed_names = ( vbp vbc vocm voff va vb out a1_nb1 a1_nbn a1_vpc a1_tail a1_nd a1_o1 a2_nb1 a2_nbn a2_vpc a2_tail a2_nd a2_o1 a3_nb1 a3_nbn a3_vbt a3_nd a3_o1 a3_tail buffer_nb1 buffer_nbn buffer_vbt buffer_nd buffer_o1 buffer_tail )
.endc
