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
  that band_search picks (counts at the VT that PRESET holds in the search, the target at the
  spread's centre), moved by seq's RECENTRE when that band would lock above CHI or below CLO, the VT at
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
takes it, design review W1), the VT that PRESET holds in the search (vt_pre, from the pump's
DC sweep with PRESET on) and the filter at its calibrated code (R1, C1, C2 and C3 of the
cell, R3) are bench model's fits (model/fit.py, the record fit.json that bench/model.py
writes; the ring as bench osc runs it, with the bias cell and its loads) in its hand runs at
the five corners on the schematic netlists of 23:34 UTC, 2026-12-22 (cp_core turning the
pump off while PRESET is on), written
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

# bench model's fits by corner: VDD (V), the VT that PRESET holds (vt_pre, V: the pump's DC
# sweep with PRESET on), the filter at its calibrated code (R1, R3 Ohm; C1, C2,
# C3 pF), the pump's filter-loaded gain g, the ring's ta and tb (ps, at VT = VDD i / 8) and
# band weights w, the pump's I_UP (uA) at the same VT points, the ring's C_VT (pF) there, and
# the pump's scale by TRIM
FIT = {
    "tt": dict(
        vdd=1.20, vt_pre=0.5963, r1=9000, c1=29.999, c2=0.8025, r3=2000, c3=0.2013, g=0.8603,
        ta=[294.19, 292.94, 289.45, 279.66, 268.15, 258.47, 255.06, 254.55, 254.10],
        tb=[478.90, 477.63, 474.01, 463.56, 451.43, 441.21, 437.81, 437.32, 436.84],
        w=[0.0000, 0.0601, 0.1218, 0.1852, 0.2494, 0.3144, 0.3804, 0.4471, 0.5145, 0.5825, 0.6509, 0.7199, 0.7894, 0.8591, 0.9292, 1.0000],
        iup=[127.28, 127.27, 127.25, 127.23, 127.16, 126.95, 126.52, 122.08, -0.00],
        cvt=[1.115, 1.078, 1.010, 0.818, 0.607, 0.424, 0.375, 0.367, 0.358],
        scale=[0.6996, 0.7321, 0.7659, 0.8011, 0.8376, 0.8757, 0.9154, 0.9568, 1.0000, 1.0452, 1.0925, 1.1421, 1.1942, 1.2489, 1.3064, 1.3670]),
    "ss_hot": dict(
        vdd=1.14, vt_pre=0.5652, r1=13405, c1=19.795, c2=0.8714, r3=2977, c3=0.2193, g=0.8505,
        ta=[369.55, 367.81, 363.05, 352.05, 339.49, 329.49, 326.06, 325.50, 325.08],
        tb=[600.43, 598.73, 593.73, 581.97, 568.60, 557.90, 554.36, 553.79, 553.34],
        w=[0.0000, 0.0597, 0.1210, 0.1838, 0.2477, 0.3125, 0.3784, 0.4450, 0.5124, 0.5805, 0.6491, 0.7184, 0.7881, 0.8582, 0.9289, 1.0000],
        iup=[82.02, 82.01, 82.01, 81.99, 81.95, 81.82, 81.50, 76.89, -0.00],
        cvt=[1.088, 1.042, 0.961, 0.781, 0.583, 0.421, 0.374, 0.365, 0.357],
        scale=[0.7024, 0.7347, 0.7682, 0.8030, 0.8393, 0.8770, 0.9162, 0.9572, 1.0000, 1.0447, 1.0915, 1.1405, 1.1920, 1.2460, 1.3028, 1.3627]),
    "ff_cold": dict(
        vdd=1.26, vt_pre=0.6275, r1=6144, c1=42.127, c2=0.7336, r3=1366, c3=0.1834, g=0.8500,
        ta=[236.92, 235.99, 233.93, 226.23, 215.80, 206.33, 201.85, 201.28, 200.79],
        tb=[382.31, 381.21, 379.09, 370.84, 359.80, 349.74, 345.18, 344.62, 344.11],
        w=[0.0000, 0.0596, 0.1212, 0.1846, 0.2486, 0.3135, 0.3794, 0.4462, 0.5136, 0.5816, 0.6502, 0.7193, 0.7888, 0.8587, 0.9291, 1.0000],
        iup=[193.95, 193.93, 193.90, 193.86, 193.71, 193.33, 192.62, 186.76, -0.00],
        cvt=[1.167, 1.136, 1.086, 0.906, 0.682, 0.473, 0.382, 0.372, 0.362],
        scale=[0.6982, 0.7309, 0.7648, 0.8001, 0.8368, 0.8751, 0.9149, 0.9565, 1.0000, 1.0454, 1.0930, 1.1429, 1.1952, 1.2502, 1.3081, 1.3690]),
    "ss_cold": dict(
        vdd=1.14, vt_pre=0.5668, r1=8142, c1=32.970, c2=0.8710, r3=1808, c3=0.2192, g=0.9235,
        ta=[339.96, 338.04, 329.55, 316.55, 304.57, 298.25, 297.65, 297.24, 296.78],
        tb=[561.31, 559.50, 550.50, 536.84, 524.20, 517.62, 517.06, 516.59, 516.09],
        w=[0.0000, 0.0601, 0.1216, 0.1846, 0.2487, 0.3138, 0.3797, 0.4464, 0.5139, 0.5819, 0.6505, 0.7195, 0.7890, 0.8589, 0.9291, 1.0000],
        iup=[133.33, 133.30, 133.27, 133.24, 133.19, 133.00, 132.42, 128.19, 0.00],
        cvt=[1.061, 1.018, 0.881, 0.677, 0.486, 0.381, 0.373, 0.365, 0.357],
        scale=[0.7021, 0.7344, 0.7680, 0.8028, 0.8391, 0.8769, 0.9162, 0.9572, 1.0000, 1.0447, 1.0915, 1.1406, 1.1920, 1.2459, 1.3027, 1.3624]),
    "ff_hot": dict(
        vdd=1.26, vt_pre=0.6262, r1=10115, c1=27.033, c2=0.7340, r3=2249, c3=0.1835, g=0.8191,
        ta=[257.31, 256.30, 254.47, 249.92, 240.34, 230.29, 222.74, 220.53, 220.02],
        tb=[408.08, 406.94, 405.01, 400.22, 389.94, 379.16, 370.97, 368.79, 368.26],
        w=[0.0000, 0.0590, 0.1203, 0.1833, 0.2470, 0.3118, 0.3776, 0.4441, 0.5115, 0.5797, 0.6483, 0.7178, 0.7875, 0.8578, 0.9286, 1.0000],
        iup=[118.93, 118.94, 118.94, 118.92, 118.82, 118.65, 118.29, 112.71, -0.13],
        cvt=[1.206, 1.169, 1.118, 1.014, 0.795, 0.574, 0.405, 0.371, 0.361],
        scale=[0.6993, 0.7318, 0.7656, 0.8008, 0.8374, 0.8755, 0.9152, 0.9567, 1.0000, 1.0453, 1.0927, 1.1425, 1.1947, 1.2495, 1.3072, 1.3681]),
}


def fit_entry(path):
    """One corner's FIT entry from bench model's record of its fit (fit.json in the bench's
    work folder, bench/model.py save_fit): VDD, the filter at its calibrated code, the ring's
    ta, tb and w, the pump's I_UP at TRIM 1000 (uA) and the ring's C_VT (pF) on the ring
    fit's nine VT points, the pump's scale by TRIM and its filter-loaded gain g, and the VT
    that PRESET holds."""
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

        return dict(vdd=round(grid[-1], 6), vt_pre=p["vt_preset"], r1=lp["r1"], c1=lp["c1"] * 1e12,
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
            f"        vdd={e['vdd']:.2f}, vt_pre={e['vt_pre']:.4f}, r1={e['r1']:.0f}, "
            f"c1={e['c1']:.3f}, c2={e['c2']:.4f}, r3={e['r3']:.0f}, c3={e['c3']:.4f}, "
            f"g={e['g']:.4f},",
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
    """(band, pos) as band_search picks them: counts of DIV / 16 in 64 REF cycles at the VT
    that PRESET holds (each the floor of the ring's expected count; a count can come one edge
    from it, which table() covers by the neighbouring positions), B the slowest band whose
    count is at or above the target, the nearer of B and B + 1, pos = floor(target - count) + 2
    clamped to 0..3."""
    vpre = FIT[c]["vt_pre"]
    cnt = [math.floor(ring_f(c, b, vpre) * 64 / FREF / 16) for b in range(16)]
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
            # count can fall one edge from the estimate's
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
