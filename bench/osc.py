#!/usr/bin/env python3
"""osc: the ring's bands, fine-tuning gain, swings and oxide stress, on transistors (cells
vco_cell, ef, bias; level spice/ring.spice).

    python3 bench/osc.py            (corner from $SIGNOFF_CORNER, tt by default)

The ring runs with the bias cell in the deck: IT_RING and VCM come from the bias block (its
V/R references), not from ideal sources. The live follower's outputs CKP/CKN carry the
divider's clock input as the ring level's dummies do (cell 1's clock gates, CGCK); P0/N0
carry CBUF, a stand-in for the output buffer's input (outbuf is not in this bench's cells).

Each band's frequency is measured at both ends of the window, VT = 0.35 and 0.85 V, and
bands 0, 5, 6, 10 and 15 also at 0.6 V (37 points), in two decks of 8 bands each (at most 2
ngspice at once). Each point is one transient from its operating point, the ring kicked at
t = 0, timed by the rising zero crossings of P0 - N0: SETTLE crossings are skipped, then a
WIN1-cycle and a WIN2-cycle window must agree to 0.2% (settled), and the swing must be
above 0.1 V. The run is sized from the period of the point before it in the deck, scaled by
the nominal curve f_nom(band, VT) for the change of band and VT, with MARGIN for the rest;
the bench fails a point that got fewer than PTS time points a cycle or too few cycles.

A third deck (stress) runs the top band at VT = 0 with EN high until T_OFF, then EN low
(power-down) with VT still 0, and records every node of every sg13_lv device of the ring
level (vco_cell and ef, on VCC), judged from T_JUDGE on; a fourth (drift) times the
carrier's band at VT 0.6 V at -40 and 125 C at the corner's process and supplies.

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
# The first point of a deck is sized from a nominal curve f_nom(b, vt) = F0 / (1 + K b) (1 +
# KVR (vt - 0.6)) (tt): its step for FAST times f_nom, its length for SLOW times f_nom; every
# later point from the period measured just before it, scaled by f_nom's ratio.
F0, K, KVR = 3.60e9, 0.0455, 0.16
FAST, SLOW = 1.3, 0.75    # the first point of a deck may be this much faster or slower
PTS = 50                 # least time points a cycle (trap; the kit notes' rule for frequency)
MARGIN = 1.08            # the next point may be this much faster or slower than f_nom scales
SETTLE = 5               # rising crossings skipped before timing (the ring starts from its
                         # operating point with a kick; with 3 the two windows differed by up
                         # to 0.04% at tt, 0.14% at ss_cold and 0.29% at ss, 125 C: bench
                         # osc's drift deck at ss_cold failed the check)
WIN1, WIN2 = 2, 3        # cycles of the check window and of the timing window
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


def frame(hdr, net, c, band, vt, en="VEN en 0 {vdd}"):
    """The deck's circuit: supplies, bias cell, ring level, loads and the start-up kick."""
    b3, b2, b1, b0 = bits(band, c["vdd"])
    return [
        f".include {hdr}",
        f".include {net}",
        f".include {RING}",
        ".option method=trap",
        f"VCC vcc 0 {c['vcc']}",
        f"VDD vdd 0 {c['vdd']}",
        en.format(vdd=c["vdd"]),
        f"VVT vt 0 {vt}",
        f"VB3 b3 0 {b3}", f"VB2 b2 0 {b2}", f"VB1 b1 0 {b1}", f"VB0 b0 0 {b0}",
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


def point_lines(i, band, vt, vdd, fields="pt", prev=None):
    """Control lines of one point: sized from $perv (the last period, scaled by the nominal
    curve from the point before, `prev` = (band, vt)), timed, echoed."""
    r1 = SETTLE
    lines = [f"alter {n} dc={v}" for n, v in zip(("vb3", "vb2", "vb1", "vb0"),
                                                  bits(band, vdd))]
    if prev is not None and prev != (band, vt):
        lines += [f"let p = $perv * {f_nom(*prev) / f_nom(band, vt):.6g}", 'set perv = "$&p"']
    cycles = SETTLE + WIN1 + WIN2 + 0.7
    if prev is None:      # the first point: FAST for the step, SLOW for the length
        sizing = [f"let st = {1 / (PTS * FAST * f_nom(band, vt)):.6g}",
                  f"let ts = {cycles / (SLOW * f_nom(band, vt)):.6g}"]
    else:
        sizing = [f"let st = $perv / {PTS * MARGIN:.4g}",
                  f"let ts = $perv * {MARGIN * cycles:.4g}"]
    lines += [f"alter vvt dc={vt}"] + sizing + [
        "tran $&st $&ts 0 $&st",
        "let d = v(p0) - v(n0)",
        "let k = v(ckp) - v(ckn)",
        f"meas tran ta when d=0 rise={r1}",
        f"meas tran tb when d=0 rise={r1 + WIN1}",
        f"meas tran tc when d=0 rise={r1 + WIN1 + WIN2}",
        "meas tran dmax max d from=$&ta to=$&tc",
        "meas tran dmin min d from=$&ta to=$&tc",
        "meas tran kmax max k from=$&ta to=$&tc",
        "meas tran kmin min k from=$&ta to=$&tc",
        "meas tran icc avg i(vcc) from=$&ta to=$&tc",
        f"echo {fields} {i} {band} {vt} $&ta $&tb $&tc $&dmax $&dmin $&kmax $&kmin $&icc $&st",
        f"let p = (tc - tb) / {WIN2}",
        'set perv = "$&p"',
        "destroy all",
    ]
    return lines


def deck(hdr, net, points, c):
    """One deck for a list of (band, vt) points; echoes one `pt` line per point."""
    lines = ["* osc: ring bands and Kv (bench/osc.py)"]
    lines += frame(hdr, net, c, points[0][0], points[0][1])
    lines += [".control", "set num_threads=1"]
    for i, (band, vt) in enumerate(points):
        lines += point_lines(i, band, vt, c["vdd"], prev=points[i - 1] if i else None)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


PT_FIELDS = 13


def parse(out, points, tag="pt"):
    """f, VCC current, swings and step per point, each checked: all crossings there, in
    order, settled, swinging, at least PTS points a cycle."""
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
        ta, tb, tc, dmax, dmin, kmax, kmin, icc, st = res[i]
        out_p.append(judge_point(band, vt, ta, tb, tc, dmax, dmin, kmax, kmin, icc, st))
    return out_p


def judge_point(band, vt, ta, tb, tc, dmax, dmin, kmax, kmin, icc, st):
    """One point's figures from its crossings: (f, VCC current, swing pp, clock pp)."""
    if not (0 < ta < tb < tc):
        raise sl.BenchError(f"band {band} VT {vt}: crossings out of order {ta} {tb} {tc}")
    f1, f2 = WIN1 / (tb - ta), WIN2 / (tc - tb)
    if abs(f1 - f2) > SETTLED * f2:
        raise sl.BenchError(f"band {band} VT {vt}: not settled ({f1:.5g} vs {f2:.5g} Hz)")
    if min(dmax, -dmin) < 0.1:
        raise sl.BenchError(f"band {band} VT {vt}: swing {dmax:.3g}/{dmin:.3g} V too small")
    if not st > 0 or 1 / (f2 * st) < PTS * (1 - 1e-3):
        raise sl.BenchError(f"band {band} VT {vt}: {1 / (f2 * st):.1f} time points a cycle, "
                            f"fewer than {PTS} (the point before it was much slower)")
    return f2, -icc, dmax - dmin, kmax - kmin


def run_points(wd, hdr, net, points, tag, c):
    """Split the points into two decks (by band), run them 2 at a time; each point's
    (f, current, swing, clock swing). Within a deck the bands snake (VT up, then down), so
    each point is within a few % of the one before it."""
    bands = sorted({b for b, _ in points})
    groups = [bands[0::2], bands[1::2]]
    jobs = []
    for g, bs in enumerate(groups):
        pts = []
        for n, b in enumerate(bs):
            vs = sorted(v for bb, v in points if bb == b)
            pts += [(b, v) for v in (vs if n % 2 == 0 else vs[::-1])]
        if pts:
            jobs.append((f"{tag}{g}", pts))
    results = {}

    def one(job):
        name, pts = job
        out = sl.run(wd, name, deck(hdr, net, pts, c), timeout=1800)
        return pts, parse(out, pts)

    with ThreadPoolExecutor(max_workers=sl.JOBS) as ex:
        for pts, vals in ex.map(one, jobs):
            for p, v in zip(pts, vals):
                results[p] = v
    return [results[p] for p in points]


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


def drift_deck(hdr, net, c):
    lines = ["* osc: drift of the carrier's band over temperature (bench/osc.py)"]
    lines += frame(hdr, net, c, DRIFT_BAND, DRIFT_VT)
    lines += [".control", "set num_threads=1"]
    for i, temp in enumerate(DRIFT_TEMPS):
        lines.append(f"option temp={temp}")
        # the first from f_nom; the second from the first's period (a few % apart)
        lines += point_lines(i, DRIFT_BAND, DRIFT_VT, c["vdd"], fields="dr",
                             prev=(DRIFT_BAND, DRIFT_VT) if i else None)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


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

    side = {}

    def side_runs():
        side["stress"] = stress(wd, hdr, net, c)
        out = sl.run(wd, "drift", drift_deck(hdr, net, c), timeout=1800)
        side["drift"] = parse(out, [(DRIFT_BAND, DRIFT_VT)] * len(DRIFT_TEMPS), tag="dr")

    vals = run_points(wd, hdr, net, points, "osc", c)
    side_runs()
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
    (vgc, dev, t_at), ndev = side["stress"]
    print(f"stress: largest gate-to-channel {vgc:.3f} V at {dev} ({t_at * 1e9:.2f} ns; EN "
          f"falls at {T_OFF * 1e9:.1f} ns, VT 0), over {ndev} sg13_lv devices")
    dr = side["drift"]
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
