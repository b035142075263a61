#!/usr/bin/env python3

import os
from pathlib import Path

import bench
import measure
import waves

START = 20e-9
HOLD = 40e-9
STROBE = 6e-9  # outputs may arrive 4 ns after the edge, 10 ns before the strobe
TRIALS = [0, 15, 8, 4, 6, 7, 8, 12, 10, 9]  # codes are c + 8


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench.check_log((folder / "run.log").read_text(errors="replace"), "trim_step")
    table = waves.read_table(folder / "trim_step_waves.txt", ["time", "i(vammp)", "i(vammn)"])
    time = table["time"]
    differential = waves.column(table, "i(vammp)") - waves.column(table, "i(vammn)")

    settled, errors = [], []
    for index in range(len(TRIALS)):
        edge = START + index * HOLD
        level = measure.mean_between(time, differential, edge + HOLD - 1.2e-9, edge + HOLD - 0.2e-9)
        if index:
            at_strobe = measure.mean_between(time, differential, edge + STROBE - 0.1e-9, edge + STROBE + 0.1e-9)
            errors.append(abs(at_strobe - level) / measure.LSB_A)
        settled.append(level)

    # trim range check
    span = (settled[1] - settled[0]) / measure.LSB_A
    if not 1.5 < span < 2.3:
        raise measure.MeasureError(f"trim range of {span:.3f} LSB from c = -8 to +7 is not about 15/8 LSB")
    bench.emit("trim_range_lsb", span)

    # end points are printed apart, since they only need opposite decisions
    bench.emit("endpoint_settle_lsb", errors[0])
    bench.emit("search_settle_lsb", max(errors[1:]))
    bench.emit("vbn_trim_v", float(table["v(vbn_trim)"][-1]))


if __name__ == "__main__":
    bench.post(main, "trim step figures")
