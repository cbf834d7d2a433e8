"""Writes rtl/trim_pkg.sv: the TRIM table's reset values (cp_trim), 16 bands x 4 positions.

The loop's bandwidth and peaking are those of the linear phase model (model/linear.py's
closed(), the transfer of bench model's linear deck): Icp = s(TRIM) I0(VT), Kv the ring's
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
model/curve.py's monotone cubics through nine VT points from 0 to VDD), the pump (I0 = (I_UP + I_DN) / 2 at TRIM 1000 on the same
VT points, and each code's scale) and the filter at its calibrated code are bench model's fits
(model/fit.py) in the CI run of commit 7b2ba50 (schematic netlists; the ring of 05:12 UTC,
2026-12-21, unchanged since). C2 and C3 there are those of the filter before its C2 became
0.80 pF and its C3 0.20 pF (at tt): trim_table scales them by 0.80 and 0.20 (FILTER_NOW). C_VT
(pF on the same VT grid) is model/fit.py's tuning-port deck run by hand on the same cells at
each corner. The output prints, for each corner, the bandwidth and peaking that this estimate
gives over the carrier sweep: an estimate from the fits, not a run of the loop.

Run: make rtl-trim (python3 rtl/trim_table.py). The output says it is generated.
"""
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
# the filter's C2 and C3 now over those in FIT (xschem/lpf.sch: 0.80 and 0.20 pF at tt,
# where FIT's cell had 1.00 and 1.00 pF)
FILTER_NOW = dict(c2=0.80, c3=0.20)

# bench model's fits by corner: VDD (V), the filter at its calibrated code (R1, R3 Ohm; C1, C2,
# C3 pF), the ring's ta and tb (ps, at VT = VDD i / 8) and band weights w, the pump's I0 (uA)
# at the same VT points, the ring's C_VT (pF) there, and the pump's scale by TRIM
FIT = {
    "tt": dict(
        vdd=1.20, r1=9000, c1=29.999, c2=1.0024, r3=2000, c3=1.0021,
        ta=[292.81, 291.39, 287.91, 278.17, 266.75, 257.16, 253.75, 253.26, 252.81],
        tb=[476.68, 475.22, 471.58, 461.19, 449.14, 439.00, 435.66, 435.16, 434.67],
        w=[0.0000, 0.0605, 0.1224, 0.1854, 0.2495, 0.3146, 0.3805, 0.4472, 0.5145, 0.5825, 0.6510, 0.7201, 0.7896, 0.8594, 0.9295, 1.0000],
        i0=[63.64, 123.74, 127.03, 128.21, 128.93, 129.07, 128.94, 126.77, 65.79],
        cvt=[1.12, 1.08, 1.01, 0.82, 0.61, 0.42, 0.38, 0.37, 0.36],
        scale=[0.6996, 0.7321, 0.7659, 0.8011, 0.8376, 0.8757, 0.9154, 0.9568, 1.0000, 1.0452, 1.0925, 1.1421, 1.1942, 1.2489, 1.3064, 1.3670]),
    "ss_hot": dict(
        vdd=1.14, r1=13405, c1=19.795, c2=1.0915, r3=2977, c3=1.1003,
        ta=[356.88, 354.80, 350.10, 339.67, 327.58, 318.01, 314.46, 313.87, 313.44],
        tb=[578.66, 576.46, 571.47, 560.19, 547.27, 537.00, 533.43, 532.86, 532.41],
        w=[0.0000, 0.0591, 0.1198, 0.1819, 0.2454, 0.3101, 0.3758, 0.4425, 0.5100, 0.5782, 0.6472, 0.7167, 0.7868, 0.8575, 0.9286, 1.0000],
        i0=[41.01, 78.50, 81.97, 82.98, 83.58, 83.72, 83.64, 81.39, 43.00],
        cvt=[1.09, 1.04, 0.96, 0.78, 0.58, 0.42, 0.37, 0.36, 0.36],
        scale=[0.7024, 0.7347, 0.7682, 0.8030, 0.8393, 0.8770, 0.9162, 0.9572, 1.0000, 1.0447, 1.0915, 1.1405, 1.1920, 1.2460, 1.3028, 1.3627]),
    "ff_cold": dict(
        vdd=1.26, r1=6144, c1=42.127, c2=0.9136, r3=1366, c3=0.9042,
        ta=[240.20, 239.32, 237.28, 229.41, 218.86, 209.30, 204.89, 204.39, 203.90],
        tb=[388.04, 387.13, 385.02, 376.64, 365.55, 355.43, 350.91, 350.40, 349.91],
        w=[0.0000, 0.0608, 0.1227, 0.1859, 0.2501, 0.3154, 0.3811, 0.4480, 0.5154, 0.5834, 0.6518, 0.7207, 0.7900, 0.8596, 0.9296, 1.0000],
        i0=[96.97, 190.14, 193.78, 195.11, 195.92, 196.07, 195.79, 192.91, 99.58],
        cvt=[1.17, 1.14, 1.09, 0.91, 0.68, 0.47, 0.38, 0.37, 0.36],
        scale=[0.6982, 0.7309, 0.7648, 0.8001, 0.8368, 0.8751, 0.9149, 0.9565, 1.0000, 1.0455, 1.0930, 1.1429, 1.1952, 1.2502, 1.3081, 1.3690]),
    "ss_cold": dict(
        vdd=1.14, r1=8142, c1=32.970, c2=1.0909, r3=1808, c3=1.0997,
        ta=[333.73, 331.47, 323.17, 310.47, 298.73, 292.52, 291.81, 291.41, 290.96],
        tb=[550.47, 548.10, 539.24, 525.80, 513.38, 507.01, 506.39, 505.96, 505.49],
        w=[0.0000, 0.0598, 0.1211, 0.1838, 0.2477, 0.3126, 0.3785, 0.4452, 0.5128, 0.5809, 0.6497, 0.7189, 0.7886, 0.8588, 0.9293, 1.0000],
        i0=[66.66, 129.70, 132.35, 133.33, 133.73, 133.72, 133.48, 131.41, 67.36],
        cvt=[1.06, 1.02, 0.88, 0.68, 0.49, 0.38, 0.37, 0.37, 0.36],
        scale=[0.7021, 0.7344, 0.7680, 0.8028, 0.8391, 0.8769, 0.9162, 0.9572, 1.0000, 1.0447, 1.0915, 1.1406, 1.1920, 1.2459, 1.3027, 1.3624]),
    "ff_hot": dict(
        vdd=1.26, r1=10115, c1=27.033, c2=0.9141, r3=2249, c3=0.9047,
        ta=[259.46, 258.44, 256.58, 252.01, 242.33, 232.24, 224.62, 222.48, 221.97],
        tb=[411.92, 410.85, 408.91, 404.11, 393.74, 382.94, 374.72, 372.58, 372.06],
        w=[0.0000, 0.0601, 0.1215, 0.1842, 0.2480, 0.3129, 0.3787, 0.4453, 0.5126, 0.5807, 0.6493, 0.7186, 0.7883, 0.8585, 0.9290, 1.0000],
        i0=[59.43, 115.74, 120.64, 121.88, 122.69, 123.11, 123.08, 120.34, 63.97],
        cvt=[1.21, 1.17, 1.12, 1.01, 0.79, 0.57, 0.41, 0.37, 0.36],
        scale=[0.6993, 0.7318, 0.7656, 0.8008, 0.8374, 0.8755, 0.9152, 0.9567, 1.0000, 1.0453, 1.0927, 1.1425, 1.1947, 1.2495, 1.3072, 1.3681]),
}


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
    icp = fit["scale"][trim] * _grid(c, vt, fit["i0"]) * 1e-6
    c3 = (fit["c3"] * FILTER_NOW["c3"] + _grid(c, vt, fit["cvt"])) * 1e-12
    return linear.bw_peak(icp, ring_kv(c, band, vt), f / FREF, fit["r1"], fit["c1"] * 1e-12,
                          fit["c2"] * FILTER_NOW["c2"] * 1e-12, fit["r3"], c3)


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
