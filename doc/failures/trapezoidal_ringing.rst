Clocked transients rang under trapezoidal integration
=====================================================

The review of the first channel (Review of the first channel, R3) ran the channel bench
(schematic) with the default trapezoidal method and with gear. Under trap a settled summing
node of the filter alternated by 1.8 mV from one time point to the next, against 4 to 9 uV
with gear or a 1 ns step. The settled OUT moved by 0.43 mV at tt and by 2.4 mV (0.37 C) at
ss, -40 C, 1.62 V between the two methods.

Every switch edge puts a step into the current of the capacitors that it connects. The
trapezoidal rule does not damp such a step, so the capacitor current keeps alternating in
sign from point to point, and the error it leaves in each phase's charge is carried into the
next one.

Every clocked deck (channel, ripple, power, the linearity filter deck and the clock and
filter block decks) now integrates with method=gear. The checks at half the step and at a
tenth of the reltol made so far are recorded under Tolerances in Clocked testbenches.
