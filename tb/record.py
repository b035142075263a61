#!/usr/bin/env python3

import subprocess
import sys
from pathlib import Path

import waves

ROOT = Path(__file__).resolve().parent.parent


def main(bench, output):
    command = ["signoff", "sim", "tb/records.toml", bench, "--corner", "tt"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = sorted((ROOT / "build" / "signoff").glob(f"*.sim.{bench}/spec/{bench}/tt/command.log"))
    figures = waves.figures(logs[-1].read_text(errors="replace")) if logs else {}
    lines = [f"# {' '.join(command)}", "# tt, no mismatch, extracted dac_array with every other block as schematic"]
    if done.returncode != 0 or not figures:
        lines.append(f"# the run failed (exit code {done.returncode}):")
        lines += [f"# {line}" for line in (done.stdout + done.stderr).strip().split("\n")[-6:]]
    lines.append("figure value")
    lines += [f"{name} {value:.6g}" for name, value in figures.items()]
    Path(output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if done.returncode == 0 and figures else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: record.py BENCH OUTPUT")
    sys.exit(main(sys.argv[1], sys.argv[2]))
