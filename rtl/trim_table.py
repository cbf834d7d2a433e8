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
over the corners, the carriers (0.5 MHz steps), the ring shifted by up to one count either way
(SHIFTS) and every count the search can read there (readings(): each count one edge up or not),
keeps the most of the ring's gain in the band the
loop locks in (after RECENTRE), up to GAIN_KEEP of the better band's; then the fewest
RECENTREs; then the split nearest 8 (the nearer band by count).

The table is indexed by (band, position), and each entry is the code that keeps the loop inside
BW_BAND with peaking at most PK_AIM where the five corners' rings put that band and position on
a carrier:

  for each corner, each carrier f (2.80 to 2.99 GHz, 0.5 MHz steps), the ring shifted by each
  of SHIFTS (-1 to +1 count in eighths: the counts' fractional parts fall anywhere) and each
  count the search can read: the band and position that band_search picks with the split (counts at the VT that
  PRESET holds in the search, the target at the spread's centre), moved by seq's RECENTRE when
  that band would lock above CHI or below CLO, the VT at which the band reaches f and f (1 - d)
  (both ends of the spread), and the closed loop there at each TRIM code; a case where an end
  band locks beyond CHI or CLO (beyond(): the ring's range, RECENTRE has no band to go to) is
  left out;
  entry (band, pos) = the code whose worst case, over the cases of that entry, keeping the
  rows' limits with the ring's gain 8%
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
the ring as the level loads it: the bias cell, the output buffer with its load and the level's
routes, model/fit.py's frame) in hand runs of its fit at the five corners on the schematic
netlists of 17:10 UTC, 2026-12-23, written here by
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
        vdd=1.20, vt_pre=0.5963, r1=9000, c1=29.999, c2=0.8025, r3=2000, c3=0.2013, g=0.8602,
        ta=[296.08, 295.64, 294.85, 293.57, 291.34, 287.13, 281.52, 275.65, 269.98, 264.72, 260.30, 257.74, 256.88, 256.62, 256.41, 256.18, 255.95],
        tb=[480.99, 480.63, 479.76, 478.44, 476.14, 471.70, 465.67, 459.57, 453.54, 448.08, 443.33, 440.74, 439.96, 439.71, 439.48, 439.24, 439.00],
        w=[0.0000, 0.0605, 0.1224, 0.1859, 0.2502, 0.3153, 0.3812, 0.4479, 0.5153, 0.5831, 0.6515, 0.7205, 0.7899, 0.8595, 0.9295, 1.0000],
        iup=[127.28, 127.27, 127.27, 127.26, 127.25, 127.24, 127.23, 127.21, 127.16, 127.07, 126.95, 126.78, 126.52, 125.90, 122.08, 97.17, -0.00],
        cvt=[1.125, 1.108, 1.088, 1.061, 1.020, 0.944, 0.828, 0.731, 0.617, 0.529, 0.434, 0.393, 0.385, 0.381, 0.377, 0.372, 0.368],
        scale=[0.6996, 0.7321, 0.7659, 0.8011, 0.8376, 0.8757, 0.9154, 0.9568, 1.0000, 1.0452, 1.0925, 1.1421, 1.1942, 1.2489, 1.3064, 1.3670]),
    "ss_hot": dict(
        vdd=1.14, vt_pre=0.5652, r1=13405, c1=19.795, c2=0.8714, r3=2977, c3=0.2193, g=0.8506,
        ta=[371.88, 370.98, 370.12, 368.33, 365.37, 360.55, 354.38, 347.99, 341.83, 336.28, 331.83, 329.31, 328.41, 328.07, 327.86, 327.65, 327.44],
        tb=[602.65, 602.23, 600.95, 599.08, 595.97, 590.85, 584.24, 577.46, 570.88, 565.01, 560.22, 557.57, 556.71, 556.37, 556.14, 555.92, 555.69],
        w=[0.0000, 0.0599, 0.1214, 0.1844, 0.2482, 0.3132, 0.3790, 0.4456, 0.5130, 0.5810, 0.6497, 0.7189, 0.7884, 0.8585, 0.9291, 1.0000],
        iup=[82.02, 82.02, 82.01, 82.01, 82.01, 82.00, 81.99, 81.98, 81.95, 81.90, 81.82, 81.71, 81.50, 80.77, 76.89, 58.64, -0.00],
        cvt=[1.098, 1.077, 1.052, 1.019, 0.971, 0.894, 0.791, 0.693, 0.593, 0.507, 0.431, 0.394, 0.384, 0.379, 0.375, 0.371, 0.367],
        scale=[0.7024, 0.7347, 0.7682, 0.8030, 0.8393, 0.8770, 0.9162, 0.9572, 1.0000, 1.0447, 1.0915, 1.1405, 1.1920, 1.2460, 1.3028, 1.3627]),
    "ff_cold": dict(
        vdd=1.26, vt_pre=0.6275, r1=6144, c1=42.127, c2=0.7336, r3=1366, c3=0.1834, g=0.8500,
        ta=[238.32, 237.90, 237.39, 236.64, 235.34, 232.43, 227.62, 222.44, 217.17, 212.28, 207.65, 204.49, 203.18, 202.86, 202.63, 202.38, 202.14],
        tb=[384.05, 383.44, 382.92, 382.12, 380.81, 377.76, 372.53, 367.13, 361.49, 356.39, 351.42, 348.05, 346.90, 346.58, 346.34, 346.08, 345.86],
        w=[0.0000, 0.0599, 0.1216, 0.1851, 0.2492, 0.3142, 0.3802, 0.4469, 0.5143, 0.5822, 0.6508, 0.7198, 0.7893, 0.8591, 0.9294, 1.0000],
        iup=[193.95, 193.94, 193.93, 193.91, 193.90, 193.88, 193.86, 193.81, 193.71, 193.55, 193.33, 193.04, 192.62, 191.75, 186.76, 152.02, -0.00],
        cvt=[1.177, 1.162, 1.146, 1.126, 1.096, 1.040, 0.916, 0.813, 0.692, 0.589, 0.483, 0.402, 0.392, 0.387, 0.382, 0.377, 0.372],
        scale=[0.6982, 0.7309, 0.7648, 0.8001, 0.8368, 0.8751, 0.9149, 0.9565, 1.0000, 1.0454, 1.0930, 1.1429, 1.1952, 1.2502, 1.3081, 1.3690]),
    "ss_cold": dict(
        vdd=1.14, vt_pre=0.5668, r1=8142, c1=32.970, c2=0.8710, r3=1808, c3=0.2192, g=0.9235,
        ta=[342.08, 341.57, 340.17, 337.28, 331.64, 325.23, 318.63, 312.46, 306.63, 302.17, 300.29, 299.91, 299.71, 299.52, 299.31, 299.09, 298.85],
        tb=[563.69, 563.34, 561.87, 558.92, 552.91, 546.07, 539.21, 532.66, 526.60, 521.78, 520.05, 519.69, 519.49, 519.27, 519.03, 518.77, 518.53],
        w=[0.0000, 0.0603, 0.1220, 0.1852, 0.2493, 0.3144, 0.3803, 0.4472, 0.5145, 0.5825, 0.6510, 0.7200, 0.7894, 0.8592, 0.9293, 1.0000],
        iup=[133.33, 133.31, 133.30, 133.29, 133.27, 133.26, 133.24, 133.22, 133.19, 133.14, 133.00, 132.78, 132.42, 131.73, 128.19, 102.40, 0.00],
        cvt=[1.071, 1.053, 1.028, 0.986, 0.891, 0.783, 0.687, 0.580, 0.496, 0.406, 0.391, 0.387, 0.383, 0.379, 0.375, 0.371, 0.367],
        scale=[0.7021, 0.7344, 0.7680, 0.8028, 0.8391, 0.8769, 0.9162, 0.9572, 1.0000, 1.0447, 1.0915, 1.1406, 1.1920, 1.2459, 1.3027, 1.3624]),
    "ff_hot": dict(
        vdd=1.26, vt_pre=0.6262, r1=10115, c1=27.033, c2=0.7340, r3=2249, c3=0.1835, g=0.8190,
        ta=[259.13, 258.71, 258.12, 257.36, 256.29, 254.62, 251.74, 247.28, 242.15, 236.94, 232.09, 227.72, 224.51, 222.88, 222.32, 222.03, 221.80],
        tb=[410.15, 409.63, 409.02, 408.22, 407.07, 405.32, 402.31, 397.51, 392.00, 386.47, 381.24, 376.59, 373.08, 371.44, 370.90, 370.62, 370.38],
        w=[0.0000, 0.0593, 0.1207, 0.1839, 0.2477, 0.3126, 0.3784, 0.4449, 0.5123, 0.5804, 0.6491, 0.7184, 0.7881, 0.8583, 0.9289, 1.0000],
        iup=[118.93, 118.94, 118.94, 118.94, 118.94, 118.94, 118.92, 118.88, 118.82, 118.74, 118.65, 118.52, 118.29, 117.45, 112.71, 87.93, -0.13],
        cvt=[1.216, 1.198, 1.179, 1.156, 1.128, 1.088, 1.024, 0.920, 0.805, 0.693, 0.584, 0.491, 0.415, 0.389, 0.381, 0.376, 0.371],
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
    for fn in (locked_vt, loops, gain, split_table):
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


# the ring shifted by u counts (a count is ~0.86% of f at 2.9 GHz): the fits' counts hold
# fractional parts of their own, which a ring a little slower or faster than the fit (its
# loads, the bias line's drift, the fit's error) moves anywhere. Each case is taken on the ring
# shifted by every SHIFTS value: the counts floor(s(u) x the fit's) and the loop locking where
# the shifted band reaches the carrier f, i.e. where the fitted band reaches f / s(u) (with the
# gain s(u) Kv and N = f / FREF the loop is the fitted ring's at f / s(u) exactly)
COUNT_NOM = 116                                    # 4 x 2.9 GHz / FREF
SHIFTS = tuple(k / 8 for k in range(-8, 9))        # -1 to +1 count in eighths
F_QUANT = 2.5e5                                    # f / s(u) rounded to this (Hz): ~0.5 mV of VT


def scale(u):
    """The ring's frequency scale for a shift of u counts."""
    return 1.0 + u / COUNT_NOM


def f_eff(f, u):
    """The carrier f on the ring shifted by u counts, as the fitted ring's carrier."""
    return f if u == 0 else round(f / scale(u) / F_QUANT) * F_QUANT


def counts(c, u=0.0):
    """The bands' counts at the VT that PRESET holds on the ring shifted by u counts, each the
    floor of the ring's expected count (a count can come one edge from it: readings())."""
    vpre = FIT[c]["vt_pre"]
    return [math.floor(scale(u) * ring_f(c, b, vpre) * 64 / FREF / 16) for b in range(16)]


def readings(c, f, u=0.0):
    """(the count vectors the search can read for carrier f on the ring shifted by u counts,
    the target): each count is the floor of its expected count or one more, by DIV's phase in
    the count's window; the band kept at the floor counts (B) and the one after it (B + 1)
    each either way, four vectors."""
    cnt, t16 = counts(c, u), target16(f)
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


def search(c, f, split=None, u=0.0):
    """(band, pos) as band_search picks them at corner c for carrier f on the ring shifted by
    u counts (the floor counts), with the split table (the product's, split_table(), unless
    given)."""
    return pick(counts(c, u), target16(f), split_table() if split is None else split)


@functools.lru_cache(maxsize=None)
def locked_vt(c, band, f):
    lo, hi = 0.0, FIT[c]["vdd"]
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if ring_f(c, band, mid) < f else (lo, mid)
    return (lo + hi) / 2


@functools.lru_cache(maxsize=None)
def loops(c, f, band, ks=1.0):
    """[(bandwidth Hz, peaking dB)] by TRIM code of the closed loop at carrier f in band, the
    ring's gain scaled by ks."""
    fit = FIT[c]
    vt = locked_vt(c, band, f)
    i_up = fit["g"] * _grid(c, vt, fit["iup"]) * 1e-6
    c3 = (fit["c3"] + _grid(c, vt, fit["cvt"])) * 1e-12
    return tuple(linear.bw_peaks([x * i_up for x in fit["scale"]], ks * ring_kv(c, band, vt),
                                 f / FREF, fit["r1"], fit["c1"] * 1e-12, fit["c2"] * 1e-12,
                                 fit["r3"], c3))


def loop(c, f, band, trim, ks=1.0):
    """(bandwidth Hz, peaking dB) of the closed loop at carrier f in band at TRIM, the ring's
    gain scaled by ks."""
    return loops(c, f, band, ks)[trim]


def ends(c, f, band, trim, ks=1.0):
    """loop() at both ends of the spread: the carrier f and f (1 - d)."""
    return [loop(c, x, band, trim, ks) for x in (f, f * (1 - DEPTH))]


def bw(c, f, band, trim):
    """The loop's bandwidth (Hz) alone, as loop() gives it."""
    return loop(c, f, band, trim)[0]


def recentre(c, f, b, p):
    """(band, pos) after seq's RECENTRE: when band b would lock above vtmon's CHI (0.75 V at
    VDD 1.2 V), one band faster at position 0; below CLO (0.45 V), one band slower at
    position 3 (f: the fitted ring's carrier, f_eff)."""
    vt = locked_vt(c, b, f) * 1.2 / FIT[c]["vdd"]
    if vt > 0.75 and b > 0:
        return b - 1, 0
    if vt < 0.45 and b < 15:
        return b + 1, 3
    return b, p


def beyond(c, f, b):
    """Band b is an end band (0, 15) that locks for carrier f (the fitted ring's) beyond
    vtmon's CHI (band 0) or CLO (band 15), where RECENTRE has no band to go to: the ring's
    range, not the search's choice (at ss_hot, 2.99 GHz on the ring one count slow: band 0 at
    0.72 V, where the gain has gone)."""
    vt = locked_vt(c, b, f) * 1.2 / FIT[c]["vdd"]
    return (b == 0 and vt > 0.75) or (b == 15 and vt < 0.45)


def place(c, f, split=None):
    """(band, pos) where the loop locks: band_search's, then seq's RECENTRE (the fit's ring,
    the floor counts)."""
    return recentre(c, f, *search(c, f, split))


def places(c, f, split=None, u=0.0):
    """The (band, pos) where the loop can lock for carrier f on the ring shifted by u counts,
    over readings()."""
    sp = split_table() if split is None else split
    vs, t16 = readings(c, f, u)
    return sorted({recentre(c, f_eff(f, u), *pick(v, t16, sp)) for v in vs})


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
        for f0 in SPLIT_CARRIERS:
            for u in SHIFTS:
                vs, t16 = readings(c, f0, u)
                f = f_eff(f0, u)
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
    """{(band, pos): [(corner, f), ...]} over the corners, the carrier sweep, the ring's
    SHIFTS and the counts that the search can read there (places(); f: the fitted ring's
    carrier, f_eff, each once)."""
    out = {}
    for c in FIT:
        for f in CARRIERS:
            for u in SHIFTS:
                for bp in places(c, f, u=u):
                    if not beyond(c, f_eff(f, u), bp[0]):
                        out.setdefault(bp, set()).add((c, f_eff(f, u)))
    return {k: sorted(v) for k, v in out.items()}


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
    cs = sorted(set(cs))
    fs = [(c, x, b) for (c, f, b) in cs for x in (f, f * (1 - DEPTH))]
    xs = [loops(c, x, b) for c, x, b in fs]
    vs = [loops(c, x, b, ks) for c, x, b in fs for ks in KV_SPREAD]

    def key(t):
        return (max(max(cost(*r[t]) for r in xs), max(over_limits(*r[t]) for r in vs)),
                max(abs(math.log(r[t][0] / BW_TARGET)) for r in xs))
    return min(range(16), key=key)


def table():
    """[band][pos] -> TRIM code; the second list says which entries were interpolated."""
    cs = cases()
    tab = [[None] * 4 for _ in range(16)]
    for b in range(16):
        for p in range(4):
            if (b, p) not in cs:
                continue
            # the entry's own cases: every count the search can read on the ring shifted by
            # up to one count either way (cases())
            lst = [(c, f, b) for (c, f) in cs[(b, p)]]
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


def package_table(text):
    """TRIM_DEFAULT as [band][pos] codes, from trim_pkg.sv's text (the product's)."""
    m = re.search(r"TRIM_DEFAULT\s*=\s*256'h([0-9a-fA-F]{64})\s*;", text)
    if not m:
        raise ValueError("the package holds no 256-bit TRIM_DEFAULT")
    v = int(m.group(1), 16)
    return [[(v >> (4 * (4 * b + q))) & 0xF for q in range(4)] for b in range(16)]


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
        sweep = [x for f in CARRIERS for u in SHIFTS for b, p in places(c, f, u=u)
                 if not beyond(c, f_eff(f, u), b) for x in ends(c, f_eff(f, u), b, tab[b][p])]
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
// five corners, their carriers of 2.80 to 2.99 GHz, the ring shifted by up to one count either
// way and the counts the search can read keeps
// the most of the ring's gain where the loop locks, then needs the fewest RECENTREs:
//   {splits}
// Entry (band, pos) = the code that keeps the loop's bandwidth within {BW_BAND[0] / 1e6:.1f} to
// {BW_BAND[1] / 1e6:.1f} MHz with peaking at most {PK_AIM:.1f} dB (or least far outside) where bench model's fits at tt,
// ss_hot, ff_cold, ss_cold and ff_hot, each shifted by up to one count either way, put that
// band and position on a carrier of 2.80 to 2.99 GHz (* : reached by none of them,
// interpolated along the band).
//   TRIM by position 0 1 2 3:
{rows}
// The estimate by corner over 2.80 to 2.99 GHz (0.5 MHz steps, the ring shifted by up to one
// count either way, every count the search can read, both ends of the spread; an end band
// beyond CHI or CLO left out), and at 2.815, 2.960 and 2.990 GHz (the fit's ring, the floor
// counts, the carrier; the linear loop on the fits, not a loop run):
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
