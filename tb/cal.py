#!/usr/bin/env python3

import math

import numpy as np

import bench
import measure
import stimulus as stim
import waves

CLOCK_START = 2.381e-6  # clk_p starts 4 ns before U7's order B at 2.385 us
DNL_START = 2.656e-6  # first DNL code, on a falling edge about 45 ns after done
HOLD = 3
LATENCY = 0.1e-9
MINUTES = 45
NOISE_MINUTES = 5
CONTROL = ["en_u0", "en_u1", "en_u2", "en_u3", "en_u4", "en_u5", "en_u6", "en_x", "swap"] + [f"trim{bit}" for bit in range(24, 28)]
U7_ORDER_B = (0, 0, 0, 0, 0, 0, 1, 1, 1)  # enables, E and swap


def dnl_codes():
    return [0] + [code for k in range(1, 8) for code in (8 * k - 1, 8 * k)] + [63]


def noise(corner):
    """Input-referred comparator noise sigma in V, an estimate from .noise at the calibration bias."""
    source = bench.ROOT / "tb" / "cmp_noise.sp"
    body = [line.replace("$ROOT", str(bench.ROOT)) for line in source.read_text().split("\n")[1:] if line.strip().lower() != ".end"]
    text = "\n".join([f"* cal_cmp noise at {corner.name}", bench.includes(corner, []), *body, ".end"])
    log = bench.run(corner, "cmp_noise", text, NOISE_MINUTES)
    printed = waves.figures(log)
    for name in ("preamp_gain", "latch_sigma_v"):
        if name not in printed:
            raise bench.BenchError(f"cmp_noise printed no {name}")
    table = waves.read_table(corner.folder / "preamp_onoise.txt")
    names = list(table)
    if len(names) != 2:
        raise bench.BenchError(f"preamp_onoise.txt holds {len(names)} columns, not frequency and density")
    gain = printed["preamp_gain"]
    preamp = measure.input_referred_sigma(table[names[0]], table[names[1]], gain)
    latch = printed["latch_sigma_v"] / gain
    return math.sqrt(preamp ** 2 + latch ** 2), preamp, latch, gain


def schedule(clock_start, dnl_start, codes):
    """Codes on the launch edges from clock_start: 0 and 63 in turn until dnl_start, then each DNL code HOLD times."""
    first_fall = clock_start + stim.PERIOD / 2
    toggling = [63 * (n % 2) for n in range(int(round((dnl_start - first_fall) / stim.PERIOD)))]
    return toggling + [code for code in codes for _ in range(HOLD)], first_fall, len(toggling)


def deck(corner, logic, codes, name, clock_start, dnl_start, probes=(), loads=None):
    launched, first_fall, _ = schedule(clock_start, dnl_start, codes)
    stop = stim.capture_edge(first_fall, len(launched)) + LATENCY + 0.5e-9
    saved = "i(vammp) i(vammn) v(outp) v(rst_n) v(done) v(cal_ok) v(clk_cal) " + " ".join(probes)
    return bench.whole_circuit(corner, name, logic, clock_start, launched, first_fall, stop, saved, (50e-12, 2e-9), loads=loads)


def levels_of(table, codes, clock_start, dnl_start):
    time = table["time"]
    differential = waves.column(table, "i(vammp)") - waves.column(table, "i(vammn)")
    _, first_fall, offset = schedule(clock_start, dnl_start, codes)
    found = {}
    for index, code in enumerate(codes):
        edge = stim.capture_edge(first_fall, offset + index * HOLD)
        window = edge + (HOLD - 1) * stim.PERIOD + LATENCY
        found[code] = measure.mean_between(time, differential, window, window + stim.PERIOD)
    return found, stim.capture_edge(first_fall, offset + (len(codes) - 1) * HOLD) + (HOLD - 1) * stim.PERIOD + LATENCY


def load_resistance(table, corner, at):
    time = table["time"]
    current = measure.mean_between(time, waves.column(table, "i(vammp)"), at, at + stim.PERIOD)
    voltage = measure.mean_between(time, waves.column(table, "v(outp)"), at, at + stim.PERIOD)
    if current <= 0:
        raise bench.BenchError("no current in the outp load")
    return (corner.vdd - voltage) / current


def predone(table, corner, released, done):
    """Largest movement of outp - outn over the clk_cal cycles of U7's order B that change no control line."""
    time = table["time"]
    half = corner.vdd / 2
    differential = waves.column(table, "i(vammp)") - waves.column(table, "i(vammn)")
    rises = [rise for rise in measure.crossings(time, waves.column(table, "v(clk_cal)"), half, 1) if released < rise and rise + 9.5e-9 < done]
    levels = np.column_stack([waves.column(table, f"v(xdut.{name})") > half for name in CONTROL])
    states = [tuple(int(level) for level in levels[np.searchsorted(time, rise + bench.LOGIC_DELAY + 2e-9)]) for rise in rises]
    chosen = [index for index in measure.steady_edges(states, hold=1) if states[index][:len(U7_ORDER_B)] == U7_ORDER_B]
    if not chosen:
        raise bench.BenchError("no held state of U7's order B was found")
    if rises[chosen[0]] < CLOCK_START + 4 * stim.PERIOD:
        raise bench.BenchError("a held state of U7's order B lies before the sample clock starts")
    windows = [(rises[index] + 1e-9, rises[index] + 9.5e-9) for index in chosen]
    movement, _ = measure.held_movement(time, differential, windows)
    return measure.held_movement_lsb(movement), len(windows)


def linearity(prefix, levels):
    """Offset, gain error, INL at the measured codes and unary DNL of one set of levels."""
    lsb = measure.per_side_lsb(levels)
    dnl, worst_k, _ = measure.dnl_unary(levels)
    inl, _ = measure.inl_at(levels)
    bench.emit(f"{prefix}_offset_lsb", measure.midscale_offset_lsb(levels))
    bench.emit(f"{prefix}_gain_error_pct", measure.gain_error_pct(lsb))
    bench.emit(f"{prefix}_inl_lsb", inl)
    bench.emit(f"dnl_unary_{prefix}_lsb", dnl)
    bench.emit(f"dnl_unary_{prefix}_worst_k", worst_k)
    return lsb, dnl


def main(corner, loads=None):
    sigma, preamp, latch, gain = noise(corner)
    bench.emit("cmp_noise_preamp_uv", preamp * 1e6)
    bench.emit("cmp_noise_latch_uv", latch * 1e6)
    bench.emit("cmp_noise_uv", sigma * 1e6)
    bench.emit("cmp_preamp_gain", gain)

    codes = dnl_codes()

    # calibrated by the logic
    probes = [f"v(xdut.{name})" for name in CONTROL]
    text = deck(corner, bench.cosim_model(corner), codes, "cal", CLOCK_START, DNL_START, probes, loads)
    log = bench.run(corner, "cal", text, MINUTES)
    table = waves.read_table(corner.folder / "cal_waves.txt")
    released, done, orders, finals, cal_ok, restarts = bench.calibration(corner, table, log, DNL_START - 40e-9, "the DNL codes")
    bench.emit("done_us", (done - released) * 1e6)
    bench.emit("cal_ok", cal_ok)
    bench.emit("restarts", restarts)

    movement, windows = predone(table, corner, released, done)
    bench.emit("predone_lsb", movement)
    bench.emit("predone_windows", windows)

    after, last_window = levels_of(table, codes, CLOCK_START, DNL_START)
    lsb, dnl_after = linearity("after", after)
    resistance = load_resistance(table, corner, last_window)
    noise_term = measure.noise_lsb(sigma, lsb, resistance)
    bench.emit("lsb_ua", lsb * 1e6)
    bench.emit("load_ohm", resistance)
    bench.emit("noise_3sigma_lsb", noise_term)
    bench.emit("dnl_unary_lsb", dnl_after + noise_term + movement)

    step_v = lsb * resistance / 8
    offsets = []
    for cell in range(1, 8):
        code_a, code_b = orders[(cell, "A")], orders[(cell, "B")]
        bench.emit(f"ca_u{cell}", code_a)
        bench.emit(f"cb_u{cell}", code_b)
        bench.emit(f"code_u{cell}", finals[cell])
        offsets.append(measure.search_offset(code_a, code_b, step_v))
    bench.emit("cmp_load_offset_mv", sum(offsets) / len(offsets) * 1e3)
    bench.emit("clipped", sum(code in (-8, 7) for code in orders.values()))


if __name__ == "__main__":
    bench.main(main)
