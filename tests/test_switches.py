"""Tests of bench switches' own measurements (bench/switches.py): charge per window, pulse
width from the gate waveform, the point of zero charge, the dead zone around it and the grid
it is taken on, the slope each side, and the cycle plan.

Each case is a signal with a known answer, tight enough to catch a factor of 2, a swapped
edge or a swapped sign; where a worst or a side is picked, unequal values in both orders; a
missing or garbled input must raise.
    python3 -m unittest tests/test_switches.py
"""
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import spicelib as sl  # noqa: E402
import switches as sw  # noqa: E402

ICP = 128e-6


def pulse(t, start, width, edge=40e-12, vdd=1.2):
    """A trapezoid from 0 to vdd: ramps of `edge`, width `width` between the half-level
    crossings."""
    r0 = start - edge / 2
    f0 = start + width - edge / 2
    up = np.clip((t - r0) / edge, 0, 1)
    dn = np.clip((t - f0) / edge, 0, 1)
    return vdd * (up - dn)


class Windows(unittest.TestCase):
    def test_charges(self):
        # integrator (1 V = 1 pC): +10 fC stepped in at each cycle's edge, -2 fC/ns drift
        t = np.linspace(0, 60e-9, 6001)
        qv = -2e-3 * (t / 1e-9)
        for k in range(1, 6):
            qv = qv + 10e-3 * (t >= k * 1e-8)
        starts = [k * 1e-8 - 1e-9 for k in range(1, 5)]
        q = sw.window_charges(t, qv, starts)
        np.testing.assert_allclose(q, -10e-15, atol=0.05e-15)

    def test_charges_outside_or_garbled(self):
        t = np.linspace(0, 20e-9, 101)
        with self.assertRaises(sl.BenchError):
            sw.window_charges(t, t * 0, [15e-9])
        with self.assertRaises(sl.BenchError):
            sw.window_charges(t[::-1], t * 0, [1e-9])

    def test_time_above_widths_both_orders(self):
        t = np.linspace(0, 22e-9, 22001)
        v = pulse(t, 2e-9, 150e-12) + pulse(t, 12e-9, 230e-12)
        w = sw.time_above(t, v, 0.6, [1e-9, 11e-9])
        np.testing.assert_allclose(w, [150e-12, 230e-12], atol=1e-13)
        v2 = pulse(t, 2e-9, 230e-12) + pulse(t, 12e-9, 150e-12)
        w2 = sw.time_above(t, v2, 0.6, [1e-9, 11e-9])
        np.testing.assert_allclose(w2, [230e-12, 150e-12], atol=1e-13)

    def test_time_above_coarse_steps_interpolates(self):
        # 10 ps steps, 40 ps ramps: the crossings fall between points
        t = np.arange(0, 10e-9, 10e-12)
        v = pulse(t, 2.003e-9, 147e-12)
        w = sw.time_above(t, v, 0.6, [1e-9], period=8e-9)
        self.assertAlmostEqual(w[0], 147e-12, delta=1e-13)

    def test_time_above_missing_pulse_is_zero(self):
        t = np.linspace(0, 22e-9, 2201)
        v = pulse(t, 2e-9, 150e-12)
        w = sw.time_above(t, v, 0.6, [1e-9, 11e-9])
        self.assertAlmostEqual(w[1], 0.0)
        self.assertAlmostEqual(w[0], 150e-12, delta=1e-13)

    def test_time_above_garbled(self):
        t = np.linspace(0, 20e-9, 2001)
        v = pulse(t, 2e-9, 150e-12)
        v[10] = np.nan
        with self.assertRaises(sl.BenchError):
            sw.time_above(t, v, 0.6, [1e-9])
        with self.assertRaises(sl.BenchError):
            sw.time_above(t, pulse(t, 2e-9, 1e-10), 0.6, [15e-9])


class ZeroAndDeadZone(unittest.TestCase):
    def test_zero_crossing_known(self):
        x = np.arange(-60, 61, 5.0)
        q = ICP * (x - 7.0) * 1e-12
        self.assertAlmostEqual(sw.zero_crossing(x, q), 7.0, places=6)
        # unsorted input gives the same answer
        o = np.random.default_rng(1).permutation(len(x))
        self.assertAlmostEqual(sw.zero_crossing(x[o], q[o]), 7.0, places=6)

    def test_zero_crossing_sign_and_missing(self):
        x = np.arange(-60, 61, 5.0)
        with self.assertRaises(sl.BenchError):      # falling charge: no upward zero
            sw.zero_crossing(x, -ICP * (x - 7.0) * 1e-12)
        with self.assertRaises(sl.BenchError):      # all positive
            sw.zero_crossing(x, ICP * (x + 100.0) * 1e-12)
        with self.assertRaises(sl.BenchError):
            sw.zero_crossing(x[:3], np.array([0.1, np.nan, 0.2]))

    def flat(self, x, x0, half):
        """Charge with slope Icp outside x0 +- half, flat inside."""
        d = np.asarray(x, float) - x0
        return ICP * np.sign(d) * np.maximum(np.abs(d) - half, 0) * 1e-12

    def test_dead_zone_about_zero_point(self):
        x = np.arange(-60, 61, 5.0)
        # flat for 30 ps around x0 = 12.5 (between points): intervals 0..25 are low
        q = self.flat(x, 12.5, 15.0) + 1e-18 * x       # tiny rise so zero is unique
        dz, _ = sw.dead_zone_about(x, q, ICP, 12.5)
        self.assertAlmostEqual(dz, 25.0)
        # the same shape around -20: the zone follows x0, not x = 0
        q2 = self.flat(x, -20.0, 10.0) + 1e-18 * x
        dz2, _ = sw.dead_zone_about(x, q2, ICP, -20.0)
        self.assertAlmostEqual(dz2, 20.0)

    def test_dead_zone_elsewhere_not_counted(self):
        x = np.arange(-60, 61, 5.0)
        q = ICP * x * 1e-12
        q[x >= 40] = q[x == 40][0]                      # flat far from the zero point
        dz, slope = sw.dead_zone_about(x, q, ICP, 0.0)
        self.assertEqual(dz, 0.0)
        self.assertLess(slope.min(), 0.5 * ICP)

    def test_dead_zone_slope_threshold(self):
        x = np.arange(-60, 61, 5.0)
        # slope 0.6 Icp everywhere: no dead zone; 0.4 Icp everywhere: the whole span
        self.assertEqual(sw.dead_zone_about(x, 0.6 * ICP * x * 1e-12, ICP, 0.0)[0], 0.0)
        self.assertEqual(sw.dead_zone_about(x, 0.4 * ICP * x * 1e-12, ICP, 0.0)[0], 120.0)

    def test_dead_zone_bad_input(self):
        x = np.arange(-60, 61, 5.0)
        q = ICP * x * 1e-12
        with self.assertRaises(sl.BenchError):
            sw.dead_zone_about(x, q, ICP, 80.0)          # zero point outside the sweep
        with self.assertRaises(sl.BenchError):
            sw.dead_zone_about(x, q[:-1], ICP, 0.0)
        with self.assertRaises(sl.BenchError):
            sw.dead_zone_about(x, q, 0.0, 0.0)
        x2 = x.copy()
        x2[3] = x2[4]
        with self.assertRaises(sl.BenchError):
            sw.dead_zone_about(x2, q, ICP, 0.0)


class Grid(unittest.TestCase):
    OFFS = [float(v) for v in range(-80, 81, 5)]

    def test_fine_grid_when_quiet(self):
        x = np.array(self.OFFS) + 3.0                    # widths follow the offsets, +3 ps
        q = ICP * (x - 3.0) * 1e-12
        dz, step, x0, _ = sw.dead_zone_on_grid(self.OFFS, x, q, ICP, 0.01e-15)
        self.assertEqual((dz, step), (0.0, 5.0))
        self.assertAlmostEqual(x0, 3.0, places=6)

    def test_noise_moves_to_a_coarser_grid(self):
        x = np.array(self.OFFS)
        q = ICP * x * 1e-12
        # 0.25 x 128 uA x 5 ps = 0.16 fC; 0.2 fC forces the 10 ps grid
        dz, step, _, _ = sw.dead_zone_on_grid(self.OFFS, x, q, ICP, 0.2e-15)
        self.assertEqual(step, 10.0)
        self.assertEqual(dz, 0.0)

    def test_zero_on_a_coarse_grid_is_undecided(self):
        x = np.array(self.OFFS)
        q = ICP * x * 1e-12
        with self.assertRaises(sl.BenchError):           # 20 ps grid only: a zero undecided
            sw.dead_zone_on_grid(self.OFFS, x, q, ICP, 0.5e-15)
        with self.assertRaises(sl.BenchError):           # no grid at all
            sw.dead_zone_on_grid(self.OFFS, x, q, ICP, 5e-15)

    def test_dead_zone_found_on_a_coarse_grid(self):
        x = np.array(self.OFFS)
        # flat within +-35 ps: on the 20 ps grid the slopes from -40 to 40 are 0.25 Icp or
        # less, those beyond 1 Icp
        q = ICP * np.sign(x) * np.maximum(np.abs(x) - 35, 0) * 1e-12 + 1e-19 * x
        dz, step, _, _ = sw.dead_zone_on_grid(self.OFFS, x, q, ICP, 0.5e-15)
        self.assertEqual(step, 20.0)
        self.assertEqual(dz, 80.0)

    def test_noise(self):
        self.assertAlmostEqual(sw.charge_noise([1e-15, 1.3e-15, 0.9e-15]), 0.4e-15)
        with self.assertRaises(sl.BenchError):
            sw.charge_noise([1e-15, 2e-15])


class Slopes(unittest.TestCase):
    def test_each_side_in_order(self):
        x = np.arange(-80, 81, 5.0)
        q = np.where(x > 0, 1.2 * ICP * x, 0.9 * ICP * x) * 1e-12
        up, dn = sw.slope_ratios(x, q, ICP, 0.0)
        self.assertAlmostEqual(up, 1.2, places=6)
        self.assertAlmostEqual(dn, 0.9, places=6)
        q2 = np.where(x > 0, 0.9 * ICP * x, 1.2 * ICP * x) * 1e-12
        up2, dn2 = sw.slope_ratios(x, q2, ICP, 0.0)
        self.assertAlmostEqual(up2, 0.9, places=6)
        self.assertAlmostEqual(dn2, 1.2, places=6)

    def test_too_few_points(self):
        x = np.arange(-10, 11, 5.0)
        with self.assertRaises(sl.BenchError):
            sw.slope_ratios(x, ICP * x * 1e-12, ICP, 0.0)


class Plan(unittest.TestCase):
    def test_cycle_plan(self):
        ref, div, starts = sw.cycle_plan([-20.0, 35.0], [0.0, 5.3])
        self.assertEqual(len(ref), sw.WARM + 4)
        self.assertEqual(len(starts), 4)
        d = (np.array(div) - np.array(ref)) * 1e12
        np.testing.assert_allclose(d, [0, 0, 0, -20, 35], atol=1e-6)
        self.assertAlmostEqual((ref[2] - 3 * sw.T_REF) * 1e12, 5.3, places=6)
        self.assertAlmostEqual(starts[0], 2 * sw.T_REF - 1e-9)

    def test_pwl_overlap_raises(self):
        with self.assertRaises(sl.BenchError):
            sw.pwl([1e-9, 2e-9], 1.2, high=2e-9)


if __name__ == "__main__":
    unittest.main()
