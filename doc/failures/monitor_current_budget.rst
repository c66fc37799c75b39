Monitor current over its budget
===============================

The follower first took its bias from a copy of the NMOS sense device (w 240, l 0.25) into a
local reference branch. Its drain sat 0.36 V higher than the sense device's, and at l 0.25
that drew 2.6 uA instead of 2 uA, which the follower multiplied to 49 uA. The monitor drew
59.6 uA at tt, 27 C, 1.8 V (scratch operating point, schematic), against its 60 uA.

The follower's bias now comes from one unit of the core's mirror, switched on its drain
side, into an NMOS mirror and a copy of the core's reference branch, so it is 2 uA at every
corner. The monitor draws 56.2 uA at tt and at most 57.8 uA over the corners and -40 to
125 C.
