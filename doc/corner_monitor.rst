Process-corner monitor
======================

corner_monitor (circuits/corner_monitor.spice) reads whether the die's NMOS and PMOS are
slow, typical or fast. Each sense device runs diode-connected at a low current density, where
its gate-source voltage carries its threshold. Its current is a cascoded copy of the sensor
core's mirror, so the reading neither follows VDD nor depends on a resistor. A transmission
gate selects one reading into an opamp_n follower, which drives PMON into the chip's ADC.
The temperature drift of both readings is taken out with the die temperature, which the
channel itself provides.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - part
     - devices
     - sizing
   * - NMOS sense
     - nfet_01v8, w 100, l 1 (10 fingers), gate on drain, at 2 uA
     - 100 um2 for 0.44 mV sigma; weak inversion
   * - PMOS sense
     - pfet_01v8, w 40, l 0.15 (4 fingers), gate and drain on VSS, body on its source, at 6.5 uA
     - the minimum length, whose corner step is 65 mV; the current keeps the reading within 0.30 to 0.86 V
   * - current copies
     - pfet_01v8_lvt with gates on VBP: w 8, l 10 for the NMOS (2 uA), w 6, l 2.5 for the
       PMOS (6.5 uA), w 1.7, l 2.5 for the follower's bias (1.8 uA); each with a cascode at
       the core's density (w 24, l 1 for 2 uA) on VBC
     - the NMOS copy keeps the core unit's w/l in a quarter of its area (1.1 % sigma); the
       others are small, since their accuracy hardly matters
   * - enable switches
     - pfet_01v8, l 0.5, w 2 (w 6 for the PMOS branch), between each copy and its cascode,
       gate from a slow inverter (stacked long devices into 5 pF, about 2 us an edge)
     - no gate on VBP or VBC moves, and the cascodes' sources stay near their level when off
   * - charge return
     - pfet_01v8_lvt, w 8, l 2.5, gate on VBP, source and drain on a node that rises as the
       copies start
     - takes back on VBP the inversion charge that the copies give up
   * - select
     - two transmission gates, w 1, l 0.5
     - PSEL low reads the NMOS, high the PMOS
   * - follower bias
     - one copy unit into an NMOS mirror and a copy of the core's reference branch, giving
       local VBP and VBC
     - the follower's own bias copies never sit on the core's VBP
   * - follower
     - opamp_n at unity gain, Miller capacitor side 62 (7.7 pF, twice the default area)
     - 55 degrees with the ADC's 2 pF at 125 C and low passives
   * - supply switch
     - pfet_01v8, w 20, l 0.5, VDD to the follower's supply
     - cuts the output stage, whose gate floats once the bias stops

With PEN low, the copies, the follower's bias and its supply are cut, the sense nodes, the
follower's supply and its local bias nodes are pulled to VSS, and an NMOS holds PMON at VSS.

Switching
---------

A copy that stops conducting goes from saturation to no drain-source voltage, and its
inversion charge grows by about a third. A PMOS cascode whose source rises to VDD when its
branch is cut is fully inverted. Both charges come from VBP and VBC, which set every bias of
the channel. The channel's output is moved by the net charge that reaches VBP and VBC more
than by the peak it causes. With the same 2.5 mV peak on VBP at ff, 125 C, a monitor whose
net charge on VBP was a tenth (0.3 against 3.1 mV us) moved OUT by 0.006 C against 0.025 C
(scratch runs of the schematic with the extracted core, Monitor switching disturbs the
channel, in the design failures). So the switches sit between
copy and cascode, the copies are as small as their accuracy allows, and a PMOS on VBP whose
source and drain rise as the copies start takes back their charge. The slow edges keep the
peak low as well. The channel's row monitor_coupling holds the result at every corner.

Sense geometry
--------------

The kit's corners move the threshold of a long device by about 15 mV (NMOS) and 10 mV
(PMOS). The figures of this paragraph come from scratch runs of the devices alone (the
kit's models, one deck a corner and temperature, outside the project). At a low current
density the gate-source voltage falls by 1 to 2.5 mV/C, so an error
of 1.5 C in the temperature used for the typical line moves the index by 1.5 times the drift
over the step. A long PMOS was set aside. At l 16 and 1 uA its step is 10.2 mV and its drift
1.32 mV/C, which gives 0.19 of an index for 1.5 C and 0.29 for a 3 % change of IREF, and its
reading of 1.2 to 1.3 V is above both the follower's input range (0.9 V at ss, -40 C,
1.62 V) and the copy's headroom at 1.62 V. At the minimum length the PMOS step is 65 mV, and
drift, IREF and mismatch shrink against it. A short NMOS was set aside because its ff step
changes with temperature (index 0.52 at 125 C, w 400, l 0.15), while at l 1 the ss and ff
indexes stay within 0.02 of -1 and +1 from -40 to 125 C at 1.8 V and 2 uA.

The steps to the slow corner were fixed before the block was designed, from the sense devices
alone at their geometry and current (benches/monitor/devices.sp, ``make monitor-constants``
at commit a7295d4, 27 C, the kit's device models):

==========  ===============  ===============  ================  =================
corner      NMOS VGS (mV)    NMOS step (mV)   PMOS VSG (mV)     PMOS step (mV)
==========  ===============  ===============  ================  =================
tt          472.93           0                614.89            0
ss_high     488.24           +15.31           679.76            +64.87
ff_low      457.64           -15.29           539.55            -75.34
sf_low      445.72           -27.21           680.76            +65.88
fs_high     500.19           +27.26           549.44            -65.45
==========  ===============  ===============  ================  =================

SN is 15.31 mV and SP 64.87 mV. The sf corner makes the NMOS fast and the PMOS slow, and fs
the reverse. The kit's sf and fs move the NMOS further than ss and ff do, so those indexes
read about 1.8.

Typical lines
-------------

The monitor at tt, 1.8 V and 2 uA, run at eight temperatures from -40 to 125 C and fitted
with straight lines (``make monitor-constants`` at commit a7295d4), reads

    VN0(T) = 473.39 mV - 0.9662 mV/C x (T - 27 C)

    VP0(T) = 620.71 mV - 2.4390 mV/C x (T - 27 C)

benches/monitor/lines.inc holds SN, SP and the lines, written by
benches/blocks/monitor_constants.py from those two runs, and the benches read it.

Budgets
-------

Each index has half a step (0.5) to the decode's thresholds. Its parts, from the monitor's
configuration in the CI run at commit 42fc0a6 (monitor schematic, extracted sensor core):

======================================  ==========  ==========  ======
part                                    NMOS        PMOS        budget
======================================  ==========  ==========  ======
1.5 C error in T                        0.095       0.056       0.2
mismatch, 3 sigma of 30 samples         0.111       0.084       0.15
VDD 1.62 or 1.98 V, IREF +-3 %          0.100       0.039       0.05
======================================  ==========  ==========  ======

The last row is the largest index at tt and 27 C over the four combinations of supply and
IREF, nearly all of it from IREF. The NMOS takes 0.05 more than its share there, which the
spare of 0.1 covers. The mismatch row holds the sense device, its copy and the
follower together. The follower's offset is 0.26 mV sigma, 0.017 of an NMOS index.

Benches
-------

Three decks in benches/monitor/ serve signoff/corner_monitor.toml. monitor (index.sp) reads
PMON at both settings of PSEL by operating point and prints both indexes against the lines at
the die temperature and the largest move for a temperature 1.5 C off. monitor_follower
(follower.sp) opens the loop of a second opamp_n with the same supply, bias, input, load and
instance parameters as the monitor's follower, and prints the lower phase margin of the two
settings of PSEL. monitor_switching (switching.sp) enables the monitor, reads the PMOS and
the NMOS again, and disables it, 30 us apart, and prints the time PMON takes to stay within
1 mV of its level at the end of each interval and the supply current of the monitor.
