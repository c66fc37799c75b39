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

Every figure below comes from one ``signoff run signoff/pitmon.toml`` (commit 722ab88) on
this netlist: the extracted sensor core with the schematics of every other block. tt is 1.8 V and 27 C,
ss_cold the slow process at 1.62 V and -40 C with high resistors and capacitors, ff_hot the
fast process at 1.98 V and 125 C with low ones. The channel bench runs at the corner's own
temperature except where a temperature is given. The core row is from
``signoff run signoff/sensor_core.toml`` (commit 2e9b72f, extracted core alone).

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
     - 0.165
     - 0.171
     - 0.134
   * - lowest output (V)
     - linearity
     - at least 0.25
     - 0.3299
     - 0.3298
     - 0.3293
   * - highest output (V)
     - linearity
     - at most 1.55
     - 1.4112
     - 1.4118
     - 1.4100
   * - output span (V)
     - linearity
     - at least 1.0
     - 1.0813
     - 1.0820
     - 1.0807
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
     - 0.01, 0.21, 0.05
     -
     -
   * - reading error at the corner (C)
     - channel
     - at most 5.0
     - 0.21
     - 0.03
     - 0.15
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
to 32, commit 8915c31, extracted core, other blocks schematic), and every sample ran.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 20 20

   * - figure
     - mean (V)
     - sigma (mV)
     - mean - 3 sigma (V)
     - mean + 3 sigma (V)
   * - lowest output
     - 0.3273
     - 19.7
     - 0.2682
     - 0.3864
   * - highest output
     - 1.4095
     - 18.9
     - 1.3527
     - 1.4663

Both ends lie inside the 0.25 to 1.55 V window. The sigma of the lowest output is 0.549 mV
(3.01 C) referred to the PTAT difference, at the plan's 0.55 mV, and the code range of
-10.4 to +9.1 C covers 3.4 sigma on the low side and 3.0 sigma on the high side. The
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

The control logic (RST_N, LOAD, READY), the real-number model, the trim procedure, their
planted faults and the process-corner monitor are not built. signoff/pending lists them.
