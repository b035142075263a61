#!/usr/bin/env python3

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("sw_swing_mv", "crossing_below_vdd_mv", "cs_glitch_mv", "settle_ns", "edge_skew_ps")


def scaled(text, factor):
    """The schematic with the length of every res_high_po_0p35 load scaled by factor."""
    parts = re.split(r"(?=\nC \{)", text)
    for index, part in enumerate(parts):
        if "res_high_po_0p35.sym" in part:
            parts[index] = re.sub(r"\nL=(\d+\.?\d*)", lambda match: f"\nL={float(match[1]) * factor:.3f}", part)
    return "".join(parts)


def run(factor, corner, temp, folder):
    copy = folder / f"scale_{factor:.3f}"
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    for cell in ("cml_buf", "cml_mux"):
        path = copy / "design" / "xschem" / f"{cell}.sch"
        path.write_text(scaled(path.read_text(), factor))
    subprocess.run(["make", "-s", "netlists", "rtl"], cwd=copy, check=True, capture_output=True)
    done = subprocess.run(["signoff", "sim", "signoff/zonetrim.toml", "step", "--corner", corner, "--at", f"temp={temp}", "-j", "1"],
                          cwd=copy, capture_output=True, text=True)
    line = next((line for line in done.stdout.split("\n") if line.startswith("step ")), "")
    values = dict(re.findall(r"(\w+)=([-+.\deE]+)", line))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SystemExit(f"scale {factor}: the step bench printed no {', '.join(missing)}\n{done.stdout}{done.stderr}")
    return {name: float(values[name]) for name in FIGURES}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--scales", default="0.85,0.92,1.0,1.08,1.15")
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossing_sweep.txt"))
    arguments = parser.parse_args()
    rows = []
    with tempfile.TemporaryDirectory(prefix="crossing_") as folder:
        for factor in map(float, arguments.scales.split(",")):
            rows.append((factor, run(factor, arguments.corner, arguments.temp, Path(folder))))
    command = " ".join(["python3", "sizing/crossing.py", *sys.argv[1:]])
    lines = [f"# {command}", f"# step bench at {arguments.corner}, {arguments.temp} C, schematic, load length of cml_buf and cml_mux scaled",
             "scale " + " ".join(FIGURES)]
    lines += [f"{factor:.3f} " + " ".join(f"{values[name]:.4g}" for name in FIGURES) for factor, values in rows]
    best = min(rows, key=lambda row: row[1]["cs_glitch_mv"])
    lines.append(f"# smallest glitch at scale {best[0]:.3f}: {best[1]['cs_glitch_mv']:.4g} mV, swing {best[1]['sw_swing_mv']:.4g} mV")
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
