"""Tests of the pump measured on its filter and of the model's pump taken from it: bench
detpump's filter-loaded deck (its plan, the measured cycles, the zero and slope fit, the
deck's text, the spur deck on the same circuit), model/fit.py's gain and bleed derivation and
blind search, model/deck.py's pump with them and bench model's check deck, and
rtl/trim_table.py's fits read from bench model's record.

Each case has a known answer (a straight line, a parabola whose side slopes are known), in
both orders of offsets; a factor of 2 and a swapped sign must be caught; garbled or missing
input must raise.
    python3 -m unittest tests/test_pump_filter.py
"""
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import detpump as dp  # noqa: E402
import spicelib as sl  # noqa: E402
import fit as fitm  # noqa: E402
import deck  # noqa: E402

K = 110e-6          # A: the slope the charges are made with
X0 = 568.0          # ps: their zero
ICP_DC = 127e-6     # A: the DC I_UP the slope is judged against
OFFS = [250.0 + 75.0 * k for k in range(9)]


def line(x, k=K, x0=X0):
    return k * (np.asarray(x, float) - x0) * 1e-12


def parabola(x, k=K, x0=X0, c=5e-21):
    """q = k u + c u^2, u = x - x0 in ps (c in C/ps^2)."""
    u = np.asarray(x, float) - x0
    return k * u * 1e-12 + c * u * u


class FilterFit(unittest.TestCase):
    def check(self, f, zero, slope, lo, hi, tol=1e-9):
        self.assertAlmostEqual(f["zero_s"] * 1e12, zero, delta=1e-6)
        self.assertAlmostEqual(f["slope_a"] / slope, 1.0, delta=tol)
        self.assertAlmostEqual(f["lo_a"] / lo, 1.0, delta=tol)
        self.assertAlmostEqual(f["hi_a"] / hi, 1.0, delta=tol)

    def test_line_both_orders(self):
        for xs in (OFFS, OFFS[::-1], [OFFS[k] for k in (4, 0, 8, 2, 6, 1, 7, 3, 5)]):
            f = dp.filter_fit(xs, line(xs), ICP_DC)
            self.check(f, X0, K, K, K)
            self.assertLess(f["rms_c"], 1e-20)

    def test_parabola_side_slopes(self):
        # the least-squares line through points symmetric about their mean has the parabola's
        # slope at that mean: below the zero 250..550 (mean 400), above 625..850 (737.5)
        c = 5e-21       # C/ps^2: side slopes 108.3 and 111.7 uA, as measured at tt
        for xs in (OFFS, OFFS[::-1]):
            f = dp.filter_fit(xs, parabola(xs, c=c), ICP_DC)
            lo = K + 2 * c * (400.0 - X0) * 1e12
            hi = K + 2 * c * (737.5 - X0) * 1e12
            self.check(f, X0, K, lo, hi, tol=1e-6)
            self.assertLess(f["lo_a"], f["slope_a"])
            self.assertGreater(f["hi_a"], f["slope_a"])

    def test_zero_between_points(self):
        # a zero off the grid, and a slope that is not the DC one
        f = dp.filter_fit(OFFS, line(OFFS, k=95e-6, x0=601.3), ICP_DC)
        self.check(f, 601.3, 95e-6, 95e-6, 95e-6)

    def test_factor_of_two_caught(self):
        # twice the DC Icp passes at 2.0 and not above; half passes at 0.5 and not below
        dp.filter_fit(OFFS, line(OFFS, k=2 * ICP_DC * 0.999), ICP_DC)
        with self.assertRaises(dp.NotFound):
            dp.filter_fit(OFFS, line(OFFS, k=2 * ICP_DC * 1.01), ICP_DC)
        with self.assertRaises(dp.NotFound):
            dp.filter_fit(OFFS, line(OFFS, k=0.49 * ICP_DC), ICP_DC)
        # a doubled slope reads doubled, not clipped
        f = dp.filter_fit(OFFS, 2 * line(OFFS), ICP_DC)
        self.assertAlmostEqual(f["slope_a"] / (2 * K), 1.0, delta=1e-9)

    def test_swapped_sign_caught(self):
        with self.assertRaises(dp.NotFound):
            dp.filter_fit(OFFS, -line(OFFS), ICP_DC)

    def test_no_zero_inside(self):
        with self.assertRaises(dp.NotFound):
            dp.filter_fit(OFFS, line(OFFS, x0=900.0), ICP_DC)
        with self.assertRaises(dp.NotFound):
            dp.filter_fit(OFFS, line(OFFS, x0=200.0), ICP_DC)
        # one point only on a side
        with self.assertRaises(dp.NotFound):
            dp.filter_fit(OFFS, line(OFFS, x0=830.0), ICP_DC)

    def test_two_crossings_caught(self):
        q = line(OFFS)
        q[1] = 5e-15           # up through zero at 250..325 and again at 550..625
        with self.assertRaises(dp.NotFound):
            dp.filter_fit(OFFS, q, ICP_DC)

    def test_garbled_raises(self):
        with self.assertRaises(sl.BenchError):
            dp.filter_fit(OFFS, line(OFFS)[:-1], ICP_DC)
        with self.assertRaises(sl.BenchError):
            dp.filter_fit(OFFS[:4], line(OFFS[:4]), ICP_DC)
        q = line(OFFS)
        q[3] = np.nan
        with self.assertRaises(sl.BenchError):
            dp.filter_fit(OFFS, q, ICP_DC)
        with self.assertRaises(sl.BenchError):
            dp.filter_fit(OFFS[:8] + [OFFS[0]], line(OFFS[:8] + [OFFS[0]]), ICP_DC)
        with self.assertRaises(sl.BenchError):
            dp.filter_fit(OFFS, line(OFFS), 0.0)


class FilterPlan(unittest.TestCase):
    def test_plan(self):
        ref, div, starts = dp.filter_plan([300.0, 400.0], cycles=3, warm=2)
        self.assertEqual(len(ref), 2 + 2 * 3)
        offs = [round((d - r) * 1e12, 6) for r, d in zip(ref, div)]
        self.assertEqual(offs, [300.0] * 5 + [400.0] * 3)
        np.testing.assert_allclose(np.diff(ref), dp.T_REF, rtol=1e-12)
        np.testing.assert_allclose(np.array(ref) - np.array(starts), 1e-9, rtol=1e-9)
        with self.assertRaises(sl.BenchError):
            dp.filter_plan([], cycles=3)
        with self.assertRaises(sl.BenchError):
            dp.filter_plan([300.0], cycles=0)

    def test_falls_together(self):
        ref, div, _ = dp.filter_plan(dp.FILTER_OFFSETS_PS)
        falls = dp.filter_falls(ref)
        for r, d, f in zip(ref, div, falls):
            self.assertAlmostEqual(f - r, dp.FILTER_FALL, delta=1e-15)
            self.assertGreater(f - d, dp.SRC_EDGE)     # DIV is high before it falls
        # both sources' PWL fall at the same times
        text = dp.pwl(div, 1.2, falls=falls)
        self.assertIn(f"{falls[3]:.6e} 1.2 {falls[3] + dp.SRC_EDGE:.6e} 0.0", text)
        with self.assertRaises(sl.BenchError):
            dp.pwl(div, 1.2, falls=falls[:-1])

    def test_order_rising(self):
        self.assertEqual(dp.filter_order([700.0, 250.0, 400.0]), [250.0, 400.0, 700.0])

    def test_measured(self):
        # two warm cycles, then groups of three: the last of each group, and the one before
        q = [9, 9, 1, 2, 3, 4, 5, 6]
        m, prev = dp.measured(q, cycles=3, warm=2)
        self.assertEqual(list(m), [3, 6])
        self.assertEqual(list(prev), [2, 5])
        with self.assertRaises(sl.BenchError):
            dp.measured(q[:-1], cycles=3, warm=2)
        m, prev = dp.measured([1, 2], cycles=1, warm=0)
        self.assertTrue(np.all(np.isnan(prev)))


class LevelWires(unittest.TestCase):
    def test_levels_read(self):
        w = {n.lower(): (node, v) for n, node, v in dp.level_wires()}
        self.assertEqual(w["cwvt"], ("VT", "40f"))
        self.assertEqual(w["cw_vtr"], ("VTR", "10f"))
        self.assertIn("cwdump", w)

    def test_missing_route_raises(self):
        with tempfile.TemporaryDirectory() as d:
            cp = Path(d) / "cp.spice"
            top = Path(d) / "top.spice"
            cp.write_text("CWUP UP VSS 4f\n")
            top.write_text("Cw_vtr VTR VSS 10f\n")
            with mock.patch.object(dp, "LEVEL_CP", cp), mock.patch.object(dp, "LEVEL_TOP", top):
                with self.assertRaises(sl.BenchError):
                    dp.level_wires()
            cp.write_text("CWVT VT VDD 40f\n")
            with mock.patch.object(dp, "LEVEL_CP", cp), mock.patch.object(dp, "LEVEL_TOP", top):
                with self.assertRaises(sl.BenchError):
                    dp.level_wires()


# a recorded DIV edge (edge_record's rows): foot, the 50% point, top
EDGE = [(-60e-12, 0.0), (-20e-12, 0.2), (0.0, 0.5), (40e-12, 0.85), (150e-12, 1.0)]


def pwl_points(text, source):
    """(times, values) of the PWL of `source` in a deck's text."""
    line = next(l for l in text.splitlines() if l.startswith(source + " "))
    v = [float(x) for x in line.split("PWL(")[1].rstrip(")").split()]
    return np.array(v[0::2]), np.array(v[1::2])


def rising_50(t, v, vdd):
    """Rising crossings of vdd / 2 of a PWL (linear between its points)."""
    h = vdd / 2
    k = np.nonzero((v[:-1] < h) & (v[1:] >= h))[0]
    return t[k] + (h - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


class FilterDeck(unittest.TestCase):
    def deck(self, hint=""):
        with mock.patch.object(sl, "corner", return_value=dict(vdd=1.2, vcc=1.5, name="tt")):
            return dp._filter_deck("h.spice", "n.spice", 1.2, [300.0, 400.0], 0.6e-12, 0.58,
                                   "fq", hint, EDGE, cycles=2, warm=1)

    def test_ref_and_div_as_the_loop_drives_them(self):
        text, starts = self.deck()
        self.assertNotIn("sg13g2_buf_2", text)
        tr = rising_50(*pwl_points(text, "VREF"), 1.2)
        td = rising_50(*pwl_points(text, "VDIV"), 1.2)
        ref, div, _ = dp.filter_plan([300.0, 400.0], cycles=2, warm=1)
        np.testing.assert_allclose(tr, ref, rtol=0, atol=1e-17)
        np.testing.assert_allclose(td, div, rtol=0, atol=1e-17)
        np.testing.assert_allclose((td - tr) * 1e12, [300.0] * 3 + [400.0] * 2, atol=1e-5)
        # REF's ramps are REF_EDGE long; DIV carries the recorded edge's points
        t, v = pwl_points(text, "VREF")
        k = np.nonzero((v[:-1] == 0) & (v[1:] == 1.2))[0]
        np.testing.assert_allclose(t[k + 1] - t[k], dp.REF_EDGE, rtol=1e-6)
        t, v = pwl_points(text, "VDIV")
        for x, y in EDGE:
            self.assertTrue(np.any((np.abs(t - (div[0] + x)) < 1e-17) & (v == 1.2 * y)))

    def test_ammeter_filter_and_load(self):
        text, starts = self.deck()
        self.assertEqual(len(starts), 5)
        lines = text.splitlines()
        self.assertIn("VAM VT VTF 0", lines)                  # pump side -> filter
        self.assertIn("FQ 0 QI VAM 1", lines)
        self.assertTrue(any(l.startswith("XL VTF ") and l.endswith(" VTRF lpf") for l in lines))
        self.assertTrue(any(l.startswith("XC ") and " VT DUMP " in l for l in lines))
        self.assertTrue(any(l.startswith("XS ") and " VT DUMP " in l for l in lines))
        self.assertIn("CVT VTRF 0 6.000000e-13", lines)
        self.assertIn("Cw_vtr VTRF 0 10f", lines)
        self.assertIn("CWVT VT 0 40f", lines)
        self.assertIn(".ic v(vtf)=0.58 v(xl.n1)=0.58 v(vtrf)=0.58 v(qi)=0", lines)
        self.assertIn("0 200p", text)

    def test_hint_without_the_filter_nodes(self):
        hint = (".nodeset v(vt)=0.6\n.nodeset v(vtf)=0.6\n.nodeset v(xl.n1)=0.6\n"
                ".nodeset v(xc.pg)=0.41\n.nodeset v(qi)=0\n")
        text, _ = self.deck(hint)
        self.assertIn(".nodeset v(xc.pg)=0.41", text)
        for n in ("vt", "vtf", "xl.n1", "qi"):
            self.assertNotIn(f".nodeset v({n})=", text)

    def test_refuses_transient_op_and_bad_cvt(self):
        with mock.patch.object(sl, "corner", return_value=dict(vdd=1.2, vcc=1.5, name="tt")):
            with self.assertRaises(sl.BenchError):
                dp.filter_pump("/tmp", "h", "n", 0.0, hint=".nodeset v(a)=1\n")
            rec = dict(points=np.array(EDGE), a=50e-12, b=90e-12)
            with mock.patch.object(dp, "run_tran", side_effect=sl.BenchError("op")) as rt, \
                    mock.patch.object(dp, "div_edge", return_value=rec) as de:
                with self.assertRaises(sl.BenchError):
                    dp.filter_pump("/tmp", "h", "n", 0.6e-12, hint=".nodeset v(a)=1\n")
                self.assertFalse(rt.call_args.kwargs["fallback"])
                de.assert_called_once()
                # the deck it ran replays the recorded edge
                td = rising_50(*pwl_points(rt.call_args.args[2], "VDIV"), 1.2)
                self.assertAlmostEqual((td[0] - dp.T_REF) * 1e12, dp.FILTER_OFFSETS_PS[0],
                                       delta=1e-6)


def ramp_rc(t, t0, tr, tau):
    """A linear ramp from 0 to 1 over tr from t0, through an RC of tau (closed form)."""
    u = np.asarray(t, float) - t0
    up = (u - tau * (1 - np.exp(-np.clip(u, 0, tr) / tau))) / tr
    tail = 1 - (tau / tr) * np.expm1(tr / tau) * np.exp(-np.maximum(u, tr) / tau)
    return np.where(u <= 0, 0.0, np.where(u <= tr, up, tail))


def crossing(level, t0, tr, tau):
    lo, hi = t0, t0 + tr + 40 * tau
    for _ in range(200):
        m = 0.5 * (lo + hi)
        lo, hi = (m, hi) if ramp_rc(m, t0, tr, tau) < level else (lo, m)
    return 0.5 * (lo + hi)


class DivEdge(unittest.TestCase):
    """DIV's edge: its loads read from the levels, the recorded edge, its replay."""

    TR, TAU = 60e-12, 45e-12
    STARTS = (3e-9, 7.5e-9)

    def wave(self, taus=None, vdd=1.2, dt=0.5e-12):
        t = np.arange(0, 10e-9, dt)
        v = np.zeros_like(t)
        for t0, tau in zip(self.STARTS, taus or (self.TAU, self.TAU)):
            # each edge high for 2 ns, then down in 20 ps
            hi = ramp_rc(t, t0, self.TR, tau) * (t < t0 + 2e-9)
            fall = np.clip(1 - (t - t0 - 2e-9) / 20e-12, 0, 1) * (t >= t0 + 2e-9) * \
                ramp_rc(t0 + 2e-9, t0, self.TR, tau)
            v += vdd * (hi + fall)
        return t, v

    def test_record_known_edge(self):
        t, v = self.wave()
        rec = dp.edge_record(t, v, 1.2, t_from=1e-9)
        t50 = crossing(0.5, self.STARTS[1], self.TR, self.TAU)
        a = t50 - crossing(0.1, self.STARTS[1], self.TR, self.TAU)
        b = crossing(0.9, self.STARTS[1], self.TR, self.TAU) - t50
        self.assertAlmostEqual(rec["a"] * 1e12, a * 1e12, delta=0.01)
        self.assertAlmostEqual(rec["b"] * 1e12, b * 1e12, delta=0.01)
        p = rec["points"]
        self.assertEqual((p[0, 1], p[-1, 1]), (0.0, 1.0))
        self.assertTrue(np.any((p[:, 0] == 0.0) & (p[:, 1] == 0.5)))
        self.assertLess(len(p), 30)
        # the rows hold the edge within the tolerance (and a little for the forced ends)
        x = np.linspace(p[0, 0], p[-1, 0], 400)
        err = np.abs(np.interp(x, p[:, 0], p[:, 1]) - ramp_rc(x + t50, self.STARTS[1], self.TR,
                                                               self.TAU))
        self.assertLess(err.max(), dp.EDGE_TOL + dp.EDGE_FOOT + 1e-4)
        # replayed at 300 ps after REF, its 50% crossing lands there to the femtosecond
        text = dp._loop_drivers([10e-9], [10.3e-9], 1.2, p, [12e-9])
        self.assertAlmostEqual(rising_50(*pwl_points(text, "VDIV"), 1.2)[0], 10.3e-9,
                               delta=1e-17)
        # a factor of 2 in the edge's time scale is seen
        t2, v2 = self.wave(taus=(2 * self.TAU, 2 * self.TAU))
        self.assertGreater(dp.edge_record(t2, v2, 1.2, 1e-9)["b"], 1.5 * rec["b"])

    def test_unsettled_or_garbled_raise(self):
        t, v = self.wave(taus=(self.TAU, self.TAU * 1.2))
        with self.assertRaises(sl.BenchError):          # the last two edges differ
            dp.edge_record(t, v, 1.2, 1e-9)
        t, v = self.wave()
        with self.assertRaises(sl.BenchError):          # one edge after t_from
            dp.edge_record(t, v, 1.2, 5e-9)
        w = v.copy()
        w[100] = np.nan
        with self.assertRaises(sl.BenchError):
            dp.edge_record(t, w, 1.2, 1e-9)
        with self.assertRaises(sl.BenchError):          # time not rising
            dp.edge_record(t[::-1], v, 1.2, 1e-9)
        with self.assertRaises(sl.BenchError):          # never reaches its top
            dp.edge_record(t, 0.9 * v, 1.2, 1e-9)

    def test_simplify(self):
        x = np.linspace(0, 1e-9, 51)
        self.assertEqual(len(dp.simplify(np.c_[x, 2 * x / 1e-9], 1e-3)), 2)
        v = np.abs(x - x[20]) / 1e-9              # a V: its vertex stays, nothing else
        s = dp.simplify(np.c_[x, v], 1e-3)
        np.testing.assert_array_equal(s[:, 0], x[[0, 20, 50]])
        self.assertEqual(len(dp.simplify(np.c_[x, 2 * x / 1e-9], 1e-3, keep=(20,))), 3)
        with self.assertRaises(sl.BenchError):
            dp.simplify(np.c_[x, v], 0.0)
        with self.assertRaises(sl.BenchError):
            dp.simplify(np.c_[x[::-1], v], 1e-3)

    def test_drivers_refuse_a_bad_edge(self):
        with self.assertRaises(sl.BenchError):          # does not reach 1
            dp._loop_drivers([1e-8], [1.05e-8], 1.2, [(-1e-11, 0.0), (0.0, 0.5), (1e-11, 0.9)],
                             [1.2e-8])
        with self.assertRaises(sl.BenchError):          # no 50% row at 0
            dp._loop_drivers([1e-8], [1.05e-8], 1.2, [(-1e-11, 0.0), (1e-12, 0.5), (1e-11, 1.0)],
                             [1.2e-8])
        with self.assertRaises(sl.BenchError):          # ends after DIV's fall
            dp._loop_drivers([1e-8], [1.05e-8], 1.2, EDGE, [1.06e-8])
        with self.assertRaises(sl.BenchError):
            dp._loop_drivers([1e-8], [1.05e-8], 1.2, "garbled", [1.2e-8])

    def test_loads_from_the_levels(self):
        w = {n.lower(): (node, v) for n, node, v in dp.div_loads()}
        self.assertEqual(w["cw9"], ("DIV", "24f"))
        self.assertEqual(w["cw_div"], ("DIV", "20f"))
        for n, node in (("cwp3", "P3"), ("cwp0", "P0"), ("cwb1", "PB1"), ("cw5", "MO3"),
                        ("cw6", "MO3B")):
            self.assertEqual(w[n][0], node)
        self.assertNotIn("cw1p", w)          # cell 1's wires are not on the deck's nets
        self.assertNotIn("cw_vtr", w)

    def levels(self, d, divider_extra="", top_extra=""):
        div = ("* divider\n.subckt divider CKP CKN P_IN3 P_IN2 P_IN1 P_IN0 DIV IT VDD VSS\n"
               "XP P_IN3 P_IN2 P_IN1 P_IN0 DIV P3 P2 P1 P0 PB1 PB0 VDD VSS p_latch\n"
               "XD3 CK3 DIV P2 CK4 MO3 VDD VSS MO3B div23_tspc\n"
               "XD4 CK4 VDD P3 O4 DIV VDD VSS MO4B div23_tspc\n"
               "CW9 DIV VSS 24f ; route\nCWP3 P3 VSS 6f\n" + divider_extra + ".ends divider\n")
        cp = ".subckt cp REF DIV VDD VSS\nXPFD REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD VSS pfd\n.ends\n"
        top = (".subckt sculptspread REF DIV\nXcp REF DIV DLY2 DLY1 DLY0 TRIM3 TRIM2 TRIM1\n"
               "+ TRIM0 VMID VT VDD VSS VTR cp\n"
               "Xdiv CKP CKN P_IN3 P_IN2 P_IN1 P_IN0 DIV IT_CML VDD VSS divider\n"
               "Cw_div DIV VSS 20f\n" + top_extra + ".ends\n")
        paths = {}
        for name, text in (("divider", div), ("cp", cp), ("sculptspread", top)):
            paths[name] = Path(d) / f"{name}.spice"
            paths[name].write_text(text)
        return paths

    def test_loads_refuse_what_the_deck_lacks(self):
        with tempfile.TemporaryDirectory() as d:
            w = dp.div_loads(self.levels(d))
            self.assertEqual(sorted(w), [("CW9", "DIV", "24f"), ("CWP3", "P3", "6f"),
                                         ("Cw_div", "DIV", "20f")])
            for extra in ("XBUF DIV DIVB VDD VSS inv\n",        # another load on DIV
                          "CWX DIV VDD 3f\n",                    # a wire not to VSS
                          "RX DIV N1 100\n"):                    # no instance or capacitor
                with self.assertRaises(sl.BenchError):
                    dp.div_loads(self.levels(d, divider_extra=extra))
            with self.assertRaises(sl.BenchError):              # a pin missing
                p = self.levels(d)
                p["cp"].write_text(".subckt cp REF DIV VDD VSS\n.ends\n")
                dp.div_loads(p)
            with self.assertRaises(sl.BenchError):              # no wire on DIV
                p = self.levels(d)
                p["sculptspread"].write_text(p["sculptspread"].read_text().replace(
                    "Cw_div DIV VSS 20f\n", ""))
                p["divider"].write_text(p["divider"].read_text().replace(
                    "CW9 DIV VSS 24f ; route\n", ""))
                dp.div_loads(p)

    def test_edge_deck(self):
        text = dp._edge_deck("h", "n", 1.2)
        lines = text.splitlines()
        for l in ("XP PI3 PI2 PI1 PI0 DIV P3 P2 P1 P0 PB1 PB0 VDD 0 p_latch",
                  "XD3 CK3 DIV P2 OUT3 MO3 VDD 0 MO3B div23_tspc",
                  "XD4 CK4 VDD P3 O4 DIV VDD 0 MO4B div23_tspc",
                  "XPFD REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD 0 pfd",
                  "CW9 DIV 0 24f", "Cw_div DIV 0 20f", "CWUP UP 0 4f", "VCK3 CK3 0 0"):
            self.assertIn(l, lines)
        self.assertTrue(any(l.startswith("tran ") and l.endswith(" uic") for l in lines))
        tc = rising_50(*pwl_points(text, "VCK4"), 1.2)
        tr = rising_50(*pwl_points(text, "VREF"), 1.2)
        self.assertEqual(len(tc), dp.EDGE_NCK)
        np.testing.assert_allclose(tc - tr, dp.EDGE_REF_LEAD, atol=1e-17)
        # P_IN = 1101
        self.assertIn("VPI3 PI3 0 PWL(0 0 1.000e-09 1.2)", lines)
        self.assertIn("VPI1 PI1 0 PWL(0 0 1.000e-09 0.0)", lines)

    def test_netlist_without_the_divider_cells_refused(self):
        with tempfile.TemporaryDirectory() as d:
            net = Path(d) / "cells.spice"
            net.write_text(".subckt pfd REF DIV\n.ends\n.subckt p_latch A\n.ends\n")
            with mock.patch.object(sl, "corner", return_value=dict(vdd=1.2, vcc=1.5, name="tt")), \
                    mock.patch.object(sl, "run") as run:
                with self.assertRaises(sl.BenchError):
                    dp.div_edge(d, "h", str(net))
                run.assert_not_called()


def flat_pump(iup=127e-6, idn=130.6e-6, ib=5.8e-6):
    vt = list(np.linspace(0, 1.2, 49))
    return dict(vt=vt, iup=[iup] * 49, idn=[idn] * 49, ibleed=[ib] * 49, trim_scale=[1.0] * 16)


class PumpGain(unittest.TestCase):
    def test_known_answer(self):
        p = flat_pump()
        fp = dict(icp_eff_a=110e-6, zero_offset_s=568e-12)
        g = fitm.pump_gain(p, fp, 145e-12)
        self.assertAlmostEqual(g["gain"], 110.0 / 127.0, delta=1e-12)
        sb = (110.0 / 127.0) * (127.0 * 568.0 + (127.0 - 130.6) * 145.0) / (5.8 * 10000.0)
        self.assertAlmostEqual(g["bleed_scale"], sb, delta=1e-12)
        # the model's own equation: zero at 568 ps, slope icp_eff
        q = lambda x: g["gain"] * (127e-6 * (x + 145e-12) - 130.6e-6 * 145e-12) \
            - g["bleed_scale"] * 5.8e-6 * 1e-8  # noqa: E731
        self.assertAlmostEqual(q(568e-12) / 1e-15, 0.0, delta=1e-9)
        self.assertAlmostEqual((q(600e-12) - q(500e-12)) / 100e-12 / 110e-6, 1.0, delta=1e-9)

    def test_tables_read_at_vt0(self):
        p = flat_pump()
        p["iup"] = list(np.linspace(100e-6, 160e-6, 49))   # 130 uA at 0.6 V
        g = fitm.pump_gain(p, dict(icp_eff_a=117e-6, zero_offset_s=500e-12), 0.0, vt0=0.6)
        self.assertAlmostEqual(g["gain"], 0.9, delta=1e-12)
        self.assertAlmostEqual(fitm.pump_icp(dict(p, **g), 0.6), 117e-6, delta=1e-15)
        self.assertAlmostEqual(fitm.pump_icp(dict(p, **g), 0.6, 1.25), 1.25 * 117e-6,
                               delta=1e-15)

    def test_garbled_raises(self):
        p = flat_pump()
        with self.assertRaises(sl.BenchError):
            fitm.pump_gain(p, dict(icp_eff_a=110e-6), 145e-12)
        with self.assertRaises(sl.BenchError):
            fitm.pump_gain(p, dict(icp_eff_a=-110e-6, zero_offset_s=568e-12), 145e-12)
        with self.assertRaises(sl.BenchError):
            fitm.pump_gain(p, dict(icp_eff_a=110e-6, zero_offset_s=12e-9), 145e-12)
        with self.assertRaises(sl.BenchError):
            fitm.pump_gain(flat_pump(ib=0.0), dict(icp_eff_a=110e-6, zero_offset_s=5e-10), 0.0)
        q = dict(p)
        del q["idn"]
        with self.assertRaises(sl.BenchError):
            fitm.pump_gain(q, dict(icp_eff_a=110e-6, zero_offset_s=568e-12), 145e-12)


class ModelPumpText(unittest.TestCase):
    def fit(self):
        p = flat_pump()
        p.update(gain=0.866, bleed_scale=1.07)
        return dict(pump=p, det=dict(overlap=145e-12, blind=40e-12),
                    lpf=dict(r1=9000.0, c1_fix=15e-12, c1_seg=[1e-12, 2e-12, 4e-12, 15e-12],
                             c2=0.8e-12, r3=2000.0, c3=0.2e-12))

    def test_gain_and_bleed_in_the_pump(self):
        text = deck.pump_trimmed(self.fit())
        self.assertIn("Bcp 0 vt I = ", text)
        self.assertIn("* (0.866 * (v(upa)", text)
        self.assertIn("- 1.07 * pwl(v(vt)", text)
        self.assertIn("Bcp 0 vtp I = ", deck.pump_trimmed(self.fit(), node="vtp"))

    def test_check_deck(self):
        with tempfile.TemporaryDirectory() as d:
            text = deck.pump_check_deck(self.fit(), "pc", Path(d) / "r.txt", Path(d) / "d.txt",
                                        [1e-8, 2e-8], [1.05e-8, 2.05e-8], 0.6e-12, 0.6, 3e-8)
            lines = text.splitlines()
            self.assertIn("Vam vtp vt 0", lines)
            self.assertIn("Fq 0 qi Vam 1", lines)
            self.assertIn("Vtrim trimv 0 8", lines)
            self.assertIn("Vr3 r3a 0 1", lines)
            self.assertIn("Cvt vtr 0 6.000000e-13", lines)
            self.assertTrue(any(l.startswith("tran 5e-12 ") for l in lines))
            div = (Path(d) / "d.txt").read_text().split()
            self.assertIn("1.050000000e-08", div)


class ModelBlindSearch(unittest.TestCase):
    """model/fit.py detector(): coarse, then fine below the coarse answer, each side its own;
    the answer must be the whole 20 ps grid's for an edge that counts from a threshold on."""

    def run_with(self, thr_up, thr_dn):
        calls = []

        def blind_run(wd, hdr, net, deltas, name):
            calls.append(list(deltas))
            bu = min(d for d in deltas if d >= thr_up)
            bd = min(d for d in deltas if d >= thr_dn)
            return None, None, None, 0.6, bu, bd

        def blind_deck(hdr, net, vdd, fu, name, fd):
            calls.append((list(fu), list(fd)))
            return "", "up", "dn"

        def registered(t, sig, blocks, ds, h):
            thr = thr_up if blocks == "up" else thr_dn
            return [d >= thr for d in ds]

        with mock.patch.object(dp, "_blind_run", side_effect=blind_run), \
                mock.patch.object(dp, "overlap", return_value=145e-12), \
                mock.patch.object(dp, "_blind_deck", side_effect=blind_deck), \
                mock.patch.object(dp, "run_tran"), \
                mock.patch.object(sl, "read_wrdata", return_value=(None, ("up", "dn"))), \
                mock.patch.object(dp, "registered", side_effect=registered):
            d = fitm.detector("/tmp", "h", "n", dict(vdd=1.2))
        return d, calls

    def test_whole_grid_answer(self):
        for thr_up, thr_dn in ((40, 40), (111, 40), (40, 265), (181, 139), (300, 61)):
            d, calls = self.run_with(thr_up, thr_dn)
            want = max(min(g for g in fitm.BLIND_GRID if g >= thr) for thr in (thr_up, thr_dn))
            self.assertAlmostEqual(d["blind"] * 1e12, want, delta=1e-9)
            self.assertEqual(calls[0], fitm.BLIND_COARSE)
            self.assertEqual(len(calls), 1 if max(thr_up, thr_dn) <= 40 else 2)

    def test_fine_delays(self):
        self.assertEqual(fitm.blind_fine(40.0), [])
        self.assertEqual(fitm.blind_fine(160.0), [120.0, 140.0])
        self.assertEqual(fitm.blind_fine(320.0), [300.0])


class SpurDeck(unittest.TestCase):
    def test_filter_loaded_circuit_at_the_offset(self):
        hint = ".nodeset v(vt)=0.6\n.nodeset v(xl.n1)=0.6\n.nodeset v(xc.pg)=0.41\n"
        deck = dp._spur_deck("h", "n", 1.2, 569.9, 0.607e-12, EDGE, hint)
        lines = deck.splitlines()
        self.assertIn("CVT VTR 0 6.070000e-13", lines)
        self.assertIn("Cw_vtr VTR 0 10f", lines)
        self.assertIn("CWVT VT 0 40f", lines)
        self.assertIn(".nodeset v(xc.pg)=0.41", lines)
        self.assertNotIn(".nodeset v(vt)=0.6", lines)
        self.assertNotIn(".nodeset v(xl.n1)=0.6", lines)
        self.assertIn(" 0 200p", deck)
        self.assertNotIn("sg13g2_buf_2", deck)
        # DIV's 50% crossing 569.9 ps after REF's, both falling together FILTER_FALL after REF
        tr = rising_50(*pwl_points(deck, "VREF"), 1.2)
        td = rising_50(*pwl_points(deck, "VDIV"), 1.2)
        self.assertEqual(len(tr), dp.SPUR_WARM + dp.SPUR_CYCLES + 1)
        np.testing.assert_allclose((td - tr) * 1e12, 569.9, atol=1e-5)
        for src in ("VREF", "VDIV"):
            t, v = pwl_points(deck, src)
            k = np.nonzero((v[:-1] == 1.2) & (v[1:] == 0.0))[0]
            np.testing.assert_allclose(0.5 * (t[k] + t[k + 1]) - tr, dp.FILTER_FALL, atol=1e-17)

    def test_hint_refuses_transient_op(self):
        with mock.patch.object(sl, "corner", return_value=dict(vdd=1.2, vcc=1.5, name="tt")), \
                mock.patch.object(dp, "run_tran", side_effect=sl.BenchError("stop")) as rt:
            with self.assertRaises(sl.BenchError):
                dp.ripple("/tmp", "h", "n", 570.0, 0.6e-12, EDGE, ".nodeset v(a)=1\n")
            self.assertFalse(rt.call_args.kwargs["fallback"])


class TrimTableFit(unittest.TestCase):
    """rtl/trim_table.py: its FIT entries from bench model's fit record, and the loop's Icp."""

    @classmethod
    def setUpClass(cls):
        import importlib.util
        spec = importlib.util.spec_from_file_location("trim_table", ROOT / "rtl" / "trim_table.py")
        cls.tt = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(cls.tt)

    def record(self, d):
        import json
        grid = [1.2 * k / 8 for k in range(9)]
        vt = list(np.linspace(0, 1.2, 49))
        rec = dict(ring=dict(grid=grid, cvt=[0.5e-12 + 0.01e-12 * k for k in range(9)],
                             ta=[300.0] * 9, tb=[500.0] * 9, w=[k / 15 for k in range(16)]),
                   pump=dict(vt=vt, iup=[100e-6 + 50e-6 * v for v in vt],
                             trim_scale=[0.7 + 0.05 * k for k in range(16)], gain=0.85,
                             vt_preset=0.5963),
                   lpf=dict(r1=9000.0, c1=30e-12, c2=0.8e-12, r3=2000.0, c3=0.2e-12))
        p = Path(d) / "fit.json"
        p.write_text(json.dumps(rec))
        return p

    def test_entry_units_and_interpolation(self):
        with tempfile.TemporaryDirectory() as d:
            e = self.tt.fit_entry(self.record(d))
        self.assertAlmostEqual(e["vdd"], 1.2)
        self.assertAlmostEqual(e["c1"], 30.0)
        self.assertAlmostEqual(e["c2"], 0.8)
        self.assertAlmostEqual(e["g"], 0.85)
        self.assertAlmostEqual(e["vt_pre"], 0.5963)
        for k, v in enumerate([1.2 * k / 8 for k in range(9)]):
            self.assertAlmostEqual(e["iup"][k], 100.0 + 50.0 * v, delta=1e-9)
        self.assertAlmostEqual(e["cvt"][3], 0.53, delta=1e-12)

    def test_garbled_record_refused(self):
        with tempfile.TemporaryDirectory() as d:
            p = self.record(d)
            import json
            rec = json.loads(p.read_text())
            del rec["pump"]["gain"]
            p.write_text(json.dumps(rec))
            with self.assertRaises(SystemExit):
                self.tt.fit_entry(p)

    def test_loop_icp_is_scale_gain_iup(self):
        import linear
        c, f, band, trim = "tt", 2.96e9, 6, 5
        fit = self.tt.FIT[c]
        vt = self.tt.locked_vt(c, band, f)
        icp = fit["scale"][trim] * fit["g"] * self.tt._grid(c, vt, fit["iup"]) * 1e-6
        want = linear.bw_peak(icp, self.tt.ring_kv(c, band, vt), f / self.tt.FREF, fit["r1"],
                              fit["c1"] * 1e-12, fit["c2"] * 1e-12, fit["r3"],
                              (fit["c3"] + self.tt._grid(c, vt, fit["cvt"])) * 1e-12)
        self.assertEqual(self.tt.loop(c, f, band, trim), want)
        # a gain of 1 in place of g moves the bandwidth (g is read)
        with mock.patch.dict(fit, g=1.0):
            self.tt.clear_caches()
            self.assertGreater(self.tt.loop(c, f, band, trim)[0], want[0] * 1.05)
        self.tt.clear_caches()


if __name__ == "__main__":
    unittest.main()
