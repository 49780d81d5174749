#!/usr/bin/env python3
"""Datasheet plots from the bench runs."""

import argparse
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import FormatStrFormatter, LogLocator, NullFormatter  # noqa: E402
import numpy as np  # noqa: E402

RESIDUAL_LIMIT_MV = 25
ROUNDED_LIMIT_MV = 12


def read_columns(path, count):
    """Read an ngspice wrdata file of `count` vectors as (scale, value) column pairs."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise ValueError(f"{path}:{number}: expected {2 * count} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    scale = [row[0] for row in rows]
    values = [[row[2 * k + 1] for row in rows] for k in range(count)]
    return scale, values


def read_figures(path):
    """Read the "name = number" lines that a bench printed into its run.log."""
    figures = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                continue
    return figures


def figure_of(figures, name, path):
    if name not in figures:
        raise ValueError(f"{path}: no '{name} = ...' line")
    return figures[name]


def read_draws(path):
    """Read the model's residual_draws.csv as arrays of imbalance and residual (mV)."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].strip().replace(" ", "") != "imbalance,residual_mv":
        raise ValueError(f"{path}: the first line must be 'imbalance,residual_mv'")
    imbalance, residual = [], []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            d, value = (float(field) for field in line.split(","))
        except ValueError:
            raise ValueError(f"{path}:{number}: expected two numbers, found '{line.strip()}'") from None
        if not (math.isfinite(d) and math.isfinite(value)):
            raise ValueError(f"{path}:{number}: value not finite, '{line.strip()}'")
        imbalance.append(d)
        residual.append(value)
    if not residual:
        raise ValueError(f"{path}: no draws")
    return np.array(imbalance), np.array(residual)


def read_calibrate_runs(folder):
    """Collect (imbalance, signed residual, residual) in mV from every calibrate run below `folder`."""
    runs = []
    for log in sorted(pathlib.Path(folder).glob("*/run.log")):
        match = re.search(r"_imbalance_(-?[0-9.]+)(_|$)", log.parent.name)
        if not match:
            raise ValueError(f"{log.parent}: no imbalance in the run folder's name")
        figures = read_figures(log)
        runs.append((float(match[1]), figure_of(figures, "residual_signed_mv", log),
                     figure_of(figures, "residual_mv", log)))
    if not runs:
        raise ValueError(f"{folder}: no calibrate runs (*/run.log)")
    return runs


def imbalance_label(d):
    return f"d = {100 * d:+g} %" if d else "d = 0"


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target}")


def plot_sweep(folders, target):
    imbalances = (("minus", "d = -1 %", "tab:blue"), ("zero", "d = 0", "tab:green"), ("plus", "d = +1 %", "tab:red"))
    styles = ("-", "--", ":", "-.")
    if len(folders) > len(styles):
        raise ValueError(f"at most {len(styles)} corners fit on the sweep plot")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.axhspan(-500, 500, color="0.92", zorder=0)
    for folder, style in zip(folders, styles):
        for name, _, color in imbalances:
            scale, (offset,) = read_columns(pathlib.Path(folder) / f"sweep_{name}.txt", 1)
            axis.plot([round(code) for code in scale], [1000 * value for value in offset], style, color=color,
                      linewidth=1)

    # Key colours to the imbalance and line styles to the corner, rather than nine entries.
    keys = [Line2D([], [], color=color, label=label) for _, label, color in imbalances]
    keys += [Line2D([], [], color="0.2", linestyle=style, label=pathlib.Path(folder).name)
             for folder, style in zip(folders, styles)]
    axis.legend(handles=keys, fontsize=8, ncol=2, loc="upper left")
    axis.set_xlim(0, 63)
    axis.set_xlabel("code")
    axis.set_ylabel("vout - vmid (mV)")
    axis.set_title("Output against code, code on pins")
    axis.grid(True, linewidth=0.3)
    save(figure, target)


def plot_calibration(source, target):
    time, (vout, vmid, done, _fault, *bits) = read_columns(source, 10)
    supply = max(done)
    code = [sum((bit[n] > supply / 2) << k for k, bit in enumerate(bits)) for n in range(len(time))]
    microseconds = [1e6 * t for t in time]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    top.plot(microseconds, [1000 * (a - b) for a, b in zip(vout, vmid)], linewidth=0.8)
    top.set_ylim(-300, 300)
    top.set_ylabel("vout - vmid (mV)")
    top.set_title("Start-up calibration, tt, d = 0.5 %")
    top.grid(True, linewidth=0.3)
    bottom.step(microseconds, code, where="post", label="code")
    bottom.plot(microseconds, [63 * value / supply for value in done], label="done (scaled)")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("code")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(loc="upper left")
    save(figure, target)


def plot_loop_gain(folder, target):
    folder = pathlib.Path(folder)
    figures = read_figures(folder / "run.log")
    loops = (("oa1", "OA1, INIC loop", "tab:blue"), ("oa2", "OA2, transimpedance loop", "tab:orange"))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    notes = []
    for name, label, color in loops:
        frequency, (gain_db, phase_deg) = read_columns(folder / f"loop_{name}.txt", 2)
        crossover = figure_of(figures, f"{name}_crossover_hz", folder / "run.log")
        margin = figure_of(figures, f"pm_{name}_deg", folder / "run.log")

        # Shift the whole trace by turns so that the phase at the crossover lies in (-360, 0], as the bench does.
        phase_deg = np.array(phase_deg)
        phase_at = np.interp(math.log10(crossover), np.log10(frequency), phase_deg)
        phase_deg = phase_deg - 360 * math.ceil(phase_at / 360)

        top.semilogx(frequency, gain_db, color=color, linewidth=1, label=label)
        bottom.semilogx(frequency, phase_deg, color=color, linewidth=1)
        top.plot(crossover, 0, "o", color=color, markersize=4)
        top.axvline(crossover, color=color, linewidth=0.6, linestyle=":")
        bottom.axvline(crossover, color=color, linewidth=0.6, linestyle=":")
        bottom.annotate("", (crossover, margin - 180), xytext=(crossover, -180),
                        arrowprops={"arrowstyle": "<->", "color": color, "linewidth": 1, "shrinkA": 0, "shrinkB": 0})
        notes.append((f"{name.upper()}: {margin:.1f} deg at {crossover / 1e3:.0f} kHz", color))

    for row, (text, color) in enumerate(notes):
        bottom.text(0.02, 0.2 - 0.12 * row, text, transform=bottom.transAxes, fontsize=8, color=color)
    bottom.text(0.02, 0.32, "phase margin", transform=bottom.transAxes, fontsize=8)
    top.axhline(0, color="0.3", linewidth=0.6)
    bottom.axhline(-180, color="0.3", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    top.set_title("Loop gain, tt")
    top.grid(True, linewidth=0.3)
    top.legend(fontsize=8)
    bottom.set_ylim(-360, 30)
    bottom.set_yticks(range(-360, 1, 90))
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(frequency[0], frequency[-1])
    bottom.grid(True, linewidth=0.3)
    save(figure, target)


def plot_noise(folder, target):
    folder = pathlib.Path(folder)
    frequency, (density,) = read_columns(folder / "noise_density.txt", 1)
    total = figure_of(read_figures(folder / "run.log"), "out_uv_rms", folder / "run.log")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.loglog(frequency, [1e9 * value for value in density], linewidth=1)
    axis.text(0.97, 0.92, f"{total:.0f} uV rms from 1 Hz to 1 kHz", transform=axis.transAxes, ha="right",
              fontsize=9)
    for scale in (axis.xaxis, axis.yaxis):
        scale.set_major_locator(LogLocator(subs=(1, 2, 5)))
        scale.set_major_formatter(FormatStrFormatter("%g"))
        scale.set_minor_formatter(NullFormatter())
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Output noise density, tt, code 32, d = 0")
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, target)


def plot_rezero(source, target, step_us=64.0):
    time, (vout, vmid, idle, *bits) = read_columns(source, 9)
    supply = max(idle)
    code = [sum((bit[n] > supply / 2) << k for k, bit in enumerate(bits)) for n in range(len(time))]
    microseconds = [1e6 * t for t in time]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    top.plot(microseconds, [1000 * (a - b) for a, b in zip(vout, vmid)], linewidth=0.8)
    top.axvline(step_us, color="tab:red", linewidth=0.8, linestyle="--", label="d steps from 0 to +0.2 %")
    top.axvline(step_us + 40, color="tab:green", linewidth=0.8, linestyle=":", label="residual read")
    top.set_ylim(-40, 80)
    top.set_ylabel("vout - vmid (mV)")
    top.set_title("Re-zero while idle, tt")
    top.grid(True, linewidth=0.3)
    top.legend(fontsize=7, loc="upper right")
    bottom.step(microseconds, code, where="post", label="code")
    bottom.plot(microseconds, [10 + 10 * value / supply for value in idle], label="idle (scaled)")
    bottom.set_xlim(35, microseconds[-1])
    bottom.set_ylim(0, 40)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("code")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=7, loc="lower right")
    save(figure, target)


def plot_residual(model_folder, calibrate_folder, target):
    imbalance, residual = read_draws(pathlib.Path(model_folder) / "residual_draws.csv")
    runs = read_calibrate_runs(calibrate_folder)

    # Draw signed residuals when the model gives them, and magnitudes otherwise.
    signed = bool((residual < 0).any())
    percentile = np.percentile(np.abs(residual), 99.73)
    transistor = [(d, value if signed else magnitude) for d, value, magnitude in runs]

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.hist(residual, bins=60, color="0.6", label=f"model, {len(residual):,} draws")
    for sign in (-1, 1) if signed else (1,):
        axis.axvline(sign * percentile, color="tab:blue", linewidth=1, linestyle="--",
                     label=f"99.73rd percentile of |residual|, {percentile:.1f} mV" if sign == 1 else None)
        axis.axvline(sign * RESIDUAL_LIMIT_MV, color="tab:red", linewidth=1,
                     label=f"limit {RESIDUAL_LIMIT_MV} mV" if sign == 1 else None)
        axis.axvline(sign * ROUNDED_LIMIT_MV, color="tab:red", linewidth=1, linestyle=":",
                     label=f"rounded row {ROUNDED_LIMIT_MV} mV" if sign == 1 else None)

    # Set the transistor runs below the bars, one row for each imbalance.
    high = axis.get_ylim()[1]
    colors = ("tab:purple", "tab:green", "tab:orange", "black")
    imbalances = sorted({d for d, _ in transistor})
    for row, d in enumerate(imbalances):
        values = [value for run_d, value in transistor if run_d == d]
        axis.plot(values, [-(0.05 + 0.05 * row) * high] * len(values), "|", markersize=7, markeredgewidth=1.5,
                  color=colors[min(row, len(colors) - 1)], label=f"transistors, {imbalance_label(d)}")
    axis.set_ylim(-(0.05 + 0.05 * len(imbalances)) * high, 1.5 * high)
    axis.set_xlabel("residual offset (mV)" if signed else "|residual offset| (mV)")
    axis.set_ylabel("draws")
    axis.set_title(f"Residual offset after calibration, tt, d from {100 * imbalance.min():+.1f} % "
                   f"to {100 * imbalance.max():+.1f} %", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2, loc="upper center")
    save(figure, target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    plots = parser.add_subparsers(dest="plot", required=True)
    sweep = plots.add_parser("sweep", help="code_sweep.png")
    sweep.add_argument("folders", nargs="+", help="sweep run folder of each corner, named after it")
    calibration = plots.add_parser("calibration", help="calibration.png")
    calibration.add_argument("source", help="calibrate.txt written by the calibrate bench")
    loop_gain = plots.add_parser("loop-gain", help="loop_gain.png")
    loop_gain.add_argument("folder", help="stability run folder, with loop_oa1.txt and loop_oa2.txt")
    noise = plots.add_parser("noise", help="noise_density.png")
    noise.add_argument("folder", help="noise run folder, with noise_density.txt")
    residual = plots.add_parser("residual", help="residual_distribution.png")
    residual.add_argument("model", help="model run folder, with residual_draws.csv")
    residual.add_argument("calibrate", help="folder that holds one folder per calibrate run")
    rezero = plots.add_parser("rezero", help="rezero.png")
    rezero.add_argument("source", help="idle.txt written by the idle bench")
    arguments = parser.parse_args()

    out = pathlib.Path(arguments.out)
    try:
        if arguments.plot == "sweep":
            plot_sweep(arguments.folders, out / "code_sweep.png")
        elif arguments.plot == "calibration":
            plot_calibration(arguments.source, out / "calibration.png")
        elif arguments.plot == "loop-gain":
            plot_loop_gain(arguments.folder, out / "loop_gain.png")
        elif arguments.plot == "noise":
            plot_noise(arguments.folder, out / "noise_density.png")
        elif arguments.plot == "rezero":
            plot_rezero(arguments.source, out / "rezero.png")
        else:
            plot_residual(arguments.model, arguments.calibrate, out / "residual_distribution.png")
    except (OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
