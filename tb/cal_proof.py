#!/usr/bin/env python3

import bench
import cal
import measure
import model_blocks
import model_draws
import stimulus as stim
import top
import waves

LATENCY = 0.1e-9
MINUTES = 45
DC_MINUTES = 5

# the errors are bench devices beside the unchanged array, each on its cell's gate line so that it
# conducts only while that cell is on
INJECTED = """* bench-side errors, about +0.6 LSB on U3 and -0.6 LSB on U5
vinj3 {top}xarray.cs2 inj3 0
xinj3 inj3 {top}gu2 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
xinj5 mirror5 {top}gu4 0 0 sky130_fd_pr__nfet_01v8 w=2.9 l=2 ad=0.841 as=0.841 pd=6.38 ps=6.38
xinj5d mirror5 mirror5 vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinj5m inj5 mirror5 vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vinj5 inj5 {top}xarray.cs4 0"""


def line_states(code):
    """Switch-line states of a code, lines 0 to 6 for U1 to U7, 7 to 9 for B4, B2 and B1."""
    unary = [int(code >> 3 > line) for line in range(model_blocks.UNARY)]
    return unary + [(code >> 2) & 1, (code >> 1) & 1, code & 1]


def precal_deck(corner):
    """Array, bias, loads and injected errors with every trim at c = 0, one operating point a code.

    Before calibration the trims hold c = 0, so the settled levels need no whole-circuit transient.
    """
    trims = " ".join("vdd" if bit % 4 == 3 else "0" for bit in range(28))
    lines = [
        f"* zonetrim_dac proof_before at {corner.name}",
        bench.includes(corner, []),
        "vdd vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        *model_blocks.BIAS,
        f"xgates vdd vdd vdd vdd vdd vdd vdd 0 {trims} vbn_cs vbn_trim {model_blocks.GATE_PORTS} ge geh vdd 0 gate_switch",
        f"xarray outp outn {model_blocks.SWITCHES} swe_p swe_n {model_blocks.GATE_PORTS} ge geh vbn_cs 0 dac_array",
        stim.loads(),
        "xcmp outp outn 0 0 cmp vbn_cmp vdd 0 cal_cmp",
        INJECTED.format(top=""),
        "egpe swe_p vdd 0 vdd -0.4",
        "egne swe_n vdd 0 0 0",
    ]
    for line in range(model_blocks.LINES):
        lines += [f"egp{line} sw_p{line} vdd stp{line} 0 1", f"egn{line} sw_n{line} vdd stn{line} 0 1",
                  f"vstp{line} stp{line} 0 -0.4", f"vstn{line} stn{line} 0 0"]
    control = [".control", "set numdgt = 12"]
    for code in range(64):
        for line, state in enumerate(line_states(code)):
            control += [f"alter vstp{line} dc = {0 if state else -0.4}", f"alter vstn{line} dc = {-0.4 if state else 0}"]
        control += ["op", "let value = i(vammp) - i(vammn)", f'echo "level{code} = $&value"']
        if code == 63:
            control += [f'let value = i({probe})' + "\n" + f'echo "{probe} = $&value"' for probe in ("vinj3", "vinj5")]
    return "\n".join(lines + control + [".endc", ".end"])


def precal(corner):
    """Settled levels of every code with the trims at c = 0, and the injected currents in A."""
    printed = waves.figures(bench.run(corner, "proof_before", precal_deck(corner), DC_MINUTES))
    missing = [name for name in [f"level{code}" for code in range(64)] + ["vinj3", "vinj5"] if name not in printed]
    if missing:
        raise bench.BenchError(f"proof_before printed no {missing[0]}")
    return {code: printed[f"level{code}"] for code in range(64)}, printed["vinj3"], printed["vinj5"]


def modelled(corner, injected_u3, injected_u5):
    """The model on this run's own nominal block runs, with the bench-side currents on U3 and U5."""
    blocks = model_blocks.parameters(corner, mismatch=False)
    blocks["unary_a"][2] += injected_u3
    # vinj5 feeds U5's source node, which lowers that cell
    blocks["unary_a"][4] -= injected_u5
    return model_draws.run_draws(corner.folder / "draws", blocks, 1, draws=1, mismatch=False)[0]


def schedule():
    """DNL codes, each held cal.HOLD periods, then the 7/64 fs tone."""
    vector = measure.test_vector(7)
    dnl = [code for code in cal.dnl_codes() for _ in range(cal.HOLD)]
    return dnl + [vector[n % 64] for n in range(top.TONE_WARMUP + top.TONE_SAMPLES)]


def deck(corner, logic, name, clock_start):
    first = top.first_code(clock_start)
    codes = schedule()
    stop = stim.capture_edge(first, len(codes)) + LATENCY + 0.5e-9
    saved = "i(vammp) i(vammn) v(outp) v(rst_n) v(done) v(cal_ok) i(vinj3) i(vinj5)"
    return bench.whole_circuit(corner, name, logic, clock_start, codes, first, stop, saved, (25e-12, top.MAX_STEP), extra=INJECTED.format(top="xdut.")), first, stop


def figures(corner, table, first, stop, prefix):
    time = table["time"]
    differential = waves.column(table, "i(vammp)") - waves.column(table, "i(vammn)")
    levels = {}
    for index, code in enumerate(cal.dnl_codes()):
        window = stim.capture_edge(first, index * cal.HOLD) + (cal.HOLD - 1) * stim.PERIOD + LATENCY
        levels[code] = measure.mean_between(time, differential, window, window + stim.PERIOD)
    cal.linearity(prefix, levels)
    end = stop - 0.5e-9
    sfdr, spur = measure.sfdr(time, differential, end, stim.PERIOD, tone=7)
    bench.emit(f"{prefix}_sfdr_db", sfdr)
    bench.emit(f"{prefix}_sfdr_spur_bin", spur)
    at = stim.capture_edge(first, 13 * cal.HOLD) + LATENCY  # code 56 (U3, U5 on)
    for cell, probe in ((3, "i(vinj3)"), (5, "i(vinj5)")):
        injected = measure.mean_between(time, waves.column(table, probe), at, at + stim.PERIOD)
        bench.emit(f"{prefix}_injected_u{cell}_lsb", injected / measure.LSB_A)
    return levels


def main(corner):
    # trims at c = 0
    levels, injected_u3, injected_u5 = precal(corner)
    cal.linearity("before", levels)
    bench.emit("before_inl_all_lsb", measure.inl_endpoint(levels)[0])
    sfdr, spur = measure.staircase_sfdr(levels, tone=7)
    bench.emit("before_sfdr_db", sfdr)
    bench.emit("before_sfdr_spur_bin", spur)
    bench.emit("before_injected_u3_lsb", injected_u3 / measure.LSB_A)
    bench.emit("before_injected_u5_lsb", injected_u5 / measure.LSB_A)

    # model with the same errors
    result = modelled(corner, injected_u3, injected_u5)
    model_dnl = result["before"]["dnl_unary_lsb"]
    model_sfdr = result["before"]["sfdr_db"][7]
    bench.emit("model_dnl_before_lsb", model_dnl)
    bench.emit("model_sfdr_before_db", model_sfdr)
    bench.emit("model_dnl_after_lsb", result["after"]["dnl_unary_lsb"])
    bench.emit("model_sfdr_after_db", result["after"]["sfdr_db"][7])
    transistor_dnl = measure.dnl_unary(levels)[0]
    bench.emit("model_dnl_error_lsb", abs(model_dnl - transistor_dnl))
    bench.emit("model_sfdr_error_db", abs(model_sfdr - sfdr))

    # calibrated, clock and d parked
    text, first, stop = deck(corner, bench.cosim_model(corner), "proof_after", top.CLOCK_START)
    log = bench.run(corner, "proof_after", text, MINUTES)
    table = waves.read_table(corner.folder / "proof_after_waves.txt")
    _, _, _, finals, cal_ok, _ = bench.calibration(corner, table, log, top.CLOCK_START - 60e-9, "the sample clock")
    bench.emit("cal_ok", cal_ok)
    for cell in range(1, 8):
        bench.emit(f"code_u{cell}", finals[cell])
    figures(corner, table, first, stop, "after")


if __name__ == "__main__":
    bench.main(main)
