Design review
=============

The plan of the channel was reviewed before design by reviewers who had only the
specification, the plan and the locked limits. They worked concrete cases by hand from
the kit's model cards and reported only faults that they could show. A second reading of
the plan added the case C1. The table keeps each failing case, its severity, the fix
taken and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - At ss, -40 C, 1.62 V the unit emitter sits at 0.82 V, above the 0.79 V ceiling of a
       pfet_01v8_lvt input pair, so A1 and A2 would be cut off at the cold corner.
     - high
     - A1 and A2 use opamp_n with a native NMOS pair. A3, the VOFF buffer and the filter
       keep opamp_p with inputs at 0.65 V or below.
     - ``make opamps`` (input range of each cell at ss, -40 C, 1.62 V and ff, 125 C,
       1.62 V, recorded in the op-amp page); ina and linearity rows at ss_cold
   * - DR2
     - With the switches held in one phase the filter's op-amps have no DC operating
       point, and a transient that starts 1 V away needs about 2 ms per temperature.
     - medium
     - The stability bench alone puts 10 Mohm across each integrating capacitor. Filter
       transients in the linearity bench start from the predicted state, in a deck of their
       own, because the filter also stalls a DC sweep that shares its netlist.
     - stability rows pm_filter*; run time of the linearity bench
   * - DR3
     - Transmission gates that carry R3's current bow the output by about 1.8 C, because
       their resistance rises 70 % from -40 to 125 C.
     - high
     - The selected tap drives an opamp_p follower, so no DC current flows through a
       switch.
     - pm_voff_buffer; ``make codes`` (amplifier sweep at codes 0, 8 and 15 at tt, ss and ff,
       recorded in the amplifier page)
   * - DR4
     - OUT reached 1.444 V at ss, 1.62 V, 125 C, and a sweep to 74 mV drove A3 to
       1.54 V where its gain falls by 20 dB.
     - medium
     - The nominal line is 0.330 V + 6.55 mV/C x (T + 40 C). The ina bench sweeps only the
       sensor's own range. Output stages keep 80 dB up to VDD - 0.15 V.
     - ``make opamps`` (output swing of opamp_p at ss, 1.62 V, 125 C); ina and linearity
       rows at ss_cold
   * - DR5
     - With 16 dB of supply rejection at 1 MHz, the ripple left at OUT plus the folded
       part exceeds 1.64 mV (0.25 C).
     - medium
     - Filter op-amp B rejects VDD by 20 dB or more at 1 MHz (pfet input, NMOS second
       stage, PMOS load biased from a VDD-referred diode).
     - supply_ripple row; ``make opamps`` (supply rejection of opamp_p at 1 MHz at each
       corner)
   * - DR6
     - A pfet_01v8_lvt input pair of practical area gives 1.1 to 1.6 mV of offset sigma,
       so the mismatch rows pass about one time in four.
     - high
     - A1 and A2 use native NMOS pairs of large area. The code step is 1.3 C, for a trim
       range of -10.4 to +9.1 C.
     - output_low_mismatch and output_high_mismatch (8 samples); trimmed_error (stretch,
       8 samples, bench trim)
   * - DR7
     - The pnp card puts 1/f noise on the base current, about 9.9 uV over 1 Hz to 1 kHz,
       against a 5 uV share.
     - medium
     - The noise budget is split again (core and mirror 10.5 uV, A1 and A2 12 uV, A3,
       buffer and resistors 4 uV, sampled kT/C and folding 3 uV).
     - noise row, whose log lists the noise of the pnp and of a poly resistor
   * - DR8
     - The card's PTAT slope is 182.4 uV/C, 1.7 % above nf k/q ln 8, so a gain set from the
       ideal slope misses the nominal line by 2.3 to 5.2 C.
     - high
     - The gain is set from the slope simulated at the typical corner, and every
       input-referred figure uses its own corner's slope.
     - reading_typical and reading_corners
   * - DR9
     - READY rose 4 ms after reset, after the 3 ms channel run had ended.
     - medium
     - READY rises after 512 cycles (2 ms), and the channel bench averages after READY.
     - channel bench: READY at 2.04 ms in every supply-ramp run, reading from 2.92 ms;
       logic bench
   * - C1
     - LOAD and READY had no handshake. A 100 ns LOAD pulse is missed by logic clocked at
       256 kHz, READY stays high and the output is read with the old code. A held LOAD or
       a reload of the same code could leave READY high or hang.
     - high
     - The control logic must synchronise LOAD and load once on each rising edge, clear
       READY on that edge and restart the count, even for an unchanged code. The user
       holds CODE and LOAD until READY falls.
     - logic bench (300 loads at random phases, logic_bench); the channel's code-load run
       (load_ready_clear, load_ready_count, load_step, load_settled)

Review of the first channel
---------------------------

The first channel, with every block on transistors, was reviewed once it had landed. The
review read the netlists and benches and ran what sign-off does not run: mismatch seeds of
the linearity bench, an operating-point offset deck, the short benches at crossings of
process, passives, supply and temperature, and the channel's waveforms under both
integration methods and a 1 ms supply ramp. Its findings and the fixes taken are below. The
figures of the fixes are schematic runs unless the extracted core is named, and each names
its bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 34 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The input-referred offset sigma was 0.92 mV (5.1 C) against the plan's 0.55 mV, so
       the 3-sigma lowest output fell outside the ADC window and the code range covered
       about 1.8 sigma. The largest shares came from opamp_p's load mirror, the difference
       stage's w 0.35 resistors, the opamp_n loads and the core mirror.
     - high
     - The op-amp load mirrors run at a lower gm/Id over a larger area (opamp_n pfet_01v8_lvt
       w 34, l 20, opamp_p nfet_01v8_lvt w 16, l 6). A3, whose loop is slow, runs opamp_p
       with a mirror of w 40, l 15 and twice the pair area. Every ratio resistor of the amplifier
       and the VOCM divider is res_high_po_1p41, the VOFF taps res_high_po_2p85. The core
       mirror halves grew from w 4, l 8 to w 8, l 20, and its offset share fell from 0.27 to
       0.11 mV.
     - ``make mismatch`` (linearity, tt, 32 samples: 0.549 mV) and ``make offset`` (200
       operating points, by block: 0.47 mV; 0.48 mV over 1000), both recorded in the offset
       page; output_low_mismatch and output_high_mismatch in CI
   * - R2
     - Supply ripple read 0.294 C at ff, 125 C, 1.62 V with low passives, and 0.247 C at
       ss, -40 C, 1.62 V with low passives. VAG took the ripple from the filter side.
     - high
     - The ripple reached VAG and the summing nodes through the gate-to-body capacitance of
       the filter op-amps' input pairs, whose well was on VDD. opamp_p now takes the pair's
       well as a port (WELL), and the filter ties it to the pair's own tail. A3 and the VOFF
       follower keep it on VDD, because their inputs sit near 0.3 V.
     - supply_ripple at every corner and supply_ripple_low_vdd (ff_hot at 1.62 V) in CI;
       the crossing record
   * - R3
     - The clocked decks rang under the trapezoidal rule, and the channel and linearity
       benches disagreed by about 0.33 C at each end at tt.
     - high
     - Every clocked deck integrates with gear. The channel and linearity filter decks run
       at reltol 1e-6, because the settled level carries the Newton tolerance of every time
       point. The linearity deck fits the settled level with the biquad's own poles.
     - agreement table and ``make tolerance`` (half step and tenth of the reltol), both in
       the clocked testbench page
   * - R4
     - OUT takes a kick at each late-phase edge, and the channel's period mean carried
       0.12 to 0.26 C of it.
     - medium
     - OUT is read 100 ns before the CLK edge that ends phase 2, where the ADC samples, in
       the channel, ripple and linearity benches.
     - channel rows; ripple rows; the sampling window in the datasheet
   * - R5
     - The channel bench started as no chip does: IREF pulled below ground, VREF and CODE
       before VDD, a full-swing CLK at VDD = 0. The clock phases overlapped between about
       0.3 and 1.0 V of VDD.
     - medium
     - The channel bench ramps VREF, the pins and an IREF sink with compliance with VDD.
       The overlap below 1 V is not removed. It is documented with its recovery time from a
       1 ms ramp (``make ramp``).
     - channel bench at every corner; the ramp run in the clocked testbench page
   * - R6
     - The log check failed a run on 'gmin stepping failed' although ngspice then
       converged, in the stability bench at ff, 125 C, 1.62 V with high passives.
     - medium
     - The operating points of every bench converge by the direct Newton iteration. The
       DC, ripple and stability decks seed their nodesets from a power-up run, the linearity
       filter and core decks start from design levels, and the channel and power decks allow
       500 iterations at zero supply. The stability deck falls back on source stepping only
       where its power-up does not settle, as under the planted compensation fault. The log
       check is unchanged.
     - the logs of every bench at tt, ss_cold and ff_hot, and of every bench of
       ``make crossings`` at the four crossings, hold no stepping line (Operating points
       reached only through gmin or source stepping)
   * - R7
     - Devices that must be saturated kept 3.5 to 14 mV above vdsat at the fast, hot,
       low-supply crossings.
     - medium
     - The core cascodes run in weak inversion at w/l 24 with a smaller bias drop, and the
       op-amp bias copies use the core's own halves. Every listed device keeps at least
       50 mV.
     - ``make headroom`` at the three corners and four crossings, recorded in the offset
       page and the sensor core page
   * - R8
     - A drawn 0.35 um resistor is extracted as res_high_po_0p35, which the review read
       11.9 % above the generic model of the same length.
     - medium
     - Every resistor of circuits/ uses its width's own model with l sized by simulation.
       In the kit installed here the width models wrap the generic one and read the same
       value (26.87 kohm at w 0.35, l 26, tt), so the 11.9 % was not seen.
     - core row on the schematic and on the extraction at every corner
   * - R9
     - The noise estimate left out the filter op-amps' own noise.
     - low
     - The noise bench adds the in-band and folded noise of a filter op-amp, at a noise gain
       of 2 for each of the two, to the estimate. Its log and figures give the pnp and poly
       resistor noise by the kit model names, which survive extraction.
     - noise row (noise_pnp_uv and noise_poly_uv beside noise_c_rms)

Review of the remaining work
----------------------------

The work that remained after the first channel (drawing the core, closing margins, then
logic, model, flow and datasheet) was read against the specification before it was ordered.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 34 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - READY is low during the count after reset. Firmware that loads its code 10 us after
       reset and holds LOAD only until READY falls drops a 100 ns pulse, which the
       256 kHz synchroniser misses.
     - high
     - LOAD is taken on each synchronised rising edge, also during a count, and has a
       minimum high time of 5 and low time of 3 CLK periods in the pin table. CODE is
       held while LOAD is high.
     - logic bench, with loads right after reset and during a count (logic_bench)
   * - P2
     - A slip that only moves slope, gain, offset or poles moves both sides of the model
       bench, so model_agreement would never fail.
     - high
     - The model's planted fault narrows opamp_n's second stage, which bends the
       amplifier at one end where the model's quadratic cannot follow.
     - tests/faults/opamp_n_second_stage_width.patch, caught by model_agreement (1.27 C
       at ss_cold)
   * - P3
     - At ff_hot the channel and the linearity transfer differed by 0.34 C, and the
       filter's settled gain moved with reltol.
     - medium
     - Agreement within 0.1 C at every point that the channel rows run, each clocked
       figure also at a tenth of the reltol, and the model's reading recorded against the
       channel.
     - ``make agreement`` and ``make tolerance`` (Clocked testbenches); the datasheet's
       model against the channel (0.042 C)
   * - P4
     - The process-corner monitor was on no list.
     - medium
     - It stands in signoff/pending as not built.
     - signoff/pending
   * - P5
     - With the core extracted, the noise bench's print of one named pnp would fail at
       every corner.
     - medium
     - The noise row gives the pnp and poly resistor noise by the kit's model names.
     - noise row (noise_pnp_uv and noise_poly_uv)

Review of the drawn core
------------------------

The channel with its sensor core drawn and extracted was reviewed against the work that
remained (model, trim, logic and flow). The review read the circuits, the layout script, the
benches and the records, and ran an offset operating point over 64 further seeds, the
stability and ripple benches at four crossings, the clocked channel at ss, 1.62 V with high
passives, and a co-simulation probe. The findings below are those taken with the model and
the trim, and D4, D5 and D7 with the control logic.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 34 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - A trim that searches the code by operating points cannot see the filter, which has no
       DC operating point. The filter's own offset at OUT (2.9 mV sigma in the offset record,
       0.44 C) would leave about one run in six of eight samples above 1.5 C, and a chip sees
       only OUT.
     - medium
     - The trim bench reads OUT at 25 C as a chip would: the amplifier's operating point at
       each code carried through the same sample's settled filter transfer. It takes the code
       nearest the nominal line, confirms the reading at that code in the sweep, then sweeps
       -40 to 125 C at that code. The model carries the same procedure as a task.
     - trimmed_error over 8 samples (bench trim); the model bench's trim_code and
       trim_abs_error_c at each corner
   * - D2
     - The linearity filter deck built one transfer from two filter instances, so under
       mismatch its gain and offset mixed two filters' offsets, about 1.27 times the true
       filter sigma, with a span error that no chip has.
     - medium
     - One filter instance is driven at both input levels in turn. The DC and code decks
       place the clock generator and the filter unpowered ahead of the amplifier under
       mismatch, so that every deck of a bench draws the same sample (Clocked testbenches,
       One filter a sample).
     - ``make mismatch``, 32 samples, recorded beside the earlier run in the offset page
   * - D3
     - CI took 26 minutes and 138 CPU minutes before the model and the trim (CI run at
       e5f8af1). The review found that a channel run cost 9.6 CPU minutes and the linearity
       filter deck 4.7.
     - medium
     - Only the channel runs at a corner's own temperature start from the supply ramp, and
       the others start from the settled state. The linearity filter deck runs at reltol
       1e-5 under a 50 ns step limit, at about half its former cost. The model and trim
       benches each run the sample's filter deck once and use it for every step.
     - CPU time of each bench in the CI run (Clocked testbenches, CPU time in CI)
   * - D6
     - On a fresh clone ``make channel`` stopped on a missing build/layout/sensor_core.mag.
     - medium
     - Every make target that simulates the drawn core depends on the layout target.
     - the README's two commands on a fresh clone, in that order
   * - D4
     - With RST_N released early in a slow (1 ms) supply ramp, OUT is still more than 1 mV
       off when READY rises, since it settles within 1 mV only 1.16 ms after the ramp.
     - low
     - The pin table asks RST_N to be held low until VDD has reached 1.5 V.
     - ``make ramp`` with the logic: RST_N released at 0.85 ms, READY at 2.857 ms, OUT
       0.053 mV from its final level (Clocked testbenches, Start-up)
   * - D5
     - Icarus through d_cosim never advanced a Verilog file without a timescale, and the
       outputs held their first value with no warning.
     - medium
     - rtl/pitmon_ctrl.sv has `timescale 1ns/1ps and is compiled with -g2012. The channel
       bench fails when READY has not risen before its reading or falls during it.
     - channel bench; its first runs with the logic failed that way on a register that
       never left reset (Co-simulated register never left reset)
   * - D7
     - OUT settles late in phase 2 at ss, 125 C, 1.62 V with high passives.
     - low
     - The datasheet's sampling window gives the kick at this crossing.
     - figures withdrawn, since the channel bench's 0.1 us time points did not resolve the
       settling

Review of the process-corner monitor plan
-----------------------------------------

The plan of the process-corner monitor was read by one reviewer before design. Each finding
changed the plan, and the table gives the fix taken in the built monitor.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The decode took T from the untrimmed reading, whose 3.0 C sigma over mismatch (9 C
       at 3 sigma) moves a PMOS index at the probe's bias by 1.1, so a typical part would
       decode slow or fast.
     - high
     - The reading is taken at the one-point trim or with the trimmed temperature, known
       within 1.5 C (datasheet, Process-corner monitor). The index bench reads T as the die
       temperature and again 1.5 C above and below it. The PMOS sense at the minimum length
       has a step of 64.9 mV against a drift of 2.44 mV/C.
     - index_temp_error, 0.095 at most (NMOS), in the monitor's sign-off run
   * - M2
     - A PMOS biased for a low drift needs 0.36 V of overdrive, where 1 % of bias current
       moves the index by 0.16, the copy's mismatch alone takes 0.26 at 3 sigma, and IREF's
       tolerance is given nowhere.
     - high
     - Both senses run at a low current density, and the drift is taken out with the known
       temperature. Every index row is swept with IREF at 0.97 and 1.03 of 2 uA, and the
       datasheet asks for IREF within 3 %.
     - index rows at the five corners, whose worst points sit at IREF 0.97 or 1.03 (the
       largest move at tt, 27 C is 0.10 of an NMOS index)
   * - M3
     - opamp_p at its default sizes has 0.96 mV sigma of offset, 0.25 of a PMOS index at 3
       sigma, and w 4, l 4 sense devices add 0.40, so the mismatch share (0.15) is spent
       twice.
     - medium
     - The follower is opamp_n. The NMOS sense is 100 um2 (0.44 mV sigma) and the PMOS
       sense at the minimum length has a step of 64.9 mV, so its 2.2 mV sigma is 0.035 of an
       index.
     - n_index_mismatch and p_index_mismatch, 30 samples, 3 sigma 0.111 and 0.084
   * - M4
     - Rows that could not fail: ss read -1 by construction with SN from the design's own
       ss run, ff +1 by the kit's symmetric shifts, eight samples within 0.3 pass a design at
       twice its budget, and a level set by a current through res_high_po moves 14 % with
       the sheet, which no corner with nominal passives sees.
     - medium
     - SN and SP come from the sense devices alone before design (devices bench). The five
       corners cross the process with high and low passives. The mismatch rows take 30
       samples and a 3-sigma statistic. The readings are set by each sense device's size
       against its current, and no DC current flows in any resistor on their path.
     - monitor configuration; ``make monitor-crossings`` at each process with the other
       passives, every index within the limits of its process (Crossings page)
   * - M5
     - Switching the monitor's bias copies by their gates kicks VBP (about 16 pF of mirror
       gates), and every bias of the channel falls to 40 to 65 % for about a microsecond,
       so the filter would be sampled unsettled. A DC row cannot see it.
     - medium
     - PEN switches each copy between the copy and its cascode, so no gate on VBP or VBC
       moves, and the follower takes its bias from a local copy of the core's reference
       branch. Drain-side switching alone still moved OUT by 0.61 C at ff_hot, because a copy
       that stops conducting gains inversion charge from VBP. The copies are now small, their
       switches turn on over about 2 us, and a PMOS on VBP takes the copies' charge back.
     - monitor_coupling at every corner of the channel, 0.007 C at most (Monitor switching
       disturbs the channel, in the design failures)
