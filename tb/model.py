#!/usr/bin/env python3

import numpy as np

import bench
import model_blocks
import model_draws

DRAWS = 200
DRAW_MINUTES = 4
SEED_BASE = 7000  # apart from the kit's seeds


def draw_seed(corner):
    if not corner.seed.isdigit():
        raise bench.BenchError(f"SIGNOFF_SEED {corner.seed!r} is not a sample number, and the draws need one")
    return SEED_BASE + int(corner.seed)


def emit_blocks(blocks):
    bench.emit("lsb_ua", blocks["lsb_a"] * 1e6)
    bench.emit("unit_sigma_pct", blocks["unit_sigma"] * 100)
    for bit, sigma in enumerate(blocks["trim_sigma"]):
        bench.emit(f"trim{bit}_sigma_pct", sigma * 100)
    bench.emit("b4_lsb", blocks["binary_a"][2] / blocks["lsb_a"])
    bench.emit("load_sigma_pct", blocks["load_sigma"] * 100)
    bench.emit("cmp_offset_sigma_mv", blocks["cmp_offset_sigma_v"] * 1e3)
    bench.emit("cmp_noise_uv", blocks["cmp_noise_v"] * 1e6)
    bench.emit("delay_ns", blocks["delay_s"] * 1e9)
    bench.emit("tau_ns", blocks["tau_s"] * 1e9)


def main(corner):
    blocks = model_blocks.parameters(corner)
    emit_blocks(blocks)
    results = model_draws.run_draws(corner.folder / "draws", blocks, draw_seed(corner), DRAWS, True, DRAW_MINUTES)
    (corner.folder / "draws" / "model_draws.txt").unlink(missing_ok=True)
    model_draws.tone_table(results, corner.folder / "model_tones.txt")
    levels = [result[phase]["levels"] for result in results for phase in model_draws.PHASES]
    np.savetxt(corner.folder / "model_levels.txt", np.array(levels), fmt="%.9e",
               header="outp - outn in A of codes 0 to 63, one row a draw and phase, before then after")
    found = model_draws.figures(results)
    for name, value in found.items():
        if isinstance(value, (int, float)):
            bench.emit(name, value)


if __name__ == "__main__":
    bench.main(main)
