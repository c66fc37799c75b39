Monitor output creeping after PEN falls
=======================================

The switching bench at fs_high, 125 C (schematic) read 18.7 us from PEN falling until PMON
stayed within 1 mV of its final level. PMON fell to -0.75 mV at once and then crept up to
+0.44 mV over 30 us. With its supply switch open, the follower's supply node decayed from
1.79 V through 0.50 V to 0.20 V over that time, and the output stage leaked into PMON as it
went.

The follower's supply node is now pulled to VSS with PEN low. The same run then read 7.2 us
for PEN falling and 11.1 us at most for any edge.
