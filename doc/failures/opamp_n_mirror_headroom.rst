opamp_n loses first-stage gain at fast and hot
==============================================

The stability bench (schematic, corner ff_hot, and ff at 125 C with 1.62 V) showed an in-place loop gain of 38 dB at 1 Hz for A2 and 53 dB for A1, against 68 dB and 75 dB at tt. Phase margins were not affected (96 and 93 degrees).

The operating point of A2 in the same deck shows the cause. The second-stage device xm6 (w/l 100) needs only 0.27 V of source-gate voltage there, so the mirror output device xm4 is left with 0.27 V across it against a vdsat of 0.24 V. Its output conductance (1 uS, against 0.02 uS for the input device) holds the first-stage gain near 32 dB. The diode side xm3 sits at 0.47 V, so the mismatch in drain voltage also gives a systematic offset. At tt xm4 has 0.54 V across it and is saturated.

A fix is to size xm6 so that its source-gate voltage at 24 uA matches that of xm3 at 2 uA (w/l about 24 instead of 100), or to give the mirror a lower vdsat. The fix is not made here and the ina rows at ff_hot should be checked after it.
