# pitmon

pitmon is an on-die temperature monitor channel on the SKY130 process. It reads the die
temperature from -40 to 125 C beside a laser driver and hands a filtered 0.25 to 1.55 V
signal to the chip's ADC, from a 1.62 to 1.98 V supply. A 1:8 substrate pnp pair gives a PTAT
difference of about 182 uV/C. A three-op-amp instrumentation amplifier subtracts a fixed
base taken from the 0.9 V reference before most of its gain, so that the span can use the
ADC's window, and a Fleischer-Laker switched-capacitor biquad (1 kHz, Q 0.707, clocked at
256 kHz) filters the result. Every block is transistors in hand-written SPICE on the
SKY130 kit.

```
          IREF  VREF 0.9 V        CODE[3:0]           CLK 256 kHz
           |       |                  |                    |
       +---v----+  |  +---------------v--+          +------v------+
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
```

At the default code (8) the output follows the nominal line

    OUT = 0.330 V + 6.55 mV/C x (T + 40 C)

and every bench that reports degrees reads OUT through it.

## Results

Figures from the schematic (every block transistors, estimated wire loads), each from one
`signoff sim` run of the named bench at the typical corner (tt, 1.8 V, 27 C unless a
temperature is given). doc/datasheet.rst gives the same figures at the ss_cold and ff_hot
corners. CI runs every bench at every corner on each landing, and signoff/pending lists
every row that is not met yet.

| row | bench | limit | tt figure |
|---|---|---|---|
| nonlinearity | linearity | at most 0.75 C | 0.167 C |
| output_low | linearity | at least 0.25 V | 0.3326 V |
| output_high | linearity | at most 1.55 V | 1.4155 V |
| output_span | linearity | at least 1.0 V | 1.0829 V |
| ina_nonlinearity | ina | at most 0.1 % | 0.00023 % |
| noise (estimate) | noise | at most 0.1 C rms | 0.062 C rms |
| supply_ripple | ripple | at most 0.25 C | 0.175 C |
| pm_* (nine loops) | stability | at least 55 deg | 69.1 deg (filter op-amp B, phase 1) |
| supply_current | power | at most 350 uA | 226.4 uA |
| reading_typical | channel at -40, 27, 125 C | at most 2.0 C | 0.07, 0.00, 1.06 C |
| core_nonlinearity (sensor_core) | core | at most 0.4 C | 0.158 C |

The noise figure is an estimate: ngspice has no periodic noise analysis, so it adds a
`.noise` run of the continuous-time path to the filter's sampled kT/C and the amplifier
noise folded by the sampler, both by formula.

## Set-up

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A), GNU make, Python 3
with NumPy and pytest, and `signoff`, the sign-off tool installed on the machine. Only a
last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every
failing item is listed in signoff/pending.

    make channel      # the whole channel, clocked, at tt (about 7 minutes at each temperature)
    make test         # pytest, signoff run on every configuration in signoff/, then signoff/pending

`make opamps`, `make clocks` and `make filter` run the block decks in benches/blocks at the
crossings of process, temperature and supply recorded in doc/opamps.rst and doc/filter.rst.

## Layout of the project

| path | content |
|---|---|
| circuits/ | one block a file: sensor_core, opamp_n, opamp_p, offset_dac, ina, filter, clock_gen, and the channel pitmon |
| benches/ | ngspice decks and command benches of the signoff rows, their post scripts |
| benches/blocks/ | block decks for the op-amp, clock and filter runs |
| model/fit.py | best-fit extractor: largest deviation from the least-squares line, in degrees |
| signoff/ | configurations, the locked limits, pending |
| tests/ | pytest cases; tests/cases holds inputs that the project writes |
| doc/ | design review, block notes, design failures |

## Departures from the block table

| item | table | here | reason |
|---|---|---|---|
| opamp_n input pair | nfet_03v3_nvt | nfet_05v0_nvt | the kit's combined ngspice models have no card for nfet_03v3_nvt (its model ntvnative_model is not found) |
| ina offset pair R3 | OUT = VOCM + G2 (VA - VB) - (R2/R3)(VOCM - VOFF) | R3 from VOFF on the inverting side, its match to VSS on the non-inverting side, so OUT = VOCM + G2 (VA - VB) - (R2/R3) VOFF | no divider node carries signal current through R3 |
| channel runs | d_cosim with the control logic | no logic yet | the control logic (RST_N, LOAD, READY) is not built; the channel bench averages the last 20 periods of a 3 ms run |
