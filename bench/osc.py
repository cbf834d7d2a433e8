#!/usr/bin/env python3
"""osc: the ring's bands and fine-tuning gain, on transistors (cells vco_cell, ef; level
spice/ring.spice).

    python3 bench/osc.py            (corner from $SIGNOFF_CORNER, tt by default)

Each band's frequency is measured at VT = 0.35, 0.6 and 0.85 V, and bands 0, 5, 10 and 15
also at 0.475 and 0.725 V for Kv (56 points): one transient
per point (trap, at least 50 points a cycle), the ring kicked at t = 0, then timed by the
rising zero crossings of P0 - N0 over 10 cycles after 6 cycles of settling and a 5-cycle
check window; the two windows must agree to 0.2% (settled) and the swing must be above 0.1 V. The 16 bands run in
two decks (8 bands each, at most 2 ngspice at once), bands and VT stepped with `alter`.

Figures (`name = value`):
  f_low_ghz    lowest f in the VT window over all bands (the slowest band at VT 0.35 V)
  f_high_ghz   highest f in the window over all bands (the fastest band at VT 0.85 V)
  overlap_min  smallest overlap of adjacent bands, as a share of the wider of the two
  kv_ratio     largest over bands 0, 5, 10, 15 of max/min Kv across the window (four VT
               intervals); the other bands are timed at 0.35, 0.6 and 0.85 V only
  f_top_ghz    the top band (B = 0000) at VT 0.85 V: the fastest the divider must divide
  ring_ma      VCC current of the ring level (4 vco_cell and 4 ef), mean over a window

The window 0.35 to 0.85 V is the architecture's band window; the pump's measured window
replaces it when the pump bench gives one.

The bias block is not simulated here: each IT net is made as the bias block makes it, a
diode-connected unit device (sg13_lv_nmos w=2u l=0.5u) fed by 100 uA, and VCM is a 0.9 V
source. P0/N0 carry CBUF, a stand-in for the output buffer's input (the outbuf cell is
not in this bench's cell list).

`measure(wd, hdr, net, points)` gives f (Hz) for a list of (band, vt) points, for other
benches; it includes spice/ring.spice itself.
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

CELLS = ["vco_cell", "ef"]
RING = sl.ROOT / "spice" / "ring.spice"
WINDOW = (0.35, 0.85)
VTS = [0.35, 0.475, 0.6, 0.725, 0.85]
KV_BANDS = (0, 5, 10, 15)  # bands timed at all five VT points; the others at 0.35, 0.6, 0.85
# Each band's run is sized from a nominal curve f_nom(b) = F0 / (1 + K b) (tt, VT 0.6 V):
# time step 1/(50 FAST f_nom) and stop time for (SETTLE_CYCLES + 22) cycles at SLOW f_nom.
# A point outside SLOW..FAST of its nominal fails the run (too few points or cycles).
F0, K = 3.70e9, 0.0455
FAST, SLOW = 1.3, 0.75
SETTLE_CYCLES = 6        # rising crossings skipped before timing (the period settles to 0.1%
                         # within 4 cycles of the kick: run osc at tt, band 0)
CBUF = "15f"             # output buffer input, per side: the outbuf cell on P0/N0 moved band 7
                         # by +0.22% against 20 fF here (scratch run, tt), i.e. ~15 fF
VCM = 0.9


def cells_netlist(wd):
    """The cells' netlist: signoff's, else the xschem netlists, else (only while
    tools/xsch.py has not drawn them yet) the annotated sources, said on stderr."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return os.environ["SIGNOFF_NETLIST"]
    nets = [sl.ROOT / "build" / "netlist" / f"{c}.spice" for c in CELLS]
    if all(n.exists() for n in nets):
        return sl.netlist(wd, CELLS)
    srcs = [sl.ROOT / "xschem" / "src" / f"{c}.spice" for c in CELLS]
    for s in srcs:
        if not s.exists():
            raise sl.BenchError(f"{s} is missing")
    print("osc: build/netlist is not made yet: using the cells' sources xschem/src/*.spice",
          file=sys.stderr, flush=True)
    p = Path(wd) / "cells_src.spice"
    p.write_text("\n".join(s.read_text() for s in srcs))
    return str(p)


def f_nom(band):
    return F0 / (1 + K * band)


def bits(band, vdd):
    return [vdd if (band >> k) & 1 else 0.0 for k in (3, 2, 1, 0)]


def deck(hdr, net, points, c):
    """One deck for a list of (band, vt) points; echoes one `pt` line per point."""
    b3, b2, b1, b0 = bits(points[0][0], c["vdd"])
    lines = [
        "* osc: ring bands and Kv (bench/osc.py)",
        f".include {hdr}",
        f".include {net}",
        f".include {RING}",
        ".option method=trap",
        f"VCC vcc 0 {c['vcc']}",
        f"VDD vdd 0 {c['vdd']}",
        "VVT vt 0 0.6",
        f"VB3 b3 0 {b3}", f"VB2 b2 0 {b2}", f"VB1 b1 0 {b1}", f"VB0 b0 0 {b0}",
        "* IT_RING as the bias block makes it: unit device, diode-connected, fed by 100 uA",
        "IIT vdd it 100u",
        "XMIT it it 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
        f"VVCM vcm 0 {VCM}",
        "XR p0 n0 vt b3 b2 b1 b0 it vcm ckp ckn vcc vdd 0 ring",
        f"CBUFP p0 0 {CBUF}",
        f"CBUFN n0 0 {CBUF}",
        "* start-up kick: 0.5 mA for 30 ps into P0",
        "IKICK 0 p0 pulse(0 0.5m 10p 10p 10p 30p 1)",
        ".control",
        "set num_threads=1",
    ]
    r1 = SETTLE_CYCLES
    for i, (band, vt) in enumerate(points):
        for name, v in zip(("vb3", "vb2", "vb1", "vb0"), bits(band, c["vdd"])):
            lines.append(f"alter {name} dc={v}")
        step = 1.0 / (50 * FAST * f_nom(band))
        tstop = (SETTLE_CYCLES + 17) / (SLOW * f_nom(band))
        lines += [
            f"alter vvt dc={vt}",
            f"tran {step:.4g} {tstop:.4g} 0 {step:.4g}",
            "let d = v(p0) - v(n0)",
            f"meas tran ta when d=0 rise={r1}",
            f"meas tran tb when d=0 rise={r1 + 5}",
            f"meas tran tc when d=0 rise={r1 + 15}",
            "meas tran dmax max d from=$&ta to=$&tc",
            "meas tran dmin min d from=$&ta to=$&tc",
            "meas tran icc avg i(vcc) from=$&ta to=$&tc",
            f"echo pt {i} {band} {vt} $&ta $&tb $&tc $&dmax $&dmin $&icc",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse(out, points):
    """f and VCC current per point, each checked: all crossings there, settled, swinging."""
    res = {}
    for line in out.splitlines():
        f = line.split()
        if len(f) == 10 and f[0] == "pt":
            try:
                i = int(f[1])
                ta, tb, tc, dmax, dmin, icc = map(float, f[4:])
            except ValueError:
                raise sl.BenchError(f"unparsed line: {line}")
            res[i] = (ta, tb, tc, dmax, dmin, icc)
    out_f = []
    for i, (band, vt) in enumerate(points):
        if i not in res:
            raise sl.BenchError(f"band {band} VT {vt}: no measurement line")
        ta, tb, tc, dmax, dmin, icc = res[i]
        if not (0 < ta < tb < tc):
            raise sl.BenchError(f"band {band} VT {vt}: crossings out of order {ta} {tb} {tc}")
        f1, f2 = 5 / (tb - ta), 10 / (tc - tb)
        if abs(f1 - f2) > 0.002 * f2:
            raise sl.BenchError(f"band {band} VT {vt}: not settled ({f1:.5g} vs {f2:.5g} Hz)")
        if min(dmax, -dmin) < 0.1:
            raise sl.BenchError(f"band {band} VT {vt}: swing {dmax:.3g}/{dmin:.3g} V too small")
        if not SLOW * f_nom(band) <= f2 <= FAST * f_nom(band):
            raise sl.BenchError(f"band {band} VT {vt}: {f2:.4g} Hz outside the run's sizing "
                                f"({SLOW} to {FAST} x {f_nom(band):.4g} Hz)")
        out_f.append((f2, -icc))
    return out_f


def run_points(wd, hdr, net, points, tag, c):
    """Split the points into two decks (by band), run them 2 at a time; f and current."""
    bands = sorted({b for b, _ in points})
    groups = [bands[0::2], bands[1::2]]
    jobs = []
    for g, bs in enumerate(groups):
        pts = [p for p in points if p[0] in bs]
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
    return [f for f, _ in run_points(wd, hdr, net, list(points), "meas", c)]


def main():
    t0 = time.time()
    c = sl.corner()
    wd = sl.workdir("osc")
    hdr = sl.header(wd)
    net = cells_netlist(wd)
    points = [(b, vt) for b in range(16) for vt in VTS
              if b in KV_BANDS or vt in (VTS[0], VTS[2], VTS[4])]
    vals = run_points(wd, hdr, net, points, "osc", c)
    f = {p: v[0] for p, v in zip(points, vals)}
    icc = [v[1] for v in vals]

    lo, hi = WINDOW
    print(f"osc at {c['name']}: VCC {c['vcc']} V, VDD {c['vdd']} V, {c['temp']} C; "
          f"window {lo} to {hi} V")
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
    overlaps = []
    for b in range(15):
        a_lo, a_hi = f[(b + 1, lo)], f[(b + 1, hi)]
        b_lo, b_hi = f[(b, lo)], f[(b, hi)]
        wider = max(a_hi - a_lo, b_hi - b_lo)
        overlaps.append((min(a_hi, b_hi) - max(a_lo, b_lo)) / wider)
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
    sl.figure("f_low_ghz", f_low / 1e9, "{:.4f}")
    sl.figure("f_high_ghz", f_high / 1e9, "{:.4f}")
    sl.figure("overlap_min", min(overlaps), "{:.3f}")
    sl.figure("kv_ratio", kv_ratio, "{:.3f}")
    sl.figure("f_top_ghz", f[(0, hi)] / 1e9, "{:.4f}")
    sl.figure("ring_ma", sum(icc) / len(icc) * 1e3, "{:.3f}")
    print(f"osc run time {time.time() - t0:.0f} s ({len(points)} points)")


if __name__ == "__main__":
    sl.main(main)
