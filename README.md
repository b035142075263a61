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

RESULTS_TABLE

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
machine, never edited here), ngspice with d_cosim and Icarus Verilog, xschem, Yosys, GNU make
and Python 3 with numpy and pytest, and the sky130A PDK under `$PDK_ROOT`. Only a final line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the list of open items, `signoff/pending`, which `make test` prints.

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, compiles the logic, draws the array and runs the main job, `signoff sim signoff/zonetrim.toml top --corner tt` |
| `make test` | builds everything from source, runs the pytest tests, runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |

Other targets: `make layout` draws dac_array into `build/layout/dac_array.gds`, `make layout-png`
renders it into `doc/dac_array_layout.png`, and `make late-iref` and `make load-mismatch` run the
recorded whole-circuit cases of the design review and write `doc/late_iref.txt` and
`doc/load_mismatch.txt`.

`.ci/run` installs what is missing and calls `make test`.

RUN_TIMES

## Repository

| folder | contents |
|---|---|
| design/xschem | leaf cells: cml_buf, cml_mux, dac_array, gate_switch, bias_gen, cal_cmp |
| design/layout | Magic Tcl of the drawn current-cell and trim array, and the script of its picture |
| design/spice | levels above the leaves: cml_latch, cml_dff, cml_datapath, zonetrim_dac |
| design/rtl | cal_ctrl and its d_cosim wrapper cal_cosim |
| sizing | Python sizing of the cells |
| tb | testbench decks, the whole-circuit benches and the measurement code |
| tests | pytest tests, test inputs (tests/cases) and planted faults (tests/faults) |
| signoff | the sign-off configurations (zonetrim.toml for the whole circuit, dac_array.toml for the drawn array), the locked limits and the open items |
| doc | design review table, design notes, recorded runs and the layout picture |
