#!/usr/bin/env python3

import bench
import measure
import model_blocks
import model_draws
import stimulus as stim
import waves

CLOCK_START = 2.741e-6  # clk_p starts about 130 ns after done
WARMUP_PERIODS = 8
RAMP_HOLD = 3
TONE_WARMUP = 16
TONE_SAMPLES = 64
TONES = (7, 25)
LATENCY = 0.1e-9
MINUTES = 45
MAX_STEP = 1e-9  # paces only the parked calibration, since the clock edges bound the later steps


def first_code(clock_start):
    """The falling edge that launches the first ramp code, a few periods after the clock starts."""
    return clock_start + stim.PERIOD / 2 + WARMUP_PERIODS * stim.PERIOD


def schedule():
    """Codes on the launch edges from the first code: the ramp, then each tone. d[5:0] stays at 0 before."""
    ramp = [code for code in range(64) for _ in range(RAMP_HOLD)]
    tones = []
    for tone in TONES:
        vector = measure.test_vector(tone)
        tones += [vector[n % 64] for n in range(TONE_WARMUP + TONE_SAMPLES)]
    return ramp, tones


def deck(corner, name, codes, stop, clock_start=CLOCK_START, reference=None):
    saved = "i(vammp) i(vammn) i(vdd) v(rst_n) v(done) v(cal_ok)"
    return bench.whole_circuit(corner, name, bench.cosim_model(corner), clock_start, codes, first_code(clock_start), stop,
                               saved, (25e-12, MAX_STEP), reference=reference)


def ramp_levels(time, differential, clock_start=CLOCK_START):
    """outp - outn of each ramp code, the mean over the last of its held periods."""
    ramp_start = first_code(clock_start)
    levels = {}
    for code in range(64):
        edge = stim.capture_edge(ramp_start, code * RAMP_HOLD)
        start = edge + (RAMP_HOLD - 1) * stim.PERIOD + LATENCY
        levels[code] = measure.mean_between(time, differential, start, start + stim.PERIOD)
    return levels


def tone_end(clock_start=CLOCK_START, tone=TONES[0]):
    """The end of the last sample of a tone, where its SFDR record ends."""
    tone_start = first_code(clock_start) + 64 * RAMP_HOLD * stim.PERIOD
    played = (TONES.index(tone) + 1) * (TONE_WARMUP + TONE_SAMPLES)
    return stim.capture_edge(tone_start, played) + LATENCY


def figures(corner, table, log, clock_start=CLOCK_START):
    ramp_start = first_code(clock_start)
    time = table["time"]
    outp, outn = waves.column(table, "i(vammp)"), waves.column(table, "i(vammn)")
    differential = outp - outn
    supply = -waves.column(table, "i(vdd)")
    half = corner.vdd / 2

    # calibration and restarts
    released, done, _, finals, cal_ok, restarts = bench.calibration(corner, table, log, clock_start - 60e-9, "the sample clock")
    bench.emit("done_us", (done - released) * 1e6)
    bench.emit("cal_ok", cal_ok)
    bench.emit("cal_ok_pin", float(waves.column(table, "v(cal_ok)")[-1] > half))
    for cell in range(1, 8):
        bench.emit(f"code_u{cell}", finals[cell])
    bench.emit("restarts", restarts)

    # ramp linearity and supply
    levels = ramp_levels(time, differential, clock_start)
    inl, _, _ = measure.inl_endpoint(levels)
    bench.emit("inl_lsb", inl)
    bench.emit("lsb_ua", measure.per_side_lsb(levels) * 1e6)
    dnl, worst_k, _ = measure.dnl_unary(levels)
    bench.emit("dnl_unary_after_lsb", dnl)
    bench.emit("dnl_unary_worst_k", worst_k)
    ramp_begin = stim.capture_edge(ramp_start, 0) + LATENCY
    ramp_end = stim.capture_edge(ramp_start, 64 * RAMP_HOLD) + LATENCY
    bench.emit("idd_code_pct", measure.code_dependence(time, supply, ramp_begin, ramp_end))

    # tone SFDR and power
    found = {}
    for tone in TONES:
        end = tone_end(clock_start, tone)
        found[tone], spur = measure.sfdr(time, differential, end, stim.PERIOD, tone=tone)
        suffix = "" if tone == TONES[0] else str(tone)
        bench.emit(f"sfdr{suffix}_db", found[tone])
        bench.emit(f"sfdr{suffix}_spur_bin", spur)
    end = tone_end(clock_start)
    power = corner.vdd * measure.mean_between(time, supply, end - TONE_SAMPLES * stim.PERIOD, end)
    bench.emit("power_mw", power * 1e3)
    return found


def agreement(corner, sfdr):
    """The model without mismatch, from this run's own block runs, against the transistors' SFDR at each tone."""
    blocks = model_blocks.parameters(corner, mismatch=False)
    result = model_draws.run_draws(corner.folder / "draws", blocks, 1, draws=1, mismatch=False)[0]
    for tone in TONES:
        suffix = "" if tone == TONES[0] else str(tone)
        bench.emit(f"model_sfdr{suffix}_db", result["after"]["sfdr_db"][tone])
    bench.emit("model_inl_lsb", result["after"]["inl_lsb"])
    bench.emit("agree_db", abs(result["after"]["sfdr_db"][TONES[0]] - sfdr[TONES[0]]))


def run(corner, name="top", clock_start=CLOCK_START, reference=None, minutes=MINUTES):
    ramp, tone = schedule()
    codes = ramp + tone
    ramp_start = first_code(clock_start)
    stop = stim.capture_edge(ramp_start, len(codes)) + LATENCY + 0.5e-9
    log = bench.run(corner, name, deck(corner, name, codes, stop, clock_start, reference), minutes)
    table = waves.read_table(corner.folder / f"{name}_waves.txt")
    return figures(corner, table, log, clock_start)


def main(corner):
    agreement(corner, run(corner))


if __name__ == "__main__":
    bench.main(main)
