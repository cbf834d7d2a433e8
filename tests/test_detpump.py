"""Tests of bench detpump's own measurements (bench/detpump.py): charge per cycle from the
integrator, charge noise and the grid check, dead zone, gain ratio each side, zero-charge
offset, overlap, blind time, the pump's worst drop, the ring's band and gain, the ripple's
fundamental and the spur (and the ring's load in the spur deck), the blind deck's delays each
side, the cold start (its settling time, the raw file it is read from, the charge decks' hint
and their refusal of a transient op), and how a mismatch sample run is told apart.

Each case is a signal with a known answer, tight enough to catch a factor of 2, a swapped
edge or a swapped sign; where a worst is picked, unequal values in both orders; a missing or
garbled input must raise.
    python3 -m unittest tests/test_detpump.py
"""
import math
import os
import sys
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import detpump as dp  # noqa: E402
import spicelib as sl  # noqa: E402

ICP = 128e-6


def sweep(fn, offsets=None):
    x = np.array(dp.OFFSETS if offsets is None else offsets, float)
    return x, np.array([fn(v) for v in x])


class ChargePerCycle(unittest.TestCase):
    def test_integrator_windows(self):
        # integrator voltage (1 V = 1 pC): -58 fC a cycle of bleed, +10 fC stepped in at each
        # cycle's edge, so every 10 ns window from 1 ns before an edge holds -48 fC
        t = np.linspace(0, 60e-9, 6001)
        qv = -58e-3 * (t / 1e-8)
        for k in range(1, 6):
            qv = qv + 10e-3 * (t >= k * 1e-8)
        starts = [k * 1e-8 - 1e-9 for k in range(1, 5)]
        q = dp.cycle_charges(t, qv, starts)
        np.testing.assert_allclose(q, -48e-15, atol=0.05e-15)

    def test_window_outside_raises(self):
        t = np.linspace(0, 20e-9, 101)
        with self.assertRaises(sl.BenchError):
            dp.cycle_charges(t, t * 0, [15e-9])

    def test_garbled_time_raises(self):
        t = np.array([0, 2e-9, 1e-9, 3e-9])
        with self.assertRaises(sl.BenchError):
            dp.cycle_charges(t, t * 0, [0.0])
        with self.assertRaises(sl.BenchError):
            dp.cycle_charges([], [], [0.0])

    def test_cycle_plan(self):
        ref, div, starts = dp.cycle_plan([50.0, -20.0], [0.0, 7.0])
        self.assertEqual(len(ref), dp.WARM + 2)
        self.assertAlmostEqual(div[dp.WARM] - ref[dp.WARM], 50e-12, delta=1e-18)
        self.assertAlmostEqual(div[dp.WARM + 1] - ref[dp.WARM + 1], -20e-12, delta=1e-18)
        self.assertAlmostEqual(ref[dp.WARM + 1], (dp.WARM + 2) * dp.T_REF + 7e-12, delta=1e-18)
        # windows stay on the nominal grid whatever the shift
        self.assertAlmostEqual(starts[1] - starts[0], dp.T_REF, delta=1e-18)
        with self.assertRaises(sl.BenchError):
            dp.cycle_plan([1.0, 2.0], [0.0])

    def test_pwl_overlap_raises(self):
        with self.assertRaises(sl.BenchError):
            dp.pwl([1e-9, 1.5e-9], 1.2, high=1e-9)


class NoiseAndGrid(unittest.TestCase):
    def test_spread(self):
        self.assertAlmostEqual(dp.charge_noise([-67.20e-15, -67.25e-15, -67.18e-15]),
                               0.07e-15, delta=1e-20)

    def test_few_or_nan_raise(self):
        with self.assertRaises(sl.BenchError):
            dp.charge_noise([1e-15, 2e-15])
        with self.assertRaises(sl.BenchError):
            dp.charge_noise([1e-15, float("nan"), 2e-15])

    def test_grid_gate(self):
        # gate: 0.25 x 128 uA x 5 ps = 0.16 fC
        self.assertTrue(dp.grid_ok(0.15e-15, ICP, 5.0))
        self.assertFalse(dp.grid_ok(0.17e-15, ICP, 5.0))
        self.assertTrue(dp.grid_ok(0.17e-15, ICP, 10.0))
        with self.assertRaises(sl.BenchError):
            dp.grid_ok(0.01e-15, 0.0, 5.0)
        with self.assertRaises(sl.BenchError):
            dp.grid_ok(float("nan"), ICP, 5.0)

    def test_subgrid(self):
        self.assertEqual(dp.subgrid([-100.0, -60.0, -25.0, -20.0, 0.0, 5.0, 20.0, 100.0], 20.0),
                         [-100.0, -60.0, -20.0, 0.0, 20.0, 100.0])

    def test_grid_choice(self):
        x, q = sweep(lambda v: ICP * np.sign(v) * max(0.0, abs(v) - 15) * 1e-12)
        # quiet: the 5 ps grid, 30 ps
        self.assertEqual(dp.dead_zone_on_grid(x, q, ICP, 0.01e-15)[:2], (30.0, 5.0))
        # noise for 10 ps only: the 10 ps grid sees the flat -10 to +10 (the slope from 10 to
        # 20 ps is exactly Icp / 2, not below it): 20 ps
        self.assertEqual(dp.dead_zone_on_grid(x, q, ICP, 0.3e-15)[:2], (20.0, 10.0))
        # a wide dead zone is decided on the 100 ps grid even through large noise
        xf, qf = sweep(lambda v: -70e-15 + 0 * v)
        self.assertEqual(dp.dead_zone_on_grid(xf, qf, ICP, 1.8e-15)[:2], (200.0, 100.0))
        # but a zero on a grid coarser than 10 ps is undecided
        xg, qg = sweep(lambda v: ICP * v * 1e-12)
        with self.assertRaises(sl.BenchError):
            dp.dead_zone_on_grid(xg, qg, ICP, 1.8e-15)
        with self.assertRaises(sl.BenchError):
            dp.dead_zone_on_grid(xg, qg, ICP, 10e-15)


class DeadZone(unittest.TestCase):
    def test_none(self):
        x, q = sweep(lambda v: ICP * v * 1e-12 - 60e-15)
        dz, slope = dp.dead_zone(x, q, ICP)
        self.assertEqual(dz, 0.0)
        np.testing.assert_allclose(slope, ICP, rtol=1e-9)

    def test_symmetric_zone(self):
        # flat within +-15 ps: the 5 ps grid gives 30 ps
        x, q = sweep(lambda v: ICP * np.sign(v) * max(0.0, abs(v) - 15) * 1e-12)
        dz, _ = dp.dead_zone(x, q, ICP)
        self.assertAlmostEqual(dz, 30.0)

    def test_one_side_each_order(self):
        # flat from 0 to +20 ps only, then from -20 to 0 only: 20 ps each way
        x, q = sweep(lambda v: ICP * (v if v < 0 else max(0.0, v - 20)) * 1e-12)
        self.assertAlmostEqual(dp.dead_zone(x, q, ICP)[0], 20.0)
        x, q = sweep(lambda v: ICP * (v if v > 0 else min(0.0, v + 20)) * 1e-12)
        self.assertAlmostEqual(dp.dead_zone(x, q, ICP)[0], 20.0)

    def test_half_gain_is_dead(self):
        # a gain of Icp / 4 everywhere (a factor of 2 below the threshold): the whole span
        x, q = sweep(lambda v: 0.25 * ICP * v * 1e-12)
        self.assertAlmostEqual(dp.dead_zone(x, q, ICP)[0], 200.0)
        # and Icp (a factor of 2 above): none
        x, q = sweep(lambda v: ICP * v * 1e-12)
        self.assertEqual(dp.dead_zone(x, q, ICP)[0], 0.0)

    def test_swapped_sign_is_dead(self):
        x, q = sweep(lambda v: -ICP * v * 1e-12)
        self.assertAlmostEqual(dp.dead_zone(x, q, ICP)[0], 200.0)

    def test_garbled_raise(self):
        x, q = sweep(lambda v: ICP * v * 1e-12)
        with self.assertRaises(sl.BenchError):
            dp.dead_zone(x[::-1], q[::-1], ICP)
        with self.assertRaises(sl.BenchError):
            dp.dead_zone(x, q[:-1], ICP)
        with self.assertRaises(sl.BenchError):
            dp.dead_zone(x[x > 0], q[x > 0], ICP)
        q2 = q.copy()
        q2[3] = float("nan")
        with self.assertRaises(sl.BenchError):
            dp.dead_zone(x, q2, ICP)


class GainRatio(unittest.TestCase):
    def test_each_side(self):
        # UP side (REF leads, offset > 0) at 1.0 Icp, DN side at 0.8 Icp, and the reverse
        x, q = sweep(lambda v: ICP * (1.0 if v > 0 else 0.8) * v * 1e-12)
        up, dn = dp.gain_ratios(x, q, ICP)
        self.assertAlmostEqual(up, 1.0, places=6)
        self.assertAlmostEqual(dn, 0.8, places=6)
        x, q = sweep(lambda v: ICP * (0.8 if v > 0 else 1.0) * v * 1e-12)
        up, dn = dp.gain_ratios(x, q, ICP)
        self.assertAlmostEqual(up, 0.8, places=6)
        self.assertAlmostEqual(dn, 1.0, places=6)

    def test_double_gain_and_sign(self):
        x, q = sweep(lambda v: 2 * ICP * v * 1e-12 - 50e-15)
        self.assertAlmostEqual(dp.gain_ratios(x, q, ICP)[0], 2.0, places=6)
        x, q = sweep(lambda v: -ICP * v * 1e-12)
        self.assertAlmostEqual(dp.gain_ratios(x, q, ICP)[1], -1.0, places=6)

    def test_too_few_points_raise(self):
        with self.assertRaises(sl.BenchError):
            dp.gain_ratios([-10.0, 0.0, 10.0], [0, 0, 0], ICP)


class ZeroOffset(unittest.TestCase):
    def test_line(self):
        x = np.array(dp.LOCK_FIT_PS)
        q = ICP * (x - 452.0) * 1e-12
        self.assertAlmostEqual(dp.zero_offset(x, q), 452.0, places=6)

    def test_falling_raises(self):
        with self.assertRaises(sl.BenchError):
            dp.zero_offset([300.0, 450.0, 600.0], [1e-15, 0.0, -1e-15])

    def test_outside_a_period_raises(self):
        # a nearly flat charge puts the zero microseconds away: not a lock
        with self.assertRaises(dp.NotFound):
            dp.zero_offset([350.0, 650.0], [-70e-15, -69.9e-15])


def pulses(t, spans, vdd=1.2, ramp=20e-12):
    v = np.zeros_like(t)
    for a, b in spans:
        v += np.clip((t - a) / ramp + 0.5, 0, 1) - np.clip((t - b) / ramp + 0.5, 0, 1)
    return vdd * v


class OverlapAndBlind(unittest.TestCase):
    def test_overlap(self):
        t = np.arange(0, 4e-9, 1e-12)
        up = pulses(t, [(1.00e-9, 1.30e-9)])
        dn = pulses(t, [(1.05e-9, 1.30e-9)])
        self.assertAlmostEqual(dp.overlap(t, up, dn, 0.6, 3e-9), 250e-12, delta=1e-12)
        self.assertAlmostEqual(dp.overlap(t, dn, up, 0.6, 3e-9), 250e-12, delta=1e-12)

    def test_overlap_missing_pulse_raises(self):
        t = np.arange(0, 4e-9, 1e-12)
        with self.assertRaises(sl.BenchError):
            dp.overlap(t, pulses(t, [(1e-9, 1.3e-9)]), t * 0, 0.6, 3e-9)

    def test_crossings(self):
        t = np.arange(0, 4e-9, 1e-12)
        v = pulses(t, [(1e-9, 2e-9)])
        self.assertAlmostEqual(dp.crossings(t, v, 0.6, True)[0], 1e-9, delta=0.5e-12)
        self.assertAlmostEqual(dp.crossings(t, v, 0.6, False)[0], 2e-9, delta=0.5e-12)

    def test_first_registered(self):
        d = [0.0, 40.0, 80.0, 120.0, 160.0]
        self.assertEqual(dp.first_registered(d, [False, False, True, True, True]), 80.0)
        # a lone early success does not count: the answer is the start of the last run
        self.assertEqual(dp.first_registered(d, [True, False, False, True, True]), 120.0)
        with self.assertRaises(sl.BenchError):
            dp.first_registered(d, [True, True, True, True, False])
        with self.assertRaises(sl.BenchError):
            dp.first_registered([], [])

    def test_registered(self):
        t = np.arange(0, 12e-9, 1e-12)
        # block at 0: second leading edge at LAG + 100 ps, output high to CLOSE (kept);
        # block at 4 ns: output falls 0.3 ns after the second edge (lost)
        e = dp.LAG + 100e-12
        sig = pulses(t, [(e, dp.CLOSE), (4e-9 + e, 4e-9 + e + 0.3e-9)])
        self.assertEqual(dp.registered(t, sig, [0.0, 4e-9], [100.0, 100.0], 0.6),
                         [True, False])
        self.assertEqual(dp.registered(t, sig, [4e-9, 0.0], [100.0, 100.0], 0.6),
                         [False, True])

    def test_blind_plan(self):
        ref, div, ub, db, tstop = dp.blind_plan([0.0, 100.0])
        self.assertEqual(len(ub), 2)
        self.assertEqual(len(db), 2)
        # UP side block 2: REF at t, DIV at t + LAG, REF again at t + LAG + 100 ps
        t = ub[1]
        self.assertTrue(any(abs(r - (t + dp.LAG + 100e-12)) < 1e-15 for r in ref))
        self.assertTrue(any(abs(v - (t + dp.LAG)) < 1e-15 for v in div))
        self.assertFalse(any(abs(v - (t + dp.LAG + 100e-12)) < 1e-15 for v in div))
        # DN side: the roles swap
        t = db[1]
        self.assertTrue(any(abs(v - (t + dp.LAG + 100e-12)) < 1e-15 for v in div))
        self.assertFalse(any(abs(r - (t + dp.LAG + 100e-12)) < 1e-15 for r in ref))
        self.assertGreater(tstop, db[-1])
        with self.assertRaises(sl.BenchError):
            dp.blind_plan([900.0])

    def test_blind_plan_each_side_its_own_delays(self):
        # UP side at 60 and 70 ps, DN side at 110, 120 and 130 ps; none on the other side
        ref, div, ub, db, tstop = dp.blind_plan([60.0, 70.0], [110.0, 120.0, 130.0])
        self.assertEqual((len(ub), len(db)), (2, 3))
        for t0, d in zip(db, [110.0, 120.0, 130.0]):
            self.assertTrue(any(abs(v - (t0 + dp.LAG + d * 1e-12)) < 1e-15 for v in div))
        for t0, d in zip(ub, [60.0, 70.0]):
            self.assertTrue(any(abs(r - (t0 + dp.LAG + d * 1e-12)) < 1e-15 for r in ref))
        self.assertFalse(any(abs(r - (ub[0] + dp.LAG + 110e-12)) < 1e-15 for r in ref))
        ref2, div2, ub2, db2, _ = dp.blind_plan([0.0, 100.0], None)
        self.assertEqual((len(ub2), len(db2)), (2, 2))
        with self.assertRaises(sl.BenchError):
            dp.blind_plan([60.0], [900.0])


class BlindSearch(unittest.TestCase):
    def run_search(self, bu, bd, up_from, dn_from):
        # coarse answers bu, bd; in the fine deck the UP side registers from up_from ps and the
        # DN side from dn_from ps
        t = np.linspace(0, 4e-9, 4001)
        up = np.where((t > 1.1e-9) & (t < 1.3e-9), 1.2, 0.0)
        dn = np.where((t > 1.15e-9) & (t < 1.35e-9), 1.2, 0.0)
        seen = {}

        def deck(hdr, net, vdd, deltas, name, deltas_dn=None):
            seen["up"], seen["dn"] = list(deltas), list(deltas_dn)
            return "deck", ["u"] * len(deltas), ["d"] * len(deltas_dn)

        def reg(t2, sig, blocks, deltas, level):
            edge = up_from if blocks and blocks[0] == "u" else dn_from
            return [d >= edge for d in deltas]

        with mock.patch.object(dp, "_blind_run", return_value=(t, up, dn, 0.6, bu, bd)), \
                mock.patch.object(dp, "_blind_deck", side_effect=deck), \
                mock.patch.object(dp, "run_tran"), \
                mock.patch.object(sl, "read_wrdata", return_value=(t, [up, dn])), \
                mock.patch.object(sl, "corner", return_value={"vdd": 1.2}), \
                mock.patch.object(dp, "registered", side_effect=reg):
            ov, blind = dp.blind_and_overlap("/tmp", "h", "n")
        return ov, blind, seen

    def test_each_side_its_own_bracket(self):
        ov, blind, seen = self.run_search(50.0, 100.0, 30.0, 80.0)
        self.assertEqual(seen["up"], [10.0, 20.0, 30.0, 40.0])
        self.assertEqual(seen["dn"], [60.0, 70.0, 80.0, 90.0])
        self.assertEqual(blind, 80.0)
        self.assertAlmostEqual(ov, 0.15e-9, delta=3e-12)
        # the worse side is picked in either order
        _, blind2, _ = self.run_search(100.0, 50.0, 60.0, 10.0)
        self.assertEqual(blind2, 60.0)

    def test_side_registered_from_zero_runs_none(self):
        _, blind, seen = self.run_search(0.0, 50.0, 0.0, 50.0)
        self.assertEqual(seen["up"], [])
        self.assertEqual(seen["dn"], [10.0, 20.0, 30.0, 40.0])
        self.assertEqual(blind, 50.0)


class PumpDrop(unittest.TestCase):
    def test_drop_each_end(self):
        vt = np.linspace(0, 1.2, 49)
        hi_end = 173e-6 * np.where(vt > 0.8, 1 - (vt - 0.8) * 0.6, 1.0)   # 9% down at 0.95
        lo_end = 173e-6 * np.where(vt < 0.4, 1 - (0.4 - vt) * 0.2, 1.0)   # 3% down at 0.25
        self.assertAlmostEqual(dp.worst_drop_pct(vt, hi_end), 9.0, places=6)
        self.assertAlmostEqual(dp.worst_drop_pct(vt, lo_end), 3.0, places=6)
        self.assertAlmostEqual(dp.worst_drop_pct(vt, np.minimum(hi_end, lo_end)), 9.0, places=6)
        self.assertEqual(dp.worst_drop_pct(vt, 173e-6 + vt * 0), 0.0)
        # a current that rises with VT is below its 0.6 V value at the low end
        self.assertAlmostEqual(dp.worst_drop_pct(vt, 173e-6 * (1 + 0.1 * vt)),
                               100 * (1 - 1.025 / 1.06), places=6)

    def test_short_sweep_raises(self):
        vt = np.linspace(0.3, 1.0, 20)
        with self.assertRaises(sl.BenchError):
            dp.worst_drop_pct(vt, vt * 0 + 1e-4)
        with self.assertRaises(sl.BenchError):
            dp.worst_drop_pct(np.linspace(0, 1.2, 20), np.zeros(20))

    def test_window(self):
        vt = np.linspace(0, 1.2, 49)
        i = 128e-6 * np.clip(1 - np.abs(vt - 0.6) ** 3 * 2, 0, None)
        lo, hi = dp.window(vt, i, 128e-6)
        self.assertAlmostEqual(lo, 0.25, places=6)
        self.assertAlmostEqual(hi, 0.95, places=6)


class RingAndSpur(unittest.TestCase):
    def test_nearest_band(self):
        f0 = dp.F_CARRIER * (1 + dp.BAND_K * 7)        # band 7 holds the carrier
        self.assertEqual(dp.nearest_band(f0 / (1 + dp.BAND_K * dp.BAND_PROBE)), 7)
        f0 = dp.F_CARRIER * (1 + dp.BAND_K * 3)
        self.assertEqual(dp.nearest_band(f0 / (1 + dp.BAND_K * dp.BAND_PROBE)), 3)
        self.assertEqual(dp.nearest_band(1e9), 0)
        self.assertEqual(dp.nearest_band(20e9), 15)
        with self.assertRaises(sl.BenchError):
            dp.nearest_band(0.0)

    def test_kv(self):
        self.assertAlmostEqual(dp.kv(2.935e9, 2.985e9), 500e6, delta=1.0)
        with self.assertRaises(sl.BenchError):
            dp.kv(2.985e9, 2.935e9)

    def test_fundamental(self):
        t = np.linspace(0, 80e-9, 40001)
        f = dp.F_REF
        v = 0.6 + 1e-3 * t / 80e-9 + 2e-3 * np.sin(2 * np.pi * f * t + 0.7) + \
            1e-3 * np.sin(2 * np.pi * 2 * f * t)
        self.assertAlmostEqual(dp.fundamental(t, v, f, 20e-9, 4), 2e-3, delta=0.002e-3)
        self.assertAlmostEqual(dp.fundamental(t, 0.6 + 1e-3 * np.cos(2 * np.pi * 2 * f * t),
                                              f, 20e-9, 4), 0.0, delta=1e-7)
        with self.assertRaises(sl.BenchError):
            dp.fundamental(t, v, f, 50e-9, 4)

    def test_spur(self):
        self.assertAlmostEqual(dp.spur_dbc(500e6, 1e-3), 20 * math.log10(2.5e-3), places=9)
        self.assertAlmostEqual(dp.spur_dbc(1000e6, 1e-3) - dp.spur_dbc(500e6, 1e-3),
                               20 * math.log10(2), places=9)
        with self.assertRaises(sl.BenchError):
            dp.spur_dbc(500e6, 0.0)


class OperatingPoint(unittest.TestCase):
    def test_fallback_accepted_only_when_finished(self):
        ok = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
              "Note: Transient op started\nNote: Transient op finished successfully\n")
        with mock.patch.object(sl, "run", return_value=ok) as run, \
                mock.patch("builtins.print") as pr:
            self.assertEqual(dp.run_tran("/tmp", "x", "deck"), ok)
            self.assertEqual(run.call_args.kwargs["allow"], dp.OP_FALLBACK)
            self.assertTrue(any("transient op" in str(c) for c in pr.call_args_list))
        bad = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
        with mock.patch.object(sl, "run", return_value=bad):
            with self.assertRaises(sl.BenchError):
                dp.run_tran("/tmp", "x", "deck")
        with mock.patch.object(sl, "run", return_value="all fine\n"), \
                mock.patch("builtins.print") as pr:
            dp.run_tran("/tmp", "x", "deck")
            pr.assert_not_called()

    def test_icp_op_signs(self):
        # i(VT): -5.8 uA switches off (bleed out of VT), +121 uA with UP on (127 - 5.8),
        # -136 uA with DN on (130 + 5.8, both out of VT)
        out = "i_off = -5.8e-06\ni_upon = 1.212e-04\ni_dnon = -1.358e-04\n"
        with mock.patch.object(sl, "run", return_value=out), \
                mock.patch.object(sl, "corner", return_value={"vdd": 1.2, "vcc": 1.5}):
            iup, idn = dp.icp_op("/tmp", "h", "n")
        self.assertAlmostEqual(iup, 127e-6, delta=1e-9)
        self.assertAlmostEqual(idn, 130e-6, delta=1e-9)
        with mock.patch.object(sl, "run", return_value="i_off = -5.8e-06\n"), \
                mock.patch.object(sl, "corner", return_value={"vdd": 1.2, "vcc": 1.5}):
            with self.assertRaises(sl.BenchError):
                dp.icp_op("/tmp", "h", "n")


class ColdStart(unittest.TestCase):
    def test_start_time_of_an_exponential(self):
        # RREP rises to 0.6 V with a 100 ns time constant: within 1% from 100 ns x ln(100)
        t = np.linspace(0, 3e-6, 30001)
        v = 0.6 * (1 - np.exp(-t / 100e-9))
        ts, vf = dp.start_time(t, v)
        self.assertAlmostEqual(ts, 100e-9 * math.log(100), delta=0.5e-9)
        self.assertAlmostEqual(vf, 0.6, places=6)

    def test_start_time_from_above_and_at_once(self):
        # falling from 1.17 V towards 0.795 V; and a record in band from the first point
        t = np.linspace(0, 3e-6, 3001)
        v = 0.795 + 0.375 * np.exp(-t / 50e-9)
        ts, _ = dp.start_time(t, v)
        self.assertAlmostEqual(ts, 50e-9 * math.log(0.375 / (0.01 * 0.795)), delta=1.5e-9)
        ts0, _ = dp.start_time(t, np.full_like(t, 0.6))
        self.assertEqual(ts0, 0.0)

    def test_not_settled_is_not_found(self):
        # still 0.5% away and moving over the run's last 20%
        t = np.linspace(0, 3e-6, 3001)
        v = 0.6 * (1 - np.exp(-t / 1e-6))
        with self.assertRaises(dp.NotFound):
            dp.start_time(t, v)

    def test_garbled_start_raises(self):
        t = np.linspace(0, 1e-6, 11)
        with self.assertRaises(sl.BenchError):
            dp.start_time(t[::-1], np.ones(11))
        with self.assertRaises(sl.BenchError):
            dp.start_time(t, np.zeros(11))
        with self.assertRaises(sl.BenchError):
            dp.start_time(t[:2], np.ones(2))

    def raw(self, tmp, names, rows):
        head = ["Title: x", "Plotname: Transient Analysis", "Flags: real",
                f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
        head += [f"\t{k}\t{n}\t{kind}" for k, (n, kind) in enumerate(names)]
        body = []
        for i, r in enumerate(rows):
            body.append(f" {i}\t{r[0]:.6e}")
            body += [f"\t{x:.6e}" for x in r[1:]]
        path = Path(tmp) / "s.raw"
        path.write_text("\n".join(head) + "\nValues:\n" + "\n".join(body) + "\n")
        return path

    def test_raw_last_point_voltages_only(self):
        import tempfile
        names = [("time", "time"), ("v(xc.pg)", "voltage"), ("vdd#branch", "current"),
                 ("xc.xmr0.m#dint", "voltage"), ("rrep", "voltage")]
        with tempfile.TemporaryDirectory() as tmp:
            path = self.raw(tmp, names, [[0, 0.0, 0.0, 0.0, 0.0], [1e-6, 0.795, -1e-3, 0.3, 0.6]])
            self.assertEqual(dp.read_raw_last(path), {"xc.pg": 0.795, "rrep": 0.6})
            path.write_text(path.read_text().replace("Values:", "Valuez:"))
            with self.assertRaises(sl.BenchError):
                dp.read_raw_last(path)
            path = self.raw(tmp, names, [[0, 0.0, 0.0, 0.0, 0.0], [1e-6, 0.795, -1e-3, 0.3, 0.6]])
            path.write_text(path.read_text() + "\t0.1\n")
            with self.assertRaises(sl.BenchError):
                dp.read_raw_last(path)

    def test_hint_leaves_out_the_integrator_and_the_storage_nodes(self):
        h = dp.start_hint({"xc.pg": 0.795, "qi": -15.6, "xp.su": 1.2, "xp.sd": 1.2, "up": 0.0})
        self.assertIn(".nodeset v(xc.pg)=0.795\n", h)
        self.assertIn(".nodeset v(up)=0\n", h)
        self.assertNotIn("qi", h)
        self.assertNotIn("xp.su", h)
        with self.assertRaises(sl.BenchError):
            dp.start_hint({"qi": 0.0})

    def test_charge_decks_refuse_a_transient_op(self):
        optran = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
                  "Note: Transient op started\nNote: Transient op finished successfully\n")
        with mock.patch.object(sl, "run", return_value=optran):
            with self.assertRaises(sl.BenchError):
                dp.run_tran("/tmp", "x", "deck", fallback=False)
        # gmin stepping failed, source stepping found the operating point: a DC solution
        src = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
        with mock.patch.object(sl, "run", return_value=src), \
                mock.patch("builtins.print") as pr:
            self.assertEqual(dp.run_tran("/tmp", "x", "deck", fallback=False), src)
            pr.assert_not_called()

    def test_charge_deck_carries_the_hint(self):
        deck, _ = dp._charge_deck("h", "n", 1.2, [0.0, 5.0], "q", None,
                                  ".nodeset v(xc.pg)=0.795\n")
        self.assertIn(".nodeset v(xc.pg)=0.795\n", deck)
        self.assertLess(deck.index(".nodeset v(xc.pg)"), deck.index(".control"))


class SpurDeck(unittest.TestCase):
    def test_ring_load_on_vtr(self):
        edge = [(-60e-12, 0.0), (0.0, 0.5), (150e-12, 1.0)]
        deck = dp._spur_deck("h", "n", 1.2, 506.0, 0.607e-12, edge)
        self.assertIn("CVT VTR 0 6.070000e-13\n", deck)
        self.assertLess(deck.index("CVT VTR"), deck.index(".control"))


class SampleRun(unittest.TestCase):
    def test_seed_tells_a_sample(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_SEED": "3"}):
            self.assertTrue(dp.is_sample())
        with mock.patch.dict(os.environ, {"SIGNOFF_SEED": ""}):
            self.assertFalse(dp.is_sample())
        env = dict(os.environ)
        env.pop("SIGNOFF_SEED", None)
        with mock.patch.dict(os.environ, env, clear=True):
            self.assertFalse(dp.is_sample())


if __name__ == "__main__":
    unittest.main()
