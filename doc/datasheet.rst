pitmon datasheet
================

pitmon is a temperature monitor channel for SKY130. A 1:8 substrate pnp pair, biased at
2 uA a side from a low-voltage cascoded PMOS mirror, gives a PTAT difference of about
182 uV/C. A three-op-amp instrumentation amplifier subtracts a base taken from the 0.9 V
reference after a first gain of 4.75 and amplifies the rest by 7.56, and a Fleischer-Laker
switched-capacitor biquad (1 kHz, Q 0.707, clocked at 256 kHz) filters the result for the
chip's ADC. At the default code the output follows

    OUT = 0.330 V + 6.55 mV/C x (T + 40 C)

The sensor core is drawn (layout/sensor_core.tcl) and every bench that holds it simulates
its extracted netlist. The other blocks are simulated as schematics with estimated wire
loads.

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
   * - CODE3..CODE0
     - input
     - offset code, static CMOS levels, default 1000 (8); one step moves OUT by about 8.5 mV
   * - OUT
     - output
     - filtered output for an ADC input of 2 pF and 10 Mohm

Sampling window
---------------

OUT takes a kick when the late phase-2 switches connect the damping capacitor, and settles
during the phase. The ADC must sample OUT late in phase 2, at most 100 ns before the rising
CLK edge that ends it (1.853 us after the phase starts). The table gives the kick and the
time after the start of phase 2 at which OUT is back within 0.1 mV of its sampled value, in
the last phase 2 of the channel bench (schematic with the extracted core, from the sign-off run
of the results below).

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 20

   * - corner
     - kick (mV)
     - settled after (us)
     - margin to the sample (us)
   * - tt, 27 C
     - +8.3
     - 0.89
     - 0.96
   * - tt, 125 C
     - +39.0
     - 1.28
     - 0.58
   * - tt, -40 C
     - -14.0
     - 0.98
     - 0.87
   * - ss_cold
     - -15.5
     - 1.20
     - 0.65
   * - ff_hot
     - +35.5
     - 0.76
     - 1.10

Results
-------

Every figure below comes from one run of .ci/run on a clean clone at commit ced926a, whose
``signoff run signoff/pitmon.toml`` simulates this netlist: the extracted sensor core with
the schematics of every other block. tt is 1.8 V and 27 C, ss_cold the slow process at
1.62 V and -40 C with high resistors and capacitors, ff_hot the fast process at 1.98 V and
125 C with low ones. The channel bench runs at the corner's own temperature except where a
temperature is given. The core row is from ``signoff run signoff/sensor_core.toml`` in the
same run (extracted core alone). The model row compares the real-number model with the
transistors (Channel model), and the trim row is a stretch row over 8 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 14 14 14

   * - figure
     - bench
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - nonlinearity (C)
     - linearity
     - at most 0.75
     - 0.161
     - 0.171
     - 0.137
   * - lowest output (V)
     - linearity
     - at least 0.25
     - 0.3299
     - 0.3298
     - 0.3295
   * - highest output (V)
     - linearity
     - at most 1.55
     - 1.4111
     - 1.4118
     - 1.4098
   * - output span (V)
     - linearity
     - at least 1.0
     - 1.0812
     - 1.0820
     - 1.0803
   * - lowest and highest output, 8 samples (V)
     - linearity
     - 0.25 to 1.55
     - 0.3139, 1.4471
     -
     -
   * - amplifier nonlinearity (%)
     - ina
     - at most 0.1
     - 0.00026
     - 0.0019
     - 0.0014
   * - noise, 1 Hz to 1 kHz (C rms, estimate)
     - noise
     - at most 0.1
     - 0.060
     - 0.053
     - 0.066
   * - shift by 20 mVpp at 1 MHz on VDD (C)
     - ripple
     - at most 0.25
     - 0.043
     - 0.078
     - 0.135 (0.195 at 1.62 V)
   * - lowest phase margin of the nine loops (deg)
     - stability
     - at least 55
     - 66.2
     - 72.5
     - 56.8
   * - supply current (uA)
     - power
     - at most 350
     - 233.7
     - not run
     - not run
   * - reading error at -40, 27, 125 C (C)
     - channel
     - at most 2.0 (tt)
     - 0.01, 0.21, 0.06
     -
     -
   * - reading error at the corner (C)
     - channel
     - at most 5.0
     - 0.21
     - 0.03
     - 0.15
   * - model against the transistors (C)
     - model
     - at most 0.2
     - 0.041
     - 0.045
     - 0.015
   * - error after the one-point trim, worst of 8 samples (C)
     - trim
     - at most 1.5 (stretch)
     - 1.13
     -
     -
   * - sensor core nonlinearity (C)
     - core
     - at most 0.4
     - 0.118
     - 0.119
     - 0.116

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

The plot below (generated by doc/plot_transfer.py from the linearity run at tt of the
sign-off run above, extracted core, other blocks schematic) shows the output over
temperature and its deviation from the best-fit line.

.. image:: transfer_tt.png

Sensor core layout
------------------

The core measures 175.7 um by 69.1 um (12139 um2). Its mirror halves and cascode halves sit
in two rows in common centroid with dummies at the row ends, the 3x3 pnp array below them
with the unit in the centre. The plot is generated by doc/plot_layout.py from the GDS that
``make layout`` writes.

.. image:: sensor_core_layout.png

Not yet built
-------------

The control logic (RST_N, LOAD, READY) with its flow and planted fault, and the
process-corner monitor are not built. signoff/pending lists them.
