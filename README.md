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

The table holds the figures of the clean-clone run of `make test` on 8 cores, that is
`signoff run signoff/zonetrim.toml` and `signoff run signoff/dac_array.toml`. The current-cell
and trim array is simulated as its extracted layout, and every other block as its schematic
with estimated wire loads. Where a row has mismatch samples or both ends of the temperature
range, the cell gives the range. The model and the logic bench are not built yet, so their rows
are open items in `signoff/pending`. The figures of the OpenROAD flow of cal_ctrl are in
`doc/flow.rst`.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| dnl_unary | cal.dnl_unary_lsb | ≤ 0.5 LSB | 0.09722 to 0.1626 | 0.09037 to 0.1507 | 0.1283 to 0.1861 |
| settle_fs | step.settle_ns | ≤ 1.6 ns |  | 1.008 to 1.131 |  |
| sfdr_7 | top.sfdr_db | ≥ 36 dB | 47.67 | 46.99 | 47.88 |
| done_time | top.done_us | ≤ 4 us | 2.576 | 2.577 | 2.576 |
| power | top.power_mw | ≤ 60 mW | 46.41 |  |  |
| main_tt | top.inl_lsb | ≤ 0.5 LSB | 0.005593 |  |  |
| main_lsb | top.lsb_ua | ≥ 59.375 and ≤ 65.625 uA | 63.19 | 63.07 | 62.94 |
| proof_before | cal_proof.dnl_unary_before_lsb | ≥ 0.5 LSB | 0.5689 |  |  |
| proof_after | cal_proof.dnl_unary_after_lsb | ≤ 0.5 LSB | 0.06129 |  |  |
| proof_code_u3 | cal_proof.code_u3 | ≥ -6 and ≤ -4  | -5 |  |  |
| proof_code_u5 | cal_proof.code_u5 | ≥ 4 and ≤ 6  | 4 |  |  |
| predone | cal.predone_lsb | ≤ 0.05 LSB | 0.01513 to 0.01645 | 0.01678 to 0.01883 | 0.01489 to 0.01561 |
| cal_ok | cal.cal_ok | ≥ 1  | 1 | 1 to 1 | 1 |
| cal_clipped | cal.clipped | ≤ 0  | 0 | 0 to 0 | 0 |
| cal_ok_pin | top.cal_ok_pin | ≥ 1  | 1 | 1 | 1 |
| idd_code | top.idd_code_pct | ≤ 1 % | 0.1173 | 0.06947 | 0.1498 |
| edge_skew | step.edge_skew_ps | ≤ 20 ps |  | 8.854 to 10.2 |  |
| cml_headroom | cml_op.tail_margin_mv | ≥ 50 mV |  | 500.3 | 694 |
| cml_steer | cml_op.off_share_pct | ≤ 1 % |  | 0.002825 | 0.6491 |
| decoder | datapath.code_errors | ≤ 0  |  | 0 | 0 |
| held_input | datapath.held_q_margin_v | ≥ 0.175 V |  | 0.2978 | 0.2762 |
| source_headroom | array_dc.src_margin_mv | ≥ 50 mV |  | 328.6 | 542.8 |
| switch_headroom | array_dc.sw_margin_mv | ≥ 50 mV |  | 363.4 | 224.2 |
| unit_sigma | array_mc.unit_dev_rms_pct | ≤ 1.5 % |  | 0.3852 to 0.6047 | 0.2883 to 0.4197 |
| trial_settle | trim_step.search_settle_lsb | ≤ 0.05 LSB | 0.009815 | 0.01351 | 0.007956 |
| cmp_zero_level | cmp_zero.level_margin_v | ≥ 0.6 V | 0.9 | 0.855 | 0.9449 |
| cmp_small_input | cmp_zero.small_margin_v | ≥ 0.6 V | 0.9 | 0.855 | 0.9449 |
| cmp_current | cmp_zero.cmp_current_ma | ≤ 0.5 mA | 0.3242 | 0.3101 | 0.3413 |
| cmp_preamp_gain | cmp_noise.preamp_gain | ≥ 10  | 43.95 | 66.08 | 28.71 |
| array_settle | array_step.settle_ns | ≤ 1.6 ns |  | 0.6572 to 0.7426 |  |

Calibration moves the figures of the cal bench as follows (same run, two mismatch samples per
corner, measured codes 0, 8k - 1, 8k and 63, per-side LSB, extracted array).

| figure | before | after |
|---|---|---|
| midscale offset | -0.007 to 0.018 LSB | -0.021 to 0.003 LSB |
| gain error | -0.44% to 1.16% | -0.23% to 1.17% |
| INL at the measured codes | 0.016 to 0.054 LSB | 0.032 to 0.088 LSB |
| unary-step DNL | 0.017 to 0.051 LSB | 0.039 to 0.111 LSB |
| cmp_load_offset_mv, (cA - cB) / 2 | -0.46 to 0.74 mV | |

The arrays of these draws are within about 0.05 LSB before calibration, so the trim step of
1/8 LSB and the rounding of the two orders set the figure after it. In the same run the
proof-of-calibration bench at tt (extracted array) adds about +0.58 LSB to U3 and -0.57 LSB to U5 from the bench side. There the
unary-step DNL falls from 0.569 LSB to 0.061 LSB, the INL from 0.570 LSB to 0.041 LSB and the
SFDR at 7/64 fs rises from 44.7 dB to 47.8 dB, with final codes of -5 on U3 and +4 on U5.

The recorded runs of the design review are in `doc/late_iref.txt` (iref arriving 1 us after
reset release: three restarts, done at 3.54 us, every code at 0) and `doc/load_mismatch.txt`
(outp load 1% high: cA = -1 and cB = +1 on every cell, every final code at 0).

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

`.ci/run` on a clean clone, timed with `/usr/bin/time` on 8 cores, took 30 min 45 s of wall time
and 164 CPU-min (9,789 s user and 56 s system) in the run whose figures are above, and 30 min
and 146.5 CPU-min and 36 min 36 s and 176.4 CPU-min in two later runs of the same benches,
nearly all of it `make test`. The budget of `make test` is 200 CPU-min, so a 2-core machine
needs about 75 to 90 min by that count. The longest
benches are single ngspice threads, and separate `signoff sim` runs on the extracted array
measured them at 18.3 to 19.9 CPU-min a run for top, 13.5 to 16.5 a sample for cal, 17.0 to
20.5 for cal_proof, 3.2 for datapath and 1.3 for step.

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
