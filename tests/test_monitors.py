"""Tests of bench/monitors.py's measurements (no simulator: ngspice's part is replaced by
signals with a known answer)."""
import sys
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import monitors as m  # noqa: E402
import spicelib as sl  # noqa: E402


class Threshold(unittest.TestCase):
    def test_rising(self):
        lv = [0.80 + 0.01 * k for k in range(10)]
        fl = [0] * 6 + [1] * 4                      # changes between 0.85 and 0.86
        self.assertAlmostEqual(m.threshold(lv, fl), 0.855, places=12)

    def test_falling_and_sense(self):
        lv = [0.50 - 0.01 * k for k in range(10)]   # 0.50 .. 0.41
        fl = [0] * 3 + [1] * 7                      # changes between 0.48 and 0.47
        self.assertAlmostEqual(m.threshold(lv, fl), 0.475, places=12)
        inv = [1 - f for f in fl]                   # the other sense: the same level
        self.assertAlmostEqual(m.threshold(lv, inv), 0.475, places=12)

    def test_chatter_bracket(self):
        lv = list(range(10))
        fl = [0, 0, 0, 0, 1, 0, 1, 1, 1, 1]         # first change at 4 (from 3), last at 6
        self.assertAlmostEqual(m.threshold(lv, fl, max_span=3), 4.5)
        with self.assertRaises(sl.BenchError):
            m.threshold(lv, fl, max_span=2)

    def test_bracket(self):
        lv = [0.30 + 0.001 * k for k in range(8)]
        fl = [1, 1, 1, 0, 1, 0, 0, 0]               # reads either way at 0.303 to 0.304
        lo, hi = m.bracket(lv, fl)
        self.assertAlmostEqual(lo, 0.302)
        self.assertAlmostEqual(hi, 0.305)
        lo, hi = m.bracket(lv[::-1], fl[::-1])      # the same sweep falling
        self.assertAlmostEqual(lo, 0.305)
        self.assertAlmostEqual(hi, 0.302)

    def test_bad_inputs(self):
        with self.assertRaises(sl.BenchError):
            m.threshold([1, 2, 3], [0, 0, 0])       # never changes
        with self.assertRaises(sl.BenchError):
            m.threshold([1, 3, 2], [0, 1, 1])       # not monotonic
        with self.assertRaises(sl.BenchError):
            m.threshold([1, 2, 3], [0, 2, 1])       # garbled flag
        with self.assertRaises(sl.BenchError):
            m.threshold([1, 2, 3], [0, 1])          # lengths differ
        with self.assertRaises(sl.BenchError):
            m.threshold([1], [0])


class Crossing(unittest.TestCase):
    def test_ramp(self):
        t = np.linspace(0, 1e-9, 11)
        v = t * 1.2e9                               # 0 to 1.2 V
        self.assertAlmostEqual(m.first_crossing(t, v, 0.6, 0, 1e-9), 0.5e-9, delta=1e-15)
        self.assertAlmostEqual(m.first_crossing(t, v, 0.3, 0, 1e-9), 0.25e-9, delta=1e-15)

    def test_falling_and_missing(self):
        t = np.linspace(0, 1e-9, 11)
        v = 1.2 - t * 1.2e9
        self.assertAlmostEqual(m.first_crossing(t, v, 0.6, 0, 1e-9, rising=False), 0.5e-9,
                               delta=1e-15)
        with self.assertRaises(sl.BenchError):
            m.first_crossing(t, v, 0.6, 0, 1e-9, rising=True)
        with self.assertRaises(sl.BenchError):
            m.first_crossing(t, v, 0.6, 2e-9, 3e-9)


class Reads(unittest.TestCase):
    def test_levels(self):
        t = np.array([0, 1, 1.001, 2, 2.001, 3]) * 1e-9
        v = np.array([0, 0, 1.2, 1.2, 0, 0])
        self.assertEqual(m._edges_read(t, v, 1.2, [0.5e-9, 1.5e-9, 2.5e-9]), [0, 1, 0])
        with self.assertRaises(sl.BenchError):
            m._edges_read(t, v, 1.2, [4e-9])


class Staircase(unittest.TestCase):
    def test_level_at_each_edge(self):
        lv = [0.30, 0.31, 0.35, 0.20]
        slot = m.VTMON_SETTLE + m.T_REF
        pts = m.staircase_pwl(lv, slot)
        ts = [p[0] for p in pts]
        vs = [p[1] for p in pts]
        self.assertTrue(all(b > a for a, b in zip(ts, ts[1:])))
        for k, want in enumerate(lv):
            # the clock edge of slot k, after the settling time, sees level k
            self.assertAlmostEqual(np.interp(k * slot + m.VTMON_SETTLE, ts, vs), want)
            # and so does the read at the end of the slot
            self.assertAlmostEqual(np.interp((k + 1) * slot - m.VTMON_READ, ts, vs), want)
        # the next level is not there before its slot starts
        self.assertAlmostEqual(np.interp(2 * slot - 1e-12, ts, vs), lv[1])


class Pulses(unittest.TestCase):
    def test_up_and_dn(self):
        up = m.pmon_pulses("up", [1.2e-9])[-1]
        ur, uf, dr, df = up
        self.assertAlmostEqual(uf - ur, 1.2e-9)          # UP high for the width
        self.assertAlmostEqual(ur, m.PFD_TU)
        self.assertAlmostEqual(df, uf)                   # both fall together
        self.assertAlmostEqual(df - dr, m.PFD_OVL)
        dn = m.pmon_pulses("dn", [1.7e-9])[-1]
        ur, uf, dr, df = dn
        self.assertAlmostEqual(dr, -1.7e-9)              # DN rises before REF's edge
        self.assertAlmostEqual(df, uf)
        self.assertAlmostEqual(uf - ur, m.PFD_OVL)
        self.assertEqual(len(m.pmon_pulses("up", [1e-9, 2e-9])), m.PMON_QUIET + 2)
        st = m.pmon_pulses("stuck", [0.0] * 3)[m.PMON_QUIET:]
        self.assertEqual(st[0], (m.PFD_TU, None, None, None))   # rises, never falls
        self.assertEqual(st[1:], [(None, None, None, None)] * 2)


def fake_vtmon(thr, hyst, sense):
    """A vtmon_run stand-in: comparators with thresholds `thr` (V), hysteresis `hyst` (V)
    and state, flag = 1 above (rising sense) or below the level."""
    def run(wd, name, hdr, net, vdd, levels):
        out = {}
        for f in ("hi", "chi", "clo", "lo"):
            above = False
            fl = []
            for v in levels:
                if v > thr[f] + hyst / 2:
                    above = True
                elif v < thr[f] - hyst / 2:
                    above = False
                up = sense[f]
                fl.append(1 if above == up else 0)
            out[f] = fl
        return out
    return run


class Vtmon(unittest.TestCase):
    THR = {"hi": 0.8413, "chi": 0.7437, "clo": 0.4568, "lo": 0.3651}

    def test_thresholds_offsets(self):
        with mock.patch.object(m, "vtmon_run", fake_vtmon(self.THR, 0.0, m.VT_RISING)):
            r = m.vtmon_thresholds(None, None, None, 1.2)
        tg = m.vtmon_targets(1.2)
        for f, want in self.THR.items():
            self.assertAlmostEqual(r[f][0], want, delta=1.1e-3)
            self.assertAlmostEqual(r[f][1], want - tg[f], delta=1.1e-3)
            self.assertAlmostEqual(r[f][2], 0.0, delta=2.1e-3)
        # unequal offsets keep their signs: hi above its target, chi below
        self.assertGreater(r["hi"][1], 0.01)
        self.assertLess(r["chi"][1], -0.005)

    def test_hysteresis(self):
        with mock.patch.object(m, "vtmon_run", fake_vtmon(self.THR, 4e-3, m.VT_RISING)):
            r = m.vtmon_thresholds(None, None, None, 1.2)
        for f, want in self.THR.items():
            self.assertAlmostEqual(r[f][0], want, delta=1.1e-3)
            self.assertAlmostEqual(r[f][2], 4e-3, delta=2.1e-3)

    def test_wide_hysteresis(self):
        # up to HYST_ROOM_MV + FINE_MARGIN_MV - FINE_MV (7 mV) is measured whatever the grid
        with mock.patch.object(m, "vtmon_run", fake_vtmon(self.THR, 7e-3, m.VT_RISING)):
            r = m.vtmon_thresholds(None, None, None, 1.2)
        for f, want in self.THR.items():
            self.assertAlmostEqual(r[f][0], want, delta=1.1e-3)
            self.assertAlmostEqual(r[f][2], 7e-3, delta=2.1e-3)
        # far beyond it the falling sweep finds no change: an error, not a figure
        with mock.patch.object(m, "vtmon_run", fake_vtmon(self.THR, 20e-3, m.VT_RISING)):
            with self.assertRaises(sl.BenchError):
                m.vtmon_thresholds(None, None, None, 1.2)

    def test_targets_scale_with_vdd(self):
        self.assertAlmostEqual(m.vtmon_targets(1.14)["hi"], 0.83 * 0.95)
        self.assertAlmostEqual(m.vtmon_targets(1.26)["lo"], 0.37 * 1.05)

    def test_wrong_sense_raises(self):
        swapped = {f: not s for f, s in m.VT_RISING.items()}
        with mock.patch.object(m, "vtmon_run", fake_vtmon(self.THR, 0.0, swapped)):
            with self.assertRaises(sl.BenchError):
                m.vtmon_thresholds(None, None, None, 1.2)

    def test_out_of_window_raises(self):
        far = dict(self.THR, hi=0.95)               # 120 mV above its target
        with mock.patch.object(m, "vtmon_run", fake_vtmon(far, 0.0, m.VT_RISING)):
            with self.assertRaises(sl.BenchError):
                m.vtmon_thresholds(None, None, None, 1.2)


def fake_pmon(thr, flag, stuck=None):
    """A pmon_run stand-in: LATE read 1 for values above thr, rising `flag` after the edge;
    in the stuck run, the readings `stuck` (all late when not given)."""
    def run(wd, name, hdr, net, vdd, kind, values):
        edges = [3 * m.T_REF + k * m.T_REF for k in range(m.PMON_QUIET + len(values))]
        if kind == "stuck":
            reads = [0] * m.PMON_QUIET + (list(stuck) if stuck else [1] * len(values))
            t = np.arange(0, edges[-1] + m.T_REF + 1e-9, 10e-12)
            return t, np.zeros_like(t), reads, edges
        reads = [0] * m.PMON_QUIET + [1 if v > thr[kind] else 0 for v in values]
        t = np.arange(0, edges[-1] + m.T_REF + 1e-9, 10e-12)
        late = np.zeros_like(t)
        for e, r in zip(edges, reads):
            if r:
                late[(t >= e + flag[kind]) & (t < e + m.T_REF + flag[kind])] = vdd
        return t, late, reads, edges
    return run


class Pmon(unittest.TestCase):
    def test_thresholds_and_worst_flag(self):
        thr = {"up": 1.523e-9, "dn": 1.861e-9}
        for fl in ({"up": 1.8e-9, "dn": 0.3e-9}, {"up": 0.3e-9, "dn": 1.8e-9}):
            with mock.patch.object(m, "pmon_run", fake_pmon(thr, fl)):
                r = m.pmon_late(None, None, None, 1.2)
            self.assertAlmostEqual(r["late_up_ns"], 1.523, delta=0.006)
            self.assertAlmostEqual(r["late_dn_ns"], 1.861, delta=0.006)
            self.assertAlmostEqual(r["flag_ns"], 1.8, delta=0.02)   # the larger, either order

    def test_stuck_count(self):
        thr, fl = {"up": 1.5e-9, "dn": 1.5e-9}, {"up": 1e-9, "dn": 1e-9}
        with mock.patch.object(m, "pmon_run", fake_pmon(thr, fl)):
            self.assertEqual(m.pmon_late(None, None, None, 1.2)["stuck_up_late"], m.PMON_STUCK)
        with mock.patch.object(m, "pmon_run", fake_pmon(thr, fl, stuck=[1, 0, 0, 1])):
            self.assertEqual(m.pmon_stuck_up(None, None, None, 1.2), 2)

    def test_late_in_quiet_cycles_raises(self):
        def run(wd, name, hdr, net, vdd, kind, values):
            t, late, reads, edges = fake_pmon({"up": 1.5e-9, "dn": 1.5e-9},
                                              {"up": 1e-9, "dn": 1e-9})(
                wd, name, hdr, net, vdd, kind, values)
            reads[0] = 1                             # LATE set by a lock-like cycle
            return t, late, reads, edges
        with mock.patch.object(m, "pmon_run", run):
            with self.assertRaises(sl.BenchError):
                m.pmon_late(None, None, None, 1.2)

    def test_never_late_raises(self):
        with mock.patch.object(m, "pmon_run", fake_pmon({"up": 9e-9, "dn": 9e-9},
                                                         {"up": 1e-9, "dn": 1e-9})):
            with self.assertRaises(sl.BenchError):
                m.pmon_late(None, None, None, 1.2)


class Rccal(unittest.TestCase):
    def test_parse(self):
        out = ("trip_c0 = 2.0e-07\ntrip_c8 = 3.7e-07\ntrip_c15 = 5.3e-07\n")
        with mock.patch.object(sl, "run", return_value=out):
            r = m.rccal_trips(None, "h", "n", 1.2, (0, 8, 15))
        off = (m.RC_START + m.T_EDGE / 2) * 1e9
        self.assertAlmostEqual(r[0], 200 - off)
        self.assertAlmostEqual(r[8], 370 - off)
        self.assertAlmostEqual(r[15], 530 - off)

    def test_missing_or_bad(self):
        with mock.patch.object(sl, "run", return_value="trip_c0 = 2.0e-07\n"):
            with self.assertRaises(sl.BenchError):
                m.rccal_trips(None, "h", "n", 1.2, (0, 8))
        with mock.patch.object(sl, "run", return_value="trip_c0 = 5.0e-08\n"):
            with self.assertRaises(sl.BenchError):       # before START: not a trip
                m.rccal_trips(None, "h", "n", 1.2, (0,))
        with self.assertRaises(sl.BenchError):
            m.rccal_trips(None, "h", "n", 1.2, (16,))
        with self.assertRaises(sl.BenchError):
            m.rccal_trips(None, "h", "n", 1.2, ())

    def test_deck_codes(self):
        d = m.rccal_deck("h", "n", 1.2, (5,))             # 0101: bits 0 and 2 high
        self.assertIn("alter vrc0 dc = 1.2", d)
        self.assertIn("alter vrc1 dc = 0.0", d)
        self.assertIn("alter vrc2 dc = 1.2", d)
        self.assertIn("alter vrc3 dc = 0.0", d)


if __name__ == "__main__":
    unittest.main()
