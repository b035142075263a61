#!/usr/bin/env python3
"""Proof of calibration: a known error from the bench side on U3 and U5, the DNL and the 7/64 fs tone before and after."""

import bench
import cal
import measure
import stimulus as stim
import top
import waves

PRECAL_CLOCK_START = 0.101e-6
LATENCY = 0.1e-9
MINUTES = 30

# the design is unchanged: each error is a kit device beside the array, switched by its cell's
# gate line, so it is on exactly while the cell's main sources are
INJECTED = """* bench-side errors, about +0.6 LSB on U3 and -0.6 LSB on U5
vinj3 xdut.xarray.cs2 inj3 0
xinj3 inj3 xdut.gu2 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
xinj5 mirror5 xdut.gu4 0 0 sky130_fd_pr__nfet_01v8 w=2.9 l=2 ad=0.841 as=0.841 pd=6.38 ps=6.38
xinj5d mirror5 mirror5 vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinj5m inj5 mirror5 vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vinj5 inj5 xdut.xarray.cs4 0"""


def schedule():
    """DNL codes, each held cal.HOLD periods, then the tone."""
    vector = measure.test_vector(7)
    dnl = [code for code in cal.dnl_codes() for _ in range(cal.HOLD)]
    return dnl + [vector[n % 64] for n in range(top.TONE_WARMUP + top.TONE_SAMPLES)]


def deck(corner, logic, name, clock_start):
    first = top.first_code(clock_start)
    codes = schedule()
    stop = stim.capture_edge(first, len(codes)) + LATENCY + 0.5e-9
    saved = "i(vammp) i(vammn) v(outp) v(rst_n) v(done) v(cal_ok) i(vinj3) i(vinj5)"
    return bench.whole_circuit(corner, name, logic, clock_start, codes, first, stop, saved, (25e-12, 200e-12), extra=INJECTED), first, stop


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
    at = stim.capture_edge(first, 13 * cal.HOLD) + LATENCY  # code 56, U3 and U5 on
    for cell, probe in ((3, "i(vinj3)"), (5, "i(vinj5)")):
        injected = measure.mean_between(time, waves.column(table, probe), at, at + stim.PERIOD)
        bench.emit(f"{prefix}_injected_u{cell}_lsb", injected / measure.LSB_A)
    return levels


def main(corner):
    # trims held at c = 0 by the bench fixture
    hold = bench.cosim_model(corner, vvp="build/tb/hold_codes.vvp")
    text, first, stop = deck(corner, hold, "proof_before", PRECAL_CLOCK_START)
    bench.run(corner, "proof_before", text, MINUTES)
    figures(corner, waves.read_table(corner.folder / "proof_before_waves.txt"), first, stop, "before")

    # calibrated by the logic, with the sample clock parked and d[5:0] held until done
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
