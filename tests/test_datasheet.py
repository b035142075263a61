import shutil
from pathlib import Path

import numpy as np
import pytest

import datasheet_plots
import datasheet_table
import measure
import step_post
import waves

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
CONFIG = "signoff/zonetrim.toml"


@pytest.fixture
def case(tmp_path, monkeypatch):
    """A copy of the synthetic project and run, with the copy as the working folder."""
    shutil.copytree(CASE, tmp_path / "case")
    monkeypatch.chdir(tmp_path / "case")
    return tmp_path / "case"


# linearity curves

def test_linearity_of_a_known_error():
    levels = np.arange(64) * 125e-6
    levels[40:] += 62.5e-6  # half-step jump at code 40
    inl, dnl = datasheet_plots.linearity(levels)
    lsb = (levels[63] - levels[0]) / 63
    assert dnl[39] == pytest.approx(62.5e-6 / lsb + 125e-6 / lsb - 1, abs=1e-9)
    assert inl[0] == pytest.approx(0.0) and inl[63] == pytest.approx(0.0)
    assert inl[39] < 0 < inl[40]


def test_linearity_sign_follows_the_span():
    rising = np.arange(64) * 1.0
    rising[10] += 0.25
    inl, _ = datasheet_plots.linearity(rising)
    inl_falling, _ = datasheet_plots.linearity(-rising)
    assert inl[10] == pytest.approx(0.25)
    assert inl_falling[10] == pytest.approx(0.25)


def test_percentile_band_of_known_draws():
    # draw k is off by -0.2 + 0.4 k / 40 LSB at code 10, so the 2.5th and 97.5th percentiles are -0.19 and +0.19
    rows = np.tile(np.arange(64) * 125e-6, (41, 1))
    rows[:, 10] += (-0.2 + 0.4 * np.arange(41) / 40) * 125e-6
    (inl_low, inl_high), (dnl_low, dnl_high) = datasheet_plots.percentile_band(rows[::-1])
    assert inl_low[10] == pytest.approx(-0.19) and inl_high[10] == pytest.approx(0.19)
    assert dnl_low[9] == pytest.approx(-0.19) and dnl_high[10] == pytest.approx(0.19)
    assert np.allclose(inl_low[11:], 0) and np.allclose(dnl_high[11:], 0)


def write_model_levels(folder, rows):
    folder.mkdir(parents=True)
    np.savetxt(folder / "model_levels.txt", rows)


def write_top_waves(folder):
    folder.mkdir(parents=True)
    (folder / "top_waves.txt").write_text("time i(vammp) i(vammn)\n0 0 0\n1e-9 0 0\n")


def test_linearity_plot_draws_and_refuses_a_wrong_table(tmp_path, monkeypatch):
    ideal = np.arange(64) * 125e-6
    monkeypatch.setattr(datasheet_plots.top, "ramp_levels", lambda time, current: dict(enumerate(ideal)))
    write_top_waves(tmp_path / "spec" / "top" / "tt")
    rows = np.tile(ideal, (400, 1)) + np.random.default_rng(1).normal(0, 2e-6, (400, 64))
    write_model_levels(tmp_path / "spec" / "model" / "tt_sample_1", rows)
    datasheet_plots.plot_linearity(tmp_path, tmp_path, "signoff run")
    assert (tmp_path / "linearity.png").stat().st_size > 10000

    (tmp_path / "spec" / "model" / "tt_sample_1" / "model_levels.txt").write_text("\n".join(["0.1 " * 64] * 399))
    with pytest.raises(datasheet_plots.PlotError, match="not 400 rows"):
        datasheet_plots.plot_linearity(tmp_path, tmp_path, "signoff run")
    (tmp_path / "spec" / "model" / "tt_sample_1" / "model_levels.txt").write_text("0.1 x\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.plot_linearity(tmp_path, tmp_path, "signoff run")


def test_tone_table_refuses_a_garbled_row(tmp_path):
    good = ["model SFDR over 200 draws", "  k  MHz  p5 before  median before  p5 after  median after"]
    good += [f"{k} {k * 7.8125:.2f} 46.0 47.0 46.5 47.5" for k in range(1, 26, 2)]
    path = tmp_path / "tones.txt"
    path.write_text("\n".join(good))
    rows = datasheet_plots.tone_rows(path)
    assert list(rows["k"]) == list(range(1, 26, 2))
    assert rows["sfdr_p5_db"][0] == 46.5 and rows["sfdr_p5_before_db"][0] == 46.0
    path.write_text("\n".join(good[:-1]))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.tone_rows(path)
    path.write_text("\n".join(good[:-1] + ["25 195.31 46.0 x 46.5 47.5"]))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.tone_rows(path)


def test_tones_plot_needs_the_yield(tmp_path):
    run = tmp_path / "spec" / "model" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "command.log").write_text("sfdr_yield_before = 1\n")
    with pytest.raises(datasheet_plots.PlotError, match="no sfdr_yield"):
        datasheet_plots.plot_tones(tmp_path, tmp_path, "signoff run")


# settling curves

TAU = 0.143e-9
DELAY = 0.3e-9
STEP = 126 * measure.LSB_A


def write_step_run(folder, delay=DELAY, tau=TAU):
    """Two exponential full-scale steps of outp - outn, each delay after its clock crossing, and their post.log."""
    folder.mkdir(parents=True)
    time = np.arange(80e-9, 100e-9, 2e-12)
    crossings = (step_post.UP_EDGE - 0.2e-9, step_post.DOWN_EDGE - 0.2e-9)
    clock = 0.4 * np.sin(2 * np.pi * (time - crossings[0]) / 2e-9)
    differential = np.full(time.shape, -STEP / 2)
    for crossing, sign in zip(crossings, (1, -1)):
        moving = time > crossing + delay
        start = differential[moving][0]
        differential[moving] = sign * STEP / 2 + (start - sign * STEP / 2) * np.exp(-(time[moving] - crossing - delay) / tau)
    table = np.column_stack([time, differential / 2, -differential / 2, clock / 2 + 1.5, -clock / 2 + 1.5])
    np.savetxt(folder / "step_waves.txt", table, header="time i(vammp) i(vammn) v(clk_p) v(clk_n)", comments="")
    settle = (delay + tau * np.log(126)) * 1e9
    (folder / "post.log").write_text(f"settle_rise_ns = {settle:.6g}\nsettle_fall_ns = {settle:.6g}\nsettle_ns = {settle:.6g}\n")
    return settle


def test_settling_trace_of_a_known_exponential(tmp_path):
    # 0.3 ns + 0.143 ns ln 126, where a band of 31.25 uA would give 1.091 ns
    write_step_run(tmp_path / "run")
    rise, fall = datasheet_plots.step_traces(tmp_path / "run")
    for trace in (rise, fall):
        assert trace["settle_ns"] == pytest.approx(0.9916, abs=1e-4)
        before = trace["time_ns"] < 0
        assert trace["error_lsb"][before] == pytest.approx(63, rel=1e-3)
        leaving = np.argmin(np.abs(trace["time_ns"] - trace["settle_ns"]))
        assert trace["error_lsb"][leaving] == pytest.approx(0.5, rel=0.02)
    assert datasheet_plots.BAND_LSB == 0.5


def test_settling_trace_must_match_the_post_script(tmp_path):
    write_step_run(tmp_path / "run")
    log = tmp_path / "run" / "post.log"
    log.write_text(log.read_text().replace("settle_fall_ns = 0.99", "settle_fall_ns = 0.49"))
    with pytest.raises(datasheet_plots.PlotError, match="fall"):
        datasheet_plots.step_traces(tmp_path / "run")
    log.write_text("settle_ns = 0.9918\n")
    with pytest.raises(datasheet_plots.PlotError, match="no settle_rise_ns"):
        datasheet_plots.step_traces(tmp_path / "run")
    log.unlink()
    with pytest.raises(datasheet_plots.PlotError, match="post.log"):
        datasheet_plots.step_traces(tmp_path / "run")
    (tmp_path / "run" / "step_waves.txt").write_text("time i(vammp)\n0 0\n1 0\n")
    with pytest.raises(waves.WaveError):
        datasheet_plots.step_traces(tmp_path / "run")


def test_step_plot_needs_both_temperatures(tmp_path):
    step = tmp_path / "spec" / "step"
    write_step_run(step / "ss_cold_temp_85")
    write_step_run(step / "ss_cold_temp_-40", delay=0.2e-9)
    datasheet_plots.plot_step(tmp_path, tmp_path, "signoff sim")
    assert (tmp_path / "step.png").stat().st_size > 10000
    assert [temp for temp, _ in datasheet_plots.step_runs(tmp_path)] == [-40, 85]
    shutil.rmtree(step / "ss_cold_temp_85")
    with pytest.raises(datasheet_plots.PlotError, match="85 C"):
        datasheet_plots.plot_step(tmp_path, tmp_path, "signoff sim")


def test_plots_main_draws_only_what_it_is_asked(tmp_path):
    write_step_run(tmp_path / "spec" / "step" / "ss_cold_temp_-40")
    write_step_run(tmp_path / "spec" / "step" / "ss_cold_temp_85")
    datasheet_plots.main([str(tmp_path), str(tmp_path / "doc"), "--only", "step", "--run", "signoff sim step"])
    assert [path.name for path in (tmp_path / "doc").iterdir()] == ["step.png"]
    with pytest.raises(datasheet_plots.PlotError, match="tt_sample_1"):
        datasheet_plots.main([str(tmp_path), str(tmp_path / "doc")])
    with pytest.raises(SystemExit):
        datasheet_plots.main([str(tmp_path), str(tmp_path / "doc"), "--only", "steps"])


# table of figures

def test_run_folder_names():
    assert datasheet_table.run_point("tt") == ("tt", None)
    assert datasheet_table.run_point("ss_cold_temp_-40") == ("ss_cold", -40)
    assert datasheet_table.run_point("ff_hot_temp_85.0_sample_2") == ("ff_hot", 85)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.run_point("sf_temp_27")


def test_every_printed_value_at_every_temperature(case):
    values = datasheet_table.collect(case / "run", "cml_op", "swing_v", datasheet_table.EVERY_TEMPERATURE)
    assert values["tt"] == [0.4008, 0.4011, 0.3994, 0.3994]
    assert min(values["ss_cold"]) == 0.3861 and max(values["ff_hot"]) == 0.4122
    assert datasheet_table.span(values["ss_cold"]) == "0.3861 to 0.3911"
    sfdr = datasheet_table.collect(case / "run", "top", "sfdr25_db", datasheet_table.EVERY)
    assert sfdr == {"tt": [45.2], "ss_cold": [44.1], "ff_hot": [44.9]}


def test_spans_in_both_orders():
    assert datasheet_table.span([0.4, 0.2]) == "0.2 to 0.4"
    assert datasheet_table.span([0.2, 0.4]) == "0.2 to 0.4"
    assert datasheet_table.span([-0.3, 0.1]) == "-0.3 to 0.1"
    assert datasheet_table.span([0.29781, 0.29779]) == "0.2978"
    assert datasheet_table.span([]) == ""
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.number(float("nan"))


def test_a_missing_run_fails(case):
    shutil.rmtree(case / "run" / "spec" / "cml_op" / "ff_hot_temp_85")
    with pytest.raises(datasheet_table.TableError, match="ff_hot at 85 C"):
        datasheet_table.collect(case / "run", "cml_op", "swing_v", datasheet_table.EVERY_TEMPERATURE)
    with pytest.raises(datasheet_table.TableError, match="no runs of cal"):
        datasheet_table.collect(case / "run", "cal", "dnl_unary_lsb", datasheet_table.EVERY)


def test_a_missing_or_garbled_value_fails(case):
    log = case / "run" / "spec" / "array_dc" / "ss_cold" / "run.log"
    log.write_text("sw_off63_pct = 0.0021\n")
    with pytest.raises(datasheet_table.TableError, match="printed no sw_off_pct"):
        datasheet_table.collect(case / "run", "array_dc", "sw_off_pct", datasheet_table.EXTREMES)
    log.write_text("sw_off_pct = 0.00x\n")
    with pytest.raises(datasheet_table.TableError, match="not a number"):
        datasheet_table.collect(case / "run", "array_dc", "sw_off_pct", datasheet_table.EXTREMES)
    log.write_text("sw_off_pct = nan\n")
    with pytest.raises(datasheet_table.TableError, match="not a finite number"):
        datasheet_table.collect(case / "run", "array_dc", "sw_off_pct", datasheet_table.EXTREMES)
    (case / "run" / "spec" / "array_dc" / "sf").mkdir()
    with pytest.raises(datasheet_table.TableError, match="known corner"):
        datasheet_table.collect(case / "run", "array_dc", "sw_off_pct", datasheet_table.EXTREMES)


def test_a_failed_run_fails(case):
    log = case / "run" / "spec" / "array_dc" / "ff_hot" / "run.log"
    log.write_text(log.read_text() + "Error: no such device or model name m.xbias.xmpcml\n")
    with pytest.raises(datasheet_table.TableError, match="the run failed"):
        datasheet_table.collect(case / "run", "array_dc", "sw_off_pct", datasheet_table.EXTREMES)
    log = case / "run" / "spec" / "top" / "tt" / "command.log"
    log.write_text(log.read_text() + "bench failed: BenchError: agreement: ngspice failed\n")
    with pytest.raises(datasheet_table.TableError, match="the run failed"):
        datasheet_table.collect(case / "run", "top", "sfdr25_db", datasheet_table.EVERY)


NEW_FIGURES = [entry for entry in datasheet_table.FIGURES
               if entry[2] in ("top", "cal_proof", "cml_op", "cml_bias_loop", "array_dc") and entry[3] in (
                   "sfdr25_db", "model_sfdr25_db", "model_dnl_before_lsb", "model_sfdr_before_db", "model_dnl_error_lsb",
                   "model_sfdr_error_db", "before_sfdr_db", "swing_v", "phase_margin_deg", "unity_mhz", "sw_off_pct")]


def test_table_of_the_new_figures(case, monkeypatch):
    assert len(NEW_FIGURES) == 11
    monkeypatch.setattr(datasheet_table, "FIGURES", NEW_FIGURES)
    monkeypatch.setattr(datasheet_table, "SINGLE", [("Failed checks of the logic bench", "logic", "failures", "")])
    text = datasheet_table.figures_table(case / "run").split("\n")
    at = text.index("     - cml_bias_loop.phase_margin_deg")
    # tt, ss_cold, ff_hot, min, typ (mean at tt), max
    assert text[at - 1:at + 8] == ["     - schematic", "     - cml_bias_loop.phase_margin_deg", "     - 68.9 to 71.2",
                                   "     - 70.3 to 74.6", "     - 63.5 to 66.1", "     - 63.5", "     - 70.05", "     - 74.6", "     - deg"]
    at = text.index("     - top.sfdr25_db")
    assert text[at - 1:at + 8] == ["     - whole circuit, extracted array", "     - top.sfdr25_db", "     - 45.2", "     - 44.1",
                                   "     - 44.9", "     - 44.1", "     - 45.2", "     - 45.2", "     - dB"]
    at = text.index("     - array_dc.sw_off_pct")
    assert text[at - 1:at + 8] == ["     - extracted array", "     - array_dc.sw_off_pct", "     - ", "     - 0.002825",
                                   "     - 0.6491", "     - 0.002825", "     - ", "     - 0.6491", "     - %"]
    assert "     - cal_proof.model_sfdr_error_db" in text and "     - 0.37" in text
    assert "Blocks" in text and "Logic and flow" in text


def test_table_fails_on_a_figure_that_the_run_lacks(case, monkeypatch):
    monkeypatch.setattr(datasheet_table, "FIGURES", NEW_FIGURES)
    log = case / "run" / "spec" / "top" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("model_sfdr25_db", "model_sfdr_db"))
    with pytest.raises(datasheet_table.TableError, match="ss_cold: top printed no model_sfdr25_db"):
        datasheet_table.figures_table(case / "run")


def test_every_figure_of_the_datasheet_has_its_runs():
    names = [(bench, name) for _, _, bench, name, _, _, _ in datasheet_table.FIGURES]
    assert len(names) == len(set(names))
    for _, _, _, _, _, source, runs in datasheet_table.FIGURES:
        assert source in (datasheet_table.EXTRACTED, datasheet_table.ARRAY, datasheet_table.CELLS, datasheet_table.SCHEMATIC,
                          datasheet_table.MODEL)
        assert runs


# the README's table of results

def test_results_rows_of_the_signoff_table(case):
    rows = {row[0]: row for row in datasheet_table.results_rows(CONFIG, Path("run"))}
    assert list(rows) == ["settle_fs", "main_lsb", "model_sfdr_25", "logic_bench", "sfdr_25", "proof_model_dnl",
                          "cml_swing", "switch_off_share"]
    assert rows["settle_fs"] == ["settle_fs", "step.settle_ns", "≤ 1.6 ns", "", "1.019 to 1.144", ""]
    assert rows["main_lsb"][1:] == ["top.lsb_ua", "≥ 59.375 and ≤ 65.625 uA", "63.19", "63.07", "62.94"]
    assert rows["model_sfdr_25"][2:] == ["≥ 45 dB (stretch)", "46.77 to 46.81", "46.64 to 46.67", "46.92 to 46.93"]
    assert rows["logic_bench"][2:] == ["≤ 0", "0", "", ""]
    assert rows["cml_swing"][3:] == ["0.3994 to 0.4011", "0.3861 to 0.3911", "0.4087 to 0.4122"]
    assert rows["switch_off_share"][3:] == ["", "", "0.6491"]


def test_a_row_given_twice_is_refused(case):
    with open(case / "signoff" / "zonetrim.toml", "a") as stream:
        stream.write('\n[[spec]]\nname = "main_lsb"\nfigure = "top.lsb_ua"\nmin = 59\nunit = "uA"\n')
    with pytest.raises(datasheet_table.TableError, match="main_lsb is given twice"):
        datasheet_table.results_rows(CONFIG, Path("run"))


def test_limits_in_symbols():
    assert datasheet_table.limit("at most 1.6", "ns", False) == "≤ 1.6 ns"
    assert datasheet_table.limit("at least -6, at most -4", "", False) == "≥ -6 and ≤ -4"
    assert datasheet_table.limit("at least 45", "dB", True) == "≥ 45 dB (stretch)"
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.limit("below 1.6", "ns", False)


@pytest.mark.parametrize("path, old, new, message", [
    ("run/spec/values.csv", "main_lsb,ss_cold,63.07", "main_lsb,ss_cold,6x.07", "not a number"),
    ("run/spec/values.csv", "row,where,value,unit,netlist", "row,where,value", "header"),
    ("run/spec/values.csv", "sfdr_25,ff_hot,44.9,dB", "sfdr_25,ff_hot,44.9,mV", "in 'mV'"),
    ("run/spec/values.csv", "sfdr_25,ff_hot", "sfdr_25,sf", "no known corner"),
    ("run/spec/values.csv", "switch_off_share,ff_hot,0.6491,%,configured", "share_of_nothing,ff_hot,1,%,configured", "has no value"),
    ("run/spec/table.md", "| at most 1.6 | 1.1437 | ns |", "| at most 1.6 | ns |", "columns"),
    ("run/spec/table.md", "| Row | Limit |", "| Name | Limit |", "not a table"),
    ("run/spec/table.md", "| at most 1.6 |", "| below 1.6 |", "limit"),
    ("run/spec/table.md", "| proof_model_dnl |", "| a row of another configuration |", "matches 0 rows"),
    ("signoff/zonetrim.toml", 'include = "signoff/zonetrim.limits.toml"', 'include = "signoff/missing.toml"', "missing.toml"),
])
def test_results_fail_on_a_garbled_run(case, path, old, new, message):
    text = (case / path).read_text()
    assert old in text
    (case / path).write_text(text.replace(old, new))
    with pytest.raises((datasheet_table.TableError, OSError), match=message):
        datasheet_table.results_rows(CONFIG, Path("run"))


def test_results_fail_on_a_value_of_an_unknown_row(case):
    with open(case / "run" / "spec" / "values.csv", "a") as stream:
        stream.write("dropped_row,tt,1,,configured\n")
    with pytest.raises(datasheet_table.TableError, match="dropped_row is not in the run's table"):
        datasheet_table.results_rows(CONFIG, Path("run"))


def test_results_fail_on_a_row_that_the_run_lacks(case):
    with open(case / "signoff" / "zonetrim.toml", "a") as stream:
        stream.write('\n[[spec]]\nname = "new_row"\nfigure = "top.power_mw"\nmax = 60\nunit = "mW"\n')
    with pytest.raises(datasheet_table.TableError, match="new_row"):
        datasheet_table.results_rows(CONFIG, Path("run"))


def test_readme_section_is_replaced_between_the_markers(case):
    readme = (case / "README.md").read_text()
    text = datasheet_table.replace_section(readme, datasheet_table.results_section(CONFIG, Path("run")), "README.md")
    before, after = readme.split(datasheet_table.BEGIN)[0], readme.split(datasheet_table.END)[1]
    assert text.startswith(before) and text.endswith(after)
    assert "stale" not in text
    assert "`make datasheet`" in text and "`signoff run signoff/zonetrim.toml`" in text and "in `run`, the run folders" in text
    assert "| main_lsb | top.lsb_ua | ≥ 59.375 and ≤ 65.625 uA | 63.19 | 63.07 | 62.94 |" in text
    again = datasheet_table.replace_section(text, datasheet_table.results_section(CONFIG, Path("run")), "README.md")
    assert again == text


@pytest.mark.parametrize("change", ["no begin", "no end", "twice", "reversed"])
def test_readme_without_its_markers_is_refused(case, change):
    readme = (case / "README.md").read_text()
    begin, end = datasheet_table.BEGIN, datasheet_table.END
    readme = {"no begin": readme.replace(begin, "<!-- results -->"),
              "no end": readme.replace(end, ""),
              "twice": readme + "\n" + begin + "\n",
              "reversed": readme.replace(begin, "@").replace(end, begin).replace("@", end)}[change]
    with pytest.raises(datasheet_table.TableError, match="README.md"):
        datasheet_table.replace_section(readme, ["new"], "README.md")


def test_main_writes_both_or_neither(case, monkeypatch):
    monkeypatch.setattr(datasheet_table, "FIGURES", NEW_FIGURES)
    monkeypatch.setattr(datasheet_table, "SINGLE", [("Failed checks of the logic bench", "logic", "failures", "")])
    monkeypatch.setattr("sys.argv", ["datasheet_table.py", CONFIG, "run", "figures.rst", "README.md"])
    datasheet_table.main()
    assert (case / "figures.rst").read_text().startswith(".. generated by make datasheet")
    assert "| cml_swing | cml_op.swing_v |" in (case / "README.md").read_text()

    (case / "figures.rst").unlink()
    (case / "README.md").write_text("no markers\n")
    with pytest.raises(datasheet_table.TableError, match="README.md"):
        datasheet_table.main()
    assert not (case / "figures.rst").exists()
