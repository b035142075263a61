"""Block runs that give the model its parameters at the run's corner and mismatch sample."""

import math

import numpy as np

import bench
import cal
import measure
import waves

COPIES = 8
CMP_COPIES = 16
UNARY = 7
LINES = 10  # U1..U7, B4, B2, B1; line 10 is E
BINARY_LINES = {7: 2, 8: 1, 9: 0}  # line to binary index (B1 = 0, B2 = 1, B4 = 2)
MINUTES = 5
CMP_STEP = 1e-3  # differential input of the comparator's second operating point


class BlockError(bench.BenchError):
    pass


# current-cell array

def _array_circuit():
    """COPIES arrays on shared switch lines, enables and bias, each into its own pair of kit loads."""
    gate_ports = " ".join([f"gu{u}" for u in range(UNARY)] + [f"gt{bit}" for bit in range(28)])
    trims = " ".join(f"trim{bit}" for bit in range(28))
    lines = [
        "vsup vdd 0 {vdd}",
        "iref vdd iref 100u",
        "rref vdd iref 1meg",
        "cref vdd iref 0.2p",
        "xbias iref vbn_cs vbn_trim vbn_cml vbn_cmp vdd 0 bias_gen",
        ".nodeset v(vbn_cs)=1.1 v(vbn_trim)=1.1 v(vbn_cml)=0.9 v(vbn_cmp)=0.9",
        "+ v(iref)=1.15 v(xbias.nbias)=0.85 v(xbias.pbias)=0.85 v(xbias.pcas)=0.65",
        "* E and the half trim unit from two gate groups, so that each can be measured alone",
        f"xgates vdd vdd vdd vdd vdd vdd vdd en_x {trims} vbn_cs vbn_trim {gate_ports} ge geh_unused vdd 0 gate_switch",
        "xgates_half 0 0 0 0 0 0 0 en_half " + " ".join("0" for _ in range(28)) + " vbn_cs vbn_trim "
        + " ".join(f"half_{name}" for name in gate_ports.split()) + " ge_unused geh vdd 0 gate_switch",
    ]
    switches = " ".join(f"sw_p{line} sw_n{line}" for line in range(LINES))
    for copy in range(COPIES):
        lines += [
            f"xdut{copy} outp{copy} outn{copy} {switches} swe_p swe_n {gate_ports} ge geh vbn_cs 0 dac_array",
            f"vmp{copy} vdd loadp{copy} 0",
            f"vmn{copy} vdd loadn{copy} 0",
            f"xrp{copy} loadp{copy} outp{copy} sky130_fd_pr__res_generic_po w=20 l=41.5",
            f"xrn{copy} loadn{copy} outn{copy} sky130_fd_pr__res_generic_po w=20 l=41.5",
        ]

    # switch gates at CML levels, a line state of 1 steers the cell to outp
    for line in range(LINES + 1):
        p, n = (f"sw_p{line}", f"sw_n{line}") if line < LINES else ("swe_p", "swe_n")
        lines += [f"egp{line} {p} vdd stp{line} 0 1", f"egn{line} {n} vdd stn{line} 0 1",
                  f"vstp{line} stp{line} 0 -0.4", f"vstn{line} stn{line} 0 0"]
    lines += ["bx en_x 0 v=v(vdd)*v(stx)", "vstx stx 0 1", "bhalf en_half 0 v=v(vdd)*v(sthalf)", "vsthalf sthalf 0 0"]
    for bit in range(28):
        lines += [f"bt{bit} trim{bit} 0 v=v(vdd)*v(st{bit})", f"vst{bit} st{bit} 0 0"]
    return lines


def _steer(line, to_p):
    return [f"alter vstp{line} dc = {0 if to_p else -0.4}", f"alter vstn{line} dc = {-0.4 if to_p else 0}"]


def _record(state):
    """Echo every copy's load currents and output voltages under the state's name."""
    lines = ["op"]
    for copy in range(COPIES):
        for name, vector in (("p", f"i(vmp{copy})"), ("n", f"i(vmn{copy})"), ("vp", f"v(outp{copy})"), ("vn", f"v(outn{copy})")):
            lines += [f"let value = {vector}", f'echo "{state}_{name}{copy} = $&value"']
    return lines


def array_states():
    """The control lines of the run: each trim pattern with every cell to outn, then each line flipped alone."""
    control = ["set numdgt = 12"]
    for pattern in ["none", 0, 1, 2, 3]:
        if pattern != "none":
            control += [f"alter vst{4 * cell + pattern} dc = 1" for cell in range(UNARY)]
        control += _record(f"base_{pattern}")
        flipped = range(LINES + 1) if pattern == "none" else range(UNARY)
        for line in flipped:
            control += _steer(line, True) + _record(f"line{line}_{pattern}") + _steer(line, False)
        if pattern == "none":
            control += _steer(10, True) + ["alter vsthalf dc = 1"] + _record("half") + ["alter vsthalf dc = 0"] + _steer(10, False)
            control += [line for index in range(LINES + 1) for line in _steer(index, True)] + _record("all")
            control += [line for index in range(LINES + 1) for line in _steer(index, False)]
        else:
            control += [f"alter vst{4 * cell + pattern} dc = 0" for cell in range(UNARY)]
    return control


def array_deck(corner):
    return "\n".join([f"* model block run of the array at {corner.name}", bench.includes(corner, []), *_array_circuit(),
                      ".control", *array_states(), ".endc", ".end"])


def _step_currents(printed, state, base):
    """Each copy's cell current of a flipped state: half the change of outp - outn."""
    values = []
    for copy in range(COPIES):
        keys = [f"{state}_p{copy}", f"{state}_n{copy}", f"{base}_p{copy}", f"{base}_n{copy}"]
        missing = [key for key in keys if key not in printed]
        if missing:
            raise BlockError(f"array block run printed no {missing[0]}")
        values.append((printed[keys[0]] - printed[keys[1]] - printed[keys[2]] + printed[keys[3]]) / 2)
    return np.array(values)


def _relative_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.mean(values) <= 0:
        raise BlockError("a group of block currents is too small or not positive")
    return float(np.std(values, ddof=1) / np.mean(values))


def array_parameters(printed, vdd):
    """Cell, trim and load figures of the array from its block run.

    Each cell's current is its mean over the copies, so a cell built of the wrong number of
    units shows in its own figure. The unit sigma comes from every cell's deviation from its
    own mean, scaled by the root of its unit count.
    """
    cells = {line: _step_currents(printed, f"line{line}_none", "base_none") for line in range(LINES + 1)}
    extra_and_half = _step_currents(printed, "half", "base_none")
    total = sum(float(np.mean(cells[line])) for line in range(LINES))
    lsb = total / 63
    if not lsb > 0:
        raise BlockError("the array carries no current")

    deviations = []
    for line, values in cells.items():
        mean = float(np.mean(values))
        units = mean / lsb
        if units < 0.5:
            raise BlockError(f"line {line} carries {units:.3f} LSB, so a cell is missing")
        deviations += list((values - mean) / (lsb * math.sqrt(units)))
    # every group loses one degree of freedom to its own mean
    groups = len(cells)
    unit_sigma = math.sqrt(sum(value * value for value in deviations) / (len(deviations) - groups))

    trim = [[] for _ in range(4)]
    for bit in range(4):
        for line in range(UNARY):
            trim[bit] += list(_step_currents(printed, f"line{line}_{bit}", f"base_{bit}") - cells[line])
    half = extra_and_half - cells[10]

    loads = []
    for copy in range(COPIES):
        for side, state in (("n", "base_none"), ("p", "all")):
            current = printed[f"{state}_{side}{copy}"]
            if not current > 0:
                raise BlockError(f"no current in load {side} of copy {copy}")
            loads.append((vdd - printed[f"{state}_v{side}{copy}"]) / current)

    return {
        "lsb_a": lsb,
        "unit_sigma": unit_sigma,
        "unary_a": [float(np.mean(cells[line])) for line in range(UNARY)],
        "trim_a": [float(np.mean(values)) for values in trim],
        "trim_sigma": [_relative_sigma(values) for values in trim],
        "binary_a": [float(np.mean(cells[line])) for line in sorted(BINARY_LINES, key=BINARY_LINES.get)],
        "extra_a": float(np.mean(cells[10])),
        "extra_half_a": float(np.mean(half)),
        "extra_half_sigma": _relative_sigma(half),
        "load_ohm": float(np.mean(loads)),
        "load_sigma": _relative_sigma(loads),
    }


def array_run(corner):
    log = bench.run(corner, "model_array", array_deck(corner), MINUTES)
    return array_parameters(waves.figures(log), corner.vdd)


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
    sigma = float(np.sqrt(np.mean(offsets ** 2)))
    noise, _, _, _ = cal.noise(corner)
    return {"cmp_offset_sigma_v": sigma, "cmp_noise_v": noise}


def parameters(corner):
    """Every figure the model takes, from this run's own block simulations."""
    found = {}
    found.update(array_run(corner))
    found.update(cmp_run(corner))
    return found
