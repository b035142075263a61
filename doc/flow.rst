OpenROAD flow of cal_ctrl
=========================

cal_ctrl is taken from its SystemVerilog source to a routed sky130hd layout by the stock
OpenROAD-flow-scripts flow under ``$FLOW_HOME``, with the configuration, constraints and run
script in ``flow/cal_ctrl``. Yosys reads the source through its built-in slang frontend, with
``SYNTHESIS`` defined. The flow runs on one thread through detailed routing and the final stage,
where OpenRCX extracts the parasitics into ``6_final.spef``. The script then times the final
database in OpenSTA (inside ``openroad``), once with the slow Liberty file loaded alone and once
with the fast one, each time with that SPEF. It prints the figures of the five specification
rows, with the cell area and the cell count beside them, and fails when a stage, a report or a
metric is missing.

Corners and constraints
-----------------------

The flow repairs both corners at once (``CORNERS = slow fast``) with setup and hold margins of
0.1 ns. The same constraint file serves the flow and the timing that is judged, so the 5% derate
(early 0.95, late 1.05, on cell and net delays) is present in both. Clocks are propagated, and
the parasitics are those of the flow's one extraction corner at both Liberty corners. The
cold files are used because at these supplies they gave less setup and hold slack on this
layout than the kit's files at 100 C.

.. list-table::
   :header-rows: 1

   * - corner
     - Liberty file (sky130_fd_sc_hd)
   * - slow
     - ``ss_n40C_1v60``
   * - fast
     - ``ff_n40C_1v95``

.. list-table::
   :header-rows: 1

   * - port
     - constraint
   * - clk_cal
     - 20 ns period (50 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - cmp
     - from the falling edge of clk_cal, at most 5 ns and at least 0 ns, because the comparator
       is strobed on that edge
   * - rst_n
     - false path, because it reaches only the resets of the synchroniser, whose release is
       retimed on clk_cal
   * - outputs
     - valid within 4 ns of the rising edge (output delay of 6 ns to the falling edge), load
       10 fF
   * - inputs
     - driven by ``sky130_fd_sc_hd__buf_2``

The output budget leaves 6 ns of the 10 ns between a trial's rising edge and the comparator
strobe for the trim step in the array, and the trim_step bench judges every search trial 6 ns
after its trim edge on the extracted array (row trial_settle, at most 0.05 LSB at every corner).
The whole-circuit benches give the logic's outputs only the 1 ns of the co-simulation, because
with the full 4 ns the comparator decided an end-point check wrongly, as the design notes
describe. That item is open.

Results
-------

The figures below are from the clean-clone run of ``make test`` whose figures the README holds,
that is ``signoff run signoff/zonetrim.toml``, with a core utilisation of 30% and a placement
density of 0.5. ``make flow`` on a copy of the project took 210 s of CPU time, 119 s of it in
detailed routing.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
   * - flow.route_violations
     - 0
     - 0
   * - flow.setup_slack_slow_ns
     - ≥ 0 ns
     - 0.9519 ns
   * - flow.hold_slack_slow_ns
     - ≥ 0 ns
     - 0.4131 ns
   * - flow.setup_slack_fast_ns
     - ≥ 0 ns
     - 2.9626 ns
   * - flow.hold_slack_fast_ns
     - ≥ 0 ns
     - 0.1300 ns
   * - flow.cell_area_um2
     -
     - 5944 um²
   * - flow.cell_count
     -
     - 738

The worst setup check at the slow corner is now the recovery check of a register reset by the
synchroniser (sync[1] to en_u[2]), and the worst hold check at the fast corner is the removal
check of the same reset tree (sync[1] to phase[0]), according to the reports of that run. The cell count
includes the tap cells and excludes the fill cells. LVS of the flow's layout was not run,
because the flow's own ``make lvs`` fails as installed.
