pitmon supply current
.include circuits/ina.spice
.include circuits/pitmon_analog.spice

* supply ramp, with the reference, bias current and pins following it
vdd VDD 0 pwl(0 0 20u {vdd})
vref vref_source 0 pwl(0 0 20u 0.9)
rvref vref_source VREF 100
vclk_unit clk_unit 0 pulse(0 1 25u 5n 5n 1.94812u 3.90625u)
bclk clk_source 0 v=v(clk_unit)*v(VDD)
rclk clk_source CLK 200
* the analog channel alone, its code held at the register's reset value (8)
bcode3 code3_source 0 v=v(VDD)
rcode3 code3_source CODE3 1k
rcode2 CODE2 0 1k
rcode1 CODE1 0 1k
rcode0 CODE0 0 1k

biref IREF 0 i=2u*min(v(VDD)/{vdd}, 1)*(1 - exp(-max(v(IREF), 0)/25m))
rref IREF 0 50meg

xdut VDD 0 IREF VREF CLK CODE0 CODE1 CODE2 CODE3 OUT PEN PSEL PMON pitmon_analog
cadc OUT 0 2p
radc OUT 0 10meg

* monitor on, reading the pmos, so that its current is in the figure
bpen pen_source 0 v=v(VDD)
rpen pen_source PEN 1k
bpsel psel_source 0 v=v(VDD)
rpsel psel_source PSEL 1k
cadc_monitor PMON 0 2p
radc_monitor PMON 0 10meg

* the operating point at zero supply takes 200 to 300 newton iterations, because every filter
* switch is off and the switched plates are held only by junction leakage
.options itl1=500

.options method=gear

* 20 clock periods once the bias has settled
.tran 0.1u 200u
.meas tran idd_mean avg i(vdd) from=121.875u to=200u
.meas tran idd_ua param='-idd_mean*1e6'
.end
