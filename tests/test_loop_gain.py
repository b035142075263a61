import math

import numpy as np
import pytest

import loop_gain
from loop_gain import LoopError

FREQUENCY = np.logspace(3, 10, 561)


def two_pole(gain=200.0, first=1e5, second=2e8):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(gain=200.0, first=1e5, second=2e8):
    # |T| = 1 solved for the two-pole loop, then the phase there
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = gain / abs((1 + 1j * middle / first) * (1 + 1j * middle / second))
        low, high = (middle, high) if value > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def injections(loop, source_to_load=0.3):
    """Voltage and current ratios at a break between a driver of output impedance z_s and a load z_l.

    With the driver's open-circuit gain a = loop (1 + z), the true loop gain is loop.
    """
    z = source_to_load * (1 + 1j * FREQUENCY / 1e8)
    a = loop * (1 + z)
    return a + z, (1 + a) / z


def test_middlebrook_recovers_a_loaded_loop():
    loop = two_pole()
    tv, ti = injections(loop)
    assert loop_gain.middlebrook(tv, ti) == pytest.approx(loop, rel=1e-9)
    # the voltage injection alone reads the loading as gain
    assert abs(tv[0]) > 1.2 * abs(loop[0])


@pytest.mark.parametrize("second", [2e8, 4e7])
def test_margins_of_a_two_pole_loop(second):
    unity, margin, low = loop_gain.margins(FREQUENCY, two_pole(second=second))
    expected_unity, expected_margin = exact_margin(second=second)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert low == pytest.approx(20 * math.log10(200), abs=0.01)


def test_a_third_pole_lowers_the_margin_by_its_phase():
    s = 2j * np.pi * FREQUENCY
    third = two_pole() / (1 + s / (2 * np.pi * 1e8))
    unity, margin, _ = loop_gain.margins(FREQUENCY, third)
    low, high = 1e6, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = 200 / abs((1 + 1j * middle / 1e5) * (1 + 1j * middle / 2e8) * (1 + 1j * middle / 1e8))
        low, high = (middle, high) if value > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 1e5) + math.atan(low / 2e8) + math.atan(low / 1e8))
    assert unity == pytest.approx(low, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)


def dipping(first_phase, second_phase):
    """A made-up loop gain that falls through unity, rises above it and falls through it again."""
    magnitude_db = np.interp(np.log10(FREQUENCY), [3, 6, 7, 8, 10], [40, -5, 5, -10, -40])
    phase = np.interp(np.log10(FREQUENCY), [3, 5.5, 6.5, 7.1, 10], [0, first_phase, first_phase, second_phase, second_phase])
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, worst", [((-120, -150), 30), ((-150, -120), 30)])
def test_the_worst_of_two_crossings_is_kept(phases, worst):
    unity, margin, _ = loop_gain.margins(FREQUENCY, dipping(*phases))
    assert margin == pytest.approx(worst, abs=0.5)
    first_crossing = 10 ** (3 + 3 * 40 / 45)
    assert (unity == pytest.approx(first_crossing, rel=0.02)) == (phases[0] < phases[1])


def test_positive_feedback_or_no_crossing_fails():
    with pytest.raises(LoopError):
        loop_gain.margins(FREQUENCY, -two_pole())
    with pytest.raises(LoopError):
        loop_gain.margins(FREQUENCY, two_pole(gain=0.5))
    with pytest.raises(LoopError):
        loop_gain.margins(FREQUENCY[:100], two_pole()[:100])
    with pytest.raises(LoopError):
        loop_gain.margins(FREQUENCY, np.full(FREQUENCY.size, math.nan + 0j))


def write_table(path, names, columns):
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [" ".join([f"{frequency:.10e}"] + [f"{part:.10e}" for value in values for part in (value.real, value.imag)])
            for frequency, *values in zip(FREQUENCY, *columns)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_read_complex_gives_the_columns(tmp_path):
    loop = two_pole()
    write_table(tmp_path / "t.txt", ["v(rep)", "v(sense)"], [loop, 1 + 0 * loop])
    frequency, columns = loop_gain.read_complex(tmp_path / "t.txt", ["v(rep)", "v(sense)"])
    assert frequency == pytest.approx(FREQUENCY)
    assert columns["v(rep)"] == pytest.approx(loop, rel=1e-9)


@pytest.mark.parametrize("change", ["missing", "header", "short row", "word", "falling"])
def test_read_complex_refuses_a_garbled_file(tmp_path, change):
    path = tmp_path / "t.txt"
    write_table(path, ["v(rep)"], [two_pole()])
    lines = path.read_text().split("\n")
    if change == "missing":
        path.unlink()
    elif change == "header":
        lines[0] = "frequency v(rep) v(sense)"
    elif change == "short row":
        lines[5] = lines[5].rsplit(" ", 1)[0]
    elif change == "word":
        lines[5] = lines[5].replace("e", "x", 1)
    else:
        lines[5], lines[6] = lines[6], lines[5]
    if change != "missing":
        path.write_text("\n".join(lines))
    with pytest.raises(LoopError):
        loop_gain.read_complex(path, ["v(rep)"])
