opamp_n input range at ss, -40 C after the load change
======================================================

When the load mirror of opamp_n was moved to w/l 1 for a lower offset, xm6 was cut from w/l 30 to w/l 12 to lift its source-gate voltage at ff, 125 C, where xm4c needs it. opamp_n_range at ss, -40 C, 1.62 V then gave an input range of 0.275 to 0.75 V, short of the 0.82 V that E1 reaches there. The 10 Hz gain fell steadily from 88 dB at 0.55 V to 80.7 dB at 0.75 V.

The drain of the input device xm2 is the first-stage output o1, which sits one xm6 source-gate voltage below VDD. At ss, -40 C that voltage grows to about 0.9 V with the smaller xm6, so xm2 runs out of drain-source voltage as the input rises. The load mirror itself was not the cause: with xm6 at w/l 30 the same deck gave 0.90 V again.

xm6 is now w/l 20 (w 80, l 4, nf 8), and the load mirror is w/l 1.7 (w 34, l 20), so that the sum of the margins of xm3 and xm3c at ff, 125 C can be shared out by xmpb (w 4, l 5.7). The deck gives an input range of 0.275 to 0.825 V at ss, -40 C, 1.62 V and 0.10 to 0.825 V at ff, 125 C, 1.62 V.

With these sizes the gain at a 0.30 V output at ff, 125 C, 1.62 V was 78.5 dB, because the second stage had lost gain with xm6. The sink xm7 is now l 8 (w 480, nf 30) for a higher output resistance, which gives 80.8 dB at 0.30 V.
