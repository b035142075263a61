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


# level crossings

def triangle():
    # corners at every 0.5 ns, samples every 0.1 ns, so the crossings of 0.3 lie a quarter
    # and three quarters into their sample intervals
    time = np.linspace(0, 2e-9, 21)
    value = np.interp(time, [0, 0.5e-9, 1e-9, 1.5e-9, 2e-9], [-1, 1, -1, 1, -1])
    return time, value


def test_crossings_off_the_grid():
    time, value = triangle()
    assert measure.crossings(time, value, 0.3, 1) == pytest.approx([0.325e-9, 1.325e-9], abs=1e-16)
    assert measure.crossings(time, value, 0.3, -1) == pytest.approx([0.675e-9, 1.675e-9], abs=1e-16)
    assert measure.crossings(time, -value, -0.3, -1) == pytest.approx([0.325e-9, 1.325e-9], abs=1e-16)


def test_first_crossing_after():
    time, value = triangle()
    assert measure.first_crossing(time, value, 0.3, 1, 0) == pytest.approx(0.325e-9, abs=1e-16)
    assert measure.first_crossing(time, value, 0.3, 1, 0.4e-9) == pytest.approx(1.325e-9, abs=1e-16)
    assert measure.first_crossing(time, value, 0.3, -1, 0) == pytest.approx(0.675e-9, abs=1e-16)
    with pytest.raises(MeasureError):
        measure.first_crossing(time, value, 0.3, 1, 1.4e-9)
    with pytest.raises(MeasureError):
        measure.first_crossing(time, value, 1.5, 1, 0)


def test_first_crossing_is_strictly_after():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([-1.0, 0.0, 1.0, -1.0, 1.0])
    assert measure.first_crossing(time, value, 0.0, 1, 0) == 1.0
    assert measure.first_crossing(time, value, 0.0, 1, 1.0) == pytest.approx(3.5)


def test_crossing_direction_must_be_a_sign():
    time, value = triangle()
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.3, 0)


# time-weighted mean

def test_mean_of_a_trapezoid_between_samples():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.mean_between(time, value, 0.5, 3.5) == pytest.approx(5.5 / 3, rel=1e-12)
    assert measure.mean_between(time, value, 0.2, 0.6) == pytest.approx(0.8, rel=1e-12)
    assert measure.mean_between(time, value, 0, 4) == pytest.approx(1.5, rel=1e-12)


def test_mean_on_an_uneven_grid():
    # most samples crowd the first nanosecond, where the ramp is low
    time = np.concatenate((np.linspace(0, 1e-9, 41), [2.2e-9, 4e-9]))
    value = 2 * time / 1e-9
    mean = measure.mean_between(time, value, 0.25e-9, 3.5e-9)
    assert mean == pytest.approx(3.75, rel=1e-12)
    inside = value[(time >= 0.25e-9) & (time <= 3.5e-9)]
    assert abs(np.mean(inside) - mean) > 1


@pytest.mark.parametrize("window", [(2e-9, 2e-9), (3e-9, 1e-9), (-1e-9, 2e-9), (1e-9, 5e-9)])
def test_mean_of_an_empty_or_outside_window_fails(window):
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    with pytest.raises(MeasureError):
        measure.mean_between(time, value, *window)


# settling time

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


RAMP_GRID = np.array([0, 0.5, 1.0, 1.13, 1.41, 1.77, 1.9, 2.0, 2.2, 2.35, 2.5, 3, 4, 5, 6, 7]) * 1e-9


def test_settle_of_a_ramp_on_a_coarse_grid():
    # the band is entered 0.92 of the way from 1.9 ns to 2.0 ns
    current = np.interp(RAMP_GRID, [1e-9, 2e-9], [0, STEP])
    settle, final = measure.settle_time(RAMP_GRID, current, 1e-9, 7e-9)
    assert settle == pytest.approx((1 - 1 / 126) * 1e-9, abs=1e-15)
    assert final == pytest.approx(STEP, rel=1e-12)
    settle, _ = measure.settle_time(RAMP_GRID, STEP - current, 1e-9, 7e-9)
    assert settle == pytest.approx((1 - 1 / 126) * 1e-9, abs=1e-15)


def test_settle_of_an_overshoot_on_a_coarse_grid():
    # 250 uA over at 2 ns, back inside the 62.5 uA band at 2.375 ns
    band = measure.LSB_A
    current = np.interp(RAMP_GRID, [1e-9, 2e-9, 2.5e-9], [0, STEP + 4 * band, STEP])
    settle, _ = measure.settle_time(RAMP_GRID, current, 1e-9, 7e-9)
    assert settle == pytest.approx(1.375e-9, abs=1e-15)
    settle, _ = measure.settle_time(RAMP_GRID, -current, 1e-9, 7e-9)
    assert settle == pytest.approx(1.375e-9, abs=1e-15)


def test_settle_of_a_flat_trace_is_refused_by_the_step_check():
    time = np.linspace(0, 7e-9, 701)
    current = np.full_like(time, 2e-3)
    settle, final = measure.settle_time(time, current, 1e-9, 7e-9)
    assert settle == 0.0
    with pytest.raises(MeasureError):
        measure.full_scale_step(float(np.interp(1e-9, time, current)), final)


def test_settle_of_a_partial_step_is_refused_by_the_step_check():
    # only B4, B2, B1 switch
    partial = 7 * measure.LSB_A
    time, current = exponential(0, partial)
    settle, final = measure.settle_time(time, current, 1e-9, 7e-9)
    assert settle == pytest.approx(TAU * math.log(7), rel=0.005)
    with pytest.raises(MeasureError):
        measure.full_scale_step(float(np.interp(1e-9, time, current)), final)


def test_full_scale_step_passes():
    time, current = exponential(-STEP / 2, STEP / 2)
    _, final = measure.settle_time(time, current, 1e-9, 7e-9)
    assert measure.full_scale_step(-STEP / 2, final) == pytest.approx(STEP, rel=1e-6)
    assert measure.full_scale_step(final, -STEP / 2) == pytest.approx(STEP, rel=1e-6)


@pytest.mark.parametrize("share", [0.951, 1.049])
@pytest.mark.parametrize("sign", [1, -1])
def test_full_scale_step_just_inside(share, sign):
    initial = 1e-3
    final = initial + sign * share * STEP
    assert measure.full_scale_step(initial, final) == pytest.approx(share * STEP, rel=1e-12)


@pytest.mark.parametrize("share", [0.949, 1.051, 0.0])
@pytest.mark.parametrize("sign", [1, -1])
def test_full_scale_step_just_outside(share, sign):
    with pytest.raises(MeasureError):
        measure.full_scale_step(1e-3, 1e-3 + sign * share * STEP)


@pytest.mark.parametrize("levels", [(math.nan, STEP), (0.0, math.inf), (-math.inf, 0.0), (None, STEP), (0.0, None)])
def test_full_scale_step_of_a_missing_level_fails(levels):
    with pytest.raises(MeasureError):
        measure.full_scale_step(*levels)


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


# edges and deviations

def test_edge_skew_sign():
    time = np.linspace(0, 1e-9, 1001)
    early = np.tanh((time - 0.40e-9) / 20e-12)
    late = np.tanh((time - 0.43e-9) / 20e-12)
    assert measure.edge_skew(time, early, late) == pytest.approx(30e-12, abs=0.5e-12)
    assert measure.edge_skew(time, late, early) == pytest.approx(-30e-12, abs=0.5e-12)
    assert measure.edge_skew(time, -early, -late, direction=-1) == pytest.approx(30e-12, abs=0.5e-12)


def tanh_edge(time, centre, width):
    return np.tanh((time - centre) / width)


def tanh_rise(width):
    return 2 * width * math.atanh(0.8)


def test_transition_time_of_a_ramp():
    # 100 ps ramp, uneven grid
    time = np.array([0, 50, 100, 117, 133, 171, 188, 200, 260, 400]) * 1e-12
    value = np.interp(time, [100e-12, 200e-12], [-0.2, 0.4])
    assert measure.transition_time(time, value, 0, 400e-12) == pytest.approx(80e-12, abs=1e-18)
    assert measure.transition_time(time, -value, 0, 400e-12) == pytest.approx(80e-12, abs=1e-18)
    assert measure.transition_time(time, value, 0, 400e-12, 0.2, 0.8) == pytest.approx(60e-12, abs=1e-18)


@pytest.mark.parametrize("sign", [1, -1])
def test_transition_time_of_a_tanh_edge(sign):
    time = np.linspace(0, 1e-9, 1001)
    value = 0.9 + sign * 0.2 * tanh_edge(time, 0.5e-9, 20e-12)
    assert measure.transition_time(time, value, 0.2e-9, 0.8e-9) == pytest.approx(tanh_rise(20e-12), abs=0.05e-12)


def test_slow_edge_on_the_same_crossing_shows_in_the_transition_time():
    time = np.linspace(0, 1e-9, 1001)
    fast_width = 20e-12
    slow_width = (tanh_rise(fast_width) + 40e-12) / (2 * math.atanh(0.8))
    fast = tanh_edge(time, 0.5e-9, fast_width)
    slow = tanh_edge(time, 0.5e-9, slow_width)
    assert measure.edge_skew(time, fast, slow) == pytest.approx(0, abs=0.05e-12)
    difference = measure.transition_time(time, slow, 0.2e-9, 0.8e-9) - measure.transition_time(time, fast, 0.2e-9, 0.8e-9)
    assert difference == pytest.approx(40e-12, abs=0.2e-12)
    difference = measure.transition_time(time, -slow, 0.2e-9, 0.8e-9) - measure.transition_time(time, -fast, 0.2e-9, 0.8e-9)
    assert difference == pytest.approx(40e-12, abs=0.2e-12)


def test_transition_time_without_swing_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        measure.transition_time(time, np.full_like(time, 1.8), 0.2e-9, 0.8e-9)

    # pulse back near its start
    pulse = np.exp(-((time - 0.45e-9) / 50e-12) ** 2)
    with pytest.raises(MeasureError):
        measure.transition_time(time, pulse, 0.2e-9, 0.8e-9)


def test_transition_time_of_an_edge_next_to_the_window_start():
    # 10% point between the window start and the next sample
    time = np.array([0, 100, 200, 300]) * 1e-12
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.transition_time(time, value, 105e-12, 300e-12) == pytest.approx(76e-12, abs=1e-18)


def test_peak_deviation():
    time = np.linspace(0, 2e-9, 2001)
    node = 1.0 - 0.08 * np.exp(-((time - 0.5e-9) / 50e-12) ** 2)
    assert measure.peak_deviation(time, node, 0, 2e-9) == pytest.approx(0.08, rel=0.01)


@pytest.mark.parametrize("dip, bump", [(0.14, 0.10), (0.10, 0.14)])
def test_peak_deviation_from_the_settled_level(dip, bump):
    # 1.0 V to 0.97 V
    time = np.linspace(0, 2e-9, 2001)
    node = np.interp(time, [0, 0.3e-9, 1.2e-9, 2e-9], [1.0, 1.0, 0.97, 0.97])
    node = node - dip * np.exp(-((time - 0.5e-9) / 20e-12) ** 2) + bump * np.exp(-((time - 0.8e-9) / 20e-12) ** 2)
    base = np.interp([0.5e-9, 0.8e-9], [0, 0.3e-9, 1.2e-9, 2e-9], [1.0, 1.0, 0.97, 0.97]) - 0.97
    expected = max(abs(base[0] - dip), abs(base[1] + bump))
    assert measure.peak_deviation(time, node, 0, 2e-9) == pytest.approx(expected, abs=1e-6)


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


def unary_levels(cell_errors, lsb=125e-6, offset=-3.9e-3):
    """outp - outn levels with U1..U7 carrying 8 + error LSB each."""
    levels = {}
    for code in range(64):
        unary = sum(8 + cell_errors.get(k, 0.0) for k in range(1, code // 8 + 1))
        levels[code] = offset + (unary + code % 8) * lsb
    return levels


@pytest.mark.parametrize("cell_errors, worst_k", [
    ({1: 0.3}, 1), ({1: -0.3}, 1), ({7: 0.4}, 7), ({7: -0.4}, 7),
    ({1: 0.3, 7: -0.4}, 7), ({1: -0.3, 7: 0.4}, 7), ({1: 0.4, 7: -0.3}, 1), ({1: -0.4, 7: 0.3}, 1),
])
def test_dnl_unary_at_the_first_and_last_cell(cell_errors, worst_k):
    span = 63 + sum(cell_errors.values())
    error = cell_errors[worst_k]
    expected = 63 * (1 + error) / span - 1
    dnl, k, steps = measure.dnl_unary(unary_levels(cell_errors))
    assert k == worst_k
    assert dnl == pytest.approx(abs(expected), rel=1e-9)
    assert steps[worst_k] == pytest.approx(expected, rel=1e-9)
    assert math.copysign(1, steps[worst_k]) == math.copysign(1, error)


def ramp_levels(errors, lsb=125e-6, offset=-3.9e-3, codes=range(64)):
    return {code: offset + (code + errors.get(code, 0.0)) * lsb for code in codes}


INL_CASES = [
    ({20: 0.3, 40: -0.45}, 40, -0.45),
    ({20: -0.3, 40: 0.45}, 40, 0.45),
    ({20: 0.45, 40: -0.3}, 20, 0.45),
    ({20: -0.45, 40: 0.3}, 20, -0.45),
]


@pytest.mark.parametrize("errors, worst_code, signed", INL_CASES)
def test_inl_endpoint_picks_the_larger_magnitude(errors, worst_code, signed):
    inl, code, table = measure.inl_endpoint(ramp_levels(errors))
    assert (inl, code) == (pytest.approx(0.45, rel=1e-9), worst_code)
    assert table[worst_code] == pytest.approx(signed, rel=1e-9)
    assert table[0] == 0 and table[63] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("errors, worst_code, signed", INL_CASES)
def test_inl_at_picks_the_larger_magnitude(errors, worst_code, signed):
    levels = ramp_levels(errors, codes=[0, 7, 20, 40, 63])
    inl, code = measure.inl_at(levels)
    assert (inl, code) == (pytest.approx(0.45, rel=1e-9), worst_code)
    falling = {key: -value for key, value in levels.items()}
    assert measure.inl_at(falling) == (pytest.approx(0.45, rel=1e-9), worst_code)


def test_inl_at_with_garbled_levels_fails():
    for missing in (0, 63):
        levels = ramp_levels({}, codes=[0, 20, 63])
        del levels[missing]
        with pytest.raises(MeasureError):
            measure.inl_at(levels)
    levels = ramp_levels({}, codes=[0, 20, 63])
    levels[20] = math.nan
    with pytest.raises(MeasureError):
        measure.inl_at(levels)
    levels[20] = levels[63] = levels[0]
    with pytest.raises(MeasureError):
        measure.inl_at(levels)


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
    levels = ideal_levels()
    levels[56] = math.inf
    with pytest.raises(MeasureError):
        measure.dnl_unary(levels)
    with pytest.raises(MeasureError):
        measure.inl_endpoint(levels)


# spectrum and SFDR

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
        # sinc droop of the hold
        droop = 20 * math.log10(np.sinc(7 / 64) / np.sinc(21 / 64))
        assert spur_bin == 21
        assert value == pytest.approx(level_db + droop, abs=0.05)


def hold_droop_db(spur_bin):
    return 20 * math.log10(np.sinc(7 / 64) / np.sinc(spur_bin / 64))


@pytest.mark.parametrize("spurs, worst", [({13: 40, 21: 34}, 21), ({13: 34, 21: 40}, 13)])
def test_sfdr_picks_the_larger_of_two_spurs(spurs, worst):
    samples = np.arange(64)
    codes = np.sin(2 * np.pi * 7 * samples / 64)
    for spur_bin, level_db in spurs.items():
        codes = codes + 10 ** (-level_db / 20) * np.cos(2 * np.pi * spur_bin * samples / 64)
    time, current, end = staircase(codes, repeats=1, lsb=1)
    value, spur_bin = measure.sfdr(time, current, end, 2e-9)
    assert spur_bin == worst
    assert value == pytest.approx(34 + hold_droop_db(worst), abs=0.02)


def test_sfdr_finds_a_spur_at_half_the_sample_rate():
    # alternate samples of 0.01 hold into a square wave whose fundamental is 4 / pi of that
    samples = np.arange(64)
    codes = np.sin(2 * np.pi * 7 * samples / 64) + 0.01 * (-1.0) ** samples + 10 ** (-44 / 20) * np.cos(2 * np.pi * 21 * samples / 64)
    time, current, end = staircase(codes, repeats=1, lsb=1)
    value, spur_bin = measure.sfdr(time, current, end, 2e-9)
    assert spur_bin == 32
    assert value == pytest.approx(20 * math.log10(np.sinc(7 / 64) * math.pi / 4 / 0.01), abs=0.01)


def test_sfdr_of_a_tone_on_another_bin():
    samples = np.arange(64)
    codes = np.sin(2 * np.pi * 5 * samples / 64) + 0.01 * np.sin(2 * np.pi * 15 * samples / 64)
    time, current, end = staircase(codes, repeats=1, lsb=1)
    value, spur_bin = measure.sfdr(time, current, end, 2e-9, tone=5)
    assert spur_bin == 15
    assert value == pytest.approx(40 + 20 * math.log10(np.sinc(5 / 64) / np.sinc(15 / 64)), abs=0.02)
    with pytest.raises(MeasureError):
        measure.sfdr(time, current, end, 2e-9, tone=32)


def test_staircase_sfdr_of_the_test_vector():
    levels = {code: code * 125e-6 for code in range(64)}
    value, _ = measure.staircase_sfdr(levels)
    assert value == pytest.approx(47.7, abs=0.05)
    time, current, end = staircase(measure.test_vector(25))
    expected, _ = measure.sfdr(time, current, end, 2e-9, tone=25)
    assert measure.staircase_sfdr(levels, tone=25)[0] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("error, below", [(0.6, 44.5), (1.2, 38.5)])
def test_staircase_sfdr_matches_the_trace_with_cell_errors(error, below):
    # U3 high and U5 low by the same amount, whose spur doubles with the error
    levels = {code: (code + error * (code >= 24) - error * (code >= 40)) * 125e-6 for code in range(64)}
    codes = [levels[code] / 125e-6 for code in measure.test_vector(7)]
    time, current, end = staircase(codes)
    expected, expected_bin = measure.sfdr(time, current, end, 2e-9)
    value, spur_bin = measure.staircase_sfdr(levels)
    assert spur_bin == expected_bin == 14
    assert value == pytest.approx(expected, abs=1e-6)
    assert below - 1 < value < below


def test_staircase_sfdr_missing_or_garbled_level_fails():
    levels = {code: code * 125e-6 for code in range(64)}
    del levels[63]
    with pytest.raises(MeasureError):
        measure.staircase_sfdr(levels)
    levels = {code: code * 125e-6 for code in range(64)}
    levels[33] = math.nan
    with pytest.raises(MeasureError):
        measure.staircase_sfdr(levels)
    with pytest.raises(MeasureError):
        measure.staircase_sfdr({code: code * 125e-6 for code in range(64)}, tone=32)


def test_test_vector_codes():
    vector = measure.test_vector(7)
    assert len(vector) == 64 and min(vector) == 0 and max(vector) == 63
    assert vector[:4] == [33, 53, 63, 59]


def test_sfdr_window_outside_fails():
    time, current, end = staircase(measure.test_vector(7), repeats=1)
    with pytest.raises(MeasureError):
        measure.sfdr(time, current, end + 2e-9, 2e-9)


# supply and held states

def supply_trace(events, base=20e-3):
    """1 ps samples over 40 ns, and 1 ns pulses in the middle of the given 2 ns windows."""
    time = np.arange(40001) * 1e-12
    current = np.full_like(time, base)
    for window, height in events.items():
        begin = window * 2000 + 500
        current[begin:begin + 1000] += height
    return time, current


def test_code_dependence_of_one_bump():
    time, current = supply_trace({5: 0.8e-3})
    total = 20e-3 + 0.8e-3 / 40
    expected = (0.4e-3 - 0.8e-3 / 40) / total * 100
    assert measure.code_dependence(time, current, 0, 40e-9) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("events", [
    {0: -1.2e-3, 19: 0.8e-3}, {0: 1.2e-3, 19: -0.8e-3},
    {0: 0.8e-3, 19: -1.2e-3}, {0: -0.8e-3, 19: 1.2e-3},
])
def test_code_dependence_of_a_dip_and_a_bump(events):
    time, current = supply_trace(events)
    shift = sum(events.values()) / 40
    total = 20e-3 + shift
    expected = max(abs(height / 2 - shift) for height in events.values()) / total * 100
    assert measure.code_dependence(time, current, 0, 40e-9) == pytest.approx(expected, rel=1e-6)


def test_code_dependence_counts_whole_windows_only():
    # 5.2 ns holds two whole windows, and the pulse after 5.2 ns lies outside the span
    time, current = supply_trace({0: 0.8e-3, 2: 4e-3})
    total = 20e-3 + 0.8e-3 / 4
    expected = (0.4e-3 - 0.8e-3 / 4) / total * 100
    assert measure.code_dependence(time, current, 0, 5.2e-9) == pytest.approx(expected, rel=1e-6)


def test_code_dependence_with_one_window_fails():
    time, current = supply_trace({})
    with pytest.raises(MeasureError):
        measure.code_dependence(time, current, 0, 3e-9)
    with pytest.raises(MeasureError):
        measure.code_dependence(time, np.zeros_like(time), 0, 40e-9)


def test_held_movement_picks_the_worst_window_in_both_orders():
    time = np.linspace(0, 40e-9, 4001)
    value = np.where((time > 5e-9) & (time < 6e-9), 1.0, 0.0) + np.where((time > 25e-9) & (time < 26e-9), 3.0, 0.0)
    assert measure.held_movement(time, value, [(0, 10e-9), (20e-9, 30e-9)]) == (pytest.approx(3.0), 1)
    assert measure.held_movement(time, value, [(20e-9, 30e-9), (0, 10e-9)]) == (pytest.approx(3.0), 0)


def test_held_movement_counts_the_window_ends_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    value = np.array([0.0, 1.0, 1.0, 0.0])
    windows = [(0.25e-9, 0.75e-9), (1.1e-9, 2.3e-9)]
    assert measure.held_movement(time, value, windows) == (pytest.approx(0.5, rel=1e-12), 0)
    assert measure.held_movement(time, value, windows[::-1]) == (pytest.approx(0.5, rel=1e-12), 1)
    assert measure.held_movement(time, value, [(1.1e-9, 2.3e-9)]) == (pytest.approx(0.3, rel=1e-12), 0)
    with pytest.raises(MeasureError):
        measure.held_movement(time, value, [])
    with pytest.raises(MeasureError):
        measure.held_movement(time, value, [(2e-9, 4e-9)])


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
    # gain 10, 100 MHz pole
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


# figure arithmetic

def differential_levels(per_side=62.5e-6, offset_lsb=0.0, codes=range(64)):
    """outp - outn levels, 2 per-side LSB a code and centred on offset_lsb per-side LSB."""
    return {code: (2 * (code - 31.5) + offset_lsb) * per_side for code in codes}


def test_per_side_lsb():
    assert measure.per_side_lsb(differential_levels()) == pytest.approx(62.5e-6, rel=1e-12)
    assert measure.per_side_lsb(differential_levels(63.75e-6, 0.7)) == pytest.approx(63.75e-6, rel=1e-12)
    falling = {code: -value for code, value in differential_levels().items()}
    assert measure.per_side_lsb(falling) == pytest.approx(-62.5e-6, rel=1e-12)


@pytest.mark.parametrize("bad", ["missing", "nan", "flat"])
def test_per_side_lsb_of_garbled_levels_fails(bad):
    levels = differential_levels()
    if bad == "missing":
        del levels[63]
    elif bad == "nan":
        levels[0] = math.nan
    else:
        levels[63] = levels[0]
    with pytest.raises(MeasureError):
        measure.per_side_lsb(levels)
    with pytest.raises(MeasureError):
        measure.midscale_offset_lsb(levels)


def test_noise_lsb_uses_the_per_side_lsb_voltage():
    # 0.2 mV sigma against 6.25 mV on one 100 ohm load
    lsb = measure.per_side_lsb(differential_levels())
    assert measure.noise_lsb(0.2e-3, lsb, 100.0) == pytest.approx(0.096, rel=1e-12)
    assert measure.noise_lsb(0.2e-3, lsb, 121.6, spread=4) == pytest.approx(4 * 0.2e-3 / (lsb * 121.6), rel=1e-12)
    assert measure.noise_lsb(0.0, lsb, 100.0) == 0.0


@pytest.mark.parametrize("sigma, lsb, load", [
    (math.nan, 62.5e-6, 100.0), (-1e-4, 62.5e-6, 100.0), (math.inf, 62.5e-6, 100.0),
    (2e-4, 0.0, 100.0), (2e-4, -62.5e-6, 100.0), (2e-4, math.nan, 100.0),
    (2e-4, 62.5e-6, 0.0), (2e-4, 62.5e-6, math.inf),
])
def test_noise_lsb_of_garbled_input_fails(sigma, lsb, load):
    with pytest.raises(MeasureError):
        measure.noise_lsb(sigma, lsb, load)


def test_held_movement_lsb():
    # one per-side LSB is 62.5 uA of outp - outn, so one code step is two
    assert measure.held_movement_lsb(3.125e-6) == pytest.approx(0.05, rel=1e-12)
    assert measure.held_movement_lsb(125e-6) == pytest.approx(2.0, rel=1e-12)
    assert measure.held_movement_lsb(0.0) == 0.0
    for bad in (math.nan, math.inf, -1e-6):
        with pytest.raises(MeasureError):
            measure.held_movement_lsb(bad)


def test_search_offset_sign():
    step = 0.78125e-3
    assert measure.search_offset(3, -2, step) == pytest.approx(1.953125e-3, rel=1e-12)
    assert measure.search_offset(-2, 3, step) == pytest.approx(-1.953125e-3, rel=1e-12)
    assert measure.search_offset(7, -8, step) == pytest.approx(7.5 * step, rel=1e-12)
    assert measure.search_offset(1, 1, step) == 0.0


@pytest.mark.parametrize("code_a, code_b, step", [
    (8, 0, 1e-3), (0, -9, 1e-3), (2.5, 0, 1e-3), (math.nan, 0, 1e-3), (None, 0, 1e-3),
    (1, 0, 0.0), (1, 0, -1e-3), (1, 0, math.nan), (1, 0, None),
])
def test_search_offset_of_garbled_input_fails(code_a, code_b, step):
    with pytest.raises(MeasureError):
        measure.search_offset(code_a, code_b, step)


def test_gain_error_pct():
    assert measure.gain_error_pct(measure.per_side_lsb(differential_levels(63.75e-6))) == pytest.approx(2.0, rel=1e-9)
    assert measure.gain_error_pct(measure.per_side_lsb(differential_levels(61.25e-6))) == pytest.approx(-2.0, rel=1e-9)
    assert measure.gain_error_pct(66e-6, nominal=60e-6) == pytest.approx(10.0, rel=1e-9)
    for lsb, nominal in ((math.nan, 62.5e-6), (None, 62.5e-6), (62.5e-6, 0.0), (62.5e-6, math.inf), (62.5e-6, -62.5e-6)):
        with pytest.raises(MeasureError):
            measure.gain_error_pct(lsb, nominal)


@pytest.mark.parametrize("offset", [0.3, -0.3, 0.0])
def test_midscale_offset_lsb(offset):
    assert measure.midscale_offset_lsb(differential_levels(offset_lsb=offset)) == pytest.approx(offset, abs=1e-12)
    levels = differential_levels(63.75e-6, offset_lsb=offset)
    assert measure.midscale_offset_lsb(levels) == pytest.approx(offset, abs=1e-12)
    partial = differential_levels(offset_lsb=offset, codes=[0, 7, 8, 63])
    assert measure.midscale_offset_lsb(partial) == pytest.approx(offset, abs=1e-12)
