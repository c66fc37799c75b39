Monitor switching disturbs the channel
======================================

The first monitor switched each bias copy on the drain side of its cascode, so that no gate
on VBP or VBC moved. The coupling bench (two channels from the settled state, one with PEN
and PSEL edges, OUT compared at the ADC's instant, schematic with the extracted core) read
0.34 C at tt, 0.16 C at ss_cold and 0.61 C at ff_hot, against 0.05 C. The PSEL edges moved
OUT by under 0.02 C. After each PEN edge OUT was off for 2 to 4 samples (4.0 mV at ff_hot)
and then recovered. In a scratch run of the core and the monitor with one op-amp as a further
load, VBP took -43 mV and VBC -344 mV when PEN rose at tt, and +33 mV and +88 mV when it
fell. A copy whose current stops goes to no drain-source voltage and gains inversion
charge, and a cascode whose source rises to VDD inverts fully, both at the expense of VBP
and VBC.

Each step below was run on the coupling bench at ff_hot (the worst corner), the kick and
the net charge on VBP at ff, 125 C, 1.98 V in the scratch run:

================================================================  ========  ==========  =====
change                                                            peak mV   net mV us   OUT C
================================================================  ========  ==========  =====
switches on the drain side of the cascodes (first monitor)                              0.61
switches between copy and cascode, copies of 80, 60 and 20 um2,   -7.7                  0.047
smaller cascodes, 0.1 us switch edges
the same with 2 us edges, the cascodes at the core's density      -4.1      -5.8        0.046
and the sense nodes held when off
PMOS and bias copies four times smaller                           -2.5      -3.1        0.025
charge return on VBP                                              -2.5      +0.3        0.006
================================================================  ========  ==========  =====

The last monitor reads 0.0025 C at tt, 0.0065 C at ss_cold and 0.0063 C at ff_hot on the
coupling bench, with its edges 20 periods apart.
