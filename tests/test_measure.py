import math

import numpy as np
import pytest

import measure
from measure import MeasureError

TAU = 0.143e-9
STEP = 7.875e-3


def exponential(start, stop, tau=TAU, t0=1e-9, end=7e-9, points=20000):
    time = np.linspace(0, end, points)
    current = np.where(time < t0, start, stop + (start - stop) * np.exp(-(time - t0) / tau))
    return time, current


# settling

def test_settle_of_known_exponential():
    time, current = exponential(0, STEP)
    settle, final = measure.settle_time(time, current, clock_crossing=1e-9, hold_end=7e-9)
    assert settle == pytest.approx(0.69e-9, rel=0.01)
    assert settle == pytest.approx(TAU * math.log(126), rel=0.005)
    assert final == pytest.approx(STEP, rel=1e-6)


def test_settle_band_off_by_two_is_caught():
    time, current = exponential(0, STEP)
    settle, _ = measure.settle_time(time, current, 1e-9, 7e-9)
    narrow, _ = measure.settle_time(time, current, 1e-9, 7e-9, band=measure.LSB_A / 2)
    wide, _ = measure.settle_time(time, current, 1e-9, 7e-9, band=measure.LSB_A * 2)
    assert narrow == pytest.approx(TAU * math.log(252), rel=0.005)
    assert abs(narrow - settle) > 0.09e-9
    assert abs(wide - settle) > 0.09e-9


def test_settle_counts_from_the_clock_crossing():
    time, current = exponential(0, STEP, t0=1.2e-9)
    late, _ = measure.settle_time(time, current, clock_crossing=1e-9, hold_end=7e-9)
    assert late == pytest.approx(0.2e-9 + TAU * math.log(126), rel=0.005)


def test_settle_falling_step_matches_rising():
    time, rising = exponential(0, STEP)
    _, falling = exponential(STEP, 0)
    up, _ = measure.settle_time(time, rising, 1e-9, 7e-9)
    down, final = measure.settle_time(time, falling, 1e-9, 7e-9)
    assert down == pytest.approx(up, rel=1e-3)
    assert final == pytest.approx(0, abs=1e-9)


def test_settle_unsettled_trace_fails():
    time, current = exponential(0, STEP, tau=3e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, current, 1e-9, 7e-9)


def test_worst_picks_the_larger_in_both_orders():
    assert measure.worst({"rise": 1.1, "fall": 1.3}) == (1.3, "fall")
    assert measure.worst({"rise": 1.3, "fall": 1.1}) == (1.3, "rise")
    with pytest.raises(MeasureError):
        measure.worst({"rise": 1.0, "fall": float("nan")})
    with pytest.raises(MeasureError):
        measure.worst({})


def test_time_constant_of_known_exponential():
    time, current = exponential(0, STEP)
    assert measure.time_constant(time, current, 0.5e-9, 7e-9) == pytest.approx(TAU, rel=0.01)
    time, current = exponential(STEP, 0, tau=2 * TAU)
    assert measure.time_constant(time, current, 0.5e-9, 7e-9) == pytest.approx(2 * TAU, rel=0.01)


@pytest.mark.parametrize("bad", ["nan", "backwards", "short", "shape"])
def test_garbled_traces_fail(bad):
    time, current = exponential(0, STEP)
    if bad == "nan":
        current = current.copy()
        current[100] = np.nan
    elif bad == "backwards":
        time = time.copy()
        time[50], time[51] = time[51], time[50]
    elif bad == "short":
        time, current = time[:1], current[:1]
    else:
        current = current[:-1]
    with pytest.raises(MeasureError):
        measure.settle_time(time, current, 1e-9, 7e-9)


def test_window_outside_the_run_fails():
    time, current = exponential(0, STEP)
    with pytest.raises(MeasureError):
        measure.settle_time(time, current, 1e-9, 9e-9)


# edges

def test_edge_skew_sign():
    time = np.linspace(0, 1e-9, 1001)
    early = np.tanh((time - 0.40e-9) / 20e-12)
    late = np.tanh((time - 0.43e-9) / 20e-12)
    assert measure.edge_skew(time, early, late) == pytest.approx(30e-12, abs=0.5e-12)
    assert measure.edge_skew(time, late, early) == pytest.approx(-30e-12, abs=0.5e-12)
    assert measure.edge_skew(time, -early, -late, direction=-1) == pytest.approx(30e-12, abs=0.5e-12)


def test_peak_deviation():
    time = np.linspace(0, 2e-9, 2001)
    node = 1.0 - 0.08 * np.exp(-((time - 0.5e-9) / 50e-12) ** 2)
    assert measure.peak_deviation(time, node, 0, 2e-9) == pytest.approx(0.08, rel=0.01)


# static linearity

def ideal_levels(lsb=125e-6, offset=-3.9e-3):
    return {code: offset + code * lsb for code in range(64)}


def test_dnl_unary_known_error():
    levels = ideal_levels()
    lsb = 125e-6
    # U3 0.3 LSB high moves codes 24..63 up, so the end points move too
    for code in range(24, 64):
        levels[code] += 0.3 * lsb
    span = (levels[63] - levels[0]) / 63
    expected = abs((lsb + 0.3 * lsb) / span - 1)
    dnl, k, _ = measure.dnl_unary(levels)
    assert k == 3
    assert dnl == pytest.approx(expected, rel=1e-9)
    assert dnl == pytest.approx(0.295, abs=0.002)


def test_dnl_unary_picks_the_worst_in_both_orders():
    lsb = 125e-6
    first = ideal_levels()
    for code in range(16, 64):
        first[code] += 0.2 * lsb
    for code in range(48, 64):
        first[code] -= 0.4 * lsb
    second = ideal_levels()
    for code in range(16, 64):
        second[code] -= 0.4 * lsb
    for code in range(48, 64):
        second[code] += 0.2 * lsb
    assert measure.dnl_unary(first)[1] == 6
    assert measure.dnl_unary(second)[1] == 2


def test_dnl_sign_of_the_step():
    levels = {code: -value for code, value in ideal_levels().items()}
    dnl, _, steps = measure.dnl_unary(levels)
    assert dnl == pytest.approx(0, abs=1e-9)
    assert all(abs(step) < 1e-9 for step in steps.values())


def test_inl_known_bow():
    lsb = 125e-6
    levels = {code: code * lsb + 0.5 * lsb * math.sin(math.pi * code / 63) for code in range(64)}
    inl, code, _ = measure.inl_endpoint(levels)
    assert inl == pytest.approx(0.5 * math.sin(math.pi * 31 / 63), rel=1e-6)
    assert code in (31, 32)


def test_linearity_missing_code_fails():
    levels = ideal_levels()
    del levels[40]
    with pytest.raises(MeasureError):
        measure.dnl_unary(levels)
    with pytest.raises(MeasureError):
        measure.inl_endpoint(levels)
    levels = ideal_levels()
    levels[0] = levels[63]
    with pytest.raises(MeasureError):
        measure.inl_endpoint(levels)


# spectrum

def staircase(codes, period=2e-9, repeats=2, lsb=125e-6):
    time, current = [], []
    for n, code in enumerate(list(codes) * repeats):
        time += [n * period, (n + 1) * period - 1e-15]
        current += [code * lsb, code * lsb]
    return np.array(time), np.array(current), len(codes) * repeats * period


def test_sfdr_of_the_test_vector():
    time, current, end = staircase(measure.test_vector(7))
    value, _ = measure.sfdr(time, current, end, 2e-9)
    assert value == pytest.approx(47.7, abs=0.05)


def test_sfdr_of_a_known_harmonic():
    period = 2e-9
    samples = np.arange(128)
    for level_db in (40, 34):
        spur = 10 ** (-level_db / 20)
        codes = np.sin(2 * np.pi * 7 * samples / 64) + spur * np.sin(2 * np.pi * 21 * samples / 64)
        time, current, end = staircase(codes, period, repeats=1, lsb=1)
        value, spur_bin = measure.sfdr(time, current, end, period)
        # sinc droop of the hold: 21/64 and 7/64 of fs
        droop = 20 * math.log10(np.sinc(7 / 64) / np.sinc(21 / 64))
        assert spur_bin == 21
        assert value == pytest.approx(level_db + droop, abs=0.05)


def test_sfdr_window_outside_fails():
    time, current, end = staircase(measure.test_vector(7), repeats=1)
    with pytest.raises(MeasureError):
        measure.sfdr(time, current, end + 2e-9, 2e-9)


# supply and held states

def test_code_dependence():
    time = np.linspace(0, 40e-9, 40001)
    current = 20e-3 + np.where((time > 10e-9) & (time < 12e-9), 0.4e-3, 0.0)
    value = measure.code_dependence(time, current, 0, 40e-9)
    assert value == pytest.approx(0.4e-3 / (20e-3 + 0.4e-3 / 20) * 100 - 0.02 * 100 / 20, rel=0.02)
    assert 1.8 < value < 2.1


def test_held_movement_picks_the_worst_window_in_both_orders():
    time = np.linspace(0, 40e-9, 4001)
    value = np.where((time > 5e-9) & (time < 6e-9), 1.0, 0.0) + np.where((time > 25e-9) & (time < 26e-9), 3.0, 0.0)
    assert measure.held_movement(time, value, [(0, 10e-9), (20e-9, 30e-9)]) == (pytest.approx(3.0), 1)
    assert measure.held_movement(time, value, [(20e-9, 30e-9), (0, 10e-9)]) == (pytest.approx(3.0), 0)


def test_steady_edges_leave_out_a_change_and_the_edge_after():
    states = [(0, 0)] * 4 + [(1, 0)] * 4 + [(1, 1)] * 3
    assert measure.steady_edges(states) == [2, 3, 6, 7, 10]
    assert measure.steady_edges(states, hold=1) == [1, 2, 3, 5, 6, 7, 9, 10]
    with pytest.raises(MeasureError):
        measure.steady_edges(states, hold=0)


# noise conversion

def single_pole(frequency, density0, pole):
    return density0 / np.sqrt(1 + (frequency / pole) ** 2)


def test_noise_of_a_single_pole_stage():
    # density at the latch input of a stage of gain 10 with one pole at 100 MHz
    frequency = np.logspace(3, 12, 901)
    density0, pole, gain = 40e-9, 100e6, 10.0
    expected = density0 * math.sqrt(math.pi / 2 * pole) / gain
    value = measure.input_referred_sigma(frequency, single_pole(frequency, density0, pole), gain)
    assert value == pytest.approx(expected, rel=0.01)
    wider = np.logspace(3, 13, 1001)
    assert measure.input_referred_sigma(wider, single_pole(wider, density0, pole), gain) == pytest.approx(value, rel=0.01)
    assert measure.input_referred_sigma(frequency, single_pole(frequency, density0, pole), 2 * gain) == pytest.approx(value / 2, rel=1e-9)


def test_noise_sweep_that_stops_inside_the_band_fails():
    frequency = np.logspace(3, 8, 501)
    with pytest.raises(MeasureError):
        measure.input_referred_sigma(frequency, single_pole(frequency, 40e-9, 100e6), 10.0)


@pytest.mark.parametrize("bad", ["gain", "nan", "order", "negative"])
def test_noise_garbled_input_fails(bad):
    frequency = np.logspace(3, 12, 901)
    density = single_pole(frequency, 40e-9, 100e6)
    gain = 10.0
    if bad == "gain":
        gain = 0.0
    elif bad == "nan":
        density = density.copy()
        density[3] = np.nan
    elif bad == "order":
        frequency = frequency[::-1]
    else:
        density = -density
    with pytest.raises(MeasureError):
        measure.input_referred_sigma(frequency, density, gain)
