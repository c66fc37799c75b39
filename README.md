# pitmon

pitmon is an on-die temperature monitor channel on the SKY130 process. It reads the die
temperature from -40 to 125 C beside a laser driver and hands a filtered 0.25 to 1.55 V
signal to the chip's ADC, from a 1.62 to 1.98 V supply. A 1:8 substrate pnp pair gives a PTAT
difference of about 182 uV/C. A three-op-amp instrumentation amplifier subtracts a fixed
base taken from the 0.9 V reference before most of its gain, so that the span can use the
ADC's window, and a Fleischer-Laker switched-capacitor biquad (1 kHz, Q 0.707, clocked at
256 kHz) filters the result. A process-corner monitor beside the sensor tells the chip
whether its NMOS and its PMOS are slow, typical or fast, on a pin of its own (PMON). Every
block is transistors in hand-written SPICE on the SKY130 kit.

```
                                  CODE[3:0] LOAD RST_N
                                        |
                                 +------v-------+
                                 | pitmon_ctrl  |--> READY
                                 | code, count  |<---------- CLK 256 kHz
                                 +------+-------+                 |
          IREF  VREF 0.9 V              | OFFSET[3:0]             |
           |       |                    |                         |
       +---v----+  |  +-----------------v+          +------------v+
       | sensor |  +->| offset_dac       |          | clock_gen   |
       | core   |  |  | VOCM, VAG, VOFF  |          | P1 P1D P2   |
       |  E1 E8 |  |  | (VOFF buffered)  |          | P2D + bars  |
       +--+--+--+  |  +--+------------+--+          +------+------+
          |  |     |     |            |                    |
          |  |     |  +--v------------v--+  INA_OUT  +------v------+
          |  +-----|->| ina  A1 A2 A3    |---------->| filter      |--> OUT
          +--------|->| G1 4.75, G2 7.56 |           | FL biquad   |
                   |  +------------------+           | A, B op-amps|
                   +-------------------------------->+-------------+

          VBP, VBC from the sensor core
                 |
       +---------v---------+
  PEN ->| corner_monitor    |--> PMON
 PSEL ->| NMOS, PMOS sense  |
       | opamp_n follower  |
       +-------------------+
```

The offset DAC takes its code from the register of the control logic (rtl/pitmon_ctrl.sv,
synthesisable SystemVerilog). Reset sets it to 8, and each rising edge of LOAD loads CODE,
clears READY and raises it again 512 CLK cycles (2 ms) later, once the filter has settled on
the new code. At the default code (8) the output follows the nominal line

    OUT = 0.330 V + 6.55 mV/C x (T + 40 C)

and every bench that reports degrees reads OUT through it.

## Results

Figures from one run of .ci/run on a clean clone at commit 42fc0a6, whose
`signoff run signoff/pitmon.toml` simulates the typical corner (tt, 1.8 V, 27 C unless a
temperature is given) with the sensor core as its extracted layout and every other block as
its schematic (transistors, estimated wire loads), and the control logic co-simulated in
Icarus where the channel starts from the supply ramp. The core row is from
`signoff run signoff/sensor_core.toml` in the same run, on the extracted core. The model row
compares the real-number model with the transistors, the logic rows come from the logic's
own testbench and from its routed layout, and the trim row is a stretch row over 8 mismatch
samples. doc/datasheet.rst gives every row at the ss_cold and ff_hot corners too. CI runs
every bench at every corner on each landing, and signoff/pending lists every row and part
that is not met or not built yet. That run took 27.1 minutes and 159 CPU minutes on 8 cores.

| row | bench | limit | tt figure |
|---|---|---|---|
| nonlinearity | linearity | at most 0.75 C | 0.161 C |
| output_low | linearity | at least 0.25 V | 0.3299 V |
| output_high | linearity | at most 1.55 V | 1.4111 V |
| output_span | linearity | at least 1.0 V | 1.0812 V |
| ina_nonlinearity | ina | at most 0.1 % | 0.00026 % |
| noise (estimate) | noise | at most 0.1 C rms | 0.060 C rms |
| supply_ripple | ripple | at most 0.25 C | 0.043 C |
| monitor_coupling | coupling, PEN and PSEL edges | at most 0.05 C | 0.0025 C |
| pm_* (nine loops) | stability | at least 55 deg | 66.2 deg (filter op-amp B, phase 1) |
| supply_current (process-corner monitor on) | power | at most 350 uA | 290.3 uA |
| reading_typical | channel at -40, 27, 125 C | at most 2.0 C | 0.01, 0.21, 0.06 |
| model_agreement | model | at most 0.2 C | 0.041 C |
| logic_bench, logic_reset | logic | 0 failures, 0 unknown outputs | 0, 0 |
| logic_setup_slow, logic_hold_slow | flow | at least 0 ns | 3122.9 ns, 0.468 ns |
| logic_setup_fast, logic_hold_fast | flow | at least 0 ns | 3124.3 ns, 0.113 ns |
| logic_derate, logic_route | flow | at least 5 %, no violation | 5 %, 0 |
| load_ready_clear, load_ready_count | channel, code-load run at -40 C | 2 to 3.1, 514 to 515.1 periods | 2.92, 514.92 |
| load_step, load_settled | channel, code-load run at -40 C | 12 to 20 mV, at most 0.3 mV | 16.01 mV, 0.0006 mV |
| trimmed_error (stretch) | trim, 8 samples | at most 1.5 C | 1.13 C |
| core_nonlinearity (sensor_core, extracted) | core | at most 0.4 C | 0.118 C |

The process-corner monitor has a configuration of its own, signoff/corner_monitor.toml, with
five corners (tt; ss and fs with high passives; ff and sf with low), every index row swept
over -40 to 125 C, 1.62 to 1.98 V and IREF within 3 %. Its figures from the same run (extracted
sensor core, monitor schematic), each the worst over its sweep:

| row | limit | figure |
|---|---|---|
| NMOS and PMOS index at tt | -0.3 to 0.3 | 0.115, -0.049 |
| index at ss, ff (NMOS, PMOS) | at most -0.7, at least 0.7 | -0.878, -0.915; 0.880, 1.105 |
| index at sf, fs (NMOS fast at sf) | beyond 0.7 on the right side | 1.686, -0.925; -1.687, 0.908 |
| index move for T 1.5 C off | at most 0.2 | 0.095 |
| index over mismatch, 3 sigma of 30 samples | at most 0.15 | 0.111, 0.084 |
| follower phase margin | at least 55 deg | 59.6 deg |
| PMON settling after PEN or PSEL | at most 20 us | 13.0 us |
| current enabled, disabled (tt) | at most 60 uA, 0.5 uA | 56.6 uA, 0.0027 uA |

The noise figure is an estimate: ngspice has no periodic noise analysis, so it adds a
`.noise` run of the continuous-time path to the filter's sampled kT/C, the amplifier noise
folded by the sampler and the filter op-amps' own noise, by formula.

## Set-up

The project needs ngspice 45 (with d_cosim), the SKY130 kit under `$PDK_ROOT` (sky130A),
Magic, netgen and KLayout for the drawn core, Icarus Verilog 13 (`iverilog -g2012` and `vvp`)
for the channel model and the control logic, OpenROAD-flow-scripts under `$FLOW_HOME` with
OpenROAD and Yosys for the logic's layout, GNU make, Python 3.11 or later with NumPy,
Matplotlib, the klayout module and pytest, and `signoff`, the sign-off tool installed on the
machine. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN`
means that every failing item is listed in signoff/pending.

    make channel      # the whole channel, clocked, at tt: 27 C from the supply ramp with the control logic, -40 and 125 C from the settled state, and the code-load run
    make test         # pytest, the core's layout, signoff run on every configuration in signoff/, then signoff/pending

Runs outside CI, whose results are recorded in doc/:

| target | what it runs | record |
|---|---|---|
| `make layout`, `make layout-png` | the sensor core's Magic script into build/layout, and its plot | doc/sensor_core.rst |
| `make mismatch` | the linearity bench at tt with 32 mismatch samples | doc/offset.rst |
| `make model-sweep` | the model bench at tt, then the model's 1 C sweep at each of the 16 codes | doc/model.rst |
| `make offset` | 200 mismatch operating points of the front end, offset by block | doc/offset.rst |
| `make headroom` | vds less vdsat of every device that must be saturated, at the corners and crossings | doc/crossings.rst |
| `make crossings` | each block's shortest bench at the four crossings of signoff/crossings | doc/crossings.rst |
| `make ramp` | the channel with its control logic through a 1 ms supply ramp | doc/clocked.rst |
| `make flow` | the control logic through the stock OpenROAD flow on sky130hd into build/flow | doc/datasheet.rst |
| `make logic-parameters` | after `make model-sweep`, the logic bench's copy of the model's parameters at tt | benches/logic/channel_tt.params |
| `make plots` | the runs behind the datasheet's plots, then the plots | doc/datasheet.rst |
| `make core-compare` | the linearity and core benches with the schematic core and with the extracted core | doc/datasheet.rst |
| `make tolerance` | the clocked benches at tt with every step halved and with a tenth of the reltol | doc/clocked.rst |
| `make agreement` | after `make signoff`, each channel run's reading beside the linearity transfer at its point | doc/clocked.rst |
| `make opamps`, `make clocks`, `make filter`, `make codes` | block decks in benches/blocks | doc/opamps.rst, doc/filter.rst, doc/amplifier.rst |
| `make monitor-constants` | the monitor's sense devices alone at the five corners and the monitor at tt over temperature, into benches/monitor/lines.inc | doc/corner_monitor.rst |
| `make monitor-plot` | the monitor's indexes at the five corners over temperature, and their plot | doc/datasheet.rst |
| `make monitor-crossings` | the monitor's benches at each process with the other passives | doc/crossings.rst |

## Layout of the project

| path | content |
|---|---|
| circuits/ | one block a file: sensor_core, opamp_n, opamp_p, offset_dac, ina, filter, clock_gen, corner_monitor, the analog channel pitmon_analog, the control logic's co-simulation view pitmon_ctrl, and the channel pitmon |
| rtl/ | pitmon_ctrl.sv, the control logic |
| flow/ | run.sh, which takes the control logic through the stock OpenROAD flow, with its configuration, constraints and hooks |
| layout/ | sensor_core.tcl, the Magic script that draws the sensor core from the kit's device generators |
| benches/ | ngspice decks and command benches of the signoff rows, their post scripts |
| benches/blocks/ | block decks and scripts for the op-amp, clock, filter, offset and headroom runs |
| benches/logic/ | the control logic's self-checking testbench and reset test in Icarus |
| benches/monitor/ | the process-corner monitor's decks, and lines.inc, its steps and typical lines (written by `make monitor-constants`) |
| model/ | pitmon_channel.sv, the real-number channel model, with its sweep and trim bench pitmon_sweep.sv and model.py, which builds and runs it; pitmon_monitor.sv, PMON and the decode of the process-corner monitor; fit.py, the best-fit extractor |
| signoff/ | configurations, the locked limits, pending; signoff/crossings holds the crossing corners, outside CI |
| tests/ | pytest cases; tests/cases holds inputs that the project writes, tests/faults the planted faults |
| doc/ | datasheet, design review, block pages, crossing and clocked-bench records, design failures |

| view | file |
|---|---|
| schematic | circuits/*.spice |
| layout script (sensor core) | layout/sensor_core.tcl |
| model | model/pitmon_channel.sv and model/pitmon_monitor.sv (Icarus Verilog 13, -g2012, -I model) |
| logic | rtl/pitmon_ctrl.sv; in the channel benches through d_cosim (circuits/pitmon_ctrl.spice) |
| flow | flow/run.sh (flow/config.mk, flow/pitmon_ctrl.sdc) |
| benches | benches/*.sp, benches/monitor/*.sp, and the command benches linearity.py, stability.py, channel.py, model.py, trim.py, logic.py (benches/logic/*.sv) and flow.py |

## Departures from the block table

| item | table | here | reason |
|---|---|---|---|
| opamp_n input pair | nfet_03v3_nvt | nfet_05v0_nvt | the kit's combined ngspice models have no card for nfet_03v3_nvt (its model ntvnative_model is not found) |
| ina offset pair R3 | OUT = VOCM + G2 (VA - VB) - (R2/R3)(VOCM - VOFF) | R3 from VOFF on the inverting side, its match to VSS on the non-inverting side, so OUT = VOCM + G2 (VA - VB) - (R2/R3) VOFF | no divider node carries signal current through R3 |
| opamp_p ports | VDD VSS VBP VBC INP INN OUT | two more, TAIL (the input pair's common source) and WELL (the pair's well) | the filter ties the well to the tail so that VDD ripple stays off its virtual grounds; A3 and the VOFF follower tie it to VDD, since their inputs sit near 0.3 V |
| settled-start, ripple and power runs | the whole channel | the analog channel (pitmon_analog), its code held by the bench at the register's reset value | the logic raises READY only 512 cycles after reset, and only one Icarus co-simulation can run in an ngspice process; the supply-ramp runs and the code-load run carry the logic |
| supply current | the whole channel | the analog channel, with the process-corner monitor on and reading the PMOS | the co-simulated logic draws no current; the flow's power report in the sign-off run of the results above gives the logic 0.33 to 0.50 uW |
| monitor figures | monitor.pm_deg, monitor.settle_us, monitor.idd_on_ua, monitor.idd_off_ua | monitor_follower.pm_deg and monitor_switching.settle_us, idd_on_ua, idd_off_ua | one bench a figure group, so that the swept index runs carry no transient |
| opamp_n | one set of sizes | the side of the Miller capacitor is an instance parameter, 44 by default and 62 in the monitor's follower | the follower drives the ADC's 2 pF at unity gain |
| PEN and PSEL in the channel's benches | not given | held low, except in the power bench (both high) and the coupling bench (edges) | the temperature is read with the monitor off, and monitor_coupling compares the two states |
