Monitor local bias pulled above the follower's supply
=====================================================

Once the follower ran from its switched supply, PEN low still drew 13 uA more than the core
at tt, 27 C, 1.8 V (scratch operating point, schematic). Two PMOS devices pulled the local
bias nodes to VDD to hold the follower's bias copies off. The local reference branch sits in
the follower's supply well, which floats with PEN low, so its drains at VDD forward-biased
their junctions into that well, and the current found its way through the output stage
into the pull-down on PMON.

The local bias nodes and the follower's supply are now pulled to VSS with PEN low, which
holds every device of the follower off with no junction forward-biased.
