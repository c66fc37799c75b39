Sensor core mirror and cascode out of saturation at the crossings
=================================================================

The block deck core_headroom (schematic, temperature swept from -40 to 125 C at each
corner and crossing) was run on the first core, with mirror halves of w 4, l 8 and
cascodes of w 8, l 2. The reference cascode xmrc had 2.2 mV less than its vdsat at
ff_hot_low_vdd_high_passives. The mirror halves xmr_a and xmr_b kept only 6.9 mV above
vdsat at ff_hot and ff_hot_low_vdd_low_passives, and 10.3 mV at ss_cold_low_passives.
Even at tt they kept only 36 mV over the sweep.

The drop across ra sets vds of xmrc to its source-gate voltage minus the drop, and vds of
the mirror to the difference of the two source-gate voltages plus the drop. The sum of
both margins is therefore fixed by the mirror's source-gate voltage less both vdsat, and
it was about 60 mV at ff, 125 C. The spread of the resistors between high and low passives
moves about 50 mV from one device to the other, so no drop could satisfy both. Changing
the resistors to the 0p35 model with lengths shortened by 11.9 %, and the devices
unchanged, left the mirror 9.3 mV inside its vdsat at ff_hot.

The cascodes were widened to w 24, l 1 (two halves of w 12), which runs them in weak inversion with a vdsat
under 0.1 V at 125 C. With the mirror halves at w 8, l 20 (chosen for mismatch) the sum
rose to about 170 mV at ff_hot. The drop was then reduced to 0.115 V at tt (ra of 2 x 28.8 kohm), which
leaves at least 70 mV above vdsat for every mirror half and cascode at every corner and
crossing.
