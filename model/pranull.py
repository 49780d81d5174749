"""Pranull transfer law, search and residual."""

from dataclasses import dataclass

import numpy as np

CODES = 64
FIRST_CODE = 32
BITS = 6
WINDOW_V = 0.5
LIMIT_V = 0.025


@dataclass
class Parameters:
    """Block figures at one corner, in volts, amperes and ohms.

    settle is the share of a code step still left at the next decision 4.5 us later, negative for an
    overshoot. startup_error is what code 32 still carries at the first decision.
    """

    corner: str
    alpha: np.ndarray
    r01: np.ndarray
    r02: np.ndarray
    i0: float
    rf: float
    arm: float
    oa2_out: np.ndarray
    oa2_input: np.ndarray
    offset_oa1: float
    offset_oa2: float
    offset_comparator: float
    sigma_oa1: float
    sigma_oa2: float
    sigma_comparator: float
    sigma_ratio: float
    settle: float
    startup_error: float
    kickback: float
    noise: float

    def step(self):
        """One 0.1 % step of alpha at the output, RF I0/2 times the mean code step."""
        return self.rf * self.i0 / 2 * np.mean(np.diff(self.alpha))


def noise_gain(p, code):
    """NG = 1 + RF/(RA + RB) + RF/R02(k) (1 + R01(k)/(RA + RB)), node A held by OA1."""
    arms = 2 * p.arm
    return 1 + p.rf / arms + p.rf / p.r02[code] * (1 + p.r01[code] / arms)


def oa2_input(p, vout):
    """OA2's differential input as its output leaves vmid: (vout - vmid)/A2(vout)."""
    return np.interp(vout, p.oa2_out, p.oa2_input)


def output(p, code, imbalance, offset_oa1=None, offset_oa2=None, ratio=0.0):
    """vout - vmid at code k: RF (I0/2) [alpha(k) (1 + d) - (1 - d)] with the offsets and OA2's gain error."""
    if offset_oa1 is None:
        offset_oa1 = p.offset_oa1
    if offset_oa2 is None:
        offset_oa2 = p.offset_oa2
    code = np.asarray(code)
    d = np.asarray(imbalance)
    alpha = p.alpha[code] * (1 + ratio)
    ng = noise_gain(p, code)

    ideal = p.rf * p.i0 / 2 * (alpha * (1 + d) - (1 - d))
    vout = ideal + offset_oa1 + ng * offset_oa2
    return vout - ng * oa2_input(p, vout)


def search(p, imbalance, offset_oa1, offset_oa2, offset_comparator, ratio, noise):
    """Six-bit search as the logic runs it; returns the final code and its output.

    noise holds one decision-noise value per bit, first row for bit 5.
    """
    d = np.asarray(imbalance, dtype=float)
    code = np.full(d.shape, FIRST_CODE, dtype=int)
    level = output(p, code, d, offset_oa1, offset_oa2, ratio)
    carried = np.full(d.shape, p.startup_error)

    for row, bit in enumerate(range(BITS - 1, -1, -1)):
        # compare the output, with what it still carries, against the comparator's trip point
        seen = level + carried + p.kickback + noise[row]
        above = seen > offset_comparator
        code = np.where(above, code & ~(1 << bit), code)
        if bit:
            code = code | (1 << (bit - 1))

        # settle toward the next trial code
        next_level = output(p, code, d, offset_oa1, offset_oa2, ratio)
        carried = (level - next_level) * p.settle
        level = next_level
    return code, level


def drawn_search(p, imbalance, rng):
    """The search at each imbalance, with offsets, ratio mismatch and decision noise drawn for each."""
    d = np.asarray(imbalance, dtype=float)
    count = d.size
    offset_oa1 = p.offset_oa1 + p.sigma_oa1 * rng.standard_normal(count)
    offset_oa2 = p.offset_oa2 + p.sigma_oa2 * rng.standard_normal(count)
    offset_comparator = p.offset_comparator + p.sigma_comparator * rng.standard_normal(count)
    ratio = p.sigma_ratio * rng.standard_normal(count)
    noise = p.noise * rng.standard_normal((BITS, count))
    return search(p, d, offset_oa1, offset_oa2, offset_comparator, ratio, noise)


def draws(p, count=10000, seed=7):
    """Imbalance and mismatch draws, and the residual that each calibrates to."""
    rng = np.random.default_rng(seed)
    d = rng.uniform(-0.01, 0.01, count)
    code, residual = drawn_search(p, d, rng)
    return d, code, residual


def percentile_3sigma(values):
    """99.73rd percentile of the magnitude."""
    return float(np.percentile(np.abs(values), 99.73))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def sweep_error(p, sweeps):
    """Largest model error against transistor sweeps {d: (codes, vout - vmid)} inside the window."""
    errors = []
    for d, (codes, measured) in sweeps.items():
        codes = np.asarray(codes, dtype=int)
        measured = np.asarray(measured, dtype=float)
        inside = np.abs(measured) <= WINDOW_V
        errors.extend(output(p, codes[inside], d) - measured[inside])
    if not errors:
        raise ValueError("no swept code lies inside the window")
    return worst(errors)
