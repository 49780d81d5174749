"""Pranull model tests."""

import io
import math
import pathlib
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

from model import bench, pranull

CASES = pathlib.Path(__file__).resolve().parent.parent / "cases"
STEP = 0.0125
HALF_STEP = 0.535 * STEP
NORMAL_1SIGMA = 0.841345


def ideal(**changes):
    """A string of exact 0.1 % steps, RF 250 kOhm, I0 100 uA, no offsets, shifts or noise, OA2 of infinite gain."""
    codes = np.arange(pranull.CODES)
    values = dict(
        corner="test", alpha=1 + 0.001 * (codes - 31.5), r01=np.full(64, 6000.0), r02=np.full(64, 6000.0),
        i0=100e-6, rf=250e3, arm=4000.0, oa2_out=np.array([-1.0, 1.0]), oa2_input=np.zeros(2),
        offset_oa1=0.0, offset_oa2=0.0, offset_comparator=0.0, sigma_oa1=0.0, sigma_oa2=0.0,
        sigma_comparator=0.0, sigma_ratio=0.0, settle=0.0, settle_shift=0.0, settle_move=0.0, startup_error=0.0,
        kickback=0.0, noise=0.0, shift_down=0.0, shift_up=0.0)
    values.update(changes)
    return pranull.Parameters(**values)


def rounding(**changes):
    """The ideal corner with both shifts at 0.535 of its 12.5 mV step."""
    return ideal(shift_down=HALF_STEP, shift_up=HALF_STEP, **changes)


def quiet_search(p, d, comparator=0.0):
    d = np.atleast_1d(np.asarray(d, dtype=float))
    return pranull.search(p, d, pranull.Part(0.0, 0.0, comparator, 0.0), np.zeros((pranull.BITS, d.size)))


def null_at(p, code):
    """The d whose null lies at a (fractional) code of the ideal string."""
    alpha = 1 + 0.001 * (code - 31.5)
    return (1 - alpha) / (1 + alpha)


def level_at(p, code, vout):
    """The d at which the output at a code reads vout."""
    alpha = p.alpha[code]
    scale = p.rf * p.i0 / 2
    return (1 - alpha + vout / scale) / (1 + alpha)


class Law(unittest.TestCase):
    def test_step_and_imbalance(self):
        # RF I0/2 is 12.5 V, so code 41.5 is 10 steps up and d = +1 % adds 2 % of it
        p = ideal(alpha=np.full(64, 1.01))
        print("law: code at alpha = 1.01, d = 0 and d = +1 %")
        self.assertAlmostEqual(float(pranull.output(p, 5, 0.0)), 0.125, places=9)
        self.assertAlmostEqual(float(pranull.output(p, 5, 0.01)), 12.5 * (1.01 * 1.01 - 0.99), places=9)
        self.assertAlmostEqual(1000 * ideal().step(), 12.5, places=9)

    def test_offsets(self):
        # NG = 1 + 250k/8k + 250k/6k (1 + 6k/8k) = 105.1667
        p = ideal(alpha=np.ones(64), offset_oa1=1e-3, offset_oa2=1e-3)
        print("law: OA1 offset once, OA2 offset times the noise gain")
        self.assertAlmostEqual(float(pranull.noise_gain(p, 0)), 105.16666667, places=6)
        self.assertAlmostEqual(float(pranull.output(p, 0, 0.0)), 1e-3 * (1 + 105.16666667), places=8)

    def test_gain_error_lowers_the_output(self):
        p = ideal(alpha=np.full(64, 1.01), oa2_out=np.array([-1.0, 1.0]), oa2_input=np.array([-1e-5, 1e-5]))
        vout = float(pranull.output(p, 0, 0.0))
        print(f"law: 125 mV with an OA2 gain of 100 dB reads {1000 * vout:.4f} mV")
        self.assertAlmostEqual(vout, 0.125 - 105.16666667 * 0.125e-5, places=9)

    def test_ideal_law_drops_every_error_term(self):
        codes = np.arange(64)
        bowed = 1 + 0.001 * (codes - 31.5) + 1e-5 * np.sin(codes)
        p = ideal(alpha=bowed, offset_oa1=1e-3, offset_oa2=1e-3, oa2_input=np.array([-1e-5, 1e-5]))
        law = pranull.ideal_law(p)
        print("law: the ideal law keeps RF, I0 and the string's line, and nothing else")
        slope, intercept = np.polyfit(codes, bowed, 1)
        np.testing.assert_allclose(law.alpha, intercept + slope * codes, rtol=0, atol=1e-12)
        self.assertAlmostEqual(float(pranull.output(law, 40, 0.0)), 12.5 * (law.alpha[40] - 1), places=12)


class Search(unittest.TestCase):
    def test_ends_below_the_null_without_shift(self):
        p = ideal()
        print("search: without the shift, d = 0 ends on code 31, the last code below mid-rail")
        code, level = quiet_search(p, 0.0)
        self.assertEqual(int(code[0]), 31)
        self.assertAlmostEqual(float(level[0]), -0.00625, places=9)

    def test_every_code_by_exhaustion(self):
        p = ideal()
        d = np.linspace(-0.02, 0.02, 401)
        code, _ = quiet_search(p, d)
        outputs = np.array([pranull.output(p, np.arange(64), value) for value in d])
        below = np.where(outputs <= 0, np.arange(64), -1).max(axis=1)
        expected = np.maximum(below, 0)
        print("search: 401 imbalances against the largest code not above mid-rail")
        np.testing.assert_array_equal(code, expected)

    def test_comparator_offset_moves_the_end(self):
        p = ideal()
        code, _ = quiet_search(p, 0.0, comparator=0.02)
        print("search: a 20 mV trip point ends two codes higher")
        self.assertEqual(int(code[0]), 33)

    def test_slow_settling_misleads_a_decision(self):
        # null at code 17.5: code 16 reads -18.75 mV, but with a 4.5 us time constant it still carries 37 % of the
        # 200 mV step from code 32 at its decision
        d = null_at(ideal(), 17.5)
        fast, _ = quiet_search(ideal(), d)
        slow, _ = quiet_search(ideal(settle=np.exp(-1)), d)
        print(f"search: null at 17.5 ends on code {int(fast[0])}, with slow settling on {int(slow[0])}")
        self.assertEqual(int(fast[0]), 17)
        self.assertLess(int(slow[0]), 16)

    def test_kickback_sign(self):
        # d = 0 puts codes 31 and 32 at -6.25 and +6.25 mV, so 7 mV of kickback moves the end by one code
        print("search: +7 mV of kickback ends on code 30, -7 mV on code 32")
        self.assertEqual(int(quiet_search(ideal(kickback=0.007), 0.0)[0][0]), 30)
        self.assertEqual(int(quiet_search(ideal(kickback=-0.007), 0.0)[0][0]), 32)

    def test_startup_error_at_the_first_decision(self):
        # code 32 reads -1 mV, so 2 mV still carried at edge 10 clears bit 5, and nothing else does
        p = ideal()
        d = level_at(p, 32, -0.001)
        print("search: code 32 at -1 mV keeps bit 5, and with 2 mV of start-up error clears it")
        self.assertEqual(int(quiet_search(p, d)[0][0]), 32)
        self.assertEqual(int(quiet_search(ideal(startup_error=0.002), d)[0][0]), 31)
        self.assertEqual(int(quiet_search(ideal(startup_error=0.0005), d)[0][0]), 32)


class Rounding(unittest.TestCase):
    def test_null_between_two_codes_ends_above(self):
        # codes 31 and 32 lie 6.25 mV either side of mid-rail, inside the 6.69 mV shift
        print("rounding: a null halfway between codes 31 and 32 ends on 32 at +6.25 mV")
        code, level = quiet_search(rounding(), 0.0)
        self.assertEqual(int(code[0]), 32)
        self.assertAlmostEqual(float(level[0]), 0.00625, places=9)

    def test_null_just_past_the_shift_ends_below(self):
        p = rounding()
        d = level_at(p, 32, HALF_STEP + 1e-4)
        print("rounding: code 32 at 0.1 mV above the shift ends on 31")
        self.assertEqual(int(quiet_search(p, d)[0][0]), 31)

    def test_every_code_by_exhaustion(self):
        p = rounding()
        d = np.linspace(-0.015, 0.015, 601)
        code, level = quiet_search(p, d)
        outputs = np.array([pranull.output(p, np.arange(64), value) for value in d])
        expected = np.maximum(np.where(outputs <= HALF_STEP, np.arange(64), -1).max(axis=1), 0)
        print("rounding: 601 imbalances against the largest code not above the shift, residual within it")
        np.testing.assert_array_equal(code, expected)
        inside = (code > 0) & (code < 63)
        self.assertLessEqual(float(np.max(level)), HALF_STEP)
        self.assertTrue(np.all(level[inside] > HALF_STEP - STEP * (1 + d[inside])))

    def test_drawn_search_rounds(self):
        p = rounding()
        code, residual, fault = pranull.drawn_search(p, np.linspace(-0.01, 0.01, 201), np.random.default_rng(1))
        print("rounding: quiet draws over d = -1 % to +1 % stay within the shift, without fault")
        self.assertLessEqual(float(np.max(np.abs(residual))), HALF_STEP)
        self.assertFalse(np.any(fault))


class EndCheck(unittest.TestCase):
    def run_end(self, p, d):
        d = np.atleast_1d(d)
        code, _ = quiet_search(p, d)
        fault = pranull.end_check(p, code, d, pranull.systematic(p), np.zeros(d.size))
        return int(code[0]), bool(fault[0])

    def test_low_end(self):
        p = rounding()
        print("end check: code 0 at 0.3, 0.6 steps and far above mid-rail")
        self.assertEqual(self.run_end(p, level_at(p, 0, 0.3 * STEP)), (0, False))
        self.assertEqual(self.run_end(p, level_at(p, 0, 0.6 * STEP)), (0, True))
        self.assertEqual(self.run_end(p, 0.02), (0, True))

    def test_high_end(self):
        p = rounding()
        print("end check: code 63 at 0.3, 0.6 steps and far below mid-rail")
        self.assertEqual(self.run_end(p, level_at(p, 63, -0.3 * STEP)), (63, False))
        self.assertEqual(self.run_end(p, level_at(p, 63, -0.6 * STEP)), (63, True))
        self.assertEqual(self.run_end(p, -0.02), (63, True))

    def test_no_fault_mid_range(self):
        p = rounding()
        print("end check: never raises fault away from the ends")
        d = np.linspace(-0.015, 0.015, 301)
        code, _ = quiet_search(p, d)
        middle = (code > 0) & (code < 63)
        noise = np.full(d.size, 1.0)
        fault = pranull.end_check(p, code, d, pranull.systematic(p), noise)
        self.assertFalse(np.any(fault[middle]))

    def test_noise_and_shift_direction(self):
        # at code 0 the DOWN shift meets 0.3 steps above mid-rail; 3 mV of noise lifts it over the trip point
        p = rounding()
        d = np.array([level_at(p, 0, 0.3 * STEP)])
        zero = pranull.end_check(p, np.array([0]), d, pranull.systematic(p), np.array([0.0]))
        noisy = pranull.end_check(p, np.array([0]), d, pranull.systematic(p), np.array([0.003]))
        print("end check: decision noise acts on the end decision")
        self.assertFalse(bool(zero[0]))
        self.assertTrue(bool(noisy[0]))


class Rezero(unittest.TestCase):
    def test_still_window(self):
        p = rounding()
        print("re-zero: the calibrated code is still over 50 quiet checks at 201 imbalances")
        d = np.linspace(-0.01, 0.01, 201)
        start, _ = quiet_search(p, d)
        codes, fault = pranull.rezero(p, start, d, d, 50, np.zeros((50, 2, d.size)))
        self.assertTrue(np.all(codes == start))
        self.assertFalse(np.any(fault))

    def test_four_code_move(self):
        # d = 0 to +0.2 % moves the null from 31.5 to 27.51, and the rounding search at +0.2 % ends on code 28
        p = rounding()
        target, _ = quiet_search(p, 0.002)
        codes, fault = pranull.rezero(p, 32, 0.0, 0.002, 12, np.zeros((12, 2)))
        times = pranull.check_times(32, codes)
        print(f"re-zero: codes {codes.tolist()}, ends of checks {times.tolist()} us")
        self.assertEqual(int(target[0]), 28)
        self.assertEqual(codes.tolist(), [32, 31, 31, 30, 30, 29, 29, 28, 28, 28, 28, 28])
        self.assertEqual(times.tolist(), [2, 4, 10, 12, 18, 20, 26, 28, 34, 36, 38, 40])
        self.assertEqual(int(bench.first_reached(codes, 28)), 7)
        self.assertFalse(bool(fault))

    def test_one_noisy_check_does_not_move(self):
        p = rounding()
        noise = np.zeros((6, 2))
        noise[1] = 0.02
        codes, _ = pranull.rezero(p, 32, 0.0, 0.0, 6, noise)
        print("re-zero: one check pushed 20 mV up asks for a step and the code stays")
        self.assertEqual(codes.tolist(), [32] * 6)

    def test_two_noisy_checks_move(self):
        p = rounding()
        noise = np.zeros((6, 2))
        noise[1:3] = 0.02
        codes, _ = pranull.rezero(p, 32, 0.0, 0.0, 6, noise)
        # a null between two codes lies in both of their windows, so code 31 stays
        print("re-zero: two checks in a row pushed up move the code down once")
        self.assertEqual(codes.tolist(), [32, 32, 31, 31, 31, 31])

    def test_opposite_asks_do_not_move(self):
        p = rounding()
        noise = np.zeros((6, 2))
        noise[1] = 0.02
        noise[2] = -0.02
        codes, _ = pranull.rezero(p, 32, 0.0, 0.0, 6, noise)
        print("re-zero: a check asking down then one asking up leave the code")
        self.assertEqual(codes.tolist(), [32] * 6)

    def test_split_check_asks_for_none(self):
        # noise that turns the DOWN decision above and the UP decision below still makes no request
        p = rounding()
        noise = np.zeros((4, 2))
        noise[:, 0] = 0.02
        noise[:, 1] = -0.02
        codes, _ = pranull.rezero(p, 32, 0.0, 0.0, 4, noise)
        print("re-zero: checks whose two decisions disagree either way never move the code")
        self.assertEqual(codes.tolist(), [32] * 4)

    def test_past_an_end_raises_fault(self):
        p = rounding()
        codes, fault = pranull.rezero(p, 0, 0.02, 0.02, 4, np.zeros((4, 2)))
        print("re-zero: a step asked below code 0 is not made and raises fault")
        self.assertEqual(codes.tolist(), [0] * 4)
        self.assertTrue(bool(fault))
        codes, fault = pranull.rezero(p, 63, -0.02, -0.02, 4, np.zeros((4, 2)))
        self.assertEqual(codes.tolist(), [63] * 4)
        self.assertTrue(bool(fault))

    def test_settling_after_a_move(self):
        # an overshoot of 1.5 times the change 2.5 us after each move pulls the next check's DOWN decision below,
        # so each move of the 4-code follow waits one check longer
        p = rounding(settle_move=-1.5)
        codes, _ = pranull.rezero(p, 32, 0.0, 0.002, 12, np.zeros((12, 2)))
        print(f"re-zero: with an overshoot after each move, codes {codes.tolist()}")
        self.assertEqual(codes.tolist(), [32, 31, 31, 31, 30, 30, 30, 29, 29, 29, 28, 28])

    def test_settling_after_a_shift_change(self):
        # half of each shift change left at the next decision narrows the window to nothing, so a null between
        # codes 31 and 32 moves the code back and forth
        p = rounding(settle_shift=0.5)
        codes, _ = pranull.rezero(p, 32, 0.0, 0.0, 7, np.zeros((7, 2)))
        print(f"re-zero: with half of each shift change left, codes {codes.tolist()}")
        self.assertEqual(codes.tolist(), [32, 31, 31, 32, 32, 32, 31])

    def test_kickback_in_the_checks(self):
        # 7 mV of kickback takes code 32 at +6.25 mV above both trip points
        p = rounding(kickback=0.007)
        codes, _ = pranull.rezero(p, 32, 0.0, 0.0, 2, np.zeros((2, 2)))
        print("re-zero: kickback acts on both decisions of a check")
        self.assertEqual(codes.tolist(), [32, 31])
        p = rounding(kickback=-0.007)
        codes, _ = pranull.rezero(p, 32, 0.0, 0.0, 2, np.zeros((2, 2)))
        self.assertEqual(codes.tolist(), [32, 32])


def first_decision_kept(p, d, count=20000, seed=3):
    """Share of drawn parts whose search keeps bit 5 at one imbalance."""
    code, _, _ = pranull.drawn_search(p, np.full(count, d), np.random.default_rng(seed))
    return float(np.mean(code >= 32))


class DrawTerms(unittest.TestCase):
    """Each drawn term puts code 32 one of its own sigmas below the trip point, so bit 5 is kept in 84.1 % of
    draws: 69.1 % with the term doubled, 97.7 % with it halved and 100 % without it."""

    def check_term(self, name, p, gain):
        d = level_at(p, 32, -gain)
        share = first_decision_kept(p, d)
        print(f"draws: {name} keeps bit 5 in {100 * share:.2f} % of 20,000 draws")
        self.assertAlmostEqual(share, NORMAL_1SIGMA, delta=0.012)

    def test_decision_noise(self):
        self.check_term("decision noise", ideal(noise=0.002), 0.002)

    def test_comparator_spread(self):
        self.check_term("comparator spread", ideal(sigma_comparator=0.0015), 0.0015)

    def test_oa1_spread(self):
        self.check_term("OA1 spread", ideal(sigma_oa1=0.0002), 0.0002)

    def test_oa2_spread(self):
        p = ideal(sigma_oa2=0.0002)
        self.check_term("OA2 spread", p, 0.0002 * float(pranull.noise_gain(p, 32)))

    def test_ratio_spread(self):
        # a ratio error r moves code 32 by RF I0/2 alpha(32) (1 + d) r
        p = ideal(sigma_ratio=0.0013)
        d = level_at(p, 32, 0.0)
        self.check_term("ratio spread", p, 12.5 * p.alpha[32] * (1 + d) * 0.0013)

    def test_noise_per_decision(self):
        # every code at mid-rail makes each decision a coin toss, so fresh noise at each one spreads the end
        # evenly over the 64 codes, where one draw for the whole search would end on code 0 or 63
        p = ideal(alpha=np.ones(64), noise=0.001)
        code, _, _ = pranull.drawn_search(p, np.zeros(20000), np.random.default_rng(5))
        ends = float(np.mean((code == 0) | (code == 63)))
        print(f"draws: fresh noise at each decision ends {100 * ends:.2f} % of draws on code 0 or 63")
        self.assertAlmostEqual(ends, 2 / 64, delta=0.005)
        self.assertAlmostEqual(float(np.mean(code)), 31.5, delta=0.5)

    def test_end_check_noise(self):
        # code 0 at 0.535 steps above mid-rail sits on the trip point, so noise decides the fault half the time
        p = rounding(noise=0.001)
        d = level_at(p, 0, HALF_STEP)
        _, _, fault = pranull.drawn_search(p, np.full(20000, d), np.random.default_rng(9))
        print(f"draws: the end decision raises fault in {100 * float(np.mean(fault)):.2f} % of draws on its trip point")
        self.assertAlmostEqual(float(np.mean(fault)), 0.5, delta=0.02)

    def test_imbalance_range(self):
        d, _, _ = pranull.draws(ideal(), 20000, seed=7)
        print(f"draws: d from {100 * d.min():.4f} % to {100 * d.max():.4f} %")
        self.assertGreaterEqual(float(d.min()), -0.01)
        self.assertLessEqual(float(d.max()), 0.01)
        self.assertLess(float(d.min()), -0.0099)
        self.assertGreater(float(d.max()), 0.0099)


class Figures(unittest.TestCase):
    def test_worst_in_both_orders(self):
        print("worst: largest magnitude with its sign, in either order")
        self.assertEqual(pranull.worst([1.0, -3.0, 2.0]), -3.0)
        self.assertEqual(pranull.worst([2.0, -3.0, 1.0]), -3.0)
        self.assertEqual(pranull.worst([-1.0, 3.0]), 3.0)
        self.assertEqual(pranull.worst([3.0, -1.0]), 3.0)
        with self.assertRaises(ValueError):
            pranull.worst([])
        with self.assertRaises(ValueError):
            pranull.worst([1.0, float("nan")])

    def test_sweep_error_inside_the_window(self):
        p = ideal()
        codes = np.arange(64)
        measured = pranull.output(p, codes, 0.0).copy()
        measured[10] += 0.004
        measured[50] -= 0.007
        print("sweep error: the larger miss inside the window, either order")
        self.assertAlmostEqual(pranull.sweep_error(p, {0.0: (codes, measured)}), 0.007, places=9)
        self.assertAlmostEqual(pranull.sweep_error(p, {0.0: (codes[::-1], measured[::-1])}), 0.007, places=9)
        outside = np.full(64, 0.9)
        with self.assertRaises(ValueError):
            pranull.sweep_error(p, {0.0: (codes, outside)})

    def test_percentile(self):
        values = np.concatenate([np.zeros(9973), np.full(27, 1.0)])
        print("percentile: 99.73 % of 10,000 values")
        self.assertLess(pranull.percentile_3sigma(values), 1.0)
        self.assertGreater(pranull.percentile_3sigma(-np.arange(10000.0)), 9970)

    def test_check_times(self):
        print("check times: 2 us a check and 4 us after each move, per part")
        codes = np.array([[5, 7], [4, 7], [4, 7], [3, 8]])
        np.testing.assert_array_equal(pranull.check_times(np.array([5, 7]), codes), [[2, 2], [4, 4], [10, 6], [12, 8]])


class SimulationResults(unittest.TestCase):
    def test_missing_figure_fails(self):
        print("results: a missing figure fails")
        with self.assertRaises(bench.RunError):
            bench.figures("i0_ua = 100.2\n", ["i0_ua", "rf_kohm"], "test")
        self.assertEqual(bench.figures("rf_kohm = 2.5E+02\ni0_ua = 100\n", ["i0_ua", "rf_kohm"], "test"),
                         [100.0, 250.0])

    def test_garbled_figure_fails(self):
        print("results: a garbled or infinite figure fails")
        with self.assertRaises(bench.RunError):
            bench.figures("i0_ua = 1o0\n", ["i0_ua"], "test")
        with self.assertRaises(bench.RunError):
            bench.figures("i0_ua = nan\n", ["i0_ua"], "test")

    def test_wrdata_files(self):
        print("results: a missing, short or garbled wrdata file fails")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "sweep.txt"
            with self.assertRaises(bench.RunError):
                bench.columns(path, 1)
            path.write_text(" 0 0.1\n 1 0.2\n")
            scale, (values,) = bench.columns(path, 1)
            self.assertEqual(list(scale), [0.0, 1.0])
            self.assertEqual(list(values), [0.1, 0.2])
            path.write_text(" 0 0.1\n 1\n")
            with self.assertRaises(bench.RunError):
                bench.columns(path, 1)
            path.write_text(" 0 0.1\n 1 x\n")
            with self.assertRaises(bench.RunError):
                bench.columns(path, 1)
            path.write_text("")
            with self.assertRaises(bench.RunError):
                bench.columns(path, 1)

    def test_sweep_holds_its_range(self):
        print("results: a code sweep must hold every code asked for")
        codes, offset = bench.sweep(CASES / "sweep_window.txt", 28, 35)
        self.assertEqual(codes.tolist(), list(range(28, 36)))
        self.assertAlmostEqual(float(offset[4]), 0.00625, places=12)
        with self.assertRaises(bench.RunError):
            bench.sweep(CASES / "sweep_short.txt", 28, 35)
        with self.assertRaises(bench.RunError):
            bench.sweep(CASES / "sweep_window.txt", 27, 35)
        with tempfile.TemporaryDirectory() as folder:
            gap = pathlib.Path(folder) / "sweep.txt"
            lines = (CASES / "sweep_window.txt").read_text().splitlines()
            gap.write_text("\n".join(lines[:3] + lines[4:]) + "\n")
            with self.assertRaises(bench.RunError):
                bench.sweep(gap, 28, 35)

    def test_ngspice_failures(self):
        print("results: a d_cosim library that does not load voids a run")
        for line in ["Cannot open shared library /x/pranull_cal_cosim.so: no such file",
                     "Instance: acal   Message: d_cosim failed to load simulation binary x.so.",
                     "Error: no such vector offset", "doAnalyses: TRAN:  Timestep too small"]:
            self.assertTrue(bench.FAILURE.match(line), line)
        self.assertFalse(bench.FAILURE.match("residual_mv = 3.2"))


class Derivations(unittest.TestCase):
    """Parameters derived from the canned run folder in tests/cases/model_run, against hand-worked values."""

    @classmethod
    def setUpClass(cls):
        cls.p, cls.printed = bench.derive(CASES / "model_run", "test", 300.15, seeds=(101, 102, 103))

    def test_string(self):
        print("derive: alpha, R01 and R02 at each tap from the string log")
        self.assertAlmostEqual(float(self.p.alpha[0]), 5905.5 / 6094.5, places=9)
        self.assertAlmostEqual(float(self.p.alpha[32]), 6001.5 / 5998.5, places=9)
        self.assertAlmostEqual(float(self.p.r01[63]), 6094.5, places=6)
        self.assertAlmostEqual(float(self.p.r02[63]), 5905.5, places=6)

    def test_mirror_and_rf(self):
        print("derive: I0 in A and RF in Ohm, and RF's noise against 4kTR")
        self.assertAlmostEqual(self.p.i0, 100.17e-6, places=15)
        self.assertAlmostEqual(self.p.rf, 251.5e3, places=6)
        self.assertAlmostEqual(bench.thermal_noise_nv(251.5, 300.15), 64.5669, places=3)
        self.assertAlmostEqual(self.printed["rf_noise_to_4ktr"], 64.57 / 64.5669, places=4)

    def test_step(self):
        # RF I0/2 = 12.596 V times the mean step (alpha(63) - alpha(0))/63
        mean_step = (6094.5 / 5905.5 - 5905.5 / 6094.5) / 63
        print("derive: the step from RF, I0 and the string's mean step")
        self.assertAlmostEqual(self.p.step(), 251.5e3 * 100.17e-6 / 2 * mean_step, places=10)
        self.assertAlmostEqual(self.printed["alpha_step_pct"], 100 * mean_step, places=10)

    def test_oa2_input(self):
        print("derive: OA2's input in V, less its 0.05 uV at vmid")
        np.testing.assert_allclose(self.p.oa2_out, [-0.6, -0.3, 0.0, 0.3, 0.6], rtol=0, atol=1e-12)
        np.testing.assert_allclose(self.p.oa2_input, [-6e-6, -3e-6, 0.0, 3e-6, 6e-6], rtol=0, atol=1e-15)
        self.assertAlmostEqual(self.printed["oa2_gain_db_high"], 100.0, places=6)

    def test_transient_terms(self):
        # the step from 6.1 mV settles at -190.2 mV (196.3 mV) and code 16 reads -190.0 mV at its operating point
        print("derive: settling shares, kickback and start-up error from the transient and the static run")
        self.assertAlmostEqual(self.p.settle, 0.2 / 196.3, places=12)
        self.assertEqual(self.p.settle_shift, 0.0)
        self.assertAlmostEqual(self.printed["code_step_left_at_half_us_pct"], 100 * 2.0 / 196.3, places=10)
        self.assertAlmostEqual(self.p.settle_move, 0.1 / 196.3, places=12)
        self.assertAlmostEqual(self.p.kickback, -0.2e-3, places=12)
        self.assertAlmostEqual(self.p.startup_error, 0.6e-3, places=12)
        self.assertAlmostEqual(self.printed["tau_us"], 0.066, places=12)

    def test_noise(self):
        print("derive: decision noise in V")
        self.assertAlmostEqual(self.p.noise, 1.8e-3, places=12)

    def test_offsets(self):
        print("derive: systematic offsets in V")
        self.assertAlmostEqual(self.p.offset_oa1, -9e-6, places=15)
        self.assertAlmostEqual(self.p.offset_oa2, -21e-6, places=15)
        self.assertAlmostEqual(self.p.offset_comparator, -59e-6, places=15)

    def test_spreads(self):
        # three seeds 0.2, 0.25 and 1.5 mV apart, and alpha(32) 1.3e-3 apart around the string's 1.0005
        print("derive: spreads over the seeds, the ratio's as a share of alpha(32)")
        self.assertAlmostEqual(self.p.sigma_oa1, 0.2e-3, places=12)
        self.assertAlmostEqual(self.p.sigma_oa2, 0.25e-3, places=12)
        self.assertAlmostEqual(self.p.sigma_comparator, 1.5e-3, places=12)
        self.assertAlmostEqual(self.p.sigma_ratio, 1.3e-3 / (6001.5 / 5998.5), places=12)

    def test_shifts(self):
        print("derive: both shifts from the shift run at code 32, the UP shift referred to alpha = 1")
        self.assertAlmostEqual(self.p.shift_down, 6.8e-3, places=12)
        self.assertAlmostEqual(self.p.shift_up, 6.9e-3 / (6001.5 / 5998.5), places=12)
        self.assertAlmostEqual(float(pranull.shift_up(self.p, 32)), 6.9e-3, places=12)

    def test_missing_run_fails(self):
        print("derive: a run folder without one of its logs fails")
        with self.assertRaises(bench.RunError):
            bench.derive(CASES / "model_run", "test", 300.15, seeds=(101, 102, 104))

    def test_window_codes(self):
        # |12.5 (alpha (1 + d) - (1 - d))| <= 0.5 V holds codes 0 to 51 at d = +1 % and 12 to 63 at d = -1 %
        alpha = ideal().alpha
        print("derive: window codes with their margin of three")
        self.assertEqual(bench.window_codes(alpha, 12.5, 0.01), (0, 54))
        self.assertEqual(bench.window_codes(alpha, 12.5, -0.01), (9, 63))
        self.assertEqual(bench.window_codes(alpha, 12.5, 0.0), (0, 63))


class BenchFigures(unittest.TestCase):
    def test_end_span(self):
        # the window's ends at alpha(0) and alpha(63), and half as much again; a doubled step doubles it nearly
        alpha = ideal().alpha
        edge = max(abs((1 - alpha[0]) / (1 + alpha[0])), abs((1 - alpha[63]) / (1 + alpha[63])))
        print("fault draws: span 1.5 times the trim window, for any step")
        self.assertAlmostEqual(bench.end_span(alpha), 1.5 * edge, places=12)
        self.assertGreater(bench.end_span(1 + 2 * (alpha - 1)), 1.9 * bench.end_span(alpha))

    def test_quiet_part(self):
        p = rounding()
        print("bench figures: a quiet ideal part is still, follows in 8 checks and 30 us, and faults only beyond")
        self.assertEqual(bench.still_checks(p, count=200, checks=50), (0.0, 0.0))
        quiet, within, never, largest = bench.follow(p, count=200)
        self.assertEqual(quiet, (8, 30.0, -4))
        self.assertEqual((within, never, largest), (1.0, 0.0, 30.0))
        self.assertEqual(bench.fault_rates(p, count=2000), (0.0, 0.0, 1.0))

    def test_noisy_part_dithers(self):
        # 3 mV of noise on a window 0.54 steps each side of a null between two codes
        p = rounding(noise=0.003)
        rate, moved = bench.still_checks(p, count=500, checks=50)
        print(f"bench figures: 3 mV of decision noise moves {100 * moved:.1f} % of parts, {rate:.4f} changes a check")
        self.assertGreater(rate, 0.0)
        self.assertGreater(moved, 0.1)


class FakeRunner:
    """Stands in for the bench's runner: records each deck as it would be run, and writes a canned log."""

    def __init__(self, folder, logs):
        self.folder = pathlib.Path(folder)
        self.logs = logs
        self.decks = {}

    def run(self, name, deck, header=None, replace=None):
        body = deck.read_text()
        for token, value in (replace or {}).items():
            body = body.replace(token, value)
        self.decks[name] = body
        (self.folder / name).mkdir(parents=True, exist_ok=True)
        (self.folder / name / "run.log").write_text(self.logs[name])
        return self.folder / name, self.logs[name]


class LaterRuns(unittest.TestCase):
    def test_shift_run(self):
        # the ideal string crosses alpha = 1 between codes 31 and 32; 0.2 % more alpha moves it two codes down
        p = ideal()
        decks = []
        for alpha in (p.alpha, p.alpha * 1.002):
            with tempfile.TemporaryDirectory() as folder:
                runner = FakeRunner(folder, {"shift": ""})
                bench.shift_run(runner, alpha, 12.5)
                decks.append(runner.decks["shift"])
        print("shifts: the shift bench runs at the d = 0 null code")
        self.assertIn(".param code=31 imbalance=0\n", decks[0])
        self.assertIn(".param code=30 imbalance=0\n", decks[1])

    def test_pairing(self):
        p = rounding()
        codes = {"minus": 0, "zero": 0, "plus": 0}
        logs = {}
        for label, d in bench.SWEEPS:
            code, level = pranull.nominal(p, d)
            codes[label] = int(code[0])
            logs[f"pairing_{label}"] = f"final_code = {code[0] - (label == 'plus')}\n" \
                                       f"residual_signed_mv = {1000 * level[0] + 0.25 * (label == 'zero')}\n"
        with tempfile.TemporaryDirectory() as folder:
            runner = FakeRunner(folder, logs)
            jobs, report = bench.pairing(runner, "tt")
            for job in jobs.values():
                job()
            with redirect_stdout(io.StringIO()) as printed:
                residuals, differences = report(p)
            other, _ = bench.pairing(runner, "ss_cold")
        print("pairing: three calibrations at tt with the imbalance set and the logic's library path filled in")
        self.assertEqual(sorted(jobs), ["pairing_minus", "pairing_plus", "pairing_zero"])
        self.assertEqual(other, {})
        deck = runner.decks["pairing_minus"]
        self.assertIn(".param imbalance=-0.01\n", deck)
        self.assertNotIn(".param imbalance=0\n", deck)
        self.assertNotIn("$ROOT", deck)
        self.assertIn(str(bench.ROOT / "build" / "cosim" / "pranull_cal_cosim.so"), deck)
        self.assertIn(".subckt pranull_analog", deck)
        self.assertIn(".subckt steer_tree0", deck)
        self.assertIn("pairing_residual_mv = 0.2500", printed.getvalue())
        self.assertIn("pairing_code_difference = 1", printed.getvalue())
        self.assertTrue(math.isclose(max(map(abs, residuals)), 0.25, abs_tol=1e-9))
        self.assertEqual(differences, [0, 0, 1])


if __name__ == "__main__":
    unittest.main()
