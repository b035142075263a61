#!/usr/bin/env python3

import subprocess
import sys
from pathlib import Path

import waves

ROOT = Path(__file__).resolve().parent.parent
# rows of a bench's own table, copied beside its figures
TABLE_ROW = "test "


def main(bench, output, corners):
    out = Path("build") / "records" / bench
    command = ["signoff", "sim", "tb/records.toml", bench, "--corner", ",".join(corners), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [f"# {' '.join(command)}",
             "# whole circuit, no mismatch, extracted dac_array, CML cells and comparator, every other block as schematic"]
    complete = done.returncode == 0
    if not complete:
        lines.append(f"# the run failed (exit code {done.returncode}):")
        lines += [f"# {line}" for line in (done.stdout + done.stderr).strip().split("\n")[-6:]]
    for corner in corners:
        log = ROOT / out / "spec" / bench / corner / "command.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        figures = waves.figures(text)
        rows = [line.strip() for line in text.split("\n") if line.startswith(TABLE_ROW)]
        complete = complete and bool(figures)
        if len(corners) > 1:
            lines += ["", f"# {corner}"]
        if not figures:
            lines.append(f"# {corner}: no figures in {log.relative_to(ROOT)}")
        lines += rows
        lines.append("figure value")
        lines += [f"{name} {value:.6g}" for name, value in figures.items()]
    Path(output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if complete else 1


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: record.py BENCH OUTPUT [CORNER ...]")
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:] or ["tt"]))
