Channel reading carried the late-phase kick
===========================================

The review of the first channel (Review of the first channel, R4) found that OUT takes a
kick at each rising edge of a late phase, +9.4 mV at tt and -17 mV at ss, -40 C, 1.62 V, and
is back within 0.1 mV after 1.1 to 1.4 us of a 1.89 us phase. The channel bench averaged OUT
over whole periods, which carried +0.78 mV (tt) to -1.75 mV (ss_cold) of kick into the
reading, 0.12 to 0.26 C depending on temperature. The linearity filter deck averaged over
whole periods in the same way, so its settled gain carried the kick too.

The late phases connect a capacitor to OUT that was last held at VAG (xc_feedback on P1D,
xc_damp on P2D), and op-amp B must recharge it. The kick is proportional to OUT - VAG, so it
is a gain error in any average that includes it. The ADC samples OUT once a period and never
sees the kick.

The channel, ripple and linearity filter decks and the filter block deck now read OUT at
the sampling instant of the ADC, 100 ns before the clock edge that ends phase 2.
