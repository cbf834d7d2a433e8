"""Writes rtl/trim_pkg.sv: the TRIM table's reset values (cp_trim), 16 bands x 4 positions, and
band_search's split between two bands (SEARCH_SPLIT), 4 bits a boundary.

The loop's bandwidth and peaking are those of the linear phase model (model/linear.py's
closed(), the transfer of bench model's linear deck): Icp = s(TRIM) g I_UP(VT), Kv the ring's
gain at the locked VT, N, and the filter R1, C1, C2, R3 with C3 plus the ring's tuning-port
capacitance C_VT(VT) on VTR. What moves with the corner at a given carrier is Kv and Icp
against R1. Over the carrier range (2.80 to 2.99 GHz) the band that reaches the carrier is a
measure of the corner (bands 0 to 4 at ss, 5 to 7 at tt, 9 to 15 at ff; each boundary between
two bands that the carriers meet is met at one corner alone on these fits), and the position in
the band (band_search's leftover count, 25 MHz a step) a measure of the locked VT, on which Kv
depends by up to 1.3 x within a band.

The split: the ring's curve flattens at one end of the VT window, by an amount that moves with
the corner (at ss_cold the gain falls from ~650 MHz/V at 0.5 V to ~140 at 0.7 V; at ff_hot it is
below 0.5 V that it falls), so between the two bands around a target the nearer by count can be
the one that locks where the gain has gone. For each boundary B/B+1, split_table() takes the
split (the target's place between the two counts below which B + 1 is taken) whose worst case,
over the corners, the carriers (0.5 MHz steps) and every count the search can read there
(readings(): each count one edge up or not), keeps the most of the ring's gain in the band the
loop locks in (after RECENTRE), up to GAIN_KEEP of the better band's; then the fewest
RECENTREs; then the split nearest 8 (the nearer band by count).

The table is indexed by (band, position), and each entry is the code that keeps the loop inside
BW_BAND with peaking at most PK_AIM where the five corners' rings put that band and position on
a carrier:

  for each corner, each carrier f (2.80 to 2.99 GHz, 0.5 MHz steps) and each count the search
  can read: the band and position that band_search picks with the split (counts at the VT that
  PRESET holds in the search, the target at the spread's centre), moved by seq's RECENTRE when
  that band would lock above CHI or below CLO, the VT at which the band reaches f and f (1 - d)
  (both ends of the spread), and the closed loop there at each TRIM code;
  entry (band, pos) = the code whose worst case, over the cases of that entry and of its
  neighbours in the band (pos - 1, pos + 1), keeping the rows' limits with the ring's gain 8%
  either side of the fit's (KV_SPREAD), lies least far outside BW_BAND (4.4 to 4.8 MHz;
  measured as a fraction of the way to the limit on that side, bw_low 3.0, bw_high 5.0 MHz) or
  above PK_AIM (as a fraction of the way to the peaking row's 2.0 dB); among equals, the one
  nearest BW_TARGET in ratio; an entry that no corner reaches is interpolated along the band at
  the same position.

The fits (FIT): the ring (ring.va's form: 1/f = (1 - w_b) ta(VT) + w_b tb(VT), ta and tb
model/curve.py's monotone cubics through model/fit.py's 17 VT points from 0 to VDD) and its
tuning-port capacitance C_VT (pF) on the same points, the pump (I_UP at TRIM 1000 on the same
points, each code's scale, and g, the slope of the pump's charge per cycle measured on its
filter over the DC I_UP at 0.6 V: the loop's Icp = s(TRIM) g I_UP(VT), as bench model's linear
deck takes it, design review W1), the VT that PRESET holds in the search (vt_pre, from the
pump's DC sweep with PRESET on) and the filter at its calibrated code (R1, C1, C2 and C3 of the
cell, R3) are bench model's fits (model/fit.py, the record fit.json that bench/model.py writes;
the ring as bench osc runs it, with the bias cell and its loads) in hand runs of its fit at the
five corners on the schematic netlists of 06:12 UTC, 2026-12-23, written here by
`python3 rtl/trim_table.py --fit-from tt=FIT.json ss_hot=... ` (fit_text). The output prints,
for each corner, the bandwidth and peaking that this estimate gives over the carrier sweep: an
estimate from the fits, not a run of the loop.

Run: make rtl-trim (python3 rtl/trim_table.py). The output says it is generated.
"""
import functools
import json
import math
import re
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
DEPTH16 = 328        # SSC's reset depth (regs), in 1/65536: the search's target is N (1 - d/2)
DEPTH = DEPTH16 / 65536
CARRIERS = [2.80e9 + 0.5e6 * i for i in range(381)]   # 2.800 to 2.990 GHz, 0.5 MHz steps

# bench model's fits by corner: VDD (V), the VT that PRESET holds (vt_pre, V: the pump's DC
# sweep with PRESET on), the filter at its calibrated code (R1, R3 Ohm; C1, C2,
# C3 pF), the pump's filter-loaded gain g, the ring's ta and tb (ps, at VT = VDD i / 16) and
# band weights w, the pump's I_UP (uA) at the same VT points, the ring's C_VT (pF) there, and
# the pump's scale by TRIM
FIT = {
    "tt": dict(
        vdd=1.20, vt_pre=0.5963, r1=9000, c1=29.999, c2=0.8025, r3=2000, c3=0.2013, g=0.8603,
        ta=[294.19, 293.75, 292.95, 291.68, 289.45, 285.24, 279.64, 273.77, 268.11, 262.86, 258.44, 255.89, 255.03, 254.77, 254.55, 254.33, 254.10],
        tb=[478.90, 478.51, 477.64, 476.36, 474.02, 469.57, 463.53, 457.43, 451.39, 445.93, 441.17, 438.57, 437.80, 437.55, 437.32, 437.09, 436.84],
        w=[0.0000, 0.0603, 0.1220, 0.1855, 0.2496, 0.3146, 0.3806, 0.4473, 0.5147, 0.5827, 0.6511, 0.7201, 0.7897, 0.8594, 0.9294, 1.0000],
        iup=[127.28, 127.27, 127.27, 127.26, 127.25, 127.24, 127.23, 127.21, 127.16, 127.07, 126.95, 126.78, 126.52, 125.90, 122.08, 97.17, -0.00],
        cvt=[1.115, 1.098, 1.078, 1.051, 1.010, 0.934, 0.818, 0.721, 0.607, 0.519, 0.424, 0.383, 0.375, 0.371, 0.367, 0.362, 0.358],
        scale=[0.6996, 0.7321, 0.7659, 0.8011, 0.8376, 0.8757, 0.9154, 0.9568, 1.0000, 1.0452, 1.0925, 1.1421, 1.1942, 1.2489, 1.3064, 1.3670]),
    "ss_hot": dict(
        vdd=1.14, vt_pre=0.5652, r1=13405, c1=19.795, c2=0.8714, r3=2977, c3=0.2193, g=0.8505,
        ta=[369.55, 368.65, 367.79, 365.99, 363.03, 358.21, 352.04, 345.64, 339.47, 333.93, 329.47, 326.94, 326.03, 325.72, 325.50, 325.30, 325.08],
        tb=[600.43, 600.00, 598.71, 596.83, 593.72, 588.60, 581.96, 575.17, 568.58, 562.70, 557.89, 555.24, 554.37, 554.03, 553.80, 553.58, 553.35],
        w=[0.0000, 0.0598, 0.1211, 0.1839, 0.2477, 0.3126, 0.3785, 0.4451, 0.5125, 0.5806, 0.6492, 0.7185, 0.7882, 0.8583, 0.9290, 1.0000],
        iup=[82.02, 82.02, 82.01, 82.01, 82.01, 82.00, 81.99, 81.98, 81.95, 81.90, 81.82, 81.71, 81.50, 80.77, 76.89, 58.64, -0.00],
        cvt=[1.088, 1.067, 1.042, 1.009, 0.961, 0.884, 0.781, 0.683, 0.583, 0.497, 0.421, 0.384, 0.374, 0.369, 0.365, 0.361, 0.357],
        scale=[0.7024, 0.7347, 0.7682, 0.8030, 0.8393, 0.8770, 0.9162, 0.9572, 1.0000, 1.0447, 1.0915, 1.1405, 1.1920, 1.2460, 1.3028, 1.3627]),
    "ff_cold": dict(
        vdd=1.26, vt_pre=0.6275, r1=6144, c1=42.127, c2=0.7336, r3=1366, c3=0.1834, g=0.8500,
        ta=[236.92, 236.49, 235.99, 235.23, 233.93, 231.03, 226.22, 221.05, 215.79, 210.91, 206.29, 203.15, 201.84, 201.52, 201.29, 201.05, 200.81],
        tb=[382.31, 381.74, 381.21, 380.42, 379.09, 376.04, 370.81, 365.42, 359.77, 354.67, 349.69, 346.33, 345.18, 344.85, 344.62, 344.38, 344.11],
        w=[0.0000, 0.0597, 0.1213, 0.1847, 0.2487, 0.3137, 0.3795, 0.4463, 0.5137, 0.5817, 0.6503, 0.7194, 0.7889, 0.8589, 0.9293, 1.0000],
        iup=[193.95, 193.94, 193.93, 193.91, 193.90, 193.88, 193.86, 193.81, 193.71, 193.55, 193.33, 193.04, 192.62, 191.75, 186.76, 152.02, -0.00],
        cvt=[1.167, 1.152, 1.136, 1.116, 1.086, 1.030, 0.906, 0.803, 0.682, 0.579, 0.473, 0.392, 0.382, 0.377, 0.372, 0.367, 0.362],
        scale=[0.6982, 0.7309, 0.7648, 0.8001, 0.8368, 0.8751, 0.9149, 0.9565, 1.0000, 1.0454, 1.0930, 1.1429, 1.1952, 1.2502, 1.3081, 1.3690]),
    "ss_cold": dict(
        vdd=1.14, vt_pre=0.5668, r1=8142, c1=32.970, c2=0.8710, r3=1808, c3=0.2192, g=0.9238,
        ta=[339.96, 339.45, 338.04, 335.16, 329.52, 323.12, 316.53, 310.37, 304.54, 300.09, 298.22, 297.82, 297.64, 297.44, 297.23, 297.01, 296.78],
        tb=[561.31, 560.95, 559.48, 556.52, 550.51, 543.67, 536.80, 530.24, 524.18, 519.35, 517.62, 517.26, 517.06, 516.85, 516.61, 516.38, 516.11],
        w=[0.0000, 0.0602, 0.1218, 0.1848, 0.2488, 0.3139, 0.3798, 0.4466, 0.5140, 0.5820, 0.6506, 0.7196, 0.7891, 0.8590, 0.9292, 1.0000],
        iup=[133.33, 133.31, 133.30, 133.29, 133.27, 133.26, 133.24, 133.22, 133.19, 133.14, 133.00, 132.78, 132.42, 131.73, 128.19, 102.40, 0.00],
        cvt=[1.061, 1.043, 1.018, 0.976, 0.881, 0.773, 0.677, 0.570, 0.486, 0.396, 0.381, 0.377, 0.373, 0.369, 0.365, 0.361, 0.357],
        scale=[0.7021, 0.7344, 0.7680, 0.8028, 0.8391, 0.8769, 0.9162, 0.9572, 1.0000, 1.0447, 1.0915, 1.1406, 1.1920, 1.2459, 1.3027, 1.3624]),
    "ff_hot": dict(
        vdd=1.26, vt_pre=0.6262, r1=10115, c1=27.033, c2=0.7340, r3=2249, c3=0.1835, g=0.8191,
        ta=[257.31, 256.88, 256.30, 255.53, 254.46, 252.79, 249.91, 245.46, 240.33, 235.13, 230.28, 225.92, 222.72, 221.09, 220.53, 220.24, 220.01],
        tb=[408.08, 407.56, 406.95, 406.15, 405.00, 403.25, 400.22, 395.43, 389.91, 384.37, 379.13, 374.48, 370.97, 369.33, 368.78, 368.51, 368.26],
        w=[0.0000, 0.0591, 0.1204, 0.1835, 0.2472, 0.3120, 0.3777, 0.4443, 0.5117, 0.5798, 0.6485, 0.7180, 0.7877, 0.8580, 0.9288, 1.0000],
        iup=[118.93, 118.94, 118.94, 118.94, 118.94, 118.94, 118.92, 118.88, 118.82, 118.74, 118.65, 118.52, 118.29, 117.45, 112.71, 87.93, -0.13],
        cvt=[1.206, 1.188, 1.169, 1.146, 1.118, 1.078, 1.014, 0.910, 0.795, 0.683, 0.574, 0.481, 0.405, 0.379, 0.371, 0.366, 0.361],
        scale=[0.6993, 0.7318, 0.7656, 0.8008, 0.8374, 0.8755, 0.9152, 0.9567, 1.0000, 1.0453, 1.0927, 1.1425, 1.1947, 1.2495, 1.3072, 1.3681]),
}


def fit_entry(path):
    """One corner's FIT entry from bench model's record of its fit (fit.json in the bench's
    work folder, bench/model.py save_fit): VDD, the filter at its calibrated code, the ring's
    ta, tb and w, the pump's I_UP at TRIM 1000 (uA) and the ring's C_VT (pF) on the ring
    fit's VT points, the pump's scale by TRIM and its filter-loaded gain g, and the VT
    that PRESET holds."""
    f = json.loads(Path(path).read_text())
    try:
        r, p, lp = f["ring"], f["pump"], f["lpf"]
        grid = [float(v) for v in r["grid"]]
        if len(grid) < 9 or len(r["cvt"]) != len(grid) or len(r["ta"]) != len(grid) \
                or len(p["trim_scale"]) != 16:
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
    """ys (on the VT grid of corner c) at vt, linear, held at the ends."""
    fit = FIT[c]
    n = len(ys) - 1
    x = min(max(vt / (fit["vdd"] / n), 0.0), float(n))
    i = min(int(x), n - 1)
    u = x - i
    return ys[i] + u * (ys[i + 1] - ys[i])


def ring_f(c, band, vt):
    """f (Hz) of ring.va's form at (band, VT): its period curves are model/curve.py's."""
    fit = FIT[c]
    h = fit["vdd"] / (len(fit["ta"]) - 1)
    if "ma" not in fit:
        fit["ma"], fit["mb"] = curve.slopes(fit["ta"], h), curve.slopes(fit["tb"], h)
    w = fit["w"][band]
    return 1e12 / ((1 - w) * curve.at(fit["ta"], fit["ma"], h, vt)
                   + w * curve.at(fit["tb"], fit["mb"], h, vt))


def ring_kv(c, band, vt, dv=0.01):
    return (ring_f(c, band, vt + dv) - ring_f(c, band, vt - dv)) / (2 * dv)


def clear_caches():
    """Forget the cached loops, VTs, gains and splits: for a caller that changes FIT (the
    fits are constants of this file; the caches key on corner, carrier, band and code)."""
    for fn in (locked_vt, loop, gain, split_table):
        fn.cache_clear()


def target16_of_word(word):
    """band_search's target in 1/16 counts, as it forms it from FREQ's 5.20 word N and the
    reset depth: 4 N (1 - d/2) x 16."""
    return (word - (((word * DEPTH16) >> 16) >> 1)) >> 14


def target16(f):
    """target16_of_word for carrier f (FREQ = f / FREF, rounded to the word)."""
    return target16_of_word(int(round(f / FREF * 2**20)))


def pick(cnt, tgt16, split):
    """(band, pos) as band_search takes them from the bands' counts `cnt` (DIV / 16 edges in
    64 REF cycles) and the target in 1/16 counts: B the slowest band whose count is at or above
    the target (the successive approximation's last kept trial; band 0 when none is), and
    B + 1, whose count is below it; d_hi = count(B) - target, d_lo = target - count(B + 1);
    B + 1 when 16 d_lo < split[B] (d_hi + d_lo), else B (split[B] = 8: the nearer of the two);
    pos = floor(target - count(band)) + 2 clamped to 0..3."""
    kept = [b for b in range(16) if 16 * cnt[b] >= tgt16]
    b = max(kept) if kept else 0
    if kept and b < 15:
        d_hi, d_lo = 16 * cnt[b] - tgt16, tgt16 - 16 * cnt[b + 1]
        if 16 * d_lo < split[b] * (d_hi + d_lo):
            b += 1
    return b, min(3, max(0, (tgt16 - 16 * cnt[b]) // 16 + 2))


def counts(c):
    """The bands' counts at the VT that PRESET holds, each the floor of the ring's expected
    count (a count can come one edge from it, which table() covers by the neighbouring
    positions)."""
    vpre = FIT[c]["vt_pre"]
    return [math.floor(ring_f(c, b, vpre) * 64 / FREF / 16) for b in range(16)]


def readings(c, f):
    """(the count vectors the search can read for carrier f, the target): each count is the
    floor of its expected count or one more, by DIV's phase in the count's window; the band
    kept at the floor counts (B) and the one after it (B + 1) each either way, four vectors."""
    cnt, t16 = counts(c), target16(f)
    kept = [b for b in range(16) if 16 * cnt[b] >= t16]
    b = max(kept) if kept else 0
    out = []
    for e0 in (0, 1):
        for e1 in ((0, 1) if b < 15 else (0,)):
            v = list(cnt)
            v[b] += e0
            if b < 15:
                v[b + 1] += e1
            out.append(v)
    return out, t16


def search(c, f, split=None):
    """(band, pos) as band_search picks them at corner c for carrier f, with the split table
    (the product's, split_table(), unless given)."""
    return pick(counts(c), target16(f), split_table() if split is None else split)


@functools.lru_cache(maxsize=None)
def locked_vt(c, band, f):
    lo, hi = 0.0, FIT[c]["vdd"]
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if ring_f(c, band, mid) < f else (lo, mid)
    return (lo + hi) / 2


@functools.lru_cache(maxsize=None)
def loop(c, f, band, trim, ks=1.0):
    """(bandwidth Hz, peaking dB) of the closed loop at carrier f in band at TRIM, the ring's
    gain scaled by ks."""
    fit = FIT[c]
    vt = locked_vt(c, band, f)
    icp = fit["scale"][trim] * fit["g"] * _grid(c, vt, fit["iup"]) * 1e-6
    c3 = (fit["c3"] + _grid(c, vt, fit["cvt"])) * 1e-12
    return linear.bw_peak(icp, ks * ring_kv(c, band, vt), f / FREF, fit["r1"], fit["c1"] * 1e-12,
                          fit["c2"] * 1e-12, fit["r3"], c3)


def ends(c, f, band, trim, ks=1.0):
    """loop() at both ends of the spread: the carrier f and f (1 - d)."""
    return [loop(c, x, band, trim, ks) for x in (f, f * (1 - DEPTH))]


def bw(c, f, band, trim):
    """The loop's bandwidth (Hz) alone, as loop() gives it."""
    return loop(c, f, band, trim)[0]


def recentre(c, f, b, p):
    """(band, pos) after seq's RECENTRE: when band b would lock above vtmon's CHI (0.75 V at
    VDD 1.2 V), one band faster at position 0; below CLO (0.45 V), one band slower at
    position 3."""
    vt = locked_vt(c, b, f) * 1.2 / FIT[c]["vdd"]
    if vt > 0.75 and b > 0:
        return b - 1, 0
    if vt < 0.45 and b < 15:
        return b + 1, 3
    return b, p


def place(c, f, split=None):
    """(band, pos) where the loop locks: band_search's, then seq's RECENTRE."""
    return recentre(c, f, *search(c, f, split))


def places(c, f, split=None):
    """The (band, pos) where the loop can lock for carrier f, over readings()."""
    sp = split_table() if split is None else split
    vs, t16 = readings(c, f)
    return sorted({recentre(c, f, *pick(v, t16, sp)) for v in vs})


@functools.lru_cache(maxsize=None)
def gain(c, band, f):
    """The ring's gain (Hz/V) where band locks for carrier f, the lower of the two ends of the
    spread (f and f (1 - d))."""
    return min(ring_kv(c, band, locked_vt(c, band, x)) for x in (f, f * (1 - DEPTH)))


SPLIT_CARRIERS = CARRIERS
# a split whose worst case keeps this share of the better band's gain is as good as any: then
# the fewest RECENTREs and the split nearest 8, where the loop locks nearest the window's centre
# and vtmon's drift flags (LO, HI) leave the most room either way; the table's code in each
# entry makes up the rest
GAIN_KEEP = 0.8


@functools.lru_cache(maxsize=None)
def split_table():
    """band_search's split by boundary (B, B + 1), in 1/16 of the way from count(B + 1) up to
    count(B) (pick()): for each boundary, over the corners and carriers (0.5 MHz steps) whose
    target lies between the two bands' counts, the split whose worst case (over the counts that
    the search can read there, readings()) keeps the most of the ring's gain, up to GAIN_KEEP,
    where the gain is the lower of the two ends of the spread in the band that the loop locks
    in (the search's choice, then RECENTRE) over the higher of the two bands' own; among equals
    (to 1%), the one with the fewest RECENTREs (each costs a relock), then the one nearest 8
    (the nearer band by count). Boundaries that no carrier meets: 8."""
    cases = {}
    for c in FIT:
        for f in SPLIT_CARRIERS:
            vs, t16 = readings(c, f)
            for v in vs:
                kept = [b for b in range(16) if 16 * v[b] >= t16]
                if kept and max(kept) < 15:
                    b = max(kept)
                    best = max(gain(c, b, f), gain(c, b + 1, f))
                    cases.setdefault(b, []).append((c, f, v, t16, best))
    split = [8] * 16
    for b, cs in cases.items():
        def key(sp):
            tab = [8] * 16
            tab[b] = sp
            got = [pick(v, t16, tab) for _, _, v, t16, _ in cs]
            fin = [recentre(c, f, *g)[0] for g, (c, f, _, _, _) in zip(got, cs)]
            worst = min(gain(c, x, f) / best for x, (c, f, _, _, best) in zip(fin, cs))
            # the worst case's gain (to 1%) up to GAIN_KEEP, then fewest RECENTREs, then
            # nearest 8
            return (-min(round(worst, 2), GAIN_KEEP), sum(x != g[0] for x, g in zip(fin, got)),
                    abs(sp - 8))
        split[b] = min(range(16), key=key)
    return tuple(split)


def cases():
    """{(band, pos): [(corner, f), ...]} over the corners, the carrier sweep and the counts
    that the search can read there (places())."""
    out = {}
    for c in FIT:
        for f in CARRIERS:
            for bp in places(c, f):
                out.setdefault(bp, []).append((c, f))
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


# the transistor ring's local gain (over +-25 mV) against the fit's at the locked VT: within
# 8% at bench model's band-edge runs at the five corners (hand runs, 2026-12-23; the varactor
# segments leave ripples in the gain that the fit's cubic smooths), so each case must also keep
# the rows' limits with the gain 8% either side of the fit's
KV_SPREAD = (0.92, 1.08)


def over_limits(bw, pk):
    """0 inside the rows' limits (bw_low, bw_high, peaking), else 1 plus how far outside (the
    log of the ratio to the limit, and the peaking's excess in dB): any case outside them is
    worse than any inside."""
    x = max(math.log(BW_MIN / bw), math.log(bw / BW_MAX), pk - PK_MAX)
    return 0.0 if x <= 0 else 1.0 + x


def best_code(cs):
    """The code whose worst case lies least far outside BW_BAND and PK_AIM (cost) at the fitted
    gain, and inside the rows' limits at KV_SPREAD (over_limits); ties: nearest BW_TARGET."""
    def key(t):
        xs = [x for (c, f, b) in cs for x in ends(c, f, b, t)]
        vs = [x for (c, f, b) in cs for ks in KV_SPREAD for x in ends(c, f, b, t, ks)]
        return (max(max(cost(bw, pk) for bw, pk in xs), max(over_limits(*v) for v in vs)),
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


def package_split(text):
    """SEARCH_SPLIT as a tuple of 16 splits, from trim_pkg.sv's text (the product's)."""
    m = re.search(r"SEARCH_SPLIT\s*=\s*64'h([0-9a-fA-F]{16})\s*;", text)
    if not m:
        raise ValueError("the package holds no 64-bit SEARCH_SPLIT")
    v = int(m.group(1), 16)
    return tuple((v >> (4 * b)) & 0xF for b in range(16))


def split_word(split):
    """The 64-bit SEARCH_SPLIT: boundary B's split at bits 4 B + 3 .. 4 B."""
    v = 0
    for b, x in enumerate(split):
        if not 0 <= x <= 15:
            raise ValueError(f"split {x} at boundary {b}: not a 4-bit value")
        v |= x << (4 * b)
    return v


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
        sweep = [x for f in CARRIERS for b, p in places(c, f) for x in ends(c, f, b, tab[b][p])]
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
    split = split_table()
    splits = " ".join(f"{b}/{b + 1}: {x}" for b, x in enumerate(split[:15]))
    ests = "\n".join(
        f"//   {c:7s} {lo:.2f} to {hi:.2f} MHz, peaking {pk:.2f} dB; " + ", ".join(
            f"band {b} pos {p} TRIM {t} {x:.2f} MHz {k:.2f} dB" for (b, p, t, x, k) in three)
        for c, (lo, hi, pk, three) in est.items())
    text = f"""// trim_pkg: the TRIM table's reset values for regs (read by cp_trim), and band_search's
// split between two bands.
// GENERATED by rtl/trim_table.py: edit that script, not this file.
// SEARCH_SPLIT, by boundary B/B+1 (in 1/16 of the way from count(B + 1) up to count(B);
// 8: the nearer band by count): the split whose worst case over bench model's fits at the
// five corners, their carriers of 2.80 to 2.99 GHz and the counts the search can read keeps
// the most of the ring's gain where the loop locks, then needs the fewest RECENTREs:
//   {splits}
// Entry (band, pos) = the code that keeps the loop's bandwidth within {BW_BAND[0] / 1e6:.1f} to
// {BW_BAND[1] / 1e6:.1f} MHz with peaking at most {PK_AIM:.1f} dB (or least far outside) where bench model's fits at tt,
// ss_hot, ff_cold, ss_cold and ff_hot put that band and position on a carrier of 2.80 to
// 2.99 GHz (* : reached by none of them, interpolated along the band).
//   TRIM by position 0 1 2 3:
{rows}
// The estimate by corner over 2.80 to 2.99 GHz (0.5 MHz steps, every count the search can
// read, both ends of the spread), and at 2.815, 2.960 and 2.990 GHz (the floor counts, the
// carrier; the linear loop on the fits, not a loop run):
{ests}

`timescale 1ns / 1ps

package trim_pkg;
  // each is read by one module (regs, sculpt_logic): a lint of either alone sees the other unused
  /* verilator lint_off UNUSEDPARAM */
  localparam logic [255:0] TRIM_DEFAULT = 256'h{word(tab):064x};
  localparam logic [63:0]  SEARCH_SPLIT = 64'h{split_word(split):016x};
  /* verilator lint_on UNUSEDPARAM */
endpackage
"""
    out = Path(__file__).resolve().parent / "trim_pkg.sv"
    out.write_text(text)


if __name__ == "__main__":
    main()
