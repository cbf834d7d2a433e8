"""Writes rtl/trim_pkg.sv: the TRIM table's reset values (cp_trim), 16 bands x 4 positions.

The loop's bandwidth goes as Icp Kv R1 / N:  bw = k Icp Kv R1 / N.  What moves with the
corner at a given carrier is Kv (the ring's gain, f^2 |dT/dVT| at the locked VT: 384 to
514 MHz/V at 2.960 GHz over the five corners) and Icp R1 (the pump's current against the
filter's R1, 0.93 to 1.07 x tt's). Over the carrier range (2.80 to 2.99 GHz) the band that
reaches the carrier is a measure of the corner (bands 0 to 4 at ss, 6 and 7 at tt, 9 to 14 at
ff), and the position in the band (band_search's leftover count, 25 MHz a step) is a measure
of the locked VT, on which Kv depends by up to 1.3 x within a band. So the table stays
indexed by (band, position), and each entry is the code that brings the bandwidth to
BW_TARGET where the five corners' rings put that band and position on a carrier:

  for each corner and each carrier f (2.80 to 2.99 GHz, 2.5 MHz steps): the band and position
  that band_search picks (counts at VT = VDD/2 less COUNT_OFFSET, the target at the
  spread's centre), moved by
  seq's RECENTRE when that band would lock above CHI or below CLO, the VT at which the band
  reaches f, Kv there, and bw(TRIM) = k Icp(1000) scale(TRIM) Kv R1 / N;
  entry (band, pos) = the code whose worst (corner, carrier) case lies least far outside
  BW_BAND (4.4 to 4.8 MHz), measured as a fraction of the way to the limit on that side
  (bw_low 3.0, bw_high 5.0 MHz); among equals, the one nearest BW_TARGET in ratio;
  an entry that no corner reaches is interpolated along the band at the same position.

The ring (ring.va's form: 1/f = (1 - w_b) ta(VT) + w_b tb(VT), ta and tb linear between nine
VT points from 0 to VDD), the pump (Icp at TRIM 1000 and each code's scale) and R1 are bench
model's fit at each corner (model/fit.py's ring, pump and filter fits, hand runs on the
schematic netlists netlisted at 04:34 UTC, 2026-12-21); k is the linear-deck bandwidth over
Icp Kv R1 / N at the three carriers in bench model's hand runs on the netlists of 02:48 UTC
(0.227 to 0.235; 0.2318 to 0.2338 at tt on those of 04:34). The output prints, for each corner, the bandwidth that this
estimate gives over the carrier sweep: an estimate from the model's fit, not a run of the
loop.

Run: make rtl-trim (python3 rtl/trim_table.py). The output says it is generated.
"""
import math
from pathlib import Path

BW_TARGET = 4.6e6            # Hz: the middle of BW_BAND
BW_BAND = (4.4e6, 4.8e6)     # Hz: the band the table aims for
BW_MIN, BW_MAX = 3.0e6, 5.0e6  # Hz: bw_low and bw_high (signoff/sculptspread.limits.toml)
FREF = 100e6        # Hz
DEPTH = 328 / 65536  # SSC's reset depth (regs): the search's target is N (1 - d/2)
CARRIERS = [2.80e9 + 2.5e6 * i for i in range(77)]   # 2.800 to 2.990 GHz
# the search's counts in bench model's runs lie 2 below f x 40 ns at VT = VDD/2: the
# positions that the runs at tt (2.815, 2.960 GHz) and ff_cold (all three carriers) took,
# on the netlists of 04:34 UTC, need 2 (and are not met by 0 or 1)
COUNT_OFFSET = 2

# bench model's fit by corner: VDD (V), R1 (Ohm), Icp at TRIM 1000 (uA), k, ring ta and tb
# (ps, at VT = VDD i / 8), band weights w, the pump's scale by TRIM (over TRIM 1000's)
FIT = {
    "tt": dict(
        vdd=1.20, r1=9000, icp=128.93, k=0.2343,
        ta=[289.55, 288.29, 285.25, 277.00, 267.31, 259.22, 256.37, 255.95, 255.59],
        tb=[473.05, 471.75, 468.55, 459.73, 449.51, 440.94, 438.14, 437.74, 437.34],
        w=[0.0000, 0.0605, 0.1224, 0.1854, 0.2495, 0.3147, 0.3805, 0.4472, 0.5146, 0.5826, 0.6511, 0.7200, 0.7894, 0.8592, 0.9295, 1.0000],
        scale=[0.6996, 0.7321, 0.7659, 0.8011, 0.8376, 0.8757, 0.9154, 0.9568, 1.0000, 1.0452, 1.0925, 1.1421, 1.1942, 1.2489, 1.3064, 1.3670]),
    "ss_hot": dict(
        vdd=1.14, r1=13405, icp=83.58, k=0.2352,
        ta=[353.87, 352.06, 348.01, 339.21, 329.06, 321.05, 318.09, 317.60, 317.26],
        tb=[575.27, 573.37, 569.05, 559.51, 548.62, 540.05, 537.09, 536.60, 536.25],
        w=[0.0000, 0.0592, 0.1199, 0.1821, 0.2456, 0.3102, 0.3760, 0.4426, 0.5102, 0.5783, 0.6473, 0.7169, 0.7870, 0.8576, 0.9286, 1.0000],
        scale=[0.7024, 0.7347, 0.7682, 0.8030, 0.8393, 0.8770, 0.9162, 0.9572, 1.0000, 1.0447, 1.0915, 1.1405, 1.1920, 1.2460, 1.3028, 1.3627]),
    "ff_cold": dict(
        vdd=1.26, r1=6144, icp=195.92, k=0.2273,
        ta=[236.94, 236.17, 234.35, 227.57, 218.56, 210.43, 206.68, 206.26, 205.87],
        tb=[384.39, 383.55, 381.71, 374.45, 364.96, 356.35, 352.56, 352.13, 351.68],
        w=[0.0000, 0.0608, 0.1228, 0.1860, 0.2502, 0.3152, 0.3812, 0.4479, 0.5154, 0.5833, 0.6517, 0.7206, 0.7899, 0.8597, 0.9297, 1.0000],
        scale=[0.6982, 0.7309, 0.7648, 0.8001, 0.8368, 0.8751, 0.9149, 0.9565, 1.0000, 1.0455, 1.0930, 1.1429, 1.1952, 1.2502, 1.3081, 1.3690]),
    "ss_cold": dict(
        vdd=1.14, r1=8142, icp=133.73, k=0.2343,
        ta=[330.71, 328.73, 321.69, 310.97, 301.08, 295.90, 295.30, 294.96, 294.60],
        tb=[547.09, 545.02, 537.46, 526.10, 515.66, 510.35, 509.84, 509.48, 509.05],
        w=[0.0000, 0.0600, 0.1214, 0.1841, 0.2479, 0.3130, 0.3788, 0.4456, 0.5130, 0.5811, 0.6498, 0.7191, 0.7887, 0.8588, 0.9293, 1.0000],
        scale=[0.7021, 0.7344, 0.7680, 0.8028, 0.8391, 0.8769, 0.9162, 0.9572, 1.0000, 1.0447, 1.0915, 1.1406, 1.1920, 1.2459, 1.3027, 1.3624]),
    "ff_hot": dict(
        vdd=1.26, r1=10115, icp=122.69, k=0.2333,
        ta=[256.04, 255.12, 253.49, 249.49, 241.24, 232.64, 226.22, 224.44, 224.02],
        tb=[408.09, 407.10, 405.42, 401.19, 392.33, 383.13, 376.20, 374.40, 373.98],
        w=[0.0000, 0.0600, 0.1213, 0.1840, 0.2478, 0.3125, 0.3783, 0.4449, 0.5124, 0.5805, 0.6491, 0.7184, 0.7880, 0.8583, 0.9290, 1.0000],
        scale=[0.6993, 0.7318, 0.7656, 0.8008, 0.8374, 0.8755, 0.9152, 0.9567, 1.0000, 1.0453, 1.0927, 1.1425, 1.1947, 1.2495, 1.3072, 1.3681]),
}


def ring_f(c, band, vt):
    """f (Hz) of ring.va's form at (band, VT)."""
    fit = FIT[c]
    x = min(max(vt / (fit["vdd"] / 8), 0.0), 8.0)
    i = min(int(x), 7)
    u = x - i
    ta = fit["ta"][i] + u * (fit["ta"][i + 1] - fit["ta"][i])
    tb = fit["tb"][i] + u * (fit["tb"][i + 1] - fit["tb"][i])
    w = fit["w"][band]
    return 1e12 / ((1 - w) * ta + w * tb)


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


def bw(c, f, band, trim):
    """The loop's bandwidth estimate (Hz) at carrier f in band at TRIM."""
    fit = FIT[c]
    kv = ring_kv(c, band, locked_vt(c, band, f))
    return fit["k"] * fit["icp"] * 1e-6 * fit["scale"][trim] * kv * fit["r1"] / (f / FREF)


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


def cost(x):
    """How far a bandwidth x lies outside BW_BAND, as a fraction of the way to the limit on
    that side (bw_low 3.0, bw_high 5.0 MHz): 0 inside the band, 1 at the limit."""
    lo, hi = BW_BAND
    if x > hi:
        return math.log(x / hi) / math.log(BW_MAX / hi)
    if x < lo:
        return math.log(lo / x) / math.log(lo / BW_MIN)
    return 0.0


def best_code(cs):
    """The code whose worst case lies least far outside BW_BAND; ties: nearest BW_TARGET."""
    def key(t):
        xs = [bw(c, f, b, t) for (c, f, b) in cs]
        return (max(cost(x) for x in xs), max(abs(math.log(x / BW_TARGET)) for x in xs))
    return min(range(16), key=key)


def table():
    """[band][pos] -> TRIM code; the second list says which entries were interpolated."""
    cs = cases()
    tab = [[None] * 4 for _ in range(16)]
    for (b, p), lst in cs.items():
        tab[b][p] = best_code([(c, f, b) for (c, f) in lst])
    filled = [[tab[b][p] is None for p in range(4)] for b in range(16)]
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


# entries set from bench model's loop runs (linear deck at the lock VT the run reached), which
# the estimate above misplaces where the ring's period against VT bends: the code that puts
# each run's bandwidth nearest BW_TARGET, scaled by the pump's fitted scale from the run's code
# (hand runs on the netlists of 04:34 UTC, 2026-12-21; tt: 2.960 GHz needs 5 and 2.990 GHz
# needs 9 in the same entry, and 6 keeps both within 4.0 to 4.8 MHz)
RUN_CODES = {
    (6, 3): 6,   # tt 2.960 GHz: 5.486 MHz at TRIM 9; tt 2.990 GHz: 4.674 MHz at TRIM 9
    (4, 3): 3,   # ss_cold 2.815 GHz: 7.793 MHz at TRIM 15
    (3, 3): 5,   # ss_cold 2.960 GHz: 7.238 MHz at TRIM 15
    (2, 1): 1,   # ss_cold 2.990 GHz: 5.469 MHz at TRIM 5
}


def table_with_runs():
    """table(), with RUN_CODES put in."""
    tab, filled = table()
    for (b, p), code in RUN_CODES.items():
        tab[b][p] = code
        filled[b][p] = False
    return tab, filled


def word(tab):
    """The 256-bit reset value: entry (band, pos) at bits 4 (4 band + pos) + 3 .. 4 (4 band + pos)."""
    v = 0
    for b in range(16):
        for p in range(4):
            v |= tab[b][p] << (4 * (4 * b + p))
    return v


def estimate(tab):
    """{corner: (bw min, bw max) in MHz over the carrier sweep, and at 2.815/2.960/2.990}."""
    out = {}
    for c in FIT:
        sweep = []
        for f in CARRIERS:
            b, p = place(c, f)
            sweep.append(bw(c, f, b, tab[b][p]) / 1e6)
        three = []
        for f in (2.815e9, 2.960e9, 2.990e9):
            b, p = place(c, f)
            three.append((b, p, tab[b][p], bw(c, f, b, tab[b][p]) / 1e6))
        out[c] = (min(sweep), max(sweep), three)
    return out


def main():
    tab, filled = table_with_runs()
    rows = "\n".join(
        f"//   band {b:2d}: " + " ".join(f"{tab[b][p]:2d}{'*' if filled[b][p] else '+' if (b, p) in RUN_CODES else ' '}"
                                       for p in range(4)) for b in range(16))
    est = estimate(tab)
    ests = "\n".join(
        f"//   {c:7s} {lo:.2f} to {hi:.2f} MHz; " + ", ".join(
            f"band {b} pos {p} TRIM {t} {x:.2f}" for (b, p, t, x) in three)
        for c, (lo, hi, three) in est.items())
    text = f"""// trim_pkg: the TRIM table's reset values for regs (read by cp_trim).
// GENERATED by rtl/trim_table.py: edit that script, not this file.
// Entry (band, pos) = the code that brings the loop's bandwidth nearest {BW_TARGET / 1e6:.1f} MHz where
// bench model's fits at tt, ss_hot, ff_cold, ss_cold and ff_hot put that band and position on
// a carrier of 2.80 to 2.99 GHz (* : reached by none of them, interpolated along the band;
// + : set from a loop run of bench model, RUN_CODES).
//   TRIM by position 0 1 2 3:
{rows}
// The estimate of the bandwidth by corner over 2.80 to 2.99 GHz, and at 2.815, 2.960 and
// 2.990 GHz (bw = k Icp Kv R1 / N on the fit; not a loop run):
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
