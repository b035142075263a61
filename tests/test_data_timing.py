import itertools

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
# a short walk with rising-only, falling-only and mixed changes, and bit 3 still in 63 to 8, 55 to 7 and 7 to 0
SHORT = [0, 63, 8, 55, 7, 15, 7, 0]


def ramp_points(times, levels, start, edge=EDGE):
    """Points of a trace that moves linearly to levels[k] over edge, centred on times[k]."""
    points, values = [0.0], [start]
    for when, level in zip(times, levels):
        points += [when - edge / 2, when + edge / 2]
        values += [values[-1], level]
    return points, values


def arrivals(change, delays):
    """{bit: pin time} of the bits that a change moves; delays[bit] is (rise, fall)."""
    found = {}
    for bit in range(6):
        if ((change.before ^ change.code) >> bit) & 1:
            found[bit] = change.time + delays[bit][0 if (change.code >> bit) & 1 else 1]
    return found


def synthetic(setup, hold, runs, codes=SHORT, delays=((0.15e-9, 0.15e-9),) * 6, wrong_edges=()):
    """Waves of the schedule for a data path that takes a wrong code where a moving bit lies inside its window.

    The window runs from setup before each clock crossing to hold after it. A code counts from
    the crossing after its last bit arrives.
    """
    changes, edges = data_timing.schedule(runs, codes)
    stop = data_timing.source_edge(edges) + 0.1e-9
    time = np.arange(0, stop, STEP)
    crossings = [data_timing.source_edge(index) + CLOCK_DELAY for index in range(edges)]

    clock_times, clock_levels = [], []
    for crossing in crossings:
        clock_times += [crossing, crossing + data_timing.PERIOD / 2]
        clock_levels += [0.4, -0.4]
    clock = np.interp(time, *ramp_points(clock_times, clock_levels, -0.4))

    pins = []
    for bit in range(6):
        moves = [(arrivals(change, delays)[bit], VDD if (change.code >> bit) & 1 else 0.0)
                 for change in changes if bit in arrivals(change, delays)]
        pins.append(np.interp(time, *ramp_points([when for when, _ in moves], [level for _, level in moves], 0.0)))

    codes_taken = []
    for index, crossing in enumerate(crossings):
        before = [change.code for change in changes if max(arrivals(change, delays).values()) < crossing]
        code = before[-1] if before else 0
        inside = any(crossing - setup < when < crossing + hold
                     for change in changes for when in arrivals(change, delays).values())
        if inside or index in wrong_edges:
            code = code + 21 if code < 42 else code - 21
        codes_taken.append(code)
    output_times = [crossing + 0.45e-9 for crossing in crossings]
    differential = np.interp(time, *ramp_points(output_times, [LSB * (code - 31.5) for code in codes_taken],
                                                -31.5 * LSB, 0.1e-9))
    return time, pins, clock, differential, changes, edges


def judged(*args, **kwargs):
    return data_timing.judge(*synthetic(*args, **kwargs), VDD / 2)


SETUP_RUNS = [("setup", offset) for offset in data_timing.SETUP_NS]
HOLD_RUNS = [("hold", offset) for offset in data_timing.HOLD_NS]


# sequence and schedule

def test_sequence_takes_every_change_of_the_unary_bits_once():
    codes = data_timing.sequence()
    assert len(codes) == 57 and codes[0] == codes[-1] == 0
    high = [code >> 3 for code in codes]
    pairs = list(zip(high, high[1:]))
    assert sorted(pairs) == [pair for pair in itertools.product(range(8), repeat=2) if pair[0] != pair[1]]
    assert [code & 7 for code in codes] == [7 * (index % 2) for index in range(57)]


def test_schedule_keeps_each_run_at_its_offset():
    runs = [("setup", 0.5), ("setup", 0.3), ("hold", -0.2)]
    changes, edges = data_timing.schedule(runs)
    assert all(earlier.time < later.time for earlier, later in zip(changes, changes[1:]))
    assert [change.kind for change in changes] == ["reference"] * 2 + ["setup"] * 112 + ["hold"] * 56
    for change in changes[2:]:
        offset = data_timing.source_edge(change.edge) - change.time
        assert offset * 1e9 == pytest.approx(change.offset if change.kind == "setup" else -change.offset)
    # each change starts from the code before it, and a run rests one period at 0
    assert all(earlier.code == later.before for earlier, later in zip(changes, changes[1:]))
    setups = [change.edge for change in changes if change.kind == "setup"]
    assert setups[56] - setups[55] == 2 and edges == data_timing.taking_edge(changes[-1]) + 2


def test_setup_expects_the_new_code_and_hold_the_old():
    changes, edges = data_timing.schedule([("setup", 0.5), ("hold", 0.05), ("hold", -0.3)])
    expected = data_timing.expected_codes(changes, edges)
    assert expected[3:8] == [0, 63, 63, 63, 0]
    for change in changes[2:]:
        if change.kind == "hold":
            assert (expected[change.edge], expected[change.edge + 1]) == (change.before, change.code)
        else:
            assert (expected[change.edge - 1], expected[change.edge]) == (change.before, change.code)


@pytest.mark.parametrize("runs", [[("setup", -1.0)], [("setup", 1.2)], [("hold", 1.0)], [("hold", -1.2)]])
def test_offsets_outside_the_half_period_are_refused(runs):
    with pytest.raises(TimingError, match="half period"):
        data_timing.schedule(runs)


def test_unknown_run_and_open_sequence_are_refused():
    with pytest.raises(TimingError, match="unknown kind"):
        data_timing.schedule([("settle", 0.5)])
    with pytest.raises(TimingError, match="start and end"):
        data_timing.schedule([("setup", 0.5)], [0, 63, 8])


def test_parts_hold_every_offset_once():
    decks = data_timing.parts()
    assert all(0 < len(runs) <= data_timing.PART_OFFSETS for runs in decks)
    assert all(len({kind for kind, _ in runs}) == 1 for runs in decks)
    assert [run for runs in decks for run in runs] == SETUP_RUNS + HOLD_RUNS


def test_each_source_moves_only_with_its_bit():
    changes, _ = data_timing.schedule([("setup", 0.5)], SHORT)
    lines = data_timing.data_sources(changes)
    assert all(line.startswith(("vdata", "+ ")) for line in lines)
    assert sum(line.startswith("vdata") for line in lines) == 6
    text = " ".join(lines).replace(" + ", " ")
    source = text.split("vdata3 ")[1].split("vdata4 ")[0]
    values = source.split("pwl(")[1].rstrip(") ").split()
    moving = [change for change in changes if ((change.before ^ change.code) >> 3) & 1]
    assert len(values) == 2 * (1 + 2 * len(moving))
    assert values[1::2] == ["0"] + [level for change in moving
                                    for level in (("0", "{vdd}") if (change.code >> 3) & 1 else ("{vdd}", "0"))]


# judging

def test_known_setup_and_hold_windows():
    # every bit reaches its pin 0.15 ns after the source and the clock crosses 0.03 ns after its
    # source edge, so an offset o gives a setup margin of o - 0.12 ns and a hold margin of o + 0.12 ns
    rows, strays = judged(0.5e-9, 0.2e-9, SETUP_RUNS + HOLD_RUNS)
    assert strays == []
    right, wrong, each = data_timing.limit(rows, "setup")
    assert (right, wrong) == pytest.approx((0.53, 0.48), abs=1e-3)
    assert each == pytest.approx({"rise": 0.53, "fall": 0.53}, abs=1e-3)
    right, wrong, _ = data_timing.limit(rows, "hold")
    assert (right, wrong) == pytest.approx((0.22, 0.17), abs=1e-3)
    wrong = [row for row in rows if not row["right"]]
    assert {row["kind"] for row in wrong} == {"setup", "hold"}
    # a change inside the window but on its own side of the crossing reads 21 off
    assert all(abs(abs(row["read"] - row["expected"]) - 21) < 1e-6 for row in wrong if row["margin_ns"] > 0)
    assert all(abs(row["read"] - row["expected"]) < 1e-6 for row in rows if row["right"])
    assert all(row["right"] for row in rows if row["kind"] == "reference")


def test_hold_is_judged_at_the_edge_that_must_not_take_it():
    rows, _ = judged(0.05e-9, 0.2e-9, HOLD_RUNS)
    for row in rows:
        assert row["expected"] == (row["before"] if row["kind"] == "hold" else row["code"])
    # a hold margin below 0.2 ns, and a change that lies on the edge's other side, take a wrong code
    late = {row["offset_ns"] for row in rows if row["kind"] == "hold" and not row["right"]}
    assert late == {offset for offset in data_timing.HOLD_NS if offset <= 0.05}


@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_setup_is_the_larger_time_of_the_two_directions(slow):
    # the slow direction arrives 0.27 ns after the source, so its changes are right down to 0.51 ns
    # and the other direction's down to 0.53 ns. Only the other direction was wrong at 0.48 ns,
    # and it was never run at 0.51 ns
    delays = ((0.27e-9, 0.15e-9) if slow == "rise" else (0.15e-9, 0.27e-9),) * 6
    rows, _ = judged(0.5e-9, 0.2e-9, SETUP_RUNS, delays=delays)
    right, wrong, each = data_timing.limit(rows, "setup")
    fast = "fall" if slow == "rise" else "rise"
    assert each == pytest.approx({slow: 0.51, fast: 0.53}, abs=1e-3)
    assert (right, wrong) == pytest.approx((0.53, 0.48), abs=1e-3)
    deciding = {(row["before"], row["code"]): row["deciding"] for row in rows if row["kind"] == "setup"}
    assert deciding[(0, 63)] == "rise" and deciding[(63, 8)] == "fall"
    assert deciding[(8, 55)] == slow


@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_hold_takes_the_earliest_bit_of_each_change(slow):
    delays = ((0.27e-9, 0.15e-9) if slow == "rise" else (0.15e-9, 0.27e-9),) * 6
    rows, _ = judged(0.05e-9, 0.2e-9, HOLD_RUNS, delays=delays)
    fast = "fall" if slow == "rise" else "rise"
    mixed = [row for row in rows if row["kind"] == "hold" and (row["before"], row["code"]) == (8, 55)]
    assert {row["deciding"] for row in mixed} == {fast}
    assert [row["margin_ns"] for row in mixed] == pytest.approx([offset + 0.12 for offset in data_timing.HOLD_NS],
                                                                abs=1e-3)


def test_a_bit_that_does_not_move_sets_no_margin():
    # bit 3 is 0.2 ns slower than the others and moves in 0 to 63, 8 to 55, 7 to 15 and 15 to 7
    delays = ((0.15e-9, 0.15e-9),) * 3 + ((0.35e-9, 0.35e-9),) + ((0.15e-9, 0.15e-9),) * 2
    rows, _ = judged(0.5e-9, 0.2e-9, [("setup", 1.0)], delays=delays)
    margins = {(row["before"], row["code"]): row["margin_ns"] for row in rows if row["kind"] == "setup"}
    assert margins[(7, 15)] == pytest.approx(0.68, abs=1e-3)
    assert margins[(55, 7)] == pytest.approx(0.88, abs=1e-3)
    assert margins[(63, 8)] == pytest.approx(0.88, abs=1e-3)


def limit_rows(entries):
    return [{"kind": "setup", "deciding": deciding, "offset_ns": offset, "margin_ns": margin, "right": right}
            for deciding, offset, margin, right in entries]


@pytest.mark.parametrize("order", [1, -1])
def test_limit_takes_the_first_wrong_run_in_either_order(order):
    rows = limit_rows([("rise", 1.0, 0.9, True), ("rise", 0.9, 0.8, True), ("rise", 0.8, 0.7, False),
                       ("rise", 0.7, 0.6, True), ("fall", 1.0, 0.95, True), ("fall", 0.9, 0.85, False),
                       ("fall", 0.8, 0.75, True)])
    assert data_timing.limit(rows[::order], "setup") == (0.95, 0.85, {"rise": 0.8, "fall": 0.95})
    with pytest.raises(TimingError, match="no hold"):
        data_timing.limit(rows, "hold")


@pytest.mark.parametrize("order", [1, -1])
def test_a_right_change_above_a_wrong_one_in_its_run_is_no_limit(order):
    # the run at 0.55 ns spreads by 1 ps, and its right changes lie above its wrong one
    rows = limit_rows([("rise", 0.6, 0.340, True), ("rise", 0.6, 0.339, True), ("rise", 0.55, 0.2902, True),
                       ("rise", 0.55, 0.2896, False), ("rise", 0.55, 0.2899, True), ("fall", 0.6, 0.415, True),
                       ("fall", 0.55, 0.365, True)])
    assert data_timing.limit(rows[::order], "setup") == (0.365, 0.2896, {"rise": 0.339, "fall": 0.365})


def test_limit_needs_both_directions_and_a_right_largest_margin():
    rows = limit_rows([("rise", 1.0, 0.9, True)])
    with pytest.raises(TimingError, match="fall"):
        data_timing.limit(rows, "setup")
    rows += limit_rows([("fall", 1.0, 0.9, False)])
    assert data_timing.limit(rows, "setup") == (None, 0.9, {"rise": 0.9, "fall": None})


def test_summary_lists_the_misses_of_partly_wrong_runs():
    rows = [{"kind": "setup", "offset_ns": 0.5, "deciding": "rise", "before": 0, "code": 39, "margin_ns": 0.31,
             "read": 15.0, "right": False},
            {"kind": "setup", "offset_ns": 0.5, "deciding": "rise", "before": 39, "code": 8, "margin_ns": 0.312,
             "read": 8.0, "right": True},
            {"kind": "setup", "offset_ns": 0.3, "deciding": "rise", "before": 0, "code": 39, "margin_ns": 0.11,
             "read": 7.0, "right": False}]
    lines = data_timing.summary(rows)
    assert lines[1:3] == ["test setup 0.5 rise 2 0.310 0.312 1", "test setup 0.3 rise 1 0.110 0.110 1"]
    assert lines[4:] == ["test miss setup 0.5 rise 0 39 0.310 15.00"]


def test_a_wrong_code_away_from_the_changes_is_a_stray():
    changes, _ = data_timing.schedule([("setup", 0.5)], SHORT)
    rest = changes[-1].edge + 1
    _, strays = judged(0.05e-9, 0.0, [("setup", 0.5)], wrong_edges=(rest,))
    assert strays == [rest]


# bad input

def test_flat_output_is_refused():
    time, pins, clock, differential, changes, edges = synthetic(0.5e-9, 0.2e-9, [("setup", 0.5)])
    with pytest.raises(TimingError, match="equal"):
        data_timing.judge(time, pins, clock, np.zeros_like(differential), changes, edges, VDD / 2)


def test_missing_clock_edge_is_refused():
    time, pins, clock, differential, changes, edges = synthetic(0.5e-9, 0.2e-9, [("setup", 0.5)])
    with pytest.raises((TimingError, measure.MeasureError)):
        data_timing.judge(time, pins, np.full_like(clock, -0.4), differential, changes, edges, VDD / 2)


def test_bit_that_never_moves_is_refused():
    time, pins, clock, differential, changes, edges = synthetic(0.5e-9, 0.2e-9, [("setup", 0.5)])
    pins[3] = np.zeros_like(pins[3])
    with pytest.raises(measure.MeasureError, match="crossing"):
        data_timing.judge(time, pins, clock, differential, changes, edges, VDD / 2)


@pytest.mark.parametrize("dropped", ["vdata ", "xbuf_d4 "])
def test_step_deck_without_its_data_source_or_a_driver_is_refused(tmp_path, monkeypatch, dropped):
    deck = tmp_path / "step.sp"
    deck.write_text("\n".join(line for line in data_timing.STEP_DECK.read_text().split("\n")
                              if not line.startswith(dropped)))
    monkeypatch.setattr(data_timing, "STEP_DECK", deck)
    with pytest.raises(TimingError, match=dropped.strip()):
        data_timing.deck(None, *data_timing.schedule([("setup", 0.5)]))
