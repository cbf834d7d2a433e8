#!/usr/bin/env python3
"""osc: the ring's bands, fine-tuning gain, swings and oxide stress, on transistors (cells
vco_cell, ef, bias; level spice/ring.spice).

    python3 bench/osc.py            (corner from $SIGNOFF_CORNER, tt by default)

The ring runs with the bias cell in the deck: IT_RING and VCM come from the bias block (its
V/R references), not from ideal sources. The live follower's outputs CKP/CKN carry the
divider's clock input as the ring level's dummies do (cell 1's clock gates, CGCK); P0/N0
carry CBUF, a stand-in for the output buffer's input (outbuf is not in this bench's cells).

Each band's frequency is measured at both ends of the window, VT = 0.35 and 0.85 V, and
bands 0, 5, 6, 10 and 15 also at 0.6 V (37 points), timed by the rising zero crossings of
P0 - N0. The points run in one deck as a few transients ("runs"), each at one VT: a run
starts from its operating point with the ring kicked at t = 0, holds its first band, then
steps the band bits (20 ps edges) through neighbouring bands whose nominal frequencies lie
within GROUP_SPREAD of each other, so the ring keeps running across a band change; bands 0,
5, 10 and 15 always start a run, so their points (Kv, the window's ends) are timed alike at
every VT. In the
first band of a run SETTLE rising crossings are skipped; after a band change, SETTLE_SWITCH
(the first cycle after the change is up to 0.15% off; the next are within 0.02% of a long
run, hand probe at tt). Then a WIN1-cycle and a WIN2-cycle window must agree to 0.2%
(settled), must lie inside the band's own segment, and the swing must be above 0.1 V.
A run's step and its segments' lengths are sized from the period measured for an earlier
point, scaled by the nominal curve f_nom(band, VT) for the change of band and VT (MARGIN
on the step, LEN_MARGIN on the lengths); the bench fails a point that got fewer than PTS
time points a cycle or whose windows do not fit its segment.

The same deck then times the carrier's band at VT 0.6 V at -40 and 125 C at the corner's
process and supplies (drift), each from its operating point. A second deck (stress) runs
the top band at VT = 0 with EN high until T_OFF, then EN low (power-down) with VT still 0,
and records every node of every sg13_lv device of the ring level (vco_cell and ef, on VCC),
judged from T_JUDGE on.

Figures (`name = value`):
  f_low_ghz      lowest f in the VT window over all bands (the slowest band at VT 0.35 V)
  f_high_ghz     highest f in the window over all bands (the fastest band at VT 0.85 V)
  overlap_min    smallest overlap of adjacent bands, as a share of the wider of the two
  kv_ratio       largest over bands 0, 5, 10, 15 of max/min Kv across the window (its two
                 halves, 0.35 to 0.6 and 0.6 to 0.85 V)
  f_top_ghz      the top band (B = 0000) at VT 0.85 V: the fastest the divider must divide
  ring_ma        VCC current of the ring level (4 vco_cell and 4 ef), mean over the points
  swing_min_v, swing_max_v   the ring's differential peak-to-peak swing P0 - N0, over points
  ck_min_v, ck_max_v         the live follower's differential peak-to-peak at CKP - CKN
  vgc_max_v      largest gate-to-channel voltage (max of |Vgs|, |Vgd|) of any sg13_lv device
                 of the ring level over the stress run and its power-down
  drift_pct      (f at 125 C - f at -40 C) / f at the corner's temperature, in %, band DRIFT_BAND
                 at VT 0.6 V
  cpu_s          CPU seconds of the bench and its ngspice runs

The window 0.35 to 0.85 V is the architecture's band window; the pump's measured window
replaces it when the pump bench gives one.

`measure(wd, hdr, net, points)` gives f (Hz) for a list of (band, vt) points, for other
benches; it includes spice/ring.spice itself.
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

CELLS = ["vco_cell", "ef", "bias"]
RING = sl.ROOT / "spice" / "ring.spice"
WINDOW = (0.35, 0.85)
VTS = [0.35, 0.6, 0.85]
MID_BANDS = (0, 5, 6, 10, 15)  # bands also timed at 0.6 V: Kv (0, 5, 10, 15) and the carrier (6)
KV_BANDS = (0, 5, 10, 15)
# A run is sized from a nominal curve f_nom(b, vt) = F0 / (1 + K b) (1 + KVR (vt - 0.6)) (tt):
# the deck's first run (one point) steps for FAST times f_nom and lasts for SLOW times f_nom;
# every later run from the period measured for an earlier point, scaled by f_nom's ratio.
F0, K, KVR = 3.60e9, 0.0455, 0.16
FAST, SLOW = 1.3, 0.75    # the first run may be this much faster or slower than f_nom
PTS = 50                 # least time points a cycle (trap; the kit notes' rule for frequency)
MARGIN = 1.08            # a run's fastest band may be this much faster than f_nom scales
LEN_MARGIN = 1.08        # and each segment this much slower (its windows must fit in it)
GROUP_SPREAD = 1.2       # bands of one run: their nominal frequencies within this ratio (the
                         # step is sized for the fastest, so a slower band gets more points)
RUN_STARTS = KV_BANDS    # bands that always start a run: Kv and the window's ends (band 0 at
                         # 0.85 V, band 15 at 0.35 V) are then timed alike at every VT, 4 to 7
                         # cycles after the kick (a later band of a run is timed after 10 to 40
                         # cycles, ~0.07% lower: the tails' bias line still drifts)
SETTLE = 5               # rising crossings skipped at the start of a run (the ring starts
                         # from its operating point with a kick; with 3 the two windows
                         # differed by up to 0.04% at tt, 0.14% at ss_cold and 0.29% at ss,
                         # 125 C: bench osc's drift deck at ss_cold failed the check)
SETTLE_SWITCH = 2        # after a band change: the second rising crossing opens the windows
WIN1, WIN2 = 1, 2        # cycles of the check window and of the timing window (a cycle's
                         # period moves by under 0.02% from one to the next once settled)
TAIL = 0.3               # cycles of slack after the last crossing, a run's first segment (the
                         # kick's own crossing comes first: the last window ended 7.4 cycles in)
TAIL_SWITCH = 0.3        # and a segment after a band change (its first crossing is within
                         # one cycle of the change; the windows ended 4.0 to 4.9 cycles in)
EDGE = 20e-12            # band bits' edges
SETTLED = 0.002          # the two windows' frequencies must agree this well
CBUF = "15f"             # output buffer input, per side: the outbuf cell on P0/N0 moved band 7
                         # by +0.22% against 20 fF here (scratch run, tt), i.e. ~15 fF
CGCK = "120f"            # divider clock input a side: cell 1's clock gates (two div23_cml in
                         # parallel), as the ring level's dummy loads (spice/ring.spice), whose
                         # 10 fF of route the ring level carries on CKP/CKN itself
T_OFF = 2.5e-9           # stress run: EN falls here (the ring has run ~8 cycles at VT 0)
T_STRESS = 5.5e-9        # and the run ends here (the gates' kick from the nodes' rise has peaked)
T_JUDGE = 50e-12         # the stress run is judged from here: in its first time steps the
                         # transient leaves the operating point with a numerical step of the
                         # varactor gates (+0.17 V at 0.3 ps, gone by 50 ps, tt), before the kick
DRIFT_BAND, DRIFT_VT, DRIFT_TEMPS = 6, 0.6, (-40.0, 125.0)
DRIFT_TC = -5.7e-4       # nominal f change a degree (tt: -9.4% over 165 C), for sizing only


def cells_netlist(wd):
    """The cells' netlist: signoff's, else the xschem netlists (make netlist)."""
    net = sl.netlist(wd, CELLS)
    text = Path(net).read_text()
    for c in CELLS:
        if not re.search(rf"^\s*\.subckt\s+{c}\b", text, re.I | re.M):
            raise sl.BenchError(f"the cells' netlist {net} has no subcircuit {c} "
                                f"(bench osc needs the cells {CELLS})")
    return net


def f_nom(band, vt=0.6):
    return F0 / (1 + K * band) * (1 + KVR * (vt - 0.6))


def bits(band, vdd):
    return [vdd if (band >> k) & 1 else 0.0 for k in (3, 2, 1, 0)]


def frame(hdr, net, c, band, vt, en="VEN en 0 {vdd}", pwl=False):
    """The deck's circuit: supplies, bias cell, ring level, loads and the start-up kick.
    pwl: the band bits are PWL sources (a run sets them with alter), else DC."""
    b3, b2, b1, b0 = bits(band, c["vdd"])
    fmt = "pwl(0 {})" if pwl else "{}"
    return [
        f".include {hdr}",
        f".include {net}",
        f".include {RING}",
        ".option method=trap",
        f"VCC vcc 0 {c['vcc']}",
        f"VDD vdd 0 {c['vdd']}",
        en.format(vdd=c["vdd"]),
        f"VVT vt 0 {vt}",
        f"VB3 b3 0 {fmt.format(b3)}", f"VB2 b2 0 {fmt.format(b2)}",
        f"VB1 b1 0 {fmt.format(b1)}", f"VB0 b0 0 {fmt.format(b0)}",
        "* the bias block makes IT_RING and VCM (IT_CML, IT_BUF feed their own unit diodes)",
        "XB en itr itc itb vmid vcm vdd vcc 0 bias",
        "XR p0 n0 vt b3 b2 b1 b0 itr vcm ckp ckn vcc vdd 0 ring",
        f"CBUFP p0 0 {CBUF}",
        f"CBUFN n0 0 {CBUF}",
        f"CCKP ckp 0 {CGCK}",
        f"CCKN ckn 0 {CGCK}",
        "* start-up kick: 0.5 mA for 30 ps into P0",
        "IKICK 0 p0 pulse(0 0.5m 10p 10p 10p 30p 1)",
    ]


# ---- the points: runs of neighbouring bands at one VT ----

def plan(points, temps=None):
    """Runs for a list of (band, vt) points: [(vt, temp, [(index, band), ...])]. VTs from the
    lowest; the bands of each VT snake (up, then down at the next VT), cut into runs of
    nominal spread up to GROUP_SPREAD, and before each band of RUN_STARTS. The first run
    holds one point (it calibrates the rest: in the main list band 0 at VT 0.35 V, where
    f_nom is nearest the kit's fastest corner, at ff_cold 1.27 x f_nom against FAST's 1.3).
    temps[i]: a point's own temperature (None: the corner's); such a point runs alone, after
    the others."""
    temps = temps or [None] * len(points)
    alone = [(points[i][1], temps[i], [(i, points[i][0])])
             for i in range(len(points)) if temps[i] is not None]
    by_vt = {}
    for i, (b, v) in enumerate(points):
        if temps[i] is None:
            by_vt.setdefault(v, []).append((i, b))
    runs = []
    for n, v in enumerate(sorted(by_vt)):
        pts = sorted(by_vt[v], key=lambda ib: (ib[1], ib[0]), reverse=n % 2 == 1)
        cur = []
        for i, b in pts:
            if cur and (f_nom(cur[0][1], v) / f_nom(b, v) > GROUP_SPREAD
                        or f_nom(b, v) / f_nom(cur[0][1], v) > GROUP_SPREAD
                        or b in RUN_STARTS or not runs):
                runs.append((v, None, cur))
                cur = []
            cur.append((i, b))
        if cur:
            runs.append((v, None, cur))
    return runs + alone


def run_lines(run, vdd, basis, t_corner):
    """Control lines of one run. basis: None for the deck's first run (sized from f_nom),
    else (index, band, vt, temp) of an earlier point whose period is in $pv<index>."""
    vt, temp, segs = run
    lines = []
    if temp is not None:
        lines.append(f"option temp={temp}")

    def tfac(t):
        return 1 + DRIFT_TC * ((t_corner if t is None else t) - t_corner)

    if basis is None:
        if len(segs) != 1:
            raise sl.BenchError("the deck's first run must hold one point")
        ref = "1"
        per = [1 / (f_nom(segs[0][1], vt) * tfac(temp))]
        st = per[0] / (PTS * FAST)
        lengths = [per[0] * (SETTLE + WIN1 + WIN2 + TAIL) / SLOW]
    else:
        j, bb, vv, tj = basis
        ref = f"$pv{j}"
        f_ref = f_nom(bb, vv) * tfac(tj)
        per = [f_ref / (f_nom(b, vt) * tfac(temp)) for _, b in segs]
        st = min(per) / (PTS * MARGIN)
        lengths = [p * LEN_MARGIN * ((SETTLE + WIN1 + WIN2 + TAIL) if k == 0 else
                                     (SETTLE_SWITCH + WIN1 + WIN2 + TAIL_SWITCH))
                   for k, p in enumerate(per)]
    lines.append(f"let st = {ref} * {st:.6g}")
    n = len(segs)
    for k, e in enumerate(np.cumsum(lengths)):
        lines.append(f"let t{k + 1} = {ref} * {e:.6g}")
    lines += [f"let e{s} = t{s} + {EDGE:.3g}" for s in range(1, n)]
    # band bits: each segment's value from its start; a change takes EDGE
    for k, name in enumerate(("vb3", "vb2", "vb1", "vb0")):
        vals = [bits(b, vdd)[k] for _, b in segs]
        pw = [f"0 {vals[0]}"]
        for s in range(1, n):
            pw += [f"$&t{s} {vals[s - 1]}", f"$&e{s} {vals[s]}"]
        pw.append(f"$&t{n} {vals[-1]}")
        lines.append(f"alter @{name}[pwl] = [ " + " ".join(pw) + " ]")
    lines += [f"alter vvt dc={vt}",
              f"tran $&st $&t{n} 0 $&st",
              "let d = v(p0) - v(n0)",
              "let k = v(ckp) - v(ckn)"]
    for s, (i, b) in enumerate(segs):
        if s == 0:
            r1, td, lo = SETTLE, "", "0"
        else:
            r1, td, lo = SETTLE_SWITCH, f" td=$&t{s}", f"$&t{s}"
        lines += [
            f"meas tran ta{s} when d=0 rise={r1}{td}",
            f"meas tran tb{s} when d=0 rise={r1 + WIN1}{td}",
            f"meas tran tc{s} when d=0 rise={r1 + WIN1 + WIN2}{td}",
            f"meas tran dx{s} max d from=$&ta{s} to=$&tc{s}",
            f"meas tran dn{s} min d from=$&ta{s} to=$&tc{s}",
            f"meas tran kx{s} max k from=$&ta{s} to=$&tc{s}",
            f"meas tran kn{s} min k from=$&ta{s} to=$&tc{s}",
            f"meas tran ic{s} avg i(vcc) from=$&ta{s} to=$&tc{s}",
            f"echo pt {i} {b} {vt} $&ta{s} $&tb{s} $&tc{s} $&dx{s} $&dn{s} $&kx{s} $&kn{s} "
            f"$&ic{s} $&st {lo} $&t{s + 1}",
            f"let p = (tc{s} - tb{s}) / {WIN2}",
            f'set pv{i} = "$&p"',
        ]
    lines.append("destroy all")
    return lines


def deck(hdr, net, runs, c):
    """One deck for a list of runs; echoes one `pt` line per point. A run at the corner's
    temperature is sized from the last point of the run before it; a run at its own
    temperature from the same band and VT timed at the corner's, when there is one."""
    lines = ["* osc: ring bands and Kv (bench/osc.py)"]
    lines += frame(hdr, net, c, runs[0][2][0][1], runs[0][0], pwl=True)
    # only what the measures read is stored: the solution is the same, and storing every node
    # at every time point cost 5 to 6% of the bench's CPU time (notes/ring-osc-cpu.md)
    lines += [".control", "set num_threads=1", "save v(p0) v(n0) v(ckp) v(ckn) vcc#branch"]
    here = {}          # (band, vt) -> basis, for points at the corner's temperature
    prev = None
    for run in runs:
        vt, temp, segs = run
        basis = prev if temp is None else here.get((segs[0][1], vt), prev)
        lines += run_lines(run, c["vdd"], basis, c["temp"])
        for i, b in segs:
            if temp is None:
                here[(b, vt)] = (i, b, vt, temp)
        prev = (segs[-1][0], segs[-1][1], vt, temp)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


PT_FIELDS = 15


def parse(out, points, tag="pt"):
    """f, VCC current, swings and step per point (in the order of `points`), each checked:
    all crossings there, in order, inside the point's segment, settled, swinging, at least
    PTS points a cycle."""
    res = {}
    for line in out.splitlines():
        f = line.split()
        if f and f[0] == tag:
            if len(f) != PT_FIELDS:
                raise sl.BenchError(f"unparsed line: {line}")
            try:
                i = int(f[1])
                vals = tuple(map(float, f[4:]))
            except ValueError:
                raise sl.BenchError(f"unparsed line: {line}")
            res[i] = vals
    out_p = []
    for i, (band, vt) in enumerate(points):
        if i not in res:
            raise sl.BenchError(f"band {band} VT {vt}: no measurement line")
        out_p.append(judge_point(band, vt, *res[i]))
    return out_p


def judge_point(band, vt, ta, tb, tc, dmax, dmin, kmax, kmin, icc, st, lo, hi):
    """One point's figures from its crossings: (f, VCC current, swing pp, clock pp). lo, hi:
    the point's segment of its run (its band bits' change at lo, the next change at hi)."""
    if not (lo <= ta < tb < tc):
        raise sl.BenchError(f"band {band} VT {vt}: crossings out of order {lo} {ta} {tb} {tc}")
    if not tc < hi:
        raise sl.BenchError(f"band {band} VT {vt}: windows end at {tc:.4g} s, past the "
                            f"band's segment ({hi:.4g} s)")
    f1, f2 = WIN1 / (tb - ta), WIN2 / (tc - tb)
    if abs(f1 - f2) > SETTLED * f2:
        raise sl.BenchError(f"band {band} VT {vt}: not settled ({f1:.5g} vs {f2:.5g} Hz)")
    if min(dmax, -dmin) < 0.1:
        raise sl.BenchError(f"band {band} VT {vt}: swing {dmax:.3g}/{dmin:.3g} V too small")
    if not st > 0 or 1 / (f2 * st) < PTS * (1 - 1e-3):
        raise sl.BenchError(f"band {band} VT {vt}: {1 / (f2 * st):.1f} time points a cycle, "
                            f"fewer than {PTS} (the point it was sized from was much slower)")
    return f2, -icc, dmax - dmin, kmax - kmin


def run_points(wd, hdr, net, points, tag, c, temps=None):
    """Every point's (f, current, swing, clock swing) from one deck of runs (plan)."""
    out = sl.run(wd, tag, deck(hdr, net, plan(points, temps), c), timeout=1800)
    return parse(out, points)


def measure(wd, hdr, net, points):
    """f (Hz) of the ring level at each (band, vt) point, at the corner of `hdr`."""
    c = sl.corner()
    return [v[0] for v in run_points(wd, hdr, net, list(points), "meas", c)]


# ---- oxide stress: every sg13_lv device of the ring level ----

def subckts(text):
    """{name: (ports, [instance lines])} of a SPICE text (continuations joined, comments cut)."""
    joined = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:]
        else:
            joined.append(raw)
    out, cur = {}, None
    for line in joined:
        s = line.split(";")[0].strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            f = s.split()
            cur = f[1].lower()
            out[cur] = ([p.lower() for p in f[2:] if "=" not in p], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur and low[0] == "x":
            out[cur][1].append(s)
    return out


def lv_devices(subs, cell, prefix, netmap):
    """(name, d, g, s) in ngspice's node names of every sg13_lv MOS under instance `prefix`
    of `cell`, whose ports map to the nets of `netmap`."""
    ports, insts = subs[cell]
    devs = []

    def node(n):
        n = n.lower()
        if n in netmap:
            return netmap[n]
        return f"{prefix}.{n}"

    for line in insts:
        f = [w for w in line.split() if "=" not in w]
        name, nodes, model = f[0].lower(), f[1:-1], f[-1].lower()
        if model.startswith("sg13_lv_nmos") or model.startswith("sg13_lv_pmos"):
            if len(nodes) != 4:
                raise sl.BenchError(f"{cell}: MOS {name} has {len(nodes)} nodes")
            d, g, s = (node(x) for x in nodes[:3])
            devs.append((f"{prefix}.{name}", d, g, s))
        elif model in subs:
            sub_ports = subs[model][0]
            if len(sub_ports) != len(nodes):
                raise sl.BenchError(f"{cell}: {name} has {len(nodes)} nodes for {model}'s "
                                    f"{len(sub_ports)} ports")
            devs += lv_devices(subs, model, f"{prefix}.{name}",
                               {p: node(x) for p, x in zip(sub_ports, nodes)})
    return devs


def gate_channel_max(t, v, devs, t_from=0.0):
    """Largest max(|Vg - Vs|, |Vg - Vd|) over time from t_from and over devices: (value,
    device, time). v maps node names to waveforms ('0' is ground)."""
    keep = t >= t_from
    if np.count_nonzero(keep) < 2:
        raise sl.BenchError(f"stress run: no time points after {t_from:.3g} s")
    t = t[keep]
    v = {n: w[keep] for n, w in v.items()}
    best = (-1.0, None, None)
    for name, d, g, s in devs:
        try:
            vg, vd, vs = (np.zeros_like(t) if n == "0" else v[n] for n in (g, d, s))
        except KeyError as e:
            raise sl.BenchError(f"stress run: node {e} of {name} was not recorded")
        x = np.maximum(np.abs(vg - vs), np.abs(vg - vd))
        k = int(np.argmax(x))
        if x[k] > best[0]:
            best = (float(x[k]), name, float(t[k]))
    if best[1] is None:
        raise sl.BenchError("stress run: no sg13_lv device found in the ring level")
    return best


def stress_deck(hdr, net, c, nodes):
    lines = ["* osc: oxide stress over a run and a power-down (bench/osc.py)"]
    en = (f"VEN en 0 pwl(0 {{vdd}} {T_OFF:.4g} {{vdd}} {T_OFF + 50e-12:.4g} 0)")
    lines += frame(hdr, net, c, 0, 0.0, en=en)
    step = 1 / (PTS * FAST * f_nom(0))
    vecs = " ".join(f"v({n})" for n in nodes)
    lines += [".control", "set num_threads=1", f"save {vecs}",
              f"tran {step:.4g} {T_STRESS:.4g} 0 {step:.4g}",
              f"wrdata stress.dat {vecs}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def stress(wd, hdr, net, c):
    subs = subckts(Path(net).read_text() + "\n" + RING.read_text())
    if "ring" not in subs:
        raise sl.BenchError(f"{RING} has no subcircuit ring")
    ports = subs["ring"][0]
    top = "p0 n0 vt b3 b2 b1 b0 itr vcm ckp ckn vcc vdd 0".split()
    devs = lv_devices(subs, "ring", "xr", dict(zip(ports, top)))
    nodes = sorted({n for _, d, g, s in devs for n in (d, g, s) if n != "0"})
    sl.run(wd, "stress", stress_deck(hdr, net, c, nodes), timeout=1800)
    t, cols = sl.read_wrdata(Path(wd) / "stress.dat")
    if len(cols) != len(nodes):
        raise sl.BenchError(f"stress run wrote {len(cols)} columns for {len(nodes)} nodes")
    if t[-1] < T_STRESS * 0.999:
        raise sl.BenchError(f"stress run ended at {t[-1]:.4g} s, not {T_STRESS:.4g} s")
    return gate_channel_max(t, dict(zip(nodes, cols)), devs, T_JUDGE), len(devs)


def drift_pct(f_cold, f_hot, f_here):
    if not (f_cold > 0 and f_hot > 0 and f_here > 0):
        raise sl.BenchError(f"drift: frequencies not positive {f_cold} {f_hot} {f_here}")
    return 100.0 * (f_hot - f_cold) / f_here


def overlaps_of(f, lo, hi, nbands=16):
    """Overlap of each pair of adjacent bands over the window, as a share of the wider."""
    out = []
    for b in range(nbands - 1):
        a_lo, a_hi = f[(b + 1, lo)], f[(b + 1, hi)]
        b_lo, b_hi = f[(b, lo)], f[(b, hi)]
        wider = max(a_hi - a_lo, b_hi - b_lo)
        if wider <= 0:
            raise sl.BenchError(f"bands {b}, {b + 1}: no tuning range over the window")
        out.append((min(a_hi, b_hi) - max(a_lo, b_lo)) / wider)
    return out


def main():
    c = sl.corner()
    wd = sl.workdir("osc")
    hdr = sl.header(wd)
    net = cells_netlist(wd)
    points = [(b, vt) for b in range(16) for vt in VTS if b in MID_BANDS or vt != 0.6]
    # the drift points run last in the same deck, each at its own temperature
    drift_pts = [(DRIFT_BAND, DRIFT_VT)] * len(DRIFT_TEMPS)
    temps = [None] * len(points) + list(DRIFT_TEMPS)

    with ThreadPoolExecutor(max_workers=sl.JOBS) as ex:
        j_osc = ex.submit(run_points, wd, hdr, net, points + drift_pts, "osc", c, temps)
        j_stress = ex.submit(stress, wd, hdr, net, c)
        allv, side_stress = j_osc.result(), j_stress.result()
    vals, dr = allv[:len(points)], allv[len(points):]
    f = {p: v[0] for p, v in zip(points, vals)}
    icc = [v[1] for v in vals]
    swing = [v[2] for v in vals]
    ck = [v[3] for v in vals]

    lo, hi = WINDOW
    print(f"osc at {c['name']}: VCC {c['vcc']} V, VDD {c['vdd']} V, {c['temp']} C; "
          f"window {lo} to {hi} V; bias cell in the deck")
    kv_ratio = 0.0
    for b in range(16):
        vts = [v for v in VTS if (b, v) in f]
        kv = [(f[(b, vts[k + 1])] - f[(b, vts[k])]) / (vts[k + 1] - vts[k])
              for k in range(len(vts) - 1)]
        if min(kv) <= 0:
            raise sl.BenchError(f"band {b}: Kv not positive over the window: {kv}")
        if b in KV_BANDS:
            kv_ratio = max(kv_ratio, max(kv) / min(kv))
        print(f"band {b:2d}: f " + " ".join(f"{f[(b, v)] / 1e9:.4f}" for v in vts)
              + " GHz at VT " + " ".join(f"{v}" for v in vts)
              + "; Kv " + " ".join(f"{k / 1e6:.0f}" for k in kv) + " MHz/V")
    f_low = min(f[(b, lo)] for b in range(16))
    f_high = max(f[(b, hi)] for b in range(16))
    overlaps = overlaps_of(f, lo, hi)
    print("overlaps " + " ".join(f"{o:.2f}" for o in overlaps))
    # where the nominal carrier sits: the band whose VT for 2.960 GHz is nearest 0.6 V
    best = None
    for b in range(16):
        vts = [v for v in VTS if (b, v) in f]
        fs = [f[(b, v)] for v in vts]
        for k in range(len(vts) - 1):
            if fs[k] <= 2.96e9 <= fs[k + 1]:
                vt = vts[k] + (2.96e9 - fs[k]) / (fs[k + 1] - fs[k]) * (vts[k + 1] - vts[k])
                if best is None or abs(vt - 0.6) < abs(best[1] - 0.6):
                    best = (b, vt)
    if best:
        print(f"carrier 2.960 GHz: band {best[0]} at VT {best[1]:.3f} V")
    else:
        print("carrier 2.960 GHz: in no band's window")
    (vgc, dev, t_at), ndev = side_stress
    print(f"stress: largest gate-to-channel {vgc:.3f} V at {dev} ({t_at * 1e9:.2f} ns; EN "
          f"falls at {T_OFF * 1e9:.1f} ns, VT 0), over {ndev} sg13_lv devices")
    print(f"drift: band {DRIFT_BAND} at VT {DRIFT_VT} V: " + ", ".join(
        f"{t:g} C {d[0] / 1e9:.4f} GHz" for t, d in zip(DRIFT_TEMPS, dr)))
    f_here = f.get((DRIFT_BAND, DRIFT_VT))
    sl.figure("f_low_ghz", f_low / 1e9, "{:.4f}")
    sl.figure("f_high_ghz", f_high / 1e9, "{:.4f}")
    sl.figure("overlap_min", min(overlaps), "{:.3f}")
    sl.figure("kv_ratio", kv_ratio, "{:.3f}")
    sl.figure("f_top_ghz", f[(0, hi)] / 1e9, "{:.4f}")
    sl.figure("ring_ma", sum(icc) / len(icc) * 1e3, "{:.3f}")
    sl.figure("swing_min_v", min(swing), "{:.4f}")
    sl.figure("swing_max_v", max(swing), "{:.4f}")
    sl.figure("ck_min_v", min(ck), "{:.4f}")
    sl.figure("ck_max_v", max(ck), "{:.4f}")
    sl.figure("vgc_max_v", vgc, "{:.4f}")
    sl.figure("drift_pct", drift_pct(dr[0][0], dr[1][0], f_here), "{:.3f}")


if __name__ == "__main__":
    sl.main(main)
