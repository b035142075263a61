import sys
from pathlib import Path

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
