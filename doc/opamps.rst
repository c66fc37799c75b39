Op-amps
=======

pitmon uses two op-amp cells, both two-stage Miller amplifiers in hand-written SPICE.
opamp_n has a native NMOS input pair and serves as A1 and A2, whose inputs sit on the pnp
emitters. opamp_p has a pfet_01v8_lvt input pair and serves as A3, the VOFF follower and
the two filter integrators, whose inputs stay at 0.63 V or below. Both cells copy the 2 uA
unit of the sensor core from VBP and VBC with the core's own halves (two pfet_01v8_lvt
w 8, l 20 in parallel and two w 12, l 1 cascode halves) and build their own bias from that
copy, so the copy carries 2 uA at the core's margins.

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
125 C. The load is a low-voltage cascoded pfet_01v8_lvt mirror at w/l 1.7 and l 20, in
strong inversion for a low offset. Its cascode gate comes from a strongly inverted PMOS
diode (xmpb) fed with 2 uA, which leaves 0.21 to 0.31 V across xm3 and xm4. The mirror's
gate-source voltage must hold both xm3 and its cascode xm3c in saturation. At ff, 125 C
that leaves about 0.1 V to share between their margins, and xmpb is sized to split it. The
second stage is a PMOS common-source device with an NMOS current sink at 15 times the bias
diode. xm6 is sized so that its source-gate voltage stays above what xm4 and xm4c need at
ff, 125 C, where the lvt threshold is lowest, while the input device xm2 below o1 stays in
saturation up to 0.82 V at ss, -40 C.

.. list-table::
   :header-rows: 1
   :widths: 16 28 18 10 30

   * - device
     - type
     - w/l (um)
     - current
     - function
   * - xmb_a, xmb_b, xmbc_a, xmbc_b
     - pfet_01v8_lvt
     - 8/20 twice, 12/1 twice
     - 2 uA
     - copy of the core unit
   * - xmbn
     - nfet_01v8_lvt
     - 16/4
     - 2 uA
     - NMOS bias diode
   * - xmnb, xmpb
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 16/4, 4/5.7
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
     - 34/20
     - 2 uA
     - mirror
   * - xm3c, xm4c
     - pfet_01v8_lvt
     - 32/2
     - 2 uA
     - mirror cascodes
   * - xm6
     - pfet_01v8_lvt
     - 80/4 (nf 8)
     - 30 uA
     - second stage
   * - xm7
     - nfet_01v8_lvt
     - 480/8 (nf 30)
     - 30 uA
     - second-stage sink
   * - xrz
     - res_high_po_0p69
     - 0.69/21.07
     -
     - nulling resistor, 10.5 kohm
   * - xcc
     - cap_mim_m3_1
     - 44 x 44
     -
     - Miller capacitor, 3.9 pF; the side is the instance parameter miller_side

The kit's threshold mismatch is 10.9 mV um for pfet_01v8_lvt, 5.5 mV um for
nfet_01v8_lvt and 3.4 mV um for nfet_01v8. The offset of A1 and A2 in place is 0.26 mV
sigma each (offset breakdown at tt, 200 samples, schematic), against 0.33 and 0.40 mV with
the first mirror (w 64, l 8 in weak inversion). Most of what remains is the native pair.

The side of the Miller capacitor is the instance parameter miller_side, 44 by default, which
every op-amp of the channel keeps. The process-corner monitor's follower drives the ADC's
2 pF at unity gain and uses 62 (7.7 pF) for 55 degrees at 125 C (Monitor follower phase
margin at 125 C, in the design failures).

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

The mirror is kept at w/l 2.7, because a lower w/l raised the pair's drains and cut the
input range at ff, 125 C. The sizes of the mirror and the pair are instance parameters,
since the loops that the cell closes differ about tenfold in speed. The filter integrators and
the VOFF follower cross over at 2.4 to 3.9 MHz, where a larger mirror or pair costs them
phase margin (7 to 10 degrees for a mirror of w 20, l 10 in the filter), so they use the
defaults. A3 crosses over near 0.3 MHz and takes twice the pair area and six times the
mirror area for a lower offset.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 46

   * - parameter
     - default
     - A3
     - sets
   * - pair_width
     - 40
     - 80
     - width of each of the four input devices (xm1_a to xm2_b)
   * - pair_length
     - 8
     - 8
     - their length
   * - mirror_width
     - 16
     - 40
     - width of xm3 and xm4
   * - mirror_length
     - 6
     - 15
     - their length

.. list-table::
   :header-rows: 1
   :widths: 16 28 18 10 30

   * - device
     - type
     - w/l (um)
     - current
     - function
   * - xmb_a, xmb_b, xmbc_a, xmbc_b
     - pfet_01v8_lvt
     - 8/20 twice, 12/1 twice
     - 2 uA
     - copy of the core unit
   * - xmbn1, xmbn2
     - nfet_01v8
     - 2.15/4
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
     - pair_width/pair_length, two in parallel per side
     - 4 uA
     - input pair, 640 um2 per side by default
   * - xm3, xm4
     - nfet_01v8_lvt
     - mirror_width/mirror_length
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
     - res_high_po_0p69
     - 0.69/30.04
     -
     - nulling resistor, 14.7 kohm
   * - xcc
     - cap_mim_m3_1
     - 33 x 33
     -
     - Miller capacitor, 2.2 pF

The offset of A3 in place is 0.47 mV sigma at its own sizes, against 1.02 mV at the
defaults, and that of the VOFF follower is 0.96 mV (offset breakdown at tt, 1000 samples,
schematic). The first mirror (w 16, l 4) gave 1.38 and 1.34 mV.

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
and 1 MHz. ``make opamps`` runs opamp_p_range at the default sizes and again at those of
A3, which it reads from the amplifier's netlist. benches/blocks/run puts them in place of
$SIZES on the cell's instance line.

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
     - 0.275, 0.825 V
     - 0.40, 0.85 V
     - schematic
   * - opamp_n_range
     - ss, -40 C, 1.62 V
     - gain_db_min
     - 87.8 dB
     - 80 dB
     - schematic
   * - opamp_n_range
     - ss, -40 C, 1.62 V
     - swing_low_v, swing_high_v
     - 0.10, 1.35 V
     - 0.25, 0.95 V
     - schematic
   * - opamp_n_range
     - ff, 125 C, 1.62 V
     - icmr_low_v, icmr_high_v
     - 0.10, 0.825 V
     - 0.40, 0.85 V
     - schematic
   * - opamp_n_range
     - ff, 125 C, 1.62 V
     - gain_db_min
     - 79.1 dB
     - 80 dB
     - schematic
   * - opamp_n_range
     - ff, 125 C, 1.62 V
     - swing_low_v, swing_high_v
     - 0.30, 1.20 V
     - 0.25, 0.95 V
     - schematic
   * - opamp_n_range
     - tt, 27 C, 1.8 V
     - icmr, gain_db_min, swing
     - 0.20 to 1.10 V, 87.4 dB, 0.15 to 1.50 V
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
     - 0.175, 1.15 V
     - 0.30, 0.63 V
     - schematic
   * - opamp_p_range
     - ff, 125 C, 1.62 V
     - gain_db_min, swing
     - 78.4 dB, 0.15 to 1.45 V
     -
     - schematic
   * - opamp_p_range
     - ss, 125 C, 1.62 V
     - gain_db_top, swing
     - 80.8 dB, 0.15 to 1.45 V
     - 80 dB at 1.47 V
     - schematic
   * - opamp_p_range
     - tt, 27 C, 1.8 V
     - icmr, gain_db_min, swing
     - 0.05 to 1.125 V, 84.5 dB, 0.15 to 1.65 V
     -
     - schematic
   * - opamp_p_range, A3 sizes
     - ss, -40 C, 1.62 V
     - icmr, gain_db_min, swing
     - 0.05 to 0.80 V, 86.3 dB, 0.10 to 1.50 V
     - 0.30, 0.63 V, 80 dB
     - schematic
   * - opamp_p_range, A3 sizes
     - ff, 125 C, 1.62 V
     - icmr, gain_db_min, swing
     - 0.175 to 1.15 V, 78.6 dB, 0.15 to 1.45 V
     - 0.30, 0.63 V
     - schematic
   * - opamp_p_range, A3 sizes
     - ss, 125 C, 1.62 V
     - gain_db_top, swing
     - 80.7 dB, 0.15 to 1.45 V
     - 80 dB at 1.47 V
     - schematic
   * - opamp_p_range, A3 sizes
     - tt, 27 C, 1.8 V
     - icmr, gain_db_min, swing
     - 0.05 to 1.15 V, 84.0 dB, 0.15 to 1.65 V
     -
     - schematic
   * - opamp_p_psrr
     - tt, 27 C, 1.8 V
     - psrr_1mhz_db
     - 40.4 dB
     - 20 dB
     - schematic
   * - opamp_p_psrr
     - ss, -40 C, 1.62 V
     - psrr_1mhz_db
     - 40.9 dB
     - 20 dB
     - schematic
   * - opamp_p_psrr
     - ff, 125 C, 1.62 V
     - psrr_1mhz_db
     - 38.0 dB
     - 20 dB
     - schematic
   * - opamp_p_psrr
     - ff, 125 C, 1.98 V
     - psrr_1mhz_db
     - 39.3 dB
     - 20 dB
     - schematic

Two aims of opamp_n are now missed by a small amount. Its input range ends at 0.825 V at
both crossings, short of the 0.85 V aim but above the 0.822 V that E1 reaches at ss, -40 C,
1.62 V. At ff, 125 C, 1.62 V it gives 79.1 dB at a 0.25 V output and 80 dB from 0.30 V up,
which is the lowest level of A2's output (0.295 V at ff_hot). Both follow from the
strongly inverted load mirror (see the design failure notes). Every other aim is met at the
crossings it applies to. The 80 dB gain at VDD - 0.15 V is required at ss,
125 C, 1.62 V only. At ff, 125 C, 1.62 V opamp_p gives 78.4 dB at 1.47 V (78.6 dB at A3's
sizes), below 80 dB, and keeps 80 dB up to 1.45 V, which is above the 1.41 V that OUT
reaches. A3's sizes move the input range and the swing by at most one grid step.

Supply current, loop gain and bandwidth were checked in hand runs with scratch decks that
are not part of the project, on the first sizes of the cells, and were not rerun after the
offset changes. The bias currents are unchanged. They are schematic figures and are given
here only as a guide. The stability bench, not these runs, covers phase margin.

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
