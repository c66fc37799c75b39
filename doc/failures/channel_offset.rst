Channel read 0.7 C low at 27 C
==============================

The first channel run at tt, 27 C (benches/channel.sp, schematic) gave a mean OUT of
0.7641 V, a reading of 26.28 C and an error of 0.72 C. The ina bench at tt showed the same
shift at the amplifier output, 4.6 mV below the nominal line at -40 C, while the gain was
within 0.1 % of the slope that the line needs.

The offset subtraction had been set from hand values of the VOFF string. The string's
current and the tap voltage came out slightly higher on the schematic, and six times the
difference reaches OUT.

The two bottom resistors of the VOFF string were shortened from l 76.66 to l 76.35, which
lowers VOFF at code 8 by about 0.8 mV and moves OUT up by 4.8 mV. The ina bench then gave
0.3291 V at 42.2 mV of input, and the channel at 27 C read within 0.1 C.
