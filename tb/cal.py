#!/usr/bin/env python3
"""Unary-step DNL after calibration with mismatch, the sample clock parked while the logic calibrates."""

import math

import bench
import measure
import stimulus as stim
import waves

RELEASE = 30.05e-9
CLOCK_START = 2.801e-6  # first rising edge of clk_p, well after done
PRECAL_CLOCK_START = 0.101e-6
HOLD = 3
LATENCY = 0.1e-9
MINUTES = 45
NOISE_MINUTES = 5


def dnl_codes():
    return [0] + [code for k in range(1, 8) for code in (8 * k - 1, 8 * k)] + [63]


def noise(corner):
    """Input-referred comparator noise sigma in V, an estimate from .noise at the calibration bias."""
    source = bench.ROOT / "tb" / "cmp_noise.sp"
    body = [line for line in source.read_text().split("\n")[1:] if line.strip().lower() != ".end"]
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


def deck(corner, logic, codes, name, clock_start):
    stop = stim.capture_edge(clock_start - stim.PERIOD / 2, len(codes) * HOLD) + LATENCY + 0.5e-9
    return "\n".join([
        f"* zonetrim_dac {name} at {corner.name}",
        bench.includes(corner),
        logic,
        ".options klu",
        stim.supplies(),
        stim.dut(),
        stim.loads(),
        stim.reference(),
        stim.sample_clock(parked_until=clock_start),
        stim.cal_clock(stop),
        stim.reset(RELEASE),
        stim.data([code for code in codes for _ in range(HOLD)], clock_start - stim.PERIOD / 2),
        ".save i(vammp) i(vammn) v(outp) v(outn) v(rst_n) v(done) v(cal_ok)",
        f".tran 50p {stop:.6g} 0 2n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}_waves.txt i(vammp) i(vammn) v(outp) v(rst_n) v(done)",
        ".endc",
        ".end",
    ])


def levels_of(table, codes, clock_start):
    time = table["time"]
    differential = waves.column(table, "i(vammp)") - waves.column(table, "i(vammn)")
    start = clock_start - stim.PERIOD / 2
    found = {}
    for index, code in enumerate(codes):
        edge = stim.capture_edge(start, index * HOLD)
        window = edge + (HOLD - 1) * stim.PERIOD + LATENCY
        found[code] = measure.mean_between(time, differential, window, window + stim.PERIOD)
    return found


def load_resistance(table, corner, at):
    time = table["time"]
    current = measure.mean_between(time, waves.column(table, "i(vammp)"), at, at + stim.PERIOD)
    voltage = measure.mean_between(time, waves.column(table, "v(outp)"), at, at + stim.PERIOD)
    if current <= 0:
        raise bench.BenchError("no current in the outp load")
    return (corner.vdd - voltage) / current


def main(corner):
    sigma, preamp, latch, gain = noise(corner)
    bench.emit("cmp_noise_preamp_uv", preamp * 1e6)
    bench.emit("cmp_noise_latch_uv", latch * 1e6)
    bench.emit("cmp_noise_uv", sigma * 1e6)
    bench.emit("cmp_preamp_gain", gain)

    codes = dnl_codes()

    # calibrated by the logic
    log = bench.run(corner, "cal", deck(corner, bench.cosim_model(corner), codes, "cal", CLOCK_START), MINUTES)
    table = waves.read_table(corner.folder / "cal_waves.txt")
    time = table["time"]
    half = corner.vdd / 2
    released = measure.first_crossing(time, waves.column(table, "v(rst_n)"), half, 1, 0)
    done = measure.first_crossing(time, waves.column(table, "v(done)"), half, 1, released)
    bench.emit("done_us", (done - released) * 1e6)
    if done > CLOCK_START - 50e-9:
        raise bench.BenchError(f"done rose at {done * 1e6:.3f} us, after the clock was due to start")
    searches, finals, cal_ok = bench.calrec(log)
    if cal_ok is None or len(finals) != 7:
        raise bench.BenchError("the logic printed no complete set of final codes")
    bench.emit("cal_ok", cal_ok)
    last = max(int(record["attempt"]) for record in searches)
    final_searches = [record for record in searches if int(record["attempt"]) == last]
    orders = {(int(record["cell"]), record["order"]): int(record["code"]) for record in final_searches}
    if len(orders) != 14:
        raise bench.BenchError(f"the last attempt holds {len(orders)} searches, not 14")
    bench.emit("restarts", last - 1)

    after = levels_of(table, codes, CLOCK_START)
    lsb = measure.lsb_from_span(after) / 2
    resistance = load_resistance(table, corner, stim.capture_edge(CLOCK_START - stim.PERIOD / 2, (len(codes) - 1) * HOLD) + (HOLD - 1) * stim.PERIOD + LATENCY)
    lsb_volts = lsb * resistance
    dnl_after, worst_k, _ = measure.dnl_unary(after)
    noise_lsb = 3 * sigma / lsb_volts
    bench.emit("lsb_ua", lsb * 1e6)
    bench.emit("load_ohm", resistance)
    bench.emit("noise_3sigma_lsb", noise_lsb)
    bench.emit("dnl_unary_after_lsb", dnl_after)
    bench.emit("dnl_unary_worst_k", worst_k)
    bench.emit("dnl_unary_lsb", dnl_after + noise_lsb)

    step_mv = lsb_volts / 8 * 1e3
    offsets = []
    for cell in range(1, 8):
        code_a, code_b = orders[(cell, "A")], orders[(cell, "B")]
        bench.emit(f"ca_u{cell}", code_a)
        bench.emit(f"cb_u{cell}", code_b)
        bench.emit(f"code_u{cell}", finals[cell])
        offsets.append((code_a - code_b) / 2 * step_mv)
    bench.emit("cmp_load_offset_mv", sum(offsets) / len(offsets))
    bench.emit("clipped", sum(code in (-8, 7) for code in orders.values()))

    # the same mismatch draw with every trim held at c = 0, a bench fixture in place of the logic
    hold = bench.cosim_model(corner, vvp="build/tb/hold_codes.vvp")
    bench.run(corner, "precal", deck(corner, hold, codes, "precal", PRECAL_CLOCK_START), MINUTES)
    before = levels_of(waves.read_table(corner.folder / "precal_waves.txt"), codes, PRECAL_CLOCK_START)
    dnl_before, worst_before, _ = measure.dnl_unary(before)
    bench.emit("dnl_unary_before_lsb", dnl_before)
    bench.emit("dnl_unary_before_worst_k", worst_before)
    # binary cells carry no trim, so codes 0 to 7 must match between the runs if the draw is the same
    binary = [(after[7] - after[0]), (before[7] - before[0])]
    bench.emit("same_draw_pct", abs(binary[0] - binary[1]) / abs(binary[0]) * 100)


if __name__ == "__main__":
    bench.main(main)
