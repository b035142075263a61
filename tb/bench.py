import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import measure
import stimulus as stim
import waves

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["wire_loads", "cml_latch", "cml_dff", "cml_datapath", "zonetrim_dac"]
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|Too (few|many) parameters|could not find a valid modelname|"
                    r"unknown subckt|Unknown (model|subcircuit)", re.M)


# a log must show the hsa mode and no model warning, because without ngbehavior=hsa ngspice
# bins a multi-finger device by its total width and only warns
COMPATIBILITY = "Compatibility modes selected: hs a"
MODEL_WARNINGS = re.compile(r"(?im)^.*warning.*\b(model|parameter|param|bin|binning|negative|out of range)\b.*$|^.*\bis negative\b.*$")


class BenchError(RuntimeError):
    pass


def check_log(text, name):
    """Raise unless an ngspice log shows the kit's compatibility mode and no model warning."""
    if COMPATIBILITY not in text:
        raise BenchError(f"{name}: the log lacks '{COMPATIBILITY}', so devices with nf > 1 may be binned wrongly")
    warning = MODEL_WARNINGS.search(text)
    if warning:
        raise BenchError(f"{name}: model warning in the log: {warning[0].strip()[:120]}")


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    seed: str
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                     os.environ.get("SIGNOFF_SEED", ""), Path(os.environ["SIGNOFF_DIR"]),
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        return corner


def includes(corner, levels=LEVELS):
    lines = [f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    for level in levels:
        path = ROOT / "design" / "spice" / f"{level}.spice"
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def cosim_model(corner, name="cal_logic", vvp="build/rtl/cal_cosim.vvp"):
    """The d_cosim card. ngspice lowers the case of sim_args, so the file is linked into the run folder."""
    source = ROOT / vvp
    if not source.is_file():
        raise BenchError(f"{source}: no such file (make rtl)")
    link = corner.folder / Path(vvp).name.lower()
    link.unlink(missing_ok=True)
    link.symlink_to(source)
    return f'.model {name} d_cosim simulation="ivlng" sim_args=["./{link.name}"]'


def whole_circuit(corner, name, logic, clock_start, codes, first, stop, saved, steps, extra="", loads=None, reference=None):
    """Whole-circuit deck with the datasheet's port sources and loads. steps is (print step, largest step)."""
    return "\n".join([
        f"* zonetrim_dac {name} at {corner.name}",
        includes(corner),
        logic,
        ".options klu",
        # 1 Tohm from every node to vss, 2 pA at vdd: one mismatch sample met no gmin or source step without it
        ".options rshunt=1e12",
        stim.supplies(),
        stim.dut(),
        loads or stim.loads(),
        reference or stim.reference(),
        extra,
        stim.sample_clock(parked_until=clock_start),
        stim.cal_clock(stop),
        stim.reset(stim.RELEASE),
        stim.data(codes, first),
        f".save {saved}",
        f".tran {steps[0]:.3g} {stop:.6g} 0 {steps[1]:.3g}",
        ".control",
        *stim.run_options(),
        # a failed operating point falls back to 200 ns of 1 ns steps, not ngspice's 10 us of 100 ns
        "optran 1 1 1 1n 200n 0",
        "run",
        f"wrdata {name}_waves.txt {saved}",
        ".endc",
        ".end",
    ])


def run(corner, deck_name, text, minutes):
    """Run a deck in the corner's folder; returns the log. Any ngspice error or fallback raises."""
    deck = corner.folder / f"{deck_name}.sp"
    log = corner.folder / f"{deck_name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck_name}: ngspice ran over {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = [line.strip() for line in text.split("\n") if ERRORS.search(line)]
    if done.returncode != 0 or found:
        raise BenchError(f"{deck_name}: ngspice failed ({found[0] if found else f'exit code {done.returncode}'}); see {log}")
    check_log(text, deck_name)
    if "Transient op finished" in text:
        print(f"note: {deck_name}: the operating point converged only through the transient fallback", file=sys.stderr)
    return text


# d_cosim output delay after clk_cal
LOGIC_DELAY = 1e-9

# cal_ctrl record formats
CALREC_SEARCH = re.compile(r"calrec attempt=([1-4]) cell=([1-7]) order=([AB]) check=(pass|fail) code=(-[1-8]|[0-7])")
CALREC_FINAL = re.compile(r"calrec final cell=([1-7]) code=(-[1-8]|[0-7])")
CALREC_DONE = re.compile(r"calrec done cal_ok=([01])")


def calrec(text):
    """The calibration logic's records: searches, final codes and the done line. A garbled record raises."""
    searches, finals, done = [], {}, []
    for line in text.split("\n"):
        line = line.rstrip()
        if match := CALREC_SEARCH.fullmatch(line):
            searches.append(dict(zip(("attempt", "cell", "order", "check", "code"), match.groups())))
        elif match := CALREC_FINAL.fullmatch(line):
            finals[int(match[1])] = int(match[2])
        elif match := CALREC_DONE.fullmatch(line):
            done.append(int(match[1]))
        elif line.startswith("calrec"):
            raise BenchError(f"unparsed calibration record: {line[:80]!r}")
    return searches, finals, (done[-1] if done else None)


def calibration(corner, table, log, deadline, what):
    """Reset release and done from the waves, and the logic's records of the run.

    Raises unless done rose before deadline (the time that what needs) and the last attempt
    holds all 14 searches and 7 final codes. Returns release, done, the searches of the last
    attempt by (cell, order), the final codes, cal_ok and the number of restarts.
    """
    time = table["time"]
    half = corner.vdd / 2
    released = measure.first_crossing(time, waves.column(table, "v(rst_n)"), half, 1, 0)
    done = measure.first_crossing(time, waves.column(table, "v(done)"), half, 1, released)
    if done > deadline:
        raise BenchError(f"done rose at {done * 1e6:.3f} us, too late for {what} at {deadline * 1e6:.3f} us")
    searches, finals, cal_ok = calrec(log)
    if cal_ok is None or len(finals) != 7 or not searches:
        raise BenchError("the logic printed no complete set of final codes")
    last = max(int(record["attempt"]) for record in searches)
    orders = {(int(record["cell"]), record["order"]): int(record["code"]) for record in searches if int(record["attempt"]) == last}
    if len(orders) != 14:
        raise BenchError(f"the last attempt holds {len(orders)} searches, not 14")
    return released, done, orders, finals, cal_ok, last - 1


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_minutes():
    """CPU time of this process and of every child it has waited for, ngspice and vvp among them."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def main(function):
    try:
        function(Corner.from_environment())
    except Exception as error:  # any failure voids the run
        print(f"bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
    emit("cpu_min", cpu_minutes())


def post(function, what):
    """Entry of a post script: any failure voids the run, with its reason on stderr."""
    try:
        function()
    except Exception as error:
        print(f"{what} failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
