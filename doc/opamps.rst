Op-amps
=======

pitmon uses two op-amp cells, both two-stage Miller amplifiers in hand-written SPICE.
opamp_n has a native NMOS input pair and serves as A1 and A2, whose inputs sit on the pnp
emitters. opamp_p has a pfet_01v8_lvt input pair and serves as A3, the VOFF follower and
the two filter integrators, whose inputs stay at 0.63 V or below. Both cells copy the 2 uA
unit of the sensor core from VBP and VBC with the same three devices as the core mirror
(two pfet_01v8_lvt w 4, l 8 in parallel and a w 8, l 2 cascode) and build their own bias
from that copy.

Both cells have the same ports.

.. list-table::
   :header-rows: 1
   :widths: 12 14 60

   * - pin
     - direction
     - description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - also the body of every NMOS and of the poly resistors
   * - VBP, VBC
     - input
     - gates of the sensor core's cascoded PMOS mirror
   * - INP, INN
     - input
     - non-inverting and inverting inputs
   * - OUT
     - output
     - second-stage output, Miller capacitor returned to the first-stage output

opamp_n
-------

The input pair is made of sky130_fd_pr__nfet_05v0_nvt devices, whose threshold near 0.06 V
lets the inputs reach 0.9 V at ss, -40 C, 1.62 V. Each input device is a stack of two
w 200, l 4 devices with a common gate, because l 4 is the longest bin of the native device
at a finger width of 10 um and a single device left too little first-stage gain at ff,
125 C. The load is a low-voltage cascoded pfet_01v8_lvt mirror. Its cascode gate comes
from a strongly inverted PMOS diode (xmpb) fed with 2 uA, which leaves 0.17 to 0.26 V
across xm3 and xm4. The second stage is a PMOS common-source device with an NMOS current
sink at 15 times the bias diode. xm6 is sized so that its source-gate voltage stays above
what xm4 and xm4c need at ff, 125 C, where the lvt threshold is lowest.

.. list-table::
   :header-rows: 1
   :widths: 16 28 18 10 30

   * - device
     - type
     - w/l (um)
     - current
     - function
   * - xmb_a, xmb_b, xmbc
     - pfet_01v8_lvt
     - 4/8 twice, 8/2
     - 2 uA
     - copy of the core unit
   * - xmbn
     - nfet_01v8_lvt
     - 16/4
     - 2 uA
     - NMOS bias diode
   * - xmnb, xmpb
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 16/4, 4/4
     - 2 uA
     - cascode gate bias (vpc)
   * - xmt_1, xmt_2
     - nfet_01v8_lvt
     - 16/4 each
     - 4 uA
     - tail
   * - xm1 and xm1s, xm2 and xm2s
     - nfet_05v0_nvt
     - 200/4 (nf 20), two in series
     - 2 uA
     - input pair, 1600 um2 per side
   * - xm3, xm4
     - pfet_01v8_lvt
     - 64/8
     - 2 uA
     - mirror
   * - xm3c, xm4c
     - pfet_01v8_lvt
     - 32/2
     - 2 uA
     - mirror cascodes
   * - xm6
     - pfet_01v8_lvt
     - 120/4 (nf 12)
     - 30 uA
     - second stage
   * - xm7
     - nfet_01v8_lvt
     - 240/4 (nf 15)
     - 30 uA
     - second-stage sink
   * - xrz
     - res_high_po
     - 1/31
     -
     - nulling resistor, about 10 kohm
   * - xcc
     - cap_mim_m3_1
     - 44 x 44
     -
     - Miller capacitor, 3.9 pF

A hand estimate of the input offset, from the design review's Avt of about 6 mV um for the
native device and 10.9 mV um for pfet_01v8_lvt, gives 0.15 mV for the pair and 0.24 mV for
the mirror (gm of the mirror about half that of the pair), or 0.28 mV in all. No mismatch
run was made for this page.

opamp_p
-------

The pfet_01v8_lvt input pair has its bodies on VDD. The body effect raises the pair's
threshold, which keeps the tail high enough above the input for the pair to stay in
saturation down to 0.15 V at ff, 125 C. The load is a low-voltage cascoded NMOS mirror
whose cascode gates sit on the NMOS bias diode (nbn). That diode is w/l 0.5, so the mirror
devices keep about 0.22 V under their cascodes. The tail and the second-stage load take
their gate from a PMOS diode (vbt) that follows VDD, and the second stage is an NMOS
common-source device referenced to VSS. Supply ripple therefore moves the tail and the load
together with VDD, which is where the cell's supply rejection comes from. The second-stage
load runs in weak inversion at l 8 to hold its output resistance near the top rail.

.. list-table::
   :header-rows: 1
   :widths: 16 28 18 10 30

   * - device
     - type
     - w/l (um)
     - current
     - function
   * - xmb_a, xmb_b, xmbc
     - pfet_01v8_lvt
     - 4/8 twice, 8/2
     - 2 uA
     - copy of the core unit
   * - xmbn1, xmbn2
     - nfet_01v8
     - 2/4
     - 2 uA
     - NMOS bias diode (nbn) and its copy into xmbp
   * - xmbp
     - pfet_01v8_lvt
     - 80/4
     - 2 uA
     - PMOS bias diode (vbt)
   * - xmt_1 to xmt_4
     - pfet_01v8_lvt
     - 80/4 each
     - 8 uA
     - tail
   * - xm1_a, xm1_b, xm2_a, xm2_b
     - pfet_01v8_lvt
     - 40/8, two in parallel per side
     - 4 uA
     - input pair, 640 um2 per side
   * - xm3, xm4
     - nfet_01v8_lvt
     - 16/4
     - 4 uA
     - mirror
   * - xm3c, xm4c
     - nfet_01v8_lvt
     - 16/2
     - 4 uA
     - mirror cascodes
   * - xm6_1 to xm6_4
     - nfet_01v8_lvt
     - 36/3 each
     - 24 uA
     - second stage
   * - xm7_1 to xm7_6
     - pfet_01v8_lvt
     - 320/8 each
     - 24 uA
     - second-stage load, 12 times xmbp
   * - xrz
     - res_high_po
     - 1/44
     -
     - nulling resistor, about 14 kohm
   * - xcc
     - cap_mim_m3_1
     - 33 x 33
     -
     - Miller capacitor, 2.2 pF

With Avt of 10.9 mV um the pair alone gives an offset sigma of about 0.43 mV (hand
estimate).

Block decks
-----------

The decks are in benches/blocks and run through ``make opamps``, one crossing of process,
temperature and supply per run. Each deck includes the sensor core, so the bias comes from
the real VBP and VBC on the same supply.

opamp_n_range places the cell in the first stage's own network (Rg 40 kohm from a set
source to INN, Rf 75 kohm to OUT) and loads OUT with A3's 50 kohm input in series with the
54 kohm Thevenin resistance of A3's input node, returned to 0.09 V, and 0.5 pF.
opamp_p_range uses an inverting 500 kohm / 500 kohm network with 2 pF. In both decks the
AC drive is on the set source and the open-loop gain is v(OUT)/(v(INP) - v(INN)) at 10 Hz
and 1 MHz.

The input range is swept with the output held at 0.6 V (opamp_n) or 0.9 V (opamp_p). It is
the window around the best point where the 10 Hz gain is at least 80 dB and the 1 MHz gain,
which tracks the tail current, is within 3 dB of its best. The output swing is found with
the input at 0.6 V and the output stepped by 50 mV. It is the range where the 10 Hz gain
stays at or above 80 dB. gain_db_min is the lowest gain over 0.25 to 0.95 V for opamp_n
and over 0.30 V to VDD - 0.15 V for opamp_p. opamp_p_range also measures the gain at
exactly VDD - 0.15 V (gain_db_top), which lies between grid points.

opamp_p_psrr runs the cell as a unity-gain follower at 0.6 V with 3 pF and puts 1 V of AC
on VDD. psrr_1mhz_db is -20 log10 of v(OUT)/v(VDD) at 1 MHz.

Results
-------

Every figure below comes from the schematic, in the runs of ``make opamps`` and in the same
decks at tt, 27 C, 1.8 V. The input sweep spans 0.10 to 1.20 V for opamp_n and 0.05 to
1.15 V for opamp_p, so a value at either end means the range reaches at least that far.

.. list-table::
   :header-rows: 1
   :widths: 20 22 20 12 14 12

   * - deck
     - crossing
     - figure
     - value
     - aim
     - source
   * - opamp_n_range
     - ss, -40 C, 1.62 V
     - icmr_low_v, icmr_high_v
     - 0.275, 0.900 V
     - 0.40, 0.85 V
     - schematic
   * - opamp_n_range
     - ss, -40 C, 1.62 V
     - gain_db_min
     - 89.3 dB
     - 80 dB
     - schematic
   * - opamp_n_range
     - ss, -40 C, 1.62 V
     - swing_low_v, swing_high_v
     - 0.10, 1.40 V
     - 0.25, 0.95 V
     - schematic
   * - opamp_n_range
     - ff, 125 C, 1.62 V
     - icmr_low_v, icmr_high_v
     - 0.10, 1.00 V
     - 0.40, 0.85 V
     - schematic
   * - opamp_n_range
     - ff, 125 C, 1.62 V
     - gain_db_min
     - 81.9 dB
     - 80 dB
     - schematic
   * - opamp_n_range
     - ff, 125 C, 1.62 V
     - swing_low_v, swing_high_v
     - 0.20, 1.30 V
     - 0.25, 0.95 V
     - schematic
   * - opamp_n_range
     - tt, 27 C, 1.8 V
     - icmr, gain_db_min, swing
     - 0.175 to 1.20 V, 88.9 dB, 0.10 to 1.55 V
     -
     - schematic
   * - opamp_p_range
     - ss, -40 C, 1.62 V
     - icmr_low_v, icmr_high_v
     - 0.05, 0.775 V
     - 0.30, 0.63 V
     - schematic
   * - opamp_p_range
     - ss, -40 C, 1.62 V
     - gain_db_min, swing
     - 87.0 dB, 0.10 to 1.50 V
     - 80 dB
     - schematic
   * - opamp_p_range
     - ff, 125 C, 1.62 V
     - icmr_low_v, icmr_high_v
     - 0.15, 1.15 V
     - 0.30, 0.63 V
     - schematic
   * - opamp_p_range
     - ff, 125 C, 1.62 V
     - gain_db_min, swing
     - 78.8 dB, 0.15 to 1.45 V
     -
     - schematic
   * - opamp_p_range
     - ss, 125 C, 1.62 V
     - gain_db_top, swing
     - 81.1 dB, 0.15 to 1.45 V
     - 80 dB at 1.47 V
     - schematic
   * - opamp_p_range
     - tt, 27 C, 1.8 V
     - icmr, gain_db_min, swing
     - 0.05 to 1.125 V, 84.6 dB, 0.15 to 1.65 V
     -
     - schematic
   * - opamp_p_psrr
     - tt, 27 C, 1.8 V
     - psrr_1mhz_db
     - 39.4 dB
     - 20 dB
     - schematic
   * - opamp_p_psrr
     - ss, -40 C, 1.62 V
     - psrr_1mhz_db
     - 40.1 dB
     - 20 dB
     - schematic
   * - opamp_p_psrr
     - ff, 125 C, 1.62 V
     - psrr_1mhz_db
     - 36.9 dB
     - 20 dB
     - schematic
   * - opamp_p_psrr
     - ff, 125 C, 1.98 V
     - psrr_1mhz_db
     - 38.2 dB
     - 20 dB
     - schematic

Every aim in the table is met at the crossings it applies to. The 80 dB gain at VDD - 0.15 V is
required at ss, 125 C, 1.62 V only. At ff, 125 C, 1.62 V opamp_p gives 78.8 dB at 1.47 V,
below 80 dB, and keeps 80 dB up to 1.45 V, which is above the 1.41 V that OUT reaches.

Supply current, loop gain and bandwidth were checked in hand runs with scratch decks that
are not part of the project. They are schematic figures and are given here only as a
guide. The stability bench, not these runs, covers phase margin.

.. list-table::
   :header-rows: 1
   :widths: 14 40 22 24

   * - cell
     - run
     - crossing
     - value
   * - opamp_n
     - supply current, output at 0.6 V, unloaded
     - ss -40 C 1.62 V, tt, ff 125 C 1.62 V, ff 125 C 1.98 V
     - 38.5, 38.8, 39.0, 39.2 uA
   * - opamp_p
     - supply current, unity-gain follower at 0.6 V
     - the same four
     - 31.4, 33.4, 34.5, 35.3 uA
   * - opamp_n
     - loop gain of A1 in the first stage, series injection at INN
     - tt, 27 C, 1.8 V
     - 80 dB at 1 Hz, crossover 0.67 MHz, 97 degrees
   * - opamp_n
     - the same
     - ff, 125 C, 1.62 V
     - 75 dB at 1 Hz, crossover 0.51 MHz, 96 degrees
   * - opamp_p
     - unity-gain loop with 3 pF, series injection at INN
     - ss -40 C 1.62 V, tt, ff 125 C 1.62 V, ff 125 C 1.98 V
     - crossover 4.5, 4.0, 3.2, 3.4 MHz, 66, 65, 62, 63 degrees

The A1 crossover corresponds to a gain-bandwidth of about 1.9 MHz at tt, since the feedback
factor of the first stage is 0.35. opamp_p reaches 3.2 to 4.5 MHz in unity gain, short of
the 5 MHz aim. The filter's settling within 1.5 us has not been checked against it here.
