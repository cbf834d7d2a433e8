#!/usr/bin/env python3
"""Small PNG plots (and the area table) for the README and the datasheet, from a run's own
output: nothing here simulates a circuit. Each plot prints LABEL, which names the run that
made the data and whether it is the model, the schematic or the extracted layout.

    python3 tools/plots.py lock RUN_DIR [LABEL]     doc/lock_transient.png from bench loop's
                                                    loop_wave.txt, loop_err.txt and track_err.txt
                                                    in RUN_DIR (the tt step run)
    python3 tools/plots.py tuning SPEC_DIR [LABEL]  doc/tuning_curves.png: every band's
                                                    frequency over the VT window at tt and the
                                                    two extreme corners, from bench osc's
                                                    command.log in SPEC_DIR/osc/CORNER/
    python3 tools/plots.py spread RUN_DIR [LABEL]   doc/spread_profile.png: the model's 32-cycle
                                                    mean output frequency against time over its
                                                    2.960 GHz cold start (bench model's
                                                    cold_2960.dat and command.log in RUN_DIR)
    python3 tools/plots.py jitter SPEC_DIR [LABEL]  doc/jitter_by_source.png: the estimated
                                                    random jitter by source at the five corners
                                                    (bench model's command.log in
                                                    SPEC_DIR/model/CORNER/) and the phase noise
                                                    by source at tt (SPEC_DIR/model/tt/budget/)
    python3 tools/plots.py supply RUN_DIR DECK      the mean VDD and VCC currents and power
                                                    (stdout) of bench loop's deck DECK.sp in
                                                    RUN_DIR over 90 to 125 ns, from the file
                                                    its wrdata line names
    python3 tools/plots.py area NETLIST_DIR         the area estimate (a Markdown table on
                                                    stdout): every device's footprint as the
                                                    kit's KLayout PCell draws it, times its
                                                    multiplier and its instances in the levels

SPEC_DIR is a signoff run's spec folder (build/signoff/sculptspread/spec), whose
BENCH/CORNER/ folders hold each bench's command.log and work files."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"]
# the carrier's range with the spread (the specification: 2.815 to 2.990 GHz, down-spread 0.5%)
F_CARRIER_LO, F_CARRIER_HI = 2.801, 2.990
FREF = 100e6
T_REF = 1 / FREF
REF_START = 1e-9          # bench model's first reference edge (bench/model.py REF_START)
S_LOCKED = 7              # seq's LOCKED state (rtl/seq.sv)
RJ_SOURCES = ["ring", "pump", "filter", "bias", "divider_detector", "mash"]
# area: the kit's PCell of each device model, and the overhead over the sum of footprints
PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "npn13G2": "npn13G2",
         "rppd": "rppd", "rhigh": "rhigh", "rsil": "rsil", "cap_cmim": "cmim"}
# overhead over the bare footprints, an assumption of this estimate and not a measured figure:
# cap_cmim plates abut in arrays at the kit's spacing; the other devices need wells, guard
# rings, spacing and routing around them
OVERHEAD_CAP = 1.2
OVERHEAD = 2.5
MONITORS = ["rccal", "vtmon", "pmon"]     # one each; not in spice/sculptspread.spice yet


class PlotError(Exception):
    """Input missing, garbled or incomplete: the plot or table is not made."""


def _mpl():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def lock(run, label):
    """The tt step run of bench loop (RUN holds its loop_wave.txt, loop_err.txt and
    track_err.txt): VT at the ring, the edge error at each compared reference edge, and the
    transistor run's and the behavioural loop's step responses (each its error less the
    stepless behavioural run's, about its own settled value; row model_tracking)."""
    plt = _mpl()
    run = Path(run)
    for f in ("loop_wave.txt", "loop_err.txt", "track_err.txt"):
        if not (run / f).is_file():
            raise PlotError(f"{run / f}: missing")
    a = np.loadtxt(run / "loop_wave.txt")
    t, vt = a[:, 0], a[:, 13]
    e = np.loadtxt(run / "loop_err.txt")
    tr, err = e[:, 0], e[:, 1]
    k = np.loadtxt(run / "track_err.txt")
    if k.ndim != 2 or k.shape[1] != 5 or len(k) > len(tr):
        raise PlotError(f"{run / 'track_err.txt'}: {k.shape}, five columns and at most "
                        f"{len(tr)} cycles expected")
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True, dpi=90)
    w = t >= tr[0] - 30e-9
    step = max(1, int(w.sum()) // 4000)
    ax[0].plot(t[w][::step] * 1e6, vt[w][::step], lw=0.8)
    ax[0].set_ylabel("VT at the ring (V)")
    ax[1].plot(tr * 1e6, err * 1e12, ".-", ms=3, lw=0.5, label="transistor run")
    ax[1].set_ylabel("DIV - REF edge (ps)")
    ax[1].legend(fontsize=7, loc="upper right")
    n = len(k)
    ax[2].plot(tr[:n] * 1e6, k[:, 3] * 1e12, ".-", ms=3, lw=0.8, label="transistor run")
    ax[2].plot(tr[:n] * 1e6, k[:, 4] * 1e12, ".-", ms=3, lw=0.8, label="behavioural loop")
    ax[2].set_ylabel("step response (ps)")
    ax[2].set_xlabel("time (us)")
    ax[2].legend(fontsize=7, loc="upper right")
    fig.suptitle(f"Whole loop on transistors (schematic), tt, N = 29.6: a phase step from "
                 f"lock\n{label}", fontsize=8)
    fig.tight_layout()
    out = ROOT / "doc" / "lock_transient.png"
    fig.savefig(out)
    print(out)


# ---- tuning curves (bench osc) ----

BAND_LINE = re.compile(r"^band\s+(\d+):\s+f\s+([-\d.eE+ ]+?)\s+GHz\s+at\s+VT\s+([-\d.eE+ ]+?);")


def osc_bands(text):
    """{band: (VT list V, f list GHz)} from bench osc's printed band lines; every band 0..15
    must be there exactly once, each with as many VT points as frequencies (two or more)."""
    bands = {}
    for ln in text.splitlines():
        if not ln.startswith("band"):
            continue
        m = BAND_LINE.match(ln)
        if not m:
            raise PlotError(f"osc: unparsed band line: {ln[:80]}")
        b = int(m.group(1))
        try:
            f = [float(x) for x in m.group(2).split()]
            v = [float(x) for x in m.group(3).split()]
        except ValueError:
            raise PlotError(f"osc: unparsed band line: {ln[:80]}")
        if len(f) != len(v) or len(f) < 2:
            raise PlotError(f"osc: band {b}: {len(f)} frequencies for {len(v)} VT points")
        if b in bands:
            raise PlotError(f"osc: band {b} printed twice")
        bands[b] = (v, f)
    if sorted(bands) != list(range(16)):
        raise PlotError(f"osc: bands {sorted(bands)} printed, 0..15 expected")
    return bands


def figures(text):
    """{name: value} of a bench's `name = value` lines (the last of each name)."""
    out = {}
    for ln in text.splitlines():
        m = re.match(r"^([A-Za-z_][A-Za-z_0-9]*) = (\S+)$", ln.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise PlotError(f"unparsed figure line: {ln[:80]}")
    return out


def _log(path):
    p = Path(path)
    if not p.is_file():
        raise PlotError(f"{p}: missing")
    return p.read_text()


def tuning(spec, label):
    plt = _mpl()
    spec = Path(spec)
    shown = ["ss_hot", "tt", "ff_cold"]           # the slowest, typical and fastest corners
    data = {c: osc_bands(_log(spec / "osc" / c / "command.log")) for c in shown}
    fig, axs = plt.subplots(1, 3, figsize=(8.4, 3.9), sharey=True, dpi=80)
    cmap = plt.get_cmap("viridis")
    for ax, c in zip(axs, shown):
        ax.axhspan(F_CARRIER_LO, F_CARRIER_HI, color="0.85", lw=0)
        for b, (v, f) in sorted(data[c].items()):
            ax.plot(v, f, "-o", ms=2.5, lw=1.0, color=cmap(b / 15))
            ax.text(v[-1] + 0.01, f[-1], str(b), fontsize=5, va="center")
        ax.set_title(c, fontsize=8)
        ax.set_xlabel("VT (V)")
        ax.set_xlim(0.3, 0.93)
        ax.grid(True, lw=0.3)
    axs[0].set_ylabel("ring frequency (GHz)")
    fig.suptitle("Ring bands 0 (top) to 15 over the VT window, bench osc (schematic); "
                 f"grey: 2.801 to 2.990 GHz\n{label}", fontsize=7)
    fig.tight_layout()
    out = ROOT / "doc" / "tuning_curves.png"
    fig.savefig(out)
    print(out)


# ---- spread profile (bench model, 2.960 GHz cold start) ----

def read_cold(path):
    """(t, pho, state) of bench model's cold-start data file."""
    from deck import WRITTEN          # the vectors bench model's deck writes, in order,
    p = Path(path)                    # each as a (time, value) pair of columns
    if not p.is_file():
        raise PlotError(f"{p}: missing")
    with open(p) as fh:
        first = fh.readline().split()
    if len(first) != 2 * len(WRITTEN):
        raise PlotError(f"{p}: {len(first)} columns, {2 * len(WRITTEN)} expected "
                        "(model/deck.py WRITTEN)")
    cols = (0, 2 * WRITTEN.index("pho") + 1, 2 * WRITTEN.index("statev") + 1)
    try:
        a = np.loadtxt(p, usecols=cols)
    except (ValueError, IndexError) as e:
        raise PlotError(f"{p}: unreadable: {e}")
    if a.ndim != 2 or a.shape[0] < 100:
        raise PlotError(f"{p}: too few points")
    return a[:, 0], a[:, 1], a[:, 2]


def mean_freq_at_ref(t, pho, n=32):
    """(times, f): the n-cycle mean output frequency (Hz) at every reference edge that has
    n reference periods of the run before it (measure.window_mean_freq)."""
    import measure
    ends = np.arange(REF_START + n * T_REF, t[-1], T_REF)
    ends = ends[ends - n * T_REF >= t[0]]
    if len(ends) < 2:
        raise PlotError("spread: the run is shorter than one window")
    try:
        return ends, measure.window_mean_freq(t, pho, ends, n * T_REF)
    except measure.MeasureError as e:
        raise PlotError(f"spread: {e}")


def spread(run, label):
    plt = _mpl()
    run = Path(run)
    fig_ = figures(_log(run / "command.log"))
    for k in ("spread_pct", "tri_nonlin_pct"):
        if k not in fig_:
            raise PlotError(f"{run / 'command.log'}: no {k} (the run printed no spread)")
    t, pho, state = read_cold(run / "cold_2960.dat")
    te, f = mean_freq_at_ref(t, pho)
    locked = np.where(state > S_LOCKED - 0.5)[0]
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=80)
    ax.plot(te * 1e6, f / 1e9, lw=0.8)
    if len(locked):
        ax.axvline(t[locked[0]] * 1e6, color="0.5", lw=0.8, ls="--")
        ax.text(t[locked[0]] * 1e6, 2.965, " LOCKED: spread on", fontsize=7)
    ax.axhline(2.960, color="0.7", lw=0.5)
    ax.axhline(2.960 * (1 - 0.005), color="0.7", lw=0.5)
    ax.set_ylim(2.935, 2.975)
    ax.text(0.2, 2.937, "before LOCKED: reset, RC calibration, band search (off scale), "
            "acquisition", fontsize=6)
    ax.set_xlabel("time from the run's start (us); reset released at 40 ns")
    ax.set_ylabel("32-cycle mean output f (GHz)")
    ax.grid(True, lw=0.3)
    ax.set_title(f"Spread profile, model at 2.960 GHz: depth {fig_['spread_pct']:.4f}%, "
                 f"nonlinearity {fig_['tri_nonlin_pct']:.2f}%\n{label}", fontsize=7)
    fig.tight_layout()
    out = ROOT / "doc" / "spread_profile.png"
    fig.savefig(out)
    print(out)


# ---- random jitter by source (bench model with model/budget.py) ----

def rj_by_source(text):
    """({source: ps}, total ps) from bench model's rj_* figures; every source and the total
    must be printed."""
    f = figures(text)
    missing = [s for s in RJ_SOURCES if f"rj_{s}_ps" not in f] + \
        ([] if "rj_ps" in f else ["total"])
    if missing:
        raise PlotError(f"model: no rj figure of {', '.join(missing)}")
    return {s: f[f"rj_{s}_ps"] for s in RJ_SOURCES}, f["rj_ps"]


def jitter(spec, label):
    plt = _mpl()
    import budget
    spec = Path(spec)
    by = {c: rj_by_source(_log(spec / "model" / c / "command.log")) for c in CORNERS}
    try:
        _, corner, rj, by_tt, fr, ell = budget.read_data(spec / "model" / "tt" / "budget" /
                                                         "budget_psd.txt")
    except budget.BudgetError as e:
        raise PlotError(str(e))
    fig, ax = plt.subplots(1, 2, figsize=(8.6, 3.8), dpi=80)
    x = np.arange(len(CORNERS))
    wdt = 0.8 / len(RJ_SOURCES)
    for i, s in enumerate(RJ_SOURCES):
        ax[0].bar(x + (i - 2.5) * wdt, [by[c][0][s] for c in CORNERS], wdt,
                  label=s.replace("_", " and "))
    ax[0].plot(x, [by[c][1] for c in CORNERS], "k_", ms=22, mew=2, label="total (rss)")
    ax[0].axhline(15, color="r", lw=0.8, ls="--")
    ax[0].axhline(13, color="orange", lw=0.8, ls=":")
    ax[0].set_xticks(x, CORNERS, fontsize=7)
    ax[0].set_ylabel("ps rms, 10 kHz to 50 MHz")
    ax[0].set_ylim(0, 20)
    ax[0].legend(fontsize=6, loc="upper center", ncol=4)
    ax[0].set_title("by source at each corner (limit 15, stretch 13)", fontsize=7)
    tot = 10 * np.log10(sum(10 ** (v / 10) for v in ell.values()))
    for s in RJ_SOURCES:
        ax[1].semilogx(fr, ell[s], lw=0.9, label=f"{s.replace('_', ' and ')} {by_tt[s]:.2f} ps")
    ax[1].semilogx(fr, tot, "k", lw=1.4, label=f"total {rj:.2f} ps rms")
    ax[1].set_xlim(1e4, 5e7)
    ax[1].set_ylim(max(np.min(tot) - 60, -200), np.max(tot) + 10)
    ax[1].set_xlabel("offset from the carrier (Hz)")
    ax[1].set_ylabel("L(f) (dBc/Hz)")
    ax[1].grid(True, which="both", lw=0.3)
    ax[1].legend(fontsize=6, loc="lower left")
    ax[1].set_title(f"phase noise by source at {corner}, 2.960 GHz", fontsize=7)
    fig.suptitle("Estimated random jitter, spreading on (model/budget.py on the fitted loop)\n"
                 f"{label}", fontsize=7)
    fig.tight_layout()
    out = ROOT / "doc" / "jitter_by_source.png"
    fig.savefig(out)
    print(out)


# ---- area estimate ----

def _num(s):
    """A SPICE number with an SI suffix (2u, 0.5u, 10, 3.85u)."""
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", s.strip().lower())
    if not m:
        raise PlotError(f"area: unparsed number {s!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12}[m.group(2)]
    return float(m.group(1)) * scale


def joined(text):
    """A SPICE text's lines with each '+' continuation joined to its line, comments cut."""
    out = []
    for ln in text.splitlines():
        s = ln.split(";")[0].rstrip()
        if s.lstrip().startswith("+") and out:
            out[-1] += " " + s.lstrip()[1:]
        else:
            out.append(s)
    return out


def leaf_devices(text):
    """{subckt: [(model, {param: value string}, m)]} of a netlist's device instances."""
    cells, cur = {}, None
    for ln in joined(text):
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            cells[cur] = []
            continue
        if tok[0].lower() == ".ends":
            cur = None
            continue
        if s.startswith(".") or s.startswith("+"):
            continue
        if cur is None:
            raise PlotError(f"area: device outside a subcircuit: {s[:60]}")
        if tok[0][0].upper() != "X":
            raise PlotError(f"area: {cur}: unknown element {tok[0]}")
        model = next((t for t in tok[1:] if t in PCELL), None)
        if model is None:
            raise PlotError(f"area: {cur}: {tok[0]} is no device this estimate knows")
        par = dict(t.split("=", 1) for t in tok if "=" in t)
        m = int(_num(par.pop("m", "1")))
        cells[cur].append((model, par, m))
    return cells


def level_instances(texts, top):
    """{leaf: instances under top} from hand-written levels (subckt name: its X lines' last
    non-parameter token)."""
    subs, cur = {}, None
    for text in texts:
        for ln in joined(text):
            s = ln.strip()
            if not s or s.startswith("*"):
                continue
            tok = s.split()
            if tok[0].lower() == ".subckt":
                cur = tok[1]
                subs[cur] = []
            elif tok[0].lower() == ".ends":
                cur = None
            elif cur and tok[0][0].upper() == "X":
                names = [t for t in tok[1:] if "=" not in t]
                subs[cur].append(names[-1])
    if top not in subs:
        raise PlotError(f"area: no subcircuit {top} in the levels")
    count = {}

    def walk(c, k):
        for child in subs[c]:
            if child in subs:
                walk(child, k)
            else:
                count[child] = count.get(child, 0) + k
    walk(top, 1)
    return count


KL_SCRIPT = r'''
import json, pya
req = json.load(open(REQ))
ly = pya.Layout()
out = []
for name, par in req:
    c = ly.create_cell(name, "SG13_dev", par)
    if c is None:
        raise SystemExit("no PCell " + name)
    b = c.dbbox()
    out.append(b.width() * b.height())
json.dump(out, open(OUT, "w"))
'''


def footprints(reqs, wd):
    """Bounding-box areas (um2) of the kit's PCells for [(pcell, {param: string})], drawn
    by KLayout with the kit's library."""
    import json
    import os
    wd = Path(wd)
    (wd / "req.json").write_text(json.dumps(reqs))
    (wd / "fp.py").write_text(f"REQ = {str(wd / 'req.json')!r}\nOUT = {str(wd / 'out.json')!r}\n"
                              + KL_SCRIPT)
    env = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) /
                                            "ihp-sg13g2" / "libs.tech" / "klayout"))
    r = subprocess.run(["klayout", "-zz", "-r", str(wd / "fp.py")], env=env,
                       capture_output=True, text=True, timeout=600)
    if r.returncode != 0 or not (wd / "out.json").is_file():
        raise PlotError(f"area: klayout failed: {(r.stdout + r.stderr)[-400:]}")
    a = json.loads((wd / "out.json").read_text())
    if len(a) != len(reqs) or not all(x > 0 for x in a):
        raise PlotError("area: klayout gave no footprint for some device")
    return a


def pcell_params(model, par):
    """The PCell's parameters for a netlist device (m is applied by the caller)."""
    p = {k: v for k, v in par.items() if k in ("w", "l", "ng", "Nx", "b")}
    if model in ("rppd", "rhigh", "rsil"):
        p["Calculate"] = "R"           # keep w and l as netlisted
        if model == "rsil":
            p.pop("b", None)
    if model == "cap_cmim":
        p["Calculate"] = "C"
    for k in ("ng", "Nx", "b"):
        if k in p:
            p[k] = int(_num(p[k]))
    return p


def area(netdir):
    netdir = Path(netdir)
    counts = level_instances([(ROOT / "spice" / f).read_text() for f in
                              ("sculptspread.spice", "cp.spice", "ring.spice", "divider.spice")],
                             "sculptspread")
    for m in MONITORS:
        counts[m] = counts.get(m, 0) + 1
    cells = {}
    for c in sorted(counts):
        p = netdir / f"{c}.spice"
        if not p.is_file():
            raise PlotError(f"area: {p} missing")
        got = leaf_devices(p.read_text())
        if c not in got:
            raise PlotError(f"area: {p} holds no subcircuit {c}")
        cells[c] = got[c]
    reqs, keys = [], {}
    for c, devs in cells.items():
        for model, par, _ in devs:
            k = (PCELL[model], tuple(sorted(pcell_params(model, par).items())))
            if k not in keys:
                keys[k] = len(reqs)
                reqs.append([k[0], dict(k[1])])
    with tempfile.TemporaryDirectory() as wd:
        fp = footprints(reqs, wd)
    rows, total, total_est = [], 0.0, 0.0
    for c in sorted(cells):
        one = sum(fp[keys[(PCELL[mo], tuple(sorted(pcell_params(mo, pa).items())))]] * m
                  for mo, pa, m in cells[c])
        caps = sum(fp[keys[(PCELL[mo], tuple(sorted(pcell_params(mo, pa).items())))]] * m
                   for mo, pa, m in cells[c] if mo == "cap_cmim")
        n = counts[c]
        est = n * (caps * OVERHEAD_CAP + (one - caps) * OVERHEAD)
        total += one * n
        total_est += est
        rows.append((c, n, len(cells[c]), one, caps, one * n, est))
    print("| leaf | instances | devices | footprints of one (um2) | of which cap_cmim (um2) "
          f"| all instances (um2) | estimate (um2) |")
    print("|---|---|---|---|---|---|---|")
    for c, n, nd, one, caps, alln, est in rows:
        print(f"| {c} | {n} | {nd} | {one:.0f} | {caps:.0f} | {alln:.0f} | {est:.0f} |")
    print(f"| total | | | | | {total:.0f} | {total_est:.0f} |")
    print(f"# estimate = cap_cmim footprints x {OVERHEAD_CAP:g} + other footprints x "
          f"{OVERHEAD:g}: {total_est / 1e6:.4f} mm2; the logic is not included")
    return total, total_est


# ---- supply currents of a whole-IP transistor run (bench loop's decks) ----

def wrdata_vectors(sp_text):
    """(file name, [vector names]) of a deck's one wrdata line."""
    lines = [ln.split() for ln in sp_text.splitlines() if ln.strip().startswith("wrdata")]
    if len(lines) != 1 or len(lines[0]) < 3:
        raise PlotError(f"deck: {len(lines)} wrdata lines, one with a file and vectors expected")
    return lines[0][1], [v.lower() for v in lines[0][2:]]


def supply_volts(sp_text, name):
    """The final value of a deck's supply source NAME (a dc value or a pwl's last value)."""
    for ln in sp_text.splitlines():
        tok = ln.split()
        if len(tok) >= 4 and tok[0].upper() == name.upper():
            m = re.search(r"([-\d.eE+]+)\s*\)\s*$", ln) if "pwl" in ln.lower() else None
            try:
                return float(m.group(1)) if m else float(tok[-1].replace("dc=", ""))
            except ValueError:
                break
    raise PlotError(f"deck: no value for the supply {name}")


def mean_current(t, i, t0, t1):
    """Mean current drawn from a source over t0..t1 (ngspice's i(V) is negative when the
    source delivers): -integral(i dt) / (t1 - t0), the window inside the run."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if not t1 > t0 or t0 < t[0] or t1 > t[-1]:
        raise PlotError(f"supply: window {t0:g} to {t1:g} s outside the run "
                        f"({t[0]:g} to {t[-1]:g} s)")
    w = (t >= t0) & (t <= t1)
    if w.sum() < 10:
        raise PlotError("supply: fewer than 10 points in the window")
    tw = np.concatenate([[t0], t[w], [t1]])
    iw = np.concatenate([[np.interp(t0, t, i)], i[w], [np.interp(t1, t, i)]])
    return float(-np.trapezoid(iw, tw) / (t1 - t0))


def supply(run, deck, t0=90e-9, t1=125e-9):
    """Print the mean VDD and VCC currents and power of a bench loop deck's run over t0..t1
    (by default 90 to 125 ns: in the tt run's deck `loop`, just after the reference step, while
    the loop still settles; not the window the bench judges, so it differs a little from the
    bench's own power_mw)."""
    run = Path(run)
    sp = _log(run / f"{deck}.sp")
    fname, vec = wrdata_vectors(sp)
    for v in ("i(vdd)", "i(vcc)"):
        if v not in vec:
            raise PlotError(f"{deck}.sp: {v} is not written")
    p = run / fname
    if not p.is_file():
        raise PlotError(f"{p}: missing")
    a = np.loadtxt(p)
    if a.ndim != 2 or a.shape[1] != 2 * len(vec):
        raise PlotError(f"{p}: {a.shape} does not match {len(vec)} vectors")
    out = {}
    for name in ("vdd", "vcc"):
        k = vec.index(f"i({name})")
        ma = mean_current(a[:, 2 * k], a[:, 2 * k + 1], t0, t1) * 1e3
        volts = supply_volts(sp, name)
        out[name] = (ma, volts)
        print(f"{name}: {ma:.3f} mA at {volts:g} V = {ma * volts:.2f} mW")
    total = sum(ma * v for ma, v in out.values())
    print(f"total: {total:.2f} mW over {t0 * 1e9:g} to {t1 * 1e9:g} ns of {run / fname}")
    return out


KINDS = {"lock": lock, "tuning": tuning, "spread": spread, "jitter": jitter}

if __name__ == "__main__":
    a = sys.argv[1:]
    try:
        if len(a) >= 2 and a[0] == "area":
            area(a[1])
        elif len(a) >= 3 and a[0] == "supply":
            supply(a[1], a[2])
        elif len(a) >= 2 and a[0] in KINDS:
            KINDS[a[0]](a[1], " ".join(a[2:]) if len(a) > 2 else a[1])
        else:
            raise SystemExit(__doc__)
    except PlotError as e:
        print(f"plots: {e}", file=sys.stderr)
        sys.exit(1)
