"""Pranull transfer law, search, re-zero and residual."""

from dataclasses import dataclass, replace

import numpy as np

CODES = 64
FIRST_CODE = 32
BITS = 6
WINDOW_V = 0.5
LIMIT_V = 0.025
IMBALANCE = 0.01
CHECK_US = 2
MOVE_US = 4
LAND_US = 2


@dataclass
class Parameters:
    """Block figures at one corner, in volts, amperes and ohms.

    settle is the share of a code step still left at the next decision 4.5 us later, negative for an
    overshoot; settle_shift is the share left 0.5 us after a change, where a re-zero decision follows a shift
    change, and settle_move the share left 2.5 us after a re-zero move. startup_error is what code 32 still
    carries at the first decision. shift_down is RF Ih, and shift_up is RF Ih with Ih into node A, which the
    code's alpha scales.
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
    settle_shift: float
    settle_move: float
    startup_error: float
    kickback: float
    noise: float
    shift_down: float
    shift_up: float

    def step(self):
        """One 0.1 % step of alpha at the output, RF I0/2 times the mean code step."""
        return self.rf * self.i0 / 2 * np.mean(np.diff(self.alpha))


@dataclass
class Part:
    """Offsets and R01/R02 ratio error of one part, or arrays of them over many draws."""

    oa1: object
    oa2: object
    comparator: object
    ratio: object


def systematic(p):
    """A part without mismatch: the corner's systematic offsets and no ratio error."""
    return Part(p.offset_oa1, p.offset_oa2, p.offset_comparator, 0.0)


def mismatch(p, count, rng):
    """Parts drawn from the spreads, each term its own normal draw."""
    return Part(oa1=p.offset_oa1 + p.sigma_oa1 * rng.standard_normal(count),
                oa2=p.offset_oa2 + p.sigma_oa2 * rng.standard_normal(count),
                comparator=p.offset_comparator + p.sigma_comparator * rng.standard_normal(count),
                ratio=p.sigma_ratio * rng.standard_normal(count))


def noise_gain(p, code):
    """NG = 1 + RF/(RA + RB) + RF/R02(k) (1 + R01(k)/(RA + RB)), node A held by OA1."""
    arms = 2 * p.arm
    return 1 + p.rf / arms + p.rf / p.r02[code] * (1 + p.r01[code] / arms)


def oa2_input(p, vout):
    """OA2's differential input as its output leaves vmid: (vout - vmid)/A2(vout)."""
    return np.interp(vout, p.oa2_out, p.oa2_input)


def output(p, code, imbalance, part=None):
    """vout - vmid at code k: RF (I0/2) [alpha(k) (1 + d) - (1 - d)] with the offsets and OA2's gain error."""
    part = part or systematic(p)
    code = np.asarray(code)
    d = np.asarray(imbalance)
    alpha = p.alpha[code] * (1 + part.ratio)
    ng = noise_gain(p, code)

    ideal = p.rf * p.i0 / 2 * (alpha * (1 + d) - (1 - d))
    vout = ideal + part.oa1 + ng * part.oa2
    return vout - ng * oa2_input(p, vout)


def shift_up(p, code):
    """The UP shift at code k, RF alpha(k) Ih."""
    return p.shift_up * p.alpha[np.asarray(code)]


def search(p, imbalance, part, noise):
    """Six-bit search with the output shifted down at every decision; returns the final code and its output.

    The output is read after done without the shift. noise holds one decision-noise value per bit, first row
    for bit 5.
    """
    d = np.asarray(imbalance, dtype=float)
    code = np.full(d.shape, FIRST_CODE, dtype=int)
    level = output(p, code, d, part)
    carried = np.full(d.shape, p.startup_error)

    for row, bit in enumerate(range(BITS - 1, -1, -1)):
        # clear the bit when the shifted output is seen above the comparator's trip point
        seen = level - p.shift_down + carried + p.kickback + noise[row]
        above = seen > part.comparator
        code = np.where(above, code & ~(1 << bit), code)
        if bit:
            code = code | (1 << (bit - 1))

        # settle toward the next trial code
        next_level = output(p, code, d, part)
        carried = (level - next_level) * p.settle
        level = next_level
    return code, level


def end_check(p, code, imbalance, part, noise):
    """Edge-40 decision at an end code with the shift away from the range; True where fault rises.

    Code 0 came from trial code 1 under the DOWN shift; code 63 was its own last trial, under the DOWN shift,
    and now sees the UP shift.
    """
    d = np.asarray(imbalance, dtype=float)
    low = code == 0
    high = code == CODES - 1
    level = output(p, code, d, part)
    shifted = np.where(low, level - p.shift_down, level + shift_up(p, code))
    before = np.where(low, output(p, np.ones_like(code), d, part), level) - p.shift_down

    seen = shifted + p.settle * (before - shifted) + p.kickback + noise
    above = seen > part.comparator
    return (low & above) | (high & ~above)


def check(p, code, imbalance, part, last, share, noise):
    """One re-zero check, DOWN then UP on consecutive edges; returns the step it asks for and its last level.

    last is the level that the first decision settles from, with share of it left.
    """
    level = output(p, code, imbalance, part)
    down = level - p.shift_down
    up = level + shift_up(p, code)

    first = down + share * (last - down) + p.kickback + noise[0]
    second = up + p.settle_shift * (down - up) + p.kickback + noise[1]
    above_first = first > part.comparator
    above_second = second > part.comparator
    ask = np.where(above_first & above_second, -1, 0) + np.where(~above_first & ~above_second, 1, 0)
    return ask, up


def rezero(p, code, before, after, checks, noise, part=None):
    """Idle checks after d steps from `before` to `after`; returns the code after each check and the fault.

    The code moves when two checks in a row ask for the same step, and the count restarts after each move.
    A move past code 0 or 63 is not made and raises fault. noise has shape (checks, 2) or (checks, 2, parts).
    """
    part = part or systematic(p)
    code = np.array(np.broadcast_to(code, np.shape(noise)[2:]), dtype=int)
    asked = np.zeros_like(code)
    fault = np.zeros(code.shape, dtype=bool)

    # the d step lands on the falling edge before the first decision, with the DOWN shift
    last = output(p, code, before, part)
    share = np.full(code.shape, p.settle_shift)
    codes = []
    for row in range(checks):
        ask, last = check(p, code, after, part, last, share, noise[row])
        due = (ask != 0) & (ask == asked)
        target = code + ask
        inside = (target >= 0) & (target < CODES)
        fault |= due & ~inside
        moved = due & inside
        code = np.where(moved, target, code)
        asked = np.where(due, 0, ask)

        # a move lands 2 us after its check and delays the next check by 4 us in all, so the first decision
        # after it sees the move settle for 2.5 us
        share = np.where(moved, p.settle_move, p.settle_shift)
        codes.append(code)
    return np.array(codes), fault


def check_times(start, codes):
    """End of each check in us from the step: 2 us a check, and 4 us more after each move."""
    codes = np.asarray(codes)
    previous = np.concatenate([np.broadcast_to(start, codes.shape[1:])[None], codes[:-1]])
    moves = (codes != previous).astype(int)
    earlier = np.cumsum(moves, axis=0) - moves
    count = np.arange(1, len(codes) + 1).reshape((-1,) + (1,) * (codes.ndim - 1))
    return CHECK_US * count + MOVE_US * earlier


def drawn_search(p, imbalance, rng):
    """The search at each imbalance on a drawn part with its own decision noise; returns code, residual, fault."""
    d = np.asarray(imbalance, dtype=float)
    part = mismatch(p, d.size, rng)
    noise = p.noise * rng.standard_normal((BITS + 1, d.size))
    code, residual = search(p, d, part, noise)
    return code, residual, end_check(p, code, d, part, noise[BITS])


def nominal(p, imbalance):
    """The search at each d on a part without mismatch or decision noise."""
    d = np.atleast_1d(np.asarray(imbalance, dtype=float))
    return search(p, d, systematic(p), np.zeros((BITS, d.size)))


def draws(p, count=10000, seed=7):
    """Imbalance and mismatch draws, and the code and residual that each calibrates to."""
    rng = np.random.default_rng(seed)
    d = rng.uniform(-IMBALANCE, IMBALANCE, count)
    code, residual, _ = drawn_search(p, d, rng)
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


def ideal_law(p):
    """The same corner with every error term removed: no offsets, OA2 of infinite gain, alpha in equal steps.

    The equal steps are the straight line that fits the measured alpha best, so only the string's
    nonuniformity is removed, not its centre or its mean step.
    """
    codes = np.arange(CODES)
    slope, intercept = np.polyfit(codes, p.alpha, 1)
    return replace(p, alpha=intercept + slope * codes, offset_oa1=0.0, offset_oa2=0.0, offset_comparator=0.0,
                   oa2_input=np.zeros_like(p.oa2_input))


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
