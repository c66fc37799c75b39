pitmon output noise estimate
.include circuits/ina.spice

* bench sources, ramped from zero for the power-up runs
vdd VDD 0 dc {vdd} pwl(0 0 20u {vdd})
biref IREF 0 i=2u*min(v(VDD)/{vdd}, 1)*(1 - exp(-max(v(IREF), 0)/25m))
rref IREF 0 50meg
vref vref_source 0 dc 0.9 ac 0 pwl(0 0 20u 0.9)
rvref vref_source VREF 100
.param code=8
vcode3 code3_source 0 dc {vdd} pwl(0 0 20u {vdd})
rcode3 code3_source CODE3 1k
rcode2 CODE2 0 1k
rcode1 CODE1 0 1k
rcode0 CODE0 0 1k

* continuous-time path
xcore VDD 0 IREF E1 E8 VBP VBC sensor_core
xdac VDD 0 VBP VBC VREF CODE0 CODE1 CODE2 CODE3 VOCM VAG VOFF offset_dac
xina VDD 0 VBP VBC E1 E8 VOCM VOFF INA_OUT ina
cw_e1 E1 0 30f
cw_e8 E8 0 30f
cload INA_OUT 0 1.1p

* a filter op-amp as a follower at the analog ground level, loaded by an integrating capacitor
vfilter_ground FILTER_GROUND 0 0.6
xfilter_amp VDD 0 VBP VBC FILTER_GROUND FILTER_AMP FILTER_AMP filter_tail filter_tail opamp_p
cfilter_amp FILTER_AMP 0 5.7p

* die temperature for kt/c
btemp die 0 v=temper
rdie die 0 1meg

* start of each operating point, from a power-up run at the same temperature
.include $ROOT/benches/amplifier_seeds.inc
.param seed_filter_nb1=0 seed_filter_nbn=0 seed_filter_vbt=0 seed_filter_nd=0 seed_filter_o1=0
.nodeset v(xfilter_amp.nb1)={seed_filter_nb1} v(xfilter_amp.nbn)={seed_filter_nbn} v(xfilter_amp.vbt)={seed_filter_vbt}
.nodeset v(xfilter_amp.nd)={seed_filter_nd} v(xfilter_amp.o1)={seed_filter_o1}

.control
set seed_nodes = ( $seed_nodes xfilter_amp.nb1 xfilter_amp.nbn xfilter_amp.vbt xfilter_amp.nd xfilter_amp.o1 )
set seed_names = ( $seed_names filter_nb1 filter_nbn filter_vbt filter_nd filter_o1 )
* power-up, since newton from the default start cycles in the op-amps' first stages
tran 1u 300u uic
let index = 1
foreach node $seed_nodes
  set name = $seed_names[$&index]
  let final = v($node)[length(v($node)) - 1]
  alterparam seed_$name = $&final
  let index = index + 1
end
reset

* the amplifier's own noise in the band; the summary lines list each device
noise v(ina_out) vref dec 20 1 1k 1
print all > noise_parts.txt
set band_v = "$&onoise_total"

* spectrum with each device's part. The summary is taken at every point because ngspice
* keeps only the summarized points in the spectrum plot.
setplot previous
set wr_vecnames
set wr_singlescale
wrdata noise_spectrum.dat all
unset wr_vecnames
unset wr_singlescale

* wideband noise that the sampler folds into the band
noise v(ina_out) vref dec 10 1 20meg
set wide_v = "$&onoise_total"

* filter op-amps, in the band and up to where the sampler folds
noise v(filter_amp) vref dec 20 1 1k
set amp_band_v = "$&onoise_total"
noise v(filter_amp) vref dec 10 1 20meg
set amp_wide_v = "$&onoise_total"

op
let kelvin = v(die) + 273.15
set kelvin = "$&kelvin"

* amplifier output at both ends of the range, each from its own power-up
reset
option temp=-40
tran 1u 300u uic
let index = 1
foreach node $seed_nodes
  set name = $seed_names[$&index]
  let final = v($node)[length(v($node)) - 1]
  alterparam seed_$name = $&final
  let index = index + 1
end
reset
option temp=-40
option reltol=1e-8 vntol=1e-10 abstol=1e-15
op
let cold_v = v(ina_out)
set cold_v = "$&cold_v"
let cold_ptat = v(e1) - v(e8)
set cold_ptat = "$&cold_ptat"
reset
option temp=125
tran 1u 300u uic
let index = 1
foreach node $seed_nodes
  set name = $seed_names[$&index]
  let final = v($node)[length(v($node)) - 1]
  alterparam seed_$name = $&final
  let index = index + 1
end
reset
option temp=125
option reltol=1e-8 vntol=1e-10 abstol=1e-15
op
let slope = (v(ina_out) - $cold_v)/165
set slope = "$&slope"
let gain = (v(ina_out) - $cold_v)/(v(e1) - v(e8) - $cold_ptat)
print gain > noise_gain.txt

* sampled kt/c at both phases, white up to half the clock
setplot const
let boltzmann = 1.380649e-23
let fclock = 256e3
let fband = 1e3
* the four switched unit capacitors of the filter
let csample = vector(4)*0 + 0.2e-12
let ktc_v2 = 2*boltzmann*$kelvin*mean(1/csample)*length(csample)
let share = 2*fband/fclock

* the integrators' charge balance puts each op-amp's input noise on out at a gain of 2,
* which bounds op-amp b from above since its low-frequency noise stays on integrator a
let amplifiers = 2
let amp_gain = 2
let amp_band_v2 = amplifiers*amp_gain^2*$amp_band_v^2
let amp_folded_v2 = amplifiers*amp_gain^2*$amp_wide_v^2*share

let folded_v2 = $wide_v^2*share + ktc_v2*share + amp_folded_v2
let total_v = sqrt($band_v^2 + amp_band_v2 + folded_v2)
let noise_c_rms = total_v/$slope
let band_uv = $band_v*1e6
let folded_uv = sqrt(folded_v2)*1e6
echo "estimate: .noise of the continuous-time path plus sampled kT/C and folding by formula"
echo "in-band amplifier output noise, uV rms: $&band_uv"
let amp_band_uv = sqrt(amp_band_v2)*1e6
let amp_folded_uv = sqrt(amp_folded_v2)*1e6
echo "folded and sampled part, uV rms: $&folded_uv"
echo "filter op-amps in the band, uV rms: $&amp_band_uv"
echo "filter op-amps folded, uV rms: $&amp_folded_uv"
print noise_c_rms
.endc
.end
