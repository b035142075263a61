import math

import numpy as np

LSB_A = 62.5e-6


class MeasureError(ValueError):
    pass


def _trace(time, value, name="trace"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"{name}: time and value differ in shape ({time.shape} against {value.shape})")
    if time.size < 2:
        raise MeasureError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: holds a value that is not a finite number")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    return time, value


def _window(time, value, start, stop, name):
    if not start < stop:
        raise MeasureError(f"{name}: empty window {start:g} to {stop:g}")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"{name}: window {start:g} to {stop:g} lies outside the run {time[0]:g} to {time[-1]:g}")


def mean_between(time, value, start, stop, name="mean"):
    """Time-weighted mean of a piecewise-linear trace over [start, stop]."""
    time, value = _trace(time, value, name)
    _window(time, value, start, stop, name)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, value)
    return float(np.trapezoid(levels, points) / (stop - start))


def crossings(time, value, level, direction):
    """Times at which a trace crosses level going up (+1) or down (-1), linearly interpolated."""
    time, value = _trace(time, value, "crossing")
    if direction not in (1, -1):
        raise MeasureError("crossing: direction must be +1 or -1")
    above = (value - level) * direction > 0
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    found = []
    for index in starts:
        v0, v1 = value[index] - level, value[index + 1] - level
        share = 0.0 if v1 == v0 else -v0 / (v1 - v0)
        found.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(found)


def first_crossing(time, value, level, direction, after):
    times = crossings(time, value, level, direction)
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:g} after {after:g}")
    return float(times[0])


# step response

def settle_time(time, current, clock_crossing, hold_end, band=LSB_A, final_window=0.2e-9):
    """Seconds from the clock crossing to the last time the current lies outside band of its final value.

    The final value is the mean of the last final_window of the hold, which ends at hold_end.
    """
    time, current = _trace(time, current, "settle")
    if band <= 0 or final_window <= 0:
        raise MeasureError("settle: band and final window must be positive")
    _window(time, current, clock_crossing, hold_end, "settle")
    final = mean_between(time, current, hold_end - final_window, hold_end, "settle final value")
    drift = np.interp([hold_end - final_window, hold_end], time, current)
    if abs(drift[1] - drift[0]) > band:
        raise MeasureError("settle: the current still moves by more than the band over the final window")
    inside = (time >= clock_crossing) & (time <= hold_end)
    span_time, span_current = time[inside], current[inside]
    outside = np.nonzero(np.abs(span_current - final) > band)[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= span_time.size:
        raise MeasureError("settle: the current is still outside the band at the end of the hold")
    # band entry, interpolated
    e0 = abs(span_current[last] - final) - band
    e1 = abs(span_current[last + 1] - final) - band
    share = e0 / (e0 - e1) if e0 != e1 else 0.0
    leave = span_time[last] + share * (span_time[last + 1] - span_time[last])
    return float(leave - clock_crossing), final


def worst(named):
    """The largest of {name: value} and its name; every value must be a finite number."""
    if not named:
        raise MeasureError("worst: nothing to compare")
    for name, value in named.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"worst: {name} has no finite value")
    name = max(named, key=lambda key: named[key])
    return named[name], name


def time_constant(time, current, start, hold_end, final_window=0.2e-9):
    """Output time constant from the slope of ln|error| between 50% and 5% of the step.

    start is a time before the step begins, where the current still holds its old value.
    """
    time, current = _trace(time, current, "time constant")
    _window(time, current, start, hold_end, "time constant")
    final = mean_between(time, current, hold_end - final_window, hold_end)
    initial = float(np.interp(start, time, current))
    step = final - initial
    if step == 0:
        raise MeasureError("time constant: the current does not step")
    inside = (time >= start) & (time <= hold_end)
    error = (final - current[inside]) / step
    span = time[inside]
    half = np.nonzero(error <= 0.5)[0]
    if half.size == 0:
        raise MeasureError("time constant: the step never reaches half way")
    begin = half[0]
    low = np.nonzero(error[begin:] <= 0.05)[0]
    if low.size == 0:
        raise MeasureError("time constant: the step never reaches 95%")
    end = begin + low[0]
    t_half = span[begin - 1] + (0.5 - error[begin - 1]) / (error[begin] - error[begin - 1]) * (span[begin] - span[begin - 1]) if begin else span[0]
    t_low = span[end - 1] + (0.05 - error[end - 1]) / (error[end] - error[end - 1]) * (span[end] - span[end - 1])
    return float((t_low - t_half) / math.log(0.5 / 0.05))


def edge_skew(time, first, second, level=0.0, after=0.0, direction=1):
    """Seconds by which the crossing of second follows that of first (both differential)."""
    one = first_crossing(time, first, level, direction, after)
    two = first_crossing(time, second, level, direction, after)
    return two - one


def transition_time(time, value, start, stop, low_share=0.1, high_share=0.9):
    """Seconds the edge inside [start, stop] takes from low_share to high_share of its swing.

    The levels before and after are those at start and stop, so the window holds one edge. A
    falling edge is measured the same way, from 90% down to 10%.
    """
    time, value = _trace(time, value, "edge")
    _window(time, value, start, stop, "edge")
    inside = (time > start) & (time < stop)
    span_time = np.concatenate(([start], time[inside], [stop]))
    span_value = np.interp(span_time, time, value)
    before, after = span_value[0], span_value[-1]
    swing = after - before

    # refuse a pulse or a drifting flat trace, whose swing is far below its excursion
    if not abs(swing) > 0.5 * np.ptp(span_value):
        raise MeasureError("edge: no swing between start and stop, or more than one edge")
    direction = 1 if swing > 0 else -1
    low = before + low_share * swing
    high = before + high_share * swing
    first = first_crossing(span_time, span_value, low, direction, start - 1)
    second = first_crossing(span_time, span_value, high, direction, first)
    return second - first


def peak_deviation(time, value, start, stop, settle_window=0.2e-9):
    """Largest excursion of a node over [start, stop] from its settled level at the end of the window."""
    time, value = _trace(time, value, "glitch")
    _window(time, value, start, stop, "glitch")
    settled = mean_between(time, value, stop - settle_window, stop)
    inside = (time >= start) & (time <= stop)
    return float(np.max(np.abs(value[inside] - settled)))


# static linearity

def _levels(levels, codes):
    missing = [code for code in codes if code not in levels]
    if missing:
        raise MeasureError(f"no level for code {missing[0]}")
    for code in codes:
        if not math.isfinite(levels[code]):
            raise MeasureError(f"the level of code {code} is not a finite number")


def lsb_from_span(levels):
    """Per-code step (I(63) - I(0)) / 63 of whatever current the levels hold."""
    _levels(levels, (0, 63))
    step = (levels[63] - levels[0]) / 63
    if step == 0:
        raise MeasureError("codes 0 and 63 give the same level")
    return step


def dnl_unary(levels):
    """Largest |(I(8k) - I(8k - 1)) / LSB - 1| over k = 1..7, with its k."""
    codes = [0, 63] + [code for k in range(1, 8) for code in (8 * k - 1, 8 * k)]
    _levels(levels, codes)
    lsb = lsb_from_span(levels)
    steps = {k: (levels[8 * k] - levels[8 * k - 1]) / lsb - 1 for k in range(1, 8)}
    k = max(steps, key=lambda key: abs(steps[key]))
    return abs(steps[k]), k, steps


def inl_endpoint(levels):
    """Largest |I(c) - I(0) - c LSB| / LSB over the 64 codes, with its code and every error."""
    _levels(levels, list(range(64)))
    return _inl(levels)


# spectrum and SFDR

def test_vector(k=7, samples=64):
    """code[n] = round(31.5 + 31.5 sin(2 pi k n / 64 + pi / 64))."""
    return [int(math.floor(31.5 + 31.5 * math.sin(2 * math.pi * k * n / samples + math.pi / 64) + 0.5)) for n in range(samples)]


def sfdr(time, current, end, period, cycles=64, points=32, tone=7):
    """SFDR in dB of the current over the last cycles periods before end.

    The trace is resampled to points a period, with no window. The fundamental is the bin of
    the tone, and the spur is the largest other bin in (0, fs/2], so the sinc droop counts.
    """
    time, current = _trace(time, current, "sfdr")
    if not 0 < tone < cycles / 2:
        raise MeasureError(f"sfdr: tone {tone} is not below half of {cycles} samples")
    start = end - cycles * period
    _window(time, current, start, end, "sfdr")
    grid = start + (np.arange(cycles * points) + 0.5) * period / points
    return _spectrum_sfdr(np.interp(grid, time, current), cycles, tone)


def staircase_sfdr(levels, tone=7, cycles=64, points=32):
    """SFDR in dB of an output that holds the level of each test-vector code for a whole period.

    The same spectrum as sfdr on a settled staircase, so the sinc droop counts here too.
    """
    if not 0 < tone < cycles / 2:
        raise MeasureError(f"sfdr: tone {tone} is not below half of {cycles} samples")
    codes = test_vector(tone, cycles)
    _levels(levels, sorted(set(codes)))
    return _spectrum_sfdr(np.repeat([float(levels[code]) for code in codes], points), cycles, tone)


def _spectrum_sfdr(samples, cycles, tone):
    spectrum = np.abs(np.fft.rfft(samples))
    bins = np.arange(1, cycles // 2 + 1)
    fundamental = spectrum[tone]
    spurs = spectrum[bins[bins != tone]]
    largest = float(np.max(spurs))
    if fundamental == 0:
        raise MeasureError("sfdr: no tone in the trace")
    if largest == 0:
        return math.inf, None
    spur_bin = int(bins[bins != tone][int(np.argmax(spurs))])
    return float(20 * math.log10(fundamental / largest)), spur_bin


# supply and held states

def code_dependence(time, current, start, stop, window=2e-9):
    """Largest mean over consecutive windows against the mean over [start, stop], in percent."""
    time, current = _trace(time, current, "supply")
    _window(time, current, start, stop, "supply")
    # whole windows only
    count = int(math.floor((stop - start) / window * (1 + 1e-9)))
    if count < 2:
        raise MeasureError("supply: fewer than two windows")
    total = mean_between(time, current, start, start + count * window)
    if total == 0:
        raise MeasureError("supply: zero mean current")
    means = [mean_between(time, current, start + n * window, start + (n + 1) * window) for n in range(count)]
    return float(max(abs(mean - total) for mean in means) / abs(total) * 100)


def steady_edges(states, hold=2):
    """Indices of the edges at which the state equals that of the hold edges before it.

    states[k] is the tuple of control levels just after edge k. An edge right after a change is
    left out as well, so every window that is judged lies one full cycle past the last change.
    """
    if hold < 1:
        raise MeasureError("steady edges: hold must be at least 1")
    found = []
    for index in range(hold, len(states)):
        if all(tuple(states[index - back]) == tuple(states[index]) for back in range(1, hold + 1)):
            found.append(index)
    return found


def held_movement(time, value, windows):
    """Largest peak-to-peak of value inside any of the (start, stop) windows, with its index."""
    time, value = _trace(time, value, "held movement")
    if not windows:
        raise MeasureError("held movement: no windows")
    spans = []
    for start, stop in windows:
        _window(time, value, start, stop, "held movement")
        inside = (time >= start) & (time <= stop)
        edges = np.interp([start, stop], time, value)
        points = np.concatenate((value[inside], edges))
        spans.append(float(np.max(points) - np.min(points)))
    index = int(np.argmax(spans))
    return spans[index], index


# input-referred noise

def input_referred_sigma(frequency, density, gain):
    """Sigma in V at the stage input from its output density in V/sqrt(Hz) over its own band, divided by its DC gain."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 3:
        raise MeasureError("noise: frequency and density must be equal columns of three or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("noise: a value is not a finite number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise MeasureError("noise: frequency must rise")
    if np.any(density < 0):
        raise MeasureError("noise: negative density")
    if not (math.isfinite(gain) and gain > 0):
        raise MeasureError(f"noise: gain {gain} is not a positive number")
    # integrate in ln f to keep the low decades of the log sweep accurate
    variance = np.trapezoid(density ** 2 * frequency, np.log(frequency)) if frequency[0] > 0 else np.trapezoid(density ** 2, frequency)
    tail = density[-1] ** 2 * frequency[-1]
    if tail > 0.01 * variance:
        raise MeasureError("noise: the density has not fallen at the end of the sweep, so the band is not covered")
    return float(math.sqrt(variance) / gain)


# whole-circuit figure arithmetic

FULL_SCALE_STEP_A = 126 * LSB_A


def full_scale_step(initial, final, nominal=FULL_SCALE_STEP_A, tolerance=0.05):
    """The differential step final - initial, refused unless it lies within tolerance of nominal.

    A flat trace or a step in which only some lines switch would otherwise settle at once.
    """
    for name, value in (("initial", initial), ("final", final)):
        if value is None or not math.isfinite(value):
            raise MeasureError(f"step: the {name} level is not a finite number")
    step = abs(final - initial)
    if abs(step - nominal) > tolerance * nominal:
        raise MeasureError(f"step: {step * 1e3:.4g} mA is not the full-scale step of {nominal * 1e3:.4g} mA within {tolerance:.0%}")
    return step


def per_side_lsb(differential_levels):
    """Per-side LSB in A from outp - outn levels, which move two per-side LSB per code."""
    return lsb_from_span(differential_levels) / 2


def noise_lsb(sigma_v, lsb_a, load_ohm, spread=3.0):
    """spread sigma of the input-referred comparator noise, in per-side LSB of the run."""
    if not (math.isfinite(sigma_v) and sigma_v >= 0):
        raise MeasureError(f"noise: sigma {sigma_v} is not a non-negative number")
    if not (math.isfinite(lsb_a) and lsb_a > 0 and math.isfinite(load_ohm) and load_ohm > 0):
        raise MeasureError("noise: the LSB current and the load must be positive")
    return spread * sigma_v / (lsb_a * load_ohm)


def held_movement_lsb(movement_a):
    """Peak-to-peak outp - outn movement in per-side LSB, each 62.5 uA of outp - outn.

    The movement is not halved, because the comparator sees all of it, as it does the noise
    that is divided by the per-side LSB voltage.
    """
    if not (math.isfinite(movement_a) and movement_a >= 0):
        raise MeasureError(f"movement {movement_a} is not a non-negative number")
    return movement_a / LSB_A


def search_offset(code_a, code_b, step_v):
    """(cA - cB) / 2 trim steps as a voltage: the comparator offset and the load mismatch together."""
    for name, code in (("cA", code_a), ("cB", code_b)):
        if code is None or not math.isfinite(code) or code != int(code) or not -8 <= code <= 7:
            raise MeasureError(f"search: {name} = {code} is not a trim code from -8 to +7")
    if step_v is None or not (math.isfinite(step_v) and step_v > 0):
        raise MeasureError(f"search: trim step {step_v} is not a positive number")
    return (code_a - code_b) / 2 * step_v


def gain_error_pct(lsb_a, nominal=LSB_A):
    if lsb_a is None or not math.isfinite(lsb_a):
        raise MeasureError(f"gain: LSB {lsb_a} is not a finite number")
    if nominal is None or not (math.isfinite(nominal) and nominal > 0):
        raise MeasureError(f"gain: nominal LSB {nominal} is not a positive number")
    return (lsb_a / nominal - 1) * 100


def midscale_offset_lsb(differential_levels):
    """(I(63) + I(0)) / 2 of outp - outn in per-side LSB of the run, zero for a symmetric output."""
    lsb = per_side_lsb(differential_levels)
    return (differential_levels[63] + differential_levels[0]) / 2 / lsb


def _inl(levels):
    lsb = lsb_from_span(levels)
    for code, value in levels.items():
        if not math.isfinite(value):
            raise MeasureError(f"the level of code {code} is not a finite number")
    errors = {code: (levels[code] - levels[0]) / lsb - code for code in levels}
    code = max(errors, key=lambda key: abs(errors[key]))
    return abs(errors[code]), code, errors


def inl_at(levels):
    """Largest |I(c) - I(0) - c LSB| / LSB over the codes that levels holds, end points from 0 and 63."""
    inl, code, _ = _inl(levels)
    return inl, code
