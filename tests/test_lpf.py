"""Tests of bench lpf's step measurements (bench/lpf.py): the extremes of each node over a
window and the charge left in the filter.

    python3 -m unittest tests/test_lpf.py
"""
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import lpf  # noqa: E402
import spicelib as sl  # noqa: E402


class Extremes(unittest.TestCase):
    def test_each_column(self):
        t = np.linspace(0, 60e-9, 601)
        up = 0.6 + 0.5 * np.sin(2 * np.pi * t / 60e-9)        # max 1.1, min 0.1
        dn = 0.6 - 0.3 * (t > 10e-9)                            # min 0.3, max 0.6
        (lo1, hi1), (lo2, hi2) = lpf.extremes([up, dn], t)
        self.assertAlmostEqual(hi1, 1.1, places=3)
        self.assertAlmostEqual(lo1, 0.1, places=3)
        self.assertAlmostEqual(lo2, 0.3, places=9)
        self.assertAlmostEqual(hi2, 0.6, places=9)
        # the columns' order is kept (a swapped pair would swap these)
        (lo2b, _), (lo1b, _) = lpf.extremes([dn, up], t)
        self.assertAlmostEqual(lo2b, 0.3, places=9)
        self.assertAlmostEqual(lo1b, 0.1, places=3)

    def test_window_and_short_raise(self):
        t = np.linspace(0, 60e-9, 601)
        v = np.where(t < 5e-9, 2.0, 0.6)
        self.assertAlmostEqual(lpf.extremes([v], t, t_from=10e-9)[0][1], 0.6)
        with self.assertRaises(sl.BenchError):
            lpf.extremes([v], t, t_from=59.9e-9)


class StepCharge(unittest.TestCase):
    def test_charge(self):
        # C1 30 pF up 40 mV, C2 1 pF up 0.5 V, C3 1 pF up 0.43 V from 0.6 V: 2.13 pC
        q = lpf.step_charge(30e-12, 1e-12, 1e-12, [0.64, 1.1, 1.03])
        self.assertAlmostEqual(q, 2.13e-12, delta=1e-16)
        q = lpf.step_charge(30e-12, 1e-12, 1e-12, [0.56, 0.1, 0.17])
        self.assertAlmostEqual(q, -2.13e-12, delta=1e-16)


if __name__ == "__main__":
    unittest.main()
