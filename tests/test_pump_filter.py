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


class FilterDeck(unittest.TestCase):
    def deck(self, hint=""):
        with mock.patch.object(sl, "corner", return_value=dict(vdd=1.2, vcc=1.5, name="tt")):
            return dp._filter_deck("h.spice", "n.spice", 1.2, [300.0, 400.0], 0.6e-12, 0.58,
                                   "fq", hint, cycles=2, warm=1)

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
            with mock.patch.object(dp, "run_tran", side_effect=sl.BenchError("op")) as rt:
                with self.assertRaises(sl.BenchError):
                    dp.filter_pump("/tmp", "h", "n", 0.6e-12, hint=".nodeset v(a)=1\n")
                self.assertFalse(rt.call_args.kwargs["fallback"])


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
        deck = dp._spur_deck("h", "n", 1.2, 569.9, 0.607e-12, hint)
        lines = deck.splitlines()
        self.assertIn("CVT VTR 0 6.070000e-13", lines)
        self.assertIn("Cw_vtr VTR 0 10f", lines)
        self.assertIn("CWVT VT 0 40f", lines)
        self.assertIn(".nodeset v(xc.pg)=0.41", lines)
        self.assertNotIn(".nodeset v(vt)=0.6", lines)
        self.assertNotIn(".nodeset v(xl.n1)=0.6", lines)
        self.assertIn(" 0 200p", deck)
        # DIV 569.9 ps after REF, both falling together FILTER_FALL after REF
        t0 = dp.T_REF
        self.assertIn(f"{t0 + 569.9e-12:.6e} 0.0 {t0 + 569.9e-12 + dp.SRC_EDGE:.6e} 1.2 "
                      f"{t0 + dp.FILTER_FALL:.6e} 1.2", deck)

    def test_hint_refuses_transient_op(self):
        with mock.patch.object(sl, "corner", return_value=dict(vdd=1.2, vcc=1.5, name="tt")), \
                mock.patch.object(dp, "run_tran", side_effect=sl.BenchError("stop")) as rt:
            with self.assertRaises(sl.BenchError):
                dp.ripple("/tmp", "h", "n", 570.0, 0.6e-12, ".nodeset v(a)=1\n")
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
                             trim_scale=[0.7 + 0.05 * k for k in range(16)], gain=0.85),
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
            self.assertGreater(self.tt.loop(c, f, band, trim)[0], want[0] * 1.05)


if __name__ == "__main__":
    unittest.main()
