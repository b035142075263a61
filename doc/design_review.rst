Design review of the plan
=========================

The plan of zonetrim_dac was reviewed before design work by reviewers who had no part in it and
who worked concrete cases by hand from the specification, the plan, the locked limits and the
kit's model files. Each finding below is stated in the project's terms with its failing case,
the fix that the plan now carries, and the test or run that covers it. Where that test is not
built yet, the entry says so, and the open item stands in ``signoff/pending``.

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
     - The cal bench calibrates with the sample clock parked in every CI run. The stuck
       comparator is a case of ``tests/test_cal_ctrl.py`` in Icarus. The locked logic bench
       around the model comes with the model and is pending.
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
       with zero input (row cmp_zero_level). The dead comparator is a case of
       ``tests/test_cal_ctrl.py``. The recorded make target that runs top at tt with iref
       stepping on 1 us after reset release is not built yet and is pending.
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
     - The cal bench calibrates with the sample clock parked and clocks only the DNL codes.
       Each bench sets its minutes from a measured run.
     - The README records the CPU time of the top run at tt and the wall time of CI.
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
     - The clipped search is a case of ``tests/test_cal_ctrl.py``. The model case with the
       offset forced to 0.9 LSB comes with the model and is pending.
   * - DR12
     - (cA - cB)/2 holds the comparator offset and 50 mV times the load mismatch, 0.59 mV
       sigma with 10 um loads.
     - Minor
     - The figure is named cmp_load_offset_mv. The comparator's own offset comes from the
       model bench's run of cal_cmp.
     - The cal case with one load scaled by 1.01 and a matched comparator is not built yet
       and is pending.
