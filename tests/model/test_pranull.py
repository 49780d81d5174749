"""Pranull model tests."""

import pathlib
import tempfile
import unittest

import numpy as np

from model import bench, pranull


def ideal(**changes):
    """A string of exact 0.1 % steps, RF 250 kOhm, I0 100 uA, no offsets and an OA2 of infinite gain."""
    codes = np.arange(pranull.CODES)
    values = dict(
        corner="test", alpha=1 + 0.001 * (codes - 31.5), r01=np.full(64, 6000.0), r02=np.full(64, 6000.0),
        i0=100e-6, rf=250e3, arm=4000.0, oa2_out=np.array([-1.0, 1.0]), oa2_input=np.zeros(2),
        offset_oa1=0.0, offset_oa2=0.0, offset_comparator=0.0, sigma_oa1=0.0, sigma_oa2=0.0,
        sigma_comparator=0.0, sigma_ratio=0.0, settle=0.0, startup_error=0.0, kickback=0.0, noise=0.0)
    values.update(changes)
    return pranull.Parameters(**values)


def quiet_search(p, d, comparator=0.0):
    d = np.atleast_1d(np.asarray(d, dtype=float))
    zero = np.zeros_like(d)
    return pranull.search(p, d, zero, zero, comparator, zero, np.zeros((pranull.BITS, d.size)))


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


class Search(unittest.TestCase):
    def test_ends_below_the_null(self):
        p = ideal()
        print("search: d = 0 ends on code 31, the last code below mid-rail")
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
        alpha = 1 + 0.001 * (17.5 - 31.5)
        d = (1 - alpha) / (1 + alpha)
        fast, _ = quiet_search(ideal(), d)
        slow, _ = quiet_search(ideal(settle=np.exp(-1)), d)
        print(f"search: null at 17.5 ends on code {int(fast[0])}, with slow settling on {int(slow[0])}")
        self.assertEqual(int(fast[0]), 17)
        self.assertLess(int(slow[0]), 16)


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


if __name__ == "__main__":
    unittest.main()
