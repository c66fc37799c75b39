* the clock generator xclock at its levels in phase 2, which start the operating point, since
* newton from the default start cycles in its latch and inverter chains
.nodeset v(xclock.clk_b)={vdd} v(xclock.set2)={vdd} v(xclock.g1a)={vdd} v(xclock.g1c)={vdd} v(P1B)={vdd}
.nodeset v(xclock.d1a)={vdd} v(xclock.d1c)={vdd} v(P1DB)={vdd} v(xclock.g2b)={vdd} v(xclock.e2)={vdd}
.nodeset v(P2)={vdd} v(xclock.d2b)={vdd} v(xclock.f2)={vdd} v(P2D)={vdd} v(xclock.clk_t)=0
.nodeset v(xclock.set1)=0 v(xclock.g1b)=0 v(xclock.e1)=0 v(P1)=0 v(xclock.d1b)=0
.nodeset v(xclock.f1)=0 v(P1D)=0 v(xclock.g2a)=0 v(xclock.g2c)=0 v(P2B)=0
.nodeset v(xclock.d2a)=0 v(xclock.d2c)=0 v(P2DB)=0
