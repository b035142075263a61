import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import bench

CLEAN = "\n".join([
    "Note: Compatibility modes selected: hs a",
    "Circuit: * run at tt",
    "level_errors = 0",
    "lsb_ua = 62.8",
])


def test_clean_log_passes():
    bench.check_log(CLEAN, "clean")


def test_log_without_the_compatibility_mode_fails():
    with pytest.raises(bench.BenchError, match="Compatibility"):
        bench.check_log(CLEAN.replace("hs a", "ps"), "plain")
    with pytest.raises(bench.BenchError):
        bench.check_log("", "empty")


@pytest.mark.parametrize("line", [
    "Warning: xmsw.msky130_fd_pr__nfet_01v8_lvt: Wdrawn is negative",
    "warning: model parameter toxe out of range",
    "Warning: no model found for bin of w=6 l=0.15",
])
def test_model_warnings_fail(line):
    with pytest.raises(bench.BenchError, match="model warning"):
        bench.check_log(CLEAN + "\n" + line, "warned")


def test_errors_in_a_deck_log_are_found():
    assert bench.ERRORS.search("Error: no function as min2 with that arity.")
    assert not bench.ERRORS.search("level_errors = 0")
    assert not bench.ERRORS.search("code_errors = 0")


def record_log(attempts=1, cells=7):
    lines = []
    for attempt in range(1, attempts + 1):
        for order in "AB":
            for cell in range(1, cells + 1):
                lines.append(f"calrec attempt={attempt} cell={cell} order={order} check=pass code={cell - 4 if order == 'A' else 3 - cell}")
    lines += [f"calrec final cell={cell} code={cell % 3 - 1}" for cell in range(1, 8)]
    lines.append("calrec done cal_ok=1")
    return "\n".join(lines)


def waves_of(release=30e-9, done=2.6e-6, vdd=1.8):
    time = np.linspace(0, 3e-6, 3001)
    return {"time": time, "v(rst_n)": np.where(time > release, vdd, 0.0), "v(done)": np.where(time > done, vdd, 0.0)}


def test_calibration_record_is_read():
    corner = bench.Corner("tt", 1.8, 27, "", Path("."), Path("."), Path("."))
    released, done, orders, finals, cal_ok, restarts = bench.calibration(corner, waves_of(), record_log(attempts=2), 2.7e-6, "the ramp")
    assert released == pytest.approx(30.5e-9, abs=1e-9)
    assert done == pytest.approx(2.6005e-6, abs=1e-9)
    assert orders[(1, "A")] == -3 and orders[(1, "B")] == 2 and len(orders) == 14
    assert finals[3] == -1 and cal_ok == 1 and restarts == 1


@pytest.mark.parametrize("case", ["late", "cut", "no_done_line", "no_finals"])
def test_calibration_record_refuses_a_bad_run(case):
    corner = bench.Corner("tt", 1.8, 27, "", Path("."), Path("."), Path("."))
    log, deadline = record_log(), 2.7e-6
    if case == "late":
        deadline = 2.5e-6
    elif case == "cut":
        log = record_log(cells=6)
    elif case == "no_done_line":
        log = log.replace("calrec done cal_ok=1", "")
    else:
        log = "\n".join(line for line in log.split("\n") if "final" not in line)
    with pytest.raises(bench.BenchError):
        bench.calibration(corner, waves_of(), log, deadline, "the ramp")


@pytest.mark.parametrize("garbled", ["calrec final cell=8 code=0", "calrec attempt=1 cell=1 order=A check=pass code=8",
                                     "calrec done cal_ok=x"])
def test_garbled_calibration_record_raises(garbled):
    with pytest.raises(bench.BenchError, match="unparsed calibration record"):
        bench.calrec(record_log() + "\n" + garbled)
