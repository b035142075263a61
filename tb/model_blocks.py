import math

import numpy as np

import bench
import cal
import measure
import stimulus as stim
import waves

CMP_COPIES = 16
UNARY = 7
LINES = 10  # U1..U7, B4, B2 and B1, with E as line 10
BINARY_LINES = {7: 2, 8: 1, 9: 0}  # line to binary index
MINUTES = 5
CMP_STEP = 1e-3  # second operating point input


GATE_PORTS = " ".join([f"gu{u}" for u in range(UNARY)] + [f"gt{bit}" for bit in range(28)])
SWITCHES = " ".join(f"sw_p{line} sw_n{line}" for line in range(LINES))
BIAS = [
    stim.reference(),
    "xbias iref vbn_cs vbn_trim vbn_cml vbn_cmp vdd 0 bias_gen",
    ".nodeset v(vbn_cs)=1.1 v(vbn_trim)=1.1 v(vbn_cml)=0.9 v(vbn_cmp)=0.9",
    "+ v(iref)=1.15 v(xbias.nbias)=0.85 v(xbias.pbias)=0.85 v(xbias.pcas)=0.65",
]


class BlockError(bench.BenchError):
    pass


# current-cell array

NOMINAL_COPIES = 1
MISMATCH_COPIES = 2
LOAD_COPIES = 32


def _array_circuit(copies, nominal):
    """Arrays on shared switch lines, enables and bias, each into its own pair of kit loads."""
    trims = " ".join(f"trim{bit}" for bit in range(28))
    lines = [
        "vsup vdd 0 {vdd}",
        *BIAS,
        "* E and the half trim unit from two gate groups, so that each can be measured alone",
        f"xgates vdd vdd vdd vdd vdd vdd vdd en_x {trims} vbn_cs vbn_trim {GATE_PORTS} ge geh_unused vdd 0 gate_switch",
        "xgates_half 0 0 0 0 0 0 0 en_half " + " ".join("0" for _ in range(28)) + " vbn_cs vbn_trim "
        + " ".join(f"half_{name}" for name in GATE_PORTS.split()) + " ge_unused geh vdd 0 gate_switch",
    ]
    if nominal:
        # no kit mismatch, so that a draw's error is the model's own
        lines.insert(0, ".param mc_mm_switch=0")
    for copy in range(copies):
        lines += [
            f"xdut{copy} outp{copy} outn{copy} {SWITCHES} swe_p swe_n {GATE_PORTS} ge geh vbn_cs 0 dac_array",
            f"vmp{copy} vdd loadp{copy} 0",
            f"vmn{copy} vdd loadn{copy} 0",
            f"xrp{copy} loadp{copy} outp{copy} sky130_fd_pr__res_generic_po w=20 l=41.5",
            f"xrn{copy} loadn{copy} outn{copy} sky130_fd_pr__res_generic_po w=20 l=41.5",
        ]
    for copy in range(LOAD_COPIES):
        lines += [f"xrl{copy} vdd load{copy} sky130_fd_pr__res_generic_po w=20 l=41.5", f"il{copy} load{copy} 0 0.5m"]

    # every control follows the swept state index, so one dc sweep walks through every state
    states = array_states()
    lines.append("vstate state 0 0")
    for line in range(LINES + 1):
        p, n = (f"sw_p{line}", f"sw_n{line}") if line < LINES else ("swe_p", "swe_n")
        lines += [f"egp{line} {p} vdd stp{line} 0 1", f"egn{line} {n} vdd stn{line} 0 1",
                  _follow(f"stp{line}", [0.0 if line in state["to_p"] else -0.4 for state in states]),
                  _follow(f"stn{line}", [-0.4 if line in state["to_p"] else 0.0 for state in states])]
    lines += ["bx en_x 0 v=v(vdd)", "bhalf en_half 0 v=v(vdd)*v(sthalf)", _follow("sthalf", [float(state["half"]) for state in states])]
    for bit in range(28):
        lines += [f"bt{bit} trim{bit} 0 v=v(vdd)*v(st{bit})", _follow(f"st{bit}", [float(bit in state["bits"]) for state in states])]
    return lines


def _follow(node, values):
    """A source that holds values[k] while the swept state index is k."""
    points = []
    for index, value in enumerate(values):
        points += [f"{index - 0.3:g}", f"{value:g}", f"{index + 0.3:g}", f"{value:g}"]
    return f"b{node} {node} 0 v=pwl(v(state), " + ", ".join(points) + ")"


def array_states():
    """States in order: base, each line flipped alone, then each unary trim bit alone with its cell flipped.

    Bits are set one cell at a time, so a trim source on another cell's line shows as a missing unit.
    A bit's current is twice its change to the flipped state, because in the base state it is on outn.
    """
    states = [{"name": "base", "to_p": (), "bits": (), "half": 0}]
    states += [{"name": f"line{line}", "to_p": (line,), "bits": (), "half": 0} for line in range(LINES + 1)]
    states.append({"name": "half", "to_p": (10,), "bits": (), "half": 1})
    for cell in range(UNARY):
        for bit in range(4):
            states.append({"name": f"line_{cell}_{bit}", "to_p": (cell,), "bits": (4 * cell + bit,), "half": 0})
    return states


def array_deck(corner, copies, nominal):
    kind = "nominal" if nominal else "mismatch"
    count = len(array_states())
    currents = " ".join(f"i(vmp{copy}) i(vmn{copy})" for copy in range(copies))
    loads = " ".join(f"v(load{copy})" for copy in range(LOAD_COPIES))
    return "\n".join([f"* model block run of the array at {corner.name}, {kind}", bench.includes(corner, []),
                      *_array_circuit(copies, nominal), ".control", "set wr_singlescale", "set wr_vecnames",
                      f"dc vstate 0 {count - 1} 1", f"wrdata model_array_states.txt {currents} v(vdd) {loads}",
                      ".endc", ".end"])


def array_printed(table, copies):
    """{state_p0: outp current, ..., load0: resistance, ...} from the table of the swept states."""
    states = array_states()
    index = waves.column(table, "v-sweep")
    if len(index) != len(states) or not np.allclose(index, np.arange(len(states))):
        raise BlockError(f"array block run swept {len(index)} states where {len(states)} were set")
    printed = {}
    for copy in range(copies):
        for side in ("p", "n"):
            column = waves.column(table, f"i(vm{side}{copy})")
            for number, state in enumerate(states):
                printed[f"{state['name']}_{side}{copy}"] = float(column[number])
    supply = float(waves.column(table, "v(vdd)")[0])
    for copy in range(LOAD_COPIES):
        printed[f"load{copy}"] = (supply - float(waves.column(table, f"v(load{copy})")[0])) / 0.5e-3
    return printed


def _step_currents(printed, state, base, copies):
    """Each copy's cell current of a flipped state: half the change of outp - outn."""
    values = []
    for copy in range(copies):
        keys = [f"{state}_p{copy}", f"{state}_n{copy}", f"{base}_p{copy}", f"{base}_n{copy}"]
        missing = [key for key in keys if key not in printed]
        if missing:
            raise BlockError(f"array block run printed no {missing[0]}")
        values.append((printed[keys[0]] - printed[keys[1]] - printed[keys[2]] + printed[keys[3]]) / 2)
    return np.array(values)


def array_currents(printed, copies):
    """Every line's cell current with no trim, every trim bit of every unary cell, the half unit and the loads."""
    cells = {line: _step_currents(printed, f"line{line}", "base", copies) for line in range(LINES + 1)}
    bits = {(line, bit): 2 * (_step_currents(printed, f"line_{line}_{bit}", "base", copies) - cells[line])
            for line in range(UNARY) for bit in range(4)}
    # the half unit is off in the base state, so it moves outp - outn by its current alone
    half = 2 * (_step_currents(printed, "half", "base", copies) - cells[10])
    missing = [copy for copy in range(LOAD_COPIES) if f"load{copy}" not in printed]
    if missing:
        raise BlockError(f"array block run printed no resistance of load {missing[0]}")
    loads = np.array([printed[f"load{copy}"] for copy in range(LOAD_COPIES)])
    return cells, bits, half, loads


def _rms(values, freedom=None):
    """Root mean square of deviations, over freedom degrees of freedom (default: their count)."""
    values = np.asarray(values, dtype=float).ravel()
    freedom = values.size if freedom is None else freedom
    if values.size < 2 or freedom < 1 or not np.all(np.isfinite(values)):
        raise BlockError("too few finite deviations for a sigma")
    return float(np.sqrt(np.sum(values ** 2) / freedom))


def array_parameters(nominal, mismatch):
    """Cell, trim and load figures of the array, currents from the nominal run and sigmas from the mismatch run.

    Currents come from the nominal run so that a wrong unit count or a missing trim unit shows in its own figure.
    """
    cells, bits, half, loads = nominal
    drawn_cells, drawn_bits, _, drawn_loads = mismatch
    unary = [float(cells[line][0]) for line in range(UNARY)]
    trim = [float(bits[line, bit][0]) for line in range(UNARY) for bit in range(4)]
    lsb = float(np.mean([unary[line] + bits[line, 3][0] for line in range(UNARY)])) / 8
    if not lsb > 0:
        raise BlockError("the array carries no current")

    # each copy's common gain is taken out first, since the bias sets it and it moves no code step
    copies = len(drawn_cells[0])
    gains = sum(drawn_cells[line] for line in range(LINES)) / sum(float(cells[line][0]) for line in range(LINES))
    deviations = []
    for line in range(LINES + 1):
        units = float(cells[line][0]) / lsb
        if units < 0.5:
            raise BlockError(f"line {line} carries {units:.3f} LSB, so a cell is missing")
        deviations += list((drawn_cells[line] / gains - cells[line][0]) / (lsb * math.sqrt(units)))
    trim_sigma = []
    for bit in range(4):
        nominal_bit = lsb * 2 ** bit / 8
        present = [line for line in range(UNARY) if bits[line, bit][0] > nominal_bit / 2]
        if len(present) < 2:
            raise BlockError(f"trim bit {bit} carries current in {len(present)} of the {UNARY} cells")
        trim_sigma.append(_rms([(drawn_bits[line, bit] / gains - bits[line, bit][0]) / bits[line, bit][0]
                                for line in present], copies * len(present)))
    load = float(np.mean(loads))

    return {
        "lsb_a": lsb,
        "unit_sigma": _rms(deviations, len(deviations) - copies),
        "unary_a": unary,
        "trim_a": [max(0.0, current) for current in trim],
        "trim_sigma": trim_sigma,
        "binary_a": [float(cells[line][0]) for line in sorted(BINARY_LINES, key=BINARY_LINES.get)],
        "extra_a": float(cells[10][0]),
        "extra_half_a": float(half[0]),
        # two devices of bit 0's size in series, so about the sigma of one of twice its length
        "extra_half_sigma": trim_sigma[0] / math.sqrt(2),
        "load_ohm": load,
        "load_sigma": _rms((drawn_loads - float(np.mean(drawn_loads))) / load, LOAD_COPIES - 1),
    }


def array_run(corner, mismatch=True):
    """Figures of the array. Without mismatch only the nominal run is made, and every sigma is zero."""
    nominal = array_currents(_array_table(corner, "model_array", NOMINAL_COPIES, True), NOMINAL_COPIES)
    if not mismatch:
        return array_parameters(nominal, nominal)
    drawn = array_currents(_array_table(corner, "model_array_mismatch", MISMATCH_COPIES, False), MISMATCH_COPIES)
    return array_parameters(nominal, drawn)


def _array_table(corner, name, copies, nominal):
    bench.run(corner, name, array_deck(corner, copies, nominal), MINUTES)
    path = corner.folder / "model_array_states.txt"
    table = waves.read_table(path)
    path.rename(corner.folder / f"{name}_states.txt")
    return array_printed(table, copies)


# comparator offset

def cmp_deck(corner):
    """CMP_COPIES comparators on shared inputs and bias, each latch clamped where its strobe has just risen.

    The clamp current of each copy changes sign where its input-referred offset is cancelled, so
    two operating points give the offset of the preamp and of the latch's input pair together.
    """
    lines = [
        f"* model block run of cal_cmp at {corner.name}", bench.includes(corner, []),
        "vsup vdd 0 {vdd}",
        "xrloadp vdd inp sky130_fd_pr__res_generic_po w=20 l=41.5",
        "xrloadn vin inn sky130_fd_pr__res_generic_po w=20 l=41.5",
        "vin vin vdd 0",
        "icellp inp 0 0.5m",
        "icelln inn 0 0.5m",
        "vclk clk_cal 0 0",
        "vbusy cal_busy 0 {vdd}",
        "ibias vdd vbn 50u",
        "xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "vhold hold 0 {vdd}",
    ]
    for copy in range(CMP_COPIES):
        lines += [
            f"xcmp{copy} inp inn clk_cal cal_busy cmp{copy} vbn vdd 0 cal_cmp",
            f"vclp{copy} xcmp{copy}.dp clamp_p{copy} 0",
            f"vclm{copy} xcmp{copy}.dm clamp_m{copy} 0",
            f"rclp{copy} clamp_p{copy} hold 1",
            f"rclm{copy} clamp_m{copy} hold 1",
        ]
    control = [".control", "set numdgt = 12"]
    for state, offset in (("zero", 0.0), ("step", CMP_STEP)):
        control += [f"alter vin dc = {offset:g}", "op"]
        for copy in range(CMP_COPIES):
            control += [f"let value = i(vclp{copy}) - i(vclm{copy})", f'echo "{state}_clamp{copy} = $&value"']
    return "\n".join(lines + control + [".endc", ".end"])


def cmp_offsets(printed):
    """Input-referred offset of every copy, in V, from the clamp currents at two inputs."""
    offsets = []
    for copy in range(CMP_COPIES):
        keys = [f"zero_clamp{copy}", f"step_clamp{copy}"]
        if any(key not in printed for key in keys):
            raise BlockError(f"cal_cmp block run printed no clamp current of copy {copy}")
        zero, step = printed[keys[0]], printed[keys[1]]
        slope = (step - zero) / CMP_STEP
        if slope == 0 or not math.isfinite(slope):
            raise BlockError(f"copy {copy} of cal_cmp does not respond to its input")
        offsets.append(-zero / slope)
    return np.array(offsets)


def cmp_run(corner):
    log = bench.run(corner, "model_cmp", cmp_deck(corner), MINUTES)
    offsets = cmp_offsets(waves.figures(log))
    # rms about zero, so that a systematic offset of the copies counts too
    sigma = float(np.sqrt(np.mean(offsets ** 2)))
    noise, _, _, _ = cal.noise(corner)
    return {"cmp_offset_sigma_v": sigma, "cmp_noise_v": noise}


def parameters(corner, mismatch=True):
    """Every figure the model takes, from this run's own block simulations.

    Without mismatch the comparator's offset and noise are left at zero, as a nominal draw uses neither.
    """
    found = array_run(corner, mismatch)
    if mismatch:
        if not found["unit_sigma"] > 0:
            raise BlockError("the mismatch run of the array shows no mismatch")
        found.update(cmp_run(corner))
    else:
        found.update({"cmp_offset_sigma_v": 0.0, "cmp_noise_v": 0.0})
    found.update(step_run(corner))
    return found


# full-scale step

STEP_EDGE = 1e-9
STEP_HOLD = 4e-9
GATE_LOAD = {"unary": 507.5, 7: 1015.0, 8: 2030.0, 9: 2030.0, "e": 2030.0}  # 2.03 kohm unit buffer loads


def step_deck(corner):
    """Extracted array, bias, gate switches, loads and isolated cal_cmp, with 60 ps CML gate drive.

    The gates are driven through their unit buffers' load resistance, which leaves the data path's latency out of the delay.
    """
    trims = " ".join("vdd" if bit % 4 == 3 else "0" for bit in range(28))
    edge = f"{STEP_EDGE:.6g} {{vdd-0.4}} {STEP_EDGE + 60e-12:.6g} {{vdd}}"
    lines = [
        f"* model block run of the full-scale step at {corner.name}",
        bench.includes(corner, []),
        ".options klu",
        "vsup vdd 0 {vdd}",
        *BIAS,
        "* every unary cell on at c = 0, E off, as after done",
        f"xgates vdd vdd vdd vdd vdd vdd vdd 0 {trims} vbn_cs vbn_trim {GATE_PORTS} ge geh vdd 0 gate_switch",
        f"xarray outp outn {SWITCHES} swe_p swe_n {GATE_PORTS} ge geh vbn_cs 0 dac_array",
        stim.loads(),
        "xcmp outp outn 0 0 cmp vbn_cmp vdd 0 cal_cmp",
        f"vdrivep drivep 0 pwl(0 {{vdd-0.4}} {edge})",
        f"vdriven driven 0 pwl(0 {{vdd}} {STEP_EDGE:.6g} {{vdd}} {STEP_EDGE + 60e-12:.6g} {{vdd-0.4}})",
        "vehigh ehigh 0 {vdd}",
        "velow elow 0 {vdd-0.4}",
        f"rgpe elow swe_p {GATE_LOAD['e']}",
        f"rgne ehigh swe_n {GATE_LOAD['e']}",
    ]
    for line in range(LINES):
        load = GATE_LOAD.get(line, GATE_LOAD["unary"])
        lines += [f"rgp{line} drivep sw_p{line} {load}", f"rgn{line} driven sw_n{line} {load}"]
    stop = STEP_EDGE + STEP_HOLD + 0.3e-9
    lines += [
        ".save i(vammp) i(vammn) v(drivep) v(driven)",
        f".tran 5p {stop:.6g} 0 10p",
        ".control",
        *stim.run_options(),
        "run",
        "wrdata model_step_waves.txt i(vammp) i(vammn) v(drivep) v(driven)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def step_figures(table):
    """Delay from the switch-gate crossing to the start of a one-pole step, and its time constant."""
    time = table["time"]
    differential = waves.column(table, "i(vammp)") - waves.column(table, "i(vammn)")
    drive = waves.column(table, "v(drivep)") - waves.column(table, "v(driven)")
    crossing = measure.first_crossing(time, drive, 0.0, 1, STEP_EDGE - 0.5e-9)
    before = measure.mean_between(time, differential, STEP_EDGE - 0.7e-9, STEP_EDGE - 0.5e-9)
    settle, final = measure.settle_time(time, differential, crossing, crossing + STEP_HOLD)
    measure.full_scale_step(before, final)
    tau = measure.time_constant(time, differential, STEP_EDGE - 0.5e-9, crossing + STEP_HOLD)
    middle = measure.first_crossing(time, differential, (before + final) / 2, 1, crossing)
    bench.emit("step_settle_ns", settle * 1e9)
    # clamp at 0, because the one-pole fit can start a few ps before the gate crossing
    return {"delay_s": max(0.0, middle - crossing - tau * math.log(2)), "tau_s": tau}


def step_run(corner):
    bench.run(corner, "model_step", step_deck(corner), MINUTES)
    return step_figures(waves.read_table(corner.folder / "model_step_waves.txt"))
