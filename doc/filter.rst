Output filter and clock generator
=================================

The output filter is a Fleischer-Laker low-pass biquad clocked at 256 kHz. Two
opamp_p integrators (A and B) work about the analog ground VAG (0.6 V), and
every signal capacitor is switched by bottom-plate sampling through
transmission gates of nfet_01v8_lvt (w 1, l 0.15) and pfet_01v8_lvt (w 2,
l 0.35). The input comes from the instrumentation amplifier (0.33 to 1.41 V)
and the output drives the ADC (2 pF and 10 Mohm). The circuit is in
circuits/filter.spice and the two-phase clock in circuits/clock_gen.spice.

Transfer
--------

Integrator A moves charge on phase 1 and integrator B on phase 2. With the
samples of period n taken at the end of each phase,

.. code-block:: text

   C_A v1[n] = C_A v1[n-1] + C_in vin[n-1] - C_fb vout[n-1]
   (C_B + C_damp) vout[n] = C_B vout[n-1] + C_couple v1[n]

where every voltage is taken about VAG. With k1 = C_in/C_A, k3 = C_fb/C_A,
k2 = C_couple/C_B and k4 = C_damp/C_B the transfer is

.. code-block:: text

   H(z) = k1 k2 z / ((1 + k4) z^2 + (k2 k3 - k4 - 2) z + 1)

so the DC gain is k1/k3. The input and feedback capacitors are the same
device, which makes the gain +1 about VAG (OUT - VAG = IN - VAG), so the
channel's output still rises with temperature. The poles are matched to
f0 = 1 kHz and Q = 0.707 at w0 T = 0.0245, which gives k4 = 0.03532 and
k2 k3 = 0.000613. Choosing k2 = k4 keeps integrator A's output equal to OUT at
DC, so both op-amps swing over the same 0.33 to 1.41 V range. The ideal
response of these ratios has a gain of -3.01 dB at 1 kHz, an overshoot of
4.32 % and settles to 0.1 % of a step in 1.63 ms.

Capacitors
----------

Every capacitor is a cap_mim_m3_1 of 2 fF/um2, counted with the model's
0.15 um edge growth.

==================  ========  =========  ============================================
instance            side um   value pF   role
==================  ========  =========  ============================================
xc_in               9.85      0.200      input sampling, unit, k1 = 0.01735
xc_feedback         9.85      0.200      OUT fed back into A, k3 = 0.01735
xc_int_a            75.76     11.53      integrating capacitor of A
xc_couple           9.85      0.200      A's output into B, k2 = 0.03532
xc_damp             9.85      0.200      damping across B, k4 = 0.03532
xc_int_b            53.06     5.66       integrating capacitor of B
==================  ========  =========  ============================================

The total is 18.0 pF. The stability testbench places 10 Mohm across the two
integrating capacitors, xc_int_a (summing_a to integrator_a) and xc_int_b
(summing_b to OUT), because with the switches held the op-amp inputs see only
capacitors.

The sampled kT/C noise is dominated by xc_in and xc_feedback, whose noise
reaches OUT at the DC gain. Each carries about 2 kT/C per period spread over
0 to 128 kHz, so the 1 Hz to 1 kHz share at OUT is
sqrt(4 kT/C_unit / 128). This estimate is 25 uV at 27 C and 29 uV at 125 C,
or 0.8 uV referred to the PTAT input at the gain of 35.9. The noise of
xc_couple and xc_damp enters at B and is shaped by A's integrator, so it is
small in band. The figure is a formula estimate and was not simulated.

Switches
--------

The early phases (P1, P2) drive the switches on the top plates, at the
summing nodes and VAG. The delayed phases (P1D, P2D) drive the switches on
the bottom plates. The top plate therefore floats before its bottom plate is
released, and the charge injected by the bottom-plate switch does not reach
the capacitor.

=====================  ===================================  =======
instance               nodes                                phase
=====================  ===================================  =======
xs_top_a_sum           top_a, summing_a                     P1
xs_top_a_ground        top_a, VAG                           P2
xs_in_sample           bottom_in, IN                        P2D
xs_in_ground           bottom_in, VAG                       P1D
xs_feedback_out        bottom_feedback, OUT                 P1D
xs_feedback_ground     bottom_feedback, VAG                 P2D
xs_top_b_sum           top_b, summing_b                     P2
xs_top_b_ground        top_b, VAG                           P1
xs_couple_in           bottom_couple, integrator_a          P1D
xs_couple_ground       bottom_couple, VAG                   P2D
xs_damp_out            bottom_damp, OUT                     P2D
xs_damp_ground         bottom_damp, VAG                     P1D
=====================  ===================================  =======

Each switch is driven by its phase on the nfet and by the complement on the
pfet. Every early line carries two switches and every delayed line four. The
filter contains estimated wire loads of 25 fF on each early line, 35 fF on
each delayed line, 20 fF on integrator_a and OUT, 30 fF on VAG, 10 fF on IN
and 5 fF on each summing node.

Clock generator
---------------

The clock generator squares the bench clock in two inverters and feeds a
cross-coupled NOR pair. Each side waits for the other side's delayed phase to
fall, then passes through a non-overlap delay (two inverters of l 8 and two
of minimum length) and two drivers to give the early phase and its
complement. The early phase then passes through a second delay (two inverters
of l 6) and two drivers to give the delayed phase. A phase therefore opens
early first and delayed second, and the next phase starts only after the
delayed line of the previous one has fallen.

=======  ==============  ====================================================
signal   high while      drives
=======  ==============  ====================================================
P1       CLK is high     xs_top_a_sum, xs_top_b_ground (nfet)
P1B      CLK is low      the same switches (pfet)
P1D      CLK is high     xs_in_ground, xs_feedback_out, xs_couple_in,
                         xs_damp_ground (nfet)
P1DB     CLK is low      the same switches (pfet)
P2       CLK is low      xs_top_a_ground, xs_top_b_sum (nfet)
P2B      CLK is high     the same switches (pfet)
P2D      CLK is low      xs_in_sample, xs_feedback_ground, xs_couple_ground,
                         xs_damp_out (nfet)
P2DB     CLK is high     the same switches (pfet)
=======  ==============  ====================================================

The testbench clock_phases.sp reports the gaps with conservative thresholds.
The non-overlap is the time from the later of the ending delayed phase
reaching 10 % of VDD and its complement reaching 90 %, to the earlier of the
starting early phase reaching 10 % and its complement reaching 90 %. The
early-to-late delay is taken at 50 % in the same way, from the later of the
early pair to the earlier of the delayed pair. Both must be at least 10 ns.

Predicted state
---------------

Because the op-amp inputs see only capacitors, a transient must start from
.ic at the predicted state. For a DC input VIN the filter settles to the
following node voltages. A testbench clock that starts low opens phase 2
first, so the phase 2 column is the one to use in .ic.

==========================  ===============  ===============
node                        phase 2          phase 1
==========================  ===============  ===============
summing_a, summing_b        VAG              VAG
integrator_a                VIN              VIN
OUT                         VIN              VIN
top_a                       VAG              VAG
top_b                       VAG              VAG
bottom_in                   VIN              VAG
bottom_feedback             VAG              VIN
bottom_couple               VAG              VIN
bottom_damp                 VIN              VAG
==========================  ===============  ===============

The voltage on each capacitor follows from the table. In phase 2, xc_in holds
VIN - VAG, xc_damp holds VIN - VAG, and xc_feedback and xc_couple are empty.
The integrating capacitors hold VIN - VAG at every phase. The op-amp offsets
shift the summing nodes by a few millivolts from VAG, which a settled run
absorbs within about 0.5 ms.

From ngspice's default start the direct iteration cycles in the clock
generator's latch and in the op-amps' first stages, and gmin stepping stalls
on the integrators. The block decks therefore start the operating point from
design levels, as the linearity filter deck does: the clock generator in
phase 2 (benches/clock_levels.inc, shared by the three decks), VBP and VBC,
and each op-amp's first stage. It then converges directly at the three
corners, with no stepping line in the logs.

Results
-------

All figures come from transient runs of the schematic with estimated wire
loads. The filter testbench (filter_response.sp) contains the clock
generator, the filter and a sensor_core for bias. VAG is built from a 0.9 V
source behind 100 ohm through the same res_high_po divider and 9.8 pF
capacitor as the offset DAC. IN is driven through 2.5 kohm, an estimate of
the amplifier's output resistance near the clock frequency. The deck starts at 0.5 V from
the predicted state, steps IN to 1.1 V at 600 us and runs to 2.6 ms. OUT and IN
are sampled 100 ns before the end of phase 2, where the ADC samples OUT. The 1 kHz gain is the
transform of the sampled step response, f0 follows from that gain and the Q
of the overshoot for a second-order low-pass, and the settling time is to
0.1 % of the step.

==================  =================  =============  ===============  ===============  ==========  =========
deck                figure             tt 27 C 1.8 V  ss -40 C 1.62 V  ff 125 C 1.98 V  ideal       source
==================  =================  =============  ===============  ===============  ==========  =========
filter_response.sp  dc_gain            1.0015         1.0003           0.9999           1           schematic
filter_response.sp  offset_mv          -0.06          -0.10            0.33             0           schematic
filter_response.sp  gain_1khz_db       -3.00          -3.00            -3.01            -3.01       schematic
filter_response.sp  f0_hz              999            999              1001             1000        schematic
filter_response.sp  q                  0.708          0.709            0.707            0.707       schematic
filter_response.sp  overshoot_pct      4.35           4.38             4.32             4.32        schematic
filter_response.sp  settle_us          1663           1644             1640             1625        schematic
clock_phases.sp     nonoverlap_min_ns  23.4           26.7             22.5             10 or more  schematic
clock_phases.sp     early_late_min_ns  23.3           33.6             19.0             10 or more  schematic
clock_phases.sp     duty_p1_pct        48.8           48.4             48.9                         schematic
clock_phases.sp     duty_p2_pct        48.8           48.4             48.9                         schematic
clock_phases.sp     edge_max_ns        0.9            1.8              0.9                          schematic
==================  =================  =============  ===============  ===============  ==========  =========

The rows come from the runs of ``make filter`` and ``make clocks`` at commit 15e9567
(gear, the filter deck at reltol 1e-4, operating points from design levels). The ideal
column holds the response of the capacitor ratios alone, or the target where one is set. The
gain at 1 kHz is within 0.02 dB, f0 within 0.1 % and Q within 0.3 % of the ideal response,
the settling time is up to 2.3 % longer, and both clock gaps are at least 19 ns. The offset
is within 0.33 mV and the DC gain within 0.15 % of 1, which at this reltol still carries the
simulator's error (below). A filter run takes about 13 CPU minutes, and a clock run about 10
s.

Two extra runs at ss -40 C 1.62 V held IN at 0.33 V and at 1.41 V for 0.8 ms
from the predicted state. OUT settled at 0.3307 V and 1.4101 V, within
0.7 mV of IN, so both op-amps keep their gain at the ends of the output
range at the lowest supply.

Simulation accuracy
-------------------

The settled DC gain depends on the simulator's tolerances more than on the
circuit. The likely cause is that the integrating nodes keep whatever charge
error each phase leaves, of the order of reltol times the charge moved. At
the default reltol of 1e-3 two versions of the deck differed by 0.24 % in
dc_gain, and looser settings moved it by up to 0.8 %. Runs at tt 27 C 1.8 V gave the
following gains between inputs of 0.5 and 1.1 V. The last five rows used an
earlier version of the deck with a 100 ns step limit and a 100 mV sine at
1 kHz after the step.

=========================================================  =======
run at tt 27 C 1.8 V                                       dc_gain
=========================================================  =======
reltol 1e-4, two 0.6 ms runs from .ic at 0.5 V and 1.1 V   1.0014
reltol 1e-3, filter_response.sp                            1.0013
reltol 1e-3                                                1.0037
reltol 2e-3                                                0.9974
reltol 3e-3                                                0.9993
reltol 3e-3, chgtol 1e-17                                  1.0026
reltol 3e-3, gear integration                              1.0092
=========================================================  =======

A fit of the settled level to the samples of the linearity filter deck (gear, reltol 1e-4,
tt 27 C, inputs 0.5 and 1.2 V) gives 1.0015 from 0.1 ms of samples, 1.0032 at reltol 1e-3
and 1.0004 at reltol 1e-5, so the dependence on reltol remains under gear and has not
converged at 1e-4. The error follows the Newton tolerance of every time point, and the
linearity filter deck read the gain within 1e-4 of its converged value at reltol 1e-6
(Clocked testbenches, Tolerances). With a 50 ns step limit, which took out the jitter of its
samples at the hot end, the deck now reads the same settled levels within 0.12 mV at reltol
1e-5 and runs there (scratch runs at tt and ss_cold, extracted sensor core, other blocks
schematic, in Clocked testbenches, Tolerances).

The gain of about 1.0014 that the runs at reltol 1e-4 gave is therefore a
simulator error, not the schematic's. The filter block deck still runs at
reltol 1e-4, where a run costs about five CPU minutes per simulated
millisecond, so its dc_gain carries that error. In the earlier runs with the sine, the gain at 1 kHz
ranged from -3.03 to -2.87 dB and Q from 0.706 to 0.717, the gear run giving
the extreme gain.

Not run
-------

The following were not simulated for this block: loop stability of A and B
in each phase, per-phase settling of the op-amps to 0.01 % within 1.5 us,
supply rejection, noise (the kT/C figure above is a formula), mismatch
samples, and the filter inside the whole channel.
