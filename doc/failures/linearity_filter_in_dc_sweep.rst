Linearity sweep stalled with the filter in the deck
====================================================

The first linearity deck held the sensor core, the amplifier and two clocked filter copies
in one netlist, with the DC temperature sweep followed by the filter transients. At tt every
point of the sweep fell back to source stepping, some steps failed, and the sweep was on
course for about 5 minutes, against 1.5 minutes for the whole bench. Powering the filter
section down during the sweep did not help.

With the switches held in either phase, each filter integrator has only capacitors at its
summing node, so the filter has no DC operating point and every sweep point starts its
iteration from a state that the previous point does not help.

The bench is now a command bench (benches/linearity.py) that runs two decks side by side on
one thread each: benches/linearity_dc.sp sweeps the core and the amplifier alone, and
benches/linearity_filter.sp takes the filter's settled transfer in transients that start
from the predicted state. The post script combines the two as before.

The first version of the filter deck ran at the default reltol of 1e-3. At tt its settled
gains at -40, 27 and 125 C scattered by 0.1 to 0.6 %, depending on the step limit, and the
quadratic through them cancelled or doubled the amplifier's own bow (0.19 C in the sweep
alone), so the row read 0.04 C with a 100 ns step limit and 0.37 C without. Scratch runs of
the same deck at 27 C gave gains of 1.0004 at reltol 1e-4, 1.0012 at 3e-4, 1.0000 at 1e-3
with a 20 ns limit and 1.0097 with trtol 1. The filter deck now runs at reltol 3e-4, which
costs about 2 CPU minutes for 0.4 ms of two filter copies.
