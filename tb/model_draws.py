import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

import bench
import measure

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "model_tb.sv", ROOT / "design" / "model" / "dac_model.sv", ROOT / "design" / "rtl" / "cal_ctrl.sv"]

TONES = tuple(range(1, 26, 2))
PHASES = ("before", "after")
PERIOD = 2e-9
POINTS = 32
CYCLES = 64
COUNT_A = 1e-9
YIELD_SFDR_DB = 40.0
SAMPLE_MHZ = 500.0

# parameter file order and lengths
BLOCK_KEYS = (
    ("lsb_a", 1), ("unit_sigma", 1), ("unary_a", 7), ("trim_a", 28), ("trim_sigma", 4), ("binary_a", 3),
    ("extra_a", 1), ("extra_half_a", 1), ("extra_half_sigma", 1), ("load_ohm", 1), ("load_sigma", 1),
    ("cmp_offset_sigma_v", 1), ("cmp_noise_v", 1), ("delay_s", 1), ("tau_s", 1),
)
# trim currents may be zero, so that a missing trim unit shows in the model
POSITIVE = {"lsb_a", "unary_a", "binary_a", "extra_a", "extra_half_a", "load_ohm", "tau_s"}

INTEGER = r"-?\d+"
ROW = rf"(?:{INTEGER} ){{{POINTS - 1}}}{INTEGER}"
LEVELS_ROW = re.compile(rf"(?:{INTEGER} ){{63}}{INTEGER}")
PERIOD_ROW = re.compile(ROW)
PERIODS = re.compile(rf"(?:{ROW}\n){{{CYCLES - 1}}}{ROW}")
DRAW = re.compile(r"draw (\d+)")
LEVELS = re.compile(r"levels (\d+) (before|after)")
TONE = re.compile(r"tone (\d+) (before|after) (\d+) (\d+)")
CAL = re.compile(rf"cal (\d+) ([01]) (\d+)((?: {INTEGER}){{7}})")
END = re.compile(r"end (\d+)")

# what cal_ctrl and vvp print
SEARCH, FINAL, FINISHED = bench.CALREC_SEARCH, bench.CALREC_FINAL, bench.CALREC_DONE
FINISH = re.compile(r"\S+model_tb\.sv:\d+: \$finish called at \d+ \(1fs\)")


class DrawError(RuntimeError):
    pass


def parameter_text(blocks):
    """The parameter file of model_tb, one number a line in the order of BLOCK_KEYS."""
    if not isinstance(blocks, dict):
        raise DrawError("blocks must be a dict of block figures")
    unknown = sorted(set(blocks) - {key for key, _ in BLOCK_KEYS})
    if unknown:
        raise DrawError(f"blocks: unknown key {unknown[0]}")
    numbers = []
    for key, length in BLOCK_KEYS:
        if key not in blocks:
            raise DrawError(f"blocks: no {key}")
        value = blocks[key]
        values = [value] if length == 1 else list(value) if isinstance(value, (list, tuple, np.ndarray)) else None
        if values is None or len(values) != length:
            raise DrawError(f"blocks: {key} must be {'a number' if length == 1 else f'a list of {length} numbers'}")
        for item in values:
            if isinstance(item, bool) or not isinstance(item, (int, float, np.floating, np.integer)) or not math.isfinite(item):
                raise DrawError(f"blocks: {key} holds {item!r}, which is not a finite number")
            if key in POSITIVE and not item > 0:
                raise DrawError(f"blocks: {key} holds {item!r}, which is not positive")
            if not item >= 0:
                raise DrawError(f"blocks: {key} holds {item!r}, which is negative")
        numbers += [float(item) for item in values]
    if not blocks["delay_s"] < PERIOD * (1 - 0.5 / POINTS):
        raise DrawError("blocks: delay_s must be shorter than 31.5 sample steps")
    return "\n".join(repr(number) for number in numbers) + "\n"


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise DrawError(f"{name} is not installed")
    return path


def build(folder):
    """Compile model_tb into folder; returns the image. A warning counts as a failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model_tb.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), "-s", "model_tb", *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=120, cwd=folder)
    messages = (built.stdout + built.stderr).strip()
    if built.returncode != 0 or messages:
        raise DrawError(f"iverilog failed on model_tb: {messages[:2000] or f'exit code {built.returncode}'}")
    return image


def run_draws(folder, blocks, seed, draws=200, mismatch=True, minutes=4, image=None):
    """Run model_tb for draws mismatch draws in folder and return one result per draw."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed < 2 ** 31:
        raise DrawError(f"seed {seed!r} is not a positive 32-bit integer")
    if isinstance(draws, bool) or not isinstance(draws, int) or draws < 1:
        raise DrawError(f"draws {draws!r} is not a positive integer")
    parameters = folder / "model_blocks.txt"
    parameters.write_text(parameter_text(blocks))
    image = Path(image) if image is not None else build(folder)
    if not image.is_file():
        raise DrawError(f"{image}: no such file")
    output = folder / "model_draws.txt"
    output.unlink(missing_ok=True)

    command = [tool("vvp"), "-n", str(image), f"+blocks={parameters}", f"+seed={seed}", f"+draws={draws}",
               f"+mismatch={int(bool(mismatch))}", f"+out={output}"]
    try:
        ran = subprocess.run(command, capture_output=True, text=True, timeout=minutes * 60, cwd=folder)
    except subprocess.TimeoutExpired:
        raise DrawError(f"model_tb ran over {minutes} minutes") from None
    (folder / "model_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        errors = error_lines(output)
        reason = errors[-1] if errors else (ran.stdout + ran.stderr).strip()[-600:]
        raise DrawError(f"model_tb failed with exit code {ran.returncode}: {reason}")
    calibrations = transcript(ran.stdout + ran.stderr)
    results = [measured(record) for record in read_output(output, draws)]
    recorded = [(result["codes"], result["cal_ok"]) for result in results]
    if recorded != calibrations:
        raise DrawError("the final codes in the output file differ from those that cal_ctrl printed")
    return results


def transcript(text):
    """Final codes and cal_ok of every calibration that cal_ctrl printed; any other line raises."""
    calibrations, codes = [], []
    for line in text.split("\n"):
        if match := FINAL.fullmatch(line):
            codes.append(int(match[2]))
            if int(match[1]) != len(codes):
                raise DrawError(f"model_tb printed the final code of cell {match[1]} out of order")
        elif match := FINISHED.fullmatch(line):
            if len(codes) != 7:
                raise DrawError(f"model_tb printed {len(codes)} final codes before cal_ok")
            calibrations.append((codes, int(match[1])))
            codes = []
        elif line.strip() and not SEARCH.fullmatch(line) and not FINISH.fullmatch(line):
            raise DrawError(f"model_tb printed {line.strip()[:100]!r}")
    return calibrations


def error_lines(path):
    if not Path(path).is_file():
        return []
    with open(path, errors="replace") as file:
        return [line.strip() for line in file if line.startswith("error")]


def read_output(path, draws):
    """The records of a model_tb output file, one at a time; the file must hold exactly draws complete draws.

    Each record is a dict with codes, cal_ok, done_s, and per phase the levels in A and the
    traces (tone, time, current) in s and A. The file is read as it goes, because a run of 200
    draws holds about 90 MB of samples.
    """
    path = Path(path)
    if not path.is_file():
        raise DrawError(f"{path}: no such file")
    with open(path, errors="replace") as file:
        reader = Reader(path, file)
        for draw in range(draws):
            match = reader.take(DRAW, f"draw {draw}")
            reader.expect(int(match[1]) == draw, f"draw {match[1]} where draw {draw} was expected")
            before = reader.phase(draw, "before")
            match = reader.take(CAL, f"the calibration of draw {draw}")
            reader.expect(int(match[1]) == draw, f"calibration of draw {match[1]} where draw {draw} was expected")
            codes = [int(code) for code in match[4].split()]
            reader.expect(all(-8 <= code <= 7 for code in codes), "a final code lies outside -8 to +7")
            after = reader.phase(draw, "after")
            yield {"draw": draw, "codes": codes, "cal_ok": int(match[2]), "done_s": int(match[3]) * 1e-12,
                   "before": before, "after": after}
        match = reader.take(END, "the end line")
        reader.expect(int(match[1]) == draws, f"the run ends after {match[1]} draws, not {draws}")
        extra = file.readline()
        if extra:
            raise DrawError(f"{path}:{reader.number + 1}: {extra.strip()[:60]!r} after the end line")


class Reader:
    """Strict line reader of a model_tb output file."""

    def __init__(self, path, file):
        self.path, self.file, self.number = path, file, 0
        self.times = {}

    def fail(self, text):
        raise DrawError(f"{self.path}:{self.number}: {text}")

    def expect(self, condition, text):
        if not condition:
            self.fail(text)

    def line(self, what):
        text = self.file.readline()
        self.number += 1
        if not text:
            self.fail(f"the file ends where {what} was expected")
        if not text.endswith("\n"):
            self.fail(f"the last line is cut short where {what} was expected")
        text = text[:-1]
        if text.startswith("error"):
            self.fail(f"model_tb reports {text!r}")
        return text

    def take(self, pattern, what):
        text = self.line(what)
        match = pattern.fullmatch(text)
        if not match:
            self.fail(f"{text[:60]!r} where {what} was expected")
        return match

    def phase(self, draw, phase):
        match = self.take(LEVELS, f"the {phase} levels of draw {draw}")
        self.expect((int(match[1]), match[2]) == (draw, phase), f"levels of draw {match[1]} {match[2]} where draw {draw} {phase} was expected")
        row = self.take(LEVELS_ROW, "64 levels")
        levels = np.array(row[0].split(), dtype=np.int64) * COUNT_A
        traces = []
        for tone in TONES:
            match = self.take(TONE, f"tone {tone} of draw {draw} {phase}")
            self.expect((int(match[1]), match[2], int(match[3])) == (draw, phase, tone),
                        f"tone {match[3]} of draw {match[1]} {match[2]} where tone {tone} of draw {draw} {phase} was expected")
            first = int(match[4])
            self.expect(first < POINTS, f"the first sample {first} lies beyond one period")
            rows = [self.line(f"period {cycle} of tone {tone}") for cycle in range(CYCLES)]
            block = "\n".join(rows)
            if not PERIODS.fullmatch(block):
                bad = next(index for index, text in enumerate(rows) if not PERIOD_ROW.fullmatch(text))
                self.number -= CYCLES - 1 - bad
                self.fail(f"not a period of {POINTS} samples")
            current = np.fromstring(block, dtype=np.int64, sep=" ") * COUNT_A
            if first not in self.times:
                self.times[first] = (first + np.arange(CYCLES * POINTS) + 0.5) * PERIOD / POINTS
            traces.append((tone, self.times[first], current))
        return {"levels": levels, "traces": traces}


def trace_sfdr(time, current, tone):
    """SFDR of a record trace, whose samples lie on the grid that measure.sfdr resamples to.

    The trace is padded with its end values half a step beyond its ends, because sfdr's window must lie inside it.
    """
    step = PERIOD / POINTS
    start, end = time[0] - step / 2, time[-1] + step / 2
    padded_time = np.concatenate(([start], time, [end]))
    padded_current = np.concatenate(([current[0]], current, [current[-1]]))
    return measure.sfdr(padded_time, padded_current, end, PERIOD, cycles=CYCLES, points=POINTS, tone=tone)


def measured(record):
    """Per-draw figures of a record: INL and unary DNL from the levels, SFDR per tone."""
    result = {key: record[key] for key in ("draw", "codes", "cal_ok", "done_s")}
    for phase in PHASES:
        levels = record[phase]["levels"]
        table = {code: float(level) for code, level in enumerate(levels)}
        sfdr, spur = {}, {}
        for tone, time, current in record[phase]["traces"]:
            sfdr[tone], spur[tone] = trace_sfdr(time, current, tone)
        result[phase] = {
            "levels": levels,
            "inl_lsb": measure.inl_endpoint(table)[0],
            "dnl_unary_lsb": measure.dnl_unary(table)[0],
            "offset_lsb": measure.midscale_offset_lsb(table),
            "gain_error_pct": measure.gain_error_pct(measure.per_side_lsb(table)),
            "sfdr_db": sfdr,
            "spur_bin": spur,
        }
    return result


def percentile(values, share):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise DrawError("no draws to take a percentile of")
    if not np.all(np.isfinite(values)):
        raise DrawError("a draw holds a figure that is not a finite number")
    return float(np.percentile(values, share))


def figures(results):
    """The model bench's figures over the draws: yields, percentiles and the per-tone curve."""
    if not results:
        raise DrawError("no draws")
    for result in results:
        for phase in PHASES:
            if sorted(result[phase]["sfdr_db"]) != list(TONES):
                raise DrawError(f"draw {result['draw']} {phase} lacks a tone")

    def column(phase, name):
        return [result[phase][name] for result in results]

    def worst_tone(phase):
        return [min(result[phase]["sfdr_db"].values()) for result in results]

    def at_tone(phase, tone):
        return [result[phase]["sfdr_db"][tone] for result in results]

    found = {"draws": len(results)}
    for phase, suffix in (("after", ""), ("before", "_before")):
        worst = worst_tone(phase)
        found[f"sfdr_yield{suffix}"] = float(np.mean(np.array(worst) >= YIELD_SFDR_DB))
        found[f"sfdr_worst_p5{suffix}_db"] = percentile(worst, 5)
        found[f"sfdr25_p5{suffix}_db"] = percentile(at_tone(phase, 25), 5)
        found[f"inl95{suffix}_lsb"] = percentile(column(phase, "inl_lsb"), 95)
        found[f"dnl95{suffix}_lsb"] = percentile(column(phase, "dnl_unary_lsb"), 95)
        found[f"offset95{suffix}_lsb"] = percentile(np.abs(column(phase, "offset_lsb")), 95)
        found[f"gain_error95{suffix}_pct"] = percentile(np.abs(column(phase, "gain_error_pct")), 95)
        found[f"sfdr_p5{suffix}_db"] = [percentile(at_tone(phase, tone), 5) for tone in TONES]
        found[f"sfdr_median{suffix}_db"] = [percentile(at_tone(phase, tone), 50) for tone in TONES]
    found["tones"] = list(TONES)
    found["cal_ok_share"] = float(np.mean([result["cal_ok"] for result in results]))
    found["done_max_us"] = max(result["done_s"] for result in results) * 1e6
    return found


def tone_table(results, path=None):
    """Text table of SFDR against tone frequency before and after calibration; written to path if given."""
    found = figures(results)
    lines = [f"model SFDR over {found['draws']} draws, 5th percentile and median in dB",
             f"{'k':>3} {'MHz':>7} {'p5 before':>10} {'median before':>14} {'p5 after':>9} {'median after':>13}"]
    for index, tone in enumerate(found["tones"]):
        lines.append(f"{tone:>3} {tone / CYCLES * SAMPLE_MHZ:>7.2f} {found['sfdr_p5_before_db'][index]:>10.2f} "
                     f"{found['sfdr_median_before_db'][index]:>14.2f} {found['sfdr_p5_db'][index]:>9.2f} "
                     f"{found['sfdr_median_db'][index]:>13.2f}")
    text = "\n".join(lines) + "\n"
    if path is not None:
        Path(path).write_text(text)
    return text
