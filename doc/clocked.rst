Clocked testbenches
===================

Six decks run the switched-capacitor filter with its clock generator: the channel, ripple,
power and linearity filter decks, and the block decks clock_phases.sp and filter_response.sp.
A seventh, supply_ramp.sp, takes the channel through a 1 ms supply ramp (``make ramp``). Every
one integrates with method=gear, because the trapezoidal rule rings on the switch edges. The
channel, the linearity filter and the filter block decks read a settled level and run at
reltol 1e-4. The others keep the default reltol. The channel, ripple and linearity filter
decks use the KLU solver, which took 14 % less CPU time than the default solver in a 0.2 ms
channel run at tt.

Sampling instant
----------------

OUT is read where the ADC samples it, 100 ns before the rising CLK edge that ends phase 2,
which is 1.853 us after the falling CLK edge that starts it. The rising edge of P2D connects
xc_damp, last held at VAG, to OUT, so OUT takes a kick at the start of phase 2 and settles
during the phase. Every deck that reads OUT uses this instant.

==============  ==============  =========  ============  ===========
corner          kick at OUT mV  settle us  sample at us  margin us
==============  ==============  =========  ============  ===========
tt, 27 C        +8.4            0.94       1.853         0.91
tt, -40 C       -14.6           0.93       1.853         0.92
tt, 125 C       +38.9           1.31       1.853         0.55
ss_cold         -16.2           1.21       1.853         0.64
ff_hot          +35.9           0.81       1.853         1.04
==============  ==============  =========  ============  ===========

The kick is taken in the last phase 2 of the channel bench (3 ms from the supply ramp) in
one ``signoff run signoff/pitmon.toml`` (extracted sensor core, other blocks schematic), and
the settling time runs from the start of phase 2 to the last point more than 0.1 mV from
the sample. The kick grows with OUT - VAG, so it is largest at 125 C.

The channel reading is the mean of the samples of the last 20 periods. The linearity filter
deck prints the samples of every period after the first two, and the bench fits the settled
level to them with the poles that the capacitor ratios set (decay 0.98279 a period, 707 Hz).
The ripple bench compares the quiet and the rippled channel at the same instants over the
last 0.5 ms.

Tolerances
----------

The settled gain of the filter still moves with reltol under gear. Fitted to 0.1 ms of
samples of the linearity filter deck at tt, 27 C (schematic, inputs 0.5 and 1.2 V), it is

==========  ============  ====================
reltol      settled gain  OUT at 1.2 V input
==========  ============  ====================
1e-3        1.0032        1.2021 V
1e-4        1.0015        1.2009 V
1e-5        1.0004        1.2001 V
==========  ============  ====================

The 1e-3 and 1e-4 rows come from 0.4 ms scratch runs and from the bench deck, the 1e-5 row
from the bench deck at 27 C alone. The figure has not converged at 1e-4, the setting of the
channel and linearity benches, and a gain error of 0.1 % moves OUT by about 0.8 mV (0.13 C)
at 125 C. The two benches share the error, so their agreement below does not show that
either reads the true figure. The earlier channel bench (trapezoidal, reltol 1e-3, mean over
whole periods) read 0.76886 V at tt, 27 C, 0.56 mV above the present one (0.76831 V).

At half the step limit (1 us against 2 us) the linearity filter deck at 27 C gives a settled
gain of 1.00147, the same as at the bench's own limit to within 1e-7, so the step is not what
moves the figure.

The channel deck raises the truncation tolerance (trtol 100 against the default 7), which
cuts its CPU time by two thirds because the step is then set by the clock edges and the
step limit rather than by the truncation error. In 0.62 ms channel runs at tt, 27 C
(schematic, reltol 1e-4) the mean of the ADC samples was 0.77972 V at trtol 7 and 0.77980 V
at trtol 100, 0.08 mV (0.012 C) apart, and 0.78006 V at reltol 1e-3. The ripple deck raises
it too. Its shift at ff, 125 C, 1.62 V with low passives read 0.1951 C at trtol 7 and
0.1956 C at trtol 100. The linearity filter deck keeps the default, because its fit of the
settled level moved the nonlinearity at tt from 0.136 to 0.220 C at trtol 100.

A channel run at a tenth of the reltol (1e-5, trtol 100, tt, 125 C) did not finish within
signoff's 30 minutes, so the channel figure is not shown at a tenth of the reltol. The
half-step and tenth-reltol checks of the channel and ripple benches are still open.

Agreement of channel and linearity
----------------------------------

The channel bench reads OUT through the nominal line, and the linearity bench's transfer is
read through the same line at the same temperature. Both come from one
``signoff run signoff/pitmon.toml`` (extracted sensor core, other blocks schematic). The
channel errors are signed here (the bench prints their magnitude).

========  ========  ==================  ====================  ==========
corner    temp C    channel error C     linearity error C     difference
========  ========  ==================  ====================  ==========
tt        -40       +0.037              -0.047                0.084
tt        27        -0.134              -0.135                0.001
tt        125       +0.051              +0.084                0.033
ss_cold   -40       -0.001              -0.071                0.070
ff_hot    125       -0.151              -0.108                0.043
========  ========  ==================  ====================  ==========

The earlier benches differed by about 0.33 C at each end at tt and by 0.34 C at ff_hot. The
present benches differ from them in three ways: the channel reads the ADC's samples instead
of a period mean that carries the kick, the linearity deck fits the settled level instead of
averaging four periods before the filter has settled, and both run at reltol 1e-4 under gear
instead of 1e-3 and 3e-4 under trap.

Start-up
--------

The channel and power benches ramp VDD in 20 us and VREF with it, start CLK at 25 us with an
amplitude that follows VDD, and hold CODE3 at VDD. IREF is drawn by a bench sink of 2 uA that
scales with VDD and loses its current below about 0.1 V on the pin, so no node is pulled
under ground while the core is off.

Between about 0.3 and 1.0 V of VDD the clock generator's phases overlap, because its gates
have no valid logic levels there. During a 1 ms ramp this lasted 157 us, and at 558 us all
four phases were on at once and pulled VAG from 0.60 to 0.21 V (Review of the first channel,
R5). The overlap is not removed. The channel recovers from it.

``make ramp`` runs supply_ramp.sp at tt (schematic, reltol 1e-3): VDD, VREF and the IREF sink
ramp over 1 ms, and CLK runs from the start with an amplitude that follows VDD.

=============================================  ========
figure                                         value
=============================================  ========
P1 and P2 both above VDD/2 during the ramp     235 us
all four phases above VDD/2 during the ramp    179 us
lowest IREF                                    0 V
OUT within 1 mV of its final level, after ramp 1.16 ms
final OUT                                      0.7684 V
CPU time                                       604 s
=============================================  ========

The overlap figures use a threshold of VDD/2 from the start of the ramp, so they include the
first part of the ramp, where no gate has valid levels.

Operating points
----------------

Every operating point of the clocked decks converges by the direct Newton iteration, with no
gmin or source stepping (Operating points reached only through gmin or source stepping).
The channel and power decks start at zero supply, where every filter switch is off and the
switched plates float, and allow 500 iterations (itl1) for it, against 200 to 300 taken.

The linearity filter deck starts from design levels: the clock generator and the code
buffers at their logic levels in phase 2, VBP at VDD - 0.81 V, VBC at VDD - 0.925 V, VOFF at
0.3 V and each opamp_p first stage at 0.55 V (nd) and 0.5 V (o1). Its .ic lines hold the
integrator outputs as before.

The ripple deck powers up the quiet channel for 29.19 us, to an ADC sample instant, and its
final levels start the bias, the DAC and the amplifier of both channels. The clock
generator, code buffers and filter op-amps take the design levels above. The separate
operating point that gave the amplifier's DC output is gone, because the integrators have
no DC solution with only capacitors around them. The first of the two runs leaves the
sampling plate to the amplifier, and the amplifier output at its start is used as the input
level of the measured run.

Supply ripple
-------------

OUT follows VAG at 1 MHz. The ripple reaches VAG through the gate-to-body capacitance of the
filter op-amps' input pairs, whose bodies are on VDD. An AC run of two opamp_p followers on
the VAG divider and capacitor at ff, 125 C, 1.62 V shows 1.26 mV on VAG for 10 mV on VDD,
against 1.6 uV for the divider alone. With the pair bodies on the tail it shows 0.045 mV. The
same capacitance at the inverting inputs injects into the summing nodes, where the integrating
capacitors turn it into output ripple directly.

===============================================  ==========================  =======
ripple, ff 125 C 1.62 V low passives, schematic  change                      shift_c
===============================================  ==========================  =======
earlier bench (trapezoidal, end of period)       none                        0.294
present bench                                    none                        0.291
present bench                                    xcag 20 pF                  0.222
present bench                                    filter pair bodies on tail  0.150
===============================================  ==========================  =======

At ss, -40 C, 1.62 V with low passives the bench without a change read 0.253 C. A larger
xcag alone does not reach 0.2 C. opamp_p now takes the well of its input pair as a port, and
the filter ties it to the pair's tail in both op-amps, with xcag unchanged. The filter inputs
sit at VAG (0.6 V), where the headroom that keeps the well on VDD in A3 and the VOFF follower
is not needed. With the change the ripple bench reads 0.052 C at tt, 0.066 C at ss_cold,
0.135 C at ff_hot, 0.196 C at ff, 125 C, 1.62 V with low passives and 0.066 C at ss, -40 C,
1.62 V with low passives (schematic, the sign-off run and the crossing record).

CPU time
--------

=================================  ======================  ==========
run                                setting                 CPU s
=================================  ======================  ==========
channel, tt 27 C                   gear, reltol 1e-4, KLU  1743
channel, tt 125 C                  gear, reltol 1e-4, KLU  1750
channel, ff_hot                    gear, reltol 1e-4, KLU  1762
linearity filter deck, ff_hot      gear, reltol 1e-4, KLU  309
linearity filter deck, 27 C only   gear, reltol 1e-5, KLU  150
linearity filter deck, 27 C only   half step, 1e-4, KLU    79
channel to 0.6 ms, three corners   gear, reltol 1e-3, KLU  117 to 161
supply ramp, tt                    gear, reltol 1e-3, KLU  604
channel, tt 27 C, earlier bench    trap, reltol 1e-3       436
ripple, ff 125 C 1.62 V low pass.  gear, KLU               438 to 483
ripple, ss -40 C 1.62 V low pass.  gear, KLU               513
linearity filter deck, tt          gear, reltol 1e-4, KLU  255
linearity DC deck, tt                                      43
=================================  ======================  ==========

At reltol 1e-4 and the default trtol the channel cost about 0.5 CPU s for each simulated
microsecond, three times the cost at 1e-3. With trtol 100 the channel at tt, 125 C took
594 CPU s and the ripple bench at ff, 125 C, 1.62 V with low passives 153 CPU s (schematic,
signoff sim on a loaded machine).
