#!/usr/bin/env python3
import os
from pathlib import Path

import bench
import loop_gain


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench.check_log((folder / "run.log").read_text(errors="replace"), "cml_bias_loop")
    frequency, voltage = loop_gain.read_complex(folder / "loop_voltage.txt", ["v(rep)", "v(sense)"])
    current_frequency, current = loop_gain.read_complex(folder / "loop_current.txt", ["i(vinj)"])
    if not (current_frequency.shape == frequency.shape and (current_frequency == frequency).all()):
        raise loop_gain.LoopError("the two injections were swept over different frequencies")

    # of the 1 A injected into sense, i(vinj) flows on into the replica
    tv = -voltage["v(rep)"] / voltage["v(sense)"]
    ti = current["i(vinj)"] / (1 - current["i(vinj)"])
    unity, margin, low = loop_gain.margins(frequency, loop_gain.middlebrook(tv, ti))
    bench.emit("phase_margin_deg", margin)
    bench.emit("unity_mhz", unity / 1e6)
    bench.emit("loop_gain_db", low)


if __name__ == "__main__":
    bench.post(main, "cml bias loop figures")
