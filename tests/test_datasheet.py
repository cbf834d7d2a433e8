"""Tests of tools/plots.py's readers and computations for the datasheet: bench osc's band
lines, the `name = value` figures, the jitter by source, the 32-cycle mean frequency, SPICE
numbers, the netlist and level readers of the area estimate, and inputs that are missing or
garbled (each must raise). KLayout's footprints are not run here."""
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plots as p  # noqa: E402


def osc_text(skip=None, extra=""):
    lines = ["osc at tt: VCC 1.5 V, VDD 1.2 V, 27.0 C; window 0.35 to 0.85 V"]
    for b in range(16):
        if b == skip:
            continue
        f0 = 3.5 - 0.1 * b
        if b % 5 == 0:
            lines.append(f"band {b:2d}: f {f0:.4f} {f0 + 0.1:.4f} {f0 + 0.2:.4f} GHz at VT 0.35 "
                         f"0.6 0.85; Kv 800 700 MHz/V")
        else:
            lines.append(f"band {b:2d}: f {f0:.4f} {f0 + 0.3:.4f} GHz at VT 0.35 0.85; "
                         f"Kv 600 MHz/V")
    lines.append("f_low_ghz = 2.0000")
    return "\n".join(lines) + extra


class OscBands(unittest.TestCase):
    def test_values_and_order(self):
        d = p.osc_bands(osc_text())
        self.assertEqual(sorted(d), list(range(16)))
        v, f = d[3]
        self.assertEqual(v, [0.35, 0.85])
        self.assertAlmostEqual(f[0], 3.2)
        self.assertAlmostEqual(f[1], 3.5)            # the window's top, not its bottom
        v, f = d[10]
        self.assertEqual(v, [0.35, 0.6, 0.85])
        self.assertAlmostEqual(f[1], 2.6)

    def test_missing_band_raises(self):
        with self.assertRaises(p.PlotError):
            p.osc_bands(osc_text(skip=7))

    def test_band_twice_raises(self):
        with self.assertRaises(p.PlotError):
            p.osc_bands(osc_text(extra="\nband  4: f 3.1 3.4 GHz at VT 0.35 0.85; Kv 1 MHz/V"))

    def test_garbled_line_raises(self):
        with self.assertRaises(p.PlotError):
            p.osc_bands(osc_text(extra="\nband  4: f 3.1 x GHz at VT 0.35 0.85;"))

    def test_count_mismatch_raises(self):
        t = osc_text().replace("band  3: f 3.2000 3.5000 GHz at VT 0.35 0.85",
                               "band  3: f 3.2000 3.5000 GHz at VT 0.35")
        with self.assertRaises(p.PlotError):
            p.osc_bands(t)


class Figures(unittest.TestCase):
    def test_last_of_each_and_comments(self):
        f = p.figures("# x = 3\na_b = 1.5\nc = -2\na_b = 2.5\ncpu_s = 43 (bench failed)\n")
        self.assertEqual(f, {"a_b": 2.5, "c": -2.0})

    def test_garbled_value_raises(self):
        with self.assertRaises(p.PlotError):
            p.figures("rj_ps = 1.2.3\n")

    def test_rj_by_source(self):
        t = "".join(f"rj_{s}_ps = {k + 1}\n" for k, s in enumerate(p.RJ_SOURCES)) + "rj_ps = 9\n"
        by, tot = p.rj_by_source(t)
        self.assertEqual(by["ring"], 1.0)
        self.assertEqual(by["mash"], 6.0)
        self.assertEqual(tot, 9.0)

    def test_rj_missing_source_raises(self):
        t = "".join(f"rj_{s}_ps = 1\n" for s in p.RJ_SOURCES if s != "bias") + "rj_ps = 9\n"
        with self.assertRaises(p.PlotError):
            p.rj_by_source(t)
        t = "".join(f"rj_{s}_ps = 1\n" for s in p.RJ_SOURCES)
        with self.assertRaises(p.PlotError):
            p.rj_by_source(t)

    def test_missing_log_raises(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(p.PlotError):
                p._log(Path(d) / "command.log")


class MeanFreq(unittest.TestCase):
    def test_ramp_in_frequency(self):
        # f(t) = f0 - a t: phase f0 t - a t^2 / 2; the 32-cycle mean ending at T is
        # f0 - a (T - 16 T_REF)
        f0, a = 2.96e9, 1e15
        t = np.linspace(0, 2e-6, 20001)
        x = f0 * t - a * t * t / 2
        te, f = p.mean_freq_at_ref(t, x)
        self.assertAlmostEqual(te[0], p.REF_START + 32 * p.T_REF, places=15)
        want = f0 - a * (te - 16 * p.T_REF)
        self.assertLess(np.max(np.abs(f - want)), 1e3)
        self.assertLess(f[-1], f[0])                  # the sign of the ramp kept

    def test_short_run_raises(self):
        t = np.linspace(0, 0.2e-6, 101)
        with self.assertRaises(p.PlotError):
            p.mean_freq_at_ref(t, 3e9 * t)

    def test_missing_data_raises(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(p.PlotError):
                p.read_cold(Path(d) / "cold_2960.dat")
            q = Path(d) / "bad.dat"
            q.write_text("1 2 3\n")
            with self.assertRaises(p.PlotError):
                p.read_cold(q)


class AreaReaders(unittest.TestCase):
    LEAF = """** sch_path: x
.subckt cellx A B VDD VSS
XM1 A B VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=30
XC1 A
+ B cap_cmim w=10u l=10u m=2
XQ1 A B VSS VSS npn13G2 Nx=2
.ends
"""

    def test_numbers(self):
        self.assertAlmostEqual(p._num("2u"), 2e-6)
        self.assertAlmostEqual(p._num("0.13u"), 1.3e-7)
        self.assertAlmostEqual(p._num("30"), 30.0)
        self.assertAlmostEqual(p._num("1meg"), 1e6)
        self.assertAlmostEqual(p._num("5m"), 5e-3)
        with self.assertRaises(p.PlotError):
            p._num("2uu")

    def test_leaf_devices(self):
        d = p.leaf_devices(self.LEAF)["cellx"]
        self.assertEqual([x[0] for x in d], ["sg13_lv_nmos", "cap_cmim", "npn13G2"])
        self.assertEqual(d[0][2], 30)                 # m taken out as the multiplier
        self.assertEqual(d[1][2], 2)                  # across a continuation line
        self.assertEqual(d[0][1], {"w": "2u", "l": "0.5u", "ng": "1"})
        self.assertEqual(d[2][2], 1)

    def test_unknown_device_raises(self):
        with self.assertRaises(p.PlotError):
            p.leaf_devices(self.LEAF.replace("npn13G2", "npn99"))
        with self.assertRaises(p.PlotError):
            p.leaf_devices(".subckt c A\nR1 A 0 1k\n.ends\n")

    def test_level_instances(self):
        top = ".subckt top A\nXa A mid\nXb A\n+ leaf2\nCw A 0 1f ; wire\n.ends top\n"
        mid = (".subckt mid A\nX1 A leaf1\nX2 A leaf1\nX3 A leaf2 m=1\n.ends mid\n"
               "* comment X9 A leaf1\n")
        c = p.level_instances([top, mid], "top")
        self.assertEqual(c, {"leaf1": 2, "leaf2": 2})
        with self.assertRaises(p.PlotError):
            p.level_instances([mid], "top")

    def test_pcell_params(self):
        self.assertEqual(p.pcell_params("rppd", {"w": "4u", "l": "1.55u", "b": "0"}),
                         {"w": "4u", "l": "1.55u", "b": 0, "Calculate": "R"})
        self.assertEqual(p.pcell_params("rsil", {"w": "1u", "l": "9u", "b": "0"}),
                         {"w": "1u", "l": "9u", "Calculate": "R"})
        self.assertEqual(p.pcell_params("cap_cmim", {"w": "3u", "l": "3u"}),
                         {"w": "3u", "l": "3u", "Calculate": "C"})
        self.assertEqual(p.pcell_params("npn13G2", {"Nx": "2"}), {"Nx": 2})


class Supply(unittest.TestCase):
    DECK = """* x
VDD vdd 0 pwl(0 0 1n 1.2)
VCC vcc 0 1.5
.control
save v(ref) i(vdd) i(vcc)
wrdata loop_wave.txt v(ref) i(VDD) i(vcc) v(xtop.vtr)
.endc
"""

    def test_deck_readers(self):
        f, v = p.wrdata_vectors(self.DECK)
        self.assertEqual(f, "loop_wave.txt")
        self.assertEqual(v, ["v(ref)", "i(vdd)", "i(vcc)", "v(xtop.vtr)"])
        self.assertEqual(p.supply_volts(self.DECK, "VDD"), 1.2)     # the pwl's last value
        self.assertEqual(p.supply_volts(self.DECK, "vcc"), 1.5)
        with self.assertRaises(p.PlotError):
            p.supply_volts(self.DECK, "VEE")
        with self.assertRaises(p.PlotError):
            p.wrdata_vectors(self.DECK + "wrdata b.txt v(a)\n")     # two wrdata lines
        with self.assertRaises(p.PlotError):
            p.wrdata_vectors("* no wrdata\n")

    def test_mean_current_sign_and_window(self):
        t = np.linspace(0, 100e-9, 1001)
        i = np.where(t < 50e-9, -2e-3, -4e-3)        # a source delivering 2 mA, then 4 mA
        self.assertAlmostEqual(p.mean_current(t, i, 0, 40e-9), 2e-3, places=9)
        self.assertAlmostEqual(p.mean_current(t, i, 60e-9, 100e-9), 4e-3, places=9)
        # the step between two samples costs the trapezoid 0.1 ns x 1 mA over 50 ns
        self.assertAlmostEqual(p.mean_current(t, i, 25e-9, 75e-9), 3e-3, delta=1e-5)
        self.assertAlmostEqual(p.mean_current(t, -i, 0, 40e-9), -2e-3, places=9)
        with self.assertRaises(p.PlotError):
            p.mean_current(t, i, 90e-9, 125e-9)           # past the run's end
        with self.assertRaises(p.PlotError):
            p.mean_current(t, i, 40e-9, 40.1e-9)          # too few points
        with self.assertRaises(p.PlotError):
            p.mean_current(t, i, 60e-9, 50e-9)


if __name__ == "__main__":
    unittest.main()
