"""Writes rtl/trim_pkg.sv: the TRIM table's reset values (cp_trim), 16 bands x 4 positions.

The loop's bandwidth and peaking are those of the linear phase model (model/linear.py's
closed(), the transfer of bench model's linear deck): Icp = s(TRIM) g I_UP(VT), Kv the ring's
gain at the locked VT, N, and the filter R1, C1, C2, R3 with C3 plus the ring's tuning-port
capacitance C_VT(VT) on VTR. What moves with the corner at a given carrier is Kv and Icp
against R1. Over the carrier range (2.80 to 2.99 GHz) the band that reaches the carrier is a
measure of the corner (bands 0 to 4 at ss, 5 to 7 at tt, 9 to 14 at ff), and the position in
the band (band_search's leftover count, 25 MHz a step) a measure of the locked VT, on which Kv
depends by up to 1.3 x within a band. So the table is indexed by (band, position), and each
entry is the code that keeps the loop inside BW_BAND with peaking at most PK_AIM where the five
corners' rings put that band and position on a carrier:

  for each corner and each carrier f (2.80 to 2.99 GHz, 2.5 MHz steps): the band and position
  that band_search picks (counts at VT = VDD/2 less COUNT_OFFSET, the target at the spread's
  centre), moved by seq's RECENTRE when that band would lock above CHI or below CLO, the VT at
  which the band reaches f, and the closed loop there at each TRIM code;
  entry (band, pos) = the code whose worst (corner, carrier) case, over the cases of that
  entry and of its neighbours in the band (pos - 1, pos + 1: the search's count may fall one
  from the estimate's), lies least far outside BW_BAND (4.4 to 4.8 MHz; measured as a fraction of the way to the limit on that side, bw_low
  3.0, bw_high 5.0 MHz) or above PK_AIM (as a fraction of the way to the peaking row's 2.0 dB);
  among equals, the one nearest BW_TARGET in ratio; an entry that no corner reaches is
  interpolated along the band at the same position.

The fits (FIT): the ring (ring.va's form: 1/f = (1 - w_b) ta(VT) + w_b tb(VT), ta and tb
model/curve.py's monotone cubics through nine VT points from 0 to VDD) and its tuning-port
capacitance C_VT (pF) on the same points, the pump (I_UP at TRIM 1000 on the same points,
each code's scale, and g, the slope of the pump's charge per cycle measured on its filter
over the DC I_UP at 0.6 V: the loop's Icp = s(TRIM) g I_UP(VT), as bench model's linear deck
takes it, design review W1) and the filter at its calibrated code (R1, C1, C2 and C3 of the
cell, R3) are bench model's fits (model/fit.py, the record fit.json that bench/model.py
writes) in its hand runs at the five corners through `signoff sim` on the schematic netlists
of 00:30 UTC, 2026-12-22 (the tree of 1763d65 with DIV's own edge in the pump's filter-loaded
deck), written
here by `python3 rtl/trim_table.py --fit-from tt=FIT.json ss_hot=... ` (fit_text). The
output prints, for each corner, the bandwidth and peaking that this estimate gives over the
carrier sweep: an estimate from the fits, not a run of the loop.

Run: make rtl-trim (python3 rtl/trim_table.py). The output says it is generated.
"""
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import curve  # noqa: E402
import linear  # noqa: E402

BW_TARGET = 4.6e6            # Hz: the middle of BW_BAND
BW_BAND = (4.4e6, 4.8e6)     # Hz: the band the table aims for
BW_MIN, BW_MAX = 3.0e6, 5.0e6  # Hz: bw_low and bw_high (signoff/sculptspread.limits.toml)
PK_AIM, PK_MAX = 1.8, 2.0    # dB: the table's aim, and the peaking row's bound
FREF = 100e6        # Hz
DEPTH = 328 / 65536  # SSC's reset depth (regs): the search's target is N (1 - d/2)
CARRIERS = [2.80e9 + 2.5e6 * i for i in range(77)]   # 2.800 to 2.990 GHz
# the search's counts in bench model's runs lie 2 below f x 40 ns at VT = VDD/2 (the positions
# that the runs at tt and ff_cold took on the netlists of 04:34 UTC need 2, not 0 or 1)
COUNT_OFFSET = 2

# bench model's fits by corner: VDD (V), the filter at its calibrated code (R1, R3 Ohm; C1, C2,
# C3 pF), the pump's filter-loaded gain g, the ring's ta and tb (ps, at VT = VDD i / 8) and
# band weights w, the pump's I_UP (uA) at the same VT points, the ring's C_VT (pF) there, and
# the pump's scale by TRIM
FIT = {
    "tt": dict(
        vdd=1.20, r1=9000, c1=29.999, c2=0.8025, r3=2000, c3=0.2013, g=0.8615,
        ta=[292.81, 291.56, 288.07, 278.33, 266.86, 257.22, 253.77, 253.26, 252.82],
        tb=[476.68, 475.46, 471.81, 461.41, 449.31, 439.09, 435.74, 435.22, 434.74],
        w=[0.0000, 0.0600, 0.1217, 0.1851, 0.2491, 0.3143, 0.3802, 0.4468, 0.5142, 0.5822, 0.6508, 0.7198, 0.7891, 0.8589, 0.9293, 1.0000],
        iup=[127.28, 127.27, 127.25, 127.23, 127.16, 126.95, 126.52, 122.08, -0.00],
        cvt=[1.115, 1.078, 1.010, 0.818, 0.607, 0.424, 0.375, 0.367, 0.358],
        scale=[0.6996, 0.7321, 0.7659, 0.8011, 0.8376, 0.8757, 0.9154, 0.9568, 1.0000, 1.0452, 1.0925, 1.1421, 1.1942, 1.2489, 1.3064, 1.3670]),
    "ss_hot": dict(
        vdd=1.14, r1=13405, c1=19.795, c2=0.8714, r3=2977, c3=0.2193, g=0.8531,
        ta=[356.88, 355.17, 350.44, 340.01, 327.89, 318.28, 314.68, 314.09, 313.67],
        tb=[578.66, 576.99, 571.97, 560.69, 547.75, 537.40, 533.82, 533.22, 532.78],
        w=[0.0000, 0.0587, 0.1193, 0.1817, 0.2451, 0.3098, 0.3755, 0.4421, 0.5096, 0.5779, 0.6469, 0.7163, 0.7866, 0.8572, 0.9281, 1.0000],
        iup=[82.02, 82.02, 82.01, 81.99, 81.95, 81.82, 81.50, 76.89, -0.00],
        cvt=[1.088, 1.042, 0.961, 0.781, 0.583, 0.421, 0.374, 0.365, 0.357],
        scale=[0.7024, 0.7347, 0.7682, 0.8030, 0.8393, 0.8770, 0.9162, 0.9572, 1.0000, 1.0447, 1.0915, 1.1405, 1.1920, 1.2460, 1.3028, 1.3627]),
    "ff_cold": dict(
        vdd=1.26, r1=6144, c1=42.127, c2=0.7336, r3=1366, c3=0.1834, g=0.8499,
        ta=[240.20, 239.28, 237.24, 229.34, 218.76, 209.13, 204.69, 204.15, 203.68],
        tb=[388.04, 386.96, 384.86, 376.47, 365.32, 355.15, 350.58, 350.05, 349.53],
        w=[0.0000, 0.0602, 0.1220, 0.1856, 0.2498, 0.3149, 0.3808, 0.4476, 0.5149, 0.5828, 0.6513, 0.7202, 0.7895, 0.8593, 0.9294, 1.0000],
        iup=[193.95, 193.93, 193.90, 193.86, 193.71, 193.33, 192.62, 186.76, -0.00],
        cvt=[1.167, 1.136, 1.086, 0.906, 0.682, 0.473, 0.382, 0.372, 0.362],
        scale=[0.6982, 0.7309, 0.7648, 0.8001, 0.8368, 0.8751, 0.9149, 0.9565, 1.0000, 1.0454, 1.0930, 1.1429, 1.1952, 1.2502, 1.3081, 1.3690]),
    "ss_cold": dict(
        vdd=1.14, r1=8142, c1=32.970, c2=0.8710, r3=1808, c3=0.2192, g=0.9222,
        ta=[333.73, 331.80, 323.50, 310.77, 298.96, 292.71, 291.96, 291.58, 291.12],
        tb=[550.47, 548.62, 539.73, 526.19, 513.75, 507.32, 506.71, 506.21, 505.64],
        w=[0.0000, 0.0596, 0.1208, 0.1836, 0.2474, 0.3125, 0.3783, 0.4450, 0.5126, 0.5807, 0.6495, 0.7188, 0.7885, 0.8585, 0.9290, 1.0000],
        iup=[133.33, 133.30, 133.27, 133.24, 133.19, 133.00, 132.42, 128.19, 0.00],
        cvt=[1.061, 1.018, 0.881, 0.677, 0.486, 0.381, 0.373, 0.365, 0.357],
        scale=[0.7021, 0.7344, 0.7680, 0.8028, 0.8391, 0.8769, 0.9162, 0.9572, 1.0000, 1.0447, 1.0915, 1.1406, 1.1920, 1.2459, 1.3027, 1.3624]),
    "ff_hot": dict(
        vdd=1.26, r1=10115, c1=27.033, c2=0.7340, r3=2249, c3=0.1835, g=0.8181,
        ta=[259.46, 258.47, 256.60, 252.03, 242.34, 232.20, 224.53, 222.37, 221.87],
        tb=[411.92, 410.80, 408.87, 404.08, 393.68, 382.84, 374.57, 372.40, 371.86],
        w=[0.0000, 0.0592, 0.1208, 0.1839, 0.2478, 0.3126, 0.3784, 0.4450, 0.5124, 0.5804, 0.6490, 0.7183, 0.7880, 0.8581, 0.9288, 1.0000],
        iup=[118.93, 118.94, 118.94, 118.92, 118.82, 118.65, 118.29, 112.71, -0.13],
        cvt=[1.206, 1.169, 1.118, 1.014, 0.795, 0.574, 0.405, 0.371, 0.361],
        scale=[0.6993, 0.7318, 0.7656, 0.8008, 0.8374, 0.8755, 0.9152, 0.9567, 1.0000, 1.0453, 1.0927, 1.1425, 1.1947, 1.2495, 1.3073, 1.3681]),
}


def fit_entry(path):
    """One corner's FIT entry from bench model's record of its fit (fit.json in the bench's
    work folder, bench/model.py save_fit): VDD, the filter at its calibrated code, the ring's
    ta, tb and w, the pump's I_UP at TRIM 1000 (uA) and the ring's C_VT (pF) on the ring
    fit's nine VT points, the pump's scale by TRIM and its filter-loaded gain g."""
    f = json.loads(Path(path).read_text())
    try:
        r, p, lp = f["ring"], f["pump"], f["lpf"]
        grid = [float(v) for v in r["grid"]]
        if len(grid) != 9 or len(r["cvt"]) != 9 or len(p["trim_scale"]) != 16:
            raise ValueError("grid, C_VT or trim scale of the wrong length")

        def at(v):
            xs, ys = p["vt"], p["iup"]
            k = max(i for i in range(len(xs) - 1) if xs[i] <= v + 1e-12) \
                if v < xs[-1] else len(xs) - 2
            u = (v - xs[k]) / (xs[k + 1] - xs[k])
            return ys[k] + u * (ys[k + 1] - ys[k])

        return dict(vdd=round(grid[-1], 6), r1=lp["r1"], c1=lp["c1"] * 1e12,
                    c2=lp["c2"] * 1e12, r3=lp["r3"], c3=lp["c3"] * 1e12, ta=r["ta"],
                    tb=r["tb"], w=r["w"], iup=[at(v) * 1e6 for v in grid],
                    cvt=[c * 1e12 for c in r["cvt"]], scale=p["trim_scale"], g=p["gain"])
    except (KeyError, TypeError, ValueError) as e:
        raise SystemExit(f"{path}: not a fit record of bench model with the pump's gain: {e}")


def fit_text(paths):
    """The FIT block, as this file holds it, from bench model's fit.json of each corner
    (`paths`: {corner: path})."""
    def row(xs, fmt):
        return "[" + ", ".join(fmt.format(x) for x in xs) + "]"
    out = ["FIT = {"]
    for c, path in paths.items():
        e = fit_entry(path)
        out += [
            f'    "{c}": dict(',
            f"        vdd={e['vdd']:.2f}, r1={e['r1']:.0f}, c1={e['c1']:.3f}, c2={e['c2']:.4f}, "
            f"r3={e['r3']:.0f}, c3={e['c3']:.4f}, g={e['g']:.4f},",
            f"        ta={row(e['ta'], '{:.2f}')},",
            f"        tb={row(e['tb'], '{:.2f}')},",
            f"        w={row(e['w'], '{:.4f}')},",
            f"        iup={row(e['iup'], '{:.2f}')},",
            f"        cvt={row(e['cvt'], '{:.3f}')},",
            f"        scale={row(e['scale'], '{:.4f}')}),"]
    out.append("}")
    return "\n".join(out)


def _grid(c, vt, ys):
    """ys (on the nine-point VT grid of corner c) at vt, linear, held at the ends."""
    fit = FIT[c]
    x = min(max(vt / (fit["vdd"] / 8), 0.0), 8.0)
    i = min(int(x), 7)
    u = x - i
    return ys[i] + u * (ys[i + 1] - ys[i])


def ring_f(c, band, vt):
    """f (Hz) of ring.va's form at (band, VT): its period curves are model/curve.py's."""
    fit = FIT[c]
    h = fit["vdd"] / 8
    if "ma" not in fit:
        fit["ma"], fit["mb"] = curve.slopes(fit["ta"], h), curve.slopes(fit["tb"], h)
    w = fit["w"][band]
    return 1e12 / ((1 - w) * curve.at(fit["ta"], fit["ma"], h, vt)
                   + w * curve.at(fit["tb"], fit["mb"], h, vt))


def ring_kv(c, band, vt, dv=0.01):
    return (ring_f(c, band, vt + dv) - ring_f(c, band, vt - dv)) / (2 * dv)


def search(c, f):
    """(band, pos) as band_search picks them: counts of DIV / 16 in 64 REF cycles at
    VT = VDD/2, B the slowest band whose count is at or above the target, the nearer of B and
    B + 1, pos = floor(target - count) + 2 clamped to 0..3."""
    vmid = FIT[c]["vdd"] / 2
    cnt = [math.floor(ring_f(c, b, vmid) * 64 / FREF / 16) - COUNT_OFFSET for b in range(16)]
    tgt = 4 * (f / FREF) * (1 - DEPTH / 2)
    kept = [b for b in range(16) if cnt[b] >= tgt]
    b = max(kept) if kept else 0
    if kept and b < 15 and abs(cnt[b + 1] - tgt) < abs(cnt[b] - tgt):
        b += 1
    return b, min(3, max(0, math.floor(tgt - cnt[b]) + 2))


def locked_vt(c, band, f):
    lo, hi = 0.0, FIT[c]["vdd"]
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if ring_f(c, band, mid) < f else (lo, mid)
    return (lo + hi) / 2


def loop(c, f, band, trim):
    """(bandwidth Hz, peaking dB) of the closed loop at carrier f in band at TRIM."""
    fit = FIT[c]
    vt = locked_vt(c, band, f)
    icp = fit["scale"][trim] * fit["g"] * _grid(c, vt, fit["iup"]) * 1e-6
    c3 = (fit["c3"] + _grid(c, vt, fit["cvt"])) * 1e-12
    return linear.bw_peak(icp, ring_kv(c, band, vt), f / FREF, fit["r1"], fit["c1"] * 1e-12,
                          fit["c2"] * 1e-12, fit["r3"], c3)


def bw(c, f, band, trim):
    """The loop's bandwidth (Hz) alone, as loop() gives it."""
    return loop(c, f, band, trim)[0]


def place(c, f):
    """(band, pos) where the loop locks: band_search's, then seq's RECENTRE when the locked VT
    is above vtmon's CHI (0.75 V at VDD 1.2 V: one band faster, position 0) or below CLO
    (0.45 V: one band slower, position 3)."""
    b, p = search(c, f)
    vt = locked_vt(c, b, f) * 1.2 / FIT[c]["vdd"]
    if vt > 0.75 and b > 0:
        return b - 1, 0
    if vt < 0.45 and b < 15:
        return b + 1, 3
    return b, p


def cases():
    """{(band, pos): [(corner, f), ...]} over the corners and the carrier sweep."""
    out = {}
    for c in FIT:
        for f in CARRIERS:
            out.setdefault(place(c, f), []).append((c, f))
    return out


def cost(bw, pk=0.0):
    """How far a case lies outside BW_BAND or above PK_AIM, as a fraction of the way to the
    limit on that side (bw_low 3.0, bw_high 5.0 MHz, peaking 2.0 dB): 0 inside, 1 at a limit.
    Without pk, the bandwidth's part alone."""
    lo, hi = BW_BAND
    x = 0.0
    if bw > hi:
        x = math.log(bw / hi) / math.log(BW_MAX / hi)
    elif bw < lo:
        x = math.log(lo / bw) / math.log(lo / BW_MIN)
    return max(x, max(pk - PK_AIM, 0.0) / (PK_MAX - PK_AIM))


def best_code(cs):
    """The code whose worst case lies least far outside; ties: nearest BW_TARGET."""
    def key(t):
        xs = [loop(c, f, b, t) for (c, f, b) in cs]
        return (max(cost(bw, pk) for bw, pk in xs),
                max(abs(math.log(bw / BW_TARGET)) for bw, _ in xs))
    return min(range(16), key=key)


def table():
    """[band][pos] -> TRIM code; the second list says which entries were interpolated."""
    cs = cases()
    tab = [[None] * 4 for _ in range(16)]
    for b in range(16):
        for p in range(4):
            if (b, p) not in cs:
                continue
            # the entry's own cases and its in-band neighbours' (position +-1): the search's
            # count can fall one from the estimate's (COUNT_OFFSET is inferred from runs;
            # bench model at ff_hot took position 0 where this estimate put 1)
            lst = [(c, f, b) for q in (p - 1, p, p + 1) for (c, f) in cs.get((b, q), [])]
            tab[b][p] = best_code(lst)
    filled = [[(b, p) not in cs for p in range(4)] for b in range(16)]
    for p in range(4):
        known = [b for b in range(16) if tab[b][p] is not None]
        for b in range(16):
            if tab[b][p] is not None:
                continue
            lo = [k for k in known if k < b]
            hi = [k for k in known if k > b]
            if lo and hi:
                b0, b1 = lo[-1], hi[0]
                tab[b][p] = round(tab[b0][p] + (tab[b1][p] - tab[b0][p]) * (b - b0) / (b1 - b0))
            else:
                tab[b][p] = tab[(lo or hi)[-1 if lo else 0]][p]
    return tab, filled


def word(tab):
    """The 256-bit reset value: entry (band, pos) at bits 4 (4 band + pos) + 3 .. 4 (4 band + pos)."""
    v = 0
    for b in range(16):
        for p in range(4):
            v |= tab[b][p] << (4 * (4 * b + p))
    return v


def estimate(tab):
    """{corner: (bw min, bw max MHz, peaking max dB) over the carrier sweep, and the three
    carriers 2.815/2.960/2.990 GHz as (band, pos, TRIM, bw MHz, peaking dB)}."""
    out = {}
    for c in FIT:
        sweep = []
        for f in CARRIERS:
            b, p = place(c, f)
            sweep.append(loop(c, f, b, tab[b][p]))
        three = []
        for f in (2.815e9, 2.960e9, 2.990e9):
            b, p = place(c, f)
            bw, pk = loop(c, f, b, tab[b][p])
            three.append((b, p, tab[b][p], bw / 1e6, pk))
        out[c] = (min(x[0] for x in sweep) / 1e6, max(x[0] for x in sweep) / 1e6,
                  max(x[1] for x in sweep), three)
    return out


def main():
    if len(sys.argv) > 2 and sys.argv[1] == "--fit-from":
        # print the FIT block from bench model's records: --fit-from tt=PATH ss_hot=PATH ...
        paths = dict(a.split("=", 1) for a in sys.argv[2:])
        print(fit_text(paths))
        return
    tab, filled = table()
    rows = "\n".join(
        f"//   band {b:2d}: " + " ".join(f"{tab[b][p]:2d}{'*' if filled[b][p] else ' '}"
                                       for p in range(4)) for b in range(16))
    est = estimate(tab)
    ests = "\n".join(
        f"//   {c:7s} {lo:.2f} to {hi:.2f} MHz, peaking {pk:.2f} dB; " + ", ".join(
            f"band {b} pos {p} TRIM {t} {x:.2f} MHz {k:.2f} dB" for (b, p, t, x, k) in three)
        for c, (lo, hi, pk, three) in est.items())
    text = f"""// trim_pkg: the TRIM table's reset values for regs (read by cp_trim).
// GENERATED by rtl/trim_table.py: edit that script, not this file.
// Entry (band, pos) = the code that keeps the loop's bandwidth within {BW_BAND[0] / 1e6:.1f} to
// {BW_BAND[1] / 1e6:.1f} MHz with peaking at most {PK_AIM:.1f} dB (or least far outside) where bench model's fits at tt,
// ss_hot, ff_cold, ss_cold and ff_hot put that band and position on a carrier of 2.80 to
// 2.99 GHz (* : reached by none of them, interpolated along the band).
//   TRIM by position 0 1 2 3:
{rows}
// The estimate by corner over 2.80 to 2.99 GHz, and at 2.815, 2.960 and 2.990 GHz (the
// linear loop on the fits; not a loop run):
{ests}

`timescale 1ns / 1ps

package trim_pkg;
  localparam logic [255:0] TRIM_DEFAULT = 256'h{word(tab):064x};
endpackage
"""
    out = Path(__file__).resolve().parent / "trim_pkg.sv"
    out.write_text(text)


if __name__ == "__main__":
    main()
