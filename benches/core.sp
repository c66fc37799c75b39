pitmon sensor core, PTAT difference over temperature

* supply and reference current
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 10
iref IREF 0 2u
rref IREF 0 50meg

xcore VDD 0 IREF E1 E8 VBP VBC sensor_core

* amplifier input capacitance
cload1 E1 0 4p
cload8 E8 0 4p

* design levels of the bias pair, one lvt pfet vsg and the drop across ra below vdd. Without
* them newton from the default start swings vbp above vdd and back at some temperatures.
.nodeset v(VBP)={vdd-0.81} v(VBC)={vdd-0.925}

* each point ends within the tolerances, and at the default reltol that moved the figure
* by up to 0.09 c with the start of the iteration
.options reltol=1e-8 vntol=1e-10 abstol=1e-15

.dc temp -40 125 1

.control
set num_threads=1
save v(e1) v(e8)
run
wrdata core_dc.dat v(e1)-v(e8)
.endc

.end
