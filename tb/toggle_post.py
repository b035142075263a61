#!/usr/bin/env python3

import os
from pathlib import Path

import numpy as np

import bench
import measure
import waves

SKIP = 6  # three periods to settle
COUNT = 8  # half periods judged after them


def end_swings(time, source, swing, skip=SKIP, count=COUNT):
    """(sign, swing) of each judged half period, sign the source's polarity and swing the output times sign.

    The swing is taken at the next source crossing, so an output that did not switch gives a negative value.
    """
    time = np.asarray(time, dtype=float)
    swing = np.asarray(swing, dtype=float)
    edges = sorted([(t, 1) for t in measure.crossings(time, source, 0.0, 1)] +
                   [(t, -1) for t in measure.crossings(time, source, 0.0, -1)])
    for (_, first), (at, second) in zip(edges, edges[1:]):
        if first == second:
            raise measure.MeasureError(f"the source crossed zero twice the same way, at {at * 1e9:.3f} ns")
    if len(edges) < skip + count + 1:
        raise measure.MeasureError(f"the source crossed zero {len(edges)} times, and {count} half periods "
                                   f"after {skip} need {skip + count + 1}")
    found = []
    for index in range(skip, skip + count):
        sign = edges[index][1]
        end = edges[index + 1][0]
        found.append((sign, sign * float(np.interp(end, time, swing))))
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise bench.BenchError("SIGNOFF_DIR is unset")
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise bench.BenchError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.split("\n") if bench.ERRORS.search(line)]
    if errors:
        raise bench.BenchError(f"ngspice error in the log: {errors[0][:120]}")
    bench.check_log(text, folder.name)

    table = waves.read_table(folder / "toggle_waves.txt", ["time", "source", "swing"])
    found = end_swings(table["time"], table["source"], table["swing"])
    bench.emit("swing_v", min(value for _, value in found))
    bench.emit("swing_high_v", min(value for sign, value in found if sign > 0))
    bench.emit("swing_low_v", min(value for sign, value in found if sign < 0))


if __name__ == "__main__":
    bench.post(main, "toggle figures")
