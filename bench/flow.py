"""flow: the logic's OpenROAD flow as a bench (a command bench with no corners: the flow times
its own slow and fast Liberty corners, and a layout check has no analog corner).

Runs, in its work folder:
  1. flow/flow.tcl: sculpt_logic (every module of rtl/ but the two d_cosim wrappers) through
     the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2, flow/config.mk), then the
     sign-off timing of the routed layout with its OpenRCX parasitics, one Liberty corner
     loaded at a time (slow 1.08 V 125 C, fast 1.32 V -40 C), SDC flow/constraint.sdc;
  2. the kit's KLayout DRC deck (run_drc.py with its default rules, density included) on the
     routed GDS with ORFS's metal fill (6_final.gds).

Prints:
  setup_slack_ns     worst setup slack (recovery included) over both corners (row flow_setup)
  hold_slack_ns      worst hold slack (removal included) over both corners (row flow_hold)
  setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns
  electrical_violations   Liberty's and the SDC's slew, capacitance and fanout, both corners
  route_violations   the detailed router's violations left in the routed layout
  drc_errors         the kit's deck on the GDS (row flow_drc)
  instances (standard cells placed, fill and taps included), core_area_um2, cpu_s

A missing report, a missing figure or an unparsed line is a bench error (exit 1, no figures):
never a zero. Hand run: python3 bench/flow.py (work folder build/work/flow/tt); with
--flow-dir DIR it judges a flow already run into DIR (flow/flow.tcl DIR) instead.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402
from spicelib import BenchError, ROOT  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
DRC_DIR = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
TOP = "sculpt_logic"
CORNERS = ("slow", "fast")
# the figures flow/flow.tcl writes for each corner, in this order
STA_NAMES = ("corner", "setup_slack_ns", "hold_slack_ns", "setup_tns_ns", "hold_tns_ns",
             "slew_violations", "cap_violations", "fanout_violations", "check_setup_lines")
# guards only (the flow's own limits are counts): one thread took over an hour to route
FLOW_TIMEOUT_S = 4 * 3600
DRC_TIMEOUT_S = 3600


def parse_sta(text, corner):
    """One corner's figures from flow/flow.tcl's sta_CORNER.txt: {name: value}.

    Every line must be `name = value`; every name of STA_NAMES must be there once, the corner
    must be the one asked for, and each number finite. Raises BenchError otherwise."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not m:
            raise BenchError(f"sta {corner}: unparsed line {line!r}")
        name, value = m.groups()
        if name not in STA_NAMES:
            raise BenchError(f"sta {corner}: unknown figure {name!r}")
        if name in found:
            raise BenchError(f"sta {corner}: {name} twice")
        if name == "corner":
            found[name] = value
            continue
        try:
            v = float(value)
        except ValueError:
            raise BenchError(f"sta {corner}: {name} = {value!r} is not a number")
        # OpenSTA's worst slack is INF (1e30) where no path is timed: never a pass
        if not math.isfinite(v) or abs(v) >= 1e20:
            raise BenchError(f"sta {corner}: {name} = {value} (no path timed)")
        found[name] = v
    missing = [n for n in STA_NAMES if n not in found]
    if missing:
        raise BenchError(f"sta {corner}: missing {', '.join(missing)}")
    if found["corner"] != corner:
        raise BenchError(f"sta {corner}: the file is for corner {found['corner']}")
    return found


def worst(per_corner, name):
    """The least value of figure `name` over the corners' figures, and the corner it is at."""
    if not per_corner:
        raise BenchError(f"no corner's figures for {name}")
    corner = min(per_corner, key=lambda c: per_corner[c][name])
    return per_corner[corner][name], corner


def route_violations(metrics):
    """The detailed router's violations from ORFS's 5_2_route.json metrics (a dict)."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise BenchError(f"route metrics: no {key}")
    v = metrics[key]
    if not isinstance(v, int) or isinstance(v, bool) or v < 0:
        raise BenchError(f"route metrics: {key} = {v!r} is not a count")
    return v


def drc_count(lyrdb_text):
    """(errors, {rule: count}) in a KLayout report database (.lyrdb XML).

    Each <item> is one marker; its <category> names the rule. Raises BenchError on text that
    is not a report database or an item without a category."""
    try:
        root = ET.fromstring(lyrdb_text)
    except ET.ParseError as e:
        raise BenchError(f"DRC report: not XML ({e})")
    if root.tag != "report-database":
        raise BenchError(f"DRC report: root is <{root.tag}>, not <report-database>")
    items = root.find("items")
    if items is None:
        raise BenchError("DRC report: no <items> section")
    rules = {}
    for it in items.findall("item"):
        cat = it.findtext("category")
        if cat is None or not cat.strip():
            raise BenchError("DRC report: an item has no category")
        cat = cat.strip().strip("'")
        rules[cat] = rules.get(cat, 0) + 1
    return sum(rules.values()), rules


def sh(cmd, cwd, log, timeout, env=None):
    """Run cmd with its output to `log`; raise BenchError on a non-zero exit or a time-out."""
    with open(log, "w") as f:
        try:
            r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT,
                               timeout=timeout, env=env)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{cmd[0]} timed out after {timeout} s (see {log})")
    if r.returncode != 0:
        raise BenchError(f"{' '.join(map(str, cmd[:3]))} exit {r.returncode} (see {log})")


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_flow(wd):
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set (the kit's OpenROAD flow)")
    for t in ("tclsh", "make", "yosys", "openroad", "klayout"):
        tool(t)
    out = wd / "orfs"
    if out.exists():
        shutil.rmtree(out)
    env = dict(os.environ, FLOW_CORES=os.environ.get("FLOW_CORES", "1"))
    sh([tool("tclsh"), str(ROOT / "flow" / "flow.tcl"), str(out)], ROOT, wd / "flow.log",
       FLOW_TIMEOUT_S, env)
    return out


def read_results(out):
    res = out / "results" / "ihp-sg13g2" / TOP / "base"
    logs = out / "logs" / "ihp-sg13g2" / TOP / "base"
    sta = {}
    for c in CORNERS:
        f = out / f"sta_{c}.txt"
        if not f.exists():
            raise BenchError(f"{f} is missing (the sign-off timing at {c} did not finish)")
        sta[c] = parse_sta(f.read_text(), c)
    mf = logs / "5_2_route.json"
    if not mf.exists():
        raise BenchError(f"{mf} is missing (the router's metrics)")
    try:
        metrics = json.loads(mf.read_text())
    except json.JSONDecodeError as e:
        raise BenchError(f"{mf}: not JSON ({e})")
    fin = logs / "6_report.json"
    if not fin.exists():
        raise BenchError(f"{fin} is missing (the final report's metrics)")
    final = json.loads(fin.read_text())
    for k in ("finish__design__instance__count__stdcell", "finish__design__core__area"):
        if k not in final:
            raise BenchError(f"{fin}: no {k}")
    gds = res / "6_final.gds"
    if not gds.exists():
        raise BenchError(f"{gds} is missing")
    return sta, route_violations(metrics), final, gds


def run_drc(gds, wd):
    py = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not Path(py).exists():
        raise BenchError(f"{py} (PYTHON_EXE, with the klayout module) is missing")
    script = DRC_DIR / "run_drc.py"
    if not script.exists():
        raise BenchError(f"{script} is missing (the kit's DRC deck)")
    rd = wd / "drc"
    if rd.exists():
        shutil.rmtree(rd)
    rd.mkdir()
    log = wd / "drc.log"
    cmd = [py, str(script), f"--path={gds}", f"--topcell={TOP}", f"--run_dir={rd}",
           "--mp=1", "--density_thr=1"]
    with open(log, "w") as f:
        try:
            r = subprocess.run(cmd, cwd=rd, stdout=f, stderr=subprocess.STDOUT,
                               timeout=DRC_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the kit's DRC timed out after {DRC_TIMEOUT_S} s (see {log})")
    # run_drc.py exits 0 on a clean layout and 1 when it found violations (or broke: then it
    # leaves no report, or one that disagrees with its exit status)
    if r.returncode not in (0, 1):
        raise BenchError(f"the kit's DRC exit {r.returncode} (see {log})")
    return drc_reports(rd, r.returncode)


def drc_reports(rd, returncode):
    """(errors, {rule: count}) over run_drc.py's reports in folder rd: its merged report
    (*_full.lyrdb) if there is one, else every report. Raises BenchError where there is none,
    or where the count disagrees with the exit status (0: clean, 1: violations)."""
    reports = sorted(Path(rd).glob("*_full.lyrdb")) or sorted(Path(rd).glob("*.lyrdb"))
    if not reports:
        raise BenchError(f"the kit's DRC wrote no report in {rd}")
    total, rules = 0, {}
    for rep in reports:
        n, by = drc_count(rep.read_text())
        total += n
        for k, v in by.items():
            rules[k] = rules.get(k, 0) + v
    if (returncode == 0) != (total == 0):
        raise BenchError(f"the kit's DRC exit {returncode} with {total} markers in {rd}")
    return total, rules


def main():
    wd = spicelib.workdir("flow")
    # by hand: python3 bench/flow.py --flow-dir DIR judges a flow already run into DIR (its
    # sign-off timing included) and runs the DRC deck again; under signoff the flow always runs
    if len(sys.argv) == 3 and sys.argv[1] == "--flow-dir":
        out = Path(sys.argv[2]).resolve()
    elif len(sys.argv) == 1:
        out = run_flow(wd)
    else:
        raise BenchError("usage: python3 bench/flow.py [--flow-dir DIR]")
    sta, route_v, final, gds = read_results(out)
    drc, rules = run_drc(gds, wd)
    for c in CORNERS:
        print(f"# sta {c}: " + ", ".join(f"{k} {sta[c][k]}" for k in STA_NAMES[1:]),
              file=sys.stderr)
    if rules:
        print("# DRC by rule: " + ", ".join(f"{k} {v}" for k, v in sorted(rules.items())),
              file=sys.stderr)
    setup, sc = worst(sta, "setup_slack_ns")
    hold, hc = worst(sta, "hold_slack_ns")
    print(f"# worst setup at {sc}, worst hold at {hc}", file=sys.stderr)
    spicelib.figure("setup_slack_ns", setup, "{:.4f}")
    spicelib.figure("hold_slack_ns", hold, "{:.4f}")
    for c in CORNERS:
        spicelib.figure(f"setup_slack_{c}_ns", sta[c]["setup_slack_ns"], "{:.4f}")
        spicelib.figure(f"hold_slack_{c}_ns", sta[c]["hold_slack_ns"], "{:.4f}")
    elec = sum(int(sta[c][k]) for c in CORNERS
               for k in ("slew_violations", "cap_violations", "fanout_violations"))
    spicelib.figure("electrical_violations", elec, "{:d}")
    spicelib.figure("route_violations", route_v, "{:d}")
    spicelib.figure("drc_errors", drc, "{:d}")
    spicelib.figure("instances", int(final["finish__design__instance__count__stdcell"]), "{:d}")
    spicelib.figure("core_area_um2", float(final["finish__design__core__area"]), "{:.0f}")


if __name__ == "__main__":
    spicelib.main(main)
