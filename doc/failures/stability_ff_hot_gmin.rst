Stability bench stops on gmin stepping at ff_hot
================================================

With the opamp_p mirror at w 16, l 8 or w 16, l 6, the stability bench at ff_hot (schematic)
fails on the simulator's "Dynamic gmin stepping failed" line in the operating point of
every phase. ngspice then reaches the operating point by true gmin stepping, and the loop
data are written, but the bench counts the line as a failure, as it must. The first
channel's sizes gave no such line at ff_hot, while the crossing at ff, 125 C, 1.62 V with
high passives had it already.

The direct Newton iteration does not converge from the default start. The cause was later
found in the op-amps' first stages, the core's bias pair and the code buffers, and the
stability bench now starts each phase's operating points from a power-up run (Operating
points reached only through gmin or source stepping). The stability logs hold no stepping
line at ff_hot.
