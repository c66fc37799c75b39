Channel start from the predicted state did not settle
=====================================================

The first settled start of the channel deck took the ripple deck's start as it was: a
power-up for the bias, DAC and amplifier levels, the filter's state predicted by charge
balance from the amplifier output, and one short run for the virtual grounds. In a scratch
run at tt, 125 C (extracted sensor core, other blocks schematic) OUT then swung to +0.55 mV near period 40 and was still 9 to 35 uV off its final level
after 150 periods, so a short measured run would have read a level that the 3 ms ramp run
does not.

The prediction leaves out the switches' charge and the op-amps' finite gain, and the rest
decays with the biquad's own poles (about 0.23 ms). The ripple deck does not see it,
because it takes the difference of two channels that start from the same state.

benches/channel_settled.sp now runs twice for ten periods before the measured run. Each run
reads OUT and integrator_a at every ADC instant, and each integrator's charge balance summed
over the periods gives the state at which neither moves. The next run starts from that
state. From it, every sample of a 300-period scratch run (the same netlist) lay within 7.6 uV (-40 C) and 4 uV
(125 C) of the level after 300 periods, and the bench reads within 6 uV of the ramp runs.
