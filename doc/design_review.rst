Design review
=============

Each finding below is a case that was worked out against the specification, the locked limits,
the kit's model files and, from the second round on, the project's netlists, benches, logs and
run folders. A finding is stated with its failing case, its severity, the fix that the design or
the benches now carry and the test or run that covers it. Items DR1 to DR12 come from reading the
architecture before design work, L1 to L12 from the first whole circuit and its clean-clone run,
P1 and P2 from a second reading of the architecture, and R1 to R18 from the finished
specification with the array drawn. Where the test of an item is not built yet, the entry says so
and the open item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The sample clock is parked until the PLL locks at 3 us. The retiming flip-flops keep
       their power-up states, so the held pattern is wrong, three cells end at -8 and +7, the
       INL is -0.95 LSB, and done still rises at 2.0 us.
     - Serious
     - The force MUX sits after the retiming flip-flops, so the held pattern needs no sample
       clock. Each cell and order gets an end-point check.
     - The cal bench calibrates with the sample clock parked in every CI run. The logic bench
       (row logic_bench) runs cal_ctrl around the real-number model in Icarus with the
       comparator stuck at 0 and at 1.
   * - DR2
     - iref arrives 1 us after reset release. Every bias is at 0 V during order A, the
       comparator answers on its own offset, cA = +7, and six cells end 0.5 LSB high (DNL
       0.43 LSB, INL +0.68 LSB). A mismatch-free tie can also leave the StrongARM unresolved
       and hand an unknown to the logic.
     - Serious
     - End-point check (c = -8 then +7 must give opposite decisions), up to three restarts,
       cal_ok low when the last attempt fails, and the arrival order of vdd, iref, clk_cal and
       rst_n stated in the datasheet.
     - The cmp_zero bench holds the comparator output at a valid level at the sample instant
       with zero input (row cmp_zero_level). The logic bench holds a missing bias, in which
       every current of the model is zero and the comparator answers on its own offset of
       either sign. ``make late-iref`` runs top at tt with iref stepping on
       1 us after reset release and records its figures in ``doc/late_iref.txt``: three
       restarts, done at 3.54 us, cal_ok high and every code at 0.
   * - DR3
     - The preamp pair loads the outputs with 0.7 pF to 2 pF in normal operation. At ss_cold
       the output time constant grows to 0.29 ns and settling to 1.8 ns, while a step deck
       without cal_cmp reports about 1.05 ns.
     - Serious
     - PMOS isolation switches close only while cal_busy is high. cal_cmp is in the step deck
       in its state after done.
     - The step bench holds cal_cmp isolated as after done and runs at ss_cold at -40 C and
       85 C (rows settle_fs and edge_skew).
   * - DR4
     - Nine whole-circuit calibrations of 13 to 15 CPU-min each need two rounds on 8 cores, so
       CI takes 40 to 45 min or more.
     - Serious
     - The sample clock is parked and d[5:0] held through calibration in top, and in cal
       until order B of U7. Each bench sets its minutes from a measured run.
     - The README records the CPU and wall time of ``make test`` on a clean clone (see L7).
   * - DR5
     - A planted driver fault (one unit BUF in place of four) slows the switch edge by 70 ps
       to 200 ps and leaves settle_ns under 1.6 ns, so the fault check itself would fail.
     - Serious
     - The planted fault on the step bench swaps clk_p and clk_n on the unary retiming
       flip-flops. The driver scaling is guarded by the project row edge_skew.
     - The fault entry ``tests/faults/unary_clock_swap.patch`` (fails spec:settle_fs), tried
       with ``signoff sim`` before it was committed, and the row edge_skew.
   * - DR6
     - With both levels of a MUX driven from vdd to vdd - 0.4 V the lower pair sits 0.1 V to
       0.2 V inside triode at every corner.
     - Minor
     - The rule asks for full steering (off device below 1% of the tail) and tail sources
       50 mV above saturation at ss_cold and ff_hot, and allows the clock and select high
       level to be shifted down.
     - The cml_op bench, operating points of cml_mux and cml_latch with the select high and
       low (rows cml_headroom and cml_steer at ss_cold and ff_hot).
   * - DR7
     - A band of 0.5 LSB on outp - outn could mean 31.25 uA or 62.5 uA, and the DNL noise
       could be divided by 6.25 mV or 12.5 mV.
     - Minor
     - One LSB is 62.5 uA per side, a differential quantity moves one LSB per code step
       (125 uA), the settling band is 62.5 uA on outp - outn, and the noise divisor is the
       per-side LSB voltage.
     - ``tests/test_measure.py`` settles a synthetic exponential (0.143 ns, 7.875 mA step) to
       0.69 ns and fails on a band off by two.
   * - DR8
     - At ss, 85 C, res and cap high the load is 121.6 ohm and 1.115 pF, so the output time
       constant is 0.15 ns to 0.17 ns, which the settling budget left out.
     - Minor
     - The budget is recomputed at the slow corner at 85 C (1.34 ns).
     - The step bench prints tau_ns beside settle_ns at both temperatures.
   * - DR9
     - Integrating the input-referred density to the latch's 5 GHz gives 638 uV where the
       preamp band gives 146 uV, so 3 sigma becomes 0.36 LSB at ff_hot and DNL 0.64 LSB.
     - Minor
     - The noise is the preamp's output noise at the latch input divided by its DC gain
       squared, with the latch's noise referred the same way.
     - ``tests/test_noise_stage.py`` runs .noise on a resistor-loaded stage of known answer,
       within 10%, unchanged by a tenfold wider sweep.
   * - DR10
     - Each order sees 8 LSB times the load mismatch with the adverse sign, and with 5 um
       loads the 4 sigma sum is 0.86 LSB against a trim range of 0.8 LSB.
     - Minor
     - Loads 20 um wide, stated in the datasheet and drawn so in every bench. The range is
       budgeted as a root sum of squares at 4 sigma (0.60 LSB).
     - The cal bench prints cA and cB of every cell.
   * - DR11
     - With the offset and load term at +0.9 LSB and a cell needing +0.3 LSB, order A stops at
       +7, order B at -5, and the residual is 0.175 LSB with no flag.
     - Minor
     - cal_ok falls on any search that ends on -8 or +7, and the printed figures count the
       clipped searches.
     - The logic bench runs cal_ctrl around the real-number model with the comparator offset
       forced to +0.9 LSB and -0.9 LSB, and with an offset of 0.8 LSB that clips one search.
   * - DR12
     - (cA - cB)/2 holds the comparator offset and 50 mV times the load mismatch, 0.59 mV
       sigma with 10 um loads.
     - Minor
     - The figure is named cmp_load_offset_mv. The comparator's own offset comes from the
       model bench's run of cal_cmp.
     - ``make load-mismatch`` calibrates at tt with the outp load scaled by 1.01 and no
       mismatch, and records cA, cB, the final codes and cmp_load_offset_mv in
       ``doc/load_mismatch.txt``: cA = -1 and cB = +1 for every cell, so each final code
       is 0, and cmp_load_offset_mv is -0.80 mV, one trim step for the 0.5 mV of the load.
   * - L1
     - Each 4-bit search keeps the largest code at which the cell is not larger than the
       reference, so each order rounds down and a matched array ends at c = -1 (INL
       0.096 LSB, unary DNL 0.11 LSB at tt).
     - Serious
     - A half trim unit (about 1/16 LSB) sits beside E on the reference side during the
       searches, so each order returns the nearest code.
     - The top run at tt ends with every cell at c = 0 and an INL of 0.0053 LSB. The case
       ``tie`` of the logic bench holds an exact tie in the model. array_dc prints the half
       unit (e_ref_excess_lsb).
   * - L2
     - cal_ok and the clipped count were printed and never judged, and no run showed that
       calibration corrects an error, so a trim doing nothing would pass.
     - Serious
     - Rows on cal_ok and clipped in cal and cal_ok_pin in top. A bench adds known errors
       from the bench side to an unchanged design.
     - Rows cal_ok, cal_clipped, cal_ok_pin. The cal_proof bench at tt adds about +0.6 LSB
       to U3 and -0.6 LSB to U5 and judges the DNL before (above 0.5 LSB) and after (at
       most 0.5 LSB) and the codes of U3 and U5 (within one step of -5 and +5).
   * - L3
     - The retiming flip-flops took every toggle of d[5:0] while cal_busy was high, and the
       cal bench, with its clock parked, never saw it.
     - Serious
     - The input stage is six unit MUXes that hold 0 while cal_busy is high.
     - Row held_input on the data path bench at ss_cold and ff_hot, and row predone (at
       most 0.05 per-side LSB) on the held states of U7's order B in cal with the clock
       running and d toggling, at every corner and sample, added to dnl_unary.
   * - L4
     - The settling figure returned 0 for a flat trace, and a step in which only the binary
       lines switch settled in 0.94 ns and passed.
     - Serious
     - The step is measured and refused outside 7.875 mA +- 5%.
     - The step bench prints step_ma. ``tests/test_measure.py`` refuses a flat and a
       partial step.
   * - L5
     - 19 of 46 mutations of the measurement code passed its tests.
     - Serious
     - Known answers off the sample grid and on uneven grids, unequal positive and negative
       values in both orders, and the bench arithmetic split into tested functions.
     - ``tests/test_measure.py`` and ``tests/test_waves.py``. A run of 93 single mutations
       of measure.py and waves.py was caught in 92 cases. The one miss, Python's
       round-half-even in the test vector, gives identical codes because no code falls on
       a half.
   * - L6
     - Source and switch margins, the unit sigma and the decoder's code errors were printed
       and never judged, so a source in triode at 1.71 V or a wrong decoder line would pass.
     - Serious
     - Project rows at ss_cold and ff_hot.
     - Rows source_headroom and switch_headroom (at least 50 mV, at c = 0 and +7),
       unit_sigma (at most 1.5%, four mismatch samples) and decoder (zero code errors).
   * - L7
     - A clean-clone CI run took 115 of its 120 minutes on 8 cores and 405 CPU-min, so any
       addition, or a 2-core machine, would exceed CI's time limit.
     - Serious
     - The bench structure of DR4, ``set xtrtol=7`` beside the XSPICE devices, the bias
       mirrors as multi-finger devices and no idle clocked stretches.
     - ``time make test`` on a clean clone, recorded in the README. The design notes
       compare the options on the cal deck.
   * - L8
     - The edge-skew figure compared only midpoint crossings, so a B1 edge 40 ps slower from
       10% to 90% but centred on the same crossing would pass.
     - Minor
     - The 10-90% times are measured too, and the larger of the two differences is judged.
     - Row edge_skew. ``tests/test_measure.py`` tests the edge time.
   * - L9
     - The comparator benches drove the inputs from 50 ohm ideal resistors, which halves the
       load noise.
     - Minor
     - cmp_noise and cmp_zero use each side's res_generic_po load and 1 pF capacitor with
       the cell current that sets the common mode.
     - Benches cmp_noise and cmp_zero and the noise run inside cal.
   * - L10
     - Outside signoff a device with nf > 1 is binned by its total width with only a
       warning, which moves source nodes by up to 0.45 V at ff_hot.
     - Minor
     - Every run fails whose log lacks "Compatibility modes selected: hs a", shows a model
       warning or holds an ngspice error.
     - The post script ``tb/log_check.py`` of every plain deck and the same check in the
       command benches. ``tests/test_bench_log.py``.
   * - L11
     - Figures before and after calibration were quoted only for DNL, and the README held
       placeholders for its results.
     - Minor
     - Offset, gain error, INL, DNL and SFDR are printed before and after calibration.
     - The model bench prints INL, unary DNL, gain error and SFDR at every odd tone to
       25/64 fs both ways over 200 draws at every corner and sample, and cal_proof prints
       offset, gain error, INL, DNL and the SFDR at 7/64 fs both ways on transistors at tt. cal
       prints the figures after calibration at every corner and sample; its second run with
       every trim at c = 0 was removed to keep ``make test`` within its CPU budget. The README
       and the datasheet carry the tables of the clean-clone run.
   * - L12
     - The review table said that people had worked the cases.
     - Minor
     - It says what was read and calculated.
     - This document.
   * - P1
     - An ammeter at the pin would carry the capacitor current too, so an output settling in
       1.80 ns would read 1.55 ns and pass.
     - Serious
     - The output current of every figure is the current through the load resistor alone.
     - Already so: in every bench the ammeter is in series with the res_generic_po load and
       the 1 pF capacitor sits outside it, from the output to ground.
   * - P2
     - With the sample clock running and d[5:0] toggling during calibration, the flip-flops
       ahead of the force MUXes kept switching, and a predone limit of 0.5 LSB could move
       the mean of the two orders by 0.25 LSB.
     - Serious
     - The flip-flops' inputs are held while cal_busy is high (L3), and predone is judged at
       0.05 per-side LSB at every corner with the clock running and added to the DNL.
     - Rows predone and dnl_unary in cal.
   * - R1
     - The test vector alone gives 47.71 dB at 7/64 fs, and so does an ideal staircase with
       +0.3 LSB on U3 and -0.3 LSB on U5, so agree_7 compared two quantisation floors and
       would pass a model with a wrong unit sigma, trim or settling.
     - Serious
     - cal_proof runs the model on its own nominal block runs at tt with its bench-side
       currents added to U3 and U5. top plays a second tone at 25/64 fs at every corner.
     - Rows proof_model_dnl (at most 0.1 LSB) and proof_model_sfdr (at most 3 dB) on the
       figures before calibration, and sfdr_25 (at least 40 dB) with the model's figure at
       25/64 fs printed beside it.
   * - R2
     - The model gave every cell the mean trim currents, so a cell whose 1 LSB trim unit is
       missing (DNL 1.0 LSB on transistors) became 7 + 6/7 LSB in every cell (0.13 LSB).
     - Serious
     - The block run sets each trim bit of each cell alone, and the parameter file carries
       the 28 currents cell by cell.
     - ``tests/test_model_draws.py`` (a missing trim unit gives a DNL of 1.0 LSB in its own
       cell, and its searches fail) and ``tests/test_model_blocks.py``.
   * - R3
     - The flow's constraints let the trim bits arrive 4 ns after clk_cal rises, but
       trim_step judged at 10 ns and the co-simulated logic had no output delay.
     - Serious
     - trim_step judges 6 ns after the trim edge. At 6 ns the drawn array missed (0.063 LSB at
       ss_cold), so the gate switches of the main lines and of the 1 LSB trim lines were
       widened. The whole-circuit benches still give the logic's outputs d_cosim's 1 ns: with
       4 ns the comparator decided U5's end-point check wrongly in cal_proof at tt.
     - Row trial_settle at 6 ns. The 4 ns in the whole-circuit benches is open in
       ``signoff/pending`` (logic_output_delay).
   * - R4
     - Only one planted fault was in a schematic.
     - Minor
     - A fault in the gate switches, U3's 1 LSB trim unit wired to U4's trim bit, which the
       model finds through the cell-by-cell block run of R2.
     - ``tests/faults/gate_u3_trim_from_u4.patch``, which fails model_sfdr_yield (1 without
       the patch and 0 with it at tt, both samples).
   * - R5
     - Codes 21 and 42 were launched after cal_busy rose, so the decoder never decoded two or
       five unary cells and a line wired to the wrong first-level gate would pass.
     - Minor
     - The datapath bench launches every count of unary cells before cal_busy rises.
     - Row decoder on 28 words.
   * - R6
     - cmp_zero echoed wrong decisions on the large inputs and counted none.
     - Minor
     - A wrong decision on a large input enters the margin with its sign.
     - Row cmp_small_input.
   * - R7
     - The CML swing was 439 mV at ss, -40 C, 457 mV at ss, 85 C and 352 mV at ff_hot
       against 0.35 V to 0.45 V, and the spread over corners (1.30) was wider than the
       window (1.29), so no load length fitted.
     - Serious
     - The tail current follows the load resistor: cml_bias holds 5/11 of vdd across eight
       loads in series with an amplifier and mirrors that current into the tail reference,
       so the swing is about 0.22 vdd at every corner.
     - Rows cml_swing (0.35 V to 0.45 V at every corner and at -40 C and 85 C) and
       cml_bias_stability (phase margin at least 60 degrees) on the bench cml_bias_loop.
   * - R8
     - The array switch pair's off share was never judged, and it could reach about 1.3% at
       ff_hot.
     - Minor
     - None needed beyond the row.
     - Row switch_off_share at ff_hot at codes 0 and 63 (0.35%).
   * - R9
     - datapath.sp put 20 fF on every switch line and the top level 5 fF.
     - Minor
     - One include of estimated wire loads by length and layer, used by every level and
       bench.
     - design/spice/wire_loads.spice.
   * - R10
     - One via2 and one via3 cut carried a whole unary cell, 500 uA to 555 uA against about
       0.48 mA a cut at 90 C.
     - Serious
     - Four cuts at every via of the cell current's path, two at the switch stripes.
     - The design notes give the current per cut of every via kind. dac_array.toml stays
       at DRC zero and LVS match.
   * - R11
     - The gate and bias lines were labelled on their top-row units and vss on one point
       of a 0.8 um spine.
     - Minor
     - Every gate and bias line leaves on its own shielded track to the west edge, where its
       pin is, and vss is a strap tied to both spines and the shields.
     - dac_array.toml (LVS with the pins at the edge) and trial_settle on the extracted
       array.
   * - R12
     - Metal covered 0.16 to 0.48 of a unit's channel depending on its row.
     - Minor
     - The same track slots over every row, with unused ones on vss.
     - Cover 0.494 to 0.495 over every main unit and 0.601 to 0.606 over every trim unit,
       measured on the GDS.
   * - R13
     - Project files cited a plan, a landing and work by hand.
     - Minor
     - Definitions are stated in place or cited from the project's own documents.
     - The project's files.
   * - R14
     - The design notes read as a diary with stale figures.
     - Minor
     - The notes are arranged by block, each with the current choice, its reason and its
       figure with the bench and source, and superseded figures in the past tense.
     - The design notes and the notes on the logic flow.
   * - R15
     - The README repeated the datasheet's figures by hand, and its ports differed from the
       datasheet's.
     - Minor
     - The README's table of results is written by the same generator from the same run as
       the datasheet's, and the ports stand only in the datasheet.
     - ``make datasheet`` and ``tests/test_datasheet.py``.
   * - R16
     - The band of step.png was 2 pixels tall, the before and after bands of linearity.png
       coincided, and the layout picture had no scale or labels.
     - Minor
     - Settling error in LSB on a log axis with the band and the times marked, distinct
       before and after, and labelled layouts with a scale bar.
     - ``make datasheet`` and ``make layout-png``.
   * - R17
     - A fifth of the comment blocks were labels, and every Python bench opened with a
       summary of its steps.
     - Minor
     - Comments are labels, with one plain sentence where a hazard needs it, and the benches
       have no opening summaries.
     - The project's files.
   * - R18
     - The pending list held three tool traps, not unmet figures.
     - Minor
     - The rows were removed, since the traps are in the shared tool notes.
     - ``signoff/pending``.
