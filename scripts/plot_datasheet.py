#!/usr/bin/env python3
"""Datasheet plots from the sweep and calibration runs."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_columns(path, count):
    """Read an ngspice wrdata file of `count` vectors as (scale, value) column pairs."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise ValueError(f"{path}: expected {2 * count} columns, found {len(fields)}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no data")
    scale = [row[0] for row in rows]
    values = [[row[2 * k + 1] for row in rows] for k in range(count)]
    return scale, values


def plot_sweep(folder, target):
    folder = pathlib.Path(folder)
    sweeps = [read_columns(folder / f"sweep_{name}.txt", 1) for name in ("minus", "zero", "plus")]
    codes = [round(code) for code in sweeps[0][0]]
    low, middle, high = (values[0] for _, values in sweeps)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for values, label in ((low, "d = -1 %"), (middle, "d = 0"), (high, "d = +1 %")):
        axis.plot(codes, [1000 * value for value in values], marker=".", label=label)
    axis.axhspan(-500, 500, color="0.92", zorder=0)
    axis.set_xlabel("code")
    axis.set_ylabel("vout - vmid (mV)")
    axis.set_title("Output against code, tt, code on pins")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def plot_calibration(source, target):
    time, (vout, vmid, done, *bits) = read_columns(source, 9)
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
    bottom.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="run folder of the sweep bench, with its sweep_*.txt files")
    parser.add_argument("calibration", help="calibrate.txt written by the calibrate bench")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    try:
        plot_sweep(arguments.sweep, out / "code_sweep.png")
        plot_calibration(arguments.calibration, out / "calibration.png")
    except (OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
