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


class FreqWindow(unittest.TestCase):
    """The lock judge's frequency window with the modulator's D matched at its ends."""
    D5 = [0.0, -0.6, -0.2, 0.2, 0.6]

    def test_smallest_matched_window(self):
        d = np.array(self.D5 * 9)
        self.assertEqual(loop.freq_window(d, 16), 20)
        self.assertEqual(loop.freq_window(d, 15), 15)
        self.assertIsNone(loop.freq_window(d[:18], 16))
        self.assertEqual(loop.freq_window(np.zeros(30), 16), 16)

    def test_modulator_phase_does_not_read_as_frequency(self):
        # the ring's phase at each reference edge carries a period-5 pattern (+-45 mcycles):
        # a 16-cycle window reads it as tens of ppm, the D-matched 20-cycle window as ~0
        t_train = 20e-9
        n = 45
        tr = t_train + np.arange(n) * T_REF
        td = tr + 300e-12
        t = np.arange(0, tr[-1] + T_REF, 2e-12)
        pat = 0.045 * np.sin(2 * np.pi * (t - t_train) / (5 * T_REF) + 0.7)
        phase = loop.F_TARGET * t + pat
        outp = 0.2 * np.sin(2 * np.pi * phase)
        ref, div = square(t, tr, T_REF), square(t, td, T_REF)
        one = np.ones_like(t)
        args = (t, ref, div, outp, -outp, -1e-3 * one, -1e-3 * one, 0.6 * one, C, t_train, 16)
        r16 = loop.judge(*args)
        dev = np.array(self.D5 * 10)
        r20 = loop.judge(*args, dev=dev)
        self.assertEqual(r20["n_freq"], 20)
        self.assertGreater(abs(r16["ppm"]), 20)
        self.assertLess(abs(r20["ppm"]), 5)
        with self.assertRaises(sl.BenchError):
            loop.judge(*args, dev=dev[:30])        # D for fewer pairs than were paired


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
        expect = loop.C_FILTER["n1"] * 1e3 * np.diff(tr[:loop.N_RUN + 1])
        self.assertTrue(np.allclose(r["q"], expect, rtol=1e-3))

    def test_tuning_port_counted_in_the_charge(self):
        # VTR rising at 1 V/us with 0.5 pF of tuning port on it: q = (C3 + 0.5 pF) x dV a cycle
        t, ref, div, ring, nodes, tr, td, p_word = self.cycles(slope=0.0)
        nodes = dict(nodes, vtr=0.6 + 1e6 * t)
        w = dict(loop.C_FILTER, vtr=loop.C_FILTER["vtr"] + 0.5e-12)
        r = loop.cycles_measure(t, ref, div, ring, nodes, C, tr[0], 0.5e-9, p_word, w)
        expect = (loop.C_FILTER["vtr"] + 0.5e-12) * 1e6 * np.diff(tr[:loop.N_RUN + 1])
        self.assertTrue(np.allclose(r["q"], expect, rtol=1e-3))
        r0 = loop.cycles_measure(t, ref, div, ring, nodes, C, tr[0], 0.5e-9, p_word)
        self.assertTrue(np.allclose(r0["q"], expect / 1.5, rtol=1e-3))

    def test_behavioural_deck_carries_the_tuning_port(self):
        c = dict(C, name="tt")
        st = {"vt1_end": 0.6, "n1_end": 0.6, "vtr_end": 0.6, "pg": 0.78}
        deck = loop.behav_cp_deck(c, "h", "n", [(0.3, 2.8e9), (0.9, 3.1e9)], st, 50e-9, 1e-7,
                                  "0", "x", [], cvt=0.56e-12)
        self.assertIn("Cvt_ring VTR 0 5.6000e-13", deck)
        self.assertIn(f"Cw_vtr VTR 0 {loop.C_W_VTR:.4e}", deck)

    def test_every_divided_edge_before_the_train_is_met(self):
        # run 2's deck: a 1 ns and a 0.5 ns delay of its own divided edge, gated off once the
        # captured edge has come, added into the reference
        c = dict(C, name="tt")
        st = {"vt1_end": 0.6, "n1_end": 0.6, "vtr_end": 0.6, "pg": 0.78}
        train = dict(t_rel=20e-9, j=4, k=2, d0=9.4e-9, step=0.0)
        deck = loop.top_deck(c, "* inc", 6, st, 4e-7, ([], train), None)
        self.assertIn(".model trg_d1 d_buffer(rise_delay=1n fall_delay=1n)", deck)
        self.assertIn(".model trg_d2 d_buffer(rise_delay=0.5n fall_delay=0.5n)", deck)
        self.assertIn("Acl [tdiv1 ~tdiv2 q4b] tclr trg_and", deck)
        self.assertIn("Bref refb 0 V = 1.2 * max(v(clra), max((v(goa) > 0.5 && time > v(th) + 1e-9", deck)
        # runs 1 and 3: a lone edge at each clearing time, none after the train's start
        clears = [41e-9, 51e-9, 61e-9]
        deck = loop.behav_cp_deck(c, "h", "n", [(0.3, 2.8e9), (0.9, 3.1e9)], st, 79.5e-9, 2e-7,
                                  "0", "x", clears)
        line = [x for x in deck.splitlines() if x.startswith("VREF1")][0]
        vals = [float(v) for v in line[line.index("pwl(") + 4:-1].split()]
        times, levels = np.array(vals[0::2]), np.array(vals[1::2])
        rises = times[1:][(levels[:-1] == 0) & (levels[1:] > 0)]
        self.assertTrue(np.allclose(rises, np.array(clears) + 20e-12, atol=1e-15))
        self.assertIn("VREF2 refm 0 pulse(0 1.2 7.949000e-08 2.000e-11", deck)
        self.assertIn("Vhctl hctl 0 pwl(0 1 7.900000e-08 1", deck)
        with self.assertRaises(sl.BenchError):       # a clearing edge inside the train
            loop.behav_cp_deck(c, "h", "n", [(0.3, 2.8e9), (0.9, 3.1e9)], st, 79.5e-9, 2e-7,
                               "0", "x", [79e-9])

    def test_garbled_divider_raises(self):
        t, ref, div, ring, nodes, tr, td, p_word = self.cycles()
        with self.assertRaises(sl.BenchError):
            loop.cycles_measure(t, ref, np.zeros_like(div), ring, nodes, C, tr[0], 0.5e-9, p_word)

    def judged(self, f2=1.0, q2=None, counts=None, err=None):
        ratios = np.array([29, 30] * 5)
        td3 = np.concatenate([[0.0], np.cumsum(ratios)]) / 2.96e9
        q3 = np.array([10e-15, -10e-15] * 5)
        err3 = np.array([0.6e-9, 0.4e-9] * 5 + [0.6e-9])      # run 3's zero: 0.5 ns
        r3 = {"td": td3, "q": q3, "err": err3}
        err = err3.copy() if err is None else err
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

    def test_sign_judged_against_run_3s_own_zero(self):
        # runs 2 and 3 both meet a cycle 30 ps over run 3's zero (0.5 ns: run 3's charge is
        # 100 uA x its error less 0.5 ns); run 2's small positive charge there is right,
        # whatever the pump deck's offset (t_zero 0.55 ns here) says, and a small negative
        # one is wrong (the charges agree within 20% in both cases)
        err = np.array([0.6e-9, 0.4e-9] * 5 + [0.6e-9])
        err[4] = 0.53e-9
        for q_4, locked in ((1.5e-15, 1), (-0.5e-15, 0)):
            q2 = np.array([10e-15, -10e-15] * 5)
            q2[4] = q_4
            r2, r3 = self.judged(q2=q2, err=err)
            r3["err"] = err.copy()
            r3["q"] = 100e-6 * (err[:-1] - 0.5e-9)
            r2["t_zero"] = 0.55e-9
            self.assertEqual(loop.judge_cycles(r2, r3, 1), locked, q_4)

    def test_release_cycle_not_judged(self):
        # the first cycle after the filter's release (N_RELEASE) carries neither the sign, the
        # count nor the charge's agreement
        self.assertEqual(loop.N_RELEASE, 1)
        q2 = np.array([10e-15, -10e-15] * 5)
        q2[0] = -30e-15
        counts = np.array([29, 30] * 5)
        counts[0] = 31
        self.assertEqual(loop.judge_cycles(*self.judged(q2=q2, counts=counts), 1), 1)
        q2[1] = 10e-15                                  # cycle 1 is judged
        self.assertEqual(loop.judge_cycles(*self.judged(q2=q2), 1), 0)

    def test_charge_zero(self):
        err = np.array([300, 450, 600, 750, 500, 350]) * 1e-12
        q = 80e-6 * (err - 520e-12)
        self.assertAlmostEqual(loop.charge_zero(err, q) * 1e12, 520.0, places=6)
        with self.assertRaises(sl.BenchError):                  # falling
            loop.charge_zero(err, -q)
        with self.assertRaises(sl.BenchError):                  # all on one side
            loop.charge_zero(err, 80e-6 * (err - 320e-12))
        with self.assertRaises(sl.BenchError):                  # too few
            loop.charge_zero(err[:3], q[:3])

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
    """track_err: each run's step response is its error less the stepless behavioural run's,
    about its own settled value (its mean over the last N_SETTLED cycles); the figure is the
    rms of the responses' difference over the cycles after the step, over the rms of the
    transistor one."""
    T0 = 0.55e-9
    N = 40

    def shape(self):
        # a step response that has died by cycle 30 (exactly 0 from there)
        k = np.arange(self.N)
        h = np.exp(-k / 5.0) - 0.15 * np.exp(-k / 12.0) * (k > 0)
        h[30:] = 0.0
        return h

    def runs(self, step=200e-12, diff=0.0, offset=0.0):
        # the stepless run carries the modulator's pattern and a start transient; the
        # behavioural step run adds step x h; the transistor run adds step x h / (1 - diff)
        # (so its response differs from the behavioural one by `diff` of its own rms) and a
        # static offset from the first cycle after the step on, held to the end
        rng = np.random.default_rng(7)
        mash = 338e-12 * (rng.integers(-1, 2, self.N) * 0.6)
        b0 = self.T0 + mash + 30e-12 * np.exp(-np.arange(self.N) / 8.0)
        h = self.shape()
        b1 = b0 + step * h
        t = b0 + step * h / (1 - diff)
        t[1:] += offset
        return t, b1, b0

    def test_same_response_is_zero(self):
        r = loop.track_err(*self.runs())
        self.assertAlmostEqual(r["pct"], 0.0, places=9)
        self.assertGreater(r["rms_t"], 0)

    def test_known_shape_differences_either_sign_of_step(self):
        for step in (200e-12, -250e-12):
            for diff in (0.05, 0.30):
                r = loop.track_err(*self.runs(step=step, diff=diff))
                self.assertAlmostEqual(r["pct"], 100 * diff, places=6, msg=(step, diff))
                self.assertAlmostEqual(r["offset_diff"], 0.0, delta=1e-18)

    def test_twice_or_opposite_response(self):
        t, b1, b0 = self.runs()
        # a behavioural response twice the transistor's is 100%, the opposite sign 200%
        self.assertAlmostEqual(loop.track_err(t, b0 + 2 * (b1 - b0), b0)["pct"], 100.0, places=6)
        self.assertAlmostEqual(loop.track_err(t, b0 - (b1 - b0), b0)["pct"], 200.0, places=6)

    def test_static_offset_does_not_move_the_figure(self):
        for off in (40e-12, -25e-12):
            a = loop.track_err(*self.runs(diff=0.05))
            b = loop.track_err(*self.runs(diff=0.05, offset=off))
            self.assertAlmostEqual(b["pct"], a["pct"], places=6)
            self.assertAlmostEqual(b["pct"], 5.0, places=6)
            self.assertAlmostEqual(b["offset_diff"], off, delta=1e-18)

    def test_modulator_pattern_cancels(self):
        t, b1, b0 = self.runs(diff=0.30)
        mash = 338e-12 * np.random.default_rng(5).integers(-1, 2, self.N)
        a = loop.track_err(t, b1, b0)["pct"]
        b = loop.track_err(t + mash, b1 + mash, b0 + mash)["pct"]
        self.assertAlmostEqual(a, b, places=6)

    def test_settled_value_from_the_last_cycles(self):
        # responses that settle 10 ps apart: the difference goes to offset_diff, not the figure
        t, b1, b0 = self.runs(diff=0.05)
        r = loop.track_err(t + 10e-12, b1, b0)
        self.assertAlmostEqual(r["offset_diff"], 10e-12, delta=1e-18)
        self.assertAlmostEqual(r["settled_t"] - r["settled_b"], 10e-12, delta=1e-18)
        self.assertAlmostEqual(r["pct"], 5.0, places=6)

    def test_unequal_lengths_use_the_common_cycles(self):
        t, b1, b0 = self.runs(diff=0.30)
        r = loop.track_err(t, b1[:36], b0)
        self.assertAlmostEqual(r["pct"], 30.0, places=6)
        self.assertEqual(len(r["resp_t"]), 36)

    def test_too_short_flat_or_garbled_raises(self):
        t, b1, b0 = self.runs()
        with self.assertRaises(sl.BenchError):
            loop.track_err(t[:loop.N_SETTLED + 1], b1, b0)
        with self.assertRaises(sl.BenchError):
            loop.track_err(b0, b1, b0)          # no response in the transistor run
        bad = t.copy()
        bad[5] = np.nan
        with self.assertRaises(sl.BenchError):
            loop.track_err(bad, b1, b0)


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
        place = dict(periods=89, k_pre=2, e_c=0.55e-9)
        fc = {"move": {"t0": 20e-9, "k": 52, "t_stop": 38.5e-9, "kv": 6.6e8},
              "place": dict(place, t0=39.5e-9, k=16, kv=6.6e8)}
        train = dict(t_rel=20e-9, j=4, k=2, d0=9.4e-9, step=200e-12)
        deck = loop.top_deck(c, "* inc", 6, st, 4e-7, ([], train), None,
                             extra=["v(th)"], fcorr=fc)
        ctl = deck[deck.index(".control"):].splitlines()
        # the stops are the first breakpoints (before the saves), each deleted before its resume
        i_save = [i for i, x in enumerate(ctl) if x.startswith("save")][0]
        self.assertLess(ctl.index("stop when time > 3.850000e-08"), i_save)
        self.assertLess(ctl.index("stop when v(godla) > 0.5"), i_save)
        self.assertIn("v(godla)", ctl[i_save])
        res = [i for i, x in enumerate(ctl) if x == "resume"]
        self.assertEqual(len(res), 2)
        self.assertLess(ctl.index("delete 1"), res[0])
        self.assertLess(res[0], ctl.index("delete 2"))
        self.assertLess(ctl.index("delete 2"), res[1])
        self.assertIn("meas tran fcb when dfc=0 rise=53 td=2.000000e-08", ctl)
        self.assertIn(f"let fcdv = ({loop.F_TARGET:.9e} - fcf) / 6.600000e+08", ctl)
        for src, v in (("vh_vt", "fhvt"), ("vh_n1", "fhn1"), ("vh_vtr", "fhvtr")):
            self.assertLess(ctl.index(f"alter {src} dc = $&{v}"), res[0])
        self.assertIn("let fhn1 = 0.610000 + fcdv", ctl)
        # the placement: the ring timed again from 39.5 ns, the train's start set for it
        self.assertIn("meas tran fcd when dfc2=0 rise=17 td=3.950000e-08", ctl)
        self.assertLess(res[0], ctl.index("let dfc2 = v(ckoutp) - v(ckoutn)"))
        # tt: the second move of what is left, and the train placed for F_TARGET
        self.assertIn(f"let fdv2 = ({loop.F_TARGET:.9e} - fcf2) / 6.600000e+08", ctl)
        self.assertIn("let fhvtr2 = fhvtr + fdv2", ctl)
        self.assertLess(res[0], ctl.index("alter vh_vtr dc = $&fhvtr2"))
        self.assertLess(ctl.index("alter vh_vtr dc = $&fhvtr2"), res[1])
        self.assertIn(f"let fd0 = {89 / loop.F_TARGET:.9e} - {2 / loop.FREF:.9e} - 5.500000e-10", ctl)
        self.assertLess(res[0], ctl.index("alter vd0 dc = $&fd0"))
        self.assertLess(ctl.index("alter vd0 dc = $&fd0"), res[1])
        # the held sources are plain DC values, which alter can move
        self.assertIn("Vh_n1 h_n1 0 0.61000", deck)
        with self.assertRaises(sl.BenchError):
            loop.top_deck(c, "* inc", 6, st, 4e-7, ([], None), None, dv=0.01, fcorr=fc)
        with self.assertRaises(sl.BenchError):      # a placement needs the counted train
            loop.top_deck(c, "* inc", 6, st, 4e-7, ([], None), None, fcorr={"place": fc["place"]})
        with self.assertRaises(sl.BenchError):      # a second move needs the first
            loop.top_deck(c, "* inc", 6, st, 4e-7, ([], train), None, fcorr={"place": fc["place"]})
        # the two-run path: no move, one stop
        ctl = loop.top_deck(c, "* inc", 6, st, 4e-7, ([], train), None, extra=["v(th)"],
                            fcorr={"place": dict(place, t0=20e-9, k=70)})
        ctl = ctl[ctl.index(".control"):].splitlines()
        self.assertNotIn("alter vh_vt dc = $&fhvt", ctl)
        self.assertNotIn("let fhvtr2 = fhvtr + fdv2", ctl)
        self.assertIn(f"let fd0 = 89 / fcf2 - {2 / loop.FREF:.9e} - 5.500000e-10", ctl)
        self.assertIn("stop when v(godla) > 0.5", ctl)
        self.assertIn("delete 1", ctl)
        self.assertNotIn("delete 2", ctl)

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


class Modulator(unittest.TestCase):
    """The mirror of rtl/mash2.sv and the quantities the counted train takes from it."""

    def test_known_words_for_29_6(self):
        # F = 0.6 x 2^20 (rounded): the MASH 1-1's first words from reset (the RTL gives the
        # same in d_cosim: bench/cosim/mash2_cosim.cir's word, mash_check in each run)
        w = loop.mash_words(int(round(29.6 * 2**20)), 12)
        self.assertEqual(w, [13, 14, 14, 14, 13, 13, 14, 14, 14, 13, 13, 14])
        self.assertAlmostEqual(16 + np.mean(loop.mash_words(int(round(29.6 * 2**20)), 5000)),
                               29.6, delta=0.001)

    def test_integer_word_and_saturation(self):
        self.assertEqual(loop.mash_words(28 << 20, 5), [12] * 5)      # no fraction: N exactly
        self.assertEqual(loop.mash_words(10 << 20, 3), [0] * 3)       # below 16: P = 0
        self.assertEqual(loop.mash_words(31 << 20 | 1 << 19, 4)[1:], [15] * 3)   # above 31
        for bad in (-1, 1 << 25):
            with self.assertRaises(sl.BenchError):
                loop.mash_words(bad, 3)

    def test_ratios_lag_the_words_by_one_edge(self):
        # the period from edge 1 after the release still divides by 16 (P_IN's reset value)
        r = loop.mash_ratios(int(round(29.6 * 2**20)), 6)
        self.assertEqual(list(r), [16, 29, 30, 30, 30, 29])

    def test_deviation(self):
        d = loop.mash_deviation([29, 30, 30], 29.6)
        self.assertTrue(np.allclose(d, [0.0, -0.6, -0.2, 0.2]))
        # from edge 2 after the release: 0, -0.6, -0.2, 0.2, 0.6, 0.0 ring periods
        r = loop.mash_ratios(int(round(29.6 * 2**20)), 7)[1:6]
        d = loop.mash_deviation(r, int(round(29.6 * 2**20)) / 2**20)
        self.assertTrue(np.allclose(d, [0.0, -0.6, -0.2, 0.2, 0.6, 0.0], atol=1e-5))

    def test_rtl_check_words_parsed(self):
        # P as 1 V a bit: reset's 0 before the first clock after the release, then the words
        n = 5
        words = [0] + loop.mash_words(loop.FREQ_WORD, n)
        t = np.arange(0, (30 + 10 * n) * 1e-9, 0.1e-9)
        cols = []
        for bit in (3, 2, 1, 0):
            v = np.zeros_like(t)
            for m, w in enumerate(words[1:], start=1):
                v[t >= (15 + 10 * m + 0.1) * 1e-9] = (w >> bit) & 1
            cols.append(v)
        self.assertEqual(loop.mash_check_words(t, cols, n), words)
        with self.assertRaises(sl.BenchError):
            loop.mash_check_words(t, cols[:3], n)
        half = [c * 0.5 for c in cols]
        with self.assertRaises(sl.BenchError):
            loop.mash_check_words(t, half, n)


class CountedTrain(unittest.TestCase):
    """The counted train: where the compared edge comes, where the reference is put, and the
    deck that counts the edges."""
    F = 2.96e9

    def test_plan_span_from_the_captured_edges_own_ratio(self):
        # J = 4, K = 2: the captured edge starts the period of ratio 30 (P0 = 14, the word
        # of edge 3), then 30 and 29: the compared edge (7) comes 89 ring periods after it
        plan = loop.train_plan(0.55e-9, 10)
        self.assertEqual((loop.J_CAPTURE, loop.K_PRE), (4, 2))
        self.assertEqual(plan["c_edge"], 7)
        self.assertEqual(plan["span"], 89)
        self.assertEqual(list(plan["cmp"][:5]), [29, 30, 30, 30, 29])
        self.assertEqual(len(plan["cmp"]), 10)

    def test_train_start_meets_the_compared_edge_at_the_intent(self):
        # the ring at f from the captured edge TH: edge c at TH + span / f; the reference's
        # edge K at TH + d0 + K / FREF; their difference is e_c, for any f
        for f in (self.F, self.F * 1.003):
            plan = loop.train_plan(0.55e-9, 10)
            d0 = loop.train_d0(plan, f)
            th = 47.3e-9
            td_c = th + plan["span"] / f
            tr_k = th + d0 + loop.K_PRE / loop.FREF
            self.assertAlmostEqual((td_c - tr_k) * 1e12, 550.0, places=6)
        # a train placed as if every divided period were 1 / FREF (the old placement), with
        # the ring at the carrier, misses by (span - (K + 1) x 29.6) ring periods: 0.2 here
        td_c = th + plan["span"] / self.F
        old = th + (loop.K_PRE + 1) / loop.FREF - 0.55e-9
        self.assertAlmostEqual((td_c - old - 0.55e-9) * 1e12, 0.2 / self.F * 1e12, places=3)

    def test_sequence_checked_against_the_mirror(self):
        plan = loop.train_plan(0.55e-9, 10)
        r = plan["ratios"][loop.J_CAPTURE - 1:]
        th = 47.3e-9
        td = th + np.concatenate([[0.0], np.cumsum(r[:8])]) / self.F
        td = np.concatenate([[th - 10e-9], td])          # an edge before the captured one
        words = {round(x * 1e13): int(w) - 16 for x, w in zip(td[1:], r)}

        def word(x):
            k = min(words, key=lambda key: abs(key - (x + 50e-12) * 1e13))
            return words[k]
        got = loop.check_sequence(td, word, plan, th)
        self.assertEqual(list(got), list(r[:len(got)]))
        with self.assertRaises(sl.BenchError):           # one word off
            loop.check_sequence(td, lambda x: word(x) + (1 if x > td[4] else 0), plan, th)
        with self.assertRaises(sl.BenchError):           # the captured edge is not there
            loop.check_sequence(td, word, plan, th + 1e-9)

    def test_counting_deck(self):
        c = dict(C, name="tt")
        st = {"vt1_end": 0.6, "n1_end": 0.6, "vtr_end": 0.6, "pg": 0.78}
        train = dict(t_rel=20e-9, j=4, k=2, d0=9.4e-9, step=200e-12)
        deck = loop.top_deck(c, "* inc", 6, st, 4e-7, ([], train), "lib.so")
        lines = deck.splitlines()
        # the release flop clocked by DIV's falling edge, then four counting flops by DIV
        self.assertIn("Arst reld divn tnul tnul rstd rstdb trg_ff", lines)
        self.assertIn("Ainv divd divn trg_inv", lines)
        self.assertIn("Acnt1 rstd divd tnul tnul q1 q1b trg_ff", lines)
        self.assertIn("Acnt4 q3 divd tnul tnul q4 q4b trg_ff", lines)
        self.assertNotIn("Acnt5", deck)
        self.assertIn("Atda [q4] [goa] trg_dac", lines)
        # the modulator's reset is the release flop's output, its clock the counted DIV
        self.assertTrue(any(x.startswith("Amash [rstd divd ") for x in lines))
        self.assertNotIn("Vrst rsta", deck)
        # the step: compared edges (from edge K) STEP earlier; the hold let go 0.5 ns before
        self.assertIn("(time > v(th) + v(d0n) + 1.750000e-08 ? 2.000000e-10 : 0)", deck)
        self.assertIn("time > v(th) + v(d0n) + 1.930000e-08) ? 0 : 1", deck)
        self.assertIn("Vd0 d0n 0 9.400000e-09", lines)
        with self.assertRaises(sl.BenchError):
            loop.top_deck(c, "* inc", 6, st, 4e-7, ([], dict(train, j=1)), None)

    def test_fd0_parse(self):
        self.assertEqual(loop.fd0_parse("x\nfd0 9.45e-09 2.96e9\n"), (9.45e-9, 2.96e9))
        for bad in ("", "fd0\n", "fd0 9e-9\n", "fd0 x 2.96e9\n", "fd0 9e-9 2.96e9\nfd0 9e-9 2.96e9\n",
                    "fd0 -1e-9 2.96e9\n", "fd0 3e-8 2.96e9\n", "fd0 9e-9 2.96e5\n"):
            with self.assertRaises(sl.BenchError):
                loop.fd0_parse(bad)


class SessionInNgspice(unittest.TestCase):
    """The whole deck's session (its two stops, the captured edge's analog time, the train's
    placement and step) run in ngspice on a stand-in for the IP: the ring a 2.96 GHz sine,
    DIV a 100 MHz pulse (ratio 29.6 a period). ngspice must be on the machine."""
    STUB = """* a stand-in for the IP's ports (not the IP): the ring a sine, DIV a pulse
.subckt lpfstub
Rn1 n1 0 1meg
Cn1 n1 0 1p
.ends
.subckt corestub
Rpg pg 0 1meg
Cpg pg 0 1p
.ends
.subckt cpstub
Xlpf lpfstub
Xcore corestub
.ends
.subckt sculptspread REF EN B3 B2 B1 B0 TRIM3 TRIM2 TRIM1 TRIM0 RCODE3 RCODE2 RCODE1 RCODE0
+ DLY2 DLY1 DLY0 PRESET P_IN3 P_IN2 P_IN1 P_IN0 DIV CKOUTP CKOUTN VT VDD VCC VSS
Bp CKOUTP VSS V = 1.2 + 0.2 * sin(2 * pi * 2.96e9 * time)
Bn CKOUTN VSS V = 1.2 - 0.2 * sin(2 * pi * 2.96e9 * time)
Vdiv DIV VSS pulse(0 1.2 1n 60p 60p 5n 10n)
Rvt VT VSS 1meg
Cvt VT VSS 1p
Rvtr vtr VSS 1meg
Cvtr vtr VSS 1p
Xcp cpstub
.ends
"""

    def test_stops_capture_and_placement(self):
        c = dict(C, name="tt")
        st = {"vt1_end": 0.6, "n1_end": 0.6, "vtr_end": 0.6, "pg": 0.78}
        place = dict(periods=89, k_pre=2, e_c=0.55e-9)
        end_after = 4.5 / loop.FREF - 200e-12
        fc = {"move": {"t0": 20e-9, "k": 52, "t_stop": 38.5e-9, "kv": 6.6e8},
              "place": dict(place, t0=39.5e-9, k=16, kv=6.6e8, end_after=end_after)}
        train = dict(t_rel=20e-9, j=4, k=2, d0=9.4e-9, step=200e-12)
        deck = loop.top_deck(c, self.STUB, 6, st, 150e-9, ([], train), None, extra=["v(th)"],
                             fcorr=fc)
        deck = deck.replace("method=trap klu", "method=trap")   # the stand-in is tiny
        with tempfile.TemporaryDirectory() as d:
            out = sl.run(d, "ctl", deck, allow=(r"doAnalyses: pause requested",))
            t, w = sl.read_wrdata(Path(d) / "loop_wave.txt")
        f, dv = loop.fcorr_parse(out)
        d0, f2 = loop.fd0_parse(out)
        self.assertAlmostEqual(f / 2.96e9, 1.0, places=6)
        self.assertAlmostEqual(dv, 0.0, delta=1e-5)
        self.assertAlmostEqual(f2 / 2.96e9, 1.0, places=6)
        f3, dv2 = loop.fcorr_parse(out, "fcorr2")
        self.assertEqual(f3, f2)
        self.assertAlmostEqual(dv2, 0.0, delta=1e-5)
        # placed for F_TARGET (the session substitutes six significant digits: 0.03 ps)
        self.assertAlmostEqual(d0, 89 / loop.F_TARGET - 2 / loop.FREF - 0.55e-9, delta=1e-13)
        # the captured edge: the 4th rising DIV edge after the first falling one after 20 ns
        # (falling at 26.06 ns: rising at 31, 41, 51, 61 ns), at its 50% crossing
        th = w[-1][-1]
        td = loop.edges(t, w[1], 0.6)
        self.assertAlmostEqual(th * 1e9, 61.03, delta=0.001)
        # (the stand-in's edge crosses 0.4 to 0.6 VDD in 12 ps, two time points: within 1 ps)
        self.assertAlmostEqual((th - td[np.argmin(np.abs(td - th))]) * 1e12, 0.0, delta=1.0)
        # the reference: the lone edge 1 ns after TH, then the train; edge K = 2 is STEP early
        tr = loop.edges(t, w[0], 0.6)
        tr = tr[tr > th]
        want = [th + 1e-9, th + d0, th + d0 + 1 / loop.FREF, th + d0 + 2 / loop.FREF - 200e-12,
                th + d0 + 3 / loop.FREF - 200e-12, th + d0 + 4 / loop.FREF - 200e-12]
        self.assertEqual(len(tr), 6)
        # the session's last stop: the run ends end_after after the train's start, not at 150 ns
        self.assertAlmostEqual(t[-1] * 1e9, (th + d0 + end_after) * 1e9, delta=0.01)
        # (the lone edge is a step, its time within a time step; the train's are ramps)
        self.assertAlmostEqual((tr[0] - want[0]) * 1e12, 0.0, delta=7.0)
        self.assertTrue(np.allclose(tr[1:], want[1:], atol=0.2e-12), (tr - np.array(want)) * 1e12)


class SettlingMarks(unittest.TestCase):
    """Runs 1 and 3's divided edges: the mean ratio, then the modulator's own periods into
    the compared edge; run 3's counted train."""

    def test_settle_marks_end_on_the_compared_edge(self):
        pre, marks = loop.settle_marks(70, 7, 29.6, pre=4)
        self.assertTrue(np.allclose(pre, [-4 * 29.6, -3 * 29.6, -2 * 29.6, -29.6]))
        self.assertEqual(len(marks), 73)
        k_sw = 70 - 5
        self.assertTrue(np.allclose(marks[:k_sw + 1], 29.6 * np.arange(k_sw + 1)))
        # edges 2 to 7 after the release: periods 29, 30, 30, 30, 29 (mash_ratios)
        self.assertTrue(np.allclose(np.diff(marks[k_sw:71]), [29, 30, 30, 30, 29]))
        self.assertTrue(np.allclose(np.diff(marks[70:]), [29, 30]))
        with self.assertRaises(sl.BenchError):
            loop.settle_marks(4, 7, 29.6)

    def test_run_3_marks(self):
        plan = loop.train_plan(0.55e-9, 11)
        lone, marks = loop.cycles_b_marks(plan, 11, 29.6, pre=4)
        # the captured edge at -span, cleared; four lone edges before it
        self.assertTrue(np.allclose(lone, [-89 - 4 * 29.6, -89 - 3 * 29.6, -89 - 2 * 29.6,
                                           -89 - 29.6, -89]))
        # the K_PRE edges after the captured one (periods 30, 30, 29), then the compared
        self.assertTrue(np.allclose(marks[:3], [-59, -29, 0]))
        self.assertTrue(np.allclose(np.diff(marks[2:]), plan["cmp"][:11]))

    def test_marks_divider_rises_at_the_marks(self):
        expr = loop.marks_divider([-30.0, 0.0, 29.0, 59.0])
        vals = [float(x) for x in expr[len("pwl(v(PHI), "):-1].split(",")]
        x, y = np.array(vals[0::2]), np.array(vals[1::2])
        self.assertTrue(np.all(np.diff(x) > 0))
        phi = np.arange(-40, 80, 0.001)
        lvl = np.interp(phi, x, y)
        rises = phi[1:][(lvl[:-1] < 0.5) & (lvl[1:] >= 0.5)]
        self.assertTrue(np.allclose(rises, [-30, 0, 29, 59], atol=0.002))
        with self.assertRaises(sl.BenchError):
            loop.marks_divider([0.0, 0.1])


class DividerEdge(unittest.TestCase):
    """Runs 1 and 3's DIV edge: a ramp into an RC fitted to the whole deck's DIV edge."""

    def test_fit_reproduces_the_edge(self):
        for a, b in ((56.2e-12, 101.2e-12), (78.4e-12, 137.0e-12)):
            tr, tau, delay = loop.div_edge_fit(a, b)
            t1, t5, t9 = (loop.edge_crossing(x, tr, tau) for x in (0.1, 0.5, 0.9))
            self.assertAlmostEqual((t5 - t1) / a, 1.0, places=6)
            self.assertAlmostEqual((t9 - t5) / b, 1.0, places=6)
            self.assertAlmostEqual(delay, t5 - tr / 2, delta=1e-16)
            self.assertGreater(delay, 0)

    def test_rc_alone_and_ramp_alone_limits(self):
        # an RC from a step: 10-50% is ln(1.8) tau, 50-90% ln(5) tau: ratio 0.365, refused;
        # so is a ramp alone (ratio 1)
        for a, b in ((np.log(1.8), np.log(5.0)), (1.0, 1.0), (-1.0, 2.0)):
            with self.assertRaises(sl.BenchError):
                loop.div_edge_fit(a * 1e-11, b * 1e-11)

    def test_edge_level_is_continuous_and_rises(self):
        t = np.linspace(0, 600e-12, 2001)
        y = loop.edge_level(t, 88e-12, 63e-12)
        self.assertTrue(np.all(np.diff(y) >= 0))
        self.assertAlmostEqual(y[0], 0.0, places=12)
        k = int(np.searchsorted(t, 88e-12))
        self.assertLess(abs(y[k] - y[k - 1]), 0.01)

    def test_pwl_edge_crosses_half_at_its_delay(self):
        # run 3's DIV as the deck draws it: its 50% crossing edge_delay after the mark
        tr, tau, d = loop.div_edge_fit(78.4e-12, 137.0e-12)
        f0 = loop.F_TARGET
        e = loop.marks_divider([0.0, 30.0, 60.0], shape=(tr, tau), f0=f0)
        vals = [float(x) for x in e[len("pwl(v(PHI), "):-1].split(",")]
        x, y = np.array(vals[0::2]), np.array(vals[1::2])
        self.assertTrue(np.all(np.diff(x) > 0))
        phi = np.arange(-5, 70, 1e-5)
        lv = np.interp(phi, x, y)
        half = phi[1:][(lv[:-1] < 0.5) & (lv[1:] >= 0.5)]
        self.assertTrue(np.allclose(half, np.array([0, 30, 60]) + loop.edge_delay(tr, tau) * f0,
                                    atol=2e-4))
        self.assertAlmostEqual(loop.edge_delay(tr, tau) * 1e12, d * 1e12, delta=1.0)
        with self.assertRaises(sl.BenchError):           # marks too close for the edge
            loop.marks_divider([0.0, 8.0], shape=(tr, tau), f0=f0)

    def test_measure_on_a_known_edge(self):
        tr, tau, _ = loop.div_edge_fit(56.2e-12, 101.2e-12)
        t = np.arange(0, 60e-9, 0.5e-12)
        v = np.zeros_like(t)
        for t0 in (10e-9, 20e-9, 30e-9, 40e-9):
            v += 1.2 * np.where(t > t0, loop.edge_level(t - t0, tr, tau), 0.0) \
                * np.where(t < t0 + 5e-9, 1.0, 0.0)
        a, b = loop.div_edge_measure(t, v, 1.2, 5e-9)
        self.assertAlmostEqual(a * 1e12, 56.2, delta=0.3)
        self.assertAlmostEqual(b * 1e12, 101.2, delta=0.3)
        with self.assertRaises(sl.BenchError):
            loop.div_edge_measure(t, v, 1.2, 35e-9)      # fewer than three edges


if __name__ == "__main__":
    unittest.main()
