Crossings
=========

CI holds every row at the three locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
high resistors and capacitors) and ff_hot (ff, 1.98 V, 125 C, low passives). The ranges of the
specification also allow the crossings below, where a block can lose its margin without any
locked corner showing it. ``make crossings`` runs each block's shortest bench at them, with
the corners of signoff/crossings/pitmon.toml and signoff/crossings/sensor_core.toml, outside
CI. The sensor core is simulated as its extracted layout, every other block as its
schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 12

   * - crossing
     - process
     - VDD (V)
     - temp (C)
     - passives
   * - ss_cold_low_passives
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_low_vdd_high_passives
     - ff
     - 1.62
     - 125
     - high
   * - ff_hot_low_vdd_low_passives
     - ff
     - 1.62
     - 125
     - low
   * - ss_hot_low_vdd_high_passives
     - ss
     - 1.62
     - 125
     - high

Results
-------

Every bench ran and every row held at every crossing. The figures are from one
``make crossings`` run at commit b16188f (``signoff sim`` of each bench at each crossing, no
mismatch, 37 CPU minutes).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - figure (limit)
     - bench
     - ss_cold_low_passives
     - ff_hot_low_vdd_high_passives
     - ff_hot_low_vdd_low_passives
     - ss_hot_low_vdd_high_passives
   * - core nonlinearity, C (0.4)
     - core
     - 0.115
     - 0.119
     - 0.116
     - 0.119
   * - amplifier nonlinearity, % (0.1)
     - ina
     - 0.0024
     - 0.0028
     - 0.0035
     - 0.0015
   * - nonlinearity, C (0.75)
     - linearity
     - 0.148
     - 0.155
     - 0.121
     - 0.171
   * - lowest output, V (0.25)
     - linearity
     - 0.3291
     - 0.3299
     - 0.3293
     - 0.3298
   * - highest output, V (1.55)
     - linearity
     - 1.4110
     - 1.4112
     - 1.4099
     - 1.4118
   * - span, V (1.0)
     - linearity
     - 1.0819
     - 1.0813
     - 1.0806
     - 1.0820
   * - noise, C rms (0.1, estimate)
     - noise
     - 0.053
     - 0.066
     - 0.066
     - 0.054
   * - supply ripple, C (0.25, aim 0.2)
     - ripple
     - 0.093
     - 0.138
     - 0.195
     - 0.111
   * - lowest phase margin, deg (55)
     - stability
     - 58.8
     - 71.4
     - 56.5
     - 70.5

The lowest phase margin is that of filter op-amp B in phase 1 at each crossing. The ripple
figure comes closest to its aim of 20 % margin under the limit at
ff_hot_low_vdd_low_passives (0.195 C, 22 % under it), where the first channel missed the
limit (0.294 C), so that case is a row of the project's configuration
(supply_ripple_low_vdd, ff_hot at 1.62 V, which is the same crossing). The first channel
also failed the stability bench's log check at ff_hot_low_vdd_high_passives. Its operating
points there now converge directly from a power-up run (Operating points reached only
through gmin or source stepping).

Headroom
--------

``make headroom`` lists the margin of vds above vdsat of every MOS that must be saturated in
the sensor core, A1, A2, A3 and the VOFF follower, at the three corners and the four
crossings (benches/blocks/headroom.py at each corner's own temperature, and the core's own
sweep of -40 to 125 C in benches/blocks/core_headroom.sp, both on the schematic). The
stacked lower halves of the opamp_n input devices run in triode by design and are left out,
as are the filter op-amps, whose operating point moves with the clock phases. No device is
within 50 mV of vdsat.

.. list-table::
   :header-rows: 1
   :widths: 34 30 16

   * - corner or crossing
     - smallest margin (device)
     - margin (mV)
   * - tt
     - xina.xa1.xm3
     - 64
   * - ss_cold
     - xina.xa1.xm3
     - 53
   * - ff_hot
     - xina.xa2.xm3c
     - 53
   * - ss_cold_low_passives
     - xina.xa1.xm3
     - 53
   * - ff_hot_low_vdd_high_passives
     - xina.xa2.xm3c
     - 58
   * - ff_hot_low_vdd_low_passives
     - xina.xa3.xm4c
     - 57
   * - ss_hot_low_vdd_high_passives
     - xina.xa1.xm3
     - 64

In the sensor core over -40 to 125 C the smallest margin is 70 mV (the reference cascode
halves xmrc_a and xmrc_b at ff_hot_low_vdd_high_passives), and the mirror halves keep at
least 72 mV (xmr_a and xmr_b at ff_hot, ss_cold_low_passives and
ff_hot_low_vdd_low_passives). In the first channel xmrc sat 3.5 mV below its vdsat at
ff_hot_low_vdd_high_passives.

Process-corner monitor
----------------------

The monitor's configuration crosses each process with one set of passives (ss and fs with
high, ff and sf with low). ``make monitor-crossings`` runs its three benches at each process
with the other passives, at -40, 27 and 125 C, and the index bench also at 1.62 and 1.98 V and
IREF at 0.97 and 1.03 of 2 uA (extracted sensor core, monitor schematic, commit a7295d4).
Each index stays within the limit of its process.

==========  ================  ================  ===========  ============  ============
crossing    NMOS index        PMOS index        margin deg   settling us   current uA
==========  ================  ================  ===========  ============  ============
ss_low      -1.106 to -0.876  -1.107 to -0.910  60.1         12.2          55.7
ff_high     0.881 to 1.106    1.099 to 1.183    66.9         11.7          59.4
sf_high     1.687 to 1.915    -1.052 to -0.933  68.1         12.1          55.7
fs_low      -1.912 to -1.686  0.914 to 1.040    59.0         12.0          59.2
==========  ================  ================  ===========  ============  ============

The margin is the lowest phase margin of the follower, the settling the longest time of the
four edges, and the current the highest supply current with PEN high.
