"""Tests of model/budget.py's own measurements: the jitter integral, the loop's transfer,
the modulator's sequence and its noise shape, the PSD estimate, zero crossings, the phase
jumps of charge kicks, and inputs that are missing or garbled (each must raise)."""
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import budget as b  # noqa: E402


def loop_values(**kw):
    d = dict(Icp=125e-6, R1=9e3, C1=30e-12, C2=1e-12, R3=2e3, C3=1e-12, Kv=450e6, N=29.6,
             f_ref=100e6, band=6, vt=0.6, trim=8, rcode=8, overlap_s=100e-12, zero_s=570e-12,
             header=__file__, netlist=__file__)
    d.update(kw)
    return d


class Integral(unittest.TestCase):
    def test_white_level_over_the_band(self):
        s0 = 1e-12
        var = b.integrate(b.F_GRID, np.full(len(b.F_GRID), s0))
        self.assertAlmostEqual(var / (s0 * (50e6 - 10e3)), 1.0, places=9)
        # 10 kHz to 50 MHz at 3 GHz: sqrt(5e-5) / (2 pi 3e9) = 0.375 ps
        self.assertAlmostEqual(b.jitter_s(var, 3e9) * 1e12,
                               math.sqrt(s0 * (50e6 - 10e3)) / (2 * math.pi * 3e9) * 1e12,
                               places=9)
        self.assertAlmostEqual(b.jitter_s(var, 3e9) * 1e12, 0.3751, places=3)

    def test_band_edges_inside_wider_data(self):
        f = np.linspace(1e3, 1e8, 100001)
        var = b.integrate(f, np.full(len(f), 2e-12))
        self.assertAlmostEqual(var / (2e-12 * (50e6 - 10e3)), 1.0, places=6)

    def test_single_pole(self):
        s0, fp = 1e-10, 1e6
        s = s0 / (1 + (b.F_GRID / fp) ** 2)
        exact = s0 * fp * (math.atan(50e6 / fp) - math.atan(10e3 / fp))
        self.assertAlmostEqual(b.integrate(b.F_GRID, s) / exact, 1.0, delta=2e-3)

    def test_bad_inputs_raise(self):
        f = b.F_GRID
        s = np.ones(len(f))
        with self.assertRaises(b.BudgetError):
            b.integrate(f[10:], s[10:])            # does not reach 10 kHz
        with self.assertRaises(b.BudgetError):
            b.integrate(f[:-10], s[:-10])          # does not reach 50 MHz
        with self.assertRaises(b.BudgetError):
            b.integrate(f, s[:-1])                 # lengths differ
        with self.assertRaises(b.BudgetError):
            b.integrate(f[::-1], s)                # falling f
        bad = s.copy()
        bad[5] = float("nan")
        with self.assertRaises(b.BudgetError):
            b.integrate(f, bad)
        bad[5] = -1.0
        with self.assertRaises(b.BudgetError):
            b.integrate(f, bad)
        with self.assertRaises(b.BudgetError):
            b.jitter_s(-1.0, 3e9)


class Loop(unittest.TestCase):
    def test_second_order_limit_against_hand_formula(self):
        # C2, C3 -> 0 and R3 -> 0: G = Icp Kv (R1 + 1/(s C1)) / (s N)
        lp = loop_values(C2=1e-30, C3=1e-30, R3=1e-6)
        for f in (1e4, 3e5, 4e6):
            s = 2j * math.pi * f
            want = lp["Icp"] * lp["Kv"] * (lp["R1"] + 1 / (s * lp["C1"])) / (s * lp["N"])
            got = complex(b.loop_gain(np.array([f]), lp, lp["N"])[0])
            self.assertAlmostEqual(abs(got / want - 1), 0.0, places=6)

    def test_transfers_limits_and_sum(self):
        lp = loop_values()
        f = np.array([1e3, 1e9])
        h2, e2 = b.transfers(f, lp, 29.6)
        self.assertAlmostEqual(h2[0], 1.0, places=3)     # in band: H -> 1
        self.assertLess(e2[0], 1e-4)                     # in band: E -> 0
        self.assertLess(h2[1], 1e-4)                     # far out: H -> 0
        self.assertAlmostEqual(e2[1], 1.0, places=3)
        # H + E = 1 as complex numbers
        g = b.loop_gain(np.array([3e6]), lp, 29.6)[0]
        self.assertAlmostEqual(abs(g / (1 + g) + 1 / (1 + g) - 1), 0.0, places=12)

    def test_bandwidth_of_the_plan(self):
        # the plan's filter, Icp 125 uA, Kv 450 MHz/V: a few MHz
        bw = b.closed_loop_bw(loop_values(), 29.6)
        self.assertTrue(2e6 < bw < 8e6, bw)
        # four times the current: wider
        self.assertGreater(b.closed_loop_bw(loop_values(Icp=500e-6), 29.6), 1.5 * bw)


class Psd(unittest.TestCase):
    def test_white_level(self):
        rng = np.random.default_rng(1)
        fs, sig = 100e6, 0.3
        x = rng.normal(0, sig, 1 << 17)
        f, s = b.psd_onesided(x, fs, nseg=4096)
        m = (f > 1e6) & (f < 49e6)
        # one-sided: 2 sigma^2 / fs
        self.assertAlmostEqual(np.mean(s[m]) / (2 * sig ** 2 / fs), 1.0, delta=0.03)

    def test_sine_power(self):
        fs, n = 100e6, 1 << 16
        k = np.arange(n)
        x = 0.5 * np.sin(2 * np.pi * (1024 / 4096) * fs * k / fs)
        f, s = b.psd_onesided(x, fs, nseg=4096)
        self.assertAlmostEqual(np.sum(s) * (f[1] - f[0]) / (0.5 ** 2 / 2), 1.0, delta=0.01)

    def test_short_input_raises(self):
        with self.assertRaises(b.BudgetError):
            b.psd_onesided(np.zeros(100), 1e8, nseg=4096)


class Modulator(unittest.TestCase):
    def test_mean_ratio_and_range(self):
        fw = int(round(29.6 * 2 ** 20))
        r = b.mash2_sequence(fw, np.zeros(1 << 16, dtype=np.int64))
        self.assertAlmostEqual(r.mean(), fw / 2 ** 20, delta=1e-4)
        self.assertGreaterEqual(r.min(), 28)
        self.assertLessEqual(r.max(), 31)
        # the divided phase error of a MASH 1-1 stays within -1..+1 ring periods
        ph = b.mash_phase_error(r, fw, np.zeros(len(r), dtype=np.int64))
        self.assertLessEqual(np.max(np.abs(ph)), 1.0 + 1e-9)

    def test_spread_triangle(self):
        # rtl/tri_gen.sv: exactly the peak after HALF edges, exactly 0 after 2 HALF, steps of
        # q or q + 1, peak = (freq x 328) >> 16 (0.5005% of N)
        fw = int(round(29.6 * 2 ** 20))
        peak = (fw * 328) >> 16
        so = b.tri_gen_offsets(fw, 2 * 1587 + 1)
        self.assertEqual(so[0], 0)
        self.assertEqual(so[1587], peak)
        self.assertEqual(so[2 * 1587], 0)
        self.assertEqual(int(np.argmax(so)), 1587)
        q = peak // 1587
        steps = np.abs(np.diff(so))
        self.assertTrue(set(np.unique(steps)) <= {q, q + 1}, set(np.unique(steps)))
        self.assertAlmostEqual(peak / fw, 328 / 2 ** 16, delta=1e-6)
        so = b.tri_gen_offsets(fw, 40 * 1587)
        r = b.mash2_sequence(fw, so)
        self.assertAlmostEqual(r.mean(), 29.6 * (1 - b.SPREAD_D / 2), delta=2e-4)
        with self.assertRaises(b.BudgetError):
            b.tri_gen_offsets(fw, 10, half=3)

    def test_quantization_noise_shape(self):
        # ratio error e = c - F: (1 - z^-1)^2 of a uniform residue, one-sided PSD
        #   S_e(f) = 2 / (12 fs) (2 sin(pi f / fs))^4
        # and its running sum, the divided phase error in ring periods, (2 sin)^2
        fs = 100e6
        fw = int(round(29.6 * 2 ** 20)) | 1           # odd: the longest cycle
        n = 1 << 18
        r = b.mash2_sequence(fw, np.zeros(n, dtype=np.int64))
        e = r - fw / 2 ** 20
        f, s = b.psd_onesided(e, fs, nseg=1 << 13)
        want = 2 / (12 * fs) * (2 * np.sin(np.pi * f / fs)) ** 4
        m = (f > 2e6) & (f < 45e6)
        ratio_db = 10 * np.log10(np.mean(s[m]) / np.mean(want[m]))
        self.assertLess(abs(ratio_db), 1.0, ratio_db)
        ph = b.mash_phase_error(r, fw, np.zeros(n, dtype=np.int64))
        f, s = b.psd_onesided(ph, fs, nseg=1 << 13)
        want = 2 / (12 * fs) * (2 * np.sin(np.pi * f / fs)) ** 2
        m = (f > 2e6) & (f < 45e6)
        self.assertLess(abs(10 * np.log10(np.mean(s[m]) / np.mean(want[m]))), 1.0)
        # 20 dB a decade: 1 to 2 MHz against 10 to 20 MHz
        lo = np.mean(s[(f > 1e6) & (f < 2e6)])
        hi = np.mean(s[(f > 10e6) & (f < 20e6)])
        self.assertAlmostEqual(10 * np.log10(hi / lo), 20.0 - 0.0, delta=1.5)

    @unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"),
                         "iverilog missing: this test cannot run (see test_rtl_tools)")
    def test_against_rtl_with_spread(self):
        fw = int(round(29.6 * 2 ** 20))
        n = 3400                    # past the triangle's top (1587) and bottom (3174)
        with tempfile.TemporaryDirectory() as d:
            rtl_r, rtl_off = b.rtl_sequence(d, fw, n)
        so = b.tri_gen_offsets(fw, n + 1)
        self.assertTrue(np.array_equal(rtl_off, so[1:]))
        self.assertTrue(np.array_equal(rtl_r, b.mash2_sequence(fw, so[:n])))
        # and the check sees a wrong spread: an offset 2^-4 of a ratio off at one edge
        bad = so.copy()
        bad[2000] += 1 << 16
        self.assertFalse(np.array_equal(rtl_r, b.mash2_sequence(fw, bad[:n])))

    def test_rtl_tools(self):
        # the RTL check is part of every budget run: its tools must be here
        self.assertTrue(shutil.which("iverilog") and shutil.which("vvp"))

    def test_model_catches_a_first_order_modulator(self):
        # a modulator whose second stage is dropped is not the RTL's sequence
        fw = int(round(29.3 * 2 ** 20)) | 1
        so = np.zeros(2000, dtype=np.int64)
        r2 = b.mash2_sequence(fw, so)
        acc, r1 = 0, []
        for _ in range(2000):
            acc += fw & ((1 << 20) - 1)
            r1.append(29 + (acc >> 20))
            acc &= (1 << 20) - 1
        self.assertFalse(np.array_equal(r2, np.array(r1)))


class Crossings(unittest.TestCase):
    def test_sine(self):
        f0, ph = 3e9, 0.3
        t = np.arange(0, 20 / f0, 1 / (64 * f0)) + 0.37e-12
        d = np.sin(2 * np.pi * f0 * t + ph)
        tc, dirs = b.crossings(t, d)
        # rising zero crossings at (2 pi k - ph) / (2 pi f0)
        rise = tc[dirs > 0]
        k = np.round(rise * f0 + ph / (2 * np.pi))
        want = (k - ph / (2 * np.pi)) / f0
        self.assertLess(np.max(np.abs(rise - want)), 1e-5 / f0)
        fall = tc[dirs < 0]
        self.assertLess(np.max(np.abs(((fall - rise[0]) * f0) % 1 - 0.5)), 1e-5)
        # inverted signal: the directions swap
        tc2, dirs2 = b.crossings(t, -d)
        self.assertTrue(np.array_equal(dirs2, -dirs))


class Kicks(unittest.TestCase):
    def synth(self, jumps, t0=336e-12, drift=0.0):
        """Crossing times of a ring of period t0, phase jumps (delays, s) after kicks."""
        kicks = [8 * t0 + k * 3 * t0 + k * t0 / len(jumps) + 0.1 * t0 for k in range(len(jumps))]
        m = np.arange(2 * (8 + 3 * len(jumps) + 4))
        tc = m * t0 / 2 + drift * m ** 2
        for tk, dj in zip(kicks, jumps):
            tc = tc + np.where(m * t0 / 2 > tk + 0.02 * t0, dj, 0.0)
        dirs = np.where(m % 2 == 0, 1, -1)
        return tc, dirs, kicks, t0

    def test_known_jumps(self):
        rng = np.random.default_rng(3)
        jumps = rng.uniform(-1e-12, 2e-12, 20)
        tc, dirs, kicks, t0 = self.synth(jumps, drift=1e-18)
        q = 2e-15
        tau, h, period, rms, period_at = b.isf_from_kicks(tc, dirs, kicks, tc[-1] + t0 / 4, t0, q)
        # a delay is a phase lag: h = -2 pi dt / (T q)
        self.assertTrue(np.allclose(h, -2 * np.pi * jumps / (period * q), rtol=1e-4, atol=1e6))
        self.assertAlmostEqual(period / t0, 1.0, delta=1e-3)
        rise = tc[dirs > 0]
        want_tau = [((k - rise[rise <= k][-1]) / t0) % 1.0 for k in kicks]
        self.assertTrue(np.allclose(tau, want_tau, atol=2e-3))
        # the kicks were placed at 0.1 + k/20 of a cycle, less the jumps before them
        self.assertAlmostEqual(tau[0], 0.1, delta=1e-3)
        self.assertLess(rms, 1e-16)

    def test_sign(self):
        tc, dirs, kicks, t0 = self.synth([1e-12] * 20)
        _, h, *_ = b.isf_from_kicks(tc, dirs, kicks, tc[-1] + t0 / 4, t0, 1e-15)
        self.assertTrue(np.all(h < 0))

    def test_too_few_crossings_raise(self):
        tc, dirs, kicks, t0 = self.synth([1e-12] * 20)
        with self.assertRaises(b.BudgetError):
            b.isf_from_kicks(tc[:30], dirs[:30], kicks, tc[-1], t0, 1e-15)


class Pairs(unittest.TestCase):
    def test_plan(self):
        t, q = b.kick_plan(1e-9, 300e-12)
        self.assertEqual(len(t), b.N_KICKS)
        self.assertTrue(20 <= b.N_KICKS <= 50)
        self.assertEqual(q[0], b.KICK_Q)
        self.assertEqual(q[1], -b.KICK_Q)
        # a pair shares its place in the cycle; places step by 1/N_PHASES
        self.assertAlmostEqual(((t[1] - t[0]) / 300e-12) % 1.0, 0.0, places=9)
        self.assertAlmostEqual(((t[2] - t[0]) / 300e-12) % 1.0, 1 / b.N_PHASES, places=9)

    def test_common_error_cancels(self):
        # dphi(+q) = h q + c, dphi(-q) = -h q + c: the pair gives h whatever c
        h_true = np.array([3e12, -5e12, 1e12])
        q, c = 2e-15, 4e-3
        hk = []
        for h in h_true:
            hk += [(h * q + c) / q, (-h * q + c) / -q]
        tau, h = b.pair_kicks([0.1, 0.101, 0.4, 0.4, 0.9, 0.899], hk)
        self.assertTrue(np.allclose(h, h_true))
        self.assertTrue(np.allclose(tau, [0.1005, 0.4, 0.8995]))
        with self.assertRaises(b.BudgetError):
            b.pair_kicks([0.1, 0.3, 0.5, 0.7], [1, 1, 1, 1])     # pair members apart
        with self.assertRaises(b.BudgetError):
            b.pair_kicks([0.1, 0.1, 0.5], [1, 1, 1])             # odd count


class Labels(unittest.TestCase):
    def test_every_source_is_an_estimate(self):
        self.assertEqual(set(b.METHODS), set(b.SOURCES))
        for k, v in b.METHODS.items():
            self.assertTrue(v.startswith("estimate: "), k)
        self.assertIn("not simulated", b.METHODS["divider_detector"])

    def test_figures(self):
        res = dict(rj_ps=3.0, by_source_ps={k: float(i) for i, k in enumerate(b.SOURCES)})
        fig = dict(b.figures(res))
        self.assertEqual(fig["rj_ps"], 3.0)
        self.assertEqual(fig["rj_mash_ps"], float(b.SOURCES.index("mash")))
        self.assertEqual(len(fig), len(b.SOURCES) + 1)


class EdgeJitter(unittest.TestCase):
    def test_one_stage(self):
        st = (("x", 1, 10e-15, 1.0, 40e-12),)
        want = math.sqrt(2 * b.K_B * 300.0 / 10e-15) / (0.8 / 40e-12)
        self.assertAlmostEqual(b.edge_jitter_s(300 - 273.15, 1.2, st) / want, 1.0, places=9)
        st4 = (("x", 4, 10e-15, 1.0, 40e-12),)
        self.assertAlmostEqual(b.edge_jitter_s(26.85, 1.2, st4) / want, 2.0, places=9)


class StageDeck(unittest.TestCase):
    """The stage noise deck (notes/model-budget-stage-op.md)."""
    PTS = [(1.4 + 0.01 * j, 1.2 - 0.01 * j, 1.3, 1.31) for j in range(b.N_BIAS_PTS)]
    CORNER = {"name": "ff_hot", "vdd": 1.26, "vcc": 1.575, "temp": 125.0}

    def deck(self):
        return b.stage_noise_deck(loop_values(band=10, vt=0.7), self.CORNER, self.PTS,
                                  0.827, 0.945)

    def test_operating_points_by_gmin_stepping(self):
        d = self.deck()
        self.assertIn("\n.option noopiter\n", d)
        self.assertLess(d.index(".option noopiter"), d.index(".control"))
        lines = d.splitlines()
        self.assertEqual(sum(x == "op" for x in lines), 2)
        self.assertEqual(sum(x.startswith("noise ") for x in lines), 2 * b.N_BIAS_PTS)

    def test_band_bits_and_held_points(self):
        d = self.deck()
        for name, v in (("VB3", 1.26), ("VB2", 0.0), ("VB1", 1.26), ("VB0", 0.0)):
            self.assertIn(f"\n{name} B{name[-1]} 0 {v}\n", d)
        self.assertIn("alter vip dc=1.550000", d)      # every point is set, the last one too
        self.assertIn("VIT IT 0 0.827000", d)
        self.assertIn("alter vit dc=0.828000", d)      # the tail's step: +1 mV, not -1 mV

    def test_true_gmin_after_a_failed_dynamic_one(self):
        # the order of ngspice's stderr in the model run at ss_hot of the deliberate test bug
        # lpf_rrep_double (bench model's budget_stage.log): the point was found
        ok = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
              "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting true gmin stepping\n\nThe temperature limiting function "
              "received NaN.\nNote: True gmin stepping completed\n"
              "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
        self.assertEqual(b.gmin_fallbacks(ok), 1)
        self.assertEqual(b.gmin_fallbacks("Note: Dynamic gmin stepping completed\n"), 0)
        for bad in ("Warning: Dynamic gmin stepping failed\n",
                    "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n",
                    "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                    "Warning: True gmin stepping failed\n",
                    "Warning: Dynamic gmin stepping failed\n"
                    "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"):
            with self.assertRaises(b.BudgetError):
                b.gmin_fallbacks(bad)

    def test_a_failed_homotopy_still_stops_a_deck(self):
        # the deck's fix takes no failure through: any of ngspice's stepping failures is an
        # error line for bench/spicelib.py's run(), which every budget deck goes through
        for line in ("Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
                     "Warning: source stepping failed", "doAnalyses: iteration limit reached"):
            self.assertTrue(b.sl.ERROR_PAT.search(line), line)
        self.assertIsNone(b.sl.ERROR_PAT.search("Note: Dynamic gmin stepping completed"))


class SwitchWeights(unittest.TestCase):
    """The pump's three switch states a cycle: UP alone for the zero-charge offset."""

    def test_known(self):
        w = b.switch_weights(570e-12, 145e-12, 10e-9)
        self.assertAlmostEqual(w["up"], 0.057, places=12)
        self.assertAlmostEqual(w["both"], 0.0145, places=12)
        self.assertAlmostEqual(w["off"], 1 - 0.0715, places=12)
        self.assertAlmostEqual(sum(w.values()), 1.0, places=12)

    def test_the_offset_not_the_held_ratio(self):
        # the weight follows the offset given, whatever I_bleed / I_UP would say
        self.assertAlmostEqual(b.switch_weights(506e-12, 145e-12, 10e-9)["up"] /
                               b.switch_weights(570e-12, 145e-12, 10e-9)["up"], 506 / 570)

    def test_bad_raise(self):
        for z, o in ((0.0, 1e-10), (-1e-12, 1e-10), (9.95e-9, 1e-10), (5e-10, -1e-12)):
            with self.assertRaises(b.BudgetError, msg=(z, o)):
                b.switch_weights(z, o, 10e-9)


class Inputs(unittest.TestCase):
    def test_good_loop_passes(self):
        self.assertEqual(b.check_loop(loop_values())["band"], 6)

    def test_missing_and_garbled_raise(self):
        for k in b.REQUIRED:
            d = loop_values()
            del d[k]
            with self.assertRaises(b.BudgetError, msg=k):
                b.check_loop(d)
        for k, v in (("Icp", "abc"), ("C1", -1e-12), ("band", 16), ("band", 2.5), ("N", 40),
                     ("Kv", float("nan")), ("trim", True), ("overlap_s", 6e-9),
                     ("zero_s", 0.0), ("zero_s", -1e-12), ("zero_s", 4.95e-9),
                     ("header", "/nonexistent/nokit.lib"), ("rcode", None), ("R1", "9e3"),
                     ("band", "6"), ("netlist", 3)):
            with self.assertRaises(b.BudgetError, msg=f"{k}={v!r}"):
                b.check_loop(loop_values(**{k: v}))
        with self.assertRaises(b.BudgetError):
            b.check_loop([1, 2, 3])
        with self.assertRaises(b.BudgetError):
            b.check_corner({"name": "tt", "vdd": 1.2})
        with self.assertRaises(b.BudgetError):
            b.check_corner({"name": "tt", "vdd": "x", "vcc": 1.5, "temp": 27})
        with self.assertRaises(b.BudgetError):
            b.check_corner({"name": "tt", "vdd": 1.5, "vcc": 1.2e3, "temp": 27})
        self.assertEqual(b.check_corner({"name": "tt", "vdd": 1.2, "vcc": 1.5, "temp": 27})
                         ["vdd"], 1.2)

    def test_raw_and_noise_readers(self):
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "n.raw"
            good = ("Title: t\nDate: x\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
                    "No. Variables: 4\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                    "\t1\tonoise_spectrum\tv\n\t2\tonoise_r1\tv\n\t3\tonoise_r1_thermal\tv\n"
                    "Values:\n 0\t1e3\n\t2e-18\n\t2e-18\n\t2e-18\n\n 1\t1e4\n\t2e-18\n\t2e-18\n"
                    "\t2e-18\n")
            p.write_text(good)
            v = b.read_raw(p)
            self.assertEqual(list(v["frequency"]), [1e3, 1e4])
            dev = b.device_noise(v)
            self.assertEqual(list(dev), ["r1"])          # the mechanism is not a device
            self.assertEqual(list(b.group_noise(dev, {"a": ("r1",)})["a"]), [2e-18, 2e-18])
            with self.assertRaises(b.BudgetError):
                b.group_noise(dev, {"a": ("xq",)})        # a device in no group
            # a required group that no device falls in raises (a renamed device)
            with self.assertRaises(b.BudgetError):
                b.group_noise(dev, {"a": ("r1",), "tail": ("xs.xmt.",)}, required=("tail",))
            self.assertIn("a", b.group_noise(dev, {"a": ("r1",), "t": ("q",)}, required=("a",)))
            # the longest prefix wins, whichever order the groups come in
            two = {"n.xs.xmt.nsg": np.array([1.0]), "n.xs.xq1.nsg": np.array([2.0])}
            for g in ({"tail": ("xs.xmt.",), "rest": ("xs.",)},
                      {"rest": ("xs.",), "tail": ("xs.xmt.",)}):
                got = b.group_noise(two, g)
                self.assertEqual((float(got["tail"][0]), float(got["rest"][0])), (1.0, 2.0))
            p.write_text(good.replace("\t2e-18\n\n 1", "\tnan?\n\n 1"))
            with self.assertRaises(b.BudgetError):
                b.read_raw(p)
            p.write_text(good.replace("No. Points: 2", "No. Points: 3"))
            with self.assertRaises(b.BudgetError):
                b.read_raw(p)
            p.write_text("garbage\n")
            with self.assertRaises(b.BudgetError):
                b.read_raw(p)
            with self.assertRaises(b.BudgetError):
                b.read_raw(Path(d) / "missing.raw")
            # device spectra that do not add up to the total
            v["onoise_spectrum"] = v["onoise_spectrum"] * 2
            with self.assertRaises(b.BudgetError):
                b.device_noise(v)

    def test_data_round_trip_and_garbled(self):
        f = b.F_GRID
        res = dict(label="estimate: test", corner="tt", rj_ps=1.5,
                   by_source_ps={k: 0.5 for k in b.SOURCES}, f=f,
                   psd={k: np.full(len(f), 2e-12) for k in b.SOURCES})
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "budget_psd.txt"
            b.write_data(p, res)
            lab, corner, rj, by, ff, ell = b.read_data(p)
            self.assertEqual(lab, "estimate: test")
            self.assertEqual(rj, 1.5)
            self.assertAlmostEqual(ell["mash"][0], 10 * math.log10(1e-12), places=3)
            txt = p.read_text().splitlines()
            p.write_text("\n".join(txt[:8] + ["1e4 -100 -100"] + txt[8:]))
            with self.assertRaises(b.BudgetError):
                b.read_data(p)
            p.write_text("\n".join(l for l in txt if not l.startswith("# rj_ps")))
            with self.assertRaises(b.BudgetError):
                b.read_data(p)
            with self.assertRaises(b.BudgetError):
                b.read_data(Path(d) / "none.txt")


if __name__ == "__main__":
    unittest.main()
