* supply ramp, with the reference, bias current and pins following it. CLK starts at 25 us.
* RST_N is released at 40 us, after four CLK edges. A reset that is low from time zero never
* falls in the co-simulation, so the logic clears only at a clock edge while it is low.
vdd VDD 0 pwl(0 0 20u {vdd})
vref vref_source 0 pwl(0 0 20u 0.9)
rvref vref_source VREF 100
vclk_unit clk_unit 0 pulse(0 1 25u 5n 5n 1.94812u 3.90625u)
bclk clk_source 0 v=v(clk_unit)*v(VDD)
rclk clk_source CLK 200
vreset_unit reset_unit 0 pwl(0 0 40u 0 40.005u 1)
breset reset_source 0 v=v(reset_unit)*v(VDD)
rreset reset_source RST_N 1k

* the reference sink loses its 2 ua below about 0.1 v on the pin, so that iref is never
* pulled under ground while the core is still off
biref IREF 0 i=2u*min(v(VDD)/{vdd}, 1)*(1 - exp(-max(v(IREF), 0)/25m))
rref IREF 0 50meg

xdut VDD 0 IREF VREF CLK RST_N LOAD CODE0 CODE1 CODE2 CODE3 READY OUT PEN PSEL PMON pitmon

* adc input, and the ready input of the chip's logic
cadc OUT 0 2p
radc OUT 0 10meg
cready READY 0 20f

* monitor held off, its output on an adc input
rpen PEN 0 1k
rpsel PSEL 0 1k
cadc_monitor PMON 0 2p
radc_monitor PMON 0 10meg

* control logic, compiled by the bench into its run folder
.model pitmon_ctrl_logic d_cosim simulation="ivlng" sim_args=["pitmon_ctrl"]

* die temperature, for the reading only
btemp die 0 v=temper
rdie die 0 1meg
