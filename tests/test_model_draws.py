import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure
import model_draws
from model_draws import DrawError

CASES = Path(__file__).resolve().parent / "cases"
LSB = 62.5e-6


def nominal_blocks():
    return json.loads((CASES / "model_blocks.json").read_text())


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_draws.build(tmp_path_factory.mktemp("model_tb"))


@pytest.fixture(scope="module")
def nominal(image, tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    results = model_draws.run_draws(folder, nominal_blocks(), seed=1, draws=2, mismatch=False, image=image)
    return folder, results


def run_one(image, folder, blocks, seed=1, draws=1, mismatch=False):
    return model_draws.run_draws(folder, blocks, seed=seed, draws=draws, mismatch=mismatch, image=image)


def static_levels(binary=(1, 2, 4), unary=8.0):
    """outp - outn of every code for cells of the given sizes in LSB, with no mismatch."""
    levels = []
    for code in range(64):
        cells = [unary] * 7 + list(binary)
        on = [index < code >> 3 for index in range(7)] + [bool(code >> bit & 1) for bit in range(3)]
        outp = sum(size for size, steered in zip(cells, on) if steered)
        levels.append((2 * outp - sum(cells)) * LSB)
    return np.array(levels)


def settled_tone(tone, levels=None, delay=0.3e-9, tau=0.15e-9):
    """Samples of the static levels on the record grid, each period one exponential from the last."""
    levels = static_levels() if levels is None else levels
    targets = levels[measure.test_vector(tone)]
    step = 2e-9 / 32
    first = int(math.ceil(delay / step - 0.5))
    start = np.zeros(64)
    for _ in range(3):
        for n in range(64):
            start[n] = targets[n - 1] + (start[n - 1] - targets[n - 1]) * math.exp(-2e-9 / tau)
    offsets = (first + np.arange(32) + 0.5) * step - delay
    return (targets[:, None] + (start - targets)[:, None] * np.exp(-offsets / tau)[None, :]).ravel()


def spectrum_sfdr(samples, tone):
    spectrum = np.abs(np.fft.rfft(samples))
    others = [spectrum[index] for index in range(1, 33) if index != tone]
    return 20 * math.log10(spectrum[tone] / max(others))


# known answers

def test_nominal_draw_calibrates_to_zero_codes(nominal):
    _, results = nominal
    assert len(results) == 2
    for result in results:
        assert result["codes"] == [0] * 7
        assert result["cal_ok"] == 1
        assert result["done_s"] == pytest.approx(2.565e-6, abs=1e-12)
        for phase in ("before", "after"):
            assert result[phase]["inl_lsb"] < 1e-3
            assert result[phase]["dnl_unary_lsb"] < 1e-3
            levels = result[phase]["levels"]
            assert levels[63] - levels[0] == pytest.approx(126 * LSB, rel=1e-5)


def test_nominal_sfdr_matches_the_settled_staircase(nominal):
    _, results = nominal
    for tone in (7, 25):
        expected = spectrum_sfdr(settled_tone(tone), tone)
        for phase in ("before", "after"):
            assert results[0][phase]["sfdr_db"][tone] == pytest.approx(expected, abs=0.01)
    # the test vector alone gives 47.7 dB at 7/64 fs
    assert results[0]["after"]["sfdr_db"][7] == pytest.approx(47.7, abs=1.0)
    assert results[0]["after"]["sfdr_db"] == results[1]["after"]["sfdr_db"]


def test_record_samples_follow_the_model(nominal):
    folder, _ = nominal
    record = next(model_draws.read_output(folder / "model_draws.txt", 2))
    tone, time, current = record["after"]["traces"][3]
    assert tone == 7
    assert time[0] == pytest.approx(5.5 * 2e-9 / 32, rel=1e-12)
    assert current == pytest.approx(settled_tone(7), abs=0.6e-9)


def test_b4_of_three_units_spoils_linearity(image, tmp_path):
    blocks = nominal_blocks()
    blocks["binary_a"] = [LSB, 2 * LSB, 3 * LSB]
    result = run_one(image, tmp_path, blocks)[0]
    # each unary step moves 8 LSB against the 6 of the binary cells, over 62 LSB in 63 codes
    assert result["before"]["dnl_unary_lsb"] == pytest.approx(2 * 63 / 62 - 1, abs=2e-3)
    assert result["before"]["inl_lsb"] > 0.4
    levels = static_levels(binary=(1, 2, 3))
    assert result["before"]["levels"] == pytest.approx(levels, abs=0.6e-9)
    for tone in (7, 25):
        assert result["before"]["sfdr_db"][tone] == pytest.approx(spectrum_sfdr(settled_tone(tone, levels), tone), abs=0.01)
    assert min(result["before"]["sfdr_db"].values()) < 38
    # the reference is 1 LSB low, so every search ends on -8 and cal_ok stays low
    assert result["codes"] == [-8] * 7
    assert result["cal_ok"] == 0
    assert result["after"]["dnl_unary_lsb"] < result["before"]["dnl_unary_lsb"] / 2


@pytest.mark.parametrize("cell", [2, 5])
def test_unary_cell_half_lsb_high_is_trimmed(image, tmp_path, cell):
    blocks = nominal_blocks()
    blocks["unary_a"][cell] = 7.5 * LSB
    result = run_one(image, tmp_path, blocks)[0]
    levels = {code: float(level) for code, level in enumerate(result["before"]["levels"])}
    dnl, worst, steps = measure.dnl_unary(levels)
    assert worst == cell + 1
    assert steps[cell + 1] == pytest.approx(1.5 * 63 / 63.5 - 1, abs=2e-3)
    assert result["before"]["dnl_unary_lsb"] == pytest.approx(dnl)
    assert result["codes"] == [-4 if index == cell else 0 for index in range(7)]
    assert result["after"]["dnl_unary_lsb"] < 0.15
    assert result["after"]["inl_lsb"] < result["before"]["inl_lsb"] / 2


@pytest.mark.parametrize("cell", [1, 3])
def test_a_missing_trim_unit_stays_in_its_own_cell(image, tmp_path, cell):
    # the 1 LSB trim unit of one cell missing: that cell is 7 LSB at c = 0 and the rest are 8
    blocks = nominal_blocks()
    blocks["trim_a"][4 * cell + 3] = 0.0
    result = run_one(image, tmp_path, blocks)[0]
    levels = {code: float(level) for code, level in enumerate(result["before"]["levels"])}
    dnl, worst, steps = measure.dnl_unary(levels)
    assert worst == cell + 1
    assert dnl == pytest.approx(1.0, abs=2e-3)
    assert [abs(steps[k]) < 0.05 for k in range(1, 8) if k != cell + 1] == [True] * 6
    # no code reaches the reference, so the end-point check fails on every attempt and the codes stay at c = 0
    assert result["codes"] == [0] * 7
    assert result["cal_ok"] == 0
    assert result["after"]["dnl_unary_lsb"] == pytest.approx(1.0, abs=2e-3)


def test_mismatch_draws_repeat_with_their_seed(image, tmp_path):
    blocks = nominal_blocks()
    blocks["unit_sigma"] = 0.015
    one = run_one(image, tmp_path / "one", blocks, seed=7, draws=2, mismatch=True)
    again = run_one(image, tmp_path / "again", blocks, seed=7, draws=2, mismatch=True)
    other = run_one(image, tmp_path / "other", blocks, seed=8, draws=2, mismatch=True)
    assert [result["codes"] for result in one] == [result["codes"] for result in again]
    assert np.array_equal(one[1]["before"]["levels"], again[1]["before"]["levels"])
    assert not np.array_equal(one[0]["before"]["levels"], other[0]["before"]["levels"])
    assert not np.array_equal(one[0]["before"]["levels"], one[1]["before"]["levels"])
    for result in one:
        assert 0.003 < result["before"]["inl_lsb"] < 1.0


# figures over draws

def synthetic(inl, dnl, worst, tone_of_worst, cal_ok=1, offset=0.0, gain=0.0):
    sfdr = {tone: 50.0 + tone / 100 for tone in model_draws.TONES}
    sfdr[tone_of_worst] = worst
    phase = {"levels": None, "inl_lsb": inl, "dnl_unary_lsb": dnl, "offset_lsb": offset, "gain_error_pct": gain,
             "sfdr_db": sfdr, "spur_bin": {}}
    before = dict(phase, inl_lsb=2 * inl, dnl_unary_lsb=2 * dnl, offset_lsb=-2 * offset, gain_error_pct=3 * gain,
                  sfdr_db={tone: value - 3 for tone, value in sfdr.items()})
    return {"draw": 0, "codes": [0] * 7, "cal_ok": cal_ok, "done_s": 2.565e-6, "before": before, "after": phase}


def synthetic_draws(order):
    # 21 draws, so the 5th and 95th percentiles fall on the 2nd and 20th sorted values
    draws = []
    for index in order:
        tone = model_draws.TONES[index % 13]
        draws.append(synthetic(inl=index / 100, dnl=index / 200, worst=30.0 + index, tone_of_worst=tone, cal_ok=int(index != 4),
                               offset=(index - 10) / 100, gain=-index / 10))
    return draws


@pytest.mark.parametrize("order", [list(range(21)), list(range(20, -1, -1))])
def test_figures_percentiles_in_both_orders(order):
    found = model_draws.figures(synthetic_draws(order))
    assert found["draws"] == 21
    assert found["inl95_lsb"] == pytest.approx(0.19)
    assert found["inl95_before_lsb"] == pytest.approx(0.38)
    assert found["dnl95_lsb"] == pytest.approx(0.095)
    assert found["dnl95_before_lsb"] == pytest.approx(0.19)
    # offsets of -0.10 to +0.10 LSB: the 95th percentile of their size is the 20th sorted of 21
    assert found["offset95_lsb"] == pytest.approx(0.10)
    assert found["offset95_before_lsb"] == pytest.approx(0.20)
    assert found["gain_error95_pct"] == pytest.approx(1.9)
    assert found["gain_error95_before_pct"] == pytest.approx(5.7)
    assert found["sfdr_worst_p5_db"] == pytest.approx(31.0)
    assert found["sfdr_worst_p5_before_db"] == pytest.approx(28.0)
    # worst tones 30 + index dB: index 10 and above pass 40 dB
    assert found["sfdr_yield"] == pytest.approx(11 / 21)
    assert found["sfdr_yield_before"] == pytest.approx(8 / 21)
    assert found["cal_ok_share"] == pytest.approx(20 / 21)
    # k = 25 is the worst tone of draws 12 only, so its 5th percentile is the 50.25 of the rest
    assert found["sfdr25_p5_db"] == pytest.approx(50.25)
    assert found["tones"] == list(model_draws.TONES)
    assert len(found["sfdr_p5_db"]) == 13 and len(found["sfdr_median_before_db"]) == 13


@pytest.mark.parametrize("worst_first", [True, False])
def test_figures_worst_tone_in_both_orders(worst_first):
    low = synthetic(0.1, 0.1, 39.0, tone_of_worst=1)
    high = synthetic(0.1, 0.1, 45.0, tone_of_worst=25)
    draws = [low, high] if worst_first else [high, low]
    found = model_draws.figures(draws)
    assert found["sfdr_yield"] == 0.5
    assert found["sfdr_worst_p5_db"] == pytest.approx(39.0 + 0.05 * 6)
    index = model_draws.TONES.index(25)
    assert found["sfdr_p5_db"][index] == pytest.approx(45.0 + 0.05 * (50.25 - 45.0))
    assert found["sfdr_median_db"][0] == pytest.approx((39.0 + 50.01) / 2)


def test_tone_table_lists_every_tone(tmp_path):
    path = tmp_path / "tones.txt"
    text = model_draws.tone_table(synthetic_draws(range(21)), path)
    assert path.read_text() == text
    rows = text.strip().split("\n")[2:]
    assert [int(row.split()[0]) for row in rows] == list(model_draws.TONES)
    assert float(rows[-1].split()[1]) == pytest.approx(195.31)


def test_figures_without_draws_or_with_a_missing_tone_fail():
    with pytest.raises(DrawError):
        model_draws.figures([])
    draw = synthetic(0.1, 0.1, 45.0, tone_of_worst=25)
    del draw["after"]["sfdr_db"][25]
    with pytest.raises(DrawError):
        model_draws.figures([draw])
    draw = synthetic(0.1, math.nan, 45.0, tone_of_worst=25)
    with pytest.raises(DrawError):
        model_draws.figures([draw])


# missing or garbled input

@pytest.mark.parametrize("change", ["missing", "unknown", "nan", "short list", "string", "negative", "zero lsb", "late delay"])
def test_garbled_blocks_fail(change):
    blocks = nominal_blocks()
    if change == "missing":
        del blocks["tau_s"]
    elif change == "unknown":
        blocks["tau"] = 1e-10
    elif change == "nan":
        blocks["unary_a"][3] = math.nan
    elif change == "short list":
        blocks["trim_a"] = blocks["trim_a"][:3]
    elif change == "string":
        blocks["load_ohm"] = "100"
    elif change == "negative":
        blocks["load_sigma"] = -0.002
    elif change == "zero lsb":
        blocks["lsb_a"] = 0.0
    else:
        blocks["delay_s"] = 2e-9
    with pytest.raises(DrawError):
        model_draws.parameter_text(blocks)


def test_parameter_file_order():
    numbers = [float(line) for line in model_draws.parameter_text(nominal_blocks()).split()]
    assert len(numbers) == 53
    assert numbers[:3] == [LSB, 0.005, 7 * LSB]
    assert numbers[9:13] == [LSB / 8, LSB / 4, LSB / 2, LSB]
    assert numbers[33:37] == [LSB / 8, LSB / 4, LSB / 2, LSB]
    assert numbers[41:44] == [LSB, 2 * LSB, 4 * LSB]
    assert numbers[-2:] == [0.3e-9, 0.15e-9]


def test_a_zero_trim_current_is_accepted_and_a_negative_one_is_not():
    blocks = nominal_blocks()
    blocks["trim_a"][15] = 0.0
    model_draws.parameter_text(blocks)
    blocks["trim_a"][15] = -1e-9
    with pytest.raises(DrawError):
        model_draws.parameter_text(blocks)


@pytest.mark.parametrize("change", ["short", "long", "word"])
def test_model_tb_refuses_a_garbled_parameter_file(image, tmp_path, change):
    lines = model_draws.parameter_text(nominal_blocks()).split("\n")[:-1]
    if change == "short":
        lines = lines[:-1]
    elif change == "long":
        lines.append("1.0")
    else:
        lines[5] = "seven"
    (tmp_path / "blocks.txt").write_text("\n".join(lines) + "\n")
    ran = subprocess.run([shutil.which("vvp"), "-n", str(image), "+blocks=blocks.txt", "+seed=1", "+draws=1", "+mismatch=0",
                          "+out=out.txt"], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    assert ran.returncode != 0
    assert (tmp_path / "out.txt").read_text().startswith("error - parameter file")


def garble(source, target, change):
    lines = source.read_text().split("\n")
    tone = lines.index("tone 0 after 7 5")
    if change == "truncated":
        text = "\n".join(lines[:tone + 20])
    elif change == "cut line":
        text = "\n".join(lines[:tone + 20]) + "\n" + lines[tone + 20][:40]
    elif change == "garbled sample":
        lines[tone + 9] = lines[tone + 9].replace(" ", " 1x", 1)
        text = "\n".join(lines)
    elif change == "short period":
        lines[tone + 9] = lines[tone + 9].rsplit(" ", 1)[0]
        text = "\n".join(lines)
    elif change == "missing period":
        del lines[tone + 9]
        text = "\n".join(lines)
    elif change == "error line":
        calibration = next(index for index, line in enumerate(lines) if line.startswith("cal 0"))
        lines[calibration] = "error 0 done did not rise within 1000 cycles of clk_cal"
        text = "\n".join(lines)
    elif change == "wrong tone":
        lines[tone] = "tone 0 after 9 5"
        text = "\n".join(lines)
    elif change == "code out of range":
        calibration = next(index for index, line in enumerate(lines) if line.startswith("cal 0"))
        lines[calibration] = lines[calibration].rsplit(" ", 1)[0] + " 9"
        text = "\n".join(lines)
    elif change == "no end":
        text = "\n".join(line for line in lines if not line.startswith("end"))
    else:
        text = "\n".join(lines) + "draw 1\n"
    target.write_text(text)


@pytest.mark.parametrize("change", ["truncated", "cut line", "garbled sample", "short period", "missing period", "error line",
                                    "wrong tone", "code out of range", "no end", "after the end"])
def test_garbled_output_fails(nominal, tmp_path, change):
    folder, _ = nominal
    source = tmp_path / "one.txt"
    # one draw of the nominal run, closed by its own end line
    lines = (folder / "model_draws.txt").read_text().split("\n")
    second = lines.index("draw 1")
    source.write_text("\n".join(lines[:second]) + "\nend 1\n")
    assert len(list(model_draws.read_output(source, 1))) == 1
    target = tmp_path / "garbled.txt"
    garble(source, target, change)
    with pytest.raises(DrawError):
        list(model_draws.read_output(target, 1))


def test_wrong_draw_count_fails(nominal):
    folder, _ = nominal
    with pytest.raises(DrawError):
        list(model_draws.read_output(folder / "model_draws.txt", 3))
    with pytest.raises(DrawError):
        list(model_draws.read_output(folder / "model_draws.txt", 1))
    with pytest.raises(DrawError):
        list(model_draws.read_output(folder / "absent.txt", 1))


def calibration_lines(codes, cal_ok=1):
    lines = [f"calrec attempt=1 cell={cell} order={order} check=pass code=0" for cell in range(1, 8) for order in "AB"]
    lines += [f"calrec final cell={cell} code={code}" for cell, code in enumerate(codes, start=1)]
    return lines + [f"calrec done cal_ok={cal_ok}"]


def test_transcript_gives_the_printed_codes():
    text = "\n".join(calibration_lines([0, 1, 0, -2, 0, 0, 7]) + calibration_lines([0] * 7, 0)
                     + ["/work/tb/model_tb.sv:261: $finish called at 7856000000 (1fs)", ""])
    assert model_draws.transcript(text) == [([0, 1, 0, -2, 0, 0, 7], 1), ([0] * 7, 0)]


@pytest.mark.parametrize("change", ["stray line", "six codes", "out of order"])
def test_garbled_transcript_fails(change):
    lines = calibration_lines([0] * 7)
    if change == "stray line":
        lines.insert(3, "VCD warning: something")
    elif change == "six codes":
        del lines[16]
    else:
        lines[15], lines[16] = lines[16], lines[15]
    with pytest.raises(DrawError):
        model_draws.transcript("\n".join(lines))
