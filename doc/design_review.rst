Design review of the plan
=========================

The plan of zonetrim_dac was reviewed before design work against the specification, the locked
limits and the kit's model files. Each case below was calculated from those documents, and no
circuit was simulated for the review itself. A finding is stated in the project's terms with
its failing case, the fix that the plan now carries, and the test or run that covers it. Where
that test is not built yet, the entry says so, and the open item stands in ``signoff/pending``.
The first circuit was reviewed in the same way from its netlists, decks and logs and one more
clean-clone run (items L1 to L12), and a second reading of the plan gave items P1 and P2.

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
       addition or a 2-core machine fails the landing.
     - Serious
     - The bench structure of DR4, ``set xtrtol=7`` beside the XSPICE devices, the bias
       mirrors as multi-finger devices and no idle clocked stretches.
     - ``time make test`` on a clean clone, recorded in the README. doc/design_notes.rst
       compares the options on the cal deck.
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
     - The review table said that reviewers worked cases by hand.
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
