"""Tests of bench/flow.py's parsers: the sign-off timing's figures, the worst over corners,
the router's metrics and the kit's DRC report database.
Run: python3 -m unittest discover -s tests -p 'test_*.py'."""
import importlib.util
import sys
import unittest
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
_spec = importlib.util.spec_from_file_location("flow_bench", BENCH / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)
BenchError = flow.BenchError

STA_SLOW = """corner = slow
setup_slack_ns = -0.1234
hold_slack_ns = 0.2500
setup_tns_ns = -1.5000
hold_tns_ns = 0.0000
slew_violations = 0
cap_violations = 2
fanout_violations = 0
check_setup_lines = 0
"""


def sta_text(corner="slow", setup="0.5", hold="0.1"):
    return (STA_SLOW.replace("corner = slow", f"corner = {corner}")
            .replace("-0.1234", setup).replace("0.2500", hold))


class ParseSta(unittest.TestCase):
    def test_values(self):
        r = flow.parse_sta(STA_SLOW, "slow")
        self.assertEqual(r["setup_slack_ns"], -0.1234)   # the sign kept
        self.assertEqual(r["hold_slack_ns"], 0.25)
        self.assertEqual(r["setup_tns_ns"], -1.5)
        self.assertEqual(r["cap_violations"], 2)
        self.assertEqual(r["corner"], "slow")

    def test_missing_figure(self):
        text = STA_SLOW.replace("hold_slack_ns = 0.2500\n", "")
        with self.assertRaises(BenchError):
            flow.parse_sta(text, "slow")

    def test_empty(self):
        with self.assertRaises(BenchError):
            flow.parse_sta("", "slow")

    def test_garbled_line(self):
        with self.assertRaises(BenchError):
            flow.parse_sta(STA_SLOW + "Error: something broke\n", "slow")
        with self.assertRaises(BenchError):
            flow.parse_sta(STA_SLOW.replace("-0.1234", "-0.12x"), "slow")

    def test_no_path_timed(self):
        # OpenSTA reports an infinite slack where nothing is constrained: never a pass
        for bad in ("inf", "-inf", "nan", "1000000000000000019884624838656.0000"):
            with self.assertRaises(BenchError):
                flow.parse_sta(STA_SLOW.replace("0.2500", bad), "slow")

    def test_wrong_corner(self):
        with self.assertRaises(BenchError):
            flow.parse_sta(STA_SLOW, "fast")

    def test_twice(self):
        with self.assertRaises(BenchError):
            flow.parse_sta(STA_SLOW + "setup_slack_ns = 1.0\n", "slow")


class Worst(unittest.TestCase):
    def test_both_orders(self):
        a = flow.parse_sta(sta_text("slow", "-0.20", "0.30"), "slow")
        b = flow.parse_sta(sta_text("fast", "0.40", "-0.05"), "fast")
        for order in ({"slow": a, "fast": b}, {"fast": b, "slow": a}):
            self.assertEqual(flow.worst(order, "setup_slack_ns"), (-0.20, "slow"))
            self.assertEqual(flow.worst(order, "hold_slack_ns"), (-0.05, "fast"))

    def test_none(self):
        with self.assertRaises(BenchError):
            flow.worst({}, "setup_slack_ns")


class RouteMetrics(unittest.TestCase):
    def test_count(self):
        self.assertEqual(flow.route_violations({"detailedroute__route__drc_errors": 7}), 7)
        self.assertEqual(flow.route_violations({"detailedroute__route__drc_errors": 0}), 0)

    def test_missing_or_garbled(self):
        with self.assertRaises(BenchError):
            flow.route_violations({})
        for bad in ("3", None, -1, 2.5, True):
            with self.assertRaises(BenchError):
                flow.route_violations({"detailedroute__route__drc_errors": bad})


LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>DRC</description>
 <categories>
  <category><name>M1.b</name></category>
  <category><name>M2.a</name></category>
 </categories>
 <cells><cell><name>sculpt_logic</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""


def item(rule):
    return (f"  <item><tags/><category>'{rule}'</category><cell>sculpt_logic</cell>"
            f"<visited>false</visited><multiplicity>1</multiplicity><values>"
            f"<value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>")


class DrcReport(unittest.TestCase):
    def test_counts(self):
        text = LYRDB.format(items="\n".join([item("M1.b")] * 3 + [item("M2.a")]))
        self.assertEqual(flow.drc_count(text), (4, {"M1.b": 3, "M2.a": 1}))

    def test_clean(self):
        self.assertEqual(flow.drc_count(LYRDB.format(items="")), (0, {}))

    def test_not_a_report(self):
        with self.assertRaises(BenchError):
            flow.drc_count("")
        with self.assertRaises(BenchError):
            flow.drc_count("<html><body>error</body></html>")
        with self.assertRaises(BenchError):
            flow.drc_count(LYRDB.format(items=item("M1.b"))[:-40])  # cut short

    def test_no_items_section(self):
        text = "<report-database><categories/></report-database>"
        with self.assertRaises(BenchError):
            flow.drc_count(text)

    def test_item_without_category(self):
        text = LYRDB.format(items="  <item><cell>sculpt_logic</cell></item>")
        with self.assertRaises(BenchError):
            flow.drc_count(text)


class DrcFolder(unittest.TestCase):
    def setUp(self):
        import tempfile
        self.tmp = tempfile.TemporaryDirectory()
        self.d = Path(self.tmp.name)

    def tearDown(self):
        self.tmp.cleanup()

    def write(self, name, rules):
        (self.d / name).write_text(LYRDB.format(items="\n".join(item(r) for r in rules)))

    def test_merged_report_wins(self):
        self.write("x_sculpt_logic_full.lyrdb", ["M1.b", "M1.b"])
        self.write("x_sculpt_logic_main.lyrdb", ["M2.a"])
        self.assertEqual(flow.drc_reports(self.d, 1), (2, {"M1.b": 2}))

    def test_parts_add_up(self):
        self.write("x_sculpt_logic_main.lyrdb", ["M2.a"])
        self.write("x_sculpt_logic_density.lyrdb", ["M1.j", "M2.a"])
        self.assertEqual(flow.drc_reports(self.d, 1), (3, {"M2.a": 2, "M1.j": 1}))

    def test_clean(self):
        self.write("x_sculpt_logic_main.lyrdb", [])
        self.assertEqual(flow.drc_reports(self.d, 0), (0, {}))

    def test_no_report(self):
        with self.assertRaises(BenchError):
            flow.drc_reports(self.d, 0)
        with self.assertRaises(BenchError):
            flow.drc_reports(self.d, 1)

    def test_exit_disagrees(self):
        self.write("x_sculpt_logic_main.lyrdb", [])
        with self.assertRaises(BenchError):
            flow.drc_reports(self.d, 1)     # a failed run that left an empty report
        self.write("x_sculpt_logic_main.lyrdb", ["M1.b"])
        with self.assertRaises(BenchError):
            flow.drc_reports(self.d, 0)


if __name__ == "__main__":
    unittest.main()
