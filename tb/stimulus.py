PERIOD = 2e-9
RELEASE = 30.05e-9  # rst_n, between two clk_cal edges
FIRST_RISE = 1e-9
CLOCK_EDGE = 60e-12
CAL_PERIOD = 20e-9
CAL_FIRST_RISE = 5e-9
DATA_EDGE = 60e-12


def supplies():
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "* bench drivers on their own supply, so the power figure is the IP's and its loads'",
        "vbench vbench 0 {vdd}",
    ])


def loads(outp_scale=1.0):
    # res_generic_po 20 um by 41.5 um is 100 ohm at 48.2 ohm/sq, and the 22.2 um square mim cap
    # is 1 pF and follows the cap corner
    return "\n".join([
        "vammp vdd loadp 0",
        "vammn vdd loadn 0",
        f"xrloadp loadp outp sky130_fd_pr__res_generic_po w=20 l={41.5 * outp_scale:.6g}",
        "xrloadn loadn outn sky130_fd_pr__res_generic_po w=20 l=41.5",
        "xcfiltp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2",
        "xcfiltn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2",
    ])


def reference(delay=None):
    """100 uA into the pin from a source at vdd, or stepping on at delay with a 1 ns edge."""
    source = "iiref vdd iref 100u" if delay is None else f"iiref vdd iref pwl(0 0 {delay:.6g} 0 {delay + 1e-9:.6g} 100u)"
    return "\n".join([
        source,
        "riref vdd iref 1meg",
        "ciref vdd iref 0.2p",
    ])


def sample_clock(start=FIRST_RISE, parked_until=None):
    """clk_p and clk_n from 100 ohm sources, vdd to vdd - 0.4 V, 60 ps edges.

    With parked_until the clock holds clk_p low until then and starts with a rising edge there.
    """
    if parked_until is None:
        first = start
    else:
        first = parked_until
    high = PERIOD / 2 - CLOCK_EDGE
    return "\n".join([
        f"vclk_p clk_p_src 0 pulse({{vdd-0.4}} {{vdd}} {first:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {high:.6g} {PERIOD:g})",
        f"vclk_n clk_n_src 0 pulse({{vdd}} {{vdd-0.4}} {first:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {high:.6g} {PERIOD:g})",
        "rclk_p clk_p_src clk_p 100",
        "rclk_n clk_n_src clk_n 100",
    ])


def _buffered(name, pwl_points):
    points = " ".join(f"{time:.6g} {level}" for time, level in pwl_points)
    return "\n".join([
        f"v{name}_src {name}_src 0 pwl({points})",
        f"xbuf_{name} {name}_src 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_1",
    ])


def cal_clock(stop):
    """50 MHz CMOS clock through a kit buffer."""
    points, time, level = [(0, 0)], CAL_FIRST_RISE, 1
    while time < stop:
        points += [(time, "0" if level else "{vdd}"), (time + 100e-12, "{vdd}" if level else "0")]
        time += CAL_PERIOD / 2
        level ^= 1
    return _buffered("clk_cal", points)


def reset(release):
    return _buffered("rst_n", [(0, 0), (release, 0), (release + 100e-12, "{vdd}")])


def data(codes, start):
    """codes[n] is launched at start + n periods, on the falling edge of clk_p.

    start must lie on a falling edge of clk_p (FIRST_RISE + PERIOD / 2 + k PERIOD).
    """
    lines = []
    for bit in range(6):
        points, previous = [(0, 0)], 0
        for n, code in enumerate(codes):
            level = (code >> bit) & 1
            if level != previous:
                time = start + n * PERIOD
                points += [(time, "{vdd}" if previous else "0"), (time + DATA_EDGE, "{vdd}" if level else "0")]
                previous = level
        lines.append(_buffered(f"d{bit}", points))
    return "\n".join(lines)


def capture_edge(start, n):
    """The rising edge of clk_p that takes codes[n] launched at start."""
    return start + n * PERIOD + PERIOD / 2


def dut():
    return "\n".join([
        "xdut vdd 0 d0 d1 d2 d3 d4 d5 clk_p clk_n clk_cal rst_n iref outp outn done cal_ok zonetrim_dac",
        "* the bias generator's operating point needs a start at ss_cold",
        ".nodeset v(xdut.vbn_cs)=1.1 v(xdut.vbn_trim)=1.1 v(xdut.vbn_cml)=0.9 v(xdut.vbn_cmp)=0.9",
        "+ v(iref)=1.15 v(xdut.xbias.nbias)=0.85 v(xdut.xbias.pbias)=0.85 v(xdut.xbias.pcas)=0.65",
        "+ v(xdut.cml_rep)=0.8 v(xdut.xcmlbias.gate)=0.75 v(xdut.xcmlbias.load)=0.95 v(xdut.xcmlbias.tail)=0.15",
    ])


def run_options():
    """.control lines ahead of run. xtrtol restores truncation error control, since ngspice sets trtol to 1 beside XSPICE."""
    return ["set wr_singlescale", "set wr_vecnames", "set xtrtol=7"]
