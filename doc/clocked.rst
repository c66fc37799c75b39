Clocked testbenches
===================

Nine decks run the switched-capacitor filter with its clock generator: the channel decks
(from the supply ramp, from the settled state, and the code-load run), the ripple, coupling,
power and linearity filter decks, and the block decks clock_phases.sp and filter_response.sp.
supply_ramp.sp takes the channel through a 1 ms supply ramp (``make ramp``). The channel's
supply-ramp decks and supply_ramp.sp carry the control logic through d_cosim. Every one integrates with method=gear, because the trapezoidal rule rings
on the switch edges. The channel decks read a settled level and run at reltol 1e-6, the
linearity filter deck at 1e-5 under a 50 ns step limit (Tolerances below), and the filter
block deck reads one at reltol 1e-4. The others keep the default reltol. The channel, ripple, coupling and linearity filter decks use the KLU
solver, which took 14 % less CPU time than the default solver in a 0.2 ms channel run at tt.

Sampling instant
----------------

OUT is read where the ADC samples it, 100 ns before the rising CLK edge that ends phase 2,
which is 1.853 us after the falling CLK edge that starts it. The rising edge of P2D connects
xc_damp, last held at VAG, to OUT, so OUT takes a kick at the start of phase 2 and settles
during the phase. The kick grows with OUT - VAG, so it is largest at 125 C (datasheet,
Sampling window). Every deck that reads OUT uses this instant.

The channel bench's time points lie 0.1 us apart with its truncation-error check off, which
does not resolve the settling after the kick, so no settling time is given.

The channel reading is the mean of the samples of the last 20 periods. The linearity filter
deck prints the samples of every period after the first two, and the bench fits the settled
level to them with the poles that the capacitor ratios set (decay 0.98279 a period, 707 Hz).
The ripple bench compares the quiet and the rippled channel at the same instants over the
last 0.5 ms. The coupling bench compares the quiet channel with one whose process-corner
monitor is switched on, made to read the PMOS and the NMOS, and switched off, 20 periods
apart, at every sample from the first edge. The two decks share their two-channel settled
start (benches/channel_pair.inc).

One filter a sample
-------------------

The linearity filter deck drives one filter instance at each input level in turn (0.5 V,
then 1.2 V behind 100 ohm), so that under mismatch the settled transfer is that of one
filter, as on a chip. At each temperature a six-period run at the low level finds the
virtual grounds, and each level then runs for 20 periods from its predicted state. The fit
reads the samples of periods 2 to 19. Every transient has a 50 ns step limit and a time
point at each sample instant (Filter samples jittered at the hot end). The model and trim
benches run the same deck.

Under mismatch every device draws its own values in the order in which the netlist expands
it. The DC and code decks therefore place the clock generator and the filter unpowered
ahead of the amplifier, in the filter deck's order, so that the core, the DAC, the clock
generator, the filter and the amplifier of one sample take the same draws in every deck of
a bench. Both decks take that netlist from benches/amplifier_bench.inc. The unpowered blocks
take the DC sweep from 5.8 to 25.6 CPU s (a scratch run of the DC deck at tt, extracted
sensor core, other blocks schematic), and they leave its output at tt within 1e-8 V.

The window was checked against a 300-period run of the filter deck at tt, 125 C and a 1.2 V
input (a scratch run, extracted sensor core, other blocks schematic, before the step limit
and the sample time points were added), whose fits over periods 2 to 299 and over 200 to
299 agree within 1.3 uV. Fits over the first N periods read, against it:

====================  ======  ======  ======  ======  ======  ======
N                     18      20      22      24      26      30
====================  ======  ======  ======  ======  ======  ======
error, first run mV   -0.68   +0.12   +0.26   +0.15   -0.16   +0.02
error, second run mV  -0.47   -0.13   +0.08   +0.11   -0.01   -0.09
====================  ======  ======  ======  ======  ======  ======

The two runs differ only in where the virtual grounds were read (23.4 us and 21.4 us). From
20 periods on the error stays within 0.26 mV (0.04 C), the scatter of the Newton error that
the samples carry. Eighteen periods left too little of the decay to separate it from the
settled level.

Tolerances
----------

The settled level of the filter is set by the tolerance of the Newton iteration, not by the
truncation error. It behaves as a charge left at every time point within the Newton
tolerance and summed by the integrators: it grows with the number of time points in a clock
period, it shrinks as reltol is tightened, and it also shrinks when only vntol is tightened,
which enters the Newton test and not the truncation error. The linearity filter deck was run
at tt, 27 C alone (extracted sensor core, other blocks schematic) with the settings below.
OUT is the fitted transfer at a 1.41 V input, where OUT reads 125 C, and the points are the
time points of the 0.1 ms run that the fit reads.

======  =====  =====  ======  =========  =====
reltol  vntol  trtol  points  OUT V      CPU s
======  =====  =====  ======  =========  =====
1e-4    1e-6   7      18607   1.410839   70
1e-5    1e-6   7      39439   1.410172   137
1e-5    1e-6   70     18654   1.409874   74
1e-5    1e-6   700    5721    1.409683   37
1e-5    1e-6   7000   1294    1.409261   11
1e-6    1e-6   7      84172   1.409894   256
1e-6    1e-6   70     39263   1.409886   144
1e-6    1e-6   700    18437   1.409700   78
1e-6    1e-8   7      84212   1.409790   275
1e-6    1e-8   700    18284   1.409660   81
1e-7    1e-6   7      177136  1.409712   490
1e-7    1e-6   70     82356   1.409714   276
1e-7    1e-6   700    37823   1.409637   142
1e-7    1e-8   700    37864   1.409635   155
======  =====  =====  ======  =========  =====

The reltol 1e-7 runs lie between 1.40964 and 1.40971 V (0.012 C apart), which is taken as
the converged figure. The former setting of the deck (reltol 1e-4, trtol 7) read 1.2 mV
(0.18 C) high, and at -40 C its gain was 1.0028 against 1.0000, 2.2 mV high at a 1.2 V input.
Too few points fail the other way: at trtol 7000 (1294 points) the truncation error takes
over and OUT reads 0.4 mV low. These runs were made before the deck started its operating
points from design levels (Operating points below), which moved both inputs' fitted levels
by 0.07 mV and left the gain as it was. A 1 ms run at reltol 1e-5 (trtol 7) settled to
within 6e-6 of the gain fitted to its first 0.1 ms, so the fit adds no error of this size.

An earlier check halved the deck's step limit (2 us to 1 us) and saw no change, because
the deck's steps never reach that limit: the clock edges and the truncation error set them.

The channel and linearity filter decks now run at reltol 1e-6, with trtol raised by the
factor that reltol was cut (to 1e4 and 700), so that the truncation tolerance is what it
was. At tt, 27 C the filter deck then reads 1.40970 V, within 0.06 mV (0.01 C) of the
converged figure. The channel's mean OUT at tt (scratch runs of the bench deck) was

==========================  ===========  ============
setting                     27 C         125 C
==========================  ===========  ============
reltol 1e-4, trtol 100      0.767974 V   not run
reltol 1e-5, trtol 1e3      0.767492 V   1.411072 V
reltol 1e-6, trtol 1e4      0.767496 V   1.411068 V
==========================  ===========  ============

so the former setting read 0.48 mV (0.073 C) high at 27 C. At reltol 1e-6 the filter deck's
operating point at -40 C converges with the design levels (Operating points below). Without
them it failed source stepping, and reltol 1e-5, where it did converge, had not settled the
figure (see the failure note "Settled filter level carried the Newton tolerance"). The
ripple and power decks keep their settings, because the ripple bench reads the difference of
two channels at the same instants and the power bench a mean current.

``make tolerance`` runs the clocked benches as they stand, with every step halved and with
a tenth of the reltol. The half-step deck halves every tran's step limit and divides trtol
by four, because under gear of order 2 the step that the truncation error sets goes with the
square root of trtol. The tenth-reltol deck divides reltol by ten and changes nothing else.
Both are written from the bench decks into build/tolerance, and the runs take the extracted
sensor core with the other blocks schematic. The CPU time is the sum over the runs of one
signoff sim (two temperatures for the channel, the DC and filter decks for linearity).

The variants in the table ran at commit 41ba25c, with the decks and the configuration of
``make tolerance`` (signoff sim, one thread per ngspice run). The bench column is the CI
sign-off run at commit dc9d142, whose decks are the same: the channel rows of
reading_typical, the row supply_ripple_low_vdd, and the linearity and power benches at tt.

=========================  ===============  ==========  ==========  ============
figure                     run              bench       half step   tenth reltol
=========================  ===============  ==========  ==========  ============
channel.out_mean V         tt, 27 C         0.767496    0.767451    0.767521
channel.reading_error_c    tt, 27 C         0.2066      0.2136      0.2028
channel.out_mean V         tt, 125 C        1.411109    1.411224    1.410369
channel.reading_error_c    tt, 125 C        0.0547      0.0724      0.0582
ripple.shift_c             ff_hot, 1.62 V   0.1947      0.1959      0.1960
linearity.out_min_v        tt               0.329864    0.329885    0.329879
linearity.out_max_v        tt               1.41117     1.41120     1.41117
linearity.span_v           tt               1.08131     1.08131     1.08129
linearity.nonlinearity_c   tt               0.1648      0.1615      0.1706
power.idd_ua               tt               233.73      233.76      233.76
=========================  ===============  ==========  ==========  ============

=========  ==========  ============
CPU s      half step   tenth reltol
=========  ==========  ============
channel    2625        3122
ripple     313         314
linearity  409         475
power      111         135
=========  ==========  ============

Every figure holds its limit at half the step and at a tenth of the reltol. The largest
move is the channel's mean OUT at tt, 125 C at a tenth of the reltol: 0.74 mV lower
(0.11 C), where the reading error changes sign (+0.055 to -0.058 C). At half the step it
moved 0.12 mV (0.018 C). The linearity nonlinearity moves by 0.003 and 0.006 C, within the
0.025 C to which the start of the filter deck's operating point resolves it (Operating
points reached only through gmin or source stepping), and the ripple shift reads 0.196 C at
both, 22 % inside its limit of 0.25 C.

An earlier set of the same runs at commit b811aba, with the present tolerance settings but
before A3 took its own sizes, moved the same way (channel at 125 C: 1.411068, 1.411177 and
1.410329 V).

The linearity filter deck, with one filter a sample, the 50 ns step limit and a time point at
every sample instant, was run at reltol 1e-6 (trtol 700) and at 1e-5 (trtol 700) at tt and
ss_cold (extracted sensor core, other blocks schematic). The fitted settled levels of the
1e-5 runs differ from those at 1e-6 by

=========  ============  ============  ============  ============  ============  ============
corner     27 C, 0.5 V   27 C, 1.2 V   -40 C, 0.5 V  -40 C, 1.2 V  125 C, 0.5 V  125 C, 1.2 V
=========  ============  ============  ============  ============  ============  ============
tt         -57 uV        -1 uV         +10 uV        -57 uV        -117 uV       -103 uV
ss_cold    +92 uV        -4 uV         -37 uV        +31 uV        -59 uV        -58 uV
=========  ============  ============  ============  ============  ============  ============

at 122 and 96 CPU s against about 220 s. The largest change is 0.018 C, within the scatter of
the settled-level fit (One filter a sample), so the deck runs at reltol 1e-5. Before the
step limit the samples jittered at the hot end, and the moves of up to 0.36 mV seen at 1e-5
(Settled filter level carried the Newton tolerance) included that jitter.

Agreement of channel and linearity
----------------------------------

The channel bench reads OUT through the nominal line, and the linearity bench's transfer is
read through the same line at the same temperature. ``make agreement``
(benches/blocks/agreement.py) prints both from the run folders of one
``signoff run signoff/pitmon.toml``, with the model's reading beside them (Datasheet, Model
against the channel). The table is from the run of .ci/run at commit ced926a (extracted
sensor core, other blocks schematic, one filter a sample, the filter deck at reltol 1e-5 and
the channel at 1e-6). The channel errors are signed here (the bench prints their magnitude).

========  ========  ==================  ====================  ==========
corner    temp C    channel error C     linearity error C     difference
========  ========  ==================  ====================  ==========
tt        -40       -0.013              -0.008                0.006
tt        27        -0.207              -0.203                0.004
tt        125       +0.056              +0.055                0.001
ss_cold   -40       -0.026              -0.026                0.000
ff_hot    125       -0.146              -0.145                0.001
========  ========  ==================  ====================  ==========

The two benches agree within 0.006 C at every point that the channel rows run. With the two
filter instances and the deck at reltol 1e-6 before the step limit (sign-off run at commit
722ab88) they differed by up to 0.038 C (ff_hot), at reltol 1e-4 by up to 0.084 C (tt,
-40 C), and the earlier benches by about 0.33 C at each end at tt and by 0.34 C at ff_hot.
Those benches differed from the present ones in three ways: the channel read a period mean
that carried the kick instead of the ADC's samples, the linearity deck averaged four periods
before the filter had settled instead of fitting the settled level, and both ran at reltol
1e-3 and 3e-4 under trap instead of gear.

Start-up
--------

The channel and power benches ramp VDD in 20 us and VREF with it, start CLK at 25 us with an
amplitude that follows VDD, and hold CODE3 at VDD. In the channel's supply-ramp runs the
control logic is in place (d_cosim on Icarus): RST_N is released at 40 us, after four CLK
edges (Co-simulated register never left reset), LOAD stays low, and READY rises 2.0445 ms
into the run, 0.88 ms before the first sample that the reading averages. The bench fails if
READY has not risen by then or falls during the reading. The settled-start, ripple and power
decks hold the analog channel's code at 8 from the bench instead, since one ngspice process
runs one Icarus co-simulation and READY comes only 512 periods after reset. IREF is drawn by a bench sink of 2 uA that
scales with VDD and loses its current below about 0.1 V on the pin, so no node is pulled
under ground while the core is off.

Only the channel runs at a corner's own temperature (tt at 27 C, ss_cold at -40 C, ff_hot at
125 C) start from the supply ramp, because they are the ones that show start-up. The others
(tt at -40 and 125 C) start from the settled state in benches/channel_settled.sp, and the
command bench benches/channel.py picks the deck from the corner and the temperature. The
settled deck powers the channel up for its bias, DAC and amplifier levels, predicts the
filter's state by charge balance and then runs twice for ten periods. Each run reads OUT and
integrator_a at every ADC instant and solves each integrator's charge balance over the
periods for the state at which neither moves, and the next run starts there. A 64-period run
follows, and the reading is the mean of its last 20 samples, as in the ramp deck. At tt the
two starts agree (signoff sim, extracted core, other blocks schematic):

=========  ===================  ===================  ==========  ==========
temp       out_mean, ramp       out_mean, settled    ramp CPU s  settled s
=========  ===================  ===================  ==========  ==========
-40 C      0.3299119 V          0.3299177 V          954         114
125 C      1.4111085 V          1.4111148 V          485         60
=========  ===================  ===================  ==========  ==========

The 6 uV between them is 0.001 C. In 300-period scratch runs from the settled start (tt,
extracted core, other blocks schematic) every sample lay within 7.6 uV (-40 C) and 4 uV
(125 C) of the level after 300 periods. The settled
deck at 125 C reads 1.4112445 V at half the step and 1.410375 V at a tenth of the reltol,
within 0.02 mV of the ramp deck's variants in the table under Tolerances.

The code-load deck (benches/channel_load.sp) runs from the supply ramp for 4.25 ms with the
logic in place, through two counts: READY after reset, a reading at code 8, a LOAD of code 10
and a reading after READY rises again. It runs at reltol 1e-5. At 1e-6 the same deck took 13.4
CPU minutes at tt, 27 C and 25.3 at tt, -40 C (the latter in the CI run at bf2d0a6), and at
1e-5 it took 3.6 and 6.4 minutes (scratch runs of the same decks):

=========  ==========  ==================  ==================  ==========
temp       reltol      OUT at code 8 (V)   step to code 10     move after
                                           (mV)                READY (mV)
=========  ==========  ==================  ==================  ==========
27 C       1e-6        0.76752412          15.9120             0.0005
27 C       1e-5        0.76752759          15.9107             0.0004
-40 C      1e-6        0.32990660          16.0141             0.0005
-40 C      1e-5        0.32990666          16.0141             0.0006
=========  ==========  ==================  ==================  ==========

READY's edges fall on the same CLK periods at both tolerances. The reading rows keep reltol
1e-6 in their own decks.

Between about 0.3 and 1.0 V of VDD the clock generator's phases overlap, because its gates
have no valid logic levels there. During a 1 ms ramp this lasted 157 us, and at 558 us all
four phases were on at once and pulled VAG from 0.60 to 0.21 V (Review of the first channel,
R5). The overlap is not removed. The channel recovers from it.

``make ramp`` runs supply_ramp.sp at tt (schematic, reltol 1e-3) with the control logic in
place: VDD, VREF and the IREF sink ramp over 1 ms, CLK runs from the start with an amplitude
that follows VDD, and RST_N is held low until 0.85 ms, when VDD has passed 1.5 V. The run
lasts 3.5 ms, and its final level is the mean of the last 20 samples.

=============================================  ========
figure                                         value
=============================================  ========
P1 and P2 both above VDD/2 during the ramp     235 us
all four phases above VDD/2 during the ramp    179 us
lowest IREF                                    0 V
OUT within 1 mV of final level, after ramp     1.16 ms
READY high                                     2.857 ms
OUT at the first sample after READY            +0.053 mV from final
final OUT                                      0.76788 V
wall time (machine loaded)                     654 s
=============================================  ========

READY comes 1.86 ms after the end of the ramp, when OUT is 0.053 mV (0.008 C) from its final
level. Released at the end of a slow ramp, as the pin table asks, READY marks a settled OUT.
The earlier record of this deck without the logic read 0.7684 V over the same 20 periods
(2.92 to 3.0 ms), where this run reads 0.76790 V. The channel bench, at reltol 1e-6, reads
the same level at tt, 27 C with the logic as without it (reading error 0.207 C both), so the
0.5 mV is put down to this deck's reltol of 1e-3. The deck was not rerun at a tighter one.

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
integrator outputs as before. The block decks filter_response.sp and clock_phases.sp start
from the same levels of the clock generator, the bias pair and the filter op-amps, in place
of source stepping with gmin stepping off.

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
channel, tt 27 C                   reltol 1e-6, trtol 1e4  568
channel, tt 125 C                  reltol 1e-6, trtol 1e4  588
linearity filter deck, tt          reltol 1e-4, trtol 7    258
linearity filter deck, tt          reltol 1e-6, trtol 700  284
=================================  ======================  ==========

At reltol 1e-4 and the default trtol the channel cost about 0.5 CPU s for each simulated
microsecond, three times the cost at 1e-3. With trtol 100 the channel at tt, 125 C took
594 CPU s and the ripple bench at ff, 125 C, 1.62 V with low passives 153 CPU s (schematic,
signoff sim on a loaded machine). At tt, 27 C the channel at reltol 1e-4 and trtol 100 ran
for 563 s on one thread.

The last four rows are the present settings of the channel and linearity filter decks and
the setting before them, from scratch runs of the decks at tt (extracted sensor core). The
two filter deck rows ran side by side, so they compare directly. The channel's cost is
unchanged within the spread of a loaded machine, and the linearity filter deck takes 10 %
more.

CPU time in CI
--------------

The table gives the CPU time of each bench in the run of .ci/run on a clean clone at commit
42fc0a6 (8 cores, one thread per ngspice run), read from /proc every half second during the
run by ``benches/blocks/cpu_time.py sample`` and summed by run folder with
``benches/blocks/cpu_time.py table``. The run took 1628 s (27.1 minutes) from start to end.

=========================  ====  =======
bench                      runs  CPU min
=========================  ====  =======
channel                    6     60.4
linearity                  11    27.2
trim                       8     21.6
ripple                     4     13.3
model                      3     8.0
model, planted fault       3     8.0
coupling                   3     6.1
stability                  3     0.4
stability, planted fault   3     9.3
corner monitor benches     119   1.9
power                      1     0.9
flow                       1     0.8
ina                        3     0.2
noise                      3     0.2
logic                      1     0.0
logic, planted fault       1     0.0
core (sensor_core)         3     0.0
other processes                  1.1
total                            159.4
=========================  ====  =======

The four channel runs at a corner's own temperature (tt twice, for two rows, ss_cold and
ff_hot) take 49.1 of the channel's 60.4 minutes, the code-load run with the -40 C reading
10.1 and the run at 125 C 1.3. The process-corner monitor in the channel's netlist, held off,
adds about 20 % to every channel run (a settled run at tt, 125 C took 69.8 CPU s with it and
58.0 s without, in scratch runs at commit a7295d4), and it accounts for most of the rise from
the earlier run at commit 7ca1091 (137.2 CPU minutes over 22.6 minutes), with the coupling
bench and the monitor's own configuration. That puts CI about 6 % over the 150 CPU minutes
that the project allows, which leave a 2-core machine room within 120 minutes. A run of the
linearity, model or trim bench takes 2.1 to 2.9 CPU minutes, most of it in the linearity
filter deck, which each of them runs once. "Other processes" are pytest, signoff itself, and
the layout checks and extraction of the sensor core. The run before the control logic, at
commit ced926a, took 119.0 CPU minutes over 18.3 minutes. A run at commit bf2d0a6, with the
code-load deck still at reltol 1e-6 (25.3 CPU minutes), took 34.7 minutes.

