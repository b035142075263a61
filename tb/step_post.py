#!/usr/bin/env python3

import os
from pathlib import Path

import bench
import measure
import waves

UP_EDGE = 87e-9
DOWN_EDGE = 93e-9
HOLD = 6e-9
EDGE_HALF_WINDOW = 0.5e-9  # wide enough to reach the settled levels


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench.check_log((folder / "run.log").read_text(errors="replace"), "step")
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = waves.read_table(folder / "step_waves.txt")
    time = table["time"]
    differential = waves.column(table, "i(vammp)") - waves.column(table, "i(vammn)")
    clock = waves.column(table, "v(clk_p)") - waves.column(table, "v(clk_n)")

    # clock crossings to 63, 0
    up = measure.first_crossing(time, clock, 0.0, 1, UP_EDGE - 0.5e-9)
    down = measure.first_crossing(time, clock, 0.0, 1, DOWN_EDGE - 0.5e-9)

    # the step is checked too, because a flat or partial step would settle at once
    rise, high = measure.settle_time(time, differential, up, up + HOLD)
    fall, low = measure.settle_time(time, differential, down, down + HOLD)
    before = measure.mean_between(time, differential, up - 0.7e-9, up - 0.5e-9)
    bench.emit("step_ma", measure.full_scale_step(before, high) * 1e3)
    measure.full_scale_step(high, low)
    settle, _ = measure.worst({"rise": rise, "fall": fall})
    bench.emit("settle_rise_ns", rise * 1e9)
    bench.emit("settle_fall_ns", fall * 1e9)
    bench.emit("settle_ns", settle * 1e9)
    tau = max(measure.time_constant(time, differential, up, up + HOLD), measure.time_constant(time, differential, down, down + HOLD))
    bench.emit("tau_ns", tau * 1e9)

    # U1 against B1 gate edges
    unary = waves.column(table, "v(xdut.sw_p0)") - waves.column(table, "v(xdut.sw_n0)")
    binary = waves.column(table, "v(xdut.sw_p9)") - waves.column(table, "v(xdut.sw_n9)")
    skews = {"rise": abs(measure.edge_skew(time, unary, binary, 0.0, up - 0.2e-9, 1)),
             "fall": abs(measure.edge_skew(time, unary, binary, 0.0, down - 0.2e-9, -1))}
    edges = {}
    for name, edge, direction in (("rise", up, 1), ("fall", down, -1)):
        for line, trace in (("unary", unary), ("b1", binary)):
            cross = measure.first_crossing(time, trace, 0.0, direction, edge - 0.2e-9)
            edges[f"{line}_{name}"] = measure.transition_time(time, trace, cross - EDGE_HALF_WINDOW, cross + EDGE_HALF_WINDOW)
        skews[f"{name}_time"] = abs(edges[f"unary_{name}"] - edges[f"b1_{name}"])
    for name, value in edges.items():
        bench.emit(f"edge_{name}_ps", value * 1e12)
    skew, worst_edge = measure.worst(skews)
    bench.emit("edge_skew_ps", skew * 1e12)
    bench.emit("edge_skew_from_times", float(worst_edge.endswith("_time")))

    # U1 crossing and source glitch
    p, n = waves.column(table, "v(xdut.sw_p0)"), waves.column(table, "v(xdut.sw_n0)")
    cross = measure.first_crossing(time, p - n, 0.0, 1, up - 0.2e-9)
    level = float(measure.mean_between(time, p, cross - 1e-13, cross + 1e-13))
    bench.emit("crossing_below_vdd_mv", (vdd - level) * 1e3)
    settled = up + 2e-9
    swing = measure.mean_between(time, p - n, settled, settled + 0.5e-9)
    bench.emit("sw_swing_mv", swing * 1e3)
    glitch = measure.peak_deviation(time, waves.column(table, "v(xdut.xarray.cs0)"), up - 0.2e-9, up + 2e-9)
    bench.emit("cs_glitch_mv", glitch * 1e3)


if __name__ == "__main__":
    bench.post(main, "step figures")
