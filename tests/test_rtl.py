"""Tests of bench/rtl.py's parsers: check lines and summaries, yosys stat sections, vlnggen's
port lists; and of rtl/trim_table.py, the TRIM table's generator. Run: python3 -m unittest discover -s tests -p 'test_*.py'."""
import importlib.util
import sys
import unittest
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
_spec = importlib.util.spec_from_file_location("rtl_bench", BENCH / "rtl.py")
rtl = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rtl)
BenchError = rtl.BenchError
_spec_t = importlib.util.spec_from_file_location(
    "trim_table", BENCH.parent / "rtl" / "trim_table.py")
tt = importlib.util.module_from_spec(_spec_t)
_spec_t.loader.exec_module(tt)


class ParseChecks(unittest.TestCase):
    def test_counts_and_names(self):
        out = ("ok   cold lock 2.960 GHz, band: band 7, nearest: 7\n"
               "FAIL loss held, search after 2 us: SEARCH 0.07 us after\n"
               "noise line\nchecks = 2\nfailures = 1\n")
        r = rtl.parse_checks(out, "t")
        self.assertEqual(r["cold lock 2.960 GHz, band"], (True, "band 7, nearest: 7"))
        self.assertEqual(r["loss held, search after 2 us"][0], False)
        self.assertEqual(len(r), 2)

    def test_summary_disagrees(self):
        out = "ok   a: x\nFAIL b: y\nchecks = 2\nfailures = 0\n"
        with self.assertRaises(BenchError):
            rtl.parse_checks(out, "t")
        out = "ok   a: x\nchecks = 2\nfailures = 0\n"
        with self.assertRaises(BenchError):
            rtl.parse_checks(out, "t")

    def test_summary_missing_or_empty(self):
        with self.assertRaises(BenchError):
            rtl.parse_checks("ok   a: x\n", "t")
        with self.assertRaises(BenchError):
            rtl.parse_checks("checks = 0\nfailures = 0\n", "t")

    def test_name_twice(self):
        out = "ok   a: x\nFAIL a: y\nchecks = 2\nfailures = 1\n"
        with self.assertRaises(BenchError):
            rtl.parse_checks(out, "t")


STAT = """
=== other ===

        9 cells
        9   $_DFF_PN0_

=== top ===

     1395 cells
      563   $_DFFE_PN0P_
        4   $_DFF_PN1_
        2   $_DLATCH_P_
        1   $_SR_PP_
      300   $_AND_
"""


class ParseStat(unittest.TestCase):
    def test_section_counts(self):
        cells = rtl.parse_stat(STAT, "top")
        self.assertEqual(cells["$_DFFE_PN0P_"], 563)
        self.assertEqual(rtl.flops_latches(cells), (567, 3))
        # the other section is not mixed in, in either order
        self.assertEqual(rtl.flops_latches(rtl.parse_stat(STAT, "other")), (9, 0))

    def test_missing_or_empty(self):
        with self.assertRaises(BenchError):
            rtl.parse_stat(STAT, "nomodule")
        with self.assertRaises(BenchError):
            rtl.parse_stat("=== top ===\n\n   garbled\n", "top")


class VlPorts(unittest.TestCase):
    def test_order_kept(self):
        text = ("/* Generated code: do not edit. */\nVL_DATA(,din_b,23,0)\n"
                "VL_DATA(64,din_a,47,24)\n")
        self.assertEqual(rtl.vl_ports(text), [("din_b", 23, 0), ("din_a", 47, 24)])
        self.assertNotEqual(rtl.vl_ports(text), rtl.LOGIC_INPUTS)

    def test_garbled_gives_nothing(self):
        self.assertEqual(rtl.vl_ports("VL_DATA(din_a)\n"), [])


class TrimTable(unittest.TestCase):
    def test_word_places_each_entry(self):
        tab = [[0] * 4 for _ in range(16)]
        tab[1][2] = 0xA   # entry 4 x 1 + 2 = 6: bits 24..27
        tab[0][1] = 0x3   # entry 1: bits 4..7
        self.assertEqual(tt.word(tab), (0xA << 24) | (0x3 << 4))
        tab = [[0] * 4 for _ in range(16)]
        tab[2][1] = 0xA   # band and position swapped: entry 9, not 6
        self.assertNotEqual(tt.word(tab), 0xA << 24)

    def test_cost_zero_inside_one_at_the_limits(self):
        self.assertEqual(tt.cost(4.6e6), 0.0)
        self.assertEqual(tt.cost(4.4e6), 0.0)
        self.assertAlmostEqual(tt.cost(5.0e6), 1.0)
        self.assertAlmostEqual(tt.cost(3.0e6), 1.0)
        self.assertGreater(tt.cost(4.9e6), 0.4)   # 4.9 is half way, in ratio, from 4.8 to 5.0
        self.assertLess(tt.cost(4.9e6), 0.6)
        self.assertLess(tt.cost(3.9e6), tt.cost(4.95e6))   # each side against its own limit

    def test_search_band_and_position(self):
        # counts at the VT that PRESET holds (vt_pre), each the floor of the expected count
        c = "tt"
        vpre = tt.FIT[c]["vt_pre"]
        f6 = tt.ring_f(c, 6, vpre)
        cnt = int(f6 * 64 / tt.FREF / 16)
        scale = 4 / tt.FREF * (1 - tt.DEPTH / 2)
        for left, pos in ((0.5, 2), (-0.5, 1), (-1.5, 0), (1.5, 3)):
            self.assertEqual(tt.search(c, (cnt + left) / scale), (6, pos), left)
        # with the split at 8 everywhere, the nearer band by count: band 7's count is 4 below
        # band 6's at tt, so 2.5 below band 6's is band 7
        even = (8,) * 16
        cnt7 = int(tt.ring_f(c, 7, vpre) * 64 / tt.FREF / 16)
        self.assertEqual(cnt - cnt7, 4)
        self.assertEqual(tt.search(c, (cnt - 2.5) / scale, even)[0], 7)
        # and band 5's, 4.6 counts above: band 5
        self.assertEqual(tt.search(c, (cnt + 2.5) / scale, even)[0], 5)

    def test_pick_by_split(self):
        # counts falling with the band; target 101.5 counts, between band 3 (103) and 4 (100):
        # d_hi 1.5, d_lo 1.5 counts, the target half way (8/16) from band 4's count
        cnt = [112, 109, 106, 103, 100, 97, 94, 91, 88, 85, 82, 79, 76, 73, 70, 67]
        t16 = int(101.5 * 16)
        self.assertEqual(tt.pick(cnt, t16, (8,) * 16)[0], 3)       # a tie: the faster band
        self.assertEqual(tt.pick(cnt, t16, (8,) * 3 + (9,) + (8,) * 12)[0], 4)
        self.assertEqual(tt.pick(cnt, t16, (8,) * 3 + (0,) + (8,) * 12)[0], 3)
        # a split elsewhere does not act here
        self.assertEqual(tt.pick(cnt, t16, (0,) * 3 + (9,) + (0,) * 12)[0], 4)
        # 0: the slower band never (B + 1 only where its count reaches the target); 15: it
        # takes all but the last sixteenth of the way
        self.assertEqual(tt.pick(cnt, int(100.1 * 16), (0,) * 16)[0], 3)
        self.assertEqual(tt.pick(cnt, int(102.7 * 16), (15,) * 16)[0], 4)
        self.assertEqual(tt.pick(cnt, int(102.9 * 16), (15,) * 16)[0], 3)
        # position from the chosen band's leftover: 103 - 101.5 below band 3: pos 0
        self.assertEqual(tt.pick(cnt, t16, (8,) * 16), (3, 0))
        self.assertEqual(tt.pick(cnt, t16, (16,) * 16), (4, 3))
        # every count above the target: band 15; none: band 0
        self.assertEqual(tt.pick(cnt, 60 * 16, (8,) * 16)[0], 15)
        self.assertEqual(tt.pick(cnt, 120 * 16, (8,) * 16)[0], 0)

    def test_target16_as_band_search_forms_it(self):
        # 2.96 GHz: N = 29.6, word 31037850; the reset depth 328/65536: N (1 - d/2) x 64
        w = int(round(29.6 * 2**20))
        self.assertEqual(tt.target16(2.96e9), (w - (((w * 328) >> 16) >> 1)) >> 14)
        self.assertAlmostEqual(tt.target16(2.96e9) / 16, 4 * 29.6 * (1 - 328 / 65536 / 2),
                               delta=1 / 16)

    def test_split_word_and_package_round_trip(self):
        sp = tuple(range(16))
        text = f"  localparam logic [63:0]  SEARCH_SPLIT = 64'h{tt.split_word(sp):016x};\n"
        self.assertEqual(tt.package_split(text), sp)
        self.assertEqual(tt.split_word((1,) + (0,) * 15), 1)
        self.assertEqual(tt.split_word((0, 2) + (0,) * 14), 2 << 4)
        with self.assertRaises(ValueError):
            tt.split_word((16,) + (0,) * 15)
        with self.assertRaises(ValueError):
            tt.package_split("localparam logic [255:0] TRIM_DEFAULT = 256'h0;")

    def test_readings_move_the_two_bands_around_the_target(self):
        c, f = "tt", 2.96e9
        vs, t16 = tt.readings(c, f)
        cnt = tt.counts(c)
        b = max(k for k in range(16) if 16 * cnt[k] >= t16)
        self.assertEqual(len(vs), 4)
        for v in vs:
            diff = [v[k] - cnt[k] for k in range(16)]
            self.assertTrue(all(d in (0, 1) for d in diff))
            self.assertTrue(all(diff[k] == 0 for k in range(16) if k not in (b, b + 1)))
        self.assertIn(tt.place(c, f), tt.places(c, f))

    def test_committed_split_is_the_scripts_output(self):
        text = (BENCH.parent / "rtl" / "trim_pkg.sv").read_text()
        self.assertEqual(tt.package_split(text), tt.split_table())

    def test_bw_rises_with_the_code(self):
        # the closed loop's bandwidth is not proportional to Icp (the filter's poles and the
        # ring's load on VT stay), but it rises with every code step and less than Icp does
        c, f, b = "ss_hot", 2.96e9, 0
        bws = [tt.bw(c, f, b, k) for k in range(16)]
        for k in range(15):
            self.assertGreater(bws[k + 1], bws[k], k)
        sc = tt.FIT[c]["scale"]
        self.assertLess(bws[12] / bws[3], sc[12] / sc[3])
        self.assertGreater(bws[12] / bws[3], 1.0 + 0.5 * (sc[12] / sc[3] - 1.0))

    def test_committed_package_is_the_scripts_output(self):
        text = (BENCH.parent / "rtl" / "trim_pkg.sv").read_text()
        want = f"256'h{tt.word(tt.table()[0]):064x};"
        self.assertIn(want, text)

    def test_unknown_corner_or_code_raises(self):
        with self.assertRaises(KeyError):
            tt.ring_f("nokit_corner", 0, 0.6)
        with self.assertRaises(IndexError):
            tt.bw("tt", 2.96e9, 6, 16)


if __name__ == "__main__":
    unittest.main()
