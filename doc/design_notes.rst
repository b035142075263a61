Design notes
============

Each entry is a failure met while building zonetrim_dac, with its cause and the fix that the
design or the benches now carry. Figures name the run that showed them.

Logic through d_cosim hangs on a wide output port
-------------------------------------------------

The step deck with the logic held after done made no progress at all, and 0.1 ns of transient
did not finish in five minutes. The cause is the Icarus bridge of ngspice's d_cosim
(``ivlng.so``), which hangs or passes wrong values as soon as an output port is wider than
32 bits. Ports of 32 bits and less work, and the ports of a module are joined in their declared
order, so a node list written most significant bit first still maps as one vector. cal_cosim
and the bench fixture hold_codes therefore split their 40 output bits into ports of at most
32 bits, and zonetrim_dac lists the same 40 nodes as before.

Unknown states from adc_bridge doubled the logic's clock
--------------------------------------------------------

adc_bridge passes an unknown while its input lies between in_low and in_high, so a clean
rising edge arrives at the logic as 0, x, 1 and counts as two edges. The bridges of
zonetrim_dac use one threshold at vdd/2, and cal_cosim reads an unknown input as 0.

Single preamp stage short of gain at ff_hot
-------------------------------------------

The comparator's input common mode is vdd - 50 mV, which leaves about 0.4 V for the load
drop. One resistive-load stage reached a gain of 9.4 at ff_hot against the 10 that the plan
asks. The preamp is now two stages (measured 29 at ff_hot, 44 at tt and 66 at ss_cold in
``signoff sim signoff/zonetrim.toml cmp_noise``).

Unresolved StrongARM too close to the detector threshold
--------------------------------------------------------

With standard pfets in the cross-coupled pair, a StrongARM left balanced by a zero input sat
at 0.64 V at ss_cold, only 45 mV above the trip point of the tie detectors. The pair is now
lvt, which holds an unresolved latch at 0.88 V to 1.14 V, well above the 0.45 V to 0.56 V
trip point, so a tie sets nothing and the SR latch keeps its last valid value (cmp_zero,
level_margin_v of 0.85 V at ss_cold).

Fractional trim sources did not scale
-------------------------------------

Making the 1/2, 1/4 and 1/8 LSB trim sources by width gave 1/8 LSB ratios of 0.78 to 0.99
across corners, by length 1.03 to 1.14, and by series stacks 0.91 to 0.94. The fractional
sources are now parallel units of one small device on their own bias line vbn_trim, made by
a replica of eight such units at one LSB, which gives exact binary ratios (trim step 0.123 LSB
to 0.124 LSB at every corner in ``signoff sim signoff/zonetrim.toml array_dc``).

Decoupling slowed the trim line
-------------------------------

A 0.4 pF capacitor on vbn_trim made a trim step settle to 0.01 LSB in 9.3 ns, nearly the
whole 10 ns between setting a trial and the strobe. The capacitor was removed, and the step
settles in 4.4 ns at every corner.

Bias generator needs a nodeset at ss_cold
-----------------------------------------

At ss_cold the operating point of bias_gen fell back to gmin stepping without help. The
benches give ``.nodeset`` values on the bias nodes so that the operating point converges
directly.

Select pairs steer without a level shift
----------------------------------------

The plan allows the high level of a clock or select pair to be shifted down so that the
lower pair of a MUX stays out of triode. The unit MUX instead uses a standard-threshold select
pair under lvt data pairs. Its threshold sits about 0.19 V above theirs at the same source
voltage, so it steers fully with the select at full CML levels and keeps 105 mV to 145 mV of
drain-source voltage. At W = 8 um the off device carried 0.8% of the tail at ff_hot, and
W = 12 um brings that to 0.6% (``signoff sim signoff/zonetrim.toml cml_op --corner ff_hot``).

Switch-gate edges of B1 trailed the unary ones
----------------------------------------------

With 150 um of wire on every switch-gate line, the single unit BUF that drives B1 saw about
25 fF where each of the four unary BUFs saw about 10 fF, and the edges differed by 36 ps to
52 ps against the 20 ps of the edge_skew row. Wire capacitance does not scale with the cell,
so the driver counts of 4, 2, 1 and 1 only match the edges when the lines are short. The switch
pairs are now placed in one row beside the drivers, so the gate lines are about 30 um long
(5 fF) and the long runs are the source nodes inside the array. The skew is 9.5 ps at ss_cold
and 85 C (``signoff sim signoff/zonetrim.toml step --corner ss_cold --at temp=85``).

Unequal loads on the force MUX outputs
--------------------------------------

A unary force MUX drives four driver inputs and a binary one drives fewer, which gave B1 38 ps
of extra delay and 24 ps of edge mismatch in the data path bench. Dummy unit BUFs on the B4,
B2 and B1 force MUX outputs give every force MUX four buffer inputs. They cost 1.6 mA.

Transient runs bound by the print step
--------------------------------------

ngspice takes the smaller of the print step and a fiftieth of the run as its largest time
step, so the first cal deck with a 50 ps print step was forced to 58,000 time points and did
not finish in 20 minutes. The whole-circuit decks now give the largest step explicitly
(200 ps in top, 2 ns in cal), and the circuit's own edges set the step where it switches.

Cells and their bias need time after enable
-------------------------------------------

In the first step deck the logic fixture enabled all seven unary cells at the start of the
run, and the current was still 0.6 mA short of full scale 21 ns later because vbn_cs
recovers slowly from the charge that the unit gates take. The step deck now parks the sample
clock for 78 ns after enable before it applies the steps. In the whole circuit the cells are
enabled at done, 280 ns before the ramp.

Swing and crossing point
------------------------

The step bench was run with the load length of the unit cells scaled from 0.85 to 1.15
(``make crossing``, recorded in ``doc/crossing_sweep.txt``, schematic at tt). The source-node
glitch of U1 falls steadily with the swing, from 98 mV at 440 mV of swing to 79 mV at 375 mV,
and the crossing of each switch pair stays near the middle of the swing. No minimum lies
inside the range that the CML gates allow, so the swing is the smallest that still keeps
0.35 V and full steering at ff_hot (0.352 V there, and 0.6% in the off device, from
``signoff sim signoff/zonetrim.toml cml_op --corner ff_hot``), which is the load of scale 1.0.

Each search rounded down
------------------------

A 4-bit search keeps the largest code at which the cell is not larger than the reference, so
each order returns the code below the true trim and round((cA + cB) / 2) keeps half a step of
that bias. In the mismatch-free top run every unary cell ended at c = -1 at every corner (INL
0.096 LSB and unary DNL 0.11 LSB at tt, schematic), and with mismatch the cal runs gave a
unary-step DNL of 0.02 LSB to 0.10 LSB after calibration against 0.017 LSB to 0.026 LSB before
it. The reference now carries a half trim unit (two trim units in series on vbn_trim, about
1/16 LSB) beside E, switched with E by en_x, so each order returns the nearest code. The
mismatch-free top run at tt ends with every cell at c = 0 and an INL of 0.0053 LSB, and the
array_dc bench reads the half unit as 0.059 LSB (``signoff sim signoff/zonetrim.toml top
--corner tt`` and ``array_dc``, schematic). The logic bench holds a case with an exact tie.

Toggling data reached the flip-flops during calibration
-------------------------------------------------------

The force MUXes hold the switch lines while cal_busy is high, but the retiming flip-flops
ahead of them still took every toggle of d[5:0], so the data path was not still during
calibration and a running sample clock moved the outputs by up to 0.070 LSB in the first
circuit (top, ff_hot, schematic). The six input buffers are now unit MUXes that select a held 0
(the complement of the CML cal_busy pair) while cal_busy is high, so the decoder and the
flip-flops stay still whatever the clock and d do. The tail current is that of the buffers
they replace. The data path bench shows every flip-flop output held at 0.276 V or more at
ff_hot while d toggles (``signoff sim signoff/zonetrim.toml datapath --corner ff_hot``), and
the cal bench judges the held states of U7's order B with the clock running and d toggling.

Failed measures in plain decks passed unnoticed
-----------------------------------------------

A plain deck whose control script fails a ``let`` or a ``meas`` prints "Error:" in its log and
an empty or stale value, and the run still counts. This was seen when an undefined ``min2`` in
array_dc left two margins empty. Every plain deck now has a post script that fails the run on
an ngspice error line, on a log without "Compatibility modes selected: hs a", or on a model
warning, and the command benches make the same checks on each of their runs.

Simulator options of the whole-circuit decks
--------------------------------------------

With the d_cosim logic and the bridges in the circuit, ngspice drops trtol to 1, which forces
far more time points than the edges need. ``set xtrtol=7`` in the control block restores the
usual truncation error control. On the cal deck at tt with two mismatch samples
(``signoff sim signoff/zonetrim.toml cal --corner tt``, schematic) the run took 13.3 CPU-min a
sample with xtrtol against 20.9 without, with the same 14 search results and final codes in
both samples, unary DNL of 0.0730 and 0.0664 LSB against 0.0729 and 0.0669 LSB, and predone of
0.0110 to 0.0117 LSB against 0.0109 to 0.0121 LSB.

On the top deck at tt without mismatch (``signoff sim signoff/zonetrim.toml top --corner tt``,
schematic) the run took 17.9 CPU-min with xtrtol against 23.0 without. Both ended with every
cell at c = 0 and gave the same power (46.37 mW), LSB (62.867 uA) and done time, an INL of
0.0053 LSB against 0.0052 LSB and idd_code of 0.117% against 0.120%. The SFDR at 7/64 fs was
47.18 dB against 47.69 dB, so the looser truncation control costs about 0.5 dB on the spectrum
of a tone that sits within 0.5 dB of its own quantisation limit (47.7 dB). That is well inside
the 36 dB row, and the options are kept.

Gate tracks of the drawn array slowed every trim step
-----------------------------------------------------

The first drawn array ran every gate track over every row at minimum spacing, so neighbouring
gate lines coupled by about 40 fF (ge to gt27 44.6 fF, gt3 to gu6 40.7 fF) and each trim
fraction line carried 40 fF to 60 fF. When U7's 1-LSB trim line fell, E's gate line dipped from
1.07 V to 0.85 V and took about 8 ns to recover through its small transmission gate, and a trim
line turning on pulled vbn_trim from 1.14 V to 0.93 V. The output at the strobe was 0.062 LSB,
0.219 LSB and 0.026 LSB from its settled level at tt, ss_cold and ff_hot (trim_step, the search
trials of U7, extracted array), against 0.007 LSB to 0.010 LSB on the schematic, and the held
states of U7's order B moved by up to 0.35 LSB. A replica of vbn_trim eight times stronger was
tried first and changed nothing (0.062 and 0.219 LSB), so the fault was in the wiring and not in
the bias. Each row now carries tracks only for the nets of its own units, each track runs only
as far as its units, and every trim track has a vss shield on each side. The largest coupling
from a trim line to a bias line is 0.14 fF, ge carries 2.1 fF, the array is 30% smaller, and the
trial settling is 0.0098 LSB, 0.0135 LSB and 0.0080 LSB at tt, ss_cold and ff_hot
(``signoff sim signoff/zonetrim.toml trim_step --corner CORNER``, extracted array).

The movement of the held states had counted the cycles in which the search changed the trim,
so it measured the settling of the trial as much as the data path. predone is now judged only
on the cycles of U7's order B in which no output of the logic changed, from the clk_cal edge to
the strobe, and the settling of a trial is judged on its own in the trim_step bench (row
trial_settle). On the drawn array predone is 0.015 LSB to 0.019 LSB at the three corners with
the sample clock running and d[5:0] toggling (cal, two mismatch samples each).

Half codes of the two orders always rounded up
----------------------------------------------

The first cut of cal_ctrl formed the final code as (tA + tB + 1) / 2 in offset binary, so a
mean that fell on a half code always went up. With a matched array and a comparator offset near
half a trim step, the two orders differ by one code, and the model's first 200-draw run (the
example blocks of the model's tests, seed 7001, unit sigma 0.5%) ended 238 of its 1,400 cells at
c = +1 and one at c = -1. Calibration made the array worse: the 95th percentile of INL went from
0.062 LSB before calibration to 0.136 LSB after it, and of unary DNL from 0.054 LSB to 0.124 LSB.
A half code now goes to the even code, so half codes round both ways. The same run ends 1,397
cells at c = 0 and gives 0.063 LSB and 0.056 LSB after calibration, and the logic bench's
expected codes follow the same rule. A final code of 0 under the earlier rule comes only from
searches that the new rule also takes to 0, so the recorded runs of the late reference and of the
load mismatch, made before the change with every final code at 0, still hold.

A search cannot end cleanly on +7
---------------------------------

The end-point check applies c = +7 and needs the cell to be larger than the reference there,
and the search's last trial is the same decision. A search that ends on +7 has therefore also
failed its check, so a cell that needs c = +7 restarts the sequence three times and is left at
c = 0 with cal_ok low, while a cell that needs c = -8 ends clipped with its codes averaged. With
the half trim unit on the reference side, a cell whose error is -0.8125 LSB or lower (no
offset) takes the first path. The logic bench holds both cases (range_low_end and
range_high_end). The margin is large in normal use, since the model's draws stay within a few
codes of c = 0 at every corner.

Many copies of the extracted array in one deck
----------------------------------------------

The first block run of the model put eight copies of the extracted array (624 devices each,
most of them dummies) in one deck for the unit sigma. ngspice took 3.7 CPU-min to expand the
circuit before the first operating point, against 28 s for two copies and 14 s for one. The
block run is now a nominal run of one copy with mismatch switched off, which gives each cell's
current from the netlist, and a mismatch run of two copies, whose deviations from the nominal
currents give the sigmas (plain ngspice runs of the model's array deck at tt, extracted array).
Each copy's common gain is divided out first, because the bias sets it
and it moves no code step. Without that, two samples at tt gave a unit sigma of 0.56% and
1.65%. With it they give 0.450% and 0.458% (``signoff sim signoff/zonetrim.toml model --corner
tt``, extracted array).

A whole-circuit step in every model run
---------------------------------------

The model's first step run was the whole circuit with the logic held after done, as in the
step bench. The cells are enabled only once the transient starts, because d_cosim gives its
outputs no value at the operating point, and the bias needs about 25 ns to recover (5.93 mA of
the 7.875 mA step with the clock parked for 11 ns). Parked for 23 ns, the run took 56 s of the
model's 2.4 CPU-min (``signoff sim signoff/zonetrim.toml model --corner tt``, extracted array). The step run is now the extracted array with its bias generator, gate
switches, loads and cal_cmp isolated, with the switch gates driven at CML levels through their
buffers' load resistance, in 5 s. Its time constant is within 2% of the whole-circuit step's
(0.1105 ns against 0.1088 ns at tt, extracted array in both). The data path's own latency is left out of the model's
delay, because a delay common to every cell moves none of the model's figures.

The model's update cost
-----------------------

Each code change recomputed every cell from its four trim bits, twice, which was 28 s of a 52 s
run of 200 draws (the draw bench alone with the example blocks of the model's tests, model). The
model now weighs the cells again only when a trim, an enable or the calibration state changes,
and a bench that sets parameters calls refresh. The same run takes 30 s with the same figures.

Icarus traps met in the model's benches
---------------------------------------

Icarus 13 returns true from ``$isunknown`` on some concatenations wider than 32 bits when every
bit is known (a 7-bit and a 28-bit signal together), so the logic bench copies the outputs into
one variable first. A real array element passed as a task's output argument crashes vvp, so the
draw bench assigns through a scalar.

The rounding put the mean on the comparator's path
--------------------------------------------------

With the final code rounded to the even code, the flow's timing at the slow Liberty corner
gave a setup slack of -1.99 ns (``.ci/run`` on a clean clone), against +0.38 ns before. The
worst path ran from cmp, which arrives up to 5 ns after the falling edge, through the last
trial's decision and the five-bit mean into the code registers. The code is now stored one
clk_cal cycle after the last trial, from the registered trial, in a cycle that the sequence
left idle, so the comparator's path ends at the trial register. The setup slack at the slow
corner is +1.02 ns and the calibration takes the same 129 cycles
(``signoff sim signoff/zonetrim.toml flow --corner tt``).

The second run of the cal bench
-------------------------------

Each cal run also simulated the same mismatch draw with every trim held at c = 0, to print
offset, gain error, INL and DNL before calibration. That second run cost 1.7 to 3.3 CPU-min,
14 CPU-min over the six runs, and the whole of ``make test`` took 199.2 CPU-min with the model,
logic and flow benches added (``.ci/run`` on a clean clone, 8 cores), against a budget of 200.
The figures before calibration now come from the model, over 200 draws at every corner and
sample, and from the proof-of-calibration bench on transistors at tt, and the second run is
gone.

Detailed routing of cal_ctrl at 40% utilisation
-----------------------------------------------

With the rounding change the stock flow took 8.3 min (``signoff sim signoff/zonetrim.toml flow
--corner tt``), 436 s of it in detailed routing, which
kept two violations through 21 stubborn-tile iterations before it cleared them. At a core
utilisation of 30% and a placement density of 0.5 the same design routes in 119 s and the whole
flow takes 3.5 CPU-min, with no violation and every slack positive (``make flow`` on a copy:
setup 0.95 ns and hold 0.41 ns at the slow corner, setup 2.96 ns and hold 0.13 ns at the fast
corner).
