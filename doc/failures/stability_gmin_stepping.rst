Operating points reached only through gmin or source stepping
=============================================================

The stability bench at the crossing ff, 125 C, 1.62 V with high passives printed 'Dynamic
gmin stepping failed' for every analysis of phase 1 (Review of the first channel, R6). True
gmin stepping then converged, but the log check failed the run. The deck was first given
gminsteps=0, so that a failed direct iteration went on to source stepping. That hid the line
without curing the cause. The logs of nearly every other bench showed the same: in the runs
at tt every point of the amplifier sweep (152 of 152) and of the linearity DC sweep (166 of
166), all seven noise operating points, all 26 stability operating points and every start
of the filter, ripple, channel and power transients left the direct Newton iteration for a
homotopy.

Causes
------

The direct iteration was isolated by switching off gmin stepping, source stepping and the
transient fallback (``optran 1 0 0 0 0 0``), so that a failure lists the nodes that did not
converge. Four separate faults of the start were found. None is a fault of the circuit: each
circuit converges at once from a start close to its solution.

* opamp_p with its inputs at 0.45 V or less (the VOFF follower at 0.30 V, A3 at 0.46 V).
  Newton enters a cycle of about nine iterations. Whenever the output nfets cut off, the
  output runs to 31 V and the tail to 17 V, and the limiting brings them back only to start
  the cycle again. A lone follower with ideal bias shows it at tt, ss_cold, ff_hot and the
  crossing, and converges in 10 iterations at 0.6 V, the level of the filter op-amps. In
  opamp_n (A1, A2) the same cycle runs through the first stage and the outputs VA and VB.
* The core's bias pair. At some temperatures (-15 C at tt) VBP swings between 0.46 and
  2.9 V from one iteration to the next.
* The clock generator and the code buffers. The NOR latch and its inverter chains have a
  single solution once CLK is defined, but the iterates reach 1e23 V. The code buffers of
  the DAC cycle in the same way at ff, -40 C.
* Zero supply. At the start of the channel and power transients every filter switch is off
  and the switched plates float. The direct iteration converges, but needs 200 to 300
  iterations against the limit of 100.

Raising itl1 to 3000 did not end the op-amp cycle. Nodesets of design levels cured it only
for opamp_p, with the output at its design level and the first stage (nd, o1) at 0.55 and
0.5 V. One node alone converged only within about 0.1 V of its solution (the follower's tail
between 1.05 and 1.15 V at tt, at none of 0.7 to 1.4 V at ff_hot). A1 and A2 needed VA and VB
to within some tens of mV, and these move by 0.33 V across the corners and temperatures, so
no fixed level serves them.

Fix
---

Each bench now starts its operating points so that the direct iteration converges.

=====================================  ===========================================================
bench                                  start
=====================================  ===========================================================
ina, noise, linearity DC, stability    a power-up run seeds the nodesets
linearity filter                       design levels
ripple                                 a power-up run of the quiet channel, and design levels
channel, power                         itl1 500
core                                   VBP and VBC at their design levels
=====================================  ===========================================================

The power-up run is a transient from zero in which VDD, VREF and CODE3 ramp in 20 us and
the IREF sink follows VDD and loses its current below about 0.1 V on the pin, as in the
channel bench. Its final levels (300 us, 1 ms in the stability bench for the integrators'
10 Mohm loops) become the nodesets, through parameters and ``alterparam``, of VBP, VBC, VOCM,
VOFF, the amplifier's nets and the first stage of every op-amp. The sources keep their DC
values for the analyses, which therefore see the same circuit as before.

The design levels are the clock generator and the code buffers at their logic levels in
phase 2, VBP at VDD - 0.81 V and VBC at VDD - 0.925 V, VOFF at 0.3 V, and every opamp_p first
stage at nd 0.55 V and o1 0.5 V. The filter op-amps' outputs are already held by the decks'
.ic lines.

A temperature sweep in ngspice 45 solves every point afresh from the nodesets, which hold
for about 30 C. The linearity DC deck therefore runs its sweep in 10 C pieces, each seeded
from the last point of the one before, and the noise deck powers up again at -40 and 125 C
for its two slope points.

The ripple deck's separate operating point, which gave the amplifier's DC output, is left
out. With only capacitors around them the integrators have no DC solution of their own, and
that operating point did not converge from any start. The first run now leaves the sampling
plate to the amplifier instead of holding it, and the amplifier output at its start is the
DC level that the measured run uses.

A direct sweep is less exact than one whose every point was reached through a homotopy, and
the DC decks tighten their tolerances for it (Direct sweeps stop at reltol).

Result
------

