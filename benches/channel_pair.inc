* start of two analog channels, xquiet and xtest, whose outputs are OUT_QUIET and OUT_TEST.
* The deck's power-up of the quiet channel and its virtual-ground run set the parameters
* below through alterparam.

* predicted filter state at a dc input, phase 2 at the start. Charge balance of each
* integrator gives out = in + 2 (summing_a - vag) and integrator_a = out - 2 (summing_b - vag);
* the input and the virtual grounds come from a short run before the measured one. The
* sampling plate is left to the amplifier, which holds it at the input through the on switch.
.param input=0.6 vag=0.6 summing_a=0.6 summing_b=0.6
.param state_out={input + 2*(summing_a - vag)} state_integrator={state_out - 2*(summing_b - vag)}
.ic v(OUT_QUIET)={state_out} v(xquiet.xfilter.integrator_a)={state_integrator}
.ic v(xquiet.xfilter.bottom_damp)={state_out}
.ic v(xquiet.xfilter.summing_a)={summing_a} v(xquiet.xfilter.summing_b)={summing_b}
.ic v(xquiet.xfilter.top_a)={vag} v(xquiet.xfilter.top_b)={vag}
.ic v(xquiet.xfilter.bottom_feedback)={vag} v(xquiet.xfilter.bottom_couple)={vag}
.ic v(OUT_TEST)={state_out} v(xtest.xfilter.integrator_a)={state_integrator}
.ic v(xtest.xfilter.bottom_damp)={state_out}
.ic v(xtest.xfilter.summing_a)={summing_a} v(xtest.xfilter.summing_b)={summing_b}
.ic v(xtest.xfilter.top_a)={vag} v(xtest.xfilter.top_b)={vag}
.ic v(xtest.xfilter.bottom_feedback)={vag} v(xtest.xfilter.bottom_couple)={vag}

* start of the operating points. The amplifier, bias and dac levels come from a power-up
* of the quiet channel, and the clock generator, code buffers and filter op-amps take their
* levels in phase 2.
.param seed_vbp=0 seed_vbc=0 seed_vocm=0 seed_voff=0 seed_va=0 seed_vb=0 seed_amplifier=0 seed_a1_nd=0 seed_a1_o1=0 seed_a2_nd=0 seed_a2_o1=0 seed_a3_nd=0 seed_a3_o1=0 seed_buffer_nd=0 seed_buffer_o1=0
.nodeset v(xquiet.vbp)={seed_vbp} v(xquiet.vbc)={seed_vbc} v(xquiet.vocm)={seed_vocm} v(xquiet.voff)={seed_voff}
.nodeset v(xquiet.xina.va)={seed_va} v(xquiet.xina.vb)={seed_vb} v(xquiet.ina_out)={seed_amplifier} v(xquiet.xina.xa1.nd)={seed_a1_nd}
.nodeset v(xquiet.xina.xa1.o1)={seed_a1_o1} v(xquiet.xina.xa2.nd)={seed_a2_nd} v(xquiet.xina.xa2.o1)={seed_a2_o1} v(xquiet.xina.xa3.nd)={seed_a3_nd}
.nodeset v(xquiet.xina.xa3.o1)={seed_a3_o1} v(xquiet.xdac.xbuf.nd)={seed_buffer_nd} v(xquiet.xdac.xbuf.o1)={seed_buffer_o1} v(xquiet.xclk.clk_b)={vdd}
.nodeset v(xquiet.xclk.set2)={vdd} v(xquiet.xclk.g1a)={vdd} v(xquiet.xclk.g1c)={vdd} v(xquiet.P1B)={vdd}
.nodeset v(xquiet.xclk.d1a)={vdd} v(xquiet.xclk.d1c)={vdd} v(xquiet.P1DB)={vdd} v(xquiet.xclk.g2b)={vdd}
.nodeset v(xquiet.xclk.e2)={vdd} v(xquiet.P2)={vdd} v(xquiet.xclk.d2b)={vdd} v(xquiet.xclk.f2)={vdd}
.nodeset v(xquiet.P2D)={vdd} v(xquiet.xclk.clk_t)=0 v(xquiet.xclk.set1)=0 v(xquiet.xclk.g1b)=0
.nodeset v(xquiet.xclk.e1)=0 v(xquiet.P1)=0 v(xquiet.xclk.d1b)=0 v(xquiet.xclk.f1)=0
.nodeset v(xquiet.P1D)=0 v(xquiet.xclk.g2a)=0 v(xquiet.xclk.g2c)=0 v(xquiet.P2B)=0
.nodeset v(xquiet.xclk.d2a)=0 v(xquiet.xclk.d2c)=0 v(xquiet.P2DB)=0 v(xquiet.xdac.c0)=0
.nodeset v(xquiet.xdac.c0b)={vdd} v(xquiet.xdac.c1)=0 v(xquiet.xdac.c1b)={vdd} v(xquiet.xdac.c2)=0
.nodeset v(xquiet.xdac.c2b)={vdd} v(xquiet.xdac.c3)={vdd} v(xquiet.xdac.c3b)=0 v(xquiet.xfilter.xamp_a.nd)=0.55
.nodeset v(xquiet.xfilter.xamp_a.o1)=0.5 v(xquiet.xfilter.xamp_b.nd)=0.55 v(xquiet.xfilter.xamp_b.o1)=0.5
.nodeset v(xtest.vbp)={seed_vbp} v(xtest.vbc)={seed_vbc} v(xtest.vocm)={seed_vocm} v(xtest.voff)={seed_voff}
.nodeset v(xtest.xina.va)={seed_va} v(xtest.xina.vb)={seed_vb} v(xtest.ina_out)={seed_amplifier} v(xtest.xina.xa1.nd)={seed_a1_nd}
.nodeset v(xtest.xina.xa1.o1)={seed_a1_o1} v(xtest.xina.xa2.nd)={seed_a2_nd} v(xtest.xina.xa2.o1)={seed_a2_o1} v(xtest.xina.xa3.nd)={seed_a3_nd}
.nodeset v(xtest.xina.xa3.o1)={seed_a3_o1} v(xtest.xdac.xbuf.nd)={seed_buffer_nd} v(xtest.xdac.xbuf.o1)={seed_buffer_o1} v(xtest.xclk.clk_b)={vdd}
.nodeset v(xtest.xclk.set2)={vdd} v(xtest.xclk.g1a)={vdd} v(xtest.xclk.g1c)={vdd} v(xtest.P1B)={vdd}
.nodeset v(xtest.xclk.d1a)={vdd} v(xtest.xclk.d1c)={vdd} v(xtest.P1DB)={vdd} v(xtest.xclk.g2b)={vdd}
.nodeset v(xtest.xclk.e2)={vdd} v(xtest.P2)={vdd} v(xtest.xclk.d2b)={vdd} v(xtest.xclk.f2)={vdd}
.nodeset v(xtest.P2D)={vdd} v(xtest.xclk.clk_t)=0 v(xtest.xclk.set1)=0 v(xtest.xclk.g1b)=0
.nodeset v(xtest.xclk.e1)=0 v(xtest.P1)=0 v(xtest.xclk.d1b)=0 v(xtest.xclk.f1)=0
.nodeset v(xtest.P1D)=0 v(xtest.xclk.g2a)=0 v(xtest.xclk.g2c)=0 v(xtest.P2B)=0
.nodeset v(xtest.xclk.d2a)=0 v(xtest.xclk.d2c)=0 v(xtest.P2DB)=0 v(xtest.xdac.c0)=0
.nodeset v(xtest.xdac.c0b)={vdd} v(xtest.xdac.c1)=0 v(xtest.xdac.c1b)={vdd} v(xtest.xdac.c2)=0
.nodeset v(xtest.xdac.c2b)={vdd} v(xtest.xdac.c3)={vdd} v(xtest.xdac.c3b)=0 v(xtest.xfilter.xamp_a.nd)=0.55
.nodeset v(xtest.xfilter.xamp_a.o1)=0.5 v(xtest.xfilter.xamp_b.nd)=0.55 v(xtest.xfilter.xamp_b.o1)=0.5

