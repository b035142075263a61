Design notes
============

The notes are arranged by block. Each entry gives the present choice, the reason for it and the
figure that shows it, with the run that made the figure and whether it comes from the model, a
schematic or an extracted layout. Figures of an earlier design are given in the past tense.

Current-cell array
------------------

Fractional trim sources
~~~~~~~~~~~~~~~~~~~~~~~

The 1/2, 1/4 and 1/8 LSB trim sources are parallel units of one small device on their own
bias line vbn_trim, which a replica of eight such units holds at one LSB, so the ratios are
exact by construction. Sources made by width had given 1/8 LSB steps of 0.78 to 0.99 LSB/8
across corners, by length 1.03 to 1.14, and by series stacks 0.91 to 0.94 (schematic). The trim
step is 0.123 LSB to 0.124 LSB at every corner (``signoff sim signoff/zonetrim.toml array_dc``).

Gate tracks and trial settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every gate and bias line runs on its own track with a vss shield on each side, and every row of
units carries the same track slots, with the unused ones on vss. The first drawn array ran every
gate track over every row at minimum spacing, so neighbouring gate lines coupled by about 40 fF
(ge to gt27 44.6 fF), and a search trial was still 0.062 LSB, 0.219 LSB and 0.026 LSB from its
settled level 10 ns after its trim edge at tt, ss_cold and ff_hot (trim_step, extracted). A
replica of vbn_trim eight times stronger changed nothing, so the fault was in the wiring. With
the shielded tracks the same figure fell to 0.0098 LSB, 0.0135 LSB and 0.0080 LSB.

The trial is now judged 6 ns after its trim edge, the time that the logic's output constraints
leave to the array. Bringing every line to the block's edge on its own track raised U7's 1 LSB
trim line from 2.3 fF to 10.1 fF, and the trial settling at ss_cold went from 0.048 LSB to
0.063 LSB against the 0.05 LSB of trial_settle (``signoff sim signoff/zonetrim.toml trim_step
--corner ss_cold``, extracted), so the gate switches were widened (see Gate switches).

Pins, vss and metal over the units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every gate and bias line leaves the array on the west edge of its bounding box, where its pin is
labelled on metal2, and vss is a metal1 to metal3 strap between the two arrays, tied to both
spines and to the shields (366 via1 and 292 via2 cuts). The 3.94 mA of vss uses 48% of the
rating of the 1.2 um metal3 strap alone. The switch-gate pins stay on their pairs' gate
connectors, about 5 um inside the east edge, because a stub to the edge would run under the
metal3 output buses and couple the drive into the outputs.

Metal over the channels used to cover 0.154 to 0.439 of a unit, depending on its row. With the
same track slots in every row it covers 0.494 to 0.495 of every unit of the main array and 0.601
to 0.606 of every trim unit (metal1 to metal4 counted on the built GDS).

Via arrays in the cell current's path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The source bar of each switch pair used to join its drain trunk through single via2 and via3
cuts, each carrying the whole cell, 555 uA at most against 0.48 mA. Every via of the path now
has four cuts, and each switch finger two via1 cuts on its stripes and two via2 cuts onto the
output bus. The ratings below are the average currents at 90 C of the kit's technology LEF for
sky130_fd_sc_hd, for a unary cell at its largest current of 555 uA. The kit gives no rating for
licon.

.. list-table::
   :header-rows: 1

   * - via
     - where
     - cuts
     - current a cut
     - share of rating
   * - mcon
     - unit stripe
     - 11
     - 5.7 uA
     - 2%
   * - via1
     - unit drain to its track
     - 1
     - 62.5 uA
     - 22%
   * - via2
     - track to drain trunk
     - 1 a row
     - 125 uA at most
     - 26%
   * - via3
     - trunk to metal4, and metal4 to metal3 at the pair
     - 4
     - 139 uA
     - 29%
   * - via2
     - metal3 to the switch source bar
     - 4
     - 139 uA
     - 29%
   * - via1
     - switch source and drain stripes
     - 2
     - 69 uA
     - 24%
   * - mcon
     - switch stripe
     - 4
     - 35 uA
     - 10%
   * - via2
     - onto the output bus
     - 2
     - 69 uA
     - 14%

The single cuts had run at 116% of their rating. array_settle moved from 0.657 ns to 0.660 ns at
-40 C and from 0.743 ns to 0.746 ns at 85 C (``signoff run signoff/dac_array.toml``, extracted),
and the DC figures of array_dc and array_mc did not move, since the extraction holds capacitance
only.

Gate switches
-------------

Each gate line has an inverter, a transmission gate to its bias line and a pull-down. The pass
pmos is lvt, since a standard pfet barely conducts at a 1.1 V bias line. A 0.4 pF capacitor on
vbn_trim once made a trim step settle to 0.01 LSB in 9.3 ns, so vbn_trim has no capacitor and
recovers within a trial.

The transmission gates of the seven main lines are 12/0.35 (lvt pmos) and 3/0.15 (nmos), and
those of the 1 LSB trim lines 2/0.35 and 0.6/0.15. With 4/0.35 and 1/0.42 on the main lines, a
search trial that switches the 1 LSB trim unit on pulled vbn_cs down by 10 mV, which recovers
with a time constant of about 2.9 ns. The unit's own line lagged through its small gate, and the
main line of the cell under test lagged vbn_cs as it recovered, while the reference's B4, B2 and
B1 sit on vbn_cs directly, so the common-mode dip did not cancel: at ss_cold 6 ns after the trim
edge the cell side was 0.145 LSB and the reference side 0.095 LSB from their settled levels. A
stronger gate on the 1 LSB trim lines alone brought the trial to 0.0497 LSB, and the wider main
gates to 0.0127 LSB (ss_cold), 0.0108 LSB (tt) and 0.0092 LSB (ff_hot) (``signoff sim
signoff/zonetrim.toml trim_step --corner CORNER``, extracted array). The main lines switch only
when the sequence moves from one cell to the next, three cycles before that cell's first
search trial, so their larger charge does not reach a trial.

Bias generator and CML bias
---------------------------

Reference and mirrors
~~~~~~~~~~~~~~~~~~~~~

bias_gen mirrors iref through cascoded mirrors into every bias line, and vbn_cs comes from a
replica of four unit sources under a 4 LSB lvt switch with its gate at vdd, so the units' drain
sits at the array's source node. At ss_cold its operating point fell back to gmin stepping, so
the benches give ``.nodeset`` values on the bias nodes.

CML tail current that follows the load resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the tail current mirrored from iref, the CML swing followed the load resistor over the
corners. It was 0.439 V at ss, -40 C, 0.457 V at ss, 85 C and 0.352 V at ff_hot against the window
of 0.35 V to 0.45 V, and the spread (1.30) was wider than the window (1.29), so no load length
fitted (cml_op and step, schematic). The CML bias (cml_bias) now holds 5/11 of vdd across eight
loads of the unit gates' kind in series with an amplifier and a pmos, and a copy of that pmos
feeds the tail reference diode. The tail current is then 5/11 vdd over eight loads, times the
mirror ratio of four, and the swing is about 0.22 vdd whatever the resistor's corner and
temperature. The divider is eleven equal units, so its ratio holds at every corner too.

The settled swing of the unit MUX and the latch is 0.382 V to 0.386 V at ss_cold, 0.400 V to
0.402 V at tt and 0.428 V to 0.432 V at ff_hot, each at -40 C and 85 C (``signoff sim
signoff/zonetrim.toml cml_op --corner CORNER --at temp=-40,85``, the CML cells extracted with
their fingers joined, the bias as schematic). The loop crosses unity at 10 MHz to 29 MHz with a
phase margin of 81 to 86 degrees (cml_bias_loop, schematic), from a series voltage and a shunt
current injection where the level above ties the amplifier's input to the replica. The
amplifier's pair was 8/1 at first, and its 68 fF of gate capacitance on the replica node, 16 kohm
high, left a phase margin of 62 degrees at -40 C, so the pair is 4/0.5 and the compensation
10 pF.

The loop's operating point fell to gmin stepping at ss_cold in every op of array_dc, which took
2 min against 21 s before. A ``.nodeset`` on the loop's nodes in every deck that holds the CML
bias brings it back to 26 s to 33 s.

CML data path
-------------

Select pairs steer without a level shift
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The unit MUX uses a standard-threshold select pair under lvt data pairs, whose threshold sits
about 0.19 V above theirs at the same source voltage, so it steers fully with the select at full
CML levels and keeps 104 mV to 149 mV of drain-source voltage. At W = 8 um the off device carried
0.8% of the tail at ff_hot, and W = 12 um brought that to 0.6% with the swing of that time. With
the CML bias the off share is 0.25% at ss_cold, 85 C and 0.15% at ff_hot (``signoff sim
signoff/zonetrim.toml cml_op``, extracted cells).

Swing and crossing point
~~~~~~~~~~~~~~~~~~~~~~~~

The step bench was run with the load length of the unit cells scaled from 0.85 to 1.15
(``make crossing``, recorded in ``doc/crossing_sweep.txt``, schematic at tt, with the tail
mirrored from iref). The source-node glitch of U1 fell steadily with the swing, from 98 mV at
440 mV of swing to 79 mV at 375 mV, and no minimum lay inside the range that the CML gates allow.
The swing is therefore set near the bottom of the window with margin, which the CML bias now
holds at about 0.40 V at tt.

Switch-gate edges and driver loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switch pairs sit in one row beside the drivers, so each switch-gate line is about 30 um of
metal2, and the long runs are the source nodes inside the array. With 150 um on every line, the
single unit BUF that drives B1 saw about 25 fF where each of the four unary BUFs saw about 10 fF,
and the edges differed by 36 ps to 52 ps. Dummy unit BUFs on the B4, B2 and B1 force MUX outputs
give every force MUX four buffer inputs, because unequal loads gave B1 38 ps of extra delay. The
estimated wire loads of every level come from one include of lengths and layers, which the
benches use too. The data path bench used to put 20 fF on every switch line where the top level
put 5 fF.

Held input during calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The six input buffers are unit MUXes that select a held 0 while cal_busy is high, so the decoder
and the flip-flops stay still whatever the sample clock and d[5:0] do. Before, the flip-flops
took every toggle of d[5:0] during calibration, and a running clock moved the outputs by up to
0.070 LSB (top, ff_hot, schematic). The datapath bench decodes every count of unary cells
before cal_busy rises, codes 21 and 42 included, with no code error at ss_cold.

Setup and hold of d[5:0]
~~~~~~~~~~~~~~~~~~~~~~~~

d[5:0] pass a kit inverter, their input MUX and the decoder or its matching delay buffers before
the flip-flops, while the clock passes two unit buffers, its receiver and a leaf, so the
flip-flops take the data before the clock crossing at the pins. The datasheet had said only that
d[5:0] is launched on the falling edge and taken on the rising edge, which left a user to assume
the whole half period, so it gives setup and hold times from the step bench with its data edges
moved in 50 ps steps (``make data-timing``, whole circuit with the extracted array and cells, no
mismatch).

That run first moved all six bits together between 0 and 63, and gave setup times of 0.290 ns
at ss_cold and 0.134 ns at ff_hot, which are too short for many changes of the unary bits. Each
second-level MUX of the decoder selects with d5, through delay5a or delay5b, between a
first-level term and d5 itself, while dec3 is a buffer of d5. Where d5 moves and the input
selected before the change holds still, as or43 does in dec4 from 56 to 31 and in dec0 from 0 to
39, the MUX output can move only through its select, which is slower than its data inputs. dec3
is not held back, so the unary lines split at the flip-flops. With all six bits moving together,
the selected input always moved with the select. The first run also took its time from one list
of rising and falling changes, so the 0.134 ns at ff_hot was the margin of a falling change at
which no rising change had been run.

The run now plays, at each offset, 57 codes that take every change of d[5:3] between two of its
eight values while d[2:0] swings between 0 and 7, and each direction of the bit that sets the
margin has its own time. A direction's time is taken over whole offsets, because the margins of
one offset spread by about 1 ps and a right change there can lie just above a wrong one. At
ss_cold, 12 of the 37 changes whose latest bit rises took wrong codes at 0.290 ns (0 to 39 read
as 15, 55 to 24 as 48), and at ff_hot 12 did at 0.154 ns. The setup times are now 0.415 ns at
ss_cold and 0.233 ns at ff_hot, with wrong codes at 0.365 ns and 0.184 ns, and the hold times
-0.041 ns and 0.043 ns. The datasheet gives these figures, and the circuit is unchanged.

Drawn unit cells
~~~~~~~~~~~~~~~~

cml_buf (6.0 um by 13.5 um) and cml_mux (14.6 um by 13.5 um) share one frame of rails and pin
heights. Every pair is common-centroid (A B B A in one row, a dummy at each end), the MUX's select
pair is laid A B B A A B B A, and the two loads are mirror-symmetric with a shorted dummy on each
side. Their toggle rows on the extracted cells, with the bench's copy of the CML bias, are
0.391 V to 0.438 V for the buffer and at least 0.35 V for the MUX at every corner and
temperature (``signoff run signoff/cml_buf.toml`` and ``cml_mux.toml``).

Magic extracts one device a finger, plus the dummies, so the extracted MUX holds 46 devices
where its schematic holds 9, the buffer 18 against 5 and the comparator 142 against 61. The data
path holds 96 unit gates, so the whole-circuit benches would have evaluated three times as many
devices. They simulate the extracted cells with their parallel fingers joined into one device
of nf fingers, which ngspice bins by finger width as it does the separate fingers, and with the
dummies' junction area moved onto a device of their net, with every extracted capacitance kept
(``make merged``). cml_op on the joined netlists took 2.8 s of ngspice CPU time against 9 s on
Magic's and 2 s on the schematics.

Calibration comparator
----------------------

Preamp and latch
~~~~~~~~~~~~~~~~

The input common mode is vdd - 50 mV, which leaves about 0.4 V for the load drop, and one
resistive-load stage reached a gain of 9.4 at ff_hot against the 10 that the comparator needs,
so the preamp has two stages. The StrongARM's cross-coupled pmos are lvt, because a zero input
left a standard-threshold latch at 0.64 V at ss_cold, only 45 mV above the trip point of the tie
detectors. With lvt the unresolved latch sits at 0.88 V to 1.14 V, so a tie sets nothing and the
SR latch keeps its last value.

Drawn comparator
~~~~~~~~~~~~~~~~

The cell is 60.6 um by 80.5 um. The stage-1 pair is one 50-finger device laid as 24 two-finger
units in A B B A order with a dummy at each end, the stage-2 pair and the StrongARM's input pair
are A B B A with dummies, and each load is six segments ordered dummy A B B A dummy. The first
layout missed cmp_resolve at tt, with every small step wrong in one input order, because the
strobe track ran beside dm and coupled 2.1 fF more of strb onto dm than onto dp. The strobe now
runs between dp and dm, with a ground shield on each side, and every coupling of strb or tl onto
the latch's nodes matches its mirror within 0.22 fF. cmp_resolve is 0.855 V to 0.945 V at every
corner and temperature (``signoff run signoff/cal_cmp.toml``, extracted).

Latch noise from the clamped outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The latch's share of the comparator noise used to be read from the noise of its two input
devices by their names, which an extracted netlist does not keep. It is now the noise of the
clamped latch outputs less the preamp's, referred to the latch input, so the cross-coupled pairs
count too and the figure is a little high. The bench's clamp resistors are noiseless, because
their 1 ohm thermal noise had dominated the difference and read a latch sigma of 31 mV. At tt
the latch sigma is 1.21 mV on the schematic, against 0.78 mV from the two input devices alone,
and 0.87 mV on the extracted cell (cmp_noise), a small part of the comparator's 86 uV to 89 uV
at its input.

Calibration logic
-----------------

Half trim unit on the reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 4-bit search keeps the largest code at which the cell is not larger than the reference, so
each order returned the code below the true trim, and in the mismatch-free top run every unary
cell ended at c = -1 (INL 0.096 LSB at tt, schematic). The reference carries a half trim unit
(two trim units in series on vbn_trim, about 1/16 LSB) beside E, switched with E by en_x, so each
order returns the nearest code and the mismatch-free top run ends with every cell at c = 0.

Half codes round to the even code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The final code is the mean of the two orders' codes with a half code taken to the even code. The
first cut rounded half codes up, and in the model's first 200-draw run 238 of 1,400 cells ended
at c = +1, so that the 95th percentile of INL went from 0.062 LSB before calibration to 0.136 LSB
after it (model). With the rounding to even the same run ended 1,397 cells at c = 0.

A search cannot end cleanly on +7
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The end-point check applies c = +7 and needs the cell to be larger than the reference there, and
the search's last trial is the same decision. A cell that needs c = +7 therefore restarts the
sequence three times and is left at c = 0 with cal_ok low, while a cell that needs c = -8 ends
clipped. The logic bench holds both cases (range_low_end and range_high_end), and the model's
draws stay within a few codes of c = 0 at every corner.

Timing of the code registers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The code is stored one clk_cal cycle after the last trial, from the registered trial, in a cycle
that the sequence left idle, so the comparator's path ends at the trial register and the
calibration still takes 129 cycles. With the mean on the comparator's path the slow corner had a
setup slack of -1.99 ns. The flow routes at a core utilisation of 30% and a placement density of
0.5, where detailed routing at 40% had taken 436 s.

Output delay in the co-simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flow's constraints let the logic's outputs arrive 4 ns after the rising edge of clk_cal,
which leaves a trial 6 ns before the strobe. trim_step judges every search trial 6 ns after its
trim edge, but the whole-circuit benches still give the outputs only d_cosim's own delay of
1 ns (its delay parameter, whose smaller values let ngspice step back past the Icarus time and
stop the run). With 4 ns in all, cal_proof at tt failed U5's end-point check in all three
attempts: U5 carries the bench-side error of -0.57 LSB, so its trial at c = -8 puts -1.6 LSB
on the comparator and its trial at c = +7 only +0.24 LSB, and 6 ns after the trim edge the
array's step and the preamp's recovery from the previous trial left the decision wrong. With
the outputs 6 ns after the edge, the first end-point check of order B failed at ss_cold in both
mismatch samples (cal and cal_proof, whole circuit, extracted cells). With 2 ns cal_proof
calibrated (U3 at c = -4, U5 at c = +4, unary-step DNL after calibration 0.073 LSB), but
tightening the output constraint to 2 ns, so that the logic gives the analog blocks 8 ns, left
the router with 76 violations after 10 minutes. The cmp_resolve bench of the drawn comparator, with its inputs
stepped 6 ns before the strobe in place of 10 ns, is met at tt and ss_cold at both
temperatures, and with 4.5 ns it is missed at both, so the comparator needs about 5 ns after its
input settles, where the array and the full 4 ns of the logic leave it about 4 ns. The preamp
must be about 1.5 times faster before the benches can take the full 4 ns, and the item stands in
the open items.

Model
-----

Block runs of the array
~~~~~~~~~~~~~~~~~~~~~~~

The model takes each cell's current and each of its 28 trim currents from a nominal block run of
one copy of the extracted array, and the sigmas from a mismatch run of two copies whose
deviations from the nominal currents give them, each copy's common gain divided out first. The
trim bits are set one cell at a time, so a trim unit whose gate follows another cell's line
shows as a missing unit in its own cell. Before, the run set each trim bit in every cell at once
and the model gave every cell the mean trim currents, so a cell missing its 1 LSB trim unit
became 7 + 6/7 LSB in every cell.

The states are one dc sweep of a state index that the bench's control sources follow, and a
trim bit is read as twice the change that it makes to its cell's flipped state, so the run needs
41 states. Set by ``alter`` and ``op`` one state at a time, the 69 states of the first
cell-by-cell run took 52 s for the nominal copy and 89 s for the two mismatch copies; the sweep
of 41 takes 17 s and 26 s (``signoff sim signoff/zonetrim.toml model --corner tt``, extracted
array, on a loaded machine). Each point still takes a full operating point of about 30
iterations, because the kit's compatibility mode makes ngspice start every point of a dc sweep
afresh. Eight copies of the extracted array in one deck had taken 3.7 CPU-min to expand.

The half trim unit at half its size
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The half trim unit is off in the block run's base state, so its state moves outp - outn by its
own current, and the block run had halved it like a cell's. The model carried it at 0.030 LSB
in place of 0.060 LSB, which left the rounding of its searches biased, and the 95th percentile of
INL after calibration was 0.084 LSB to 0.089 LSB against 0.052 LSB to 0.054 LSB before it. At its
full size the figure after calibration is 0.053 LSB to 0.057 LSB (model at tt, two samples).

Step of the model
~~~~~~~~~~~~~~~~~

The model's step run is the extracted array with its bias generator, gate switches, loads and
cal_cmp isolated, the switch gates driven at CML levels through their buffers' load resistance,
in about 10 s. Its time constant is within 2% of the whole-circuit step's (0.1105 ns against
0.1088 ns at tt, extracted array), and the data path's latency is left out of the model's delay,
because a delay common to every cell moves none of the model's figures. A whole-circuit step had
taken 56 s of each model run.

Traps of Icarus
~~~~~~~~~~~~~~~

Icarus 13 returns true from ``$isunknown`` on some concatenations wider than 32 bits whose every
bit is known, so the logic bench copies the outputs into one variable first. A real array
element passed as a task's output argument crashes vvp, so the draw bench assigns through a
scalar. The model weighs its cells again only when a trim, an enable or the calibration state
changes, which halved the time of 200 draws.

Benches and simulation
----------------------

Co-simulation of the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~

The Icarus bridge of ngspice's d_cosim hangs or passes wrong values once an output port is wider
than 32 bits, so cal_cosim and the fixture hold_codes split their 40 output bits into ports of at
most 32 bits, which d_cosim joins in their declared order. adc_bridge passes an unknown while its
input lies between its thresholds, which counted a clean edge twice, so the bridges use one
threshold at vdd/2 and cal_cosim reads an unknown input as 0.

Time steps of the whole-circuit decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice takes the smaller of the print step and a fiftieth of the run as its largest time step,
so the whole-circuit decks give it explicitly: 1 ns in top and in cal_proof's run after
calibration, and 2 ns in cal. With the d_cosim logic and the bridges in the circuit ngspice drops
trtol to 1, and ``set xtrtol=7`` restores the usual truncation error control, which took the cal
deck from 20.9 to 13.3 CPU-min a sample with the same searches and DNL within 0.0005 LSB (tt,
schematic).

top's largest step was 200 ps, which paced the parked calibration. With 1 ns the run at tt took
1295 s of CPU time against 1583 s, and gave the same codes, done time, cal_ok, LSB (63.187 uA)
and power (46.41 mW), an INL of 0.005592 LSB against 0.005593 LSB, a supply code dependence of
0.1168% against 0.1173% and an SFDR at 7/64 fs of 47.62 dB against 47.67 dB (``signoff sim
signoff/zonetrim.toml top --corner tt`` on two copies of the project at the same time,
extracted array, before the CML cells were drawn). A step of 500 ps gave the same figures as
1 ns, because during the ramp and the tones the clock's edges every nanosecond bound the steps.
Tightening the truncation control to trtol = 1 for the ramp and the tones, by stopping the run
when the clock starts and resuming it with the new option, cost more than it saved (1619 s).
``.options bypass=1`` took a parked calibration 29% faster but skips devices whose voltages move
by less than a millivolt, which a comparator deciding 0.39 mV cannot allow, and gear
integration was 51% slower.

Operating point of the whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the CML cells extracted and the CML bias in the circuit, the whole-circuit operating point
met no Newton or gmin step at any corner and was found only by source stepping. For cal's first
mismatch sample at tt source stepping failed too, and ngspice fell back to a transient of 10 us
in steps of 100 ns, which ran past the bench's 45 minutes in the 2-core run of ``.ci/run``. The
whole-circuit decks now put 1 Tohm from every node to vss (``.options rshunt=1e12``, 2 pA at
vdd), with which true gmin stepping finds that sample's point, and bound the fallback to 200 ns
of 1 ns steps (``optran 1 1 1 1n 200n 0``). Run alone from the same deck, with signoff's
.spiceinit, the sample finished in about 16 min of one core either way, with the same searches,
codes and cal_ok, and outputs within 4e-8 LSB of each other. On the second sample at tt, whose
point source stepping finds, the shunt moved the output by at most 3e-5 LSB after calibration,
with the same searches and codes (cal, tt, extracted array and cells).

Where a calibration's time goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A cal run at tt on one idle core took 1028 s with cal's largest step of 2 ns, 1040 s with 4 ns
and 1044 s with 10 ns, with the same searches and codes, and top at tt took 24.4 CPU-min with
1 ns and 23.9 with 2 ns, with the same codes, SFDR at both tones and power (``signoff sim
signoff/zonetrim.toml top --corner tt`` on two copies of the project at the same time,
extracted array and cells). The steps are set by the circuit's own edges, not by the largest
step: in cal the parked calibration takes about 365 time points per 100 ns, about 73 a cycle of
clk_cal, and the 370 ns with the sample clock running take about 1,700 per 100 ns, and each
point costs about 69 ms, almost all of it device evaluation, so the stretch with the clock
running is 42% of the points.

Figures before calibration from operating points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

cal_proof took its figures before calibration from a whole-circuit transient with every trim
held at c = 0, which cost 5 CPU-min. With the trims held, the settled levels need no transient,
so it now takes an operating point of the array, its bias, its gate switches, its loads and the
bench-side errors at each of the 64 codes, with the switch gates at CML levels, and forms the
SFDR of the staircase of the test vector. At tt the unary-step DNL before calibration is
0.5677 LSB against 0.5689 LSB from the transient, the SFDR at 7/64 fs 44.51 dB against 44.72 dB,
and the injected errors +0.578 LSB and -0.572 LSB (cal_proof, extracted array). The run with
the model's block runs takes 1.6 CPU-min. The cal bench's second run, with every trim at c = 0,
was removed earlier for the same budget (14 CPU-min over its six runs).

Cells and their bias after enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vbn_cs recovers slowly from the charge that the unit gates take when the cells are enabled, and
the current was still 0.6 mA short of full scale 21 ns after enable in the first step deck. The
step deck parks the sample clock for 78 ns after enable, and in the whole circuit the cells are
enabled at done, 280 ns before the ramp.

Time-out of the logic flow
~~~~~~~~~~~~~~~~~~~~~~~~~~

The flow script stopped the stock flow of cal_ctrl after 10 minutes. Alone the flow took 7.9 min
(``make flow``), with 120 s of CPU time in global routing and 262 s in detailed routing. In an
8-core run of ``.ci/run``, beside seven ngspice runs, the same steps took 150 s and 335 s, the
flow passed 10 minutes in its last step, and every row of the flow gave no value. The flow's
time-out is now 25 minutes and the bench's 30. The run alone gave the same slacks, area and
route violations as the flow's earlier runs.

Checks of every run
~~~~~~~~~~~~~~~~~~~

A plain deck whose control script fails a ``let`` or a ``meas`` prints "Error:" and an empty or
stale value, which once left two margins of array_dc empty. Every plain deck has a post script
that fails the run on an ngspice error line, on a log without "Compatibility modes selected: hs
a", or on a model warning, and the command benches make the same checks on each of their runs.
Every bench prints its own CPU time: the command benches from Python's resource module over
their child processes, and the plain decks from the ngspice process's own counters, read at the
end of the control block.

Datasheet
---------

Figures of an earlier design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table of figures had been written by ``make datasheet`` from the clean-clone run made before
the CML bias that follows the load resistor, the drawn CML cells and the drawn comparator, and
the README's results were empty. Its supply power of 46.41 mW at tt, 43.92 mW at ss_cold and
49.07 mW at ff_hot scaled with vdd alone, as tails mirrored from iref did. The CML tail current
now follows vdd over the load resistor, so the power follows vdd squared over the resistor's
corner, and the clean-clone run of the present design gives 46.66 mW, 40.00 mW and 55.36 mW
(top, whole circuit with the extracted array and cells, ``.ci/run`` on 8 cores). The table, its
curves and the README's results are written again by ``make datasheet`` from that run, in which
every row's runs completed.

Test vector of the SFDR figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The datasheet gave its SFDR figures without their test vector. The project's vector,
code[n] = round(31.5 + 31.5 sin(2 pi k n / 64 + pi / 64)), has its ideal codes alone at 47.7 dB
at 7/64 fs, where a full-scale tone of phase 0 gives 43.1 dB (the staircase SFDR of
tb/measure.py on ideal levels), so a user who played the tone of phase 0 would have measured
about 4.6 dB less than the datasheet. The datasheet now gives the vector in Characteristics and
in the captions of the SFDR curves, and says that top runs without mismatch.
