#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

import bench

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "design" / "rtl" / "cal_ctrl.sv"
MODEL = ROOT / "design" / "model" / "dac_model.sv"
BENCHES = {
    "logic_tb": [RTL, MODEL, ROOT / "tb" / "logic_tb.sv"],
    "reset_tb": [RTL, ROOT / "tb" / "reset_tb.sv"],
}
COMPILE_SECONDS = 60
RUN_SECONDS = 120

CASES = [
    "nominal", "offset_negative", "reset_while_running", "tie", "clipped",
    "range_inside", "range_low_end", "range_high_end",
    "clip_positive", "clip_negative", "clip_check_order_a", "clip_check_order_b",
    "stuck_low", "stuck_high", "dead_bias_positive", "dead_bias_negative",
    "reset_settle", "reset_order_a", "reset_swap", "reset_order_b", "reset_apply", "reset_finished",
]

RECORDS = [bench.CALREC_SEARCH, bench.CALREC_FINAL, bench.CALREC_DONE]
FAIL = re.compile(r"FAIL (\w+): \S.*")
CASE = re.compile(r"case (\w+) checks=(\d+) failures=(\d+)")
TOTAL = re.compile(r"(checks|failures) = (\d+)")
UNKNOWN = re.compile(r"unknown (\d+) output bits \S.*")
RESET_TOTAL = re.compile(r"reset_unknowns = (\d+)")


class BenchError(RuntimeError):
    pass


def parse_logic(text):
    """Totals of the logic bench's transcript; raises on any line or count that does not fit."""
    cases, totals, failed = [], {}, 0
    for number, line in enumerate(text.splitlines(), 1):
        if any(record.fullmatch(line) for record in RECORDS):
            continue
        if FAIL.fullmatch(line):
            failed += 1
        elif match := CASE.fullmatch(line):
            if totals:
                raise BenchError(f"line {number}: a case after the totals")
            cases.append((match[1], int(match[2]), int(match[3])))
        elif match := TOTAL.fullmatch(line):
            if match[1] in totals:
                raise BenchError(f"line {number}: a second {match[1]} total")
            totals[match[1]] = int(match[2])
        else:
            raise BenchError(f"line {number}: unparsed line {line!r}")

    missing = [name for name in ("checks", "failures") if name not in totals]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} total in the transcript")
    names = [name for name, _, _ in cases]
    if names != CASES:
        raise BenchError(f"cases {names} are not the bench's {CASES}")
    if sum(checks for _, checks, _ in cases) != totals["checks"]:
        raise BenchError("the case checks do not add up to the total")
    if sum(failures for _, _, failures in cases) != totals["failures"] or failed != totals["failures"]:
        raise BenchError(f"{failed} FAIL lines and case counts against a total of {totals['failures']} failures")
    if totals["checks"] == 0:
        raise BenchError("the bench made no checks")
    return {"failures": totals["failures"], "checks": totals["checks"], "cases": cases}


def parse_reset(text):
    """Unknown output bits of the reset test; raises on any line or count that does not fit."""
    counted, total = 0, None
    for number, line in enumerate(text.splitlines(), 1):
        if match := UNKNOWN.fullmatch(line):
            counted += int(match[1])
        elif match := RESET_TOTAL.fullmatch(line):
            if total is not None:
                raise BenchError(f"line {number}: a second reset_unknowns total")
            total = int(match[1])
        else:
            raise BenchError(f"line {number}: unparsed line {line!r}")
    if total is None:
        raise BenchError("no reset_unknowns total in the transcript")
    if counted != total:
        raise BenchError(f"the sample lines hold {counted} unknown bits against a total of {total}")
    return total


def run_tool(command, folder, seconds, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran over {seconds} s") from None
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    return done


def simulate(folder, top, sources):
    """Compile one bench from source and run it; returns its transcript."""
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source}: no such file")
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    built = run_tool(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, *map(str, sources)],
                     folder, COMPILE_SECONDS, f"iverilog of {top}")
    messages = (built.stdout + built.stderr).strip()
    (folder / f"{top}_compile.log").write_text(messages + "\n")
    if built.returncode != 0 or messages:
        first = messages.splitlines()[0] if messages else f"exit code {built.returncode}"
        raise BenchError(f"iverilog of {top} failed or warned: {first}")

    ran = run_tool(["vvp", "-n", str(image)], folder, RUN_SECONDS, f"vvp of {top}")
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or ran.stderr.strip():
        reason = ran.stderr.strip().splitlines()[0] if ran.stderr.strip() else f"exit code {ran.returncode}"
        raise BenchError(f"vvp of {top} failed: {reason}")
    return ran.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    logic = parse_logic(simulate(folder, "logic_tb", BENCHES["logic_tb"]))
    unknowns = parse_reset(simulate(folder, "reset_tb", BENCHES["reset_tb"]))
    print(f"failures = {logic['failures']}")
    print(f"reset_unknowns = {unknowns}")
    print(f"checks = {logic['checks']}")
    print(f"cpu_min = {bench.cpu_minutes():.4g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failure voids the run
        print(f"logic bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
