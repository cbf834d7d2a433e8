"""Tests of bench/detector.py's measurements (widths, equal point, dead zone, slope fit, plan)."""
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import detector as dt  # noqa: E402
import spicelib as sl  # noqa: E402

NS = 1e-9


def pulses(spec, t_end=20 * NS, edge=0.1 * NS, invert=False):
    """A 0/1 waveform with pulses (start, width) in s, linear edges of `edge`."""
    pts = [(0.0, 0.0)]
    for s, w in spec:
        pts += [(s, 0.0), (s + edge, 1.0), (s + w, 1.0), (s + w + edge, 0.0)]
    pts.append((t_end, 0.0))
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    return t, (1.0 - v if invert else v)


class Widths(unittest.TestCase):
    def test_known_widths_in_order(self):
        # window 1 holds a 2 ns pulse, window 2 a 1 ns pulse: widths at half level 2 and 1 ns
        t, v = pulses([(1 * NS, 2 * NS), (12 * NS, 1 * NS)])
        w = dt.widths(t, v, 0.5, [0.0, 10 * NS], period=10 * NS)
        self.assertAlmostEqual(w[0] / NS, 2.0, places=6)
        self.assertAlmostEqual(w[1] / NS, 1.0, places=6)

    def test_inverted_signal_gives_the_rest_of_the_window(self):
        t, v = pulses([(1 * NS, 2 * NS)], invert=True)
        w = dt.widths(t, v, 0.5, [0.0], period=10 * NS)
        self.assertAlmostEqual(w[0] / NS, 8.0, places=6)

    def test_runt_below_level_counts_nothing(self):
        t, v = pulses([(1 * NS, 0.1 * NS)], edge=0.05 * NS)
        v = 0.4 * v          # never reaches the level
        w = dt.widths(t, v, 0.5, [0.0], period=10 * NS)
        self.assertEqual(w[0], 0.0)

    def test_bad_records_raise(self):
        with self.assertRaises(sl.BenchError):
            dt.widths([], [], 0.5, [0.0])
        with self.assertRaises(sl.BenchError):
            dt.widths([0.0, 2 * NS, 1 * NS], [0, 1, 0], 0.5, [0.0], period=NS)
        t, v = pulses([(1 * NS, 2 * NS)], t_end=5 * NS)
        with self.assertRaises(sl.BenchError):       # window past the record's end
            dt.widths(t, v, 0.5, [0.0], period=10 * NS)
        with self.assertRaises(sl.BenchError):
            dt.widths([0.0, 1.0], [0.0, float("nan")], 0.5, [0.0], period=0.5)


class EqualPoint(unittest.TestCase):
    def test_crossing_both_signs(self):
        x = np.arange(-30.0, 31.0, 5.0)
        self.assertAlmostEqual(dt.equal_point(x, x - 7.0), 7.0)
        self.assertAlmostEqual(dt.equal_point(x, x + 7.0), -7.0)

    def test_nearest_zero_of_several(self):
        x = np.arange(-30.0, 31.0, 5.0)
        d = (x - 3.0) * (x + 20.0)          # zeros at 3 and -20
        self.assertAlmostEqual(dt.equal_point(x, d), 3.0, delta=1.0)

    def test_no_crossing_raises(self):
        x = np.arange(-30.0, 31.0, 5.0)
        with self.assertRaises(sl.BenchError):
            dt.equal_point(x, x + 100.0)
        with self.assertRaises(sl.BenchError):
            dt.equal_point(x[:3], x[:2])


class DeadZone(unittest.TestCase):
    X = np.array(dt.OFFSETS)

    def test_ideal_detector_has_none(self):
        dz, slope = dt.dead_zone(self.X, self.X.copy(), 0.0)
        self.assertEqual(dz, 0.0)
        self.assertTrue(np.allclose(slope, 1.0))

    def test_flat_middle_of_known_width(self):
        d = np.where(abs(self.X) <= 10, 0.2 * self.X, self.X)
        dz, _ = dt.dead_zone(self.X, d, 0.0)
        self.assertEqual(dz, 20.0)

    def test_asymmetric_zone_both_orders(self):
        # flat from -15 to +5 (20 ps), and its mirror from -5 to +15
        d1 = np.where((self.X >= -15) & (self.X <= 5), 0.1 * self.X, self.X)
        d2 = np.where((self.X >= -5) & (self.X <= 15), 0.1 * self.X, self.X)
        self.assertEqual(dt.dead_zone(self.X, d1, 0.0)[0], 20.0)
        self.assertEqual(dt.dead_zone(self.X, d2, 0.0)[0], 20.0)
        # a wider flat run on one side only: 30 ps from -25 to +5
        d3 = np.where((self.X >= -25) & (self.X <= 5), 0.1 * self.X, self.X)
        self.assertEqual(dt.dead_zone(self.X, d3, 0.0)[0], 30.0)

    def test_slope_of_half_is_not_dead_but_below_is(self):
        self.assertEqual(dt.dead_zone(self.X, 0.6 * self.X, 0.0)[0], 0.0)
        dz, _ = dt.dead_zone(self.X, 0.4 * self.X, 0.0)
        self.assertEqual(dz, self.X[-1] - self.X[0])

    def test_swapped_outputs_are_all_dead(self):
        # UP and DN swapped: d falls with the offset, every slope below 0.5
        dz, _ = dt.dead_zone(self.X, -self.X, 0.0)
        self.assertEqual(dz, 200.0)

    def test_flat_run_away_from_the_equal_point_is_ignored(self):
        d = np.where(self.X >= 40, 40.0, self.X)   # flat only from 40 to 100
        self.assertEqual(dt.dead_zone(self.X, d, 0.0)[0], 0.0)

    def test_garbled_input_raises(self):
        with self.assertRaises(sl.BenchError):
            dt.dead_zone(self.X, self.X[:-1], 0.0)
        with self.assertRaises(sl.BenchError):
            dt.dead_zone(self.X, self.X, 500.0)
        with self.assertRaises(sl.BenchError):
            dt.dead_zone(self.X[::-1], self.X, 0.0)


class Returns(unittest.TestCase):
    def test_healthy_widths_pass(self):
        dt.check_returns([300.0, 250.0], [200.0, 350.0], [10.0, -10.0])

    def test_stuck_output_raises_on_either_side(self):
        with self.assertRaises(sl.BenchError):
            dt.check_returns([300.0, 8300.0], [200.0, 250.0], [10.0, -10.0])
        with self.assertRaises(sl.BenchError):
            dt.check_returns([300.0, 250.0], [4900.0, 250.0], [10.0, -10.0])
        with self.assertRaises(sl.BenchError):      # a NaN width is no pass
            dt.check_returns([float("nan")], [250.0], [0.0])


class Slopes(unittest.TestCase):
    def test_each_side_its_own_slope(self):
        x = np.array(dt.OFFSETS)
        d = np.where(x > 0, 1.0 * x, 0.9 * x)
        self.assertAlmostEqual(dt.fit_slope(x, d, 20, 100), 1.0)
        self.assertAlmostEqual(dt.fit_slope(x, d, -20, -100), 0.9)
        d2 = np.where(x > 0, 0.9 * x, 1.0 * x)
        self.assertAlmostEqual(dt.fit_slope(x, d2, 20, 100), 0.9)
        self.assertAlmostEqual(dt.fit_slope(x, d2, -20, -100), 1.0)

    def test_too_few_points_raise(self):
        with self.assertRaises(sl.BenchError):
            dt.fit_slope([0.0, 10.0, 30.0], [0.0, 10.0, 30.0], 20, 100)


class Plan(unittest.TestCase):
    def test_offsets_and_windows(self):
        offs = [-20.0, 0.0, 35.0]
        ref, div, starts = dt.plan(offs, [0.0, 5.0], warm=1, period=10 * NS)
        self.assertEqual(len(ref), 1 + 2 + 3)
        self.assertEqual(len(starts), 2 + 3)
        got = [(d - r) * 1e12 for r, d in zip(ref[3:], div[3:])]
        self.assertTrue(np.allclose(got, offs))
        self.assertAlmostEqual((ref[2] - ref[1]) / NS, 10.0 + 0.005)   # the shifted cycle
        for s, r in zip(starts, ref[1:]):
            self.assertTrue(s < r < s + 2 * NS)


if __name__ == "__main__":
    unittest.main()
