"""Tests of bench osc's own measurements (bench/osc.py): frequency from crossings, the
settled and points-a-cycle checks, band overlaps, the gate-to-channel stress and the drift.
Run: python3 -m unittest discover -s tests -p 'test_*.py'"""
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import osc  # noqa: E402
import spicelib as sl  # noqa: E402


def crossings_of(f, n, t0=0.3e-9):
    """Rising crossing times of a clean f (Hz) ring: t0 + k / f."""
    return [t0 + k / f for k in range(n)]


class JudgePoint(unittest.TestCase):
    def point(self, f, st=None, dmax=0.27, dmin=-0.27, kmax=0.2, kmin=-0.2, icc=-0.017,
              tb_shift=0.0):
        x = crossings_of(f, osc.SETTLE + osc.WIN1 + osc.WIN2 + 1)
        ta = x[osc.SETTLE - 1]
        tb = x[osc.SETTLE - 1 + osc.WIN1] + tb_shift
        tc = x[osc.SETTLE - 1 + osc.WIN1 + osc.WIN2]
        st = st if st is not None else 1 / (f * 60)
        return osc.judge_point(0, 0.6, ta, tb, tc, dmax, dmin, kmax, kmin, icc, st)

    def test_frequency_and_swings(self):
        f, i, sw, ck = self.point(3.0e9, kmax=0.21, kmin=-0.19)
        self.assertAlmostEqual(f / 3.0e9, 1.0, places=9)   # a factor of 2 would show
        self.assertAlmostEqual(i, 0.017)                     # VCC current, sign turned
        self.assertAlmostEqual(sw, 0.54)
        self.assertAlmostEqual(ck, 0.40)

    def test_two_frequencies_kept_apart(self):
        self.assertAlmostEqual(self.point(2.0e9)[0] / self.point(4.0e9)[0], 0.5, places=9)

    def test_not_settled_raises(self):
        # the check window 1% shorter than the timing window says
        per = 1 / 3.0e9
        with self.assertRaises(sl.BenchError):
            self.point(3.0e9, tb_shift=-0.01 * osc.WIN1 * per)

    def test_crossings_out_of_order_raise(self):
        with self.assertRaises(sl.BenchError):
            osc.judge_point(0, 0.6, 2e-9, 1e-9, 3e-9, 0.3, -0.3, 0.2, -0.2, -0.01, 1e-13)

    def test_small_swing_raises(self):
        with self.assertRaises(sl.BenchError):
            self.point(3.0e9, dmax=0.05, dmin=-0.3)

    def test_too_few_points_a_cycle_raises(self):
        with self.assertRaises(sl.BenchError):
            self.point(3.0e9, st=1 / (3.0e9 * 40))

    def test_parse_garbled_and_missing(self):
        pts = [(0, 0.35)]
        with self.assertRaises(sl.BenchError):
            osc.parse("pt 0 0 0.35 1e-9 2e-9\n", pts)            # short line
        with self.assertRaises(sl.BenchError):
            osc.parse("pt 0 0 0.35 x 2 3 4 5 6 7 8 9\n", pts)    # unparsed value
        with self.assertRaises(sl.BenchError):
            osc.parse("nothing here\n", pts)                    # no measurement line

    def test_parse_reads_a_line(self):
        f = 3.2e9
        x = crossings_of(f, 12)
        ta, tb, tc = x[2], x[4], x[7]
        line = (f"pt 0 3 0.85 {ta:.6e} {tb:.6e} {tc:.6e} 0.27 -0.27 0.2 -0.2 -0.018 "
                f"{1 / (f * 55):.6e}")
        (fr, i, sw, ck), = osc.parse(line, [(3, 0.85)])
        self.assertAlmostEqual(fr / f, 1.0, places=5)


class Overlaps(unittest.TestCase):
    def test_known_overlap_both_orders(self):
        lo, hi = 0.35, 0.85
        # band 0: 3.0 to 3.3 (width 0.3); band 1: 2.9 to 3.1 (width 0.2): overlap 0.1 / 0.3
        f = {(0, lo): 3.0, (0, hi): 3.3, (1, lo): 2.9, (1, hi): 3.1}
        self.assertAlmostEqual(osc.overlaps_of(f, lo, hi, 2)[0], 0.1 / 0.3)
        g = {(0, lo): 2.9, (0, hi): 3.1, (1, lo): 3.0, (1, hi): 3.3}
        self.assertAlmostEqual(osc.overlaps_of(g, lo, hi, 2)[0], 0.1 / 0.3)

    def test_gap_is_negative(self):
        f = {(0, 0.35): 3.0, (0, 0.85): 3.2, (1, 0.35): 2.7, (1, 0.85): 2.9}
        self.assertAlmostEqual(osc.overlaps_of(f, 0.35, 0.85, 2)[0], -0.5)

    def test_missing_band_raises(self):
        with self.assertRaises(KeyError):
            osc.overlaps_of({(0, 0.35): 3.0, (0, 0.85): 3.2}, 0.35, 0.85, 2)

    def test_no_range_raises(self):
        f = {(0, 0.35): 3.0, (0, 0.85): 3.0, (1, 0.35): 3.0, (1, 0.85): 3.0}
        with self.assertRaises(sl.BenchError):
            osc.overlaps_of(f, 0.35, 0.85, 2)


CELL = """
.subckt leaf A B VT VSS
XM1 A VT B VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; a comment
XQ1 A B VSS VSS npn13G2 Nx=1
XP1 B A VT VT sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
.subckt top X Y VT VSS
XL0 X N1 VT VSS leaf
XL1 N1 Y VT VSS leaf
.ends
"""


class Stress(unittest.TestCase):
    def test_devices_and_node_names(self):
        subs = osc.subckts(CELL)
        devs = osc.lv_devices(subs, "top", "xr", {"x": "p", "y": "q", "vt": "vt", "vss": "0"})
        self.assertEqual(len(devs), 4)                 # the HBT is not an sg13_lv device
        self.assertIn(("xr.xl0.xm1", "p", "vt", "xr.n1"), devs)
        self.assertIn(("xr.xl1.xp1", "q", "xr.n1", "vt"), devs)   # d = B, g = A

    def test_port_count_mismatch_raises(self):
        subs = osc.subckts(CELL.replace("XL1 N1 Y VT VSS leaf", "XL1 N1 Y VT leaf"))
        with self.assertRaises(sl.BenchError):
            osc.lv_devices(subs, "top", "xr", {"x": "p", "y": "q", "vt": "vt", "vss": "0"})

    def test_largest_of_gs_and_gd_both_orders(self):
        t = np.linspace(0, 1e-9, 11)
        v = {"g1": np.full(11, 1.2), "d1": np.full(11, 0.1), "s1": np.zeros(11),
             "g2": np.full(11, 0.5), "d2": np.full(11, 0.4), "s2": np.full(11, -0.9)}
        v["g2"][7] = 0.6   # |Vgs| of device 2 reaches 1.5 V at t[7]
        devs = [("a", "d1", "g1", "s1"), ("b", "d2", "g2", "s2")]
        val, dev, at = osc.gate_channel_max(t, v, devs)
        self.assertAlmostEqual(val, 1.5)
        self.assertEqual(dev, "b")
        self.assertAlmostEqual(at, t[7])
        val2, dev2, _ = osc.gate_channel_max(t, v, devs[::-1])
        self.assertEqual((val2, dev2), (val, dev))

    def test_gate_below_channel_counts(self):
        t = np.linspace(0, 1e-9, 5)
        v = {"g": np.zeros(5), "d": np.full(5, 1.4), "s": np.full(5, 0.2)}
        self.assertAlmostEqual(osc.gate_channel_max(t, v, [("a", "d", "g", "s")])[0], 1.4)

    def test_start_excluded(self):
        t = np.linspace(0, 1e-9, 11)
        g = np.full(11, 1.0)
        g[0] = 2.0
        v = {"g": g, "d": np.zeros(11), "s": np.zeros(11)}
        self.assertAlmostEqual(osc.gate_channel_max(t, v, [("a", "d", "g", "s")], 0.05e-9)[0],
                               1.0)

    def test_missing_node_raises(self):
        t = np.linspace(0, 1e-9, 5)
        with self.assertRaises(sl.BenchError):
            osc.gate_channel_max(t, {"g": np.zeros(5)}, [("a", "d", "g", "s")])

    def test_no_device_raises(self):
        with self.assertRaises(sl.BenchError):
            osc.gate_channel_max(np.linspace(0, 1e-9, 5), {}, [])

    def test_ground_node(self):
        t = np.linspace(0, 1e-9, 5)
        v = {"g": np.full(5, 0.9), "d": np.full(5, 0.3)}
        self.assertAlmostEqual(osc.gate_channel_max(t, v, [("a", "d", "g", "0")])[0], 0.9)


class Drift(unittest.TestCase):
    def test_sign_and_scale(self):
        self.assertAlmostEqual(osc.drift_pct(3.0e9, 2.97e9, 3.0e9), -1.0)
        self.assertAlmostEqual(osc.drift_pct(2.97e9, 3.0e9, 3.0e9), 1.0)

    def test_bad_input_raises(self):
        with self.assertRaises(sl.BenchError):
            osc.drift_pct(3.0e9, 0.0, 3.0e9)
        with self.assertRaises(TypeError):
            osc.drift_pct(3.0e9, 3.0e9, None)


class Sizing(unittest.TestCase):
    def test_nominal_curve(self):
        self.assertGreater(osc.f_nom(0, 0.85), osc.f_nom(0, 0.35))   # Kv positive
        self.assertGreater(osc.f_nom(0), osc.f_nom(15))               # band 15 slowest

    def test_point_lines_scale_the_period(self):
        lines = osc.point_lines(1, 2, 0.85, 1.2, prev=(0, 0.35))
        scale = [x for x in lines if x.startswith("let p = $perv")]
        self.assertEqual(len(scale), 1)
        r = float(scale[0].split("*")[1])
        self.assertAlmostEqual(r, osc.f_nom(0, 0.35) / osc.f_nom(2, 0.85), places=5)
        self.assertFalse(any(x.startswith("let p = $perv")
                             for x in osc.point_lines(1, 2, 0.85, 1.2, prev=(2, 0.85))))


if __name__ == "__main__":
    unittest.main()
