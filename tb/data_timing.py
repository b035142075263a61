#!/usr/bin/env python3

import bench
import measure
import stimulus as stim
import waves

STEP_DECK = bench.ROOT / "tb" / "step.sp"
PERIOD = stim.PERIOD
CLOCK_START = 79e-9  # the first rising edge of clk_p in step.sp
FULL_SCALE = 63

# step.sp's own steps, 63 taken at edges 4 to 6 and 0 at edges 7 to 10, give the levels of
# codes 63 and 0 after three periods of steady data
HIGH_EDGE = 6
LOW_EDGE = 10
FIRST_TEST_EDGE = 12

# each offset moves 63 in and 0 out and rests one period. A setup change lies the offset before
# the edge that must take it, a hold change the offset after the edge that must not, and
# negative offsets cross to the other side of the edge
SETUP_NS = [round(1.0 - 0.05 * step, 2) for step in range(19)]
HOLD_NS = [round(0.2 - 0.05 * step, 2) for step in range(23)]

# a code is read where the output has settled and before the next code moves it
READ_WINDOW = (1.5e-9, 1.95e-9)
BITS = [f"v(d{bit})" for bit in range(6)]
SAVED = ["i(vammp)", "i(vammn)", "v(clk_p)", "v(clk_n)", *BITS]
MINUTES = 20


class TimingError(RuntimeError):
    pass


def source_edge(index):
    return CLOCK_START + index * PERIOD


def schedule(setup_ns=SETUP_NS, hold_ns=HOLD_NS):
    """Changes of the data source as (time, code, kind, offset in ns, judging edge) in time order, and the edge count."""
    changes = [(source_edge(3) + PERIOD / 2, FULL_SCALE, "reference", None, 4),
               (source_edge(6) + PERIOD / 2, 0, "reference", None, 7)]
    half = PERIOD * 1e9 / 2
    edge = FIRST_TEST_EDGE
    for kind, offsets in (("setup", setup_ns), ("hold", hold_ns)):
        for offset in offsets:
            if not (-half < offset <= half if kind == "setup" else -half <= offset < half):
                raise TimingError(f"{kind} offset {offset} ns lies outside the half period of {half:g} ns")
            for code in (FULL_SCALE, 0):
                shift = -offset if kind == "setup" else offset
                changes.append((source_edge(edge) + shift * 1e-9, code, kind, offset, edge))
                edge += 1
            edge += 1
    return changes, edge


def expected_codes(changes, edges):
    """The code that each rising edge must take: a setup change counts from its edge, a hold change from the next."""
    codes = []
    for index in range(edges):
        before = [code for _, code, kind, _, edge in changes if (edge if kind != "hold" else edge + 1) <= index]
        codes.append(before[-1] if before else 0)
    return codes


def data_source(changes):
    points = [(0.0, "0")]
    level = 0
    for time, code, *_ in changes:
        new = "{vdd}" if code else "0"
        points += [(time, "{vdd}" if level else "0"), (time + stim.DATA_EDGE, new)]
        level = code
    return "vdata data_src 0 pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def deck(corner, changes, stop):
    """tb/step.sp with its data source, saved nodes and run replaced; the circuit is left as it is."""
    lines = STEP_DECK.read_text().split("\n")
    found = {key: [index for index, line in enumerate(lines) if line.startswith(key)]
             for key in ("vdata ", ".model cal_logic ", ".save ", ".tran ")}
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
            line = data_source(changes)
        elif index == found[".model cal_logic "][0]:
            line = bench.cosim_model(corner, vvp="build/tb/hold_codes.vvp")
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


def judge(time, bits, clock, differential, changes, edges, half):
    """One row a data change: its kind, offset, the edge that judges it, its margin at the pins, and the codes.

    A setup change is judged at the edge that must take it, and its margin runs from the latest
    bit's crossing to that edge's clock crossing. A hold change is judged at the edge that must
    not take it, and its margin runs from the clock crossing to the earliest bit's crossing.
    """
    crossings = clock_crossings(time, clock, edges)
    codes = read_codes(time, differential, crossings)
    expected = expected_codes(changes, edges)
    rows = []
    for taken, code, kind, offset, edge in changes:
        direction = 1 if code else -1
        pins = [measure.first_crossing(time, trace, half, direction, taken) for trace in bits]
        if kind == "hold":
            margin = min(pins) - crossings[edge]
        else:
            margin = crossings[edge] - max(pins)
        error = codes[edge] - expected[edge]
        rows.append({"kind": kind, "offset_ns": offset, "code": code, "edge": edge, "margin_ns": margin * 1e9,
                     "expected": expected[edge], "read": codes[edge], "right": abs(error) < 0.5})
    judged = {row["edge"] for row in rows}
    strays = [index for index in range(edges) if index not in judged and abs(codes[index] - expected[index]) >= 0.5]
    return rows, strays


def limit(rows, kind):
    """The smallest margin of kind such that it and every larger one took the right codes, and the largest wrong one."""
    tests = sorted((row for row in rows if row["kind"] == kind), key=lambda row: row["margin_ns"], reverse=True)
    if not tests:
        raise TimingError(f"no {kind} changes")
    right = None
    for row in tests:
        if not row["right"]:
            break
        right = row["margin_ns"]
    wrong = [row["margin_ns"] for row in tests if not row["right"]]
    return right, (max(wrong) if wrong else None)


def main(corner):
    changes, edges = schedule()
    stop = source_edge(edges) + 0.1e-9
    bench.run(corner, "data_timing", deck(corner, changes, stop), MINUTES)
    table = waves.read_table(corner.folder / "data_timing_waves.txt", SAVED)
    time = table["time"]
    differential = waves.column(table, "i(vammp)") - waves.column(table, "i(vammn)")
    clock = waves.column(table, "v(clk_p)") - waves.column(table, "v(clk_n)")
    bits = [waves.column(table, name) for name in BITS]
    rows, strays = judge(time, bits, clock, differential, changes, edges, corner.vdd / 2)

    print("test kind offset_ns data edge margin_ns expected read right")
    for row in rows:
        offset = "-" if row["offset_ns"] is None else f"{row['offset_ns']:g}"
        data = "rise" if row["code"] else "fall"
        print(f"test {row['kind']} {offset} {data} {row['edge']} {row['margin_ns']:.3f} {row['expected']} "
              f"{row['read']:.2f} {'yes' if row['right'] else 'no'}")
    if strays:
        raise TimingError(f"edges {strays} took a wrong code with no data change beside them")
    if not all(row["right"] for row in rows if row["kind"] == "reference"):
        raise TimingError("a reference step took a wrong code")

    for kind in ("setup", "hold"):
        right, wrong = limit(rows, kind)
        if right is None:
            raise TimingError(f"even the largest {kind} margin took a wrong code")
        bench.emit(f"{kind}_ns", right)
        if wrong is not None:
            bench.emit(f"{kind}_wrong_ns", wrong)
    bench.emit("worst_error_lsb", max(abs(row["read"] - row["expected"]) for row in rows))


if __name__ == "__main__":
    bench.main(main)
