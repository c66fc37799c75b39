Offset, resistor models and headroom
====================================

The channel has no offset cancellation. Its input-referred offset is held within the plan's
0.55 mV sigma (3.0 C) by device area and operating point, so that the 16 offset codes, at
about 8.5 mV (1.3 C) of OUT a step, cover about three sigma either side of code 8. Input
referred means at the sensor, the output offset divided by the total gain of 35.9.

The offset arises in four places.

* A1 and A2 (opamp_n) add their own offset directly to the PTAT difference.
* A3 (opamp_p) reaches OUT with its noise gain of 1 + R2/(R1 || R3) = 14.6, which is
  0.41 of the total gain once referred to the input.
* The VOFF follower (opamp_p) reaches OUT through R2/R3 = 6, which is 0.17 of the total
  gain once referred to the input.
* The resistor networks act through their ratios on the whole level of VA, VB, VOCM and
  VOFF, not only on the signal.

The op-amp loads were the largest share in the first channel. They now run at a lower
gm/Id over a larger area: the opamp_n mirror is pfet_01v8_lvt w 34, l 20 (w/l 1.7) and the
opamp_p mirror is nfet_01v8_lvt w 16, l 6 (w/l 2.7). What remains in opamp_n is mostly its
native pair, while in opamp_p the mirror still gives a little more than the pair. A larger mirror area was tried in opamp_p and cost too much phase margin in
the filter, and a doubled native pair in opamp_n cost A1 and A2 about 28 degrees (see the
design failure notes).

Resistor models
---------------

Every resistor uses the model of its own width (sky130_fd_pr__res_high_po_0p35, _0p69,
_1p41, _2p85), which is what LVS extracts from a drawn resistor, with l sized for the value.
The values were measured at tt, 27 C in an operating point of one resistor per model at
l 26. In this installation of the kit each width model is a wrapper around the generic
model at that width, so the 0p35 model and the generic model of w 0.35 read the same
26.87 kohm at l 26. The 11.9 % difference noted for the layout extraction was not seen in
these model files. Lengths follow from the measured body and head resistance below.

.. list-table::
   :header-rows: 1
   :widths: 24 24 22 30

   * - model
     - body (ohm per um of l + 0.247)
     - head (ohm)
     - used for
   * - res_high_po_0p35
     - 996.5
     - 717.6
     - VAG divider
   * - res_high_po_0p69
     - 471.7
     - 409.4
     - nulling resistors of both op-amps
   * - res_high_po_1p41
     - 230.7
     - 221.0
     - every ratio resistor of the amplifier, the VOCM divider, the ends of the VOFF string
   * - res_high_po_2p85
     - 114.1
     - 115.1
     - the 15 tap segments of the VOFF string

The mismatch of a res_high_po body scales as 1/sqrt(w l). At equal value l grows with w,
so going from w 0.35 to w 1.41 lowers the sigma of each resistor about four times. Every
ratio that sets the gain or the offset is made of one width. The head has no temperature
coefficient in the model. Its share is 0.22 % of an R2 segment, 0.33 % of R3 and 0.41 % of
R1, against 0.71 to 1.34 % at w 0.35, so the ratios drift less with temperature than
before.

The wide resistors add capacitance to the substrate (0.106 fF/um2, about 0.26 pF for each
R2). It loads the feedback network of A3, whose loop crosses over near 0.3 MHz, so the
phase margin of A3 moved by less than 2 degrees (stability at tt).

Offset breakdown
----------------

benches/blocks/offset.py (``make offset``) runs one operating point of the sensor core, the
offset DAC and the amplifier at tt, 27 C, 1.8 V, code 8, with the kit's mismatch switched
on as signoff does it (the model section ``tt_mm`` and a fixed seed per sample). In each
sample it reads the input difference of every op-amp in place and the PTAT difference of
the core. Each share is referred to the input with the gains above, and the networks get
what is left of the total. The total gain is taken from the nominal run at 26 and 28 C.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - source
     - first channel (mV)
     - now (mV)
   * - sensor core (mirror and pnp)
     - 0.26
     - 0.26
   * - A1
     - 0.33
     - 0.26
   * - A2
     - 0.40
     - 0.26
   * - A3
     - 0.56
     - 0.38
   * - VOFF follower
     - 0.22
     - 0.18
   * - resistor networks
     - 0.54
     - 0.13
   * - total
     - 0.95
     - 0.59
   * - total without the core
     - 0.91
     - 0.53

The first channel's column is from 40 samples, the new one from 200 samples (seeds 1 to
200), both on the schematic. The sigma of a 200-sample estimate is within about 5 % of the
true value. The core's share is left as it is here, since the core mirror is being
resized separately. With the core at 0.12 mV the total comes to about 0.54 mV.

Mismatch run
------------

``make mismatch`` runs the linearity bench at tt with 32 mismatch samples (seeds 1 to 32,
``-j`` from JOBS, 2 by default) outside CI and prints a table per sample from
benches/blocks/mismatch_table.py. The input-referred offset is the sigma of the lowest
output divided by the total gain, and in degrees the sigma of the lowest output divided by
6.55 mV/C.

The run below is ``make mismatch`` on the schematic (linearity bench, tt, 32 samples, seeds
1 to 32), with the core mirror still at its first size. The nominal run of the same command
gave 0.3322 V and 1.4136 V, 1.0814 V of span and 0.210 C of nonlinearity.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 20 20

   * - figure
     - mean (V)
     - sigma (mV)
     - mean - 3 sigma (V)
     - mean + 3 sigma (V)
   * - lowest output
     - 0.3274
     - 19.4
     - 0.2691
     - 0.3856
   * - highest output
     - 1.4082
     - 21.2
     - 1.3446
     - 1.4718

Both three-sigma ends lie inside the 0.25 to 1.55 V window. The extreme samples are
0.2889 V (seed 9) and 1.4608 V (seed 27). The sigma of the lowest output gives an
input-referred offset of 0.54 mV, or 2.97 C, against 0.92 mV (5.1 C) in the first channel.
It agrees with the operating-point breakdown above (0.59 mV over 200 samples), since a
32-sample sigma is only known within about 13 %. The code range of -10.4 to +9.1 C now
covers about 3 sigma of the offset, and the code step is kept at 8.5 mV.

The typical corner stays on the nominal line without a new trim of the VOFF string. The
nominal output at 27 C moved by -0.33 mV (0.05 C) in the offset breakdown's nominal run,
and the lowest and highest outputs above are within 2.6 mV of 0.330 V and 1.411 V, as in
the first channel (0.3326 V and 1.4155 V). The nonlinearity at tt rose from 0.167 C to
0.210 C. Its cause has not been traced yet.

.. csv-table:: Lowest and highest output per sample (V)
   :header: sample, lowest, highest
   :widths: 10, 15, 15

   1, 0.3073, 1.3845
   2, 0.3384, 1.4187
   3, 0.3403, 1.4158
   4, 0.3517, 1.4343
   5, 0.3300, 1.4162
   6, 0.3081, 1.3714
   7, 0.3539, 1.4331
   8, 0.3429, 1.4175
   9, 0.2889, 1.3851
   10, 0.3252, 1.3909
   11, 0.3206, 1.3985
   12, 0.3258, 1.4056
   13, 0.3260, 1.4129
   14, 0.3091, 1.3815
   15, 0.3198, 1.4034
   16, 0.3330, 1.4126
   17, 0.3433, 1.4225
   18, 0.2967, 1.3923
   19, 0.3369, 1.4234
   20, 0.3676, 1.4541
   21, 0.3293, 1.4164
   22, 0.3042, 1.3732
   23, 0.3070, 1.3850
   24, 0.3108, 1.4019
   25, 0.3190, 1.4030
   26, 0.3304, 1.4090
   27, 0.3716, 1.4608
   28, 0.3151, 1.3917
   29, 0.3149, 1.4008
   30, 0.3211, 1.4008
   31, 0.3507, 1.4376
   32, 0.3355, 1.4081

Headroom
--------

benches/blocks/headroom.py (``make headroom``) solves the operating point of the sensor
core, the offset DAC and the amplifier at each corner and crossing, at the corner's own
temperature, and lists vds, vdsat and their difference for every MOS of the four op-amps
and of the core. Because the corners' temperatures reach both ends of the range, the
amplifier output stands at 0.33 V in the cold runs and at 1.41 V in the hot ones. The lower
device of each stacked input device of opamp_n (xm1s, xm2s) is left out, since it runs in
triode by design as part of one long device. The script exits with an error when any
device is within 50 mV of its vdsat, which it does today because of the core devices in the
last column.

.. list-table::
   :header-rows: 1
   :widths: 34 26 14 26

   * - corner or crossing
     - tightest op-amp device
     - margin (mV)
     - core devices below 50 mV
   * - tt, 27 C, 1.8 V
     - A1 xm3
     - 64
     - none
   * - ss_cold (ss, -40 C, 1.62 V, high passives)
     - A1 xm3
     - 53
     - none
   * - ff_hot (ff, 125 C, 1.98 V, low passives)
     - A2 xm3c
     - 53
     - xmr_a/b 8, xm1 and xm8 halves 16
   * - ss, -40 C, 1.62 V, low passives
     - A1 xm3
     - 54
     - xmr, xm1 and xm8 halves 49
   * - ff, 125 C, 1.62 V, high passives
     - A2 xm3c
     - 58
     - xmrc -3
   * - ff, 125 C, 1.62 V, low passives
     - A3 xm4c
     - 57
     - xmr_a/b 8, xm1 and xm8 halves 14
   * - ss, 125 C, 1.62 V, high passives
     - A1 xm3
     - 64
     - none

Every op-amp device keeps at least 53 mV at every corner and crossing. The bias copies
(xmb_a, xmb_b) keep at least 105 mV, against 12.6 to 14.2 mV in the first channel, because
their cascode xmbc is w 32, l 2 (w/l 16) instead of a copy of the core's w/l 4 cascode. Its
lower source-gate voltage lifts nb1, while the mirror halves stay the same as the core's.
The core's own mirror is still short of 50 mV at fast and hot with low passives and at ss,
-40 C with low passives. Those devices belong to the sensor core.

In opamp_n the margins of xm3 and xm3c trade against each other through xmpb. Their sum at
ff, 125 C is set by the mirror's gate-source voltage less its vdsat, about 0.23 V at w/l
1.7, and the split by xmpb (w 4, l 5.7) leaves 53 mV on xm3 at ss, -40 C and 53 mV on xm3c
at ff, 125 C, 1.98 V. xm6 at w/l 20 keeps o1 low enough for xm4c at ff, 125 C and high
enough for the input range at ss, -40 C.

Stability
---------

The stability bench was run on the schematic after the changes. The tt and ss_cold runs
passed. The ff_hot run and the crossing at ff, 125 C, 1.62 V with high passives failed on
the simulator's "Dynamic gmin stepping failed" line (see the design failure notes), so
those rows fail. Their margins in the table were read from the loop data that the same
runs wrote, with the bench's own margin function, and are shown only as a guide. The last
column is the tt run of the first channel, with the new resistors already in the amplifier.

.. list-table::
   :header-rows: 1
   :widths: 24 11 11 16 22 16

   * - row (degrees)
     - tt
     - ss_cold
     - ff_hot (failed run)
     - ff, 125 C, 1.62 V, high passives (failed run)
     - first channel, tt
   * - pm_ina1
     - 72.3
     - 74.3
     - 67.2
     - 70.6
     - 72.95
   * - pm_ina2
     - 75.0
     - 75.5
     - 75.9
     - 75.5
     - 75.71
   * - pm_ina3_phase1
     - 84.5
     - 84.1
     - 84.9
     - 84.6
     - 86.50
   * - pm_ina3_phase2
     - 84.4
     - 84.1
     - 84.8
     - 84.5
     - 86.41
   * - pm_voff_buffer
     - 75.2
     - 86.8
     - 62.5
     - 76.1
     - 78.60
   * - pm_filter1_phase1
     - 72.6
     - 78.9
     - 62.7
     - 77.1
     - 76.69
   * - pm_filter1_phase2
     - 73.8
     - 78.2
     - 63.6
     - 78.2
     - 78.05
   * - pm_filter2_phase1
     - 65.3
     - 70.5
     - 56.3
     - 70.8
     - 69.08
   * - pm_filter2_phase2
     - 67.0
     - 73.2
     - 57.8
     - 72.3
     - 70.69

Every margin is above 55 degrees and all but the filter's B op-amp at ff_hot are above 60
degrees. B keeps 56.3 degrees there, against 60.0 with the first mirror (ff_hot run of the
first channel, which passed). The offset it buys is described above.

Planted fault
-------------

tests/faults/opamp_compensation.patch draws the Miller capacitor of opamp_p at a tenth of
its area. It is listed as a fault on the row pm_filter2_phase2. On a patched copy the
stability bench (schematic) gave -30.0 degrees for that row at tt and -24.5 degrees at
ss_cold, and every opamp_p loop fell below 25 degrees. At ff_hot the patched run failed on
the gmin stepping line like the clean one, and its loop data give -35.0 degrees.
