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

==============  ==============  =========  ============  ===========  ==========
corner          kick at OUT mV  settle us  sample at us  margin us    run
==============  ==============  =========  ============  ===========  ==========
tt, 27 C        +10.0           1.10       1.853         0.75         0.6 ms
tt, 125 C       +40.7           1.54       1.853         0.31         3 ms
ss_cold         -17.3           1.39       1.853         0.46         0.6 ms
ff_hot          +41.4           1.20       1.853         0.65         0.6 ms
ff_hot          +38.1           1.15       1.853         0.71         3 ms
==============  ==============  =========  ============  ===========  ==========

The kick is taken in the last phase 2 of a channel run from the supply ramp (schematic), and
the settling time runs from the falling CLK edge to the last point more than 0.1 mV from the
sample. The 0.6 ms runs used reltol 1e-3, and OUT had not reached its final level in them.
The 3 ms run is the channel bench itself. The kick grows with OUT - VAG, so it is largest at
125 C.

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
moves the figure. The channel and ripple benches have not been run at half the step or at a
tenth of the reltol.

Agreement of channel and linearity
----------------------------------

The channel bench reads OUT through the nominal line, and the linearity bench's transfer is
read through the same line at the same temperature. Both are schematic runs.

========  ========  ==================  ====================  ==========
corner    temp C    channel error C     linearity error C     difference
========  ========  ==================  ====================  ==========
tt        27        -0.083              -0.060                0.023
tt        -40       not run             -0.035
tt        125       +0.408              +0.399                0.009
ff_hot    125       +0.264              +0.254                0.010
ss_cold   -40       not run
========  ========  ==================  ====================  ==========

The channel errors are signed here (the bench prints their magnitude). The linearity bench
gives the following figures.

========  ==============  =========  =========  ======
corner    nonlinearity_c  out_min_v  out_max_v  span_v
========  ==============  =========  =========  ======
tt        0.153           0.3298     1.4134     1.0836
ff_hot    0.156           0.3297     1.4124     1.0828
========  ==============  =========  =========  ======

At ff_hot the linearity error at the corner's own temperature is taken from the same
transfer at 125 C. The earlier benches differed by about 0.33 C at each end at tt and by
0.34 C at ff_hot. The present benches differ from them in three ways: the channel reads the
ADC's samples instead of a period mean that carries the kick, the linearity deck fits the
settled level instead of averaging four periods before the filter has settled, and both run
at reltol 1e-4 under gear instead of 1e-3 and 3e-4 under trap.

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

At ss, -40 C, 1.62 V with low passives the present bench without a change reads 0.253 C.
A larger xcag alone does not reach 0.2 C. The bodies of the filter op-amps' input pairs on
their tail meet it with the present capacitor. The filter inputs sit at VAG (0.6 V), where the
headroom that kept the bodies on VDD in opamp_p is not needed. That change belongs to
opamp_p and is not made here.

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

At reltol 1e-4 the channel costs about 0.5 CPU s for each simulated microsecond, three
times the cost at 1e-3, so the five channel runs of CI exceed their share.
