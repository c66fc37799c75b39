Sense step read without the kit's compatibility mode
====================================================

The first NMOS sense (w 240, l 0.25) was chosen from scratch runs of the device alone that
read a step of 19.6 mV from tt to ss. The devices bench under signoff read 13.4 mV for the
same device and current. The scratch runs had not set ``ngbehavior=hsa``, which signoff sets
for SKY130. Without it the kit's ss corner read that nfet_01v8 at 476.5 mV instead of
470.1 mV at 27 C, while tt read the same.

The sense geometry was chosen again from runs that set it, and SN and SP come only from the
devices bench (benches/monitor/devices.sp). The NMOS sense is now w 100, l 1, with a step of
15.31 mV.
