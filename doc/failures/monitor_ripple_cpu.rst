Monitor off made the ripple bench five times slower
===================================================

With the first monitor in both channels of the ripple deck, held off, the ripple bench at
ff_hot and 1.62 V took 748 CPU s against 153 s before (schematic with the extracted core,
its figure unchanged at 0.194 C). Its sense nodes were held only by leakage when off, and
under the supply ripple the simulator took small steps on them.

The monitor that followed pulls both sense nodes to VSS with PEN low, and it also moved the
enable switches and slowed their gate. The same run then took 212 CPU s with the same
figure. Which of those changes removed the cost was not isolated.
