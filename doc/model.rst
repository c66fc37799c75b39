Channel model
=============

model/pitmon_channel.sv is a real-number SystemVerilog model of the channel. It runs in
Icarus Verilog 13 (``iverilog -g2012``) and takes its coefficients from block simulations
made at the same corner, so that it can carry the long records (the 1 C sweep at every
code and the one-point trim) that are too long for the transistors. Its output follows

    dV(T) = p0 + p1 T + p2 T^2

    INA_OUT = A dV(T) + B + s (code - 8)

    OUT = fo(T) + fg(T) INA_OUT, settled, limited to out_min_v .. out_max_v

where fg and fo are quadratics in T. The filter is a discrete-time biquad clocked at
256 kHz, whose poles are the matched z-transform of the continuous pair at f0 and Q, and
whose settled output is exactly the line above. The module's ports are the clock, the
four code bits, the die temperature (real) and OUT (real), so the control logic's testbench
(benches/logic/pitmon_ctrl_tb.sv) drives it as it would drive the channel, with the
parameters of a model bench run at tt (benches/logic/channel_tt.params, copied by ``make
logic-parameters``).

Parameters
----------

The model bench (benches/model.py, bench ``model`` in signoff/pitmon.toml) runs four decks
side by side, one thread each, with the corner's models and the extracted sensor core. The tt
values below are those of the model bench in the run of .ci/run at commit ced926a (extracted
sensor core, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 26 46 28

   * - parameter
     - taken from
     - tt value
   * - ptat_0, ptat_1, ptat_2
     - least-squares quadratic of E1 - E8 from the core deck (benches/core.sp), -40 to
       125 C in 1 C steps
     - 49.527 mV, 182.06 uV/C, 4.46 nV/C2
   * - amplifier_gain, amplifier_offset_v
     - least-squares line of INA_OUT against the amplifier's own E1 - E8 over the DC sweep
       of benches/linearity_dc.sp at code 8
     - 35.904, -1.18688 V
   * - code_step_v
     - slope of INA_OUT over the 16 codes, one operating point a code at the corner's
       temperature (benches/amplifier_codes.sp)
     - 7.969 mV
   * - filter_gain_*, filter_offset_*
     - quadratics through the settled transfer at -40, 27 and 125 C (benches/linearity_filter.sp)
     - gain 1.00005 at 27 C
   * - filter_f0_hz, filter_q
     - the filter's capacitors as the filter deck prints them, through
       (1 + k4) z^2 + (k2 k3 - k4 - 2) z + 1
     - 1000.0 Hz, 0.7071
   * - out_min_v, out_max_v
     - the output swing of opamp_p (Op-amps, Results): 0.15 V and VDD - 0.15 V
     - 0.15 V, 1.65 V

Agreement
---------

The bench runs the model's 1 C sweep at code 8 and compares it at every degree with the
transistors' whole chain, which is the amplifier's DC sweep carried through the filter's
settled transfer, as in the linearity bench. The error is turned into degrees with the
best-fit slope of the transistors' chain at that corner, and model.max_error_c is the
largest. The figures are from the run of .ci/run on a clean clone at commit ced926a, on the
extracted sensor core with every other block schematic.

=======  ===============  ==========  ===========  ============
corner   max_error_c      worst at    slope        ptat at 27 C
=======  ===============  ==========  ===========  ============
tt       0.041 C          125 C       6.552 mV/C   182.30 uV/C
ss_cold  0.045 C          125 C       6.555 mV/C   182.28 uV/C
ff_hot   0.015 C          125 C       6.548 mV/C   182.32 uV/C
=======  ===============  ==========  ===========  ============

The limit is 0.2 C at every corner. What is left is the part of the PTAT difference that
a quadratic does not follow, largest at the ends of the range. The filter's gain, offset and
poles come from the same filter runs on both sides, so a slip that only moves a slope,
gain, offset or pole moves both sides and is not seen here. The planted fault of the bench
is a slip that the block runs see and the equations cannot follow: opamp_n's second-stage
device typed at half its width, which at ss_cold leaves A1 without input range at the
cold end and bends the amplifier's output there. In the same CI run the bench read 1.27 C
at ss_cold (at -40 C), 0.046 C at tt and 0.026 C at ff_hot with that fault in place.

Sweep at every code
-------------------

``make model-sweep`` runs the model bench at tt and then the model's sweep at each of the 16
codes with the parameters of that run (benches/blocks/model_sweep.py, which writes the table
below). The reading at 27 C is OUT read through the nominal line, less 27 C. The figures are
the model's, with parameters from the model bench at tt (extracted sensor core, other blocks
schematic). The run below was made at commit 2bf9314, with the tree changed only in its
documents.

.. include:: model_sweep_tt.txt
   :literal:

Trim
----

The trim task of model/pitmon_sweep.sv follows the chip's procedure: at 25 C it reads the
settled OUT at each code, takes the code whose reading through the nominal line is nearest
25 C, reads it again at that code and then sweeps -40 to 125 C at that code, giving the
largest absolute error of the reading. The model bench runs it at each corner as a check of
the task (trim_code and trim_abs_error_c, code 8 and 0.20, 0.14 and 0.31 C at tt, ss_cold
and ff_hot in the CI run). The transistor-level trim is the bench ``trim``
(Datasheet, One-point trim).

Process-corner monitor
----------------------

model/pitmon_monitor.sv gives PMON from the typical lines and the steps to the slow corner of
the datasheet (Process-corner monitor). With PEN high and PSEL low it returns
VN0(T) - n_process SN, with PSEL high VP0(T) - p_process SP, where n_process and p_process
are the part's own position in indexes (0 typical, -1 the kit's slow corner), and with PEN
low 0 V. Its task decode takes a reading, the temperature and PSEL and returns the index and
the class (-1 slow below -0.5, +1 fast above +0.5, 0 otherwise). The module loads its five
constants from a parameter file, which model.py writes from benches/monitor/lines.inc, the
file that the monitor's benches read. tests/test_monitor_model.py runs it in Icarus at
typical and corner parts, at the class boundaries, with PEN low and with T 1.5 C off.
