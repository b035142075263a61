#!/usr/bin/env python3

import os
from pathlib import Path

import bench
import measure
import waves

HOLD = 6e-9
EDGE_START = 0.03e-9  # drive edge start before 50%


def step_figures(time, current, crossing):
    """Settling time, step size and time constant of the step whose gate drive crosses at crossing."""
    settle, final = measure.settle_time(time, current, crossing, crossing + HOLD)
    before = crossing - EDGE_START
    initial = measure.mean_between(time, current, before - 0.2e-9, before)
    step = measure.full_scale_step(initial, final)
    tau = measure.time_constant(time, current, crossing - 0.1e-9, crossing + HOLD)
    return settle, step, tau


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = ["time", "i(vammp)", "i(vammn)", "v(drivep)", "v(driven)"]
    table = waves.read_table(folder / "array_step_waves.txt", columns)
    time = table["time"]
    differential = waves.column(table, "i(vammp)") - waves.column(table, "i(vammn)")
    drive = waves.column(table, "v(drivep)") - waves.column(table, "v(driven)")
    bench.check_log((folder / "run.log").read_text(errors="replace"), "array_step")

    # drive crossings to 63, 0
    up = measure.first_crossing(time, drive, 0.0, 1, 0.5e-9)
    down = measure.first_crossing(time, drive, 0.0, -1, up + 1e-9)
    rise, rise_step, rise_tau = step_figures(time, differential, up)
    fall, fall_step, fall_tau = step_figures(time, differential, down)
    settle, _ = measure.worst({"rise": rise, "fall": fall})

    bench.emit("settle_rise_ns", rise * 1e9)
    bench.emit("settle_fall_ns", fall * 1e9)
    bench.emit("settle_ns", settle * 1e9)
    bench.emit("step_ma", min(rise_step, fall_step) * 1e3)
    bench.emit("tau_ns", max(rise_tau, fall_tau) * 1e9)


if __name__ == "__main__":
    bench.post(main, "array_step figures")
