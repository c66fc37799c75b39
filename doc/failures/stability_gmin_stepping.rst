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

===================================  ======================================================
bench                                start
===================================  ======================================================
ina, noise, linearity DC             a power-up run seeds the nodesets
stability                            a power-up run in each phase seeds the nodesets
linearity filter                     design levels
filter_response, clock_phases        design levels
ripple                               a power-up run of the quiet channel, and design levels
channel, power                       itl1 500
core                                 VBP and VBC at their design levels
===================================  ======================================================

The power-up run is a transient from zero in which VDD, VREF and CODE3 ramp in 20 us and the
IREF sink follows VDD and loses its current below about 0.1 V on the pin, as in the channel
bench. Its final levels (after 300 us) become the nodesets, through parameters and
``alterparam``, of VBP, VBC, VOCM, VOFF, the amplifier's nets and the first stage of every
op-amp. The DC decks also seed each op-amp's bias chain, without which the linearity sweep
left the direct iteration near 57 C at the crossing. The sources keep their DC values for
the analyses, which therefore see the same circuit as before.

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

The benches were run with ``signoff sim`` at tt, ss_cold, ff_hot and ff, 125 C, 1.62 V with
high passives (extracted sensor core, other blocks schematic, no mismatch samples, the
channel at the corner's own temperature). No log of the stability, ina, noise, power,
channel, ripple, linearity (DC and filter decks) or core bench holds a stepping line or a
transient fallback. The stability margins, the noise, the supply current and every channel
figure are the same as before to the printed digit. The figures that moved are below, before
and after.

=========================  ======================  ===================  ====================  ====================
figure                     tt                      ss_cold              ff_hot                crossing
=========================  ======================  ===================  ====================  ====================
ina nonlinearity, %        0.00024626, 0.00024645  0.001819, 0.0018192  0.0015242, 0.0015241  0.0029204, 0.0029203
ripple shift, C            0.052336, 0.052321      0.066351, 0.066366   0.13542, 0.13817      0.14351, 0.14336
linearity nonlinearity, C  0.1361, 0.16079         0.19597, 0.14227     0.076607, 0.071688    0.096031, 0.081583
lowest output, V           0.3297, 0.32969         0.32954, 0.32949     0.3292, 0.3291        0.32978, 0.32976
core nonlinearity, C       0.15893, 0.1175         0.12655, 0.11928     0.13344, 0.11597      0.13802, 0.11948
=========================  ======================  ===================  ====================  ====================

The amplifier and linearity DC sweeps agree with the earlier ones to 20 nV at every point.
The core figure moved with its tolerances (Direct sweeps stop at reltol). The ripple figure
is the largest of 128 differences, read while the filter still settles from its start, and
the amplifier level of that start now comes from the first run instead of a separate
operating point (68 uV apart at tt).

The linearity nonlinearity moves with where, within reltol 1e-4, the filter deck's operating
point at the start of a run ends. At tt the same deck gave 0.136 C through source stepping,
0.141 C through dynamic gmin stepping, 0.161 C directly from the design levels and 0.117 C
directly with VBP's level at VDD - 0.78 V. The starting states agree to 40 uV, the samples
of OUT drift apart by up to 70 uV over the 94 us that the bench reads, and the fit of the
settled level, which extrapolates over more than twice that span, turns this into 0.2 mV.
The figure is therefore resolved to about 0.025 C only, which belongs to the open question
of the clocked decks' tolerances. The output window figures agree to 0.2 mV.

Mismatch sample 27 of ``make mismatch`` (seed 27), which had logged 'source stepping
failed' in its filter deck, now runs cleanly. The bench command on signoff's seed-27 header
at tt gave a lowest output of 0.3362 V, a highest of 1.4250 V and a nonlinearity of
0.118 C, and seed 32 gave 0.2963 V, 1.3866 V and 0.099 C. The earlier decks on the same
header still fail sample 27 in the same way.

CPU time at tt (one thread, ``signoff sim``) fell from 60 to 4.9 s for the ina bench, from
24 to 7.3 s for the stability bench and from about 43 to 5 s for the linearity DC deck. The
ripple runs take about 10 % longer for the power-up, and the channel, power, noise, core and
linearity filter runs are unchanged.

Stability deck under the compensation fault
-------------------------------------------

The stability deck is seeded in the same way, from a power-up in each phase. Under the
planted compensation fault (opamp_p's Miller capacitor at a tenth) the op-amps oscillate
through the power-up, its last point is no operating point, and the direct iteration fails
from it. Three starts were tried under the fault at ff_hot (schematic, ``signoff sim``):

====================================  =================================================
start                                 result under the fault at ff_hot
====================================  =================================================
seeds, gmin stepping on               'Dynamic gmin stepping failed' in every analysis;
                                      the run gave no figure, so the fault was not caught
seeds from a gear power-up            the same failure in phase 2 (gmin stepping
                                      on)
seeds, gmin stepping off              source stepping converges; every filter, A3 and
                                      follower margin falls below 0 deg
====================================  =================================================

The deck keeps the seeds and sets gminsteps=0, so that a loop whose power-up does not
settle reaches its operating point by source stepping, since gmin stepping stalls on the
integrators' 10 Mohm loops. The design's own runs never use that path: at tt, ss_cold,
ff_hot and the four crossings of ``make crossings`` the stability logs hold no stepping line,
and every margin is the same as with source stepping to the printed digit (lowest 66.21,
72.48 and 56.82 deg at the three corners).

The power-up first ran for 1 ms. Under the fault the oscillation made it slow: the fault run
took 445 s of CI's wall time, and CI ran 31 minutes. It now runs for 300 us, as in the DC
decks, and the fault run at ff_hot takes 158 CPU-s. The seeds then lie further from the
operating point, but the design's runs still converge directly at the three corners and the
four crossings. The margins moved by at most 0.06 deg (filter op-amp A, phase 2, ss_cold:
84.43 to 84.37 deg), which is where, within the Newton tolerance, the integrators' 10 Mohm
loops settle. Under the fault the figures at ff_hot are the same as with 1 ms.
