opamp_p gain near the top rail at ss, 125 C
===========================================

The first cut of opamp_p kept 80 dB of open-loop gain only up to 1.35 V in opamp_p_range at ss, 125 C, 1.62 V, and gave 73.2 dB at 1.45 V. The required range reaches VDD - 0.15 V, which is 1.47 V there.

At 1.47 V the load devices xm7 have 0.15 V across them. At 125 C a device in weak inversion needs about four thermal voltages (0.14 V) to saturate, so the load's conductance rises steeply near the rail, and with l 4 its channel-length modulation added to it. The first stage had too little gain in reserve, because the input pair (l 6) limited its output resistance and the mirror devices under the cascodes sat close to their vdsat.

The following changes were made, each checked in the same run: xm7 at l 8 and w/l 40 against a bias diode of w/l 20, the input pair at w 40 and l 8, four second-stage devices instead of two, and the NMOS bias diode at w/l 0.5 so that xm3 and xm4 keep about 0.22 V under their cascodes. The deck now measures the gain at exactly VDD - 0.15 V as well as on its 50 mV grid, and gives 81.1 dB there. A load at w/l 480 and l 4 was tried on the way and dropped, because it raised the supply current to 41 uA at ff, 125 C, 1.98 V.
