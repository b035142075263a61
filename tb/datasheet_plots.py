#!/usr/bin/env python3
"""usage: datasheet_plots.py SIGNOFF_FOLDER OUTPUT_FOLDER [--only NAME ...] [--run COMMAND]"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import datasheet_table  # noqa: E402
import measure  # noqa: E402
import model_draws  # noqa: E402
import step_post  # noqa: E402
import top  # noqa: E402
import waves  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COMMAND = "signoff run signoff/zonetrim.toml"

# a code moves outp - outn by two per-side LSB, and the band is one per-side LSB
CODE_STEP_A = 2 * measure.LSB_A
BAND_LSB = measure.LSB_A / CODE_STEP_A
FLOOR_LSB = 1e-3
STEP_TEMPERATURES = (-40, 85)

# curve colours and line styles
CURVES = {"before": ("tab:orange", "--"), "after": ("tab:blue", "-"), "circuit": ("black", "-")}


class PlotError(RuntimeError):
    pass


def folder(root, bench, run):
    path = root / "spec" / bench / run
    if not path.is_dir():
        raise PlotError(f"{path}: no such run folder")
    return path


def one_folder(root, bench, pattern):
    found = sorted((root / "spec" / bench).glob(pattern))
    if not found:
        raise PlotError(f"no run folder {bench}/{pattern} under {root}")
    return found


def save(figure, path, command):
    figure.text(0.99, 0.005, f"made by tb/datasheet_plots.py from the run folders of {command}",
                ha="right", va="bottom", fontsize=5, color="dimgrey")
    figure.savefig(path, dpi=110)
    plt.close(figure)


def linearity(levels):
    """INL of every code and DNL of every step in LSB, end points from codes 0 and 63."""
    levels = np.asarray(levels, dtype=float)
    lsb = (levels[63] - levels[0]) / 63
    inl = (levels - levels[0]) / lsb - np.arange(64)
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def percentile_band(rows):
    """2.5th and 97.5th percentiles over the draws, of the INL at every code and of the DNL at every step."""
    inl, dnl = zip(*(linearity(row) for row in rows))
    return np.percentile(inl, (2.5, 97.5), axis=0), np.percentile(dnl, (2.5, 97.5), axis=0)


def plot_linearity(root, output, command):
    """INL and DNL before and after calibration: the model's 200 draws at tt and the transistor ramp."""
    path = folder(root, "model", "tt_sample_1") / "model_levels.txt"
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if table.shape != (2 * 200, 64):
        raise PlotError(f"model_levels.txt holds {table.shape}, not 400 rows of 64 codes")
    before, after = table[0::2], table[1::2]
    top_table = waves.read_table(folder(root, "top", "tt") / "top_waves.txt")
    differential = waves.column(top_table, "i(vammp)") - waves.column(top_table, "i(vammn)")
    ramp = top.ramp_levels(top_table["time"], differential)
    circuit = linearity([ramp[code] for code in range(64)])

    figure, axes = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    codes = np.arange(64)
    for key, rows in (("before", before), ("after", after)):
        colour, style = CURVES[key]
        for axis, x, (low, high) in zip(axes, (codes, codes[1:]), percentile_band(rows)):
            if key == "after":
                axis.fill_between(x, low, high, color=colour, alpha=0.15, linewidth=0)
            axis.plot(x, low, style, color=colour, linewidth=1.2,
                      label=f"model {key} calibration, 2.5th and 97.5th percentiles of 200 draws")
            axis.plot(x, high, style, color=colour, linewidth=1.2)
    colour, style = CURVES["circuit"]
    for axis, x, values in zip(axes, (codes, codes[1:]), circuit):
        axis.plot(x, values, style, color=colour, marker=".", markersize=3, linewidth=0.8,
                  label="whole circuit after calibration, extracted array (top)")
    axes[0].set_ylabel("INL (LSB)")
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title("Linearity at tt: model (200 draws, sample 1) and top (64-code ramp)", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.legend(*axes[0].get_legend_handles_labels(), loc="lower center", bbox_to_anchor=(0.5, 0.025),
                  ncol=2, fontsize=6.5, frameon=False)
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    save(figure, output / "linearity.png", command)


def plot_spectrum(root, output, command):
    """Spectrum of the 7/64 fs tone of the whole circuit at each corner."""
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for offset, corner in zip((-0.2, 0.0, 0.2), CORNERS):
        table = waves.read_table(folder(root, "top", corner) / "top_waves.txt")
        differential = waves.column(table, "i(vammp)") - waves.column(table, "i(vammn)")
        end = top.tone_end()
        sfdr, _ = measure.sfdr(table["time"], differential, end, 2e-9, tone=7)
        start = end - 64 * 2e-9
        grid = start + (np.arange(64 * 32) + 0.5) * 2e-9 / 32
        spectrum = np.abs(np.fft.rfft(np.interp(grid, table["time"], differential)))[1:33]
        relative = 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[6])
        bins = np.arange(1, 33)
        axis.bar(bins + offset, relative + 120, bottom=-120, width=0.2, label=f"{corner}, SFDR {sfdr:.1f} dB")
    axis.set_xlabel("bin (fs / 64), up to fs / 2")
    axis.set_ylabel("dBc")
    axis.set_ylim(-100, 5)
    axis.set_title("Whole circuit after calibration, 7/64 fs, extracted array (top)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    save(figure, output / "spectrum_7.png", command)


def step_runs(root):
    """[(temperature, run folder)] of the step bench at ss_cold, one run at each temperature of the settling row."""
    found = {}
    for run in [path for path in one_folder(root, "step", "*") if path.is_dir()]:
        corner, temp = datasheet_table.run_point(run.name)
        if corner == "ss_cold":
            found[temp] = run
    missing = [temp for temp in STEP_TEMPERATURES if temp not in found]
    if missing:
        raise PlotError(f"{root}/spec/step: no run at ss_cold and {missing[0]} C")
    return [(temp, found[temp]) for temp in STEP_TEMPERATURES]


def step_traces(run):
    """Settling error in LSB of both full-scale steps of a step run, and times that must match step_post's."""
    table = waves.read_table(run / "step_waves.txt")
    time = table["time"]
    differential = waves.column(table, "i(vammp)") - waves.column(table, "i(vammn)")
    clock = waves.column(table, "v(clk_p)") - waves.column(table, "v(clk_n)")
    log = run / "post.log"
    if not log.is_file():
        raise PlotError(f"{log}: no such file")
    printed = waves.figures(log.read_text(errors="replace"))
    traces = []
    for edge, start in (("rise", step_post.UP_EDGE), ("fall", step_post.DOWN_EDGE)):
        crossing = measure.first_crossing(time, clock, 0.0, 1, start - 0.5e-9)
        settle, final = measure.settle_time(time, differential, crossing, crossing + step_post.HOLD)
        reported = printed.get(f"settle_{edge}_ns")
        if reported is None:
            raise PlotError(f"{log}: no settle_{edge}_ns")
        if abs(reported - settle * 1e9) > 1e-4:
            raise PlotError(f"{run}: settling of the {edge} is {settle * 1e9:.5g} ns here and {reported:.5g} ns in post.log")
        inside = (time >= crossing - 0.2e-9) & (time <= crossing + step_post.HOLD)
        error = np.maximum(np.abs(differential[inside] - final) / CODE_STEP_A, FLOOR_LSB)
        traces.append({"edge": edge, "time_ns": (time[inside] - crossing) * 1e9, "error_lsb": error, "settle_ns": settle * 1e9})
    return traces


def plot_step(root, output, command):
    """Settling error of the full-scale steps at ss_cold on a log axis, with the band and each settling time."""
    figure, axis = plt.subplots(figsize=(7, 4.2))
    latest = 0.0
    for (temp, run), colour in zip(step_runs(root), ("tab:blue", "tab:red")):
        for trace, style in zip(step_traces(run), ("-", "--")):
            codes = "0 to 63" if trace["edge"] == "rise" else "63 to 0"
            settle = trace["settle_ns"]
            latest = max(latest, settle)
            axis.semilogy(trace["time_ns"], trace["error_lsb"], style, color=colour, linewidth=1,
                          label=f"{temp:g} C, {codes}, settled at {settle:.3f} ns")
            axis.vlines(settle, FLOOR_LSB, BAND_LSB, color=colour, linestyle=":", linewidth=1)
            axis.plot(settle, BAND_LSB, "o", color=colour, markersize=5, markerfacecolor="white" if style == "--" else colour)
    axis.axhspan(FLOOR_LSB, BAND_LSB, color="tab:green", alpha=0.08, linewidth=0)
    axis.axhline(BAND_LSB, color="tab:green", linewidth=1.2, label=f"{BAND_LSB:g} LSB band, {measure.LSB_A * 1e6:g} uA of outp - outn")
    axis.set_xlim(-0.2, max(2.5, latest + 0.5))
    axis.set_ylim(FLOOR_LSB, 200)
    axis.set_xlabel("time from the clock crossing that takes the new code (ns)")
    axis.set_ylabel(f"|outp - outn - final| (LSB of {CODE_STEP_A * 1e6:g} uA)")
    scale = CODE_STEP_A * 1e6
    current = axis.secondary_yaxis("right", functions=(lambda lsb: lsb * scale, lambda ua: ua / scale))
    current.set_ylabel("uA of outp - outn")
    axis.minorticks_on()
    axis.grid(which="major", alpha=0.35)
    axis.grid(which="minor", axis="x", alpha=0.15)
    axis.set_title("Settling of the full-scale steps at ss_cold, extracted array (step)", fontsize=9)
    axis.legend(fontsize=6.5, loc="upper right")
    figure.tight_layout()
    save(figure, output / "step.png", command)


TONE_COLUMNS = ("k", "mhz", "sfdr_p5_before_db", "sfdr_median_before_db", "sfdr_p5_db", "sfdr_median_db")


def tone_rows(path):
    """{column: values} of a tone table that model_draws.tone_table wrote, a title and a header above the rows."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    rows = lines[2:]
    if len(rows) != len(model_draws.TONES) or any(len(row) != len(TONE_COLUMNS) for row in rows):
        raise PlotError(f"{path}: not a table of {len(model_draws.TONES)} tones in {len(TONE_COLUMNS)} columns")
    try:
        values = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise PlotError(f"{path}: a row is not numbers") from None
    return {name: values[:, index] for index, name in enumerate(TONE_COLUMNS)}


def plot_tones(root, output, command):
    """SFDR against tone frequency after and before calibration, 5th percentile of the model's draws."""
    figure, axis = plt.subplots(figsize=(7, 3.8))
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:green", "tab:red")):
        log = (folder(root, "model", f"{corner}_sample_1") / "command.log").read_text(errors="replace")
        share = waves.figures(log).get("sfdr_yield")
        if share is None:
            raise PlotError(f"model at {corner} sample 1 printed no sfdr_yield")
        rows = tone_rows(folder(root, "model", f"{corner}_sample_1") / "model_tones.txt")
        axis.plot(rows["k"], rows["sfdr_p5_db"], "o-", color=colour, markersize=3,
                  label=f"{corner} after, 5th percentile, yield {share:.2f}")
        axis.plot(rows["k"], rows["sfdr_p5_before_db"], "x:", color=colour, markersize=3,
                  label=f"{corner} before, 5th percentile")
    axis.axhline(40, color="grey", linewidth=0.8)
    axis.set_xlabel("tone k (k/64 fs)")
    axis.set_ylabel("SFDR (dB)")
    axis.set_title("Model, 200 mismatch draws each calibrated by cal_ctrl (model, sample 1)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    save(figure, output / "sfdr_tones.png", command)


PLOTS = {"linearity": plot_linearity, "spectrum": plot_spectrum, "step": plot_step, "tones": plot_tones}


def main(argv=None):
    parser = argparse.ArgumentParser(description="curves of the datasheet from the run folders of a sign-off run")
    parser.add_argument("root", metavar="SIGNOFF_FOLDER", type=Path)
    parser.add_argument("output", metavar="OUTPUT_FOLDER", type=Path)
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="these curves alone")
    parser.add_argument("--run", default=COMMAND, help="the command that made the run folders, printed under each curve")
    args = parser.parse_args(argv)
    if not args.root.is_dir():
        raise PlotError(f"{args.root}: no such folder")
    args.output.mkdir(parents=True, exist_ok=True)
    for name in args.only or PLOTS:
        PLOTS[name](args.root, args.output, args.run)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, datasheet_table.TableError, measure.MeasureError, waves.WaveError, model_draws.DrawError, OSError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        sys.exit(1)
