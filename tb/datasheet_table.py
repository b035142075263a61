#!/usr/bin/env python3
"""usage: datasheet_table.py CONFIG SIGNOFF_FOLDER FIGURES_FILE README"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import bench

CORNERS = ("tt", "ss_cold", "ff_hot")
EXTRACTED = "whole circuit, extracted array"
ARRAY = "extracted array"
SCHEMATIC = "schematic"
CELLS = "extracted cells"
MODEL = "model"

# runs that print a figure
EVERY = CORNERS
TYPICAL = ("tt",)
EXTREMES = ("ss_cold", "ff_hot")
SLOW = (("ss_cold", -40), ("ss_cold", 85))
EVERY_TEMPERATURE = tuple((corner, temp) for corner in CORNERS for temp in (-40, 85))

# section, figure, bench, printed name, unit, source, runs
FIGURES = [
    ("Static", "LSB current per side", "top", "lsb_ua", "uA", EXTRACTED, EVERY),
    ("Static", "Unary-step DNL after calibration, with 3-sigma comparator noise and predone", "cal", "dnl_unary_lsb", "LSB", EXTRACTED, EVERY),
    ("Static", "Unary-step DNL of the levels after calibration", "cal", "dnl_unary_after_lsb", "LSB", EXTRACTED, EVERY),
    ("Static", "Unary-step DNL with known errors on U3 and U5, before calibration", "cal_proof", "dnl_unary_before_lsb", "LSB", ARRAY, TYPICAL),
    ("Static", "The same DNL before calibration, model with the same errors", "cal_proof", "model_dnl_before_lsb", "LSB", MODEL, TYPICAL),
    ("Static", "Model against transistors on that DNL", "cal_proof", "model_dnl_error_lsb", "LSB", MODEL, TYPICAL),
    ("Static", "Unary-step DNL with the same errors after calibration", "cal_proof", "dnl_unary_after_lsb", "LSB", EXTRACTED, TYPICAL),
    ("Static", "INL at the measured codes with the same errors, before calibration", "cal_proof", "before_inl_lsb", "LSB", ARRAY, TYPICAL),
    ("Static", "INL at the measured codes with the same errors, after calibration", "cal_proof", "after_inl_lsb", "LSB", EXTRACTED, TYPICAL),
    ("Static", "INL at the measured codes after calibration", "cal", "after_inl_lsb", "LSB", EXTRACTED, EVERY),
    ("Static", "INL after calibration, 64-code ramp", "top", "inl_lsb", "LSB", EXTRACTED, EVERY),
    ("Static", "Midscale offset after calibration", "cal", "after_offset_lsb", "LSB", EXTRACTED, EVERY),
    ("Static", "Midscale offset with the known errors, before calibration", "cal_proof", "before_offset_lsb", "LSB", ARRAY, TYPICAL),
    ("Static", "Midscale offset with the known errors, after calibration", "cal_proof", "after_offset_lsb", "LSB", EXTRACTED, TYPICAL),
    ("Static", "Gain error after calibration", "cal", "after_gain_error_pct", "%", EXTRACTED, EVERY),
    ("Static", "Gain error with the known errors, before calibration", "cal_proof", "before_gain_error_pct", "%", ARRAY, TYPICAL),
    ("Static", "Gain error with the known errors, after calibration", "cal_proof", "after_gain_error_pct", "%", EXTRACTED, TYPICAL),
    ("Static", "Comparator and load offset, (cA - cB) / 2", "cal", "cmp_load_offset_mv", "mV", EXTRACTED, EVERY),
    ("Static", "Unit-source mismatch sigma", "array_mc", "unit_dev_rms_pct", "%", ARRAY, EXTREMES),
    ("Dynamic", "SFDR at 7/64 fs after calibration", "top", "sfdr_db", "dB", EXTRACTED, EVERY),
    ("Dynamic", "SFDR at 25/64 fs after calibration", "top", "sfdr25_db", "dB", EXTRACTED, EVERY),
    ("Dynamic", "SFDR at 25/64 fs, model without mismatch from the same block runs", "top", "model_sfdr25_db", "dB", MODEL, EVERY),
    ("Dynamic", "SFDR at 7/64 fs with the known errors, before calibration, staircase of the settled levels of every code", "cal_proof", "before_sfdr_db", "dB", ARRAY, TYPICAL),
    ("Dynamic", "The same SFDR before calibration, model with the same errors", "cal_proof", "model_sfdr_before_db", "dB", MODEL, TYPICAL),
    ("Dynamic", "Model against transistors on that SFDR", "cal_proof", "model_sfdr_error_db", "dB", MODEL, TYPICAL),
    ("Dynamic", "SFDR at 7/64 fs with the known errors, after calibration", "cal_proof", "after_sfdr_db", "dB", EXTRACTED, TYPICAL),
    ("Dynamic", "Full-scale settling to 0.5 LSB from the clock crossing", "step", "settle_ns", "ns", EXTRACTED, SLOW),
    ("Dynamic", "Output time constant", "step", "tau_ns", "ns", EXTRACTED, SLOW),
    ("Dynamic", "Unary against B1 switch-gate edge", "step", "edge_skew_ps", "ps", EXTRACTED, SLOW),
    ("Dynamic", "Largest 2 ns mean of supply current against its mean over the ramp", "top", "idd_code_pct", "%", EXTRACTED, EVERY),
    ("Dynamic", "Output movement in the held calibration states", "cal", "predone_lsb", "LSB", EXTRACTED, EVERY),
    ("Supply and calibration", "Supply power at 500 MS/s", "top", "power_mw", "mW", EXTRACTED, EVERY),
    ("Supply and calibration", "Reset release to done", "top", "done_us", "us", EXTRACTED, EVERY),
    ("Supply and calibration", "cal_ok pin after done", "top", "cal_ok_pin", "", EXTRACTED, EVERY),
    ("Supply and calibration", "Comparator input-referred noise sigma, estimate from .noise", "cal", "cmp_noise_uv", "uV", CELLS, EVERY),
    ("Supply and calibration", "Comparator input-referred offset sigma, 16 copies", "model", "cmp_offset_sigma_mv", "mV", CELLS, EVERY),
    ("Supply and calibration", "Comparator supply current while strobing", "cmp_zero", "cmp_current_ma", "mA", CELLS, EVERY),
    ("Blocks", "CML differential swing of the unit MUX and latch in every state, -40 C and 85 C", "cml_op", "swing_v", "V", CELLS, EVERY_TEMPERATURE),
    ("Blocks", "Phase margin of the CML bias loop, -40 C and 85 C", "cml_bias_loop", "phase_margin_deg", "deg", SCHEMATIC, EVERY_TEMPERATURE),
    ("Blocks", "Unity-gain frequency of the CML bias loop, -40 C and 85 C", "cml_bias_loop", "unity_mhz", "MHz", SCHEMATIC, EVERY_TEMPERATURE),
    ("Blocks", "Current of the off switches against full scale, larger of codes 0 and 63", "array_dc", "sw_off_pct", "%", ARRAY, EXTREMES),
    ("Model", "SFDR of at least 40 dB at every odd k to 25, share of 200 draws, after calibration", "model", "sfdr_yield", "", MODEL, EVERY),
    ("Model", "The same share before calibration", "model", "sfdr_yield_before", "", MODEL, EVERY),
    ("Model", "Worst-tone SFDR, 5th percentile, after calibration", "model", "sfdr_worst_p5_db", "dB", MODEL, EVERY),
    ("Model", "Worst-tone SFDR, 5th percentile, before calibration", "model", "sfdr_worst_p5_before_db", "dB", MODEL, EVERY),
    ("Model", "SFDR at 25/64 fs, 5th percentile, after calibration", "model", "sfdr25_p5_db", "dB", MODEL, EVERY),
    ("Model", "SFDR at 25/64 fs, 5th percentile, before calibration", "model", "sfdr25_p5_before_db", "dB", MODEL, EVERY),
    ("Model", "INL, 95th percentile, after calibration", "model", "inl95_lsb", "LSB", MODEL, EVERY),
    ("Model", "INL, 95th percentile, before calibration", "model", "inl95_before_lsb", "LSB", MODEL, EVERY),
    ("Model", "Unary-step DNL, 95th percentile, after calibration", "model", "dnl95_lsb", "LSB", MODEL, EVERY),
    ("Model", "Unary-step DNL, 95th percentile, before calibration", "model", "dnl95_before_lsb", "LSB", MODEL, EVERY),
    ("Model", "Gain error, 95th percentile of its size, after calibration", "model", "gain_error95_pct", "%", MODEL, EVERY),
    ("Model", "Gain error, 95th percentile of its size, before calibration", "model", "gain_error95_before_pct", "%", MODEL, EVERY),
    ("Model", "Share of draws with cal_ok high", "model", "cal_ok_share", "", MODEL, EVERY),
    ("Model", "Model SFDR at 7/64 fs without mismatch", "top", "model_sfdr_db", "dB", MODEL, EVERY),
    ("Model", "Model against transistors at 7/64 fs", "top", "agree_db", "dB", MODEL, EVERY),
]

# benches with no corner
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

# signoff run folder names
RUN = re.compile(r"(tt|ss_cold|ff_hot)(?:_temp_([-+]?\d+(?:\.\d*)?))?(?:_sample_\d+)?")
PRINTED = re.compile(r"(?m)^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*(\S+)[ \t]*$")

# failure line, maybe after figures
FAILED = re.compile(r"(?m)^[a-z][\w ]* failed: [A-Z]\w*: .*$")

BEGIN = "<!-- results: generated by make datasheet, which rewrites everything up to the end marker -->"
END = "<!-- end of results -->"
SIGNOFF_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class TableError(RuntimeError):
    pass


def run_point(name):
    """(corner, temperature or None) of a run folder."""
    match = RUN.fullmatch(name)
    if not match:
        raise TableError(f"{name}: not the run folder of a known corner")
    return match[1], None if match[2] is None else float(match[2])


def describe(where):
    return where if isinstance(where, str) else f"{where[0]} at {where[1]:g} C"


def printed(run):
    """{name: [texts]} that a run printed: a command bench's log, or a deck's log and its post script's."""
    command = run / "command.log"
    logs = [command] if command.is_file() else sorted(run.glob("*.log"))
    if not logs:
        raise TableError(f"{run}: no log")
    found = {}
    for log in logs:
        text = log.read_text(errors="replace")
        failure = bench.ERRORS.search(text) or FAILED.search(text)
        if failure:
            line = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n")[0]
            raise TableError(f"{log}: the run failed ({line.strip()[:100]})")
        for match in PRINTED.finditer(text):
            found.setdefault(match[1].lower(), []).append(match[2])
    return found


def finite(text, where):
    try:
        number = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(number):
        raise TableError(f"{where}: {text} is not a finite number")
    return number


def collect(root, bench, name, runs):
    """{corner: [values]} of one printed figure over every run of a bench, which must include runs."""
    folder = root / "spec" / bench
    if not folder.is_dir():
        raise TableError(f"{folder}: no runs of {bench}")
    values = {corner: [] for corner in CORNERS}
    reached = set()
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner, temp = run_point(run.name)
        texts = printed(run).get(name)
        if not texts:
            raise TableError(f"{run}: {bench} printed no {name}")
        values[corner] += [finite(text, f"{run}, {name}") for text in texts]
        reached |= {corner, (corner, temp)}
    missing = [where for where in runs if where not in reached]
    if missing:
        raise TableError(f"{folder}: no run at {describe(missing[0])}, where the datasheet quotes {name}")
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
    low, high = number(min(values)), number(max(values))
    return low if low == high else f"{low} to {high}"


def heading(title, columns):
    return ["", title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
            f"   * - {columns[0]}", *[f"     - {column}" for column in columns[1:]]]


def figures_table(root):
    lines = []
    section = None
    for title, label, bench, name, unit, source, runs in FIGURES:
        if title != section:
            section = title
            lines += heading(title, ["figure", "source", "run", *CORNERS, "min", "typ", "max", "unit"])
        values = collect(root, bench, name, runs)
        every = [value for corner in CORNERS for value in values[corner]]
        typical = number(sum(values["tt"]) / len(values["tt"])) if values["tt"] else ""
        lines += [f"   * - {label}", f"     - {source}", f"     - {bench}.{name}",
                  *[f"     - {span(values[corner])}" for corner in CORNERS],
                  f"     - {number(min(every))}", f"     - {typical}", f"     - {number(max(every))}", f"     - {unit}"]
    lines += heading("Logic and flow", ["figure", "run", "value", "unit"])
    for label, bench, name, unit in SINGLE:
        lines += [f"   * - {label}", f"     - {bench}.{name}", f"     - {span(single(root, bench, name))}", f"     - {unit}"]
    return "\n".join(lines) + "\n"


def single(root, bench, name):
    """The values of a figure that a bench with no corner printed in its one run."""
    folder = root / "spec" / bench
    runs = [path for path in folder.iterdir() if path.is_dir()] if folder.is_dir() else []
    if len(runs) != 1:
        raise TableError(f"{folder}: {len(runs)} runs, where a bench with no corner has one")
    texts = printed(runs[0]).get(name)
    if not texts:
        raise TableError(f"{runs[0]}: {bench} printed no {name}")
    return [finite(text, f"{runs[0]}, {name}") for text in texts]


# the sign-off table

def spec_rows(config, seen=()):
    """[[spec]] rows of a configuration and of the files that it includes, by name."""
    config = Path(config)
    if config in seen:
        raise TableError(f"{config} includes itself")
    try:
        entries = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{config}: {error}") from None
    include = entries.get("include", [])
    rows = {}
    for path in [include] if isinstance(include, str) else include:
        rows.update(spec_rows(path, (*seen, config)))
    for row in entries.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise TableError(f"{config}: a [[spec]] without a name or a figure")
        if row["name"] in rows:
            raise TableError(f"{config}: row {row['name']} is given twice")
        rows[row["name"]] = row
    return rows


def cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise TableError(f"not a table line: {line[:60]!r}")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def signoff_table(path):
    """Rows of a run's spec/table.md, in the order that signoff wrote them."""
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or cells(lines[0]) != SIGNOFF_HEADER:
        raise TableError(f"{path}: not a table of sign-off rows")
    rows = []
    for line in lines[2:]:
        found = cells(line)
        if len(found) != len(SIGNOFF_HEADER):
            raise TableError(f"{path}: {len(found)} columns in {line[:60]!r}")
        rows.append(dict(zip(SIGNOFF_HEADER, found)))
    return rows


def signoff_values(path):
    """{row: [(where, value, unit)]} of a run's spec/values.csv."""
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    found = {}
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise TableError(f"{path}:{index}: {len(line)} fields")
        row, where, text, unit, _ = line
        found.setdefault(row, []).append((where, finite(text, f"{path}:{index}"), unit))
    return found


def limit(text, unit, stretch):
    """The Limit of signoff's table in symbols, 'at least 50, at most 60' as '≥ 50 and ≤ 60'."""
    if text == "no limit":
        return text + " (stretch)" * stretch
    bars = []
    for part in text.split(", "):
        match = re.fullmatch(r"at (least|most) ([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", part)
        if not match:
            raise TableError(f"limit {text!r} is not 'at least X' or 'at most X'")
        bars.append(("≥ " if match[1] == "least" else "≤ ") + match[2])
    return " and ".join(bars) + f" {unit}" * bool(unit) + " (stretch)" * stretch


def results_rows(config, root):
    """The README's rows: row, figure, limit and the values at each corner, from the run's table and values."""
    rows = spec_rows(config)
    by_text = {}
    for name, row in rows.items():
        by_text.setdefault(row.get("about") or name, []).append(name)
    table = signoff_table(root / "spec" / "table.md")
    values = signoff_values(root / "spec" / "values.csv")
    found = []
    for line in table:
        names = by_text.get(line["Row"], [])
        if len(names) != 1:
            raise TableError(f"{root}/spec/table.md: row {line['Row'][:60]!r} matches {len(names)} rows of {config}")
        name = names[0]
        if name not in values:
            raise TableError(f"{root}/spec/values.csv: row {name} has no value ({line['Status'] or 'no status'})")
        corners = {corner: [] for corner in CORNERS}
        for where, measured, unit in values.pop(name):
            corner = where.split()[0] if where else ""
            if corner not in corners:
                raise TableError(f"{root}/spec/values.csv: row {name} at {where!r}, which is no known corner")
            if unit != line["Unit"] or unit != rows[name].get("unit", ""):
                raise TableError(f"{root}/spec/values.csv: row {name} in {unit!r}, the run's table in {line['Unit']!r} "
                                 f"and {config} in {rows[name].get('unit', '')!r}")
            corners[corner].append(measured)
        stretch = line["Status"].endswith("(stretch)")
        found.append([name, rows[name]["figure"], limit(line["Limit"], line["Unit"], stretch),
                      *[span(corners[corner]) for corner in CORNERS]])
    if values:
        raise TableError(f"{root}/spec/values.csv: row {next(iter(values))} is not in the run's table")
    missing = [name for name in rows if name not in [row[0] for row in found]]
    if missing:
        raise TableError(f"{root}/spec/table.md: row {missing[0]} of {config} is not there, so the run is older than the configuration")
    return found


def results_section(config, root):
    lines = [BEGIN, "",
             f"Generated by `make datasheet` (tb/datasheet_table.py) from spec/table.md and spec/values.csv in "
             f"`{root}`, the run folders of `signoff run {config}`.", "",
             "| row | figure | limit | " + " | ".join(CORNERS) + " |", "|---" * (3 + len(CORNERS)) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in results_rows(config, root)]
    return lines + ["", END]


def replace_section(text, section, path):
    """text with the lines from BEGIN to END replaced by section."""
    lines = text.split("\n")
    for marker in (BEGIN, END):
        if lines.count(marker) != 1:
            raise TableError(f"{path}: the line {marker!r} is there {lines.count(marker)} times, not once")
    begin, end = lines.index(BEGIN), lines.index(END)
    if end < begin:
        raise TableError(f"{path}: the end marker comes before the begin marker")
    return "\n".join(lines[:begin] + section + lines[end + 1:])


def main():
    if len(sys.argv) != 5:
        raise TableError("usage: datasheet_table.py CONFIG SIGNOFF_FOLDER FIGURES_FILE README")
    config, root, output, readme = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3]), Path(sys.argv[4])
    if not (root / "spec").is_dir():
        raise TableError(f"{root}: not a signoff run folder")
    header = (f".. generated by make datasheet (tb/datasheet_table.py) from the run folders in {root}"
              f" of signoff run {config}, and rewritten by it\n")
    figures = header + figures_table(root)
    results = replace_section(readme.read_text(), results_section(config, root), readme)
    output.write_text(figures)
    readme.write_text(results)


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        print(f"datasheet table failed: {error}", file=sys.stderr)
        sys.exit(1)
