Co-simulated logic cut the channel's time step
==============================================

The first channel run with the control logic in place (d_cosim on Icarus, with adc_bridge
and dac_bridge at its pins) had used more than 17 CPU minutes of the ramp run at tt, 27 C
when it was stopped, against 8.9 for the whole run without the logic. A 40 us scratch run of
the same deck took 29,677 accepted time points, against 982 without the logic, and after the
clock started the median step was 9 ps.

The logic itself was not the cause. The same run with the d_cosim instance replaced by
d_buffer gates, with only the input bridges, or with only the output bridges, all stepped at
9 ps, and the deck without any XSPICE device stepped at 19 ps once its trtol of 1e4 was
removed. With an XSPICE instance in the netlist ngspice takes the option xtrtol (default 1)
in place of trtol.

The decks that carry the logic now set xtrtol to their trtol: 1e4 in the channel decks and
7, the default trtol, in the supply-ramp block deck. The 40 us scratch run then took 998
accepted time points.
