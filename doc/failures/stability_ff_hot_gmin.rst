Stability bench stops on gmin stepping at ff_hot
================================================

With the opamp_p mirror at w 16, l 8 or w 16, l 6, the stability bench at ff_hot (schematic)
fails on the simulator's "Dynamic gmin stepping failed" line in the operating point of
every phase. ngspice then reaches the operating point by true gmin stepping, and the loop
data are written, but the bench counts the line as a failure, as it must. The first
channel's sizes gave no such line at ff_hot, while the crossing at ff, 125 C, 1.62 V with
high passives had it already.

The cause has not been isolated. The direct Newton iteration does not converge from the
default start, and which node holds it back was not found. The fix planned is a nodeset or
a better start in the stability bench, so that the operating point converges directly. It
is not made yet, and until it is, the stability rows at ff_hot fail.
