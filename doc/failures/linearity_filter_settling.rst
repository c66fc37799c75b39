Linearity filter transfer read before it had settled
====================================================

The channel and linearity benches disagreed by about 0.33 C at each end at tt and by 0.34 C
at ff_hot (Review of the first channel, R3, and Review of the remaining work, P3). Scratch
runs of the linearity filter deck at tt, 27 C (schematic, gear, 400 us of the two filter
copies) showed the high input's OUT still rising at the end: at reltol 1e-3 by 8 uV a period
from 1.2005 V at 0.1 ms to 1.2020 V at 0.39 ms, and at reltol 1e-4 by 5.5 uV a period from
1.2001 V to 1.2007 V.

Two causes add up. The integrators keep a charge error in every phase, and the state they
settle to depends on it: the fitted settled gain at 27 C was 1.0032 at reltol 1e-3, 1.0015
at 1e-4 and 1.0004 at 1e-5. The predicted start state leaves out the op-amps'
finite gain, and the difference decays with the biquad's own poles (about 0.23 ms), so four
periods read at 0.1 ms were still 0.6 mV short of the settled level at 1.2 V.

The filter deck now runs at reltol 1e-4, where the gain has not yet converged, and prints
OUT at the ADC's sampling instant in
every period after the first two. The bench fits the settled level to those samples, with
the decay and frequency of the poles that the capacitor ratios set, and fails a fit that
leaves more than 20 uV rms. Fitted to the samples of 0.09 to 0.1 ms alone, the reltol 1e-4
run gave 1.20072 V, against 1.20075 V from the same fit over both windows.
