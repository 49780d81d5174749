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
SWEEPS = (("minus", -0.01), ("zero", 0.0), ("plus", 0.01))
# parallel runs; MODEL_WORKERS lowers it on a shared machine
WORKERS = int(os.environ.get("MODEL_WORKERS", "4"))
BOLTZMANN = 1.380649e-23
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
TOKEN = re.compile(r"@[A-Z]+@")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
# Lines that void a run even when ngspice exits 0. A d_cosim library that does not load leaves the logic
# silent and the run otherwise clean.
FAILURE = re.compile(r"^(error|.*\berror:|.*simulation\(s\) aborted|.*timestep too small|.*no such vector"
                     r"|.*cannot open shared library|.*failed to load)", re.I)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)

# re-zero and fault draws
STILL_CHECKS = 200
FOLLOW_STEP = 0.002
FOLLOW_CHECKS = 40
FOLLOW_LIMIT_US = 40

# half-step shifts at the null code
SHIFT = ROOT / "benches" / "shift.sp"
SHIFT_LINE = ".param code=31 imbalance=0\n"

# pairing with transistor calibrations
PAIRING_CORNER = "tt"
CALIBRATE = ROOT / "benches" / "calibrate.sp"
FIXTURE_LINE = ".include benches/top_fixture.spice\n"
IMBALANCE_LINE = ".param imbalance=0\n"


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


def sweep(path, first, last):
    """Read a code sweep, which must hold every code from first to last, in order."""
    codes, (offset,) = columns(path, 1)
    rounded = np.rint(codes).astype(int)
    if not np.array_equal(rounded, np.arange(first, last + 1)) or np.max(np.abs(codes - rounded)) > 1e-6:
        raise RunError(f"{path}: codes {rounded[0]} to {rounded[-1]} in {rounded.size} rows, not {first} to {last}")
    return rounded, offset


def sigma(values):
    return float(np.std(values, ddof=1))


def thermal_noise_nv(rf_kohm, kelvin):
    """4kTR of RF in nV/rtHz."""
    return 1e9 * math.sqrt(4 * BOLTZMANN * kelvin * rf_kohm * 1e3)


def read_log(folder, name):
    """The log of one run in a bench folder."""
    path = pathlib.Path(folder) / name / "run.log"
    if not path.is_file():
        raise RunError(f"{path}: missing")
    return path.read_text(errors="replace")


def derive(folder, corner, kelvin, seeds=SEEDS):
    """Model parameters from the block runs in a bench folder, and the figures printed beside them."""
    folder = pathlib.Path(folder)
    taps = range(pranull.CODES)

    # string, bridge current and RF
    log = read_log(folder, "string")
    alpha = np.array(figures(log, [f"alpha_{k}" for k in taps], "string"))
    r01 = np.array(figures(log, [f"r01_{k}" for k in taps], "string"))
    r02 = np.array(figures(log, [f"r02_{k}" for k in taps], "string"))
    i0_ua, rf_kohm, rf_noise = figures(read_log(folder, "lsb"), ["i0_ua", "rf_kohm", "rf_noise_nv_rthz"], "lsb")
    step = rf_kohm * 1e3 * i0_ua * 1e-6 / 2 * float(np.mean(np.diff(alpha)))

    # OA2's input against its output, less its value at vmid
    _, (out_v, input_uv) = columns(folder / "oa2_gain" / "oa2_gain.txt", 2)
    oa2_input = (input_uv - np.interp(0.0, out_v, input_uv)) * 1e-6

    # settled trials, start-up, step and kickback
    code32_mv, code16_mv = figures(read_log(folder, "static"), ["code32_mv", "code16_mv"], "static")
    edge10_mv, edge11_mv, edge13_mv, edge15_mv, edges_mv, tau_us, before_mv = figures(
        read_log(folder, "transient"),
        ["edge10_mv", "edge11_mv", "edge13_mv", "edge15_mv", "edges_settled_mv", "tau_us", "before_step_mv"],
        "transient")
    (noise_uv,) = figures(read_log(folder, "noise"), ["decision_noise_uv_rms"], "noise")

    # systematic offsets without mismatch, spreads over the bench's own seeds
    (offset_oa1,) = figures(read_log(folder, "oa1_offset"), ["offset_mv"], "oa1_offset")
    (offset_oa2,) = figures(read_log(folder, "oa2_offset"), ["offset_mv"], "oa2_offset")
    (offset_comparator,) = figures(read_log(folder, "comparator_offset"), ["offset_mv"], "comparator_offset")
    spreads = {"ratio": [], "oa1": [], "oa2": [], "comparator": []}
    for seed in seeds:
        spreads["ratio"] += figures(read_log(folder, f"seed{seed}/ratio"), ["alpha_32"], f"seed {seed} ratio")
        for block in ("oa1", "oa2", "comparator"):
            spreads[block] += figures(read_log(folder, f"seed{seed}/{block}"), ["offset_mv"], f"seed {seed} {block}")

    # shifts at the null code, the UP shift referred to alpha = 1
    shift_code, down_mv, up_mv = figures(read_log(folder, "shift"), ["shift_code", "shift_down_mv", "shift_up_mv"],
                                         "shift")
    if shift_code != round(shift_code) or not 0 <= shift_code < pranull.CODES:
        raise RunError(f"shift: code {shift_code} is not a code")
    shift_down = down_mv * 1e-3
    shift_up = up_mv * 1e-3 / alpha[round(shift_code)]

    def left(edge_mv):
        return (edge_mv - edges_mv) / (before_mv - edges_mv)

    # Take the shifts as settled 0.5 us after a change. A code step still rings there from the slice handover,
    # which a shift current does not go through, so the code step's share is printed but not used.
    settle_shift = 0.0

    p = pranull.Parameters(
        corner=corner, alpha=alpha, r01=r01, r02=r02, i0=i0_ua * 1e-6, rf=rf_kohm * 1e3, arm=4000.0,
        oa2_out=out_v, oa2_input=oa2_input,
        offset_oa1=offset_oa1 * 1e-3, offset_oa2=offset_oa2 * 1e-3, offset_comparator=offset_comparator * 1e-3,
        sigma_oa1=sigma(spreads["oa1"]) * 1e-3, sigma_oa2=sigma(spreads["oa2"]) * 1e-3,
        sigma_comparator=sigma(spreads["comparator"]) * 1e-3,
        sigma_ratio=sigma(np.array(spreads["ratio"]) / alpha[32]),
        settle=left(edge15_mv), settle_shift=settle_shift, settle_move=left(edge13_mv),
        startup_error=(edge10_mv - code32_mv - (edges_mv - code16_mv)) * 1e-3,
        kickback=(edges_mv - code16_mv) * 1e-3,
        noise=noise_uv * 1e-6, shift_down=shift_down, shift_up=shift_up)

    printed = {
        "alpha_step_pct": 100 * float(np.mean(np.diff(alpha))),
        "alpha_32_minus_1_pct": 100 * (alpha[32] - 1),
        "i0_ua": i0_ua,
        "rf_kohm": rf_kohm,
        "rf_noise_to_4ktr": rf_noise / thermal_noise_nv(rf_kohm, kelvin),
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
        "code_step_left_at_half_us_pct": 100 * left(edge11_mv),
        "settle_left_after_shift_pct": 100 * p.settle_shift,
        "settle_left_after_move_pct": 100 * p.settle_move,
        "startup_error_mv": 1000 * p.startup_error,
        "kickback_mv": 1000 * p.kickback,
        "decision_noise_uv_rms": noise_uv,
        "shift_down_mv": 1000 * p.shift_down,
        "shift_up_mv": 1000 * float(pranull.shift_up(p, 32)),
        "shift_window_steps": float(p.shift_down + pranull.shift_up(p, 32)) / p.step(),
    }
    return p, printed


def null_code(alpha, scale_v):
    """The code whose output the nominal law puts nearest vmid at d = 0."""
    return int(np.argmin(np.abs(scale_v * (alpha - 1))))


def shift_run(runner, alpha, scale_v):
    """Operating points of both shifts at the d = 0 null code."""
    text = SHIFT.read_text()
    if text.count(SHIFT_LINE) != 1:
        raise RunError(f"{SHIFT}: no single '{SHIFT_LINE.strip()}' to set")
    code = null_code(alpha, scale_v)
    return runner.run("shift", SHIFT, replace={SHIFT_LINE: f".param code={code} imbalance=0\n"})


def still_checks(p, count=10000, checks=STILL_CHECKS, seed=17):
    """Code changes per still check, and the share of parts that moved, each starting at its calibrated code."""
    rng = np.random.default_rng(seed)
    d = rng.uniform(-pranull.IMBALANCE, pranull.IMBALANCE, count)
    part = pranull.mismatch(p, count, rng)
    start, _ = pranull.search(p, d, part, p.noise * rng.standard_normal((pranull.BITS, count)))
    codes, _ = pranull.rezero(p, start, d, d, checks, p.noise * rng.standard_normal((checks, 2, count)), part)
    changes = np.diff(np.vstack([start, codes]), axis=0) != 0
    return float(np.mean(changes)), float(np.mean(np.any(changes, axis=0)))


def first_reached(codes, target):
    """Index of the first check whose code is the target, -1 where none is."""
    reached = np.asarray(codes) == target
    return np.where(np.any(reached, axis=0), np.argmax(reached, axis=0), -1)


def follow(p, count=10000, checks=FOLLOW_CHECKS, seed=23):
    """Checks and us until the code reaches the search's code after d steps from 0 to +0.2 %.

    Returns the part without mismatch or noise (checks, us, code change), then over drawn parts with noise the
    shares that reached it within 40 us and that never did in 40 checks, and the largest time of the others.
    """
    start, _ = pranull.nominal(p, 0.0)
    target, _ = pranull.nominal(p, FOLLOW_STEP)
    codes, _ = pranull.rezero(p, start[0], 0.0, FOLLOW_STEP, checks, np.zeros((checks, 2)))
    index = int(first_reached(codes, target[0]))
    if index < 0:
        raise RunError(f"the re-zero did not reach code {target[0]} in {checks} checks")
    landed = pranull.check_times(start[0], codes)[index] + pranull.LAND_US
    quiet = (index + 1, float(landed), int(target[0] - start[0]))

    rng = np.random.default_rng(seed)
    part = pranull.mismatch(p, count, rng)
    zero = np.zeros(count)
    start, _ = pranull.search(p, zero, part, p.noise * rng.standard_normal((pranull.BITS, count)))
    target, _ = pranull.search(p, zero + FOLLOW_STEP, part, np.zeros((pranull.BITS, count)))
    noise = p.noise * rng.standard_normal((checks, 2, count))
    codes, _ = pranull.rezero(p, start, zero, zero + FOLLOW_STEP, checks, noise, part)
    index = first_reached(codes, target)
    times = pranull.check_times(start, codes)[np.maximum(index, 0), np.arange(count)] + pranull.LAND_US
    reached = index >= 0
    within = reached & (times <= FOLLOW_LIMIT_US)
    largest = float(np.max(times[reached])) if np.any(reached) else math.inf
    return quiet, float(np.mean(within)), float(np.mean(~reached)), largest


def end_span(alpha):
    """Half-width of the imbalance draws for the fault rates, half as wide again as the trim window."""
    ends = np.asarray(alpha)[[0, -1]]
    return 1.5 * float(np.max(np.abs((1 - ends) / (1 + ends))))


def fault_rates(p, count=10000, seed=19):
    """Share of drawn parts that raise fault: d within +/-1 %, nulls inside the trim range, nulls a step beyond.

    The second draws span the trim window and half as much again on each side, whatever the step.

    A null's distance beyond an end, in steps, is the end code's settled output on that part over the step.
    """
    rng = np.random.default_rng(seed)
    d = rng.uniform(-pranull.IMBALANCE, pranull.IMBALANCE, count)
    _, _, in_spec = pranull.drawn_search(p, d, rng)

    span = end_span(p.alpha)
    d = rng.uniform(-span, span, count)
    part = pranull.mismatch(p, count, rng)
    noise = p.noise * rng.standard_normal((pranull.BITS + 1, count))
    code, _ = pranull.search(p, d, part, noise)
    fault = pranull.end_check(p, code, d, part, noise[pranull.BITS])
    low = pranull.output(p, np.zeros(count, dtype=int), d, part)
    high = pranull.output(p, np.full(count, pranull.CODES - 1), d, part)
    beyond = np.maximum(low, -high) / p.step()
    inside = beyond <= 0
    outside = beyond >= 1
    if not np.any(inside) or not np.any(outside):
        raise RunError("the end draws hold no null inside the range or none a step beyond it")
    return float(np.mean(in_spec)), float(np.mean(fault[inside])), float(np.mean(fault[outside]))


def inline(path):
    """A netlist with the project's own includes written out and $ROOT set, as signoff gives its decks."""
    path = pathlib.Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        found = [base / match.group(1) for base in (path.parent, ROOT) if match and (base / match.group(1)).is_file()]
        lines.append(inline(found[0]) if found else line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def pairing(runner, corner):
    """Calibrations without mismatch at d = -1 %, 0 and +1 % (at tt only) as bench jobs, and their report.

    Add the jobs to the bench's own, and call the report with the parameters once every job has run. It prints
    the model's final code and residual beside the transistors' for each d, and the largest differences.
    """
    text = CALIBRATE.read_text()
    if text.count(IMBALANCE_LINE) != 1 or text.count(FIXTURE_LINE) != 1:
        raise RunError(f"{CALIBRATE}: no single '{IMBALANCE_LINE.strip()}' or '{FIXTURE_LINE.strip()}' to set")
    jobs = {}
    if corner == PAIRING_CORNER:
        fixture = inline(ROOT / "benches" / "top_fixture.spice")
        for label, d in SWEEPS:
            replace = {IMBALANCE_LINE: f".param imbalance={d!r}\n", FIXTURE_LINE: fixture}
            jobs[f"pairing_{label}"] = lambda label=label, replace=replace: runner.run(
                f"pairing_{label}", CALIBRATE, replace=replace)

    def report(p):
        if not jobs:
            print(f"model: no pairing with calibrations at {corner}, only at {PAIRING_CORNER}")
            return None
        residuals, codes = [], []
        for label, d in SWEEPS:
            log = read_log(runner.folder, f"pairing_{label}")
            code, residual_mv = figures(log, ["final_code", "residual_signed_mv"], f"pairing_{label}")
            model_code, model_level = pranull.nominal(p, d)
            residuals.append(1000 * float(model_level[0]) - residual_mv)
            codes.append(int(model_code[0]) - round(code))
            print(f"pairing d {d:+.2%}: transistors code {round(code)}, {residual_mv:.2f} mV;"
                  f" model code {int(model_code[0])}, {1000 * float(model_level[0]):.2f} mV")
        print(f"pairing_residual_mv = {max(abs(value) for value in residuals):.4f}")
        print(f"pairing_code_difference = {max(abs(value) for value in codes)}")
        return residuals, codes

    return jobs, report


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    print(f"model bench at {corner}, runs in {folder}", flush=True)

    # string and bridge current first, to place the sweeps
    print("model: string at 64 taps, mirror and RF", flush=True)
    _, log = runner.run("string", DECKS / "string.sp", replace=string_deck(range(pranull.CODES), "100u"))
    alpha = np.array(figures(log, [f"alpha_{k}" for k in range(pranull.CODES)], "string"))
    _, log = runner.run("lsb", DECKS / "lsb.sp")
    i0_ua, rf_kohm, rf_noise = figures(log, ["i0_ua", "rf_kohm", "rf_noise_nv_rthz"], "lsb")
    scale_v = rf_kohm * 1e3 * i0_ua * 1e-6 / 2

    # RF's body must be noisy in the kit's model, or the noise terms would leave it out
    thermal = thermal_noise_nv(rf_kohm, kelvin)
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
        "shift": lambda: shift_run(runner, alpha, scale_v),
    }
    pairing_jobs, pairing_report = pairing(runner, corner)
    jobs.update(pairing_jobs)
    ranges = {}
    for label, d in SWEEPS:
        ranges[label] = window_codes(alpha, scale_v, d)
        replace = {"@IMBALANCE@": repr(d), "@FIRST@": str(ranges[label][0]), "@LAST@": str(ranges[label][1])}
        jobs[f"sweep_{label}"] = lambda label=label, replace=replace: runner.run(
            f"sweep_{label}", DECKS / "sweep.sp", replace=replace)
    for seed in SEEDS:
        def mismatch(seed=seed):
            header = runner.mismatch_header(seed)
            runner.run(f"seed{seed}/ratio", DECKS / "string.sp", header, string_deck([32], "100u"))
            runner.run(f"seed{seed}/oa1", ROOT / "benches" / "oa1_offset.sp", header)
            runner.run(f"seed{seed}/oa2", ROOT / "benches" / "oa2_offset.sp", header)
            runner.run(f"seed{seed}/comparator", ROOT / "benches" / "comparator_offset.sp", header)
        jobs[f"seed{seed}"] = mismatch
    print(f"model: {len(jobs)} runs, {WORKERS} at a time", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs.values()]
        try:
            for future in futures:
                future.result()
        except Exception:
            # drop the runs not started yet, so a failed bench ends soon
            pool.shutdown(cancel_futures=True)
            raise

    # parameters
    p, printed = derive(folder, corner, kelvin)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")

    # agreement with the transistor sweeps, and of the law without its error terms
    measured = {}
    for label, d in SWEEPS:
        codes, offset = sweep(folder / f"sweep_{label}" / "sweep.txt", *ranges[label])
        measured[d] = (codes, offset)
        model = pranull.output(p, codes, d)
        inside = np.abs(offset) <= pranull.WINDOW_V
        for code, transistors, predicted, used in zip(codes, offset, model, inside):
            mark = "" if used else "  (outside the window)"
            print(f"d {d:+.2%} code {code:2d}: transistors {1000 * transistors:8.2f} mV,"
                  f" model {1000 * predicted:8.2f} mV{mark}")
    print(f"sweep_error_mv = {1000 * abs(pranull.sweep_error(p, measured)):.4f}")
    ideal = pranull.ideal_law(p)
    print(f"ideal_law_sweep_error_mv = {1000 * abs(pranull.sweep_error(ideal, measured)):.4f}")

    # rounded residual over the draws
    d, code, residual = pranull.draws(p)
    percentile = pranull.percentile_3sigma(residual)
    print(f"residual_mean_mv = {1000 * float(np.mean(residual)):.4f}")
    print(f"residual_largest_mv = {1000 * abs(pranull.worst(residual)):.4f}")
    print(f"residual_within_25mv_pct = {100 * float(np.mean(np.abs(residual) <= pranull.LIMIT_V)):.3f}")
    print(f"residual_within_12mv_pct = {100 * float(np.mean(np.abs(residual) <= 0.012)):.3f}")
    print(f"residual_3sigma_mv = {1000 * percentile:.4f}")

    # re-zero while still and after a step of d
    print(f"model: re-zero, {STILL_CHECKS} still checks on each of 10,000 parts", flush=True)
    rate, moved = still_checks(p)
    print(f"rezero_dither_per_check = {rate:.6g}")
    print(f"rezero_parts_moved_pct = {100 * moved:.3f}")
    (checks, follow_us, change), within, never, largest = follow(p)
    print(f"rezero_follow_code_change = {change}")
    print(f"rezero_follow_checks = {checks}")
    print(f"rezero_follow_us = {follow_us:.6g}")
    print(f"rezero_follow_within_40us_pct = {100 * within:.3f}")
    print(f"rezero_follow_never_pct = {100 * never:.3f}")
    print(f"rezero_follow_largest_us = {largest:.6g}")

    # fault at the ends
    in_spec, inside, beyond = fault_rates(p)
    print(f"fault_in_spec_pct = {100 * in_spec:.3f}")
    print(f"fault_null_inside_pct = {100 * inside:.3f}")
    print(f"fault_null_step_beyond_pct = {100 * beyond:.3f}")

    # the model beside transistor calibrations without mismatch
    pairing_report(p)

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
