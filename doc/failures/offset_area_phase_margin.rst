Phase margin lost to larger mirrors and pairs
=============================================

Larger devices lower the offset, but each one tried at first put a pole of its own close to
a loop's crossover. The stability bench (schematic) showed it in three steps.

With the opamp_p mirror at w 20, l 10 (200 um2 per device) the run at tt gave 58.5 and 59.8
degrees for the filter's B op-amp in its two phases, 65.0 and 66.4 for A, and 65.7 for the
VOFF follower, against 69.1, 70.7, 76.7, 78.1 and 78.6 degrees with the first mirror. The
mirror's gate capacitance at a lower gm moves its pole-zero pair from above 10 MHz to
about 4 MHz, next to the 3 to 5 MHz crossover of the filter loops. Doubling the input pair
of opamp_p as well (w 80 per device) left the B op-amp at 46.4 degrees at ff_hot.

With the mirror at w 16, l 8 and the first pair, tt gave 62.0 and 63.5 degrees for B. At
ff_hot the run failed on the simulator's "Dynamic gmin stepping failed" line, so no figure
from it counts. Read from the run's own data files, B had 52.8 degrees there, against 60.0
with the first mirror.

Doubling the native input pair of opamp_n (w 400 per device) took A1 and A2 from 72.3 and
74.9 degrees to 44.0 and 45.3 at tt. The pair's gate capacitance on INN, behind the 28 kohm
of Rf and Rg in parallel, adds a pole inside the first-stage loop.

A larger nulling resistor (20 kohm instead of 14.7 kohm) was tried to gain phase at the
filter's crossover. It took the A op-amp of the filter to 34.6 degrees in phase 2 at tt, so
it was dropped.

Once opamp_p took its pair and mirror sizes as instance parameters, larger sizes were tried
on the VOFF follower alone. The follower is a unity-gain loop and crosses over at 2.4 to
3.9 MHz, as fast as the filter loops. A pair of w 80 per device took it from 75.1 to 66.4
degrees at tt and from 62.2 to 55.6 at ff_hot. A mirror of w 20, l 7.5 gave 70.6 and 57.8,
a mirror of w 32, l 12 gave 59.3 at tt, and both together 55.8 at tt (stability bench,
extracted core, other blocks schematic). The follower's input-referred share fell from
0.18 mV by 0.02 to 0.09 mV (offset breakdown at tt, 100 samples, schematic).

The filter op-amps and the VOFF follower keep the pair of w 40, l 8 and the mirror of w 16,
l 6. Only A3, whose loop crosses over near 0.3 MHz, takes a larger pair and mirror. The
offset that this leaves is in the offset page, with the sizes tried and their margins.
