Monitor output stage conducting with PEN low
============================================

In the first cut of the monitor, PEN low stopped the follower's bias and an NMOS held PMON
at VSS. A scratch operating point at tt, 27 C, 1.8 V (schematic, sensor core, monitor and
the ADC load) read 108 uA from VDD with PEN low, 102 uA more than the core, and PMON at
0.089 V instead of VSS. With no bias the follower's first stage leaves the gate of its output
device xm6 floating. It settled at 0.88 V, so xm6 drove that current into the pull-down.

The gate is inside opamp_n and cannot be held from outside. The follower now runs from its
own supply node behind a pfet_01v8 switch (w 20), and PEN low opens it. With this and the
fix of the next fault (Monitor local bias pulled above the follower's supply) the same
operating point read the core's 6.05 uA alone, and PMON at 0.5 uV.
