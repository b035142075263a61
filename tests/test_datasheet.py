import numpy as np
import pytest

import datasheet_plots
import datasheet_table


def test_linearity_of_a_known_error():
    levels = np.arange(64) * 125e-6
    levels[40:] += 62.5e-6  # half a code step from code 40 on, before the end-point fit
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


def test_table_spans_and_typical(tmp_path):
    for run, value in (("tt_sample_1", 0.2), ("tt_sample_2", 0.4), ("ss_cold_sample_1", 0.9), ("ff_hot_sample_1", 0.1)):
        folder = tmp_path / "spec" / "cal" / run
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"dnl_unary_lsb = {value}\n")
    values = datasheet_table.collect(tmp_path, "cal", "dnl_unary_lsb")
    assert values == {"tt": [0.2, 0.4], "ss_cold": [0.9], "ff_hot": [0.1]}
    assert datasheet_table.span([0.4, 0.2]) == "0.2 to 0.4"
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.collect(tmp_path, "cal", "missing_lsb")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.number(float("nan"))
