"""Pranull records through the model."""

import argparse
import json
import pathlib
import re
import sys

import numpy as np

from model import pranull

RUN_NAME = re.compile(r"^(?P<corner>\w+?)(_arm_a_scale_[0-9.e+]+)?_imbalance_(?P<d>-?[0-9.e-]+?)(_sample_(?P<sample>\d+))?$")
RESIDUAL = re.compile(r"^residual_signed_mv = (\S+)\s*$", re.M)
FINAL_CODE = re.compile(r"^final_code = (\S+)\s*$", re.M)


def load(folder):
    """Parameters that the model bench kept in its run folder."""
    path = pathlib.Path(folder) / "model_parameters.json"
    values = json.loads(path.read_text())
    for name in ("alpha", "r01", "r02", "oa2_out", "oa2_input"):
        values[name] = np.array(values[name])
    return pranull.Parameters(**values)


def spread(p, d, count, rng):
    """Residuals of `count` mismatch and noise draws at one d."""
    return pranull.drawn_search(p, np.full(count, d), rng)[1]


def fine_residual(p, rng, per_step=2000):
    """Residual against d in 0.01 % steps, without mismatch and as the 99.73rd percentile of draws."""
    steps = np.round(np.arange(-100, 101) * 1e-4, 6)
    _, nominal = pranull.nominal(p, steps)
    percentile = np.array([pranull.percentile_3sigma(spread(p, d, per_step, rng)) for d in steps])
    return steps, nominal, percentile


def nonlinearity(p):
    """Largest distance from the endpoint line over d = -2 % to +2 % at the d = 0 null code, share of span."""
    code, _ = pranull.nominal(p, np.array([0.0]))
    d = np.linspace(-0.02, 0.02, 401)
    vout = pranull.output(p, np.full(d.size, code[0]), d)
    line = vout[0] + (vout[-1] - vout[0]) * (d - d[0]) / (d[-1] - d[0])
    return int(code[0]), 100 * float(np.max(np.abs(vout - line)) / abs(vout[-1] - vout[0]))


def calibrations(folders):
    """Residuals of calibrate runs, keyed by corner, d and sample (0 without mismatch)."""
    runs = []
    for folder in folders:
        for log in sorted(pathlib.Path(folder).glob("spec/calibrate/*/run.log")):
            match = RUN_NAME.match(log.parent.name)
            text = log.read_text(errors="replace")
            residual = RESIDUAL.findall(text)
            code = FINAL_CODE.findall(text)
            if not match or len(residual) != 1 or len(code) != 1:
                raise ValueError(f"{log}: no single residual and final code, or a run name without corner and d")
            sample = int(match.group("sample") or 0)
            runs.append((match.group("corner"), float(match.group("d")), sample, round(float(code[0])),
                         float(residual[0])))
    return runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("models", nargs="+", help="run folders of the model bench, one per corner")
    parser.add_argument("--calibrate", nargs="*", default=[], help="signoff sim output folders of calibrate runs")
    parser.add_argument("--draws", type=int, default=100000, help="draws for the yield")
    arguments = parser.parse_args()
    rng = np.random.default_rng(11)
    models = {}
    for folder in arguments.models:
        p = load(folder)
        models[p.corner] = p
        print(f"records: parameters of {p.corner} from {folder}", file=sys.stderr)

    # residual in fine steps of d
    print("| Corner | Worst without mismatch (mV) | at d | Worst 99.73rd percentile of 2,000 draws (mV) | at d |"
          " Steps over 25 mV |")
    print("|---|---|---|---|---|---|")
    for corner, p in models.items():
        steps, nominal, percentile = fine_residual(p, rng)
        print(f"records: {corner}, 201 imbalances", file=sys.stderr)
        worst_nominal = int(np.argmax(np.abs(nominal)))
        worst_percentile = int(np.argmax(percentile))
        over = int(np.sum(percentile > pranull.LIMIT_V))
        print(f"| {corner} | {1000 * nominal[worst_nominal]:.2f} | {100 * steps[worst_nominal]:+.2f} % |"
              f" {1000 * percentile[worst_percentile]:.2f} | {100 * steps[worst_percentile]:+.2f} % | {over} |")

    # full linearity
    print()
    print("| Corner | Code of the d = 0 null | Nonlinearity over d = -2 % to +2 % (% of span) |")
    print("|---|---|---|")
    for corner, p in models.items():
        code, share = nonlinearity(p)
        print(f"| {corner} | {code} | {share:.5f} |")

    # yield over the draws
    print()
    print(f"| Corner | Draws | Within 25 mV (%) | Within 15 mV (%) | 99.73rd percentile (mV) | Largest (mV) |")
    print("|---|---|---|---|---|---|")
    for corner, p in models.items():
        _, _, residual = pranull.draws(p, arguments.draws, seed=13)
        within = 100 * float(np.mean(np.abs(residual) <= pranull.LIMIT_V))
        stretch = 100 * float(np.mean(np.abs(residual) <= 0.015))
        print(f"| {corner} | {arguments.draws} | {within:.3f} | {stretch:.3f} |"
              f" {1000 * pranull.percentile_3sigma(residual):.2f} | {1000 * abs(pranull.worst(residual)):.2f} |")

    # model beside the transistor calibrations
    runs = calibrations(arguments.calibrate)
    if runs:
        print()
        print("| Corner | d | Sample | Transistors: code, residual (mV) | Model without mismatch: code,"
              " residual (mV) | Model, 0.135 to 99.865 % of 2,000 draws (mV) |")
        print("|---|---|---|---|---|---|")
        for corner, d, sample, code, measured in runs:
            if corner not in models:
                print(f"| {corner} | {100 * d:+.2f} % | {sample} | {code}, {measured:.2f} | no model run | |")
                continue
            p = models[corner]
            predicted, nominal = pranull.nominal(p, np.array([d]))
            low, high = np.percentile(spread(p, d, 2000, rng), [0.135, 99.865])
            print(f"| {corner} | {100 * d:+.2f} % | {sample} | {code}, {measured:.2f} | {predicted[0]},"
                  f" {1000 * nominal[0]:.2f} | {1000 * low:.2f} to {1000 * high:.2f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
