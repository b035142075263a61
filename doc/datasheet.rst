zonetrim_dac datasheet
======================

zonetrim_dac is a 6-bit, 500 MS/s current-steering transmit DAC for SKY130 (sky130A, 1.8 V
devices). It drives the I or Q reconstruction filter of a short-range radio from one 1.8 V
supply, as a differential current of 62.5 uA per LSB into on-chip res_generic_po loads of
100 ohm per side. The converter is segmented 3+3 into seven unary cells of 8 LSB and binary
cells of 4, 2 and 1 LSB, with one extra LSB cell (E) used only as the calibration reference.
Every cell is an uncascoded NMOS source under its own lvt switch pair. The retiming latches and
switch drivers are built only from a unit CML buffer and a unit CML MUX, so the supply current
does not depend on the code. Their tail current follows the resistance of their loads, so the
CML swing stays near 0.22 vdd at every process corner and temperature.

At start-up a StrongARM comparator behind a resistive-load preamp compares each unary cell with
the reference B4 + B2 + B1 + E in both input orders, and a binary search in cal_ctrl sets the
cell's 4-bit signed trim of 1/8 LSB steps (c from -8 to +7). The final code is the mean of the
two orders' codes, which cancels the comparator's offset and, to first order, the mismatch of
the two loads. done rises when every cell is trimmed, and cal_ok tells whether every check
passed.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.71 V to 1.89 V, one supply
   * - d[5:0]
     - input
     - data word at CMOS levels, launched on the falling edge of clk_p and taken on the rising
       edge, with the setup and hold times of Conditions of use
   * - clk_p, clk_n
     - input
     - 500 MHz differential clock at CML levels, each side from vdd to vdd - 0.4 V
   * - clk_cal
     - input
     - 50 MHz CMOS calibration clock
   * - rst_n
     - input
     - active-low reset at CMOS levels; calibration starts at its release
   * - iref
     - input
     - 100 uA sunk into the pin from a source at vdd
   * - outp, outn
     - output
     - current outputs into the next stage's loads, two res_generic_po of 100 ohm to vdd, 20 um
       wide, and 1 pF per side for the filter input
   * - done
     - output
     - CMOS, rises when calibration has finished
   * - cal_ok
     - output
     - CMOS, high with done when every end-point check passed and no search was clipped

Conditions of use
-----------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 1.71 V to 1.89 V
   * - temperature
     - -40 C to 85 C
   * - reference current
     - 100 uA into iref from a source at vdd (1 Mohm and 0.2 pF in parallel were simulated)
   * - sample clock
     - 500 MHz, 100 ohm source per side, 60 ps edges
   * - loads
     - one res_generic_po of 100 ohm (20 um wide, 41.5 um long) from each output to vdd and
       1 pF per side for the filter input. Narrower loads add their mismatch to the trim range
       in each order.

Each bit of d[5:0] must cross vdd/2 at its pin a setup time or more before the rising crossing
of clk_p and clk_n, and hold until a hold time after it. The setup time counts from the latest
bit that changes and the hold time from the earliest. A negative hold time allows a change
before the crossing. A data edge later than the setup time is taken wrongly, with codes up to
63 LSB off. A source that launches d[5:0] on the falling crossing has 1 ns less the setup time,
0.585 ns at ss_cold, to bring its edges to the pins.

.. list-table::
   :header-rows: 1

   * - corner
     - setup time
     - setup with wrong codes
     - hold time
     - hold with wrong codes
   * - ss_cold
     - 0.415 ns
     - 0.365 ns
     - -0.041 ns
     - -0.090 ns
   * - ff_hot
     - 0.233 ns
     - 0.184 ns
     - 0.043 ns
     - -0.007 ns

The figures come from ``make data-timing``, whose table is committed beside this datasheet: the
step bench with its data edges moved in 50 ps steps at the inputs of its
sky130_fd_sc_hd__buf_1 drivers, whole circuit with the extracted array, CML cells and
comparator, the logic in its state after done, every trim at c = 0 and no mismatch. At each
offset, 57 codes take every change of d[5:3] between two of its eight values while d[2:0]
swings between 0 and 7, and every change lies that offset from its clock edge. Changes are
sorted by the direction of the bit that sets their margin. A direction's time is the smallest
margin of an offset at which all its changes took their codes, as they did at every larger
margin. The table gives the larger of the two directions' times, and the next column the largest
margin at which any change took a wrong code.

The inputs must arrive in this order:

1. vdd.
2. iref, settled. The bias generator has no start-up circuit, because iref forces every
   branch.
3. clk_cal, running.
4. rst_n released, between two rising edges of clk_cal.

rst_n may be asserted at any time. Its assertion resets the logic at once, and its release is
taken through a two-stage synchroniser. The sample clock may be parked or running and d[5:0]
may toggle during calibration, because the flip-flops' inputs and the force MUX after them are
held while cal_busy is high. No data code reaches the outputs before done, and the data path
takes over one clk_cal cycle after done rises.

If iref arrives late, the end-point checks of the first searches fail and the sequence restarts,
up to three times. With iref stepping on 1 us after reset release, calibration ended after
three restarts with done at 3.54 us, cal_ok high and every code at 0 (``make late-iref``,
whole circuit at tt, extracted array, whose table of results is committed beside this
datasheet). A later iref exhausts
the restarts and leaves cal_ok low.

Calibration
-----------

Each cell is searched first in order A, with the unary lines steered to outp and the binary
lines and E to outn (code 56), and then in order B with every line reversed (code 7). Only the
cell under test is on. Each search starts with an end-point check, which applies c = -8 and
then c = +7 and needs opposite decisions, and then sets the four trim bits in turn. A trial
sets the trim on a rising edge of clk_cal and strobes the comparator on the next falling edge.
During the searches a half trim unit (1/16 LSB) is added to the reference, so that each search
returns the nearest code. The final code is the mean of the two orders' codes, and a mean that
falls on a half code goes to the even code.

.. list-table::
   :header-rows: 1

   * - step
     - clk_cal cycles
   * - reset synchroniser
     - 2
   * - settling
     - 8
   * - order A, 7 cells
     - 56
   * - swap
     - 3
   * - order B, 7 cells
     - 56
   * - apply, done rises
     - 4
   * - total
     - 129, or 2.58 us at 50 MHz

A failed end-point check restarts the sequence from U1, up to three times. cal_ok stays low
if the last attempt also failed or a search ended on -8 or +7. A cell that fails its check in
the last attempt is left at c = 0. Because the check at c = +7 is the same decision as the last
trial of the search, a cell that needs c = +7 fails its check and is left at c = 0.

Characteristics
---------------

The tables hold the figures of ``signoff run signoff/zonetrim.toml``, run by ``make test`` on a
clean clone, whose run the README records. The column run names the bench and the figure that
it printed. A source of "whole circuit, extracted array" is an ngspice run of the whole circuit
with its logic in Icarus through d_cosim, with the current-cell and trim array, the unit CML
buffer and MUX and the comparator as their extracted layouts (the last three with their
parallel fingers joined), and the bias generator, the CML bias and the gate switches as
schematics, with estimated wire loads between the blocks. "extracted array" is a
block run of the extracted array with the schematics of its bias generator and gate switches,
with the switch gates held at CML levels by ideal sources. The figures of cal_proof before
calibration are of this kind, from an operating point at every code, and its SFDR before
calibration is the spectrum of a staircase that holds each code's settled level for one period.
"extracted cells" is a block run of the extracted comparator or CML cells, with their parallel
fingers joined and every other block as schematic.
"schematic" is a block run of schematics, and "model" is the real-number model, whose
parameters come from block runs made in the same run at the same corner and mismatch sample.
Where a corner holds several runs (two mismatch samples, or both ends of the temperature
range), the cell gives the range of every value that they printed. The comparator's noise is
an estimate from .noise, because ngspice has no periodic noise analysis and its devices are
silent in transient.

The SFDR figures of the whole circuit and of the model are those of the coherent 64-sample
vector code[n] = round(31.5 + 31.5 sin(2 pi k n / 64 + pi / 64)), at the tones k that each row
or curve names. A tone of another phase or amplitude has other
quantization spurs, and a full-scale tone of phase 0 gives a lower figure. Held for one period
each, the ideal codes of this vector give 47.7 dB at 7/64 fs and 47.2 dB at 25/64 fs, and those
of the tone of phase 0 give 43.1 dB and 41.1 dB (the staircase SFDR of the measurement code,
tb/measure.py, on ideal levels). top, step and cal_proof run without mismatch, so top's INL on
its 64-code ramp leaves out the mismatch that calibration leaves behind. The cal runs, at two
mismatch samples a corner, give the INL at the measured codes with it.

.. include:: datasheet_figures.rst

Curves
------

.. figure:: linearity.png

   INL and DNL against code at tt. The legend names the model's bands before and after
   calibration, each bounding 95% of the 200 mismatch draws of sample 1 (model at tt), and the
   black line is the whole circuit after calibration on its 64-code ramp (top at tt, whole
   circuit with the extracted array, no mismatch).

.. figure:: spectrum_7.png

   Spectrum of the coherent 64-sample vector code[n] = round(31.5 + 31.5 sin(2 pi 7 n / 64 +
   pi / 64)) after calibration at each corner, over the last 64 clock periods resampled to 32
   points a period (top, whole circuit, extracted array, no mismatch).

.. figure:: step.png

   Settling error of the full-scale steps from 0 to 63 and from 63 to 0 at ss_cold at -40 C and
   85 C, against time from the clock crossing that takes the new code (step, whole circuit with
   the extracted array and the logic held in its state after done). The error is the distance of
   outp - outn from its final value in LSB of 125 uA. The green line is the 0.5 LSB band
   (62.5 uA), and the dot and dotted line of each trace mark its settling time, which the legend
   gives and which equals the settle_rise_ns or settle_fall_ns that the step bench printed. The
   line under the plot names the command of the run that drew it.

.. figure:: sfdr_tones.png

   SFDR against tone frequency for every odd k to 25, 5th percentile of the model's 200 draws of
   sample 1 at each corner, before and after calibration, with the share of draws at 40 dB or
   more at every tone (model). Each tone is the vector code[n] = round(31.5 + 31.5 sin(2 pi k n /
   64 + pi / 64)).

.. figure:: dac_array_layout.png

   The drawn current-cell and trim array: 64 unit sources in an 8 x 8 common centroid with the
   trim block, each in a ring of dummies, the switch pairs in one column, and every gate and
   bias line on its own shielded track to the west edge (``make layout-png``).

.. figure:: cal_cmp_layout.png

   The drawn calibration comparator: the two-stage preamp with its interdigitated pairs and
   loads, and the StrongARM latch mirrored about its own axis (``make layout-png``).

.. figure:: cml_buf_layout.png

   The drawn unit CML buffer, its pair common-centroid between mirrored loads
   (``make layout-png``).

.. figure:: cml_mux_layout.png

   The drawn unit CML MUX in the same frame, with its data and select pairs common-centroid
   (``make layout-png``).

Model
-----

dac_model is a real-number SystemVerilog model of the converter. Each unary cell carries its
seven units and the trim bits that are set, and B4, B2, B1, E and the half trim unit carry their
own currents. The cells are steered by the data word or by the held calibration pattern, and the
current of each side moves to its new value with one time constant, starting a delay after the
rising edge of the sample clock. The comparator is strobed on the falling edge of clk_cal and
decides on the sign of R(outp) I(outp) - R(outn) I(outn) plus its offset and a seeded Gaussian
noise. cal_ctrl runs unchanged around the model in Icarus, so the model calibrates as the circuit
does.

The model bench takes every parameter from block runs made in the same run, at its corner and
mismatch sample, and then runs 200 seeded draws. A draw gives each cell its nominal current plus
the unit sigma times the root of its unit count, each trim bit its own relative sigma, each load
the load sigma, and the comparator an offset drawn from its sigma. Each draw is calibrated by
cal_ctrl and plays coherent 64-sample tones at every odd k to 25, before and after calibration.

.. list-table::
   :header-rows: 1

   * - parameter
     - block run
   * - cell, trim bit, E and half-unit currents
     - extracted array with mismatch switched off, one operating point for each line and for each
       trim bit of each cell on its own, so every cell has its own four trim currents
   * - unit and trim-bit sigma
     - two copies of the extracted array with mismatch, deviations from the nominal currents
       with each copy's common gain divided out
   * - load sigma
     - 32 res_generic_po loads with mismatch
   * - comparator offset sigma
     - 16 copies of cal_cmp with mismatch, the clamped latch's current at two inputs
   * - comparator noise sigma
     - .noise of cal_cmp at its calibration bias, an estimate
   * - delay and time constant
     - full-scale step of the extracted array with its bias generator, gate switches, loads and
       cal_cmp isolated, the switch gates driven at CML levels through the load resistance of
       their unit buffers

The model's midscale offset is zero by construction, because its two sides always carry the
same total current, so the table quotes the model's gain error and the offsets of the
transistor runs. The model's delay counts from the switch-gate crossing, so the data path's own
latency is left out. A delay common to every cell moves none of the model's figures. top runs the same block
runs without mismatch at its corner and compares the model's SFDR at 7/64 fs with its own.

Logic
-----

cal_ctrl is checked by a self-checking testbench around the real-number model in Icarus, with
known cell errors of both signs and at both ends of the trim range, comparator offsets that
clip, a stuck and a dead comparator, reset asserted in the middle of each phase, and the final
codes, cal_ok and done checked against what the model's errors require. A reset test starts
every register unknown and counts the output bits still unknown after reset. The stock
OpenROAD flow takes cal_ctrl to a routed sky130hd layout, whose timing is checked with the slow
and the fast Liberty files and a 5% derate, as described in the document OpenROAD flow of
cal_ctrl. Their figures are in the last table of Characteristics.
