Instrumentation amplifier and offset DAC
========================================

The amplifier takes the PTAT difference of the sensor core between E1 and E8 and removes a
fixed base before most of its gain. A1 and A2 (opamp_n) are non-inverting stages with Rf,
Rg, Rf (80.2k, 42.8k, 80.2k), so G1 = 1 + 2 Rf/Rg = 4.75 and the first stage never carries
more than 4.75 times the largest difference (72 mV). A3 (opamp_p) is a difference stage
with R1 = 53.5k and R2 = 404k (G2 = 7.56). The offset pair R3 = 67.4k sets R2/R3 = 6. The inverting
side's R3 comes from VOFF and its match on the non-inverting side goes to VSS, so

    INA_OUT = VOCM + G2 (VA - VB) - (R2/R3) VOFF

and no divider node carries signal current through R3. The VOCM divider's 21.4k Thevenin
resistance is counted in the non-inverting R2, whose four segments are 95.8k against
101.1k on the inverting side. Every ratio is res_high_po_1p41 against res_high_po_1p41,
including the VOCM divider and the ends of the VOFF string. The 1.41 um width was chosen
for matching (see the offset page).

The offset DAC derives VOCM and VAG (0.6 V each) from VREF through separate dividers of
one unit above two (32.1k units of res_high_po_1p41 for VOCM, 30k units of
res_high_po_0p35 for VAG), and VOFF from a 16-tap string (1.42 mV a step at 2 uA). The tap picked by CODE[3:0]
goes through a tree of NMOS switches to an opamp_p follower, so no DC current flows through
a switch. One code step moves OUT by about 8.5 mV (1.3 C). The two bottom resistors of the
string set the typical corner on the nominal line (see the design failure notes).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 14 60

   * - pin
     - direction
     - description
   * - E1, E8
     - input
     - unit and eight-unit emitters of the sensor core
   * - VOCM, VOFF
     - input
     - output common mode and buffered offset tap from the offset DAC
   * - VBP, VBC
     - input
     - gates of the sensor core's cascoded PMOS mirror
   * - OUT
     - output
     - INA_OUT, 0.33 to 1.41 V over -40 to 125 C, loaded by the filter input

Offset codes
------------

``make codes`` sweeps the sensor core and the amplifier from -40 to 125 C at codes 0, 8 and
15 (benches/blocks/ina_codes.sp through benches/blocks/run, with the kit's tt, ss and ff model
sections) and takes the nonlinearity with
model/fit.py. It shows that the code does not bend the transfer, because no switch carries
DC current. Figures from the schematic:

.. list-table::
   :header-rows: 1
   :widths: 18 8 16 16 18

   * - crossing
     - code
     - INA_OUT at -40 C (V)
     - INA_OUT at 125 C (V)
     - nonlinearity (C)
   * - tt, 1.8 V
     - 0
     - 0.2662
     - 1.3495
     - 0.191
   * - tt, 1.8 V
     - 8
     - 0.3302
     - 1.4127
     - 0.186
   * - tt, 1.8 V
     - 15
     - 0.3862
     - 1.4680
     - 0.180
   * - ss, 1.62 V
     - 0
     - 0.2637
     - 1.3472
     - 0.191
   * - ss, 1.62 V
     - 8
     - 0.3296
     - 1.4122
     - 0.184
   * - ss, 1.62 V
     - 15
     - 0.3872
     - 1.4691
     - 0.175
   * - ff, 1.98 V
     - 0
     - 0.2684
     - 1.3515
     - 0.170
   * - ff, 1.98 V
     - 8
     - 0.3305
     - 1.4129
     - 0.165
   * - ff, 1.98 V
     - 15
     - 0.3849
     - 1.4666
     - 0.160

These are amplifier outputs before the filter, and every code stays inside the ADC's 0.25 to
1.55 V window. The table comes from the first channel's resistors and op-amps and has not
been rerun since the resistors moved to res_high_po_1p41 and the op-amp mirrors changed. The ss and ff rows use the kit's model sections without the high and low resistor and capacitor
settings of the ss_cold and ff_hot corners.
