#!/usr/bin/env python3
"""Curves of the datasheet from the run folders of `signoff run signoff/zonetrim.toml`.

usage: datasheet_plots.py SIGNOFF_FOLDER OUTPUT_FOLDER
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import measure  # noqa: E402
import model_draws  # noqa: E402
import top  # noqa: E402
import waves  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
NOTE = "made by tb/datasheet_plots.py from the run folders of signoff run signoff/zonetrim.toml"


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


def save(figure, path):
    figure.text(0.99, 0.005, NOTE, ha="right", va="bottom", fontsize=5, color="grey")
    figure.savefig(path, dpi=110)
    plt.close(figure)


def linearity(levels):
    """INL of every code and DNL of every step in LSB, end points from codes 0 and 63."""
    levels = np.asarray(levels, dtype=float)
    lsb = (levels[63] - levels[0]) / 63
    inl = (levels - levels[0]) / lsb - np.arange(64)
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def plot_linearity(root, output):
    """INL and DNL before and after calibration: the model's 200 draws at tt and the transistor ramp."""
    table = np.loadtxt(folder(root, "model", "tt_sample_1") / "model_levels.txt")
    if table.shape != (2 * 200, 64):
        raise PlotError(f"model_levels.txt holds {table.shape}, not 400 rows of 64 codes")
    before, after = table[0::2], table[1::2]
    top_table = waves.read_table(folder(root, "top", "tt") / "top_waves.txt")
    differential = waves.column(top_table, "i(vammp)") - waves.column(top_table, "i(vammn)")
    ramp = top.ramp_levels(top_table["time"], differential)
    transistor_inl, transistor_dnl = linearity([ramp[code] for code in range(64)])

    figure, axes = plt.subplots(2, 1, figsize=(7, 5.2), sharex=True)
    codes = np.arange(64)
    for levels, colour, name in ((before, "tab:orange", "model before"), (after, "tab:blue", "model after")):
        inl = np.array([linearity(row)[0] for row in levels])
        dnl = np.array([linearity(row)[1] for row in levels])
        axes[0].fill_between(codes, np.percentile(inl, 2.5, axis=0), np.percentile(inl, 97.5, axis=0),
                             color=colour, alpha=0.3, label=f"{name}, 95% of draws")
        axes[1].fill_between(codes[1:], np.percentile(dnl, 2.5, axis=0), np.percentile(dnl, 97.5, axis=0),
                             color=colour, alpha=0.3, label=f"{name}, 95% of draws")
    axes[0].plot(codes, transistor_inl, "k.-", markersize=3, linewidth=0.8, label="whole circuit after, extracted array")
    axes[1].plot(codes[1:], transistor_dnl, "k.-", markersize=3, linewidth=0.8, label="whole circuit after, extracted array")
    axes[0].set_ylabel("INL (LSB)")
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title("Linearity at tt: model (200 draws, sample 1) and top (64-code ramp)", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    save(figure, output / "linearity.png")


def plot_spectrum(root, output):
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
    save(figure, output / "spectrum_7.png")


def plot_step(root, output):
    """The full-scale steps of the step bench at the slow corner, from the clock crossing."""
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for run in one_folder(root, "step", "ss_cold*"):
        table = waves.read_table(run / "step_waves.txt")
        time = table["time"]
        differential = waves.column(table, "i(vammp)") - waves.column(table, "i(vammn)")
        clock = waves.column(table, "v(clk_p)") - waves.column(table, "v(clk_n)")
        for edge, style in ((87e-9, "-"), (93e-9, "--")):
            crossing = measure.first_crossing(time, clock, 0.0, 1, edge - 0.5e-9)
            inside = (time > crossing - 0.3e-9) & (time < crossing + 3e-9)
            axis.plot((time[inside] - crossing) * 1e9, differential[inside] * 1e3, style, linewidth=1,
                      label=f"{run.name}, {'0 to 63' if edge < 90e-9 else '63 to 0'}")
    axis.axvline(1.6, color="grey", linewidth=0.8)
    axis.set_xlabel("time from the clock crossing (ns)")
    axis.set_ylabel("outp - outn (mA)")
    axis.set_title("Full-scale steps, extracted array, slow corner (step)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    save(figure, output / "step.png")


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


def plot_tones(root, output):
    """SFDR against tone frequency after and before calibration, 5th percentile of the model's draws."""
    figure, axis = plt.subplots(figsize=(7, 3.8))
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:green", "tab:red")):
        log = (folder(root, "model", f"{corner}_sample_1") / "command.log").read_text(errors="replace")
        share = waves.figures(log).get("sfdr_yield")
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
    save(figure, output / "sfdr_tones.png")


def main():
    if len(sys.argv) != 3:
        raise PlotError("usage: datasheet_plots.py SIGNOFF_FOLDER OUTPUT_FOLDER")
    root, output = Path(sys.argv[1]), Path(sys.argv[2])
    if not root.is_dir():
        raise PlotError(f"{root}: no such folder")
    output.mkdir(parents=True, exist_ok=True)
    plot_linearity(root, output)
    plot_spectrum(root, output)
    plot_step(root, output)
    plot_tones(root, output)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, measure.MeasureError, waves.WaveError, model_draws.DrawError, OSError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        sys.exit(1)
