import numpy as np
import pytest

import data_timing
import measure
from data_timing import TimingError

VDD = 1.8
CLOCK_DELAY = 0.03e-9
EDGE = 0.06e-9
STEP = 5e-12
LSB = 125e-6


def ramp_points(times, levels, start, edge=EDGE):
    """Points of a trace that moves linearly to levels[k] over edge, centred on times[k]."""
    points, values = [0.0], [start]
    for when, level in zip(times, levels):
        points += [when - edge / 2, when + edge / 2]
        values += [values[-1], level]
    return points, values


def synthetic(setup, hold, delays=(0.15e-9,) * 6, wrong_edges=()):
    """Waves of the schedule for a data path that takes a wrong code where a bit moves inside its window.

    The window runs from setup before each clock crossing to hold after it. The latest bit
    counts before the crossing and the earliest after it, as the bench judges them.
    """
    changes, edges = data_timing.schedule()
    stop = data_timing.source_edge(edges) + 0.1e-9
    time = np.arange(0, stop, STEP)
    crossings = [data_timing.source_edge(index) + CLOCK_DELAY for index in range(edges)]

    clock_times, clock_levels = [], []
    for crossing in crossings:
        clock_times += [crossing, crossing + data_timing.PERIOD / 2]
        clock_levels += [0.4, -0.4]
    clock = np.interp(time, *ramp_points(clock_times, clock_levels, -0.4))

    bits = []
    for delay in delays:
        levels = [VDD if code else 0.0 for _, code, *_ in changes]
        bits.append(np.interp(time, *ramp_points([taken + delay for taken, *_ in changes], levels, 0.0)))

    codes = []
    for index, crossing in enumerate(crossings):
        before = [code for taken, code, *_ in changes if taken + max(delays) < crossing]
        code = before[-1] if before else 0
        inside = any(crossing - setup < taken + max(delays) < crossing or crossing < taken + min(delays) < crossing + hold
                     for taken, *_ in changes)
        if inside or index in wrong_edges:
            code = code + 21 if code == 0 else code - 21
        codes.append(code)
    output_times = [crossing + 0.45e-9 for crossing in crossings]
    differential = np.interp(time, *ramp_points(output_times, [LSB * (code - 31.5) for code in codes], -31.5 * LSB, 0.1e-9))
    return time, bits, clock, differential, changes, edges


def judged(*args, **kwargs):
    return data_timing.judge(*synthetic(*args, **kwargs), VDD / 2)


# schedule

def test_schedule_alternates_and_expects_the_code_before_each_edge():
    changes, edges = data_timing.schedule()
    assert [code for _, code, *_ in changes] == [63, 0] * (len(changes) // 2)
    assert len({change[4] for change in changes}) == len(changes)
    assert all(earlier[0] < later[0] for earlier, later in zip(changes, changes[1:]))
    expected = data_timing.expected_codes(changes, edges)
    assert expected[3:8] == [0, 63, 63, 63, 0]
    first_hold = next(index for index, change in enumerate(changes) if change[2] == "hold" and change[3] == 0.0)
    taken, edge = changes[first_hold][0], changes[first_hold][4]
    assert data_timing.source_edge(edge) == taken
    assert expected[edge] == 0 and expected[edge + 1] == 63


@pytest.mark.parametrize("setup, hold", [([-1.0], []), ([1.2], []), ([0.5], [1.0]), ([0.5], [-1.2])])
def test_offsets_outside_the_half_period_are_refused(setup, hold):
    with pytest.raises(TimingError, match="half period"):
        data_timing.schedule(setup, hold)


# judging

def test_known_setup_and_hold_windows():
    # the bits reach the pins 0.15 ns after the source and the clock crosses 0.03 ns after its
    # source edge, so a source offset o gives a setup margin of o - 0.12 ns and a hold of o + 0.12
    rows, strays = judged(0.5e-9, 0.2e-9)
    assert strays == []
    assert data_timing.limit(rows, "setup") == pytest.approx((0.53, 0.48), abs=1e-3)
    assert data_timing.limit(rows, "hold") == pytest.approx((0.22, 0.17), abs=1e-3)
    wrong = [row for row in rows if not row["right"]]
    assert {row["kind"] for row in wrong} == {"setup", "hold"}
    # 21 off inside the window, 42 where a late bit also misses the edge, and 63 where the change
    # lies wholly on the edge's other side
    assert all(round(abs(row["read"] - row["expected"]), 6) in (21, 42, 63) for row in wrong)
    assert all(abs(row["read"] - row["expected"]) < 1e-6 for row in rows if row["right"])
    assert all(row["right"] for row in rows if row["kind"] == "reference")


def test_hold_is_judged_at_the_edge_that_must_not_take_it():
    rows, _ = judged(0.05e-9, 0.2e-9)
    for row in rows:
        if row["kind"] == "hold":
            assert row["expected"] == (0 if row["code"] else 63)
        else:
            assert row["expected"] == row["code"]
    # a hold margin below 0.2 ns, and a change that falls on the edge's other side, take a wrong code
    late = {row["offset_ns"] for row in rows if row["kind"] == "hold" and not row["right"]}
    assert late == {offset for offset in data_timing.HOLD_NS if offset <= 0.05}


@pytest.mark.parametrize("delays", [(0.15e-9,) * 5 + (0.25e-9,), (0.25e-9,) + (0.15e-9,) * 5])
def test_latest_bit_sets_the_setup_and_earliest_the_hold(delays):
    # setup margin o - 0.22 ns from the slow bit, hold margin o + 0.12 ns from the fast ones
    rows, _ = judged(0.5e-9, 0.2e-9, delays)
    assert data_timing.limit(rows, "setup") == pytest.approx((0.53, 0.48), abs=1e-3)
    setup = {row["offset_ns"]: row["margin_ns"] for row in rows if row["kind"] == "setup"}
    assert setup[1.0] == pytest.approx(0.78, abs=1e-3)
    assert data_timing.limit(rows, "hold") == pytest.approx((0.22, 0.17), abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_limit_takes_the_first_wrong_margin_in_either_order(order):
    rows = [{"kind": "setup", "margin_ns": margin, "right": right}
            for margin, right in [(0.9, True), (0.8, True), (0.7, False), (0.6, True), (0.5, False)]]
    assert data_timing.limit(rows[::order], "setup") == (0.8, 0.7)
    with pytest.raises(TimingError, match="no hold"):
        data_timing.limit(rows, "hold")


def test_a_wrong_code_away_from_the_changes_is_a_stray():
    rest = data_timing.FIRST_TEST_EDGE + 2
    _, strays = judged(0.05e-9, 0.0, wrong_edges=(rest,))
    assert strays == [rest]


# bad input

def test_flat_output_is_refused():
    time, bits, clock, differential, changes, edges = synthetic(0.5e-9, 0.2e-9)
    with pytest.raises(TimingError, match="equal"):
        data_timing.judge(time, bits, clock, np.zeros_like(differential), changes, edges, VDD / 2)


def test_missing_clock_edge_is_refused():
    time, bits, clock, differential, changes, edges = synthetic(0.5e-9, 0.2e-9)
    with pytest.raises((TimingError, measure.MeasureError)):
        data_timing.judge(time, bits, np.full_like(clock, -0.4), differential, changes, edges, VDD / 2)


def test_bit_that_never_moves_is_refused():
    time, bits, clock, differential, changes, edges = synthetic(0.5e-9, 0.2e-9)
    bits[3] = np.zeros_like(bits[3])
    with pytest.raises(measure.MeasureError, match="crossing"):
        data_timing.judge(time, bits, clock, differential, changes, edges, VDD / 2)


def test_step_deck_without_its_data_source_is_refused(tmp_path, monkeypatch):
    deck = tmp_path / "step.sp"
    deck.write_text("\n".join(line for line in data_timing.STEP_DECK.read_text().split("\n") if not line.startswith("vdata ")))
    monkeypatch.setattr(data_timing, "STEP_DECK", deck)
    with pytest.raises(TimingError, match="vdata"):
        data_timing.deck(None, *data_timing.schedule())
