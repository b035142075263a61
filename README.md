# zonetrim-dac

zonetrim_dac is a 6-bit, 500 MS/s current-steering transmit DAC for SKY130 (sky130A, 1.8 V
devices) that drives the I or Q reconstruction filter of a short-range radio from one 1.8 V
supply. It is segmented 3+3 into seven unary cells of 8 LSB and binary cells of 4, 2 and 1 LSB,
plus one extra LSB cell used only as a calibration reference. At start-up a comparator and a
binary search in SystemVerilog trim each unary cell with a 4-bit signed current DAC of
1/8 LSB steps, comparing each cell in both input orders so that the comparator's own offset
cancels. The retiming latches and switch drivers are built only from a unit CML buffer and a
unit CML MUX, so the data path draws a supply current that does not depend on the code.

## Block diagram

```
d[5:0] ──► input BUF ×6 ──► decoder 3→7 ──► CML DFF ×10 ──► force MUX ×10 ──► drivers ──► sw_p/sw_n[9:0]
 (CMOS)      (CML)          + binary delay    ▲               ▲ cal_busy, swap   4/2/1/1 BUFs      │
clk_p/clk_n ──► clock receiver and tree ──────┘               │                                    ▼
                                                              │               ┌─────────────────────────┐
iref ──► bias_gen ──► vbn_cs, vbn_trim, vbn_cml, vbn_cmp      │               │ dac_array               │
                                                              │               │ U1..U7 with trim, B4,   │
clk_cal, rst_n ──► cal_ctrl ──► cal_busy, swap, en_u[6:0], en_x, trim[27:0] ──► B2, B1, E               │
                     ▲      └─► done, cal_ok                                  └──────┬───────────┬──────┘
                     └─── cmp ◄── cal_cmp ◄── isolation switches ◄──────────── outp ─┘           └─ outn
                                                                           100 ohm loads to vdd
```

## Results

The datasheet, `doc/datasheet.rst`, describes the IP and its conditions of use and holds every
figure at tt, ss_cold and ff_hot with its curves. The table below holds the rows of the
clean-clone run of `make test` on 8 cores (commit f7cb7a4), that is `signoff run
signoff/zonetrim.toml` and `signoff run signoff/dac_array.toml`, which gave SIGNOFF PASS for
both. The current-cell and trim array is simulated as its extracted layout, and every other
block as its schematic with estimated wire loads. The model rows come from the real-number
model, whose parameters come from block runs in the same run. Where a row has mismatch samples
or both ends of the temperature range, the cell gives the range. The stretch rows are printed
and gate nothing. The figures of the OpenROAD flow of cal_ctrl are described in `doc/flow.rst`.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| dnl_unary | cal.dnl_unary_lsb | ≤ 0.5 LSB | 0.07267 to 0.09722 | 0.06556 to 0.09037 | 0.0972 to 0.1283 |
| settle_fs | step.settle_ns | ≤ 1.6 ns |  | 1.008 to 1.131 |  |
| sfdr_7 | top.sfdr_db | ≥ 36 dB | 47.67 | 46.99 | 47.88 |
| done_time | top.done_us | ≤ 4 us | 2.576 | 2.577 | 2.576 |
| power | top.power_mw | ≤ 60 mW | 46.41 |  |  |
| main_tt | top.inl_lsb | ≤ 0.5 LSB | 0.005593 |  |  |
| main_lsb | top.lsb_ua | ≥ 59.375 and ≤ 65.625 uA | 63.19 | 63.07 | 62.94 |
| model_sfdr_yield | model.sfdr_yield | ≥ 0.95 | 1 | 1 | 1 |
| agree_7 | top.agree_db | ≤ 3 dB | 0.05993 | 0.7149 | 0.1099 |
| model_inl | model.inl95_lsb | ≤ 0.25 LSB (stretch) | 0.05196 to 0.06259 | 0.07538 to 0.07607 | 0.04605 to 0.05061 |
| model_sfdr_25 | model.sfdr25_p5_db | ≥ 45 dB (stretch) | 46.77 to 46.81 | 46.64 to 46.67 | 46.92 to 46.93 |
| logic_bench | logic.failures | ≤ 0 | 0 |  |  |
| logic_reset | logic.reset_unknowns | ≤ 0 | 0 |  |  |
| flow_route | flow.route_violations | ≤ 0 | 0 |  |  |
| flow_setup_slow | flow.setup_slack_slow_ns | ≥ 0 ns | 0.9519 |  |  |
| flow_hold_slow | flow.hold_slack_slow_ns | ≥ 0 ns | 0.4131 |  |  |
| flow_setup_fast | flow.setup_slack_fast_ns | ≥ 0 ns | 2.963 |  |  |
| flow_hold_fast | flow.hold_slack_fast_ns | ≥ 0 ns | 0.13 |  |  |
| proof_before | cal_proof.dnl_unary_before_lsb | ≥ 0.5 LSB | 0.5689 |  |  |
| proof_after | cal_proof.dnl_unary_after_lsb | ≤ 0.5 LSB | 0.06129 |  |  |
| proof_code_u3 | cal_proof.code_u3 | ≥ -6 and ≤ -4 | -5 |  |  |
| proof_code_u5 | cal_proof.code_u5 | ≥ 4 and ≤ 6 | 4 |  |  |
| predone | cal.predone_lsb | ≤ 0.05 LSB | 0.01513 to 0.01645 | 0.01678 to 0.01883 | 0.01489 to 0.01561 |
| cal_ok | cal.cal_ok | ≥ 1 | 1 | 1 | 1 |
| cal_clipped | cal.clipped | ≤ 0 | 0 | 0 | 0 |
| cal_ok_pin | top.cal_ok_pin | ≥ 1 | 1 | 1 | 1 |
| idd_code | top.idd_code_pct | ≤ 1 % | 0.1173 | 0.06947 | 0.1498 |
| edge_skew | step.edge_skew_ps | ≤ 20 ps |  | 8.854 to 10.2 |  |
| cml_headroom | cml_op.tail_margin_mv | ≥ 50 mV |  | 500.3 | 694 |
| cml_steer | cml_op.off_share_pct | ≤ 1 % |  | 0.002825 | 0.6491 |
| decoder | datapath.code_errors | ≤ 0 |  | 0 | 0 |
| held_input | datapath.held_q_margin_v | ≥ 0.175 V |  | 0.2978 to 0.2978 | 0.2762 to 0.2762 |
| source_headroom | array_dc.src_margin_mv | ≥ 50 mV |  | 328.6 | 542.8 |
| switch_headroom | array_dc.sw_margin_mv | ≥ 50 mV |  | 363.4 | 224.2 |
| unit_sigma | array_mc.unit_dev_rms_pct | ≤ 1.5 % |  | 0.3852 to 0.6047 | 0.2883 to 0.4197 |
| trial_settle | trim_step.search_settle_lsb | ≤ 0.05 LSB | 0.009815 | 0.01351 | 0.007956 |
| cmp_zero_level | cmp_zero.level_margin_v | ≥ 0.6 V | 0.9 | 0.855 | 0.9449 |
| cmp_small_input | cmp_zero.small_margin_v | ≥ 0.6 V | 0.9 | 0.855 | 0.9449 |
| cmp_current | cmp_zero.cmp_current_ma | ≤ 0.5 mA | 0.3242 | 0.3101 | 0.3413 |
| cmp_preamp_gain | cmp_noise.preamp_gain | ≥ 10 | 43.95 | 66.08 | 28.71 |
| array_settle | array_step.settle_ns | ≤ 1.6 ns |  | 0.6572 to 0.7426 |  |

Calibration moves the figures as follows in the same run. The model's figures are percentiles
of 200 draws for each of two samples at each corner, and the proof-of-calibration bench adds
about +0.58 LSB to U3 and -0.57 LSB to U5 from the bench side in one whole-circuit run at tt
(extracted array).

| figure | source | before | after |
|---|---|---|---|
| INL, 95th percentile | model | 0.043 to 0.061 LSB | 0.046 to 0.076 LSB |
| unary-step DNL, 95th percentile | model | 0.046 to 0.061 LSB | 0.049 to 0.085 LSB |
| worst-tone SFDR to 25/64 fs, 5th percentile | model | 46.16 to 46.37 dB | 46.15 to 46.35 dB |
| gain error, 95th percentile of its size | model | 0.99% to 1.18% | 0.98% to 1.18% |
| unary-step DNL with the known errors | cal_proof | 0.569 LSB | 0.061 LSB |
| INL at the measured codes with the known errors | cal_proof | 0.570 LSB | 0.041 LSB |
| SFDR at 7/64 fs with the known errors | cal_proof | 44.72 dB | 47.82 dB |
| midscale offset with the known errors | cal_proof | -0.006 LSB | -0.006 LSB |
| gain error with the known errors | cal_proof | 1.10% | 0.90% |

The model's arrays are matched to within the trim step of 1/8 LSB before calibration (unit
sigma 0.38% to 0.57% from the model bench's block runs of the extracted array), so calibration
leaves nearly every cell at c = 0 and the quantisation of the test vector sets the SFDR (46.5 dB
at worst for an ideal converter, as the plan computes it). The cal bench prints
cmp_load_offset_mv, the comparator and load offset (cA - cB) / 2, at -0.46 to 0.74 mV (whole
circuit, extracted array), and the model bench's block run of cal_cmp gives an input-referred
offset sigma of 0.42 to 0.71 mV (schematic).

The recorded runs of the design review, each one whole-circuit run at tt with the extracted
array, are in `doc/late_iref.txt` (`make late-iref`, iref arriving 1 us after reset release:
three restarts, done at 3.54 us, every code at 0) and `doc/load_mismatch.txt`
(`make load-mismatch`, outp load 1% high: cA = -1 and cB = +1 on every cell, every final code
at 0).

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 V to 1.89 V, one supply |
| d[5:0] | input | data word at CMOS levels, launched on the falling edge of clk_p and taken on the rising edge |
| clk_p, clk_n | input | 500 MHz differential clock at CML levels (vdd to vdd - 0.4 V) |
| clk_cal | input | 50 MHz CMOS calibration clock |
| rst_n | input | active-low reset, calibration starts at its release |
| iref | input | 100 uA sunk into the pin from a source at vdd |
| outp, outn | output | current outputs into two res_generic_po loads of 100 ohm, 20 um wide, to vdd |
| done | output | rises when calibration has finished |
| cal_ok | output | high with done when every end-point check passed and no search was clipped |

## Building and testing

The project needs these tools on the PATH: `signoff` (the project's sign-off, installed on the
machine, never edited here), ngspice with d_cosim and Icarus Verilog, xschem, Yosys, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), KLayout, GNU make
and Python 3 with numpy, pytest and matplotlib, and the sky130A PDK under `$PDK_ROOT`. Only a final line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the list of open items, `signoff/pending`, which `make test` prints.

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, compiles the logic, draws the array and runs the main job, `signoff sim signoff/zonetrim.toml top --corner tt` |
| `make test` | builds everything from source, runs the pytest tests, runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |

Other targets: `make layout` draws dac_array into `build/layout/dac_array.gds`, `make layout-png`
renders it into `doc/dac_array_layout.png`, `make logic` runs the logic bench outside signoff
into `build/logic`, `make flow` runs the OpenROAD flow of cal_ctrl into `build/flow`, and
`make late-iref` and `make load-mismatch` run the recorded whole-circuit cases of the design
review and write `doc/late_iref.txt` and `doc/load_mismatch.txt`. After `make test`,
`make datasheet` draws the datasheet's curves (`doc/*.png` other than the layout) and writes its
table of figures, `doc/datasheet_figures.rst`, from the run folders in `build/signoff/zonetrim`.

`.ci/run` installs what is missing and calls `make test`.

### Run times

`.ci/run` on a clean clone with an empty HOME, timed with `/usr/bin/time` on 8 cores, took
38 min 9 s of wall time and 188.0 CPU-min (11,174 s user and 105 s system) in the run whose
figures are above, nearly all of it `make test`. A later run on commit a0f8570, whose benches
are the same, gave the same figures in 34 min 4 s and 164.1 CPU-min. The budget of `make test` is 200 CPU-min, so a
2-core machine needs about 85 to 95 min by that count. The longest benches are single ngspice threads:
top took 18 to 20 min a run, cal 11 to 14 min a sample, cal_proof 17 min, the model bench
1.7 min a run (and as long again for each run under its planted fault), and the OpenROAD flow
3.5 CPU-min. An earlier clean-clone run of the same benches, with a second run inside each cal
sample and the flow at 40% utilisation, took 199.2 CPU-min, and the design notes say what was
changed.

## Repository

| folder | contents |
|---|---|
| design/xschem | leaf cells: cml_buf, cml_mux, dac_array, gate_switch, bias_gen, cal_cmp |
| design/layout | Magic Tcl of the drawn current-cell and trim array, and the script of its picture |
| design/spice | levels above the leaves: cml_latch, cml_dff, cml_datapath, zonetrim_dac |
| design/rtl | cal_ctrl and its d_cosim wrapper cal_cosim |
| design/model | dac_model, the real-number SystemVerilog model |
| flow/cal_ctrl | configuration, constraints and run script of the OpenROAD flow of cal_ctrl |
| sizing | Python sizing of the cells |
| tb | testbench decks, the whole-circuit benches and the measurement code |
| tests | pytest tests, test inputs (tests/cases) and planted faults (tests/faults) |
| signoff | the sign-off configurations (zonetrim.toml for the whole circuit, dac_array.toml for the drawn array), the locked limits and the open items |
| doc | datasheet with its curves and table of figures, design review table, design notes, the flow's figures, recorded runs and the layout picture |
