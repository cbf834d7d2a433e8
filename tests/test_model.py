"""Tests of the model bench's own measurements (model/measure.py, model/linear.py, model/fit.py).

Each measurement gets a signal with a known answer, tight enough to catch a factor of 2, a
swapped edge or a swapped sign, and a missing or garbled input, which must raise.
"""
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import linear  # noqa: E402
import fit  # noqa: E402
import curve  # noqa: E402
import spicelib as sl  # noqa: E402


class DivEdges(unittest.TestCase):
    def test_known_crossings(self):
        # theta = 0.5 + t / 10 ns: crossings at 5, 15, 25 ns
        t = np.linspace(0, 30e-9, 301)
        th = 0.5 + t / 10e-9
        edges, first = measure.div_edges(t, th)
        self.assertEqual(first, 1)
        np.testing.assert_allclose(edges, [5e-9, 15e-9, 25e-9], atol=1e-15)

    def test_interpolates_between_points(self):
        t = np.array([0.0, 1e-9, 2e-9])
        th = np.array([0.2, 0.6, 1.4])          # crossing 1 at 1.5 ns
        edges, _ = measure.div_edges(t, th)
        self.assertAlmostEqual(edges[0], 1.5e-9, delta=1e-18)

    def test_two_integers_in_one_step(self):
        t = np.array([0.0, 1.0])
        th = np.array([0.5, 2.5])
        edges, _ = measure.div_edges(t, th)
        np.testing.assert_allclose(edges, [0.25, 0.75])

    def test_garbled(self):
        with self.assertRaises(measure.MeasureError):
            measure.div_edges([0, 1, 2], [0, 1])
        with self.assertRaises(measure.MeasureError):
            measure.div_edges([0, 1, 2], [0.0, 2.0, 1.0])      # theta falls
        with self.assertRaises(measure.MeasureError):
            measure.div_edges([0, 2, 1], [0.0, 1.0, 2.0])      # time falls

    def test_repeated_time_point(self):
        # ngspice writes a breakpoint's time twice: the later sample stands
        edges, _ = measure.div_edges([0.0, 1.0, 1.0, 2.0], [0.5, 0.9, 0.9, 1.3])
        self.assertAlmostEqual(edges[0], 1.25)
        with self.assertRaises(measure.MeasureError):
            measure.div_edges([0, 1], [0.0, float("nan")])
        with self.assertRaises(measure.MeasureError):
            measure.div_edges([], [])


class EdgeErrors(unittest.TestCase):
    def test_sign_and_pairing(self):
        ref = [0.0, 10.0, 20.0]
        div = [1.0, 12.0, 19.0]
        np.testing.assert_allclose(measure.edge_errors(ref, div), [1.0, 2.0, -1.0])
        # swapped: the sign turns
        np.testing.assert_allclose(measure.edge_errors(div, ref), [-1.0, -2.0, 1.0])

    def test_empty(self):
        with self.assertRaises(measure.MeasureError):
            measure.edge_errors([], [1.0])


class RunningMean(unittest.TestCase):
    def test_known(self):
        np.testing.assert_allclose(measure.running_mean([1, 2, 3, 4], 2), [1.5, 2.5, 3.5])
        np.testing.assert_allclose(measure.running_mean([4, 0, 0, 0], 4), [1.0])

    def test_too_short(self):
        with self.assertRaises(measure.MeasureError):
            measure.running_mean([1, 2], 3)


def _step_case(tail, k_step=150, n_edges=500, pre_level=0.5e-9, T=10e-9):
    """Edges every T; e = pre_level before the step, then pre_level + tail(t - t_step)."""
    ref = np.arange(n_edges) * T
    t_step = ref[k_step]
    e = np.full(n_edges, pre_level)
    after = np.arange(n_edges) >= k_step
    e[after] = pre_level + tail(ref[after] - t_step)
    return ref, e, k_step, t_step


class StepError(unittest.TestCase):
    def test_exponential_tail(self):
        # e - pre = 1 ns exp(-t / 300 ns): at 1.5 us the mean ending there covers 1.19 to
        # 1.5 us, mean = 1 ns * sum(exp(-t_k/300ns))/32
        tau = 300e-9
        ref, e, k, ts = _step_case(lambda t: 1e-9 * np.exp(-t / tau))
        fig, pre, final = measure.step_error(ref, e, k, ts)
        tk = np.arange(150 - 31, 151) * 10e-9     # edges k_step + 119 .. + 150
        want = 1e-9 * np.mean(np.exp(-tk / tau))
        self.assertAlmostEqual(fig, want, delta=want * 1e-6)
        self.assertAlmostEqual(pre, 0.5e-9, delta=1e-18)
        self.assertLess(abs(final), fig)

    def test_sign_does_not_hide(self):
        # a negative tail gives the same figure (magnitude)
        ref, e, k, ts = _step_case(lambda t: -20e-12 * np.ones_like(t))
        fig, _, final = measure.step_error(ref, e, k, ts)
        self.assertAlmostEqual(fig, 20e-12, delta=1e-18)
        self.assertAlmostEqual(final, -20e-12, delta=1e-18)

    def test_worst_in_window_not_before(self):
        # a big error at 1.0 us (outside) and a smaller one at 2.0 us (inside)
        def tail(t):
            y = np.zeros_like(t)
            y[(t > 0.95e-6) & (t < 1.05e-6)] = 1e-9
            y[(t > 1.95e-6) & (t < 2.35e-6)] = 30e-12     # 40 edges: one full 32-cycle mean
            return y
        ref, e, k, ts = _step_case(tail)
        fig, _, _ = measure.step_error(ref, e, k, ts)
        self.assertAlmostEqual(fig, 30e-12, delta=1e-18)

    def test_worst_either_order(self):
        # two excursions inside the window, 30 ps and 50 ps, in both orders: 50 ps each time
        def tail(a, b):
            def f(t):
                y = np.zeros_like(t)
                y[(t > 1.6e-6) & (t < 2.0e-6)] = a
                y[(t > 2.3e-6) & (t < 2.7e-6)] = b
                return y
            return f
        for a, b in ((30e-12, -50e-12), (-50e-12, 30e-12)):
            ref, e, k, ts = _step_case(tail(a, b))
            fig, _, _ = measure.step_error(ref, e, k, ts)
            self.assertAlmostEqual(fig, 50e-12, delta=1e-18)

    def test_moved_edges_are_not_pre_step(self):
        # the moved edge k_step lies before t_step (a +0.9 step moves it 9 ns earlier): it
        # must not enter the pre-step mean
        ref, e, k, ts = _step_case(lambda t: np.zeros_like(t))
        ref = ref.copy()
        ref[k:] -= 9e-9
        e = e.copy()
        e[k] = 9e-9
        _, pre, _ = measure.step_error(ref, e, k, ts)
        self.assertAlmostEqual(pre, 0.5e-9, delta=1e-18)

    def test_short_run_raises(self):
        ref, e, k, ts = _step_case(lambda t: np.zeros_like(t), n_edges=300)
        with self.assertRaises(measure.MeasureError):
            measure.step_error(ref, e, k, ts)

    def test_no_pre_window_raises(self):
        ref, e, _, _ = _step_case(lambda t: np.zeros_like(t))
        with self.assertRaises(measure.MeasureError):
            measure.step_error(ref, e, 10, ref[10])

    def test_slip(self):
        self.assertTrue(measure.slipped(10e-9))
        self.assertTrue(measure.slipped(-10e-9))
        self.assertFalse(measure.slipped(3e-12))


class MeanFreq(unittest.TestCase):
    def test_known(self):
        t = np.linspace(0, 1e-6, 11)
        x = 3e9 * t
        self.assertAlmostEqual(measure.mean_freq(t, x, 0.1e-6, 0.9e-6), 3e9, delta=1)

    def test_outside(self):
        with self.assertRaises(measure.MeasureError):
            measure.mean_freq([0, 1], [0, 1], -1, 0.5)


class Linear(unittest.TestCase):
    VALS = (9e3, 30e-12, 1e-12, 2e3, 1e-12)

    def test_second_order_limit(self):
        # C2, C3 negligible and R3 small: H = (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2)
        icp, kv, n, r1, c1 = 125e-6, 500e6, 29.6, 9e3, 30e-12
        k = icp * kv / n
        wn = np.sqrt(k / c1)
        zeta = r1 * c1 * wn / 2
        bw_want = wn / (2 * np.pi) * np.sqrt(1 + 2 * zeta**2 + np.sqrt((1 + 2 * zeta**2)**2 + 1))
        bw, pk = linear.bw_peak(icp, kv, n, r1, c1, 1e-18, 1.0, 1e-18)
        self.assertAlmostEqual(bw / bw_want, 1.0, delta=0.005)
        self.assertGreater(pk, 0.0)

    def test_gain_moves_bandwidth(self):
        bw1, _ = linear.bw_peak(125e-6, 500e6, 29.6, *self.VALS)
        bw2, _ = linear.bw_peak(250e-6, 500e6, 29.6, *self.VALS)
        self.assertGreater(bw2 / bw1, 1.5)
        # the ratio N lowers it, in proportion with the gain
        bw3, _ = linear.bw_peak(250e-6, 500e6, 59.2, *self.VALS)
        self.assertAlmostEqual(bw3 / bw1, 1.0, delta=1e-6)

    def test_parse(self):
        out = "junk\nlin lin0 1.43 4.58e6\n"
        self.assertEqual(linear.parse(out, "lin0"), (4.58e6, 1.43))
        with self.assertRaises(ValueError):
            linear.parse("lin lin0 1.43 nan\n", "lin0")
        with self.assertRaises(ValueError):
            linear.parse("lin lin1 1.43 4e6\n", "lin0")
        with self.assertRaises(ValueError):
            linear.parse("lin lin0 1.43 x\n", "lin0")


class Curve(unittest.TestCase):
    """model/curve.py: the monotone cubic through the ring's period points."""

    def test_line_is_exact(self):
        y = [300 - 40 * k * 0.15 for k in range(9)]
        m = curve.slopes(y, 0.15)
        for s in m:
            self.assertAlmostEqual(s, -40, places=9)
        self.assertAlmostEqual(curve.at(y, m, 0.15, 0.37), 300 - 40 * 0.37, places=9)

    def test_through_points_and_held(self):
        y = [290, 288, 280, 266, 257, 254, 253.5, 253.2, 253]
        m = curve.slopes(y, 0.15)
        for k, v in enumerate(y):
            self.assertAlmostEqual(curve.at(y, m, 0.15, 0.15 * k), v, places=9)
        self.assertAlmostEqual(curve.at(y, m, 0.15, -0.3), 290, places=9)
        self.assertAlmostEqual(curve.at(y, m, 0.15, 2.0), 253, places=9)

    def test_monotone_and_slope_continuous(self):
        # a knee: steep, then flat (ss_cold's shape); no rise anywhere, and the slope on
        # either side of a grid point agrees, where straight segments would differ by 3 x
        y = [334, 331, 323, 310, 299, 293, 292, 291.5, 291]
        h = 0.1425
        m = curve.slopes(y, h)
        xs = [i * 0.001 for i in range(1141)]
        v = [curve.at(y, m, h, x) for x in xs]
        self.assertTrue(all(b <= a + 1e-12 for a, b in zip(v, v[1:])))
        k = 4 * h
        left = (curve.at(y, m, h, k) - curve.at(y, m, h, k - 1e-4)) / 1e-4
        right = (curve.at(y, m, h, k + 1e-4) - curve.at(y, m, h, k)) / 1e-4
        self.assertAlmostEqual(left / right, 1.0, delta=0.01)
        seg_l, seg_r = (y[4] - y[3]) / h, (y[5] - y[4]) / h
        self.assertGreater(seg_l / seg_r, 1.5)        # the straight segments would step
        # the slope at the knee lies between the two segments' (a swapped mean would not)
        self.assertTrue(seg_l < m[4] < seg_r)

    def test_sign_change_gives_zero_slope(self):
        m = curve.slopes([1.0, 2.0, 1.0], 1.0)
        self.assertEqual(m[1], 0.0)

    def test_too_short(self):
        with self.assertRaises(ValueError):
            curve.slopes([1.0], 1.0)


class RingCvt(unittest.TestCase):
    """model/fit.py cvt_parse: the tuning port's capacitance per grid point."""

    def test_known(self):
        out = "cvt 1 6.1e-13\nnoise\ncvt 0 1.12e-12\n"
        self.assertEqual(fit.cvt_parse(out, 2), [1.12e-12, 6.1e-13])

    def test_missing_garbled_or_absurd(self):
        with self.assertRaises(sl.BenchError):
            fit.cvt_parse("cvt 0 1e-12\n", 2)                     # a point missing
        with self.assertRaises(sl.BenchError):
            fit.cvt_parse("cvt 0 1e-12\ncvt 1 x\n", 2)           # garbled
        with self.assertRaises(sl.BenchError):
            fit.cvt_parse("cvt 0 1e-12\ncvt 1 -1e-13\n", 2)      # negative: a sign error
        with self.assertRaises(sl.BenchError):
            fit.cvt_parse("", 1)

    def test_interpolation(self):
        f = dict(grid=[0.0, 0.6, 1.2], cvt=[1.2e-12, 0.6e-12, 0.4e-12])
        self.assertAlmostEqual(fit.ring_cvt(f, 0.3), 0.9e-12, delta=1e-16)
        self.assertAlmostEqual(fit.ring_cvt(f, 0.9), 0.5e-12, delta=1e-16)


class TrimParse(unittest.TestCase):
    """model/fit.py trim_parse: one TRIM3 TRIM2 sweep's four UP currents, in code order."""

    def _write(self, d, text):
        f = Path(d) / "trim_1.dat"
        f.write_text(text)
        return f

    def test_known(self):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            f = self._write(d, " 0.0 1.0e-04\n 1.2 1.1e-04\n 0.0 1.2e-04\n 1.2 1.3e-04\n")
            self.assertEqual(fit.trim_parse(f, 1), [1.0e-4, 1.1e-4, 1.2e-4, 1.3e-4])

    def test_missing_short_or_garbled(self):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(sl.BenchError):
                fit.trim_parse(Path(d) / "trim_1.dat", 1)                   # no file
            f = self._write(d, " 0.0 1.0e-04\n 1.2 1.1e-04\n 0.0 1.2e-04\n")
            with self.assertRaises(sl.BenchError):
                fit.trim_parse(f, 1)                                        # a code missing
            f = self._write(d, " 0.0 1.0e-04\n 1.2 x\n 0.0 1.2e-04\n 1.2 1.3e-04\n")
            with self.assertRaises(sl.BenchError):
                fit.trim_parse(f, 1)                                        # garbled
            f = self._write(d, " 1.0e-04\n 1.1e-04\n 1.2e-04\n 1.3e-04\n")
            with self.assertRaises(sl.BenchError):
                fit.trim_parse(f, 1)                                        # no sweep column


class RingFit(unittest.TestCase):
    def _fit(self):
        grid = [k * 0.15 for k in range(9)]
        ta = [250 + 20 * v for v in grid]          # ps: band 0 slows as VT falls? any shape
        tb = [450 + 60 * v for v in grid]
        return dict(grid=grid, dv=0.15, ta=ta, tb=tb, w=[b / 15 for b in range(16)],
                    ma=curve.slopes(ta, 0.15), mb=curve.slopes(tb, 0.15))

    def test_form(self):
        f = self._fit()
        self.assertAlmostEqual(fit.ring_f(f, 0, 0.3), 1e12 / 256, delta=1)
        self.assertAlmostEqual(fit.ring_f(f, 15, 0.3), 1e12 / 468, delta=1)
        # halfway band: the mean period
        f["w"][7] = 0.5
        self.assertAlmostEqual(fit.ring_f(f, 7, 0.3), 1e12 / 362, delta=1)

    def test_kv_sign_and_size(self):
        f = self._fit()
        # period rises 20 ps/V at 256 ps: df/dV = -f * 20/256 per V
        kv = fit.ring_kv(f, 0, 0.6)
        want = -1e12 * 20 / 262**2
        self.assertAlmostEqual(kv / want, 1.0, delta=0.01)

    def _line(self, i, period, swing=0.4, skew=1.0):
        n1, n2 = fit.RISE[1] - fit.RISE[0], fit.RISE[2] - fit.RISE[1]
        ta = 1e-9
        tb = ta + n1 * period
        tc = tb + n2 * period * skew
        return f"pt {i} {ta:.9e} {tb:.9e} {tc:.9e} {swing}\n"

    def test_parse(self):
        pts = [(0, 0.6), (15, 0.6)]
        out = self._line(0, 300e-12) + self._line(1, 450e-12)
        fs = fit.ring_parse(out, pts)
        self.assertAlmostEqual(fs[0] / (1 / 300e-12), 1.0, delta=1e-9)
        self.assertAlmostEqual(fs[1] / (1 / 450e-12), 1.0, delta=1e-9)

    def test_parse_raises(self):
        pts = [(0, 0.6)]
        with self.assertRaises(sl.BenchError):
            fit.ring_parse("", pts)                                      # missing
        with self.assertRaises(sl.BenchError):
            fit.ring_parse("pt 0 1e-9 x 2e-9 0.4\n", pts)                # garbled
        with self.assertRaises(sl.BenchError):
            fit.ring_parse(self._line(0, 300e-12, skew=1.01), pts)       # not settled
        with self.assertRaises(sl.BenchError):
            fit.ring_parse(self._line(0, 300e-12, swing=0.05), pts)      # no swing
        with self.assertRaises(sl.BenchError):
            fit.ring_parse("pt 0 1.6e-9 1.0e-9 2.2e-9 0.4\n", pts)       # swapped edges


class LastingRise(unittest.TestCase):
    def test_known(self):
        t = np.arange(10.0)
        x = np.array([0, 1, 1, 0, 0, 1, 1, 1, 1, 1], dtype=float)
        self.assertAlmostEqual(measure.lasting_rise(t, x), 4.5)
        self.assertIsNone(measure.lasting_rise(t, 1 - x))
        self.assertEqual(measure.lasting_rise(t, np.ones(10)), 0.0)

    def test_bad(self):
        with self.assertRaises(measure.MeasureError):
            measure.lasting_rise([0.0], [1.0])


class PairByCount(unittest.TestCase):
    def test_offset_and_slip(self):
        ref = np.arange(10) * 10.0
        div = np.concatenate([[-8.0], ref[:5] + 1.0, ref[5:] + 11.0])   # one extra early edge
        # a slip after edge 4: the partner is a period later
        k, e = measure.pair_by_count(ref, div, 0.0)
        np.testing.assert_allclose(e, [1, 1, 1, 1, 1, 11, 11, 11, 11, 11])
        np.testing.assert_array_equal(k, np.arange(10))

    def test_sign(self):
        ref = np.arange(5) * 10.0
        _, e = measure.pair_by_count(ref, ref - 2.0, 20.0)
        np.testing.assert_allclose(e, -2.0)

    def test_empty(self):
        with self.assertRaises(measure.MeasureError):
            measure.pair_by_count([], [1.0], 0.0)


class Spread(unittest.TestCase):
    def _tri(self, depth=0.005, period=31.74e-6, bend=0.0):
        t = np.arange(0, 2 * period, 10e-9)
        ph = (t % period) / period
        tri = np.where(ph < 0.5, 2 * ph, 2 - 2 * ph)          # 0 -> 1 -> 0
        tri = tri + bend * np.sin(np.pi * tri)                # a bow inside each half
        f = 2.96e9 * (1 - depth * tri / (1 + 0 * bend))
        return t, f, period

    def test_depth(self):
        t, f, p = self._tri()
        depth, nonlin = measure.spread(t, f, p, 0.0, 2)
        self.assertAlmostEqual(depth, 0.5, delta=0.001)
        self.assertLess(nonlin, 0.5)

    def test_bow(self):
        t, f, p = self._tri(bend=0.05)
        _, nonlin = measure.spread(t, f, p, 0.0, 2)
        self.assertGreater(nonlin, 2.0)
        self.assertLess(nonlin, 8.0)

    def test_short(self):
        t, f, p = self._tri()
        with self.assertRaises(measure.MeasureError):
            measure.spread(t, f, p, 0.0, 3)

    def test_window_mean_freq(self):
        t = np.linspace(0, 1e-6, 1001)
        x = 3e9 * t + 1e6 * t**2 / 2 * 1e6
        fm = measure.window_mean_freq(t, x, np.array([0.5e-6]), 0.32e-6)
        want = 3e9 + 1e12 * (0.5e-6 - 0.16e-6)
        self.assertAlmostEqual(fm[0] / want, 1.0, delta=1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.window_mean_freq(t, x, np.array([0.1e-6]), 0.32e-6)

    def test_track_error(self):
        ref = np.arange(200) * 10e-9
        e = np.zeros(200)
        e[100:140] = 32e-12                         # a 32-cycle mean reaches 32 ps
        err = measure.track_error(ref, e, 0.0, 2e-6)
        self.assertGreater(err, 20e-12)
        self.assertLess(err, 32e-12)


class MonitorsFromPlan(unittest.TestCase):
    def test_plan_values(self):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            net = Path(d) / "net.spice"
            net.write_text(".subckt lpf VT\n.ends\n.subckt rccalx A\n.ends\n")
            self.assertFalse(fit.has_cell(net, "rccal"))
            self.assertTrue(fit.has_cell(net, "lpf"))
            lp = dict(r1=9e3, c1_codes=[0] * 8 + [60e-12] + [0] * 7)   # R1 C1 = 540 ns
            m = fit.monitors(d, "none", net, dict(vdd=1.14), lp)
            self.assertAlmostEqual(m["t_trip"], 1.0185 * 540e-9, delta=1e-12)   # the drawn replica: 1.0185 R1 C1
            self.assertAlmostEqual(m["vtmon"]["hi"], 0.83 * 0.95, delta=1e-9)
            self.assertAlmostEqual(m["vtmon"]["lo"], 0.37 * 0.95, delta=1e-9)
            self.assertAlmostEqual(m["late_up"], 1.5e-9, delta=1e-18)
            self.assertEqual(set(m["source"].values()), {"plan"})


def _bench_model():
    """bench/model.py as a module (its name clashes with the model/ folder)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("bench_model", ROOT / "bench" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


class RefClock(unittest.TestCase):
    """REF in the model deck: a clock falling midway between its rising edges."""

    def test_half_period_high(self):
        import deck
        edges = [1e-9 + k * 10e-9 for k in range(5)]
        np.testing.assert_allclose(deck.clock_highs(edges), [5e-9] * 5, rtol=1e-12)

    def test_step_shortens_or_stretches_one_cycle(self):
        import deck
        # a 0.9-period step earlier, then back: gaps 10, 1, 10, 19, 10 ns
        edges = [0.0, 10e-9, 11e-9, 21e-9, 40e-9, 50e-9]
        np.testing.assert_allclose(deck.clock_highs(edges),
                                   [5e-9, 0.5e-9, 5e-9, 9.5e-9, 5e-9, 5e-9], rtol=1e-12)

    def test_bad_edges_raise(self):
        import deck
        for bad in ([1e-9], [0.0, 10e-9, 10e-9], [0.0, 10e-9, 5e-9]):
            with self.assertRaises(ValueError, msg=bad):
                deck.clock_highs(bad)

    def test_source_file_falls_midway(self):
        import deck
        import tempfile
        edges = [1e-9 + k * 10e-9 for k in range(4)]
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "ref.txt"
            text = deck.ref_source(p, edges)
            self.assertIn("d_source", text)
            rows = [ln.split() for ln in p.read_text().splitlines()[1:]]
        t = [float(r[0]) for r in rows]
        v = [r[1] for r in rows]
        self.assertEqual(v, ["0s"] + ["1s", "0s"] * 4)
        self.assertEqual(t, sorted(t))
        np.testing.assert_allclose(t[2::2], [e + 5e-9 for e in edges], rtol=1e-9)
        np.testing.assert_allclose(t[1::2], edges, rtol=1e-9)

    def test_edge_file_lengths_must_agree(self):
        import deck
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(ValueError):
                deck._edge_file(Path(d) / "x.txt", [0.0, 1e-8], [1e-9], "x")


class CrowdedInputs(unittest.TestCase):
    """bench model's count of REF and DIV edges closer than INPUT_GAP (printed, not judged)."""

    def run_of(self, div_shift):
        bm = _bench_model()
        edges = np.array([1e-9 + k * 10e-9 for k in range(40)])
        # theta: one divided cycle a reference period, rising div_shift after each REF edge
        t = np.linspace(0, 400e-9, 400001)
        th = (t - 1e-9 - div_shift) / 10e-9 + 10.0
        w = dict(edges=edges, t=t, th=th, lock=np.zeros_like(t))
        w["div"], _ = measure.div_edges(t, th)
        return bm, w

    def test_apart_and_crowded(self):
        bm, w = self.run_of(0.57e-9)          # DIV 0.57 ns after REF's rise: none crowded
        self.assertEqual(bm.crowded_inputs(w, 0.0), 0)
        # DIV rising 3 ps before REF's fall, so falling 3 ps before REF's next rise: two pairs
        # a cycle
        bm, w = self.run_of(5e-9 - 3e-12)
        n = bm.crowded_inputs(w, 0.0)
        self.assertGreaterEqual(n, 76)
        self.assertLessEqual(n, 80)
        self.assertLess(bm.crowded_inputs(w, 200e-9), n)   # only from t0 on

    def test_lock_falls(self):
        bm = _bench_model()
        t = np.arange(10.0)
        w = dict(t=t, lock=np.array([0, 1, 1, 0, 1, 1, 0, 0, 1, 1], dtype=float))
        self.assertEqual(bm.lock_falls(w, 1.0), 2)
        self.assertEqual(bm.lock_falls(w, 4.0), 1)


class PumpZero(unittest.TestCase):
    """bench model's zero-charge offset at VT: pump_gain's equation solved back."""

    def test_round_trip_at_the_fitted_vt(self):
        bm = _bench_model()
        vt = list(np.linspace(0, 1.2, 49))
        p = dict(vt=vt, iup=[127e-6 - 5e-6 * x for x in vt], idn=[125e-6 + 3e-6 * x for x in vt],
                 ibleed=[5.8e-6 + 0.2e-6 * x for x in vt])
        fp = dict(icp_eff_a=109.65e-6, zero_offset_s=569.88e-12)
        p.update(fit.pump_gain(p, fp, 144.9e-12))
        self.assertAlmostEqual(bm.pump_zero(p, fit.FILTER_VT, 144.9e-12) * 1e12, 569.88,
                               delta=1e-6)
        # away from it the tables move it: more bleed, later zero
        self.assertGreater(bm.pump_zero(p, 0.9, 144.9e-12), bm.pump_zero(p, 0.3, 144.9e-12))


class PresetHold(unittest.TestCase):
    """model/fit.py preset_vt: the VT that PRESET alone holds, from the DC sweep's current."""

    def test_crossing(self):
        vt = np.linspace(0, 1.2, 49)
        i = (0.5812 - vt) / 400.0                 # a 400 Ohm hold at 0.5812 V
        self.assertAlmostEqual(fit.preset_vt(vt, i), 0.5812, delta=1e-6)

    def test_unresolved_differences_are_zero(self):
        d = np.array([1e-10, -2e-10, 5e-8, -1.3e-4, 0.0])
        np.testing.assert_array_equal(fit.resolved(d, 125e-6), [0, 0, 0, -1.3e-4, 0])
        # an increment that is the pump's own current stays
        self.assertEqual(fit.resolved(np.array([120e-6]), 125e-6)[0], 120e-6)

    def test_no_or_two_crossings_raise(self):
        vt = np.linspace(0, 1.2, 49)
        with self.assertRaises(sl.BenchError):
            fit.preset_vt(vt, 1e-6 + 0 * vt)
        with self.assertRaises(sl.BenchError):
            fit.preset_vt(vt, np.cos(8 * vt))


class PumpWithPreset(unittest.TestCase):
    """model/deck.py pump_trimmed: PRESET switches the pump to the tables measured with it."""

    def fit(self):
        vt = [0.0, 0.6, 1.2]
        return dict(pump=dict(vt=vt, iup=[1e-4] * 3, idn=[1e-4] * 3, ibleed=[5e-6] * 3,
                              pre_off=[3e-4, 0.0, -3e-4], pre_up=[0.0] * 3, pre_dn=[0.0] * 3,
                              trim_scale=[1.0] * 16, gain=0.85, bleed_scale=0.95))

    def test_off_without_preset_node(self):
        import deck
        text = deck.pump_trimmed(self.fit())
        self.assertNotIn("pra", text)
        self.assertNotIn("3.000000e-04", text)

    def test_preset_terms(self):
        import deck
        text = deck.pump_trimmed(self.fit(), preset="pra")
        self.assertIn("(1 - v(pra)) *", text)
        self.assertIn("+ v(pra) * (pwl(v(vt), 0.00000, 3.000000e-04", text)
        self.assertEqual(text.count("Bcp "), 1)


class SearchOutcome(unittest.TestCase):
    """bench model's reach margin of the band search, from a run's waveforms."""

    def run_of(self, t0_ps, fc=2.99e9, band_after=0, fault=False):
        bm = _bench_model()
        grid = [k * 0.15 for k in range(9)]
        ta, tb = [t0_ps] * 9, [t0_ps * 1.7] * 9
        ring = dict(grid=grid, dv=0.15, ta=ta, tb=tb, w=[b / 15 for b in range(16)],
                    ma=curve.slopes(ta, 0.15), mb=curve.slopes(tb, 0.15))
        t = np.arange(0, 8e-6, 1e-9)
        state = np.where(t < 1e-6, 2, np.where(t < 5e-6, 3, 8 if fault else 4)).astype(float)
        band = np.where(t < 5e-6 + 5e-9, 1, band_after).astype(float)
        w = dict(t=t, state=state, band=band, vt=0.55 + 0 * t,
                 word=int(round(fc / 100e6 * 2**20)))
        return bm.search_outcome(dict(ring=ring), w)

    def test_target_and_margin(self):
        # band 0 at 1e12 / 336 Hz: 4 f / FREF = 119.05 edges; 2.990 GHz less half the spread:
        # 119.25; reach 119.25 / 32 = 3.6875 (band_search's 1/16 counts)
        so = self.run_of(336.0)
        self.assertAlmostEqual(so["target"], 119.25, delta=1e-9)
        self.assertAlmostEqual(so["count"], 4e12 / 336 / 100e6, delta=1e-9)
        self.assertAlmostEqual(so["margin"], 3.6875 - (119.25 - 4e12 / 336 / 100e6), delta=1e-9)
        self.assertEqual(so["band"], 0)          # the chosen band, after the state change
        self.assertFalse(so["fault"])

    def test_top_band_short_of_the_target(self):
        so = self.run_of(1e12 / 2.893e9, fault=True)     # 115.72 edges against 119.25
        self.assertLess(so["margin"], 0.2)
        self.assertGreater(so["margin"], 0.1)
        self.assertTrue(so["fault"])

    def test_nearest_band_not_the_chosen_one(self):
        # the margin is the nearest band's: band 1 chosen, band 0 nearer
        so = self.run_of(336.0, band_after=1)
        self.assertEqual(so["band"], 1)
        self.assertAlmostEqual(so["margin"], 3.6875 - (119.25 - 4e12 / 336 / 100e6), delta=1e-9)

    def test_no_whole_search(self):
        bm = _bench_model()
        t = np.arange(0, 2e-6, 1e-9)
        w = dict(t=t, state=np.where(t < 1e-6, 2, 3).astype(float), band=0 * t, vt=0 * t,
                 word=0)
        self.assertIsNone(bm.search_outcome(dict(ring={}), w))


class BandEdges(unittest.TestCase):
    """bench model's band-edge carriers, from a fitted ring and band_search's rule."""

    def fit_of(self, kv_ps=0.0):
        # band b's period (ps) at VT: 336 + 6 b less kv_ps per volt above 0.6 V (a flat ring
        # when 0); the search's VT 0.6 V, vtmon's CHI 0.75 and CLO 0.45 V
        grid = [k * 1.2 / 16 for k in range(17)]
        ta = [336.0 - kv_ps * (v - 0.6) for v in grid]
        tb = [426.0 - kv_ps * (v - 0.6) * 426 / 336 for v in grid]
        ring = dict(grid=grid, dv=1.2 / 16, ta=ta, tb=tb, w=[b / 15 for b in range(16)],
                    ma=curve.slopes(ta, 1.2 / 16), mb=curve.slopes(tb, 1.2 / 16))
        return dict(ring=ring, pump=dict(vt_preset=0.6),
                    mon=dict(vtmon=dict(hi=0.83, chi=0.75, clo=0.45, lo=0.37)))

    def test_edges_where_the_band_changes(self):
        bm = _bench_model()
        fit = self.fit_of(kv_ps=60.0)
        even = (8,) * 16
        edges = bm.edge_carriers(fit, even)
        self.assertTrue(edges)
        for f, a, b in edges:
            self.assertTrue(bm.EDGE_RANGE[0] < f <= bm.EDGE_RANGE[1])
            self.assertEqual(a, b + 1)           # carriers rise: the band number falls
        # a split of 0 moves the first edge (the slower band taken less often)
        moved = bm.edge_carriers(fit, (0,) * 16)
        self.assertNotEqual([f for f, _, _ in moved], [f for f, _, _ in edges])

    def test_jobs_either_side_inside_the_range(self):
        bm = _bench_model()
        edges = [(bm.EDGE_RANGE[0] + 0.5e6, 4, 3), (2.9e9, 3, 2)]
        jobs = bm.edge_jobs(edges, 18e-6)
        fs = sorted({j[1] for j in jobs})
        e0 = bm.EDGE_RANGE[0]
        # 1 MHz and 12.5 MHz either side; below the range's start: moved to it, once
        self.assertEqual(fs, [e0, e0 + 1.5e6, e0 + 13e6, 2.8875e9, 2.899e9, 2.901e9, 2.9125e9])
        self.assertEqual(sorted(j[6] for j in jobs if j[1] == 2.899e9), [0.0, 0.5])
        self.assertEqual([j[6] for j in jobs if j[1] == 2.8875e9], [0.0])
        self.assertEqual(sorted(j[6] for j in jobs if j[1] == e0), [0.0, 0.5])
        self.assertEqual(len({j[0] for j in jobs}), len(jobs))    # a name a run

    def test_ring_vt_inverts_ring_f(self):
        _bench_model()
        fit = self.fit_of(kv_ps=60.0)
        import fit as fitm
        f = fitm.ring_f(fit["ring"], 5, 0.7)
        self.assertAlmostEqual(fitm.ring_vt(fit["ring"], 5, f), 0.7, delta=1e-6)


class CountHigh(unittest.TestCase):
    """bench model's count-high cold starts: the search's windows, their replay through
    band_search's rule, the start phases that make two counts read high, and the carriers."""

    def run_of(self, counts, trials, th0=0.0):
        # a made-up run: REF edges every 10 ns, SEARCH entered after edge 9, the first trial
        # set at edge 10, each later one two REF edges after the one where REF sees the
        # second snapshot's echo (the third DIV edge after its request, two REF edges later),
        # on the pins two edges after it is set; DIV's phase rising at each band's own rate
        # counts[band] / 64 a REF period
        bm = _bench_model()
        edges = bm.REF_START + bm.T_REF * np.arange(1000)
        t = np.linspace(0, edges[-1], 400001)
        rate_of = {b: counts[b] / 64 / bm.T_REF for b in trials}
        n_set, seg = [10], []
        th_t = lambda x: th0 + 100.0 / 64 / bm.T_REF * x     # band 8's rate until the first
        for j, b in enumerate(trials):
            n = n_set[-1]
            seg.append((edges[n + 2], b))
            if j + 1 < len(trials):
                t_b = edges[n + bm.SEARCH_A + bm.WIN]
                # theta at t_b by the segments so far
                th, t0, r0 = th_t(edges[12]), edges[12], 100.0 / 64 / bm.T_REF
                for tc, bb in seg:
                    th += r0 * (tc - t0)
                    t0, r0 = tc, rate_of[bb]
                th += r0 * (t_b - t0)
                d3 = t_b + (math.floor(th) + 3 - th) / r0
                n_set.append(int(np.searchsorted(edges, d3, side="right")) + 1 + 2)
        state = np.where(t > edges[9] + 1e-11, bm.S_SEARCH, 2.0)
        state[t > edges[n_set[-1] + 90]] = 5.0
        band = np.full(len(t), 8.0)
        for tc, b in seg:
            band[t > tc + 1e-11] = b
        rate = np.array([rate_of.get(int(b), 100.0 / 64 / bm.T_REF) for b in band])
        th = th0 + np.concatenate([[0.0], np.cumsum(rate[:-1] * np.diff(t))])
        div, _ = measure.div_edges(t, th)
        return dict(t=t, state=state, band=band, th=th, edges=edges, div=div), n_set

    def test_windows_take_their_trials_and_counts(self):
        bm = _bench_model()
        counts = {8: 100.3, 4: 118.6, 6: 110.2, 5: 114.5}
        w, n_set = self.run_of(counts, [8, 4, 6, 5])
        wins = bm.search_windows(w)
        self.assertEqual([x[0] for x in wins], [8, 4, 6, 5])
        self.assertEqual([x[1] for x in wins], [n + bm.SEARCH_A for n in n_set])
        for band, _, c, _, read in wins:
            self.assertAlmostEqual(c, counts[band], delta=0.01)
            self.assertIn(read, (math.floor(counts[band]), math.floor(counts[band]) + 1))

    def test_replay_follows_the_successive_approximation(self):
        bm = _bench_model()
        even = (8,) * 16
        t16 = 16 * 112 + 4                  # 112.25: band 5 (114) kept, 6 (110) refused
        wins = [(8, 0, 0, 0, 100), (4, 0, 0, 0, 118), (6, 0, 0, 0, 110), (5, 0, 0, 0, 114)]
        self.assertEqual(bm.search_replay(wins, t16, even), (5, 0))
        # band 6 nearer with a split of 16 at 5/6
        self.assertEqual(bm.search_replay(wins, t16, (8,) * 5 + (16,) + (8,) * 10)[0], 6)
        # a trial out of the rule's order: no replay
        self.assertIsNone(bm.search_replay(wins[:2] + [(7, 0, 0, 0, 105)], t16, even))
        # the fifth step: every trial refused, band 0 measured
        low = [(8, 0, 0, 0, 50), (4, 0, 0, 0, 60), (2, 0, 0, 0, 70), (1, 0, 0, 0, 80),
               (0, 0, 0, 0, 85)]
        self.assertEqual(bm.search_replay(low, 16 * 90, even)[0], 0)

    def test_phases_give_the_readings_they_are_for(self):
        bm = _bench_model()
        counts = {8: 100.3, 4: 118.6, 6: 110.2, 5: 114.5}
        t16 = 16 * 112 + 4
        w, _ = self.run_of(counts, [8, 4, 6, 5])
        w["wins"] = bm.search_windows(w)
        # at the run's own phase the prediction reads what the run read
        self.assertEqual(bm.search_at_phase(w, 0.0, t16),
                         [(b, r) for b, _, _, _, r in w["wins"]])
        phs = bm.count_phases(w, (5, 6), t16)
        self.assertEqual(set(phs), {(True, True), (False, False)})
        for hi, ph in phs.items():
            w2, _ = self.run_of(counts, [8, 4, 6, 5], th0=ph)
            got = {b: r for b, _, _, _, r in bm.search_windows(w2)}
            self.assertEqual((got[5] == 115, got[6] == 111), hi, ph)

    def test_carriers_at_each_bands_highest_target(self):
        bm = _bench_model()
        fit = BandEdges().fit_of(kv_ps=60.0)
        for f, x, how in bm.count_high_carriers(fit, (8,) * 16):
            self.assertTrue(bm.EDGE_RANGE[0] <= f <= bm.EDGE_RANGE[1])
            self.assertIn(how, ("split", "own"))
            # the next carrier step's target is no longer handed to the band that way
            import trim_table
            self.assertGreater(trim_table.target16(f + 2e6), trim_table.target16(f))


class StallWatch(unittest.TestCase):
    """bench/spicelib.py's watched run: a transient whose printed time stands still or creeps is
    stopped."""

    def cmd(self, script):
        return [sys.executable, "-c", script]

    def test_standing_time_is_a_stall(self):
        import os
        script = ("import sys, time\n"
                  "for k in range(100):\n"
                  "    sys.stdout.write(' Reference value :  4.47100e-06\\r'); sys.stdout.flush()\n"
                  "    time.sleep(0.1)\n")
        with self.assertRaises(sl.Stalled):
            sl._run_watched(self.cmd(script), ".", dict(os.environ), timeout=30, stall=2)

    def test_creeping_time_is_a_stall(self):
        import os
        script = ("import sys, time\n"
                  "for k in range(100):\n"
                  "    sys.stdout.write(' Reference value :  %.5e\\r' % (4.45115e-6 + k * 1e-11))\n"
                  "    sys.stdout.flush()\n"
                  "    time.sleep(0.1)\n")
        with self.assertRaises(sl.Stalled):
            sl._run_watched(self.cmd(script), ".", dict(os.environ), timeout=30, stall=2)

    def test_moving_time_runs_to_its_end(self):
        import os
        script = ("import sys, time\n"
                  "for k in range(30):\n"
                  "    sys.stdout.write(' Reference value :  %.5e\\r' % (k * 1e-7)); sys.stdout.flush()\n"
                  "    time.sleep(0.1)\n"
                  "print('length(time) = 30')\n")
        code, out = sl._run_watched(self.cmd(script), ".", dict(os.environ), timeout=30, stall=2)
        self.assertEqual(code, 0)
        self.assertIn("length(time) = 30", out)

    def test_time_out_is_not_a_stall(self):
        import os
        script = ("import sys, time\n"
                  "for k in range(100):\n"
                  "    sys.stdout.write(' Reference value :  %.5e\\r' % (k * 1e-7)); sys.stdout.flush()\n"
                  "    time.sleep(0.1)\n")
        with self.assertRaises(sl.BenchError) as cm:
            sl._run_watched(self.cmd(script), ".", dict(os.environ), timeout=2, stall=30)
        self.assertNotIsInstance(cm.exception, sl.Stalled)


if __name__ == "__main__":
    unittest.main()
