pitmon datasheet
================

pitmon is a temperature monitor channel for SKY130. A 1:8 substrate pnp pair, biased at
2 uA a side from a low-voltage cascoded PMOS mirror, gives a PTAT difference of about
182 uV/C. A three-op-amp instrumentation amplifier subtracts a base taken from the 0.9 V
reference after a first gain of 4.75 and amplifies the rest by 7.56, and a Fleischer-Laker
switched-capacitor biquad (1 kHz, Q 0.707, clocked at 256 kHz) filters the result for the
chip's ADC. At the default code the output follows

    OUT = 0.330 V + 6.55 mV/C x (T + 40 C)

The offset code reaches the DAC through the control logic (rtl/pitmon_ctrl.sv), which
holds it in a register, loads it on LOAD and signals with READY when OUT has settled on it.
A process-corner monitor beside the sensor reads, on PMON, whether the die's NMOS and PMOS
are slow, typical or fast (Process-corner monitor).

The sensor core is drawn (layout/sensor_core.tcl) and every bench that holds it simulates
its extracted netlist. The other blocks are simulated as schematics with estimated wire
loads, and the control logic runs in Icarus through ngspice's d_cosim.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - pin
     - direction
     - description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - also the pnp collectors (substrate)
   * - IREF
     - input
     - reference current, 2 uA drawn out of the pin
   * - VREF
     - input
     - 0.9 V reference, feeds only res_high_po dividers
   * - CLK
     - input
     - 256 kHz clock, 0 to VDD
   * - RST_N
     - input
     - reset, active low, CMOS levels; must be held low until VDD has reached 1.5 V
   * - CODE3..CODE0
     - input
     - offset code to load, CMOS levels, held while LOAD is high; one step moves OUT by about 8 mV
   * - LOAD
     - input
     - each rising edge loads CODE, asynchronous to CLK; high for at least 5 and low for at least 3 CLK periods
   * - READY
     - output
     - high once OUT has settled on the loaded code, CMOS levels
   * - OUT
     - output
     - filtered output for an ADC input of 2 pF and 10 Mohm
   * - PEN
     - input
     - process-corner monitor enable, active high, CMOS levels
   * - PSEL
     - input
     - monitor sense select, CMOS levels; low reads the NMOS, high the PMOS
   * - PMON
     - output
     - monitor output for an ADC input of 2 pF and 10 Mohm, 0.30 to 0.86 V while PEN is high, VSS while it is low

Control logic
-------------

The logic runs on CLK. Its register holds the offset code that the DAC uses. RST_N clears the
register to 1000 (8) and READY at once, and its release is taken through two flip-flops.
LOAD passes through a two-flip-flop synchroniser, and each rising edge gives exactly one load
cycle, two or three CLK edges after LOAD rises, whatever the phase of LOAD. The load cycle
copies CODE into the register, clears READY and restarts the count, also in the middle of a
count and for an unchanged code. READY rises on the 512th CLK edge after the load cycle or
after the release of reset. The 2 ms are 8.9 time constants of the filter's poles (0.225 ms),
which leave well under 0.3 mV of a full-range code step (120 mV).

================================  ====================================================
item                              value
================================  ====================================================
RST_N low                         until VDD has reached 1.5 V
LOAD high                         at least 5 CLK periods (19.6 us)
LOAD low                          at least 3 CLK periods (11.7 us)
CODE                              valid when LOAD rises, held until LOAD falls
READY low after LOAD rises        within 3 CLK periods
READY high after LOAD rises       514 to 515 CLK periods (2.008 to 2.012 ms)
READY high after RST_N rises      513 to 514 CLK periods
================================  ====================================================

READY may already be low when LOAD rises (after reset, or during a count), so its fall is not
the acknowledgement. Because READY falls within 3 CLK periods of the rising edge and LOAD stays
high for at least 5, READY is low when LOAD falls, and the next rise of READY belongs to the
loaded code. Firmware sets CODE, raises LOAD for 5 periods or more, lowers it and waits for
READY. An ADC reading taken after that is at the new code.

A LOAD that is high when reset ends is taken as a rising edge.

The logic is checked in Icarus by its own testbench (benches/logic/pitmon_ctrl_tb.sv) around
the channel's model, with 300 loads at random phases to CLK from a fixed seed (right after
reset, during a count, of unchanged codes, at the minimum high and low times, and held
through reset) at -40, 27 and 125 C. It compares the register and READY with the rules above
at every CLK edge, and after each rise of READY reads the model's OUT within 0.3 mV of its
settled level for the loaded code (at most 0.007 mV off in the sign-off run of the results
below). A reset test
(benches/logic/pitmon_ctrl_reset.sv) drives every input to 0, 1 and unknown around reset and
counts unknown output bits.

In the channel, the logic runs through d_cosim in the supply-ramp runs of the channel bench
and in a code-load run from the supply ramp at tt, -40 C (benches/channel_load.sp). There,
after READY has risen from reset, CODE changes to 1010 (10) and LOAD rises at 2150.3 us. The
table gives that run in the sign-off run of the results below, and the same deck at the
slowest crossing (transistors, extracted sensor core, logic co-simulated; ``signoff sim
signoff/crossings/pitmon.toml channel --corner ss_hot_low_vdd_high_passives --at temp=125``
on the tree of commit 6413999).

======================================  =========  ================================
figure                                  tt, -40 C  ss, 125 C, 1.62 V, high passives
======================================  =========  ================================
READY after reset (us)                  2044.5     2044.5
READY low after LOAD rises (periods)    2.92       2.92
READY high after LOAD rises (periods)   514.92     514.92
OUT at code 10 less OUT at code 8 (mV)  16.01      15.76
largest move of OUT after READY (mV)    0.0006     0.001
======================================  =========  ================================

The crossing's run was made at reltol 1e-6, before the deck moved to 1e-5 (Clocked
testbenches, Start-up).

Layout of the logic
-------------------

flow/run.sh takes rtl/pitmon_ctrl.sv through the stock OpenROAD flow on sky130hd
(``make flow``, and the flow bench in the sign-off run of the results below) with the slow (ss, -40 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) cell corners, which bound the channel's supply and temperature, a derate
of 5 % early and late, and a fixed placement seed. The asynchronous inputs into the
synchronisers are false paths. The block has 19 flip-flops and 86 cells of
sky130_fd_sc_hd in a 50 um square core.

===========================  ========  ========
figure                       slow      fast
===========================  ========  ========
setup slack (ns)             3122.9    3124.3
hold slack (ns)              0.468     0.113
derate (%)                   5         5
routing violations           0
power at 256 kHz (uW)        0.33      0.50
===========================  ========  ========

The setup slack is set by the 20 % input and output budgets of the 3906 ns period. The power
is the flow's report at its default switching activity, under 0.3 uA from VDD. The
co-simulated logic draws no current, so the power bench's supply current leaves it out.

Sampling window
---------------

OUT takes a kick when the late phase-2 switches connect the damping capacitor, and settles
during the phase. The ADC must sample OUT late in phase 2, at most 100 ns before the rising
CLK edge that ends it (1.853 us after the falling CLK edge that starts it). The table gives
the kick in the last phase 2 of the channel bench (schematic with the extracted core), from
the CI run at 7bc46d2. The last row is the slowest crossing of process, supply, temperature
and passives, from ``signoff sim signoff/crossings/pitmon.toml channel --corner
ss_hot_low_vdd_high_passives --at temp=125`` at 7bc46d2, with the control logic in place.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - corner
     - kick (mV)
   * - tt, 27 C
     - +8.3
   * - tt, 125 C
     - +39.0
   * - tt, -40 C
     - -14.0
   * - ss_cold
     - -15.5
   * - ff_hot
     - +35.5
   * - ss, 125 C, 1.62 V, high passives
     - +39.2

No settling time is given, because the channel bench does not resolve the settling after
the kick (Clocked testbenches, Sampling instant).

Results
-------

Every figure below comes from one run of .ci/run on a clean clone at commit 42fc0a6, whose
``signoff run signoff/pitmon.toml`` simulates the extracted sensor core with the schematics
of every other block, and whose ``signoff run signoff/sensor_core.toml`` judges the extracted
core alone. tt is 1.8 V and 27 C, ss_cold the slow process at 1.62 V and -40 C with high
resistors and capacitors, ff_hot the fast process at 1.98 V and 125 C with low ones. A figure
with a point in parentheses was run there. The channel runs at a corner's own temperature
start from the supply ramp with the control logic in place, and the others start settled
with the code held at 8 (Control logic). The sources are: transistors (extracted sensor core,
other blocks schematic); transistors and logic (the same, with the control logic
co-simulated in Icarus); the model against the transistors; the logic in Icarus; and the
routed logic from the OpenROAD flow. The table is written by doc/results_table.py from the
run's values.csv files.

.. include:: results_table.rst

The lowest phase margin is that of filter op-amp B in phase 1 at every corner. The crossings
of process, supply, temperature and passives that the locked corners leave out are recorded
in the crossings page, with the saturation margins of every listed device.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the bench adds
the integrated ``.noise`` of the continuous-time path (sensor core and amplifier, 1 Hz to
1 kHz), the filter's sampled kT/C of its four 0.2 pF switched capacitors, the amplifier's
wideband noise folded by the sampler, and the in-band and folded noise of the two filter
op-amps (a follower at the analog ground level, taken at a noise gain of 2 each), all added
in power and divided by the simulated slope. At tt the pnp devices give 357 uV and the poly
resistor bodies 31 uV of the amplifier's in-band output noise.

Mismatch
--------

``make mismatch`` ran the linearity bench at tt with 32 fixed-seed mismatch samples (seeds 1
to 32, commit d43938c, extracted core, other blocks schematic), with one filter instance a
sample, and every sample ran.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 20 20

   * - figure
     - mean (V)
     - sigma (mV)
     - mean - 3 sigma (V)
     - mean + 3 sigma (V)
   * - lowest output
     - 0.3299
     - 18.1
     - 0.2756
     - 0.3842
   * - highest output
     - 1.4094
     - 17.0
     - 1.3585
     - 1.4604

Both ends lie inside the 0.25 to 1.55 V window. The sigma of the lowest output is 0.504 mV
(2.76 C) referred to the PTAT difference, within the plan's 0.55 mV, and the 16 codes move
the reading at 27 C from -9.9 to +8.3 C, 3.6 and 3.0 sigma of it. The
operating points of the front end (``make offset``, schematic, tt, 27 C) divide the offset
by block:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - source
     - 200 samples (mV)
     - 1000 samples (mV)
   * - sensor core (mirror and pnp)
     - 0.13
     - 0.13
   * - A1
     - 0.25
     - 0.26
   * - A2
     - 0.26
     - 0.27
   * - A3
     - 0.18
     - 0.19
   * - VOFF follower
     - 0.18
     - 0.16
   * - resistor networks
     - 0.14
     - 0.14
   * - total
     - 0.47
     - 0.48

The offset page gives every sample and compares the two runs.

One-point trim
--------------

The offset code is trimmed once at a known die temperature of 25 C. The chip reads OUT at
each code and keeps the code whose reading through the nominal line is nearest 25 C, and the
reading at that code is confirmed. The trim bench does this on transistors for each mismatch
sample: the amplifier's operating point at each code, carried through the same sample's
settled filter transfer, then the sweep from -40 to 125 C at the chosen code. The table is
from the CI run above (tt, seeds 1 to 8, extracted sensor core, other blocks schematic).

======  ====  ================  ===============  ====================
sample  code  untrimmed, 25 C   trimmed, 25 C    largest, -40..125 C
======  ====  ================  ===============  ====================
1       10    -2.28 C           +0.15 C          1.07 C
2       6     +2.63 C           +0.19 C          0.91 C
3       8     +0.08 C           +0.08 C          0.39 C
4       3     +6.34 C           +0.26 C          0.98 C
5       7     +1.53 C           +0.32 C          1.03 C
6       4     +4.34 C           -0.55 C          0.69 C
7       10    -1.91 C           +0.53 C          1.03 C
8       6     +2.45 C           +0.01 C          1.13 C
======  ====  ================  ===============  ====================

A code step is 1.22 C, so the trim leaves the reading at 25 C within 0.61 C. The error
left over the range grows away from 25 C, as a slope error of each sample would. The worst,
1.13 C, amounts to 1.1 % of the slope over the 100 C from 25 to 125 C.

Model against the channel
-------------------------

The clocked channel bench, the linearity bench's transfer and the model's sweep are each read
through the nominal line at the same temperature (``make agreement`` on the CI run above, the
model's parameters from the model bench at that corner). The channel and linearity columns
come from transistors (extracted sensor core, other blocks schematic), the model column from
the model. The errors are signed.

========  ======  ==========  ============  ==========  ==================
corner    temp C  channel C   linearity C   model C     model less channel
========  ======  ==========  ============  ==========  ==================
tt        -40     -0.013      -0.008        -0.029      -0.016
tt        27      -0.207      -0.203        -0.196      +0.011
tt        125     +0.056      +0.055        +0.013      -0.042
ss_cold   -40     -0.026      -0.026        -0.021      +0.005
ff_hot    125     -0.146      -0.145        -0.130      +0.016
========  ======  ==========  ============  ==========  ==================

The model reads within 0.042 C of the clocked channel at every point that the channel rows
run. Its 1 C sweep at every code is in the channel model page.

Transfer
--------

OUT at code 8 from -40 to 125 C at tt, ss_cold and ff_hot, with the nominal line, and below
it the reading through the nominal line less the die temperature. From the linearity bench at
the three corners (``make plots`` on the benches of commit 6413999, extracted sensor core,
other blocks schematic), plotted by
doc/plot_corners.py.

.. image:: transfer_corners.png

The deviation of OUT from each corner's own best-fit line, in degrees of that line, against
the 0.75 C limit, from the same runs (doc/plot_nonlinearity.py).

.. image:: nonlinearity.png

Filter response
---------------

OUT sampled where the ADC samples it, for a step of the filter's input from 0.5 to 1.1 V at
tt, 27 C, 1.8 V, beside the ideal 1 kHz, Q 0.707 second-order step, and in the lower panel
the gain that the same samples give. From the filter block deck (the same ``make plots``, schematics
throughout), plotted by doc/plot_filter.py. The deck reads a DC gain of 1.0015, f0 of
999.2 Hz, Q of 0.708 and -3.00 dB at 1 kHz.

.. image:: filter_response.png

Noise spectrum
--------------

Noise density of the sensor core and amplifier from the noise bench's in-band ``.noise`` run
at tt, 27 C, 1.8 V, referred to E1 - E8 through the gain of 35.91 of the same run (the same
``make plots``, extracted sensor core, other blocks schematic), plotted by doc/plot_noise.py. The
substrate pnp's flicker noise dominates. The other devices, mostly MOSFET flicker noise, are
found by difference. The sampled kT/C and folded noise that the noise figure adds by formula
are not in the plot.

.. image:: noise_spectrum.png

Schematic and extracted core
----------------------------

The sensor core is the one drawn block. Its extraction adds wire capacitance only, so the
DC figures of the linearity and core benches agree with the schematic's within the solver's
tolerance (``make core-compare`` at commit 647afc8 with this page's benches, ``signoff sim``
with and without ``--schematic``):

=======  ======================  =========  =========  ========================
corner   figure                  schematic  extracted  extracted less schematic
=======  ======================  =========  =========  ========================
tt       nonlinearity (C)        0.160738   0.160738   +2.56e-08 C
tt       lowest output (V)       0.329948   0.329948   +2.24e-09 V
tt       highest output (V)      1.411109   1.411109   -2.22e-16 V
tt       span (V)                1.081162   1.081162   -2.24e-09 V
tt       core nonlinearity (C)   0.117501   0.117501   +1.80e-09 C
ss_cold  nonlinearity (C)        0.171380   0.171380   +7.20e-08 C
ss_cold  lowest output (V)       0.329828   0.329828   +1.00e-09 V
ss_cold  highest output (V)      1.411845   1.411845   +0.00e+00 V
ss_cold  span (V)                1.082017   1.082017   -1.00e-09 V
ss_cold  core nonlinearity (C)   0.119279   0.119279   +5.63e-09 C
ff_hot   nonlinearity (C)        0.137156   0.137155   -3.89e-07 C
ff_hot   lowest output (V)       0.329475   0.329475   -1.11e-16 V
ff_hot   highest output (V)      1.409803   1.409803   -1.30e-08 V
ff_hot   span (V)                1.080328   1.080328   -1.30e-08 V
ff_hot   core nonlinearity (C)   0.115972   0.115972   +4.10e-09 C
=======  ======================  =========  =========  ========================

Sensor core layout
------------------

The core measures 175.7 um by 69.1 um (12139 um2). Its mirror halves and cascode halves sit
in two rows in common centroid with dummies at the row ends, the 3x3 pnp array below them
with the unit in the centre. The plot is generated by doc/plot_layout.py from the GDS that
``make layout`` writes.

.. image:: sensor_core_layout.png

Process-corner monitor
----------------------

The monitor tells the chip whether its NMOS and its PMOS are slow, typical or fast. A
diode-connected nfet_01v8 (w 100, l 1) at 2 uA and a pfet_01v8 (w 40, l 0.15) at about 6.5 uA, both
fed by cascoded copies of the sensor core's mirror, give voltages that carry their
thresholds. PSEL selects one of them, and an opamp_n follower drives it onto PMON. A process
corner does not change in the field, so the reading is taken once, at the one-point trim,
where the die temperature is known, and kept. A later reading must use the trimmed
temperature. The table gives the monitor's configuration in the run of .ci/run at commit
df4ec90 (monitor schematic, extracted sensor core), over its five corners and -40 to 125 C.

==========================  ==========================================================
item                        value
==========================  ==========================================================
PMON with PEN high          0.30 to 0.86 V
PMON with PEN low           VSS
settling after PEN or PSEL  within 1 mV of its level after 13.0 us (20 us allowed)
supply current, PEN high    56.6 uA at tt, 1.8 V, 27 C (53.9 to 59.5 uA over corners and temperature)
supply current, PEN low     0.003 uA at tt, 27 C, at most 0.023 uA at 125 C
IREF                        within 3 % of 2 uA
die temperature T           within 1.5 C of the true value
==========================  ==========================================================

The ADC reads PMON once with PSEL low (VN) and once with PSEL high (VP), each after the
settling time. With T in C, the typical lines and the steps to the slow corner are

    VN0(T) = 473.39 mV - 0.9662 mV/C x (T - 27 C),   SN = 15.31 mV

    VP0(T) = 620.71 mV - 2.4390 mV/C x (T - 27 C),   SP = 64.87 mV

and the indexes are

    n_index = (VN0(T) - VN) / SN,   p_index = (VP0(T) - VP) / SP

An index reads -1 at the kit's slow corner of that device, 0 at typical and +1 at fast. The
decode calls an index below -0.5 slow, above +0.5 fast, and typical otherwise (exactly -0.5
and +0.5 are typical). The kit's sf corner reads as a fast NMOS and a slow PMOS, and fs the
reverse. The NMOS index there is about 1.8, because the kit moves the NMOS further at sf and
fs than at ss and ff. SN and SP are the sense devices' own steps from tt to ss in the kit,
taken before design, and the lines come from the monitor at tt (Process-corner monitor page,
Sense geometry and Typical lines).

A 1.5 C error in T moves the NMOS index by 0.095 and the PMOS index by 0.056. A 3 % error of
IREF moves them by up to 0.09 and 0.03, and the supply within its range by 0.02 and 0.015
(at tt and 27 C in the same run). The
model (model/pitmon_monitor.sv) gives PMON from the same lines and has the decode as a task.

Every figure of the table below comes from the ``signoff run signoff/corner_monitor.toml``
of the same run of .ci/run (extracted sensor core, monitor schematic), with five corners
at 1.8 V and 27 C: tt, ss with high resistors and capacitors, ff with low, sf with low and
fs with high. Each index row is swept over -40, 27 and 125 C, 1.62 and 1.98 V and IREF at
0.97 and 1.03 of 2 uA, and the phase margin and settling rows over temperature too. The
mismatch rows give the mean less and plus 3 sigma of 30 fixed-seed samples at tt, their two
points. Each row shows its figure nearest the limit and where it was taken. The table is
written by doc/results_table.py from the run's values.csv.

.. include:: corner_monitor_results.rst

The channel's row monitor_coupling, in the results above, compares OUT with and without
PEN and PSEL edges at the ADC's instant. The plot gives both indexes at the five corners
over temperature at 1.8 V and 2 uA (``make monitor-plot`` at commit a7295d4, schematic of the
monitor, extracted sensor core).

.. image:: corner_monitor_index.png
