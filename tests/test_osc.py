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
              tb_shift=0.0, lo=0.0, hi=None):
        x = crossings_of(f, osc.SETTLE + osc.WIN1 + osc.WIN2 + 1)
        ta = x[osc.SETTLE - 1]
        tb = x[osc.SETTLE - 1 + osc.WIN1] + tb_shift
        tc = x[osc.SETTLE - 1 + osc.WIN1 + osc.WIN2]
        st = st if st is not None else 1 / (f * 60)
        hi = hi if hi is not None else tc + 0.5 / f
        return osc.judge_point(0, 0.6, ta, tb, tc, dmax, dmin, kmax, kmin, icc, st, lo, hi)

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
            osc.judge_point(0, 0.6, 2e-9, 1e-9, 3e-9, 0.3, -0.3, 0.2, -0.2, -0.01, 1e-13,
                            0.0, 4e-9)

    def test_windows_past_the_segment_raise(self):
        # the last crossing at or after the next band change belongs to another band
        f = 3.0e9
        tc = 0.3e-9 + (osc.SETTLE - 1 + osc.WIN1 + osc.WIN2) / f
        self.assertGreater(self.point(f, hi=tc + 1e-13)[0], 0)
        with self.assertRaises(sl.BenchError):
            self.point(f, hi=tc)
        with self.assertRaises(sl.BenchError):
            self.point(f, hi=tc - 0.4 / f)

    def test_windows_before_the_segment_raise(self):
        # crossings before the band's own change (lo) belong to the band before it
        f = 3.0e9
        ta = 0.3e-9 + (osc.SETTLE - 1) / f
        self.assertGreater(self.point(f, lo=ta)[0], 0)
        with self.assertRaises(sl.BenchError):
            self.point(f, lo=ta + 1e-13)

    def test_small_swing_raises(self):
        with self.assertRaises(sl.BenchError):
            self.point(3.0e9, dmax=0.05, dmin=-0.3)
        with self.assertRaises(sl.BenchError):
            self.point(3.0e9, dmax=0.3, dmin=-0.05)

    def test_too_few_points_a_cycle_raises(self):
        with self.assertRaises(sl.BenchError):
            self.point(3.0e9, st=1 / (3.0e9 * 40))

    def test_parse_garbled_and_missing(self):
        pts = [(0, 0.35)]
        with self.assertRaises(sl.BenchError):
            osc.parse("pt 0 0 0.35 1e-9 2e-9\n", pts)            # short line
        with self.assertRaises(sl.BenchError):
            osc.parse("pt 0 0 0.35 x 2 3 4 5 6 7 8 9 10 11\n", pts)    # unparsed value
        with self.assertRaises(sl.BenchError):
            osc.parse("nothing here\n", pts)                    # no measurement line

    def test_parse_reads_lines_by_index(self):
        f, g = 3.2e9, 2.5e9
        lines = []
        for i, (fr, lo) in enumerate(((f, 0.0), (g, 4e-9))):
            x = crossings_of(fr, 12, t0=lo + 0.1e-9)
            ta, tb, tc = x[2], x[2 + osc.WIN1], x[2 + osc.WIN1 + osc.WIN2]
            lines.append(f"pt {i} 3 0.85 {ta:.6e} {tb:.6e} {tc:.6e} 0.27 -0.27 0.2 -0.2 "
                         f"-0.018 {1 / (f * 55):.6e} {lo:.6e} {tc + 0.5 / fr:.6e}")
        out = "\n".join(lines[::-1])          # the order of the lines does not matter
        (f0, *_), (f1, *_) = osc.parse(out, [(3, 0.85), (4, 0.85)])
        self.assertAlmostEqual(f0 / f, 1.0, places=5)
        self.assertAlmostEqual(f1 / g, 1.0, places=5)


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


MAIN = [(b, vt) for b in range(16) for vt in osc.VTS if b in osc.MID_BANDS or vt != 0.6]


class Sizing(unittest.TestCase):
    def test_nominal_curve(self):
        self.assertGreater(osc.f_nom(0, 0.85), osc.f_nom(0, 0.35))   # Kv positive
        self.assertGreater(osc.f_nom(0), osc.f_nom(15))               # band 15 slowest

    def test_plan_holds_every_point_once(self):
        temps = [None] * len(MAIN) + [-40.0, 125.0]
        runs = osc.plan(MAIN + [(6, 0.6)] * 2, temps)
        got = sorted(i for _, _, segs in runs for i, _ in segs)
        self.assertEqual(got, list(range(len(MAIN) + 2)))
        for vt, temp, segs in runs:
            for i, b in segs:
                self.assertEqual((MAIN + [(6, 0.6)] * 2)[i], (b, vt))
                self.assertEqual(temps[i], temp)

    def test_plan_first_run_alone_and_spread(self):
        runs = osc.plan(MAIN)
        self.assertEqual(len(runs[0][2]), 1)
        for vt, _, segs in runs:
            fs = [osc.f_nom(b, vt) for _, b in segs]
            self.assertLessEqual(max(fs) / min(fs), osc.GROUP_SPREAD)
        self.assertLess(len(runs), len(MAIN) / 2)        # runs hold several bands

    def test_plan_calibrates_on_band_0_at_the_low_end(self):
        # the first run is sized from f_nom alone: band 0 at VT 0.35 V (ff_cold there is
        # 1.27 x f_nom, inside FAST); band 0 at 0.6 V would be 1.30 x, at FAST's edge
        vt, _, segs = osc.plan(MAIN)[0]
        self.assertEqual((segs[0][1], vt), (0, 0.35))

    def test_plan_kv_bands_start_their_runs(self):
        # every point of bands 0, 5, 10, 15 is its run's first: timed alike at each VT
        firsts = {(segs[0][1], vt) for vt, _, segs in osc.plan(MAIN)}
        for b in osc.KV_BANDS:
            for vt in osc.VTS:
                self.assertIn((b, vt), firsts)
        later = {(b, vt) for vt, _, segs in osc.plan(MAIN) for _, b in segs[1:]}
        self.assertFalse(later & {(b, vt) for b in osc.KV_BANDS for vt in osc.VTS})

    def test_plan_own_temperature_runs_last_and_alone(self):
        runs = osc.plan([(6, 0.6), (5, 0.6), (6, 0.6)], [None, 125.0, None])
        self.assertEqual(runs[-1], (0.6, 125.0, [(1, 5)]))
        self.assertTrue(all(t is None for _, t, _ in runs[:-1]))

    def test_run_lines_scale_the_period(self):
        run = (0.85, None, [(3, 2), (4, 3)])
        lines = osc.run_lines(run, 1.2, (7, 0, 0.35, None), 27.0)
        st = [x for x in lines if x.startswith("let st = $pv7")]
        self.assertEqual(len(st), 1)
        fastest = osc.f_nom(0, 0.35) / osc.f_nom(2, 0.85)      # band 2's period / band 0's
        self.assertAlmostEqual(float(st[0].split("*")[1]), fastest / (osc.PTS * osc.MARGIN),
                               places=6)
        t1 = [x for x in lines if x.startswith("let t1 = $pv7")]
        want = fastest * osc.LEN_MARGIN * (osc.SETTLE + osc.WIN1 + osc.WIN2 + osc.TAIL)
        self.assertAlmostEqual(float(t1[0].split("*")[1]) / want, 1.0, places=4)
        # the band bits: 2 = 0010 then 3 = 0011: only B0 changes, at t1
        b0 = [x for x in lines if x.startswith("alter @vb0[pwl]")][0]
        self.assertIn("0 0.0 $&t1 0.0 $&e1 1.2 $&t2 1.2", b0)
        b1 = [x for x in lines if x.startswith("alter @vb1[pwl]")][0]
        self.assertIn("0 1.2 $&t1 1.2 $&e1 1.2 $&t2 1.2", b1)
        # the second band's windows open after its change
        self.assertIn(f"meas tran ta1 when d=0 rise={osc.SETTLE_SWITCH} td=$&t1", lines)

    def test_first_run_must_be_one_point(self):
        with self.assertRaises(sl.BenchError):
            osc.run_lines((0.6, None, [(0, 0), (1, 1)]), 1.2, None, 27.0)

    def test_temperature_run_sized_from_its_own_band(self):
        pts = [(0, 0.6), (6, 0.6), (15, 0.6), (6, 0.6)]
        text = osc.deck("H", "N", osc.plan(pts, [None, None, None, -40.0]),
                        dict(vdd=1.2, vcc=1.5, temp=27.0))
        tail = text[text.index("option temp=-40.0"):]
        self.assertIn("let st = $pv1 *", tail)          # point 1 is band 6 at 0.6 V
        per = 1 / (1 + osc.DRIFT_TC * (-40.0 - 27.0))   # colder: faster, shorter period
        st = float(tail.split("let st = $pv1 *")[1].split()[0])
        self.assertAlmostEqual(st, per / (osc.PTS * osc.MARGIN), places=6)


if __name__ == "__main__":
    unittest.main()
