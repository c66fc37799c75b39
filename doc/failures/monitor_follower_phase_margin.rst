Monitor follower phase margin at 125 C
======================================

opamp_n as a unity-gain follower with the ADC's 2 pF on its output had 54.9 degrees at
ff_low, 27 C at half the core's bias current, and 53.6 degrees at ff_low, 125 C, 1.62 V at
the full current (monitor_follower bench, schematic). The loop's phase falls from -90 degrees
above 50 kHz to -125 degrees by 0.6 MHz and stays near there up to 1.6 MHz, so moving the
crossover within that band gains little. ff_low and sf_low, both with low passives, had the
lowest margins.

Scratch runs of the same bench at ff_low, 125 C, 1.62 V:

=====================================================  ===========
change                                                 margin (deg)
=====================================================  ===========
none                                                   53.6
bias current 1.5 times (over the 60 uA budget)         55.2
bias current twice (over the budget)                   56.7
100 kohm in series, 1 Mohm and 2 pF feedback           59.1 (a)
noise gain 2 above 80 kHz (200 kohm, 200 kohm, 10 pF)  43.3
10 kohm and 5 pF snubber on the output                 44.8
Miller capacitor side 54 (5.8 pF)                      57.2
Miller capacitor side 62 (7.7 pF)                      59.9
=====================================================  ===========

(a) loop opened at the output instead of the inverting input, where the unchanged follower
read 55.9 degrees.

opamp_n now takes the side of its Miller capacitor as an instance parameter, 44 by default,
so the channel's op-amps are unchanged, and the monitor's follower uses 62. The row
follower_phase_margin is held over -40 to 125 C and 1.62 to 1.98 V at the five corners.
