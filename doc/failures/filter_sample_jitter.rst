Filter samples jittered at the hot end
======================================

With one filter instance driven at each input level in turn, the linearity bench failed at
tt on mismatch sample 6 of ``make mismatch`` and at ss_cold in a scratch run of the bench
(extracted sensor core, other blocks schematic) with "filter samples at 125 C, high input,
leave the biquad's decay by 22.7 uV rms" (27.8 uV rms at ss_cold). The residual limit of the
settled-level fit is 20 uV rms. At 125 C and a 1.2 V input the samples jumped by 20 to
70 uV from one period to the next about a smooth decay.

The late-phase kick at OUT is largest at 125 C and a high output, and it settles late in
the phase, shortly before the ADC's sample instant. Under trtol 700 the truncation error left that
settling to a few time points, and each period's sample came from a differently
interpolated tail. At the 0.5 V input the samples were also rough, because the sample
instant fell between time points.

The filter deck now places a time point at every sample instant (a pulse source whose
edges are breakpoints) and runs each transient with a 50 ns step limit. A 20-period scratch
run of the filter deck on the failing sample at 125 C and 1.2 V then decayed smoothly, and its CPU time was unchanged
(39 s against 40 s for the ground run and one level), because the edges already set most
of the time points. Lowering trtol to 70 instead left some jitter at twice the CPU time.
The bench then passed at tt, ss_cold, ff_hot and on the failing sample.
