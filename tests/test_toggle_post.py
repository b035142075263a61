import os

import numpy as np
import pytest

import bench
import measure
import toggle_post
import waves

HALF = 1e-9
FIRST = 0.53e-9


def toggle(levels, delay=0.2e-9, points_per_ns=200):
    """Source and output of a toggle run whose half period k ends at the level levels[k].

    The source crosses zero at FIRST + k * HALF, rising first. The output leaves its old
    level delay after each source crossing and reaches the new one 0.1 ns later.
    """
    count = len(levels)
    end = FIRST + count * HALF + 0.4e-9
    time = np.linspace(0, end, int(end * 1e9 * points_per_ns) + 1)
    edges = FIRST + HALF * np.arange(count)
    signs = np.where(np.arange(count) % 2 == 0, 1.0, -1.0)
    source_times, source_values = [0.0], [-0.4]
    swing_times, swing_values = [0.0], [-levels[0]]
    previous = -levels[0]
    for edge, sign, level in zip(edges, signs, levels):
        source_times += [edge - 0.03e-9, edge + 0.03e-9]
        source_values += [-0.4 * sign, 0.4 * sign]
        swing_times += [edge + delay, edge + delay + 0.1e-9]
        swing_values += [previous, sign * level]
        previous = sign * level
    source_times.append(end)
    source_values.append(source_values[-1])
    swing_times.append(end)
    swing_values.append(previous)
    return time, np.interp(time, source_times, source_values), np.interp(time, swing_times, swing_values)


def test_known_answer():
    levels = [0.4] * 16
    time, source, swing = toggle(levels)
    found = toggle_post.end_swings(time, source, swing)
    assert len(found) == toggle_post.COUNT
    assert [sign for sign, _ in found] == [1, -1] * 4
    assert [value for _, value in found] == pytest.approx([0.4] * 8, abs=1e-9)


@pytest.mark.parametrize("worst", [7, 8])
def test_worst_half_period_in_either_polarity(worst):
    levels = [0.4] * 16
    levels[worst] = 0.37
    time, source, swing = toggle(levels)
    found = toggle_post.end_swings(time, source, swing)
    assert min(value for _, value in found) == pytest.approx(0.37, abs=1e-9)
    sign = 1 if worst % 2 == 0 else -1
    assert min(value for polarity, value in found if polarity == sign) == pytest.approx(0.37, abs=1e-9)
    assert min(value for polarity, value in found if polarity != sign) == pytest.approx(0.4, abs=1e-9)


def test_half_periods_before_the_skip_are_not_judged():
    levels = [0.4] * 16
    levels[toggle_post.SKIP - 1] = 0.1
    time, source, swing = toggle(levels)
    assert min(value for _, value in toggle_post.end_swings(time, source, swing)) == pytest.approx(0.4, abs=1e-9)


def test_an_output_that_does_not_switch_is_negative():
    time, source, swing = toggle([0.4] * 16)
    held = swing.copy()
    stuck = (time > FIRST + 9 * HALF) & (time < FIRST + 10.05 * HALF)
    held[stuck] = 0.4
    found = toggle_post.end_swings(time, source, held)
    assert min(value for _, value in found) == pytest.approx(-0.4, abs=1e-9)


def test_a_late_output_gives_a_small_figure():
    time, source, swing = toggle([0.4] * 16, delay=0.95e-9)
    assert min(value for _, value in toggle_post.end_swings(time, source, swing)) < 0.05


def test_too_few_half_periods_fail():
    time, source, swing = toggle([0.4] * 10)
    with pytest.raises(measure.MeasureError, match="crossed zero"):
        toggle_post.end_swings(time, source, swing)


def test_a_source_that_never_toggles_fails():
    time = np.linspace(0, 16e-9, 1001)
    with pytest.raises(measure.MeasureError):
        toggle_post.end_swings(time, np.full_like(time, 0.4), np.full_like(time, 0.4))


def test_a_garbled_trace_fails():
    time, source, swing = toggle([0.4] * 16)
    source[100] = np.nan
    with pytest.raises(measure.MeasureError):
        toggle_post.end_swings(time, source, swing)


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    toggle_post.main()
    return waves.figures(capsys.readouterr().out)


def write_run(folder, levels, log="Note: Compatibility modes selected: hs a\n"):
    time, source, swing = toggle(levels)
    rows = ["time source swing"] + [f"{t:.6e} {s:.6e} {w:.6e}" for t, s, w in zip(time, source, swing)]
    (folder / "toggle_waves.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(log)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    levels = [0.4] * 16
    levels[9] = 0.38
    write_run(tmp_path, levels)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert figures["swing_v"] == pytest.approx(0.38, abs=1e-5)
    assert figures["swing_low_v"] == pytest.approx(0.38, abs=1e-5)
    assert figures["swing_high_v"] == pytest.approx(0.4, abs=1e-5)


def test_main_fails_without_the_waves(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("Note: Compatibility modes selected: hs a\n")
    with pytest.raises(waves.WaveError, match="no such file"):
        run_post(tmp_path, monkeypatch, capsys)


def test_main_fails_on_a_garbled_table(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [0.4] * 16)
    path = tmp_path / "toggle_waves.txt"
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(waves.WaveError, match="not a number"):
        run_post(tmp_path, monkeypatch, capsys)


def test_main_fails_on_a_missing_column(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [0.4] * 16)
    path = tmp_path / "toggle_waves.txt"
    path.write_text(path.read_text().replace("time source swing", "time source drive", 1))
    with pytest.raises(waves.WaveError, match="no column swing"):
        run_post(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("log", ["", "Note: Compatibility modes selected: hs a\nError: unknown subckt cml_buf\n"])
def test_main_fails_on_a_bad_log(tmp_path, monkeypatch, capsys, log):
    write_run(tmp_path, [0.4] * 16, log=log)
    with pytest.raises(bench.BenchError):
        run_post(tmp_path, monkeypatch, capsys)


def test_main_fails_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        toggle_post.main()


def test_post_exits_non_zero_on_failure(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        bench.post(toggle_post.main, "toggle figures")
    assert stop.value.code == 1
