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
opamp_p mirror is nfet_01v8_lvt at w/l 2.7. opamp_p takes the sizes of its pair and mirror as
instance parameters. The filter op-amps and the VOFF follower keep the small sizes (pair
w 40, l 8 and mirror w 16, l 6), because their loops cross over at 2.4 to 3.9 MHz, and a
larger mirror or pair put a pole close to that. A3 runs a pair of w 80, l 8 and a mirror of
w 40, l 15, since its loop crosses over near 0.3 MHz. What remains in opamp_n is mostly its
native pair, and a doubled native pair cost A1 and A2 about 28 degrees (see the design
failure notes).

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
   :widths: 28 18 27 27

   * - source
     - first channel (mV)
     - A3 at the filter sizes (mV)
     - A3 at its own sizes (mV)
   * - sensor core (mirror and pnp)
     - 0.26
     - 0.13 / 0.13
     - 0.13 / 0.13
   * - A1
     - 0.33
     - 0.27 / 0.26
     - 0.25 / 0.26
   * - A2
     - 0.40
     - 0.26 / 0.27
     - 0.26 / 0.27
   * - A3
     - 0.56
     - 0.43 / 0.41
     - 0.18 / 0.19
   * - VOFF follower
     - 0.22
     - 0.15 / 0.16
     - 0.18 / 0.16
   * - resistor networks
     - 0.54
     - 0.14 / 0.14
     - 0.14 / 0.14
   * - total
     - 0.95
     - 0.65 / 0.63
     - 0.47 / 0.48

Every figure is from the schematic. The first channel's column is from 40 samples. The
other two columns give 200 samples (seeds 1 to 200, ``make offset``) before the slash and
1000 samples (seeds 1 to 1000, the same script with ``--samples 1000``) after it. The middle
column is the netlist in which every opamp_p had the pair and mirror of the filter op-amps,
and the last one is the present netlist. The total is 0.47 mV over 200 samples and 0.48 mV
over 1000, within the plan's 0.55 mV.

Giving the devices of opamp_p their sizes as expressions changed the order of the kit's
mismatch draws, so seeds 1 to 200 gave other samples for every block, opamp_n and the core
included. The unchanged circuit then read 0.58 mV in place of 0.65 mV. The two figures show
how far a 200-sample total can move, which is why the 1000-sample runs are given as well.

Sizes tried
-----------

The runs below are ``make offset``'s script at 100 samples (seeds 1 to 100, schematic)
with the sizes given on the A3 and VOFF follower instances, and the stability bench at the
corners named (extracted core, other blocks schematic). Pair sizes are the width of each of
the four devices at l 8, mirror sizes w/l of xm3 and xm4. With both op-amps at the filter
sizes these seeds give 0.405 mV for A3, 0.183 mV for the follower and 0.560 mV in total, and
the margins are 84.6 degrees for A3 and 75.1 for the follower at tt, 62.2 for the follower
at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 26 26 10 10 10 18

   * - A3 pair, mirror
     - follower pair, mirror
     - A3 (mV)
     - follower (mV)
     - total (mV)
     - margin (degrees)
   * - 80, 16/6
     - 80, 16/6
     - 0.331
     - 0.149
     - 0.510
     - follower 66.4 at tt, 55.6 at ff_hot (run with A3 at 80, 40/15)
   * - 40, 32/12
     - 40, 32/12
     - 0.270
     - 0.126
     - 0.452
     - follower 59.3 at tt (run with A3 at 80, 32/12)
   * - 80, 40/15
     - 40, 20/7.5
     - 0.190
     - 0.159
     - 0.431
     - follower 70.6 at tt, 57.8 at ff_hot
   * - 80, 32/12
     - 80, 32/12
     - 0.209
     - 0.097
     - 0.423
     - follower 55.8 at tt, A3 76.4 at tt
   * - 80, 32/12
     - 40, 16/6
     - 0.209
     - 0.183
     - 0.450
     - A3 76.4, 76.4 and 75.4 at tt, ss_cold and ff_hot
   * - 80, 40/15
     - 40, 16/6
     - 0.190
     - 0.183
     - 0.441
     - A3 74.3, 74.5 and 73.0
   * - 80, 48/18
     - 40, 16/6
     - 0.179
     - 0.183
     - 0.436
     - A3 72.0, 72.4 and 70.4
   * - 100, 40/15
     - 40, 16/6
     - 0.175
     - 0.183
     - 0.438
     - A3 71.8, 72.0 and 70.0
   * - 120, 48/18
     - 40, 16/6
     - 0.153
     - 0.183
     - 0.431
     - A3 67.0, 67.5 and 64.6

The follower is a unity-gain loop that crosses over at 2.4 to 3.9 MHz, so every larger size
took it below 60 degrees at tt or ff_hot, and it keeps the filter sizes (see the design
failure notes). A3 has room to grow. A3 was given a pair of w 80, l 8 (1280 um2 a side) and
a mirror of w 40, l 15 (600 um2), which keeps it above 73 degrees at every corner. Each
larger step bought 0.01 to 0.04 mV of A3's share for 2 to 8 degrees.

Mismatch run
------------

``make mismatch`` runs the linearity bench at tt with 32 mismatch samples (seeds 1 to 32,
``-j`` from JOBS, 4 by default) outside CI and prints a table per sample from
benches/blocks/mismatch_table.py. The input-referred offset is the sigma of the lowest
output divided by the total gain, and in degrees the sigma of the lowest output divided by
6.55 mV/C.

The run below is ``make mismatch`` at commit 8915c31 (linearity bench, tt, 32 samples,
seeds 1 to 32, extracted sensor core, other blocks schematic, 146 CPU minutes). Every sample
ran, and no log of its DC or filter deck holds a stepping line. The nominal run of the same
command gave 0.3299 V and 1.4112 V, 1.0813 V of span and 0.165 C of nonlinearity.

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

Both three-sigma ends lie inside the 0.25 to 1.55 V window. The extreme samples are
0.2834 V (seed 17) and 1.4429 V (seed 7), and the largest nonlinearity of a sample is
0.256 C (seed 14). The sigma of the lowest output gives an input-referred offset of
0.549 mV, or 3.01 C, at the plan's 0.55 mV with no margin to spare. The operating-point
breakdown above gives 0.47 mV over 200 samples and 0.48 mV over 1000. The code range of
-10.4 to +9.1 C covers 3.4 sigma on the low side and 3.0 sigma on the high side.

The two runs differ mostly by sampling. A sigma taken from 32 samples has a spread of about
13 % (one sigma), and split into 34 sets of 29 samples the 1000 operating points gave
totals from 0.32 to 0.63 mV, with a median of 0.48 mV. Both draw from the same seeds but in
different netlists, so their samples differ. In this run the amplifier's DC output at
-40 C has a sigma of 19.0 mV, and the filter's own offset at OUT (lowest output less
amplifier output) one of 2.9 mV.

The same seeds in the earlier run of this target, on the operating-point starts that
preceded direct convergence, gave 0.57 mV over 29 samples (samples 2, 25 and 26 failed).
The lowest outputs of the 29 samples common to both runs agree within 0.3 mV, and the three that now run
(0.3142, 0.3133 and 0.3204 V) lie near the mean and lower the sigma.

.. csv-table:: Lowest and highest output per sample (V)
   :header: sample, lowest, highest
   :widths: 10, 15, 15

   1, 0.3059, 1.3951
   2, 0.3142, 1.4038
   3, 0.3449, 1.4153
   4, 0.3217, 1.4054
   5, 0.3103, 1.3971
   6, 0.3468, 1.4350
   7, 0.3595, 1.4429
   8, 0.3557, 1.4275
   9, 0.3439, 1.4110
   10, 0.3044, 1.3936
   11, 0.3379, 1.4124
   12, 0.2951, 1.3847
   13, 0.3165, 1.3937
   14, 0.3308, 1.4226
   15, 0.3053, 1.3857
   16, 0.3351, 1.4172
   17, 0.2834, 1.3617
   18, 0.3257, 1.4150
   19, 0.3466, 1.4363
   20, 0.3070, 1.3834
   21, 0.3301, 1.4149
   22, 0.3319, 1.4119
   23, 0.3321, 1.4238
   24, 0.3368, 1.4261
   25, 0.3133, 1.4035
   26, 0.3204, 1.4123
   27, 0.3474, 1.4288
   28, 0.3371, 1.4114
   29, 0.3573, 1.4364
   30, 0.3346, 1.4081
   31, 0.2953, 1.3742
   32, 0.3458, 1.4137

The run above used the earlier linearity filter deck, whose two filter instances took the
two input levels, so under mismatch its transfer mixed the offsets of two filters. The deck
now drives one filter at both levels in turn (Clocked testbenches, One filter a sample), and
``make mismatch`` was run again at commit d43938c (linearity bench, tt, seeds 1 to 32,
extracted sensor core, other blocks schematic). Every sample ran, and no log holds a stepping
line. The nominal run gave 0.3299 V and 1.4111 V, 1.0812 V of span and 0.161 C of
nonlinearity.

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

The input-referred offset sigma is 0.504 mV (2.76 C), against 0.549 mV in the run above. The
filter's own offset at OUT (lowest output less amplifier output at -40 C) has a sigma of
2.33 mV, against 2.9 mV from two instances, close to the factor of 1.27 that the mix of two
filters predicts. The amplifier's DC output at -40 C has a sigma of 18.3 mV. The extreme
samples are 0.2955 V (seed 25) and 1.4471 V (seed 4), and the largest nonlinearity of a
sample is 0.230 C (seed 14). With a code step of 7.97 mV (1.22 C, Channel model) the codes
move the reading at 27 C from -9.9 to +8.3 C, which is 3.6 and 3.0 sigma of the untrimmed
offset.

.. csv-table:: Lowest and highest output per sample, one filter a sample (V)
   :header: sample, lowest, highest
   :widths: 10, 15, 15

   1, 0.3139, 1.4020
   2, 0.3475, 1.4325
   3, 0.3325, 1.4116
   4, 0.3764, 1.4471
   5, 0.3447, 1.4164
   6, 0.3576, 1.4438
   7, 0.3207, 1.3958
   8, 0.3524, 1.4192
   9, 0.3453, 1.4087
   10, 0.3435, 1.4192
   11, 0.3403, 1.4176
   12, 0.3304, 1.4101
   13, 0.3258, 1.3953
   14, 0.3303, 1.4196
   15, 0.3048, 1.3760
   16, 0.3415, 1.4178
   17, 0.3172, 1.3994
   18, 0.3111, 1.3966
   19, 0.3267, 1.4110
   20, 0.3409, 1.4150
   21, 0.3540, 1.4398
   22, 0.3231, 1.4076
   23, 0.3262, 1.4091
   24, 0.3024, 1.3856
   25, 0.2955, 1.3820
   26, 0.3041, 1.3834
   27, 0.3362, 1.4222
   28, 0.3088, 1.3938
   29, 0.3230, 1.4028
   30, 0.3335, 1.4095
   31, 0.3252, 1.4112
   32, 0.3210, 1.3995

Headroom
--------

benches/blocks/headroom.py (``make headroom``) solves the operating point of the sensor
core, the offset DAC and the amplifier at each corner and crossing, at the corner's own
temperature, and lists vds, vdsat and their difference for every MOS of the four op-amps
and of the core. Because the corners' temperatures reach both ends of the range, the
amplifier output stands at 0.33 V in the cold runs and at 1.41 V in the hot ones. The lower
device of each stacked input device of opamp_n (xm1s, xm2s) is left out, since it runs in
triode by design as part of one long device. The script exits with an error when any
device is within 50 mV of its vdsat. The table is from ``make headroom`` on the present
netlist (schematic).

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
     - none
   * - ss, -40 C, 1.62 V, low passives
     - A1 xm3
     - 53
     - none
   * - ff, 125 C, 1.62 V, high passives
     - A2 xm3c
     - 58
     - none
   * - ff, 125 C, 1.62 V, low passives
     - A3 xm4c
     - 58
     - none
   * - ss, 125 C, 1.62 V, high passives
     - A1 xm3
     - 64
     - none

Every op-amp device keeps at least 53 mV at every corner and crossing. A3's larger mirror
keeps at least 74 mV on xm3 and xm4 (ff_hot), 1 mV less than at the filter sizes. The bias copies
(xmb_a, xmb_b with xmbc_a, xmbc_b) are built of the core mirror's own halves (w 8, l 20 and
w 12, l 1), so they carry the core's 2 uA at the core's margins, at least 72 mV on the
halves over -40 to 125 C. The core's devices keep at least 70 mV (sensor core page).

In opamp_n the margins of xm3 and xm3c trade against each other through xmpb. Their sum at
ff, 125 C is set by the mirror's gate-source voltage less its vdsat, about 0.23 V at w/l
1.7, and the split by xmpb (w 4, l 5.7) leaves 53 mV on xm3 at ss, -40 C and 53 mV on xm3c
at ff, 125 C, 1.98 V. xm6 at w/l 20 keeps o1 low enough for xm4c at ff, 125 C and high
enough for the input range at ss, -40 C.

Stability
---------

The stability bench passes at every corner and crossing with no failure line in its log.
The lowest margin is that of filter op-amp B in phase 1: 66.2 degrees at tt, 72.5 at
ss_cold and 56.8 at ff_hot (``signoff run signoff/pitmon.toml``, extracted core, other
blocks schematic), and 56.5 at ff, 125 C, 1.62 V with low passives (crossing record). Every
other loop is above 60 degrees at every corner. A3 keeps 72.9 to 74.5 degrees at tt,
ss_cold and ff_hot and 73.2 to 74.5 at the four crossings with its larger pair and mirror,
against about 85 degrees at the filter sizes (stability bench, extracted core, other blocks
schematic). Filter op-amp B stays under 60 degrees at
the fast, hot corners, because a larger Miller capacitor or a faster second stage would cost
settling time within the phase or supply current, and was not taken.

Planted fault
-------------

tests/faults/opamp_compensation.patch draws the Miller capacitor of opamp_p at a tenth of
its area. It is listed as a fault on the row pm_filter2_phase2. On a patched copy the
stability bench (schematic) gave -30.0 degrees for that row at tt and -24.5 degrees at
ss_cold, and every opamp_p loop fell below 25 degrees. At ff_hot the patched run failed on
the gmin stepping line like the clean one, and its loop data give -35.0 degrees.
