"""Pranull model bench."""

import json
import math
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import pranull

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
SEEDS = range(101, 131)
WORKERS = 4
BOLTZMANN = 1.380649e-23
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
TOKEN = re.compile(r"@[A-Z]+@")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
# Lines that void a run even when ngspice exits 0.
FAILURE = re.compile(r"^(error|.*\berror:|.*simulation\(s\) aborted|.*timestep too small|.*no such vector)", re.I)


class RunError(Exception):
    pass


class Runner:
    """Runs decks on the corner's header and cells, one folder each."""

    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        init = SPICEINIT + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
        (self.folder / ".spiceinit").write_text("\n".join(init) + "\n")

    def mismatch_header(self, seed):
        """The corner's header with mismatch on and a seed of the bench's own."""
        text = self.header.read_text()
        if ".param MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=1\s*$", text, re.M):
            raise RunError(f"{self.header}: no mismatch switch or seed line to set")
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
        text = re.sub(r"^\.option seed=1\s*$", f".option seed={seed}", text, flags=re.M)
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(text)
        return path

    def run(self, name, deck, header=None, replace=None):
        """Run a deck (its title line replaced by the header and cells) and return its log."""
        lines = deck.read_text().splitlines()
        body = "\n".join(lines[1:]) + "\n"
        for token, value in (replace or {}).items():
            body = body.replace(token, value)
        if TOKEN.search(body):
            raise RunError(f"{deck}: {TOKEN.search(body).group(0)} is left unset")

        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        text = f"* {lines[0]}\n.include {header or self.header}\n.include {self.netlist}\n{body}"
        (folder / "run.sp").write_text(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT)
        output = (folder / "run.log").read_text(errors="replace")
        bad = [line for line in output.splitlines() if FAILURE.match(line.strip())]
        if result.returncode or bad:
            raise RunError(f"{folder}/run.log: ngspice exit {result.returncode}; {' | '.join(bad[:3])}")
        return folder, output


def figures(log, names, source):
    """Read 'name = number' lines; every name asked for must be there and finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{source}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{source}: no {', '.join(missing)} in the log")
    values = [found[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise RunError(f"{source}: a figure is not finite")
    return values


def columns(path, count):
    """Read an ngspice wrdata file of `count` vectors as its scale and each value column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise RunError(f"{path}: expected {2 * count} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RunError(f"{path}: {line!r} is not numeric") from None
    if not rows:
        raise RunError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path}: a value is not finite")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def string_deck(taps, current):
    """Sinks at every tap in `taps`, one switched on at a time, with alpha and both sides printed."""
    sinks = "\n".join(f"isink{tap} t{tap} 0 dc 0" for tap in taps)
    steps = []
    for tap in taps:
        steps += [f"alter isink{tap} dc = {current}", "op",
                  f"let alpha_{tap} = i(vnode_b)/i(vnode_a)",
                  f"let r01_{tap} = (v(t{tap}) - v(a))/i(vnode_a)",
                  f"let r02_{tap} = (v(t{tap}) - v(b))/i(vnode_b)",
                  f'echo "alpha_{tap} = $&alpha_{tap}"',
                  f'echo "r01_{tap} = $&r01_{tap}"',
                  f'echo "r02_{tap} = $&r02_{tap}"',
                  f"alter isink{tap} dc = 0"]
    return {"@SINKS@": sinks, "@TAPS@": "\n".join(steps)}


def window_codes(alpha, scale, imbalance, margin=3):
    """The codes whose outputs the nominal law puts inside the window, and a margin each side."""
    law = scale * (alpha * (1 + imbalance) - (1 - imbalance))
    inside = np.flatnonzero(np.abs(law) <= pranull.WINDOW_V)
    if inside.size == 0:
        raise RunError(f"no code lies inside the window at d = {imbalance}")
    return max(inside[0] - margin, 0), min(inside[-1] + margin, pranull.CODES - 1)


def sigma(values):
    return float(np.std(values, ddof=1))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    print(f"model bench at {corner}, runs in {folder}", flush=True)

    # string and bridge current first, to place the sweeps
    print("model: string at 64 taps, mirror and RF", flush=True)
    _, log = runner.run("string", DECKS / "string.sp", replace=string_deck(range(pranull.CODES), "100u"))
    taps = range(pranull.CODES)
    alpha = np.array(figures(log, [f"alpha_{k}" for k in taps], "string"))
    r01 = np.array(figures(log, [f"r01_{k}" for k in taps], "string"))
    r02 = np.array(figures(log, [f"r02_{k}" for k in taps], "string"))
    _, log = runner.run("lsb", DECKS / "lsb.sp")
    i0_ua, rf_kohm, rf_noise = figures(log, ["i0_ua", "rf_kohm", "rf_noise_nv_rthz"], "lsb")
    scale_v = rf_kohm * 1e3 * i0_ua * 1e-6 / 2

    # RF's body must be noisy in the kit's model, or the noise terms would leave it out
    thermal = 1e9 * math.sqrt(4 * BOLTZMANN * temperature * rf_kohm * 1e3)
    if not 0.8 < rf_noise / thermal < 1.25:
        raise RunError(f"RF noise {rf_noise:.1f} nV/rtHz against {thermal:.1f} for 4kTR")

    # every other run, four at a time
    jobs = {
        "oa2_gain": lambda: runner.run("oa2_gain", DECKS / "oa2_gain.sp"),
        "static": lambda: runner.run("static", DECKS / "static.sp"),
        "transient": lambda: runner.run("transient", DECKS / "transient.sp"),
        "noise": lambda: runner.run("noise", DECKS / "noise.sp"),
        "oa1_offset": lambda: runner.run("oa1_offset", ROOT / "benches" / "oa1_offset.sp"),
        "oa2_offset": lambda: runner.run("oa2_offset", ROOT / "benches" / "oa2_offset.sp"),
        "comparator_offset": lambda: runner.run("comparator_offset", ROOT / "benches" / "comparator_offset.sp"),
    }
    sweeps = {}
    for label, d in (("minus", -0.01), ("zero", 0.0), ("plus", 0.01)):
        first, last = window_codes(alpha, scale_v, d)
        sweeps[d] = (first, last)
        replace = {"@IMBALANCE@": repr(d), "@FIRST@": str(first), "@LAST@": str(last)}
        jobs[f"sweep_{label}"] = lambda label=label, replace=replace: runner.run(
            f"sweep_{label}", DECKS / "sweep.sp", replace=replace)
    for seed in SEEDS:
        def mismatch(seed=seed):
            header = runner.mismatch_header(seed)
            ratio = runner.run(f"seed{seed}/ratio", DECKS / "string.sp", header, string_deck([32], "100u"))
            oa1 = runner.run(f"seed{seed}/oa1", ROOT / "benches" / "oa1_offset.sp", header)
            oa2 = runner.run(f"seed{seed}/oa2", ROOT / "benches" / "oa2_offset.sp", header)
            comparator = runner.run(f"seed{seed}/comparator", ROOT / "benches" / "comparator_offset.sp", header)
            return ratio, oa1, oa2, comparator
        jobs[f"seed{seed}"] = mismatch
    print(f"model: {len(jobs)} runs, {WORKERS} at a time", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        try:
            results = {name: future.result() for name, future in futures.items()}
        except Exception:
            # drop the runs not started yet, so a failed bench ends soon
            pool.shutdown(cancel_futures=True)
            raise

    # OA2's input against its output, less its value at vmid
    _, (out_v, input_uv) = columns(results["oa2_gain"][0] / "oa2_gain.txt", 2)
    at_mid = np.interp(0.0, out_v, input_uv)
    oa2_input = (input_uv - at_mid) * 1e-6

    # settled trials, start-up, step and kickback
    code32_mv, code16_mv = figures(results["static"][1], ["code32_mv", "code16_mv"], "static")
    edge10_mv, edge15_mv, edges_mv, tau_us, before_mv = figures(
        results["transient"][1], ["edge10_mv", "edge15_mv", "edges_settled_mv", "tau_us", "before_step_mv"],
        "transient")
    (noise_uv,) = figures(results["noise"][1], ["decision_noise_uv_rms"], "noise")

    # systematic offsets without mismatch, spreads over the bench's own seeds
    (offset_oa1,) = figures(results["oa1_offset"][1], ["offset_mv"], "oa1_offset")
    (offset_oa2,) = figures(results["oa2_offset"][1], ["offset_mv"], "oa2_offset")
    (offset_comparator,) = figures(results["comparator_offset"][1], ["offset_mv"], "comparator_offset")
    spreads = {"ratio": [], "oa1": [], "oa2": [], "comparator": []}
    for seed in SEEDS:
        ratio, oa1, oa2, comparator = results[f"seed{seed}"]
        spreads["ratio"] += figures(ratio[1], ["alpha_32"], f"seed {seed} ratio")
        spreads["oa1"] += figures(oa1[1], ["offset_mv"], f"seed {seed} oa1")
        spreads["oa2"] += figures(oa2[1], ["offset_mv"], f"seed {seed} oa2")
        spreads["comparator"] += figures(comparator[1], ["offset_mv"], f"seed {seed} comparator")

    p = pranull.Parameters(
        corner=corner, alpha=alpha, r01=r01, r02=r02, i0=i0_ua * 1e-6, rf=rf_kohm * 1e3, arm=4000.0,
        oa2_out=out_v, oa2_input=oa2_input,
        offset_oa1=offset_oa1 * 1e-3, offset_oa2=offset_oa2 * 1e-3, offset_comparator=offset_comparator * 1e-3,
        sigma_oa1=sigma(spreads["oa1"]) * 1e-3, sigma_oa2=sigma(spreads["oa2"]) * 1e-3,
        sigma_comparator=sigma(spreads["comparator"]) * 1e-3,
        sigma_ratio=sigma(np.array(spreads["ratio"]) / alpha[32]),
        settle=(edge15_mv - edges_mv) / (before_mv - edges_mv),
        startup_error=(edge10_mv - code32_mv - (edges_mv - code16_mv)) * 1e-3,
        kickback=(edges_mv - code16_mv) * 1e-3,
        noise=noise_uv * 1e-6)

    # parameters
    figures_out = {
        "alpha_step_pct": 100 * float(np.mean(np.diff(alpha))),
        "alpha_32_minus_1_pct": 100 * (alpha[32] - 1),
        "i0_ua": i0_ua,
        "rf_kohm": rf_kohm,
        "rf_noise_to_4ktr": rf_noise / thermal,
        "step_mv": 1000 * p.step(),
        "noise_gain_code32": float(pranull.noise_gain(p, 32)),
        "oa2_gain_db_low": 20 * math.log10(abs(-0.5 / np.interp(-0.5, out_v, oa2_input))),
        "oa2_gain_db_high": 20 * math.log10(abs(0.5 / np.interp(0.5, out_v, oa2_input))),
        "offset_oa1_mv": offset_oa1,
        "offset_oa2_mv": offset_oa2,
        "offset_comparator_mv": offset_comparator,
        "sigma_oa1_mv": 1000 * p.sigma_oa1,
        "sigma_oa2_mv": 1000 * p.sigma_oa2,
        "sigma_comparator_mv": 1000 * p.sigma_comparator,
        "sigma_ratio_pct": 100 * p.sigma_ratio,
        "tau_us": tau_us,
        "settle_left_at_decision_pct": 100 * p.settle,
        "startup_error_mv": 1000 * p.startup_error,
        "kickback_mv": 1000 * p.kickback,
        "decision_noise_uv_rms": noise_uv,
    }
    for name, value in figures_out.items():
        print(f"{name} = {value:.6g}")

    # agreement with the transistor sweeps
    measured = {}
    for label, d in (("minus", -0.01), ("zero", 0.0), ("plus", 0.01)):
        codes, (offset,) = columns(results[f"sweep_{label}"][0] / "sweep.txt", 1)
        codes = np.rint(codes).astype(int)
        measured[d] = (codes, offset)
        model = pranull.output(p, codes, d)
        inside = np.abs(offset) <= pranull.WINDOW_V
        for code, transistors, predicted, used in zip(codes, offset, model, inside):
            mark = "" if used else "  (outside the window)"
            print(f"d {d:+.2%} code {code:2d}: transistors {1000 * transistors:8.2f} mV,"
                  f" model {1000 * predicted:8.2f} mV{mark}")
    error = pranull.sweep_error(p, measured)
    print(f"sweep_error_mv = {1000 * abs(error):.4f}")

    # residual over the draws
    d, code, residual = pranull.draws(p)
    percentile = pranull.percentile_3sigma(residual)
    print(f"residual_mean_mv = {1000 * float(np.mean(residual)):.4f}")
    print(f"residual_largest_mv = {1000 * abs(pranull.worst(residual)):.4f}")
    print(f"residual_within_25mv_pct = {100 * float(np.mean(np.abs(residual) <= pranull.LIMIT_V)):.3f}")
    print(f"residual_3sigma_mv = {1000 * percentile:.4f}")

    # keep the draws and the parameters for plots and records
    with open(folder / "residual_draws.csv", "w") as table:
        table.write("imbalance,residual_mv\n")
        for value, left in zip(d, residual):
            table.write(f"{value:.6f},{1000 * left:.4f}\n")
    saved = {name: (value.tolist() if isinstance(value, np.ndarray) else value)
             for name, value in vars(p).items()}
    (folder / "model_parameters.json").write_text(json.dumps(saved, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, KeyError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
