Sensor core layout, first Magic DRC run
=======================================

The first build of layout/sensor_core.tcl gave Magic DRC errors of two kinds.

The via stack that takes VBP from the mirror's gate bar down to the reference cascode was
placed on the gate bar right under the source strip of xmr_b, so its metal1 pad came
within 0.07 um of that strip (met1.2, VBP against VDD). The stack now enters the gate bar
3.5 um further along, in the middle of the gate, with a short metal3 jog.

The metal1 pads that join the base and collector rings of each pnp to VSS enclosed the
base-ring mcon by only 0.04 um on every side (met1.5 asks for 0.06 um in one direction).
The pads were extended to 1.27 um from the cell corner.

Magic's writeall force also wrote the kit's fixed pnp cell back into the kit's library
folder, which is writable on these machines. The script now sets the file path of the top
cell and of its generated cells to build/layout and writes only those.
