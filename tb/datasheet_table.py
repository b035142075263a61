#!/usr/bin/env python3
"""Table of figures of the datasheet from the run folders of `signoff run signoff/zonetrim.toml`.

usage: datasheet_table.py SIGNOFF_FOLDER OUTPUT_FILE
"""

import math
import re
import sys
from pathlib import Path

import waves

CORNERS = ("tt", "ss_cold", "ff_hot")
EXTRACTED = "whole circuit, extracted array"
ARRAY = "extracted array"
SCHEMATIC = "schematic"
MODEL = "model"

# section, figure, bench, printed name, unit, source
FIGURES = [
    ("Static", "LSB current per side", "top", "lsb_ua", "uA", EXTRACTED),
    ("Static", "Unary-step DNL after calibration, with 3-sigma comparator noise and predone", "cal", "dnl_unary_lsb", "LSB", EXTRACTED),
    ("Static", "Unary-step DNL of the levels after calibration", "cal", "dnl_unary_after_lsb", "LSB", EXTRACTED),
    ("Static", "Unary-step DNL with known errors on U3 and U5, before calibration", "cal_proof", "dnl_unary_before_lsb", "LSB", EXTRACTED),
    ("Static", "Unary-step DNL with the same errors after calibration", "cal_proof", "dnl_unary_after_lsb", "LSB", EXTRACTED),
    ("Static", "INL at the measured codes with the same errors, before calibration", "cal_proof", "before_inl_lsb", "LSB", EXTRACTED),
    ("Static", "INL at the measured codes with the same errors, after calibration", "cal_proof", "after_inl_lsb", "LSB", EXTRACTED),
    ("Static", "INL at the measured codes after calibration", "cal", "after_inl_lsb", "LSB", EXTRACTED),
    ("Static", "INL after calibration, 64-code ramp", "top", "inl_lsb", "LSB", EXTRACTED),
    ("Static", "Midscale offset after calibration", "cal", "after_offset_lsb", "LSB", EXTRACTED),
    ("Static", "Midscale offset with the known errors, before calibration", "cal_proof", "before_offset_lsb", "LSB", EXTRACTED),
    ("Static", "Midscale offset with the known errors, after calibration", "cal_proof", "after_offset_lsb", "LSB", EXTRACTED),
    ("Static", "Gain error after calibration", "cal", "after_gain_error_pct", "%", EXTRACTED),
    ("Static", "Gain error with the known errors, before calibration", "cal_proof", "before_gain_error_pct", "%", EXTRACTED),
    ("Static", "Gain error with the known errors, after calibration", "cal_proof", "after_gain_error_pct", "%", EXTRACTED),
    ("Static", "Comparator and load offset, (cA - cB) / 2", "cal", "cmp_load_offset_mv", "mV", EXTRACTED),
    ("Static", "Unit-source mismatch sigma", "array_mc", "unit_dev_rms_pct", "%", ARRAY),
    ("Dynamic", "SFDR at 7/64 fs after calibration", "top", "sfdr_db", "dB", EXTRACTED),
    ("Dynamic", "SFDR at 7/64 fs with the known errors, before calibration", "cal_proof", "before_sfdr_db", "dB", EXTRACTED),
    ("Dynamic", "SFDR at 7/64 fs with the known errors, after calibration", "cal_proof", "after_sfdr_db", "dB", EXTRACTED),
    ("Dynamic", "Full-scale settling to 0.5 LSB from the clock crossing", "step", "settle_ns", "ns", EXTRACTED),
    ("Dynamic", "Output time constant", "step", "tau_ns", "ns", EXTRACTED),
    ("Dynamic", "Unary against B1 switch-gate edge", "step", "edge_skew_ps", "ps", EXTRACTED),
    ("Dynamic", "Largest 2 ns mean of supply current against its mean over the ramp", "top", "idd_code_pct", "%", EXTRACTED),
    ("Dynamic", "Output movement in the held calibration states", "cal", "predone_lsb", "LSB", EXTRACTED),
    ("Supply and calibration", "Supply power at 500 MS/s", "top", "power_mw", "mW", EXTRACTED),
    ("Supply and calibration", "Reset release to done", "top", "done_us", "us", EXTRACTED),
    ("Supply and calibration", "cal_ok pin after done", "top", "cal_ok_pin", "", EXTRACTED),
    ("Supply and calibration", "Comparator input-referred noise sigma, estimate from .noise", "cal", "cmp_noise_uv", "uV", SCHEMATIC),
    ("Supply and calibration", "Comparator input-referred offset sigma, 16 copies", "model", "cmp_offset_sigma_mv", "mV", SCHEMATIC),
    ("Supply and calibration", "Comparator supply current while strobing", "cmp_zero", "cmp_current_ma", "mA", SCHEMATIC),
    ("Model", "SFDR of at least 40 dB at every odd k to 25, share of 200 draws, after calibration", "model", "sfdr_yield", "", MODEL),
    ("Model", "The same share before calibration", "model", "sfdr_yield_before", "", MODEL),
    ("Model", "Worst-tone SFDR, 5th percentile, after calibration", "model", "sfdr_worst_p5_db", "dB", MODEL),
    ("Model", "Worst-tone SFDR, 5th percentile, before calibration", "model", "sfdr_worst_p5_before_db", "dB", MODEL),
    ("Model", "SFDR at 25/64 fs, 5th percentile, after calibration", "model", "sfdr25_p5_db", "dB", MODEL),
    ("Model", "SFDR at 25/64 fs, 5th percentile, before calibration", "model", "sfdr25_p5_before_db", "dB", MODEL),
    ("Model", "INL, 95th percentile, after calibration", "model", "inl95_lsb", "LSB", MODEL),
    ("Model", "INL, 95th percentile, before calibration", "model", "inl95_before_lsb", "LSB", MODEL),
    ("Model", "Unary-step DNL, 95th percentile, after calibration", "model", "dnl95_lsb", "LSB", MODEL),
    ("Model", "Unary-step DNL, 95th percentile, before calibration", "model", "dnl95_before_lsb", "LSB", MODEL),
    ("Model", "Gain error, 95th percentile of its size, after calibration", "model", "gain_error95_pct", "%", MODEL),
    ("Model", "Gain error, 95th percentile of its size, before calibration", "model", "gain_error95_before_pct", "%", MODEL),
    ("Model", "Share of draws with cal_ok high", "model", "cal_ok_share", "", MODEL),
    ("Model", "Model SFDR at 7/64 fs without mismatch", "top", "model_sfdr_db", "dB", MODEL),
    ("Model", "Model against transistors at 7/64 fs", "top", "agree_db", "dB", MODEL),
]

# benches that run once, with no corner
SINGLE = [
    ("Failed checks of the logic bench", "logic", "failures", ""),
    ("Checks of the logic bench", "logic", "checks", ""),
    ("Output bits unknown after reset", "logic", "reset_unknowns", ""),
    ("Violations after detailed routing", "flow", "route_violations", ""),
    ("Worst setup slack, slow Liberty corner, 5% derate", "flow", "setup_slack_slow_ns", "ns"),
    ("Worst hold slack, slow Liberty corner, 5% derate", "flow", "hold_slack_slow_ns", "ns"),
    ("Worst setup slack, fast Liberty corner, 5% derate", "flow", "setup_slack_fast_ns", "ns"),
    ("Worst hold slack, fast Liberty corner, 5% derate", "flow", "hold_slack_fast_ns", "ns"),
    ("Cell area", "flow", "cell_area_um2", "um2"),
]

RUN = re.compile(r"^(tt|ss_cold|ff_hot)(?:_|$)")


class TableError(RuntimeError):
    pass


def printed(run):
    """{name: value} that a run printed: a command bench's log, or a deck's log and its post script's."""
    command = run / "command.log"
    if command.is_file():
        return waves.figures(command.read_text(errors="replace"))
    found = {}
    logs = sorted(run.glob("*.log"))
    if not logs:
        raise TableError(f"{run}: no log")
    for log in logs:
        found.update(waves.figures(log.read_text(errors="replace")))
    return found


def collect(root, bench, name):
    """{corner: [values]} of one printed figure over every run of a bench."""
    folder = root / "spec" / bench
    if not folder.is_dir():
        raise TableError(f"{folder}: no runs of {bench}")
    values = {corner: [] for corner in CORNERS}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = RUN.match(run.name)
        if not match:
            continue
        figures = printed(run)
        if name in figures:
            values[match[1]].append(figures[name])
    if not any(values.values()):
        raise TableError(f"{bench} printed no {name} in any run")
    return values


def number(value):
    if not math.isfinite(value):
        raise TableError(f"{value} is not a finite number")
    if value == int(value) and abs(value) < 1e7:
        return str(int(value))
    return f"{value:.4g}"


def span(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def table(root):
    lines = []
    section = None
    for heading, label, bench, name, unit, source in FIGURES:
        if heading != section:
            section = heading
            lines += ["", heading, "-" * len(heading), "", ".. list-table::", "   :header-rows: 1", "",
                      "   * - figure", "     - source", "     - run", "     - tt", "     - ss_cold", "     - ff_hot",
                      "     - min", "     - typ", "     - max", "     - unit"]
        values = collect(root, bench, name)
        every = [value for corner in CORNERS for value in values[corner]]
        typical = sum(values["tt"]) / len(values["tt"]) if values["tt"] else None
        lines += [f"   * - {label}", f"     - {source}", f"     - {bench}.{name}",
                  *[f"     - {span(values[corner])}" for corner in CORNERS],
                  f"     - {number(min(every))}", f"     - {'' if typical is None else number(typical)}",
                  f"     - {number(max(every))}", f"     - {unit}"]
    lines += ["", "Logic and flow", "--------------", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - figure", "     - run", "     - value", "     - unit"]
    for label, bench, name, unit in SINGLE:
        value = single(root, bench, name)
        lines += [f"   * - {label}", f"     - {bench}.{name}", f"     - {number(value)}", f"     - {unit}"]
    return "\n".join(lines) + "\n"


def single(root, bench, name):
    """The value of a figure that a bench with no corner printed in its one run."""
    folder = root / "spec" / bench
    runs = [path for path in folder.iterdir() if path.is_dir()] if folder.is_dir() else []
    if len(runs) != 1:
        raise TableError(f"{folder}: {len(runs)} runs, where a bench with no corner has one")
    figures = printed(runs[0])
    if name not in figures:
        raise TableError(f"{bench} printed no {name}")
    return figures[name]


def main():
    if len(sys.argv) != 3:
        raise TableError("usage: datasheet_table.py SIGNOFF_FOLDER OUTPUT_FILE")
    root, output = Path(sys.argv[1]), Path(sys.argv[2])
    if not (root / "spec").is_dir():
        raise TableError(f"{root}: not a signoff run folder")
    header = (".. generated by tb/datasheet_table.py from the run folders of signoff run signoff/zonetrim.toml;"
              " do not edit by hand\n")
    output.write_text(header + table(root))


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        print(f"datasheet table failed: {error}", file=sys.stderr)
        sys.exit(1)
