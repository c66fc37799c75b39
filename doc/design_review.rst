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
       not built yet)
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
     - logic and channel benches (the control logic is not built yet, listed in
       signoff/pending)
   * - C1
     - LOAD and READY had no handshake. A 100 ns LOAD pulse is missed by logic clocked at
       256 kHz, READY stays high and the output is read with the old code. A held LOAD or
       a reload of the same code could leave READY high or hang.
     - high
     - The control logic must synchronise LOAD and load once on each rising edge, clear
       READY on that edge and restart the count, even for an unchanged code. The user
       holds CODE and LOAD until READY falls.
     - logic bench with an asynchronous LOAD (not built yet, listed in signoff/pending)
