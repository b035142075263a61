#!/usr/bin/env python3

import dataclasses
import os
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

import bench
import measure
import stimulus as stim
import waves

STEP_DECK = bench.ROOT / "tb" / "step.sp"
PERIOD = stim.PERIOD
CLOCK_START = 79e-9  # the first rising edge of clk_p in step.sp
FULL_SCALE = 63
BITS = 6

# step.sp's own steps, 63 taken at edges 4 to 6 and 0 at edges 7 to 10, give the levels of
# codes 63 and 0 after three periods of steady data
HIGH_EDGE = 6
LOW_EDGE = 10
FIRST_TEST_EDGE = 12

# a setup change lies the offset before the edge that must take it, a hold change the offset
# after the edge that must not, and negative hold offsets cross to the edge's other side
SETUP_NS = [round(0.8 - 0.05 * step, 2) for step in range(11)]
HOLD_NS = [round(0.1 - 0.05 * step, 2) for step in range(11)]
# offsets a deck, each deck in its own folder and ngspice process
PART_OFFSETS = 4

# a code is read where the output has settled and before the next code moves it
READ_WINDOW = (1.5e-9, 1.95e-9)
PINS = [f"v(d{bit})" for bit in range(BITS)]
SAVED = ["i(vammp)", "i(vammn)", "v(clk_p)", "v(clk_n)", *PINS]
MINUTES = 40

Change = namedtuple("Change", "time before code kind offset edge")


class TimingError(RuntimeError):
    pass


def source_edge(index):
    return CLOCK_START + index * PERIOD


def sequence():
    """57 codes from 0 to 0 that take every change of d[5:3] between two of its eight values once.

    d[2:0] swings between 0 and 7 at every code, so each change moves the low bits as well. The
    walk is an Euler circuit of the complete directed graph on the eight values.
    """
    unused = {value: [other for other in range(8) if other != value] for value in range(8)}
    stack, walk = [0], []
    while stack:
        if unused[stack[-1]]:
            stack.append(unused[stack[-1]].pop(0))
        else:
            walk.append(stack.pop())
    walk.reverse()
    return [8 * high + (7 if index % 2 else 0) for index, high in enumerate(walk)]


def schedule(runs, codes=None):
    """Changes of d[5:0] in time order, and the edge count, for runs of (kind, offset in ns).

    Each run plays codes from its first, one change a period with the same offset, and rests one
    period. The reference steps to 63 and 0 come first.
    """
    codes = codes if codes is not None else sequence()
    if codes[0] != 0 or codes[-1] != 0:
        raise TimingError("the sequence must start and end at code 0")
    changes = [Change(source_edge(3) + PERIOD / 2, 0, FULL_SCALE, "reference", None, 4),
               Change(source_edge(6) + PERIOD / 2, FULL_SCALE, 0, "reference", None, 7)]
    half = PERIOD * 1e9 / 2
    start = FIRST_TEST_EDGE
    for kind, offset in runs:
        if kind not in ("setup", "hold"):
            raise TimingError(f"unknown kind of run {kind!r}")
        if not (-half < offset <= half if kind == "setup" else -half <= offset < half):
            raise TimingError(f"{kind} offset {offset} ns lies outside the half period of {half:g} ns")
        for index in range(1, len(codes)):
            taking = start + index
            if kind == "setup":
                change = Change(source_edge(taking) - offset * 1e-9, codes[index - 1], codes[index], kind, offset, taking)
            else:
                change = Change(source_edge(taking - 1) + offset * 1e-9, codes[index - 1], codes[index], kind, offset,
                                taking - 1)
            changes.append(change)
        start += len(codes)
    return changes, start + 1


def parts(setup_ns=SETUP_NS, hold_ns=HOLD_NS, size=PART_OFFSETS):
    """The runs in decks of at most size offsets, setup and hold apart."""
    found = []
    for kind, offsets in (("setup", setup_ns), ("hold", hold_ns)):
        for first in range(0, len(offsets), size):
            found.append([(kind, offset) for offset in offsets[first:first + size]])
    return found


def taking_edge(change):
    return change.edge + 1 if change.kind == "hold" else change.edge


def expected_codes(changes, edges):
    """The code that each rising edge must take: a setup change counts from its edge, a hold change from the next."""
    codes = []
    for index in range(edges):
        before = [change.code for change in changes if taking_edge(change) <= index]
        codes.append(before[-1] if before else 0)
    return codes


def data_sources(changes):
    """One pwl source a bit, each moving only where its bit changes."""
    lines = []
    for bit in range(BITS):
        points = [(0.0, 0)]
        for change in changes:
            old, new = (change.before >> bit) & 1, (change.code >> bit) & 1
            if old != new:
                points += [(change.time, old), (change.time + stim.DATA_EDGE, new)]
        words = [f"{time:.6g} {'{vdd}' if level else '0'}" for time, level in points]
        rows = [" ".join(words[first:first + 8]) for first in range(0, len(words), 8)]
        lines.append(f"vdata{bit} data_src{bit} 0 pwl({rows[0]}")
        lines += [f"+ {row}" for row in rows[1:]]
        lines[-1] += ")"
    return lines


def deck(corner, changes, stop):
    """tb/step.sp with a data source a bit, and its saved nodes and run replaced; the circuit is left as it is."""
    lines = STEP_DECK.read_text().split("\n")
    keys = ["vdata ", ".model cal_logic ", ".save ", ".tran ", *[f"xbuf_d{bit} data_src " for bit in range(BITS)]]
    found = {key: [index for index, line in enumerate(lines) if line.startswith(key)] for key in keys}
    for key, indices in found.items():
        if len(indices) != 1:
            raise TimingError(f"{STEP_DECK}: {len(indices)} lines start with {key.strip()!r}")
    levels = [f".include design/spice/{level}.spice" for level in bench.LEVELS]
    if [line for line in lines if line.startswith(".include ")] != levels:
        raise TimingError(f"{STEP_DECK}: its includes are not the levels {', '.join(bench.LEVELS)}")
    body = []
    for index, line in enumerate(lines[1:found[".save "][0]], start=1):
        if line.startswith(".include "):
            continue
        if index == found["vdata "][0]:
            body += data_sources(changes)
            continue
        if index == found[".model cal_logic "][0]:
            line = bench.cosim_model(corner, vvp="build/tb/hold_codes.vvp")
        for bit in range(BITS):
            if index == found[f"xbuf_d{bit} data_src "][0]:
                line = line.replace(" data_src ", f" data_src{bit} ", 1)
        body.append(line)
    if any("$ROOT" in line for line in body):
        raise TimingError(f"{STEP_DECK}: a line before .save names $ROOT")
    saved = " ".join(SAVED)
    return "\n".join([
        f"* zonetrim_dac step with moved data edges at {corner.name}",
        bench.includes(corner),
        *body,
        f".save {saved}",
        f".tran 10p {stop:.6g} 0 50p",
        ".control",
        *stim.run_options(),
        "run",
        f"wrdata data_timing_waves.txt {saved}",
        ".endc",
        ".end",
    ])


def read_codes(time, differential, crossings, high_edge=HIGH_EDGE, low_edge=LOW_EDGE):
    """The code taken at each clock crossing, from the output's mean over READ_WINDOW after it.

    Codes 63 and 0 are the levels read after high_edge and low_edge.
    """
    levels = [measure.mean_between(time, differential, crossing + READ_WINDOW[0], crossing + READ_WINDOW[1])
              for crossing in crossings]
    span = levels[high_edge] - levels[low_edge]
    if not abs(span) > 0:
        raise TimingError("the levels of codes 63 and 0 are equal")
    return [FULL_SCALE * (level - levels[low_edge]) / span for level in levels]


def clock_crossings(time, clock, edges):
    """The rising crossing of clk_p - clk_n nearest each rising source edge."""
    found = []
    for index in range(edges):
        crossing = measure.first_crossing(time, clock, 0.0, 1, source_edge(index) - PERIOD / 4)
        if crossing > source_edge(index) + PERIOD / 4:
            raise TimingError(f"no rising clock crossing within a quarter period of {source_edge(index):g} s")
        found.append(crossing)
    return found


def judge(time, pins, clock, differential, changes, edges, half):
    """One row a change of d[5:0], with its margin at the pins and the code read at the edge that judges it.

    A setup change is judged at the edge that must take it, and its margin runs from the latest
    changing bit's crossing to that edge's clock crossing. A hold change is judged at the edge
    that must not take it, and its margin runs from the clock crossing to the earliest changing
    bit's crossing. deciding names the direction of the bit that sets the margin.
    """
    crossings = clock_crossings(time, clock, edges)
    codes = read_codes(time, differential, crossings)
    expected = expected_codes(changes, edges)
    rows = []
    for change in changes:
        moved = [bit for bit in range(BITS) if ((change.before ^ change.code) >> bit) & 1]
        if not moved:
            raise TimingError(f"a change from {change.before} to {change.code} moves no bit")
        arrivals = []
        for bit in moved:
            rising = (change.code >> bit) & 1
            arrivals.append((measure.first_crossing(time, pins[bit], half, 1 if rising else -1, change.time),
                             "rise" if rising else "fall"))
        if change.kind == "hold":
            arrival, deciding = min(arrivals)
            margin = arrival - crossings[change.edge]
        else:
            arrival, deciding = max(arrivals)
            margin = crossings[change.edge] - arrival
        error = codes[change.edge] - expected[change.edge]
        rows.append({"kind": change.kind, "offset_ns": change.offset, "before": change.before, "code": change.code,
                     "edge": change.edge, "deciding": deciding, "margin_ns": margin * 1e9, "expected": expected[change.edge],
                     "read": codes[change.edge], "right": abs(error) < 0.5})
    judged = {row["edge"] for row in rows}
    strays = [index for index in range(edges) if index not in judged and abs(codes[index] - expected[index]) >= 0.5]
    return rows, strays


def direction_limit(tests):
    """The smallest margin of a run whose changes and those of every run of larger margins all took their codes, or None.

    The run is the unit, because the margins of one run spread by about a picosecond, and a right
    change there may lie a little above a wrong one.
    """
    runs = {}
    for row in tests:
        runs.setdefault(row["offset_ns"], []).append(row)
    right = None
    for run in sorted(runs.values(), key=lambda run: min(row["margin_ns"] for row in run), reverse=True):
        if not all(row["right"] for row in run):
            break
        right = min(row["margin_ns"] for row in run)
    return right


def limit(rows, kind):
    """(time, largest wrong margin) of kind, and the time of each direction of the deciding bit.

    The time is the larger of the two directions' times, so every change of either direction
    took its code at that margin or more, and each direction was run at or below it. The largest
    wrong margin is that of any change.
    """
    tests = [row for row in rows if row["kind"] == kind]
    if not tests:
        raise TimingError(f"no {kind} changes")
    each = {}
    for direction in ("rise", "fall"):
        chosen = [row for row in tests if row["deciding"] == direction]
        if not chosen:
            raise TimingError(f"no {kind} change whose {'latest' if kind == 'setup' else 'earliest'} bit is a {direction}")
        each[direction] = direction_limit(chosen)
    wrong = [row["margin_ns"] for row in tests if not row["right"]]
    right = None if None in each.values() else max(each.values())
    return right, (max(wrong) if wrong else None), each


def summary(rows):
    """Rows of the committed table: one for each run and direction of the deciding bit, and one for each shown miss."""
    groups = {}
    for row in rows:
        if row["kind"] != "reference":
            groups.setdefault((row["kind"], row["offset_ns"], row["deciding"]), []).append(row)
    lines = ["test kind offset_ns deciding changes margin_min_ns margin_max_ns wrong"]
    misses = ["test miss kind offset_ns deciding from to margin_ns read"]
    for (kind, offset, deciding), group in groups.items():
        margins = [row["margin_ns"] for row in group]
        wrong = [row for row in group if not row["right"]]
        lines.append(f"test {kind} {offset:g} {deciding} {len(group)} {min(margins):.3f} {max(margins):.3f} {len(wrong)}")
        if wrong and len(wrong) < len(group):
            misses += [f"test miss {kind} {offset:g} {deciding} {row['before']} {row['code']} {row['margin_ns']:.3f} "
                       f"{row['read']:.2f}" for row in wrong]
    return lines + (misses if len(misses) > 1 else [])


def run_part(corner, number, runs):
    folder = corner.folder / f"part{number}"
    folder.mkdir(parents=True, exist_ok=True)
    part = dataclasses.replace(corner, folder=folder)
    changes, edges = schedule(runs)
    stop = source_edge(edges) + 0.1e-9
    bench.run(part, "data_timing", deck(part, changes, stop), MINUTES)
    table = waves.read_table(folder / "data_timing_waves.txt", SAVED)
    time = table["time"]
    differential = waves.column(table, "i(vammp)") - waves.column(table, "i(vammn)")
    clock = waves.column(table, "v(clk_p)") - waves.column(table, "v(clk_n)")
    pins = [waves.column(table, name) for name in PINS]
    rows, strays = judge(time, pins, clock, differential, changes, edges, corner.vdd / 2)
    if strays:
        raise TimingError(f"part {number}: edges {strays} took a wrong code with no data change beside them")
    if not all(row["right"] for row in rows if row["kind"] == "reference"):
        raise TimingError(f"part {number}: a reference step took a wrong code")
    return [row for row in rows if row["kind"] != "reference"]


def main(corner):
    # every deck runs on one thread, so the decks of a corner run side by side
    os.environ["OMP_NUM_THREADS"] = "1"
    decks = parts()
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = [pool.submit(run_part, corner, number, runs) for number, runs in enumerate(decks)]
        rows = [row for future in futures for row in future.result()]

    print("change kind offset_ns from to edge deciding margin_ns expected read right")
    for row in rows:
        print(f"change {row['kind']} {row['offset_ns']:g} {row['before']} {row['code']} {row['edge']} {row['deciding']} "
              f"{row['margin_ns']:.3f} {row['expected']} {row['read']:.2f} {'yes' if row['right'] else 'no'}")
    print("\n".join(summary(rows)))

    for kind in ("setup", "hold"):
        right, wrong, each = limit(rows, kind)
        if right is None:
            raise TimingError(f"even the largest {kind} margin took a wrong code")
        bench.emit(f"{kind}_ns", right)
        for direction, value in each.items():
            bench.emit(f"{kind}_{direction}_ns", value)
        if wrong is not None:
            bench.emit(f"{kind}_wrong_ns", wrong)
        if kind == "setup":
            bench.emit("falling_launch_ns", PERIOD * 1e9 / 2 - right)
    bench.emit("worst_error_lsb", max(abs(row["read"] - row["expected"]) for row in rows))


if __name__ == "__main__":
    bench.main(main)
