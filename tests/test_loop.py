"""Tests of bench loop's own measurements (bench/loop.py): edge times, the pairing of reference
and divided edges, the lock judge, the power figure and the device count.

Each case is a signal with a known answer, tight enough to catch a factor of 2, a swapped
edge or a swapped sign; a garbled input must raise.
    python3 -m unittest tests/test_loop.py
"""
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import loop  # noqa: E402
import spicelib as sl  # noqa: E402

C = {"vdd": 1.2, "vcc": 1.5}
T_REF = 1 / loop.FREF


def square(t, t_edges, period, vdd=1.2, high=0.5):
    """A square wave rising at each of t_edges, high for `high` of a period, with 20 ps ramps."""
    v = np.zeros_like(t)
    for te in t_edges:
        v += np.clip((t - te) / 20e-12 + 0.5, 0, 1) - np.clip((t - te - high * period) / 20e-12 + 0.5, 0, 1)
    return vdd * v


def loop_signals(err_ps=300.0, ppm=0.0, slip_at=None, n=70, i_vdd=10e-3, i_vcc=20e-3):
    """Reference edges every 10 ns from t_train; divided edges err_ps later; the ring at
    N x 100 MHz x (1 + ppm); an extra divided edge after cycle slip_at."""
    t_train = 20e-9
    tr = t_train + np.arange(n) * T_REF
    td = tr + err_ps * 1e-12
    if slip_at is not None:
        td = np.concatenate([td[:slip_at], td[slip_at:] - T_REF / 2])  # half a period early from there
    t = np.arange(0, tr[-1] + T_REF, 2e-12)
    f_ring = loop.F_TARGET * (1 + ppm * 1e-6)
    outp = 0.2 * np.sin(2 * np.pi * f_ring * t)
    ref = square(t, tr, T_REF)
    div = square(t, td, T_REF)
    ivdd = -i_vdd * np.ones_like(t)        # ngspice's sign: current out of the source is negative
    ivcc = -i_vcc * np.ones_like(t)
    vt = 0.6 * np.ones_like(t)
    return t, ref, div, outp, -outp, ivdd, ivcc, vt, t_train


class Edges(unittest.TestCase):
    def test_rising_crossing_interpolated(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        v = np.array([0.0, 0.0, 1.0, 1.0])
        self.assertAlmostEqual(loop.edges(t, v, 0.25)[0], 1.25)
        self.assertEqual(len(loop.edges(t, v, 0.25, rising=False)), 0)

    def test_falling_only_when_asked(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        v = np.array([1.0, 1.0, 0.0, 0.0])
        self.assertEqual(len(loop.edges(t, v, 0.5)), 0)
        self.assertAlmostEqual(loop.edges(t, v, 0.5, rising=False)[0], 1.5)


class Judge(unittest.TestCase):
    def test_locked_with_known_error_and_power(self):
        t, ref, div, op, on, ivdd, ivcc, vt, t_train = loop_signals(err_ps=300.0)
        r = loop.judge(t, ref, div, op, on, ivdd, ivcc, vt, C, t_train)
        self.assertEqual(r["locked"], 1)
        self.assertAlmostEqual(r["err_ps"], 300.0, delta=1.0)   # sign: DIV after REF is positive
        self.assertLess(abs(r["ppm"]), 5)
        self.assertLess(r["dev_ps"], 1.0)
        self.assertAlmostEqual(r["power_mw"], 10 * 1.2 + 20 * 1.5, delta=0.1)

    def test_divider_leading_gives_negative_error(self):
        t, ref, div, op, on, ivdd, ivcc, vt, t_train = loop_signals(err_ps=-250.0)
        r = loop.judge(t, ref, div, op, on, ivdd, ivcc, vt, C, t_train)
        self.assertAlmostEqual(r["err_ps"], -250.0, delta=1.0)

    def test_frequency_off_is_not_locked(self):
        t, ref, div, op, on, ivdd, ivcc, vt, t_train = loop_signals(ppm=400.0)
        r = loop.judge(t, ref, div, op, on, ivdd, ivcc, vt, C, t_train)
        self.assertEqual(r["locked"], 0)
        self.assertAlmostEqual(r["ppm"], 400.0, delta=20.0)

    def test_slip_in_the_judged_window_is_not_locked(self):
        # an extra half-period jump 20 cycles before the end sits inside the last 32 cycles
        t, ref, div, op, on, ivdd, ivcc, vt, t_train = loop_signals(slip_at=50)
        r = loop.judge(t, ref, div, op, on, ivdd, ivcc, vt, C, t_train)
        self.assertEqual(r["locked"], 0)
        self.assertGreater(r["dev_ps"], 100.0)

    def test_too_few_edges_raise(self):
        t, ref, div, op, on, ivdd, ivcc, vt, t_train = loop_signals(n=20)
        with self.assertRaises(sl.BenchError):
            loop.judge(t, ref, div, op, on, ivdd, ivcc, vt, C, t_train)

    def test_flat_divider_raises(self):
        t, ref, div, op, on, ivdd, ivcc, vt, t_train = loop_signals()
        with self.assertRaises(sl.BenchError):
            loop.judge(t, ref, np.zeros_like(div), op, on, ivdd, ivcc, vt, C, t_train)


class DeviceCount(unittest.TestCase):
    def test_hierarchy_counted_per_placement(self):
        text = """* two levels
.subckt leaf A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
XM2 A B VSS VSS sg13_lv_pmos w=1u
+ l=0.13u
XQ1 A B VSS npn13G2 Nx=1
.ends leaf
.subckt sculptspread A B VSS
X1 A B VSS leaf
X2 B A VSS leaf
XM3 A A VSS VSS sg13_lv_nmos w=1u l=0.13u ; comment leaf
.ends sculptspread
"""
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "n.spice"
            p.write_text(text)
            n = loop.device_count([p])
        self.assertEqual(n, {"mos": 5, "hbt": 2})

    def test_missing_top_raises(self):
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "n.spice"
            p.write_text(".subckt other A\n.ends other\n")
            with self.assertRaises(sl.BenchError):
                loop.device_count([p])


class TwoRunPath(unittest.TestCase):
    """The two-run path's measurements: pairing, per-cycle counts and charges, the judge."""

    def cycles(self, f_ring=2.96e9, ratios=(29, 30, 29, 30, 30, 29, 30, 29, 30, 30, 29, 30),
               lead=0.5e-9, slope=1e3):
        t0 = 20e-9
        td = t0 + np.concatenate([[0.0], np.cumsum(ratios)]) / f_ring
        tr = td - lead
        t = np.arange(0, td[-1] + 2e-9, 1e-12)
        ring = np.sin(2 * np.pi * f_ring * (t - t0) + 0.3)
        ref = square(t, tr, T_REF)
        div = square(t, td, T_REF, high=0.3)
        n1 = 0.6 + slope * t                     # C1's voltage rising: a known charge a cycle
        flat = 0.6 * np.ones_like(t)
        p = dict(zip(np.round(td[:-1] * 1e12).astype(int), np.array(ratios) - 16))

        def p_word(x):
            k = int(np.argmin(np.abs(td[:-1] - (x + 50e-12))))
            return p[int(np.round(td[k] * 1e12))]
        return t, ref, div, ring, {"n1": n1, "vt": flat, "vtr": flat}, tr, td, p_word

    def test_pairing_skips_an_early_divided_edge(self):
        tr = np.array([10.0, 20.0, 30.0])
        td = np.array([1.0, 10.5, 20.5, 30.5])
        a, b = loop.pair_edges(tr, td)
        self.assertTrue(np.allclose(b - a, 0.5))

    def test_counts_charges_and_errors(self):
        t, ref, div, ring, nodes, tr, td, p_word = self.cycles()
        r = loop.cycles_measure(t, ref, div, ring, nodes, C, tr[0], 0.5e-9, p_word)
        self.assertEqual(list(r["counts"]), list(r["ratios"]))
        self.assertEqual(list(r["ratios"][:3]), [29, 30, 29])
        self.assertTrue(np.allclose(r["err"], 0.5e-9, atol=2e-12))
        # q = C1 x slope x (time between samples), sampled 0.3 ns before each reference edge
        expect = loop.C_FILTER["n1"] * 1e3 * np.diff(tr[:loop.N_CYCLES + 1])
        self.assertTrue(np.allclose(r["q"], expect, rtol=1e-3))

    def test_tuning_port_counted_in_the_charge(self):
        # VTR rising at 1 V/us with 0.5 pF of tuning port on it: q = (C3 + 0.5 pF) x dV a cycle
        t, ref, div, ring, nodes, tr, td, p_word = self.cycles(slope=0.0)
        nodes = dict(nodes, vtr=0.6 + 1e6 * t)
        w = dict(loop.C_FILTER, vtr=loop.C_FILTER["vtr"] + 0.5e-12)
        r = loop.cycles_measure(t, ref, div, ring, nodes, C, tr[0], 0.5e-9, p_word, w)
        expect = (loop.C_FILTER["vtr"] + 0.5e-12) * 1e6 * np.diff(tr[:loop.N_CYCLES + 1])
        self.assertTrue(np.allclose(r["q"], expect, rtol=1e-3))
        r0 = loop.cycles_measure(t, ref, div, ring, nodes, C, tr[0], 0.5e-9, p_word)
        self.assertTrue(np.allclose(r0["q"], expect / 1.5, rtol=1e-3))

    def test_behavioural_deck_carries_the_tuning_port(self):
        c = dict(C, name="tt")
        st = {"vt1_end": 0.6, "n1_end": 0.6, "vtr_end": 0.6, "pg": 0.78}
        deck = loop.behav_cp_deck(c, "h", "n", [(0.3, 2.8e9), (0.9, 3.1e9)], st, 0.5e-9, 1e-7,
                                  "0", "x", cvt=0.56e-12)
        self.assertIn("Cvt_ring VTR 0 5.6000e-13", deck)
        self.assertIn(f"Cw_vtr VTR 0 {loop.C_W_VTR:.4e}", deck)

    def test_every_divided_edge_before_the_train_is_met(self):
        # run 2's deck: a 1 ns and a 0.5 ns delay of its own divided edge, gated off once the
        # train's edge is captured, added into the reference
        c = dict(C, name="tt")
        st = {"vt1_end": 0.6, "n1_end": 0.6, "vtr_end": 0.6, "pg": 0.78}
        deck = loop.top_deck(c, "* inc", 6, st, 4e-7, ([], ("trigger", 58e-9, 9.4e-9)), None)
        self.assertIn(".model trg_d1 d_buffer(rise_delay=1n fall_delay=1n)", deck)
        self.assertIn(".model trg_d2 d_buffer(rise_delay=0.5n fall_delay=0.5n)", deck)
        self.assertIn("Acl [tdiv1 ~tdiv2 tgob] tclr trg_and", deck)
        self.assertIn("|| v(clra) > 0.5) ? 1.2 : 0", deck)
        # runs 1 and 3: a lone edge 1 ns after each of the N_PRE_DIVS divided edges
        deck = loop.behav_cp_deck(c, "h", "n", [(0.3, 2.8e9), (0.9, 3.1e9)], st, 0.5e-9, 1e-7,
                                  "0", "x")
        line = [x for x in deck.splitlines() if x.startswith("VREF1")][0]
        vals = [float(v) for v in line[line.index("pwl(") + 4:-1].split()]
        times, levels = np.array(vals[0::2]), np.array(vals[1::2])
        rises = times[1:][(levels[:-1] == 0) & (levels[1:] > 0)]
        expect = [loop.T_FIRST_DIV - k * T_REF + 1e-9 for k in range(loop.N_PRE_DIVS, 0, -1)]
        self.assertTrue(np.allclose(rises, np.array(expect) + 20e-12, atol=1e-15))

    def test_garbled_divider_raises(self):
        t, ref, div, ring, nodes, tr, td, p_word = self.cycles()
        with self.assertRaises(sl.BenchError):
            loop.cycles_measure(t, ref, np.zeros_like(div), ring, nodes, C, tr[0], 0.5e-9, p_word)

    def judged(self, f2=1.0, q2=None, counts=None, err=None):
        ratios = np.array([29, 30] * 5)
        td3 = np.concatenate([[0.0], np.cumsum(ratios)]) / 2.96e9
        q3 = np.array([10e-15, -10e-15] * 5)
        r3 = {"td": td3, "q": q3}
        err = np.array([0.6e-9, 0.4e-9] * 5 + [0.6e-9]) if err is None else err
        r2 = {"td": td3 / f2, "q": q3 if q2 is None else q2, "ratios": ratios,
              "counts": ratios.copy() if counts is None else counts, "err": err,
              "t_zero": 0.5e-9}
        return r2, r3

    def test_agreeing_runs_lock(self):
        self.assertEqual(loop.judge_cycles(*self.judged(), 1), 1)

    def test_ring_one_percent_fast_fails(self):
        self.assertEqual(loop.judge_cycles(*self.judged(f2=1.01), 1), 0)

    def test_ring_within_tolerance_locks_either_sign(self):
        self.assertEqual(loop.judge_cycles(*self.judged(f2=1.003), 1), 1)
        self.assertEqual(loop.judge_cycles(*self.judged(f2=0.997), 1), 1)

    def test_wrong_charge_sign_fails(self):
        q2 = np.array([10e-15, -10e-15] * 5)
        q2[3] = 10e-15
        self.assertEqual(loop.judge_cycles(*self.judged(q2=q2), 1), 0)

    def test_charge_off_by_a_factor_of_two_fails(self):
        q2 = 2 * np.array([10e-15, -10e-15] * 5)
        self.assertEqual(loop.judge_cycles(*self.judged(q2=q2), 1), 0)

    def test_wrong_count_fails(self):
        counts = np.array([29, 30] * 5)
        counts[4] = 28
        self.assertEqual(loop.judge_cycles(*self.judged(counts=counts), 1), 0)

    def test_unsettled_first_run_fails(self):
        self.assertEqual(loop.judge_cycles(*self.judged(), 0), 0)

    def test_no_charge_in_the_behavioural_run_raises(self):
        r2, r3 = self.judged()
        r3["q"] = np.zeros(10)
        with self.assertRaises(sl.BenchError):
            loop.judge_cycles(r2, r3, 1)


class BandChoice(unittest.TestCase):
    """pick_band: the band that holds the carrier inside the window with margin."""
    F = 2.96e9

    def test_nearest_at_mid_is_refused_when_it_cannot_reach(self):
        # band 3 is nearest at 0.6 V but tops out below the carrier at 0.80 V (ss_cold's case)
        f_mid = {2: 3.02e9, 3: 2.955e9}
        f_edges = {2: (2.93e9, 3.08e9), 3: (2.90e9, 2.9599e9)}
        self.assertEqual(loop.pick_band(f_mid, f_edges, self.F), 2)

    def test_nearest_at_mid_of_two_that_hold_it_either_order(self):
        f_edges = {5: (2.90e9, 3.05e9), 6: (2.85e9, 3.00e9)}
        self.assertEqual(loop.pick_band({5: 2.99e9, 6: 2.95e9}, f_edges, self.F), 6)
        self.assertEqual(loop.pick_band({5: 2.965e9, 6: 2.93e9}, f_edges, self.F), 5)

    def test_carrier_below_the_window_is_refused(self):
        # the carrier under f at 0.40 V: it would sit under the window's margin
        self.assertIsNone(loop.pick_band({4: 3.10e9}, {4: (2.97e9, 3.20e9)}, self.F))

    def test_no_band_gives_none(self):
        self.assertIsNone(loop.pick_band({}, {}, self.F))


class TuningPortCapacitance(unittest.TestCase):
    def test_parse_in_order(self):
        out = "junk\ncvt 1 7.5e-13\ncvt 0 6.25e-13\n"
        self.assertEqual(loop.cvt_parse(out, 2), [6.25e-13, 7.5e-13])

    def test_missing_point_raises(self):
        with self.assertRaises(sl.BenchError):
            loop.cvt_parse("cvt 0 6e-13\n", 2)

    def test_garbled_line_raises(self):
        with self.assertRaises(sl.BenchError):
            loop.cvt_parse("cvt 0 six\n", 1)

    def test_negative_or_huge_raises(self):
        with self.assertRaises(sl.BenchError):
            loop.cvt_parse("cvt 0 -6e-13\n", 1)
        with self.assertRaises(sl.BenchError):
            loop.cvt_parse("cvt 0 6e-11\n", 1)


class RingOperatingPoint(unittest.TestCase):
    """ring_op_parse: the held nodes of the ring level and the bias cell, in the whole deck's
    names; a missing stage or a garbled value raises."""
    OUT = "\n".join(["itr = 7.113514e-01", "vmid = 5.695010e-01", "vcc = 1.425000e+00",
                     "xb.nb = 5.775980e-01", "xb.xcpb.1 = 1.0", "n.xb.xmdb.nsg13_lv_nmos#gp = 0.7",
                     "p0 = 1.28337", "xr.xs0.tail = 0.2"]
                    + [f"xr.xs{k}.d0p = 0.0{k}" for k in range(4)]
                    + [f"xr.xs{k}.gap = 1.08{k}" for k in range(4)]
                    + [f"xr.xs{k}.vgc = 0.756" for k in range(4)])

    def test_names_and_values(self):
        h = loop.ring_op_parse(self.OUT)
        self.assertEqual(h["xtop.it_ring"], 0.7113514)
        self.assertEqual(h["xtop.vmid"], 0.569501)
        self.assertEqual(h["xtop.xbias.nb"], 0.577598)
        self.assertEqual(h["xtop.xring.xs2.d0p"], 0.02)
        self.assertEqual(h["xtop.xring.xs3.gap"], 1.083)
        # supplies, device-internal nodes, the ring's own outputs and tails are not held
        for n in ("xtop.vcc", "vcc", "xtop.xbias.xcpb.1", "xtop.p0", "xtop.xring.xs0.tail"):
            self.assertNotIn(n, h)
        self.assertFalse(any("#" in n for n in h))
        self.assertEqual(len(h), 2 + 1 + 12)

    def test_missing_stage_raises(self):
        out = "\n".join(l for l in self.OUT.splitlines() if not l.startswith("xr.xs3."))
        with self.assertRaises(sl.BenchError):
            loop.ring_op_parse(out)

    def test_missing_bias_raises(self):
        out = "\n".join(l for l in self.OUT.splitlines() if not l.startswith("xb."))
        with self.assertRaises(sl.BenchError):
            loop.ring_op_parse(out)

    def test_garbled_value_raises(self):
        with self.assertRaises(sl.BenchError):
            loop.ring_op_parse(self.OUT + "\nxr.xs0.gbp = nan0x")

    def test_holds_written_into_the_deck(self):
        c = dict(C, name="tt")
        state = {"vt1_end": 0.6, "n1_end": 0.6, "vtr_end": 0.6, "pg": 0.78,
                 "ring_op": {"xtop.xring.xs0.d0p": 0.0, "xtop.vmid": 0.6}}
        deck = loop.top_deck(c, "* inc", 6, state, 10e-9, ([], None), None)
        self.assertIn("Shr0 xtop.vmid hr0 hring 0 hold_sw", deck)
        self.assertIn("Vhr1 hr1 0 0", deck)
        self.assertIn(f"Vhring hring 0 pwl(0 1 {loop.T_HOLD_RING:.4e} 1", deck)
        state.pop("ring_op")
        self.assertNotIn("hring", loop.top_deck(c, "* inc", 6, state, 10e-9, ([], None), None))


class LevelCurve(unittest.TestCase):
    """curve_parse: CURVE_COUNT periods between the two timed crossings, each point once."""

    def test_frequency_from_crossings_in_order(self):
        n = loop.CURVE_COUNT
        out = f"pt 1 1.0e-8 {1.0e-8 + n / 3.0e9:.9e}\npt 0 1.0e-8 {1.0e-8 + n / 2.9e9:.9e}\n"
        f = loop.curve_parse(out, 2)
        self.assertAlmostEqual(f[0] / 2.9e9, 1.0, places=6)
        self.assertAlmostEqual(f[1] / 3.0e9, 1.0, places=6)

    def test_missing_twice_garbled_or_reversed_raise(self):
        n = loop.CURVE_COUNT
        good = f"pt 0 1.0e-8 {1.0e-8 + n / 3.0e9:.9e}\n"
        for bad in ("", good + good, "pt 0 1e-8 x\n", f"pt 0 {1.0e-8 + n / 3.0e9:.9e} 1.0e-8\n",
                    "pt 0 1e-8 1.1e-8\n"):    # the last: CURVE_COUNT periods in 1 ns, out of range
            with self.assertRaises(sl.BenchError):
                loop.curve_parse(bad, 1)


class Tracking(unittest.TestCase):
    """track_err: the plan's track_err_pct, the rms difference of the two runs' 32-cycle
    running means of the edge error (each less the zero-charge offset) over the rms of the
    transistor run's."""
    T0 = 0.5e-9

    def response(self, scale=1.0, n=40, mash=None):
        # a 100 ps step decaying over ~5 cycles, with a known modulator term common to both
        k = np.arange(n)
        e = self.T0 + scale * 100e-12 * np.exp(-k / 5.0)
        return e if mash is None else e + mash[:n]

    def test_same_response_is_zero(self):
        pct, d, r = loop.track_err(self.response(), self.response(), self.T0)
        self.assertAlmostEqual(pct, 0.0, places=9)
        self.assertGreater(r, 0)

    def test_half_the_response_is_fifty_percent(self):
        pct, d, r = loop.track_err(self.response(), self.response(0.5), self.T0)
        self.assertAlmostEqual(pct, 50.0, places=6)
        # a behavioural response twice the transistor's is 100%, the opposite sign 200%
        self.assertAlmostEqual(loop.track_err(self.response(), self.response(2.0), self.T0)[0],
                               100.0, places=6)
        self.assertAlmostEqual(loop.track_err(self.response(), self.response(-1.0), self.T0)[0],
                               200.0, places=6)

    def test_running_mean_of_32(self):
        # one cycle of +320 ps in the transistor run alone: every 32-cycle window holding it
        # differs by 10 ps; the transistor run's own means are 10 ps there and 0 elsewhere
        e_b = np.full(40, self.T0)
        e_t = e_b.copy()
        e_t[5] += 320e-12
        pct, d, r = loop.track_err(e_t, e_b, self.T0)
        held = 6 / 9                            # windows 0..5 of 0..8 hold cycle 5
        self.assertAlmostEqual(r, 10e-12 * np.sqrt(held), delta=1e-15)
        self.assertAlmostEqual(pct, 100.0, places=6)

    def test_common_modulator_term_cancels_in_the_difference(self):
        mash = 340e-12 * np.random.default_rng(3).integers(-1, 2, 40)
        pct, d, r = loop.track_err(self.response(mash=mash), self.response(mash=mash), self.T0)
        self.assertAlmostEqual(pct, 0.0, places=9)

    def test_offset_taken_out(self):
        # the same responses about another offset: the same figure
        a = loop.track_err(self.response(), self.response(0.5), self.T0)[0]
        b = loop.track_err(self.response() + 1e-10, self.response(0.5) + 1e-10, self.T0 + 1e-10)[0]
        self.assertAlmostEqual(a, b, places=6)

    def test_unequal_lengths_use_the_common_cycles(self):
        pct = loop.track_err(self.response(n=40), self.response(0.5, n=36), self.T0)[0]
        self.assertAlmostEqual(pct, 50.0, places=6)

    def test_too_short_or_flat_raises(self):
        with self.assertRaises(sl.BenchError):
            loop.track_err(self.response(n=32), self.response(n=32), self.T0)
        with self.assertRaises(sl.BenchError):
            loop.track_err(np.full(40, self.T0), self.response(), self.T0)


class StepRun(unittest.TestCase):
    """The tt step run's own parts: the in-run frequency correction's line and deck, the
    curve's slope and points, the divider of the behavioural run."""

    def test_fcorr_parse(self):
        f, dv = loop.fcorr_parse("x\nfcorr 2.95e9 1.5e-2\n")
        self.assertEqual((f, dv), (2.95e9, 1.5e-2))
        for bad in ("", "fcorr 2.95e9\n", "fcorr 2.95e9 x\n", "fcorr 2.95e9 0.01\nfcorr 2.95e9 0.01\n",
                    "fcorr 2.95e5 0.01\n"):
            with self.assertRaises(sl.BenchError):
                loop.fcorr_parse(bad)

    def test_fcorr_deck(self):
        c = dict(C, name="tt")
        st = {"vt1_end": 0.6, "n1_end": 0.61, "vtr_end": 0.62, "pg": 0.78}
        fc = {"t0": 38e-9, "k": 52, "t_stop": 56.5e-9, "kv": 6.6e8}
        deck = loop.top_deck(c, "* inc", 6, st, 4e-7, ([], ("trigger", 58e-9, 9.4e-9)), None,
                             extra=["v(th)"], fcorr=fc)
        ctl = deck[deck.index(".control"):].splitlines()
        # the stop is the first breakpoint (before the saves), deleted before the resume
        self.assertLess(ctl.index("stop when time > 5.650000e-08"),
                        [i for i, x in enumerate(ctl) if x.startswith("save")][0])
        self.assertLess(ctl.index("delete 1"), ctl.index("resume"))
        self.assertIn("meas tran fcb when dfc=0 rise=53 td=3.800000e-08", ctl)
        self.assertIn(f"let fcdv = ({loop.F_TARGET:.9e} - fcf) / 6.600000e+08", ctl)
        for src, v in (("vh_vt", "fhvt"), ("vh_n1", "fhn1"), ("vh_vtr", "fhvtr")):
            self.assertIn(f"alter {src} dc = $&{v}", ctl)
            self.assertLess(ctl.index(f"alter {src} dc = $&{v}"), ctl.index("resume"))
        self.assertIn("let fhn1 = 0.610000 + fcdv", ctl)
        # the held sources are plain DC values, which alter can move
        self.assertIn("Vh_n1 h_n1 0 0.61000", deck)
        with self.assertRaises(sl.BenchError):
            loop.top_deck(c, "* inc", 6, st, 4e-7, ([], None), None, dv=0.01, fcorr=fc)

    def test_kv_at(self):
        curve = [(0.5, 2.90e9), (0.6, 2.96e9), (0.7, 3.00e9)]
        self.assertAlmostEqual(loop.kv_at(curve, 0.55), 6e8, delta=1)
        self.assertAlmostEqual(loop.kv_at(curve, 0.65), 4e8, delta=1)
        with self.assertRaises(sl.BenchError):
            loop.kv_at([(0.5, 3.0e9), (0.6, 2.9e9)], 0.55)

    def test_curve_vts_about_the_carrier(self):
        f = loop.F_TARGET
        # f = f0 at 0.6 V in bench osc's frame: points at 0.50, 0.60, 0.67, 0.75
        v = loop.curve_vts(f, (f - 0.2e9, f + 0.2e9), 0.40, 0.80)
        self.assertEqual(v, [0.5, 0.6, 0.67, 0.75])
        # near the top: clipped at 0.95
        v = loop.curve_vts(f - 0.2e9, (f - 0.4e9, f), 0.40, 0.80)
        self.assertEqual(v, [0.7, 0.8, 0.87, 0.95])

    def test_ratio_divider_edges_at_the_counts(self):
        ratios = [29, 30, 30, 29]
        expr = loop.ratio_divider(ratios, 29.6)
        vals = [float(x) for x in expr[len("pwl(v(PHI), "):-1].split(",")]
        x, y = np.array(vals[0::2]), np.array(vals[1::2])
        self.assertTrue(np.all(np.diff(x) > 0))
        phi = np.arange(-5, 130, 0.001)
        lvl = np.interp(phi, x, y)
        rises = phi[1:][(lvl[:-1] < 0.5) & (lvl[1:] >= 0.5)]
        self.assertTrue(np.allclose(rises, [0, 29, 59, 89, 118], atol=0.002))


if __name__ == "__main__":
    unittest.main()
