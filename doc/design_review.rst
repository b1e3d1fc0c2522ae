Design review
=============

The plan was reviewed twice by reading, before any simulation. The first round produced the
findings D1 to D11, each of which changed the plan before the first circuit was written. The
second round added R1 and R2, a review of the plan for the drawn core added K1 to K5, and a review
of the fourth revision (output inductor, CI time, drawn inductors, the 13 GHz band and the macro)
added E1 to E7. The
table keeps each failing case, its severity, the fix or the reason for none, and the test or run
that covers it. Results of those runs are in ``doc/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - One gate resistor shared by the P- and N-line series switches puts the common gate at a
       differential virtual ground, loading each line with the switch's gate capacitance.
     - serious
     - One rppd gate resistor per switch; the driver fans out ahead of the resistors.
     - netlists; ``sparam``
   * - D2
     - Pad values taken from textbook attenuation give the attenuation-state loss, so each
       switched cell falls short by its own reference loss.
     - serious
     - Each cell is sized for its relative step and measured alone.
     - ``cells``; ``steps``
   * - D3
     - The off series switch across bt8's bridge gives 7 to 12 degrees of phase lead a cell at
       10 GHz.
     - serious
     - A cmim across each shunt resistor of bt8.
     - ``cells``; ``sparam``
   * - D4
     - Without a low common-mode return, channel charge at wake lifts the lines and slows
       recovery.
     - serious
     - 10 kohm rppd from each line to vss in every cell, 1.43 kohm a line in all; benches drive
       each line from 50 ohm through 1 nF.
     - ``wake``
   * - D5
     - The 1 and 0.5 dB steps follow the switch's on-resistance, which moves 2 to 2.8 times over
       the corners, while the resistive bits follow rppd.
     - serious
     - ``ronref`` holds a replica switch at a fixed fraction of an rppd and sets the fine
       drivers' rail ``vgh``.
     - ``steps`` at every corner and mismatch sample; ``ronref_loop``; ``ronref_start``
   * - D6
     - Series-switch resistance rises 1.6 times at ss_hot and only code 0 carries all five
       series switches, so every state reads low.
     - serious
     - Series switches sized for their share of the reference path at ss_hot.
     - ``func`` and ``sparam`` at ss_hot and ff_cold
   * - D7
     - Power-down was never shown on transistors, and a wake that never happens could print a
       passing time.
     - serious
     - ``func`` loads code 0 itself, enters power-down with 21 latched and checks 21 after wake;
       ``wake`` gives no value unless power-down attenuated and the run lasts 100 ns past the
       edge.
     - ``func``; ``wake``; post-script tests
   * - D8
     - The RMS amplitude split left 0.11 dB of margin at tt alone.
     - moderate
     - Split set at the worst corner; explicit off-capacitance compensation in bt8.
     - ``sparam`` at ss_hot
   * - D9
     - The reference state at 0.1 GHz is all series resistance, so S11 of -9 dB needs at most
       55 ohm a line.
     - serious
     - Series resistance budget of 40 ohm a line at ss_hot, inductor loss included.
     - ``sparam`` at 0.1 GHz, ss_hot
   * - D10
     - 10 kohm gate resistors on 0.6 pF gates settle in 24 ns.
     - serious
     - Gate resistor scaled to each switch, Rg*Cg at most 1.5 ns.
     - ``wake`` at ss_cold
   * - D11
     - The whole-circuit transients at 6 GHz cost 5 to 10 minutes a corner.
     - moderate
     - Short settle windows, DFT over whole cycles, a measured time for every bench.
     - time table in ``doc/review.md``
   * - R1
     - Swapped bit wires between the sequencer and the cells (b4 with b2, or any pair within the
       odd or the even bits) pass ``func``, whose codes 0, 21, 42 and 63 cannot tell them apart,
       and every bench that drives the chain without the sequencer.
     - serious
     - ``idle`` loads every code through the sequencer and compares each cell's gate levels
       with its bit in every state and in power-down; any mismatch gives no value.
     - ``idle``; planted fault ``seq_b4_b2_swapped``
   * - R2
     - The seven cells are never assembled in a drawn block, so the wiring between them and to
       the inductor taps is neither checked nor extracted; 20 fF a node would cost most of the
       return-loss margin.
     - serious
     - A ``core`` block holds the seven cells and their drivers with the inductor taps as pins;
       it is the block to draw, check and extract.
     - ``signoff run signoff/core.toml``: DRC, LVS, extraction and ``core_step_min`` on the
       extracted core
   * - K1
     - The locked mismatch rows run at tt only. At ss_hot and ff_cold the same ten seeds put
       steps outside 0.15 to 0.85 dB (3 and 2 of 10), which CI would not show.
     - serious
     - Carry steps re-centred at their cause (bt8's shunt switch made a larger share of its arm,
       so the 8 and 16 dB bits move with the lower bits over corners) and every cell trimmed on
       the extracted core; the project's rows ``step_min_mismatch_extremes`` and
       ``step_max_mismatch_extremes`` hold both step rows at ss_hot and ff_cold with ten seeds.
     - the two rows in ``signoff/giastep.toml``
   * - K2
     - Extraction gives capacitance only, so the contact and via resistance at the series
       switches reaches no simulation; 0.5 ohm a terminal takes step 31->32 past 0.85 dB at
       ss_hot.
     - serious
     - A hand estimate beside the code that draws each terminal, under 0.1 ohm; one run of
       ``steps`` at ss_hot with 0.25 ohm added at every terminal.
     - estimates in ``layout/core.py`` (0.26 to 0.37 ohm, over budget, pending); the run with
       0.25 ohm a terminal on the extracted core, recorded in ``doc/review.md``
   * - K3
     - ``idle`` probes gate nets inside ``core``; with the core extracted those probes have no
       vector, so ``gate_map`` and ``idd_static`` are not measured and the bit-swap fault has
       nothing to break.
     - serious
     - ``idle`` instantiates the sequencer, the core, the inductors and ``ronref`` at its own top
       level, and the layout labels the probed gate nets.
     - ``idle``; planted fault ``seq_b4_b2_swapped``
   * - K4
     - ``chain.sp`` used ``ronref`` without including it, so a configuration listing ``core``
       alone stopped on an unknown subcircuit.
     - moderate
     - ``chain.sp`` includes ``ronref.sp``.
     - ``signoff run signoff/core.toml``
   * - K5
     - Once drawn, a circuit fault in a drawn cell's file no longer reaches the simulated netlist,
       so ``pi2_shunt_at_pi4`` would pass unnoticed.
     - serious
     - ``layout/core.py`` reads every device size from the cell files, and an in-core fault
       rebuilds with ``make layout extracted`` (the whole circuit simulates the extracted core
       with its fingers merged).
     - the faults check of ``signoff run signoff/giastep.toml``
   * - E1
     - An output inductor of 300 pH alone fixes S22 but loads the output half: at ff_cold code 63
       reads +1.77 dB (``func`` fails its 1.5 dB) and step 47->48 falls to 0.20 dB; code 63 spans
       -0.85 to +1.77 dB over the corners.
     - serious
     - L5 comes with a re-trim of the cells on the extracted core with L5 in place; the range is
       centred between ss_hot and ff_cold and its spread narrowed at its cause.
     - ``func``, ``sparam`` and ``steps`` with their seeds at the four corners
   * - E2
     - The CI budget is not reachable as planned: about 250 CPU-minutes, and ss_cold runs four to
       five times slower than the other corners.
     - serious
     - KLU in place of SPARSE; faults aimed at short rows at tt; the operating-point share of
       ``steps`` measured; a per-bench CPU table from a clean clone; no corner or seed dropped.
     - the bench-time table in ``doc/review.md``
   * - E3
     - signoff refuses an L or K in a cell's extracted view, a Q-10 schematic fails LVS, and Palace
       solves at one temperature.
     - serious
     - L1 to L5 become the kit's ``inductor2`` with a model fitted to EM runs of the drawn sizes;
       the lines' extracted view is the project's own netlist.
     - ``make em`` and ``make em-leads`` (``doc/inductor-em.md``); ``signoff run signoff/lines.toml``
       (DRC, LVS, ``lines_q``); every row of ``signoff run signoff/giastep.toml`` with the drawn view
   * - E4
     - The 13 GHz rows fail on today's cells: RMS phase 16.3 degrees at 13 GHz and step 15->16
       0.93 dB at 12 GHz, ss_hot, with L5.
     - serious
     - bt8's phase correction and step flatness re-centred for 0.1-13 GHz before the inductors are
       drawn.
     - the 13 GHz rows of ``signoff/giastep.toml`` (``il_ref_13g`` to ``s22_13g``, ``step_min_12g``,
       ``step_max_12g``) at the four corners
   * - E5
     - Drawn ronref: ``ronref_dc`` reads a device probe that extraction renames; the macro holding an
       inductor is beyond Magic.
     - serious
     - ``ronref_idd`` from the supply current alone; the macro's extracted view is the project's
       netlist.
     - ``signoff/ronref.toml`` (its current row on the extracted cell), ``signoff/macro.toml`` (DRC,
       LVS, LEF and ``func`` at tt on the project's netlist of the macro); ``doc/review.md``
   * - E6
     - Magic extracts no inductance, so the core's own RF path (about 150-250 pH) is in no
       simulated netlist.
     - moderate
     - One recorded run outside CI with a series L at every RF segment of the extracted core, from
       a per-um value of one Palace run of a straight segment, at ss_hot and ff_cold.
     - ``make em-segment``, ``make wiring-inductance`` (again with the drawn inductors and their
       leads)
   * - E7
     - The largest step with mismatch sits at ss_cold (0.690 to 0.837 dB over ten seeds), a corner
       that no mismatch row covers.
     - moderate
     - ss_cold joins the corners of both extreme mismatch rows.
     - ``step_min_mismatch_extremes``, ``step_max_mismatch_extremes``
   * - X1
     - Slow transistors at 1.32 V, fast at 1.08 V, -40 C: RMS amplitude error 1.36 dB, smallest
       step 0.133 dB.
     - minor
     - None kept: shunt gates on ``vgh`` broke rows met today.
     - ``signoff/crossings.toml``; ``doc/attempts/crossings-*.md``
   * - X2
     - The 5 um axis gap halved the capacitance across the output port of L5's leads: the smallest
       step at the bcs crossings fell 0.02 dB.
     - minor
     - The rfout leads' last 60 um doubled on TopMetal1, 1.64 um from their twins.
     - ``signoff/crossings.toml`` (``ff_hot_1v08``); ``doc/review.md``, crossings
