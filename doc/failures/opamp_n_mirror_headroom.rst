opamp_n loses first-stage gain at fast and hot
==============================================

The stability bench (schematic, corner ff_hot, and ff at 125 C with 1.62 V) showed an in-place loop gain of 38 dB at 1 Hz for A2 and 53 dB for A1, against 68 dB and 75 dB at tt. Phase margins were not affected (96 and 93 degrees).

The operating point of A2 in the same deck shows the cause. The second-stage device xm6 (w/l 100) needs only 0.27 V of source-gate voltage there, so the mirror output device xm4 is left with 0.27 V across it against a vdsat of 0.24 V. Its output conductance (1 uS, against 0.02 uS for the input device) holds the first-stage gain near 32 dB. The diode side xm3 sits at 0.47 V, so the mismatch in drain voltage also gives a systematic offset. At tt xm4 has 0.54 V across it and is saturated.

The block deck opamp_n_range at ff, 125 C, 1.62 V showed the same fault as an open-loop gain of 52.6 dB at 0.25 V output. Three changes were made. The mirror load is cascoded (xm3 and xm4 at w/l 8 and l 8, with cascodes xm3c and xm4c biased by xmpb). xm6 is w/l 30 at 30 uA, so its source-gate voltage at ff, 125 C is 0.48 V against the 0.37 V that xm4 and xm4c need. With those two the gain was still 79.3 dB at 0.25 V output and under 80 dB at an input of 0.85 V, because the input devices' own output resistance then set the first-stage gain. Each input device is therefore a stack of two w 200, l 4 devices, since l 4 is the longest native bin at w 10. The same deck now gives at least 81.9 dB over 0.25 to 0.95 V and an input range of 0.10 to 1.00 V there.

A series-injection loop gain of A1 in the first stage of the instrumentation amplifier, run by hand outside the project, gave 75 dB at 1 Hz and 96 degrees at ff, 125 C, 1.62 V. The stability and ina benches have not been rerun with the new cell.
