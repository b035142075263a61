import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def transcript():
    return (CASES / "logic_transcript.txt").read_text()


@pytest.fixture
def reset_transcript():
    return (CASES / "reset_transcript.txt").read_text()


def test_known_transcripts(transcript, reset_transcript):
    totals = logic.parse_logic(transcript)
    assert totals["failures"] == 2
    assert totals["checks"] == 2431
    assert [name for name, _, _ in totals["cases"]] == logic.CASES
    assert logic.parse_reset(reset_transcript) == 31


@pytest.mark.parametrize("garbled", [
    "calrec final cell=8 code=0",
    "calrec attempt=1 cell=1 order=A check=pass code=8",
    "case nominal checks=10 failures=x",
    "failures = -1",
    "FAIL",
    "checks=2431",
])
def test_garbled_line_fails(transcript, garbled):
    with pytest.raises(logic.BenchError):
        logic.parse_logic(transcript.replace("calrec done cal_ok=1", garbled))


@pytest.mark.parametrize("total", ["failures = 2", "checks = 2431"])
def test_missing_total_fails(transcript, total):
    with pytest.raises(logic.BenchError, match="total"):
        logic.parse_logic(transcript.replace(total + "\n", ""))


def test_counts_must_agree(transcript):
    with pytest.raises(logic.BenchError):
        logic.parse_logic(transcript.replace("FAIL stuck_low: cal_ok 1, expected 0\n", ""))
    with pytest.raises(logic.BenchError):
        logic.parse_logic(transcript.replace("checks = 2431", "checks = 2430"))
    with pytest.raises(logic.BenchError, match="cases"):
        logic.parse_logic(transcript.replace("case reset_swap checks=118 failures=0\n", ""))


def test_reset_transcript(reset_transcript):
    with pytest.raises(logic.BenchError, match="total"):
        logic.parse_reset(reset_transcript.replace("reset_unknowns = 31\n", ""))
    with pytest.raises(logic.BenchError):
        logic.parse_reset(reset_transcript.replace("reset_unknowns = 31", "reset_unknowns = 30"))
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_reset(reset_transcript + "reset done\n")


def test_bench_passes(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    ran = subprocess.run([sys.executable, str(ROOT / "tb" / "logic.py")], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0, ran.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", ran.stdout))
    assert set(figures) == {"failures", "reset_unknowns", "checks"}, ran.stdout
    assert int(figures["failures"]) == 0, (tmp_path / "logic_tb.log").read_text()[-3000:]
    assert int(figures["reset_unknowns"]) == 0
    assert int(figures["checks"]) > 10000
