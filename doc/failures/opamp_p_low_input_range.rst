opamp_p input range at ff, 125 C with a long load mirror
========================================================

A long load mirror (xm3 and xm4 at w 10, l 14) brought the offset of A3 down from 1.38 mV to about 0.6 mV in the offset breakdown at tt. opamp_p_range at ff, 125 C, 1.62 V then gave an input range that began at 0.375 V, and the 10 Hz gain at a 0.30 V input was 72.6 dB. The VOFF follower works at 0.30 V.

The mirror's gate-source voltage at 4 uA and ff, 125 C rose from 0.43 V (w 16, l 4) to 0.59 V, and the pair's drains rose with it, so the pair left saturation at low inputs. A regular-threshold second stage (nfet_01v8), tried for more headroom under xm4c, made it worse, because it lifted the other drain (o1) as well, and the range still began at 0.325 V with a mirror of w 20, l 10.

The second stage is back on nfet_01v8_lvt and the mirror is w 16, l 6 (w/l 2.7, gate-source voltage about 0.46 V at ff, 125 C). The NMOS bias diode is w 2.15, l 4 so that xm3, xm4 and xm4c keep 50 mV above vdsat at every corner.
