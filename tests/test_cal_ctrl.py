import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "design" / "rtl" / "cal_ctrl.sv", ROOT / "tb" / "cal_ctrl_tb.sv"]
CASES = ["nominal", "offset_negative", "reset_while_running", "tie", "clipped", "stuck_low", "stuck_high"]

SEARCH = re.compile(r"calrec attempt=(\d+) cell=([1-7]) order=([AB]) check=(pass|fail) code=(-?\d+)")
FINAL = re.compile(r"calrec final cell=([1-7]) code=(-?\d+)")
DONE = re.compile(r"calrec done cal_ok=([01])")
CASE = re.compile(r"case (\w+) failures=(\d+)")
TOTAL = re.compile(r"(checks|unknowns|failures) = (\d+)")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


@pytest.fixture(scope="module")
def transcript(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cal_ctrl")
    image = folder / "cal_ctrl_tb.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), "-s", "cal_ctrl_tb", *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=120, cwd=folder)
    assert built.returncode == 0, built.stdout + built.stderr
    assert "warning" not in built.stderr.lower(), built.stderr
    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300, cwd=folder)
    assert ran.returncode == 0, ran.stdout[-3000:] + ran.stderr[-3000:]
    return ran.stdout


def split_cases(text):
    """Each case's calrec lines, keyed by the case name that closes them."""
    cases, lines = {}, []
    for line in text.splitlines():
        if line.startswith("calrec"):
            if not (SEARCH.fullmatch(line) or FINAL.fullmatch(line) or DONE.fullmatch(line)):
                pytest.fail(f"unparsed record: {line!r}")
            lines.append(line)
        elif match := CASE.fullmatch(line):
            cases[match[1]] = (int(match[2]), lines)
            lines = []
        elif line.startswith("FAIL"):
            continue
        elif not TOTAL.fullmatch(line) and not line.startswith(("tb/", str(ROOT))) and line.strip():
            pytest.fail(f"unparsed line: {line!r}")
    return cases


def records(lines):
    searches = [SEARCH.fullmatch(line).groups() for line in lines if SEARCH.fullmatch(line)]
    finals = {int(cell): int(code) for cell, code in (FINAL.fullmatch(line).groups() for line in lines if FINAL.fullmatch(line))}
    done = [int(DONE.fullmatch(line)[1]) for line in lines if DONE.fullmatch(line)]
    return searches, finals, done


def test_bench_passes(transcript):
    totals = dict(TOTAL.findall(transcript))
    assert set(totals) == {"checks", "unknowns", "failures"}, transcript[-2000:]
    assert int(totals["checks"]) > 1000
    assert int(totals["unknowns"]) == 0
    assert int(totals["failures"]) == 0, "\n".join(line for line in transcript.splitlines() if line.startswith("FAIL"))
    cases = split_cases(transcript)
    assert list(cases) == CASES
    assert all(failures == 0 for failures, _ in cases.values())


def test_final_codes_average_both_orders(transcript):
    cases = split_cases(transcript)
    for name in ("nominal", "offset_negative", "tie", "clipped"):
        searches, finals, done = records(cases[name][1])
        assert {attempt for attempt, *_ in searches} == {"1"}
        assert len(searches) == 14 and len(finals) == 7 and len(done) == 1
        codes = {(int(cell), order): int(code) for _, cell, order, check, code in searches}
        assert all(check == "pass" for *_, check, _ in searches)
        for cell in range(1, 8):
            total = codes[cell, "A"] + codes[cell, "B"]
            assert finals[cell] == (total + 1) // 2, (name, cell, codes[cell, "A"], codes[cell, "B"])

    # the offset moves the orders apart, so order A alone would give other codes
    searches, finals, _ = records(cases["nominal"][1])
    order_a = {int(cell): int(code) for _, cell, order, _, code in searches if order == "A"}
    assert order_a != finals


def test_clipped_search_clears_cal_ok(transcript):
    searches, _, done = records(split_cases(transcript)["clipped"][1])
    assert any(int(code) in (-8, 7) for *_, code in searches)
    assert done == [0]
    searches, _, done = records(split_cases(transcript)["nominal"][1])
    assert not any(int(code) in (-8, 7) for *_, code in searches)
    assert done == [1]


@pytest.mark.parametrize("name", ["stuck_low", "stuck_high"])
def test_dead_comparator_restarts_three_times(transcript, name):
    searches, finals, done = records(split_cases(transcript)[name][1])
    attempts = [int(attempt) for attempt, *_ in searches]
    assert sorted(set(attempts)) == [1, 2, 3, 4]
    assert all(check == "fail" for *_, check, _ in searches)
    assert finals == {cell: 0 for cell in range(1, 8)}
    assert done == [0]


def test_matched_array_and_tie_end_at_zero(transcript):
    searches, finals, done = records(split_cases(transcript)["tie"][1])
    codes = {(int(cell), order): int(code) for _, cell, order, _, code in searches}
    assert finals == {cell: 0 for cell in range(1, 8)}
    assert all(codes[cell, order] == 0 for cell in range(2, 8) for order in "AB")
    # the tie resolves to "not larger" in either input order, so the orders straddle it
    assert (codes[1, "A"], codes[1, "B"]) == (0, -1)
    assert done == [1]
