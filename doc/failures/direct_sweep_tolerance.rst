Direct sweeps stop at reltol
============================

Once the amplifier's operating point converged directly, its DC sweep (ina bench, tt,
extracted sensor core, other blocks schematic) gave a nonlinearity of 0.076 % of the span
instead of 0.00025 %. Each point of a direct sweep ends as soon as Newton's last step is
within reltol, and at the default 1e-3 that left the output up to 0.85 mV off, in a figure
whose residual is about 4 uV. Before, every point went through gmin stepping, whose last
iteration starts from an almost exact solution and so ends far inside the tolerance.

At reltol 1e-4 the figure was 0.0071 %, at 1e-5 0.0010 % and at 1e-6 0.00025 %. At reltol
1e-8, vntol 1e-10 V and abstol 1e-15 A every point agreed with the earlier sweep to 7 nV
and the figure was 0.000246 %.

The core bench had the same fault before any change, because its sweep converged directly
at almost every point. Its figure depended on where each point started: with the nodeset of
the bias pair it moved from 0.159 to 0.089 C at tt. At the three tight tolerances it is the
same with and without the nodeset, 0.118 C at tt, 0.119 C at ss_cold, 0.116 C at ff_hot and
0.119 C at ff, 125 C, 1.62 V with high passives (extracted core).

The core, ina, linearity DC and noise decks set these three tolerances for their sweeps and
end-point operating points. A sweep at these settings costs about a second.
