Sensor core
===========

The sensor core forces equal currents of 2 uA into a unit pnp (E1) and into eight
parallel pnp of the same size (E8). Their emitter difference is the PTAT voltage that the
instrumentation amplifier takes. The currents come from a 1:1:1 cascoded PMOS mirror,
whose reference branch is fed from IREF. The cascode gate VBC sits a fixed drop below the
mirror gate VBP, set by 2 uA through ra (ra_a and ra_b in series). Both gates leave the
block, because every op-amp copies its bias current from them.

Every pnp collector is the substrate, so VSS is the only ground of the block and the
collector of every pnp.

.. list-table::
   :header-rows: 1
   :widths: 10 12 60

   * - pin
     - direction
     - description
   * - VDD
     - supply
     - 1.62 to 1.98 V, also the body of every PMOS
   * - VSS
     - ground
     - pnp bases and collectors, resistor bodies
   * - IREF
     - input
     - 2 uA drawn out of the block
   * - E1
     - output
     - emitter of the unit pnp
   * - E8
     - output
     - emitter of the eight parallel pnp
   * - VBP
     - output
     - mirror gate
   * - VBC
     - output
     - cascode gate

Devices
-------

Each branch is built of two equal halves in parallel, for the mirror device and for the
cascode, so that the halves of the three branches can share one common centroid. The
cascodes run in weak inversion to keep their vdsat small at 125 C.

.. list-table::
   :header-rows: 1
   :widths: 22 30 16 32

   * - device
     - type
     - w/l (um)
     - function
   * - xmr_a, xmr_b
     - pfet_01v8_lvt
     - 8/20 each
     - reference mirror halves
   * - xm1_a, xm1_b
     - pfet_01v8_lvt
     - 8/20 each
     - unit branch halves
   * - xm8_a, xm8_b
     - pfet_01v8_lvt
     - 8/20 each
     - eight-unit branch halves
   * - xmrc_a, xmrc_b, xm1c_a, xm1c_b, xm8c_a, xm8c_b
     - pfet_01v8_lvt
     - 12/1 each
     - cascode halves
   * - xra_a, xra_b
     - res_high_po_0p35
     - 0.35/28 each
     - 2 x 28.8 kohm, cascode bias drop
   * - xrb
     - res_high_po_0p35
     - 0.35/24.2
     - 25 kohm, isolates IREF from VBC
   * - xq1
     - pnp_05v5_W3p40L3p40
     - 3.4 x 3.4
     - unit emitter
   * - xq8_1 to xq8_8
     - pnp_05v5_W3p40L3p40
     - 3.4 x 3.4
     - eight-unit emitter

The resistors use the model of their own width, which is the one that LVS extracts, with
the lengths sized for it at tt, 27 C. Every op-amp bias copy
of VBP and VBC must repeat the mirror halves (w 8, l 20) and a cascode of w 24, l 1 (or
two halves of w 12), or its current will not be 2 uA.

Headroom
--------

The drop across ra (0.115 V at tt, 27 C) divides the room under the mirror gate between
the mirror halves and the reference cascode. A larger drop starves the cascode with high
resistors at fast, hot corners, and a smaller one starves the mirror with low resistors.
The drop was chosen so that both keep at least 70 mV above vdsat everywhere.

The block deck benches/blocks/core_headroom.sp sweeps the temperature from -40 to 125 C at
each corner's process, supply and passives, and prints the least vds minus vdsat of every
mirror half and cascode (``make headroom``, schematic). The table gives those minima in mV,
the lesser of the two halves in each column. The crossing ss_hot_low_vdd_high_passives
reads the same as ss_cold, because the deck sweeps the temperature.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - corner
     - xmr
     - xm1
     - xm8
     - xmrc
     - xm1c
     - xm8c
   * - tt
     - 87
     - 97
     - 98
     - 172
     - 592
     - 634
   * - ss_cold
     - 100
     - 105
     - 106
     - 247
     - 417
     - 459
   * - ff_hot
     - 72
     - 87
     - 88
     - 99
     - 767
     - 809
   * - ss_cold_low_passives
     - 72
     - 78
     - 79
     - 275
     - 448
     - 490
   * - ff_hot_low_vdd_high_passives
     - 100
     - 111
     - 112
     - 70
     - 377
     - 419
   * - ff_hot_low_vdd_low_passives
     - 72
     - 82
     - 83
     - 99
     - 410
     - 452
   * - ss_hot_low_vdd_high_passives
     - 100
     - 105
     - 106
     - 247
     - 417
     - 459

Mismatch
--------

The mirror halves have 160 um2 each at a gm/Id of 6.3 /V, against 32 um2 at 6.7 /V in the
first core. benches/blocks/core_offset.sh runs the operating point at tt, 27 C, 1.8 V with
the kit's mismatch on, over 40 fixed seeds (schematic). The sigma of E1 - E8 is 0.113 mV,
pnp included, where the same run of the first core gave 0.266 mV.

Layout
------

The layout is drawn by layout/sensor_core.tcl, a Magic script that places the kit's
generated devices at fixed coordinates and wires them. ``make layout`` writes
build/layout/sensor_core.mag, the generated cells beside it and a GDS copy.

.. image:: sensor_core_layout.png

The mirror halves form the top row, in the order dummy, xm1_a, xm8_a, xmr_a, xmr_b, xm8_b,
xm1_b, dummy, with their wells abutted. Each branch is symmetric about the centre of the
row. The cascode halves sit below in the same order (dummy, xm1c_a, xm8c_a, xmrc_a, xmrc_b,
xm8c_b, xm1c_b, dummy), on the same axis. Their drains meet on metal2 lanes for E1, E8 and
VBP under the row. Every dummy has its gate, source and drain on VDD. The three
resistors stand to the right of the cascodes. The pnp array at the bottom is a 3 x 3 array
with xq1 in the centre and its emitter taken out on metal3. The outer emitters are joined
by a metal1 ring.

Every MOS and resistor keeps the guard ring of its generator. The PMOS rings are tied to
VDD, and the resistor rings, the pnp bases and the collector rings to VSS. Metal2 carries
the mirror drains (nr, n1, n8) and VDD along the top row, and metal3 takes them down to
the cascodes. Every port is labelled in the top cell, and so are nr, n1, n8 and ra_mid.

The plot (doc/sensor_core_layout.png) is made by ``make layout-png`` with
doc/plot_layout.py from build/layout/sensor_core.gds.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - core_nonlinearity, schematic (C)
     - 0.118
     - 0.119
     - 0.116
   * - core_nonlinearity, extracted layout (C)
     - 0.118
     - 0.119
     - 0.116

The schematic figures come from ``signoff sim signoff/sensor_core.toml core --schematic`` at
commit 884d4ba, the extracted ones from ``signoff run signoff/sensor_core.toml`` at commit
2e9b72f; the core deck did not change between them. The two agree to the printed digit:
the drawn devices have the schematic's sizes (LVS), and the extracted wiring capacitance
plays no part in a DC sweep. The limit is 0.4 C. That
run passes DRC (KLayout and Magic), LVS and extraction with capacitance only, and the
planted fault layout_open_emitter is caught by LVS. The block measures 175.7 x 69.1 um
(12139 um2) and carries 454 fF of extracted wiring capacitance.
