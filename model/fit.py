"""fit: every block of the loop measured on transistors at the corner, in this run.

Each function runs plain ngspice decks through the corner's header and the cells' netlist
(bench/spicelib.py) and returns the values the behavioural model takes; nothing is cached or
read from another bench's run. The names of the returned values are the model's parameters,
and each says the measure it came from.

  ring(...)    the ring as the level loads it (the bias cell making IT_RING and VCM, the output
               buffer with its load on P0/N0 and the level's routes, CKP/CKN loaded by the
               divider's clock input: _ring_frame); f(band, VT): bands 0 and 15 on a 17-point VT grid
               from 0 to VDD, every other band at VT = VDD/2, band 5 at 0.35 V and band 10
               at 0.85 V as a check of the
               fitted form 1/f = (1 - w_b) T0(VT) + w_b T15(VT) (model/ring.va; T0 and T15
               monotone cubics through the grid's points, model/curve.py); and the
               ring's tuning port as a load: C_VT(VT), the four stages' capacitance at VT
               (the varactors' channels) on the same grid, .ac at the balanced operating
               point at F_CVT (band-independent: the bank is on the outputs); and one point
               timed with the whole divider in place of CGCK (divider_check_pct)
  pump(...)    I_UP(VT), I_DN(VT), I_bleed(VT) over 0 to VDD at TRIM = 1000 (DC, switches
               held), the current into VT with PRESET on (switches off, UP on, DN on) and the
               VT that PRESET holds, and each TRIM code's current over TRIM = 1000's at
               VT = VDD/2
  pump_filter  the same detector and pump with VT on the lpf cell and the ring's tuning-port
               load (bench detpump's filter_pump): the zero-charge offset and the slope of
               charge per cycle there; pump_gain turns them into a gain g on I_UP and I_DN and
               a scale on the bleed (the loop's pump is the DC tables times these)
  detector(..) overlap (both outputs high for simultaneous edges) and blind time (the
               shortest delay after the lagging edge at which a new leading edge still
               counts), by bench detpump's own decks and measurement
  lpf(...)     R1 C1 at each RCODE (VT = VDD/2), the code nearest 270 ns, and at that code
               R1, C1, C2, C3; R3 and R_rep (DC); C1's fixed part and each bit's segment
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import spicelib as sl  # noqa: E402
import curve  # noqa: E402
import detpump  # noqa: E402
import lpf as lpfbench  # noqa: E402
import osc  # noqa: E402  (the ring's deck: bench osc's frame)

RING = ROOT / "spice" / "ring.spice"
# VT grid points, 0 to VDD (ring.va): VDD/16 apart, so the cubic holds the bend of the ring's
# curve where its gain falls three- to fivefold within 0.1 V (above 0.6 V at ss_cold: on nine
# points the fitted gain there erred by up to 17%, notes/search-band-edge.md)
GRID = 17
CHECK = [(5, 0.35), (10, 0.85)]
# ring decks: each point one transient from its operating point, kicked at t = 0; rising
# crossings 3, 5 and 7 of P0 - N0 counted from one fast period after the kick (the kick
# itself crosses zero up to three times in its first 0.2 ns: band 15 at VT 0.75 V, tt), so
# the first is about four cycles after the kick (the period settles to 0.1% within 4 cycles:
# bench osc's note); the two 2-cycle windows must agree to SETTLE_TOL
RISE = (3, 5, 7)
SETTLE_TOL = 0.003
PTS_CYCLE = 40                 # at 1.35 x the nominal f: > 50 a cycle at the nominal f
# every later point of a deck is timed from the point before it (its measured period, scaled
# by the nominal ratio of the two bands): 50 steps a period (the rule for frequency), and a run
# to ADAPT_ROOM x (7 + ADAPT_TAIL) estimated periods after the wait. Crossing 7 comes at most
# ~7.1 periods after the wait (the kick's phase), so a period up to ~20% longer than the
# estimate still reaches it (adjacent points differ by under 8% at any corner, the check
# points included, and the nominal band ratio errs by ~3%; at tt and ss_cold every point's
# period was 0.96 to 1.05 of its estimate). The tail was 1.5 periods: crossing 7 then came at
# most 0.745 of the way through each run, and the rest was simulated for nothing. A run that
# falls short fails its measurement and the fit, never passes. The time points before the
# run's end do not depend on its length: the crossings of every point came out byte-identical
# to the longer runs' at tt and ss_cold (notes/model-cpu.md).
ADAPT_PTS = 50
ADAPT_ROOM = 1.15
ADAPT_TAIL = 0.5
F0, K = 3.70e9, 0.0455         # nominal f(b) = F0 / (1 + K b) at tt, VT 0.6 V (bench osc)
# the tuning port's capacitance: .ac at the ring's balanced operating point, at a frequency
# inside the loop's bandwidth (the varactor gates' bias network makes it fall slowly with
# frequency: 1.11 pF at 1 MHz, 0.95 pF at 10 MHz, tt, VT 0.3 V). A hand run at tt, band 8,
# VT 0.60 to 0.62 V over 50 ns with the ring oscillating gave 0.64 pF against 0.61 pF here.
F_CVT = 4e6
TAU_CAL = 270e-9               # R1 C1 that RC calibration aims at (architecture: 9 kOhm 30 pF)


def _f_nom(band):
    return F0 / (1 + K * band)


def _bits(word, vdd):
    return [vdd if (word >> k) & 1 else 0.0 for k in (3, 2, 1, 0)]


# the ring's loads as the level puts them (spice/sculptspread.spice): the output buffer on P0/N0
# with the serializer's input on CKOUTP/CKOUTN (2 x 60 fF at the end of a 200 um line, a pi
# model, as bench loop's whole deck), the level's routes on P0, N0 and the bias lines, and the
# divider's clock input on CKP/CKN as bench osc puts it (osc.CGCK, cell 1's clock gates).
# Bench osc's frame alone (15 fF on P0/N0 for the buffer, no routes) ran the ring 0.66% faster
# than this at ss_cold, band 3, VT 0.60 V. The divider itself in place of CGCK moved f by under
# 0.01% there at 2.5 times the CPU, so the fit keeps CGCK, and each fit times one point both ways
# as a check (LEVEL_CHECK; notes/search-count-high.md)
DIVIDER = ROOT / "spice" / "divider.spice"
P_FIT = 13                     # the divider's word in the check: ratio 29 (carriers' 28.2 to 29.9)
LEVEL_LOADS = [
    "Cw_p0 p0 0 10f", "Cw_n0 n0 0 10f", "Cw_vtr vt 0 10f", "Cw_vcm vcm 0 20f",
    "Cw_itr itr 0 20f", "Cw_itc itc 0 20f", "Cw_itb itb 0 20f",
    "XOB p0 n0 ckoutp ckoutn itb vcc 0 outbuf",
    "Cl1p ckoutp 0 20f", "Rlp ckoutp ckp_far 10", "Cl2p ckp_far 0 80f",
    "Cl1n ckoutn 0 20f", "Rln ckoutn ckn_far 10", "Cl2n ckn_far 0 80f",
]
LEVEL_CHECK = (3, 0.6)         # (band, VT as a share of VDD) timed with the divider as well


def _ring_frame(hdr, net, c, band, vt, divider=False):
    """The ring as the level loads it: bench osc's frame (osc.frame: the bias cell in the deck
    making IT_RING, IT_CML, IT_BUF and VCM, the start-up kick into P0) with the output buffer
    and the routes of LEVEL_LOADS in place of its CBUF. divider: the divider (spice/divider.spice,
    word P_FIT) in place of CGCK on CKP/CKN, on its own supply rising from 0 in 0.2 ns (its CML
    latch loop has a balanced DC solution that the operating point does not leave, bench div)."""
    lines = [ln for ln in osc.frame(hdr, net, c, band, vt)
             if not ln.startswith("CBUF") and not (divider and ln.startswith("CCK"))]
    if divider:
        pin = [c["vdd"] if (P_FIT >> k) & 1 else 0.0 for k in (3, 2, 1, 0)]
        lines += [f".include {DIVIDER}", f"VDDD vddd 0 pwl(0 0 0.2n {c['vdd']})",
                  "XD ckp ckn pin3 pin2 pin1 pin0 div itc vddd 0 divider", "Cw_div div 0 20f"]
        lines += [f"VPIN{k} pin{k} 0 {v}" for k, v in zip((3, 2, 1, 0), pin)]
    return lines + LEVEL_LOADS


def _ring_deck(hdr, net, points, c, divider=False):
    lines = ["* model fit: ring f(band, VT) (model/fit.py), the ring as the level loads it"]
    lines += _ring_frame(hdr, net, c, points[0][0], 0.6, divider)
    lines += [
        "* no KLU: ~17% less CPU, but singular-matrix warnings at ss_cold (notes/model-klu.md)",
        ".control", "set num_threads=1",
    ]
    for i, (band, vt) in enumerate(points):
        for name, v in zip(("vb3", "vb2", "vb1", "vb0"), _bits(band, c["vdd"])):
            lines.append(f"alter {name} dc={v}")
        if i == 0:
            # the deck's first point: from the nominal f, with room for the slowest corner
            step = 1.0 / (PTS_CYCLE * 1.35 * _f_nom(band))
            td = 1.0 / (1.35 * _f_nom(band))   # the kick's own crossings come before this
            tstop = td + (RISE[-1] + 1.5) / (0.7 * _f_nom(band))
            lines += [f"set stepv = {step:.4g}", f"set tdv = {td:.4g}", f"set tstopv = {tstop:.4g}"]
        lines += [
            f"alter vvt dc={vt}",
            "tran $stepv $tstopv 0 $stepv",
            "let d = v(p0) - v(n0)",
            f"meas tran ta when d=0 rise={RISE[0]} td=$tdv",
            f"meas tran tb when d=0 rise={RISE[1]} td=$tdv",
            f"meas tran tc when d=0 rise={RISE[2]} td=$tdv",
            "meas tran dmax max d from=$&ta to=$&tc",
            f"echo pt {i} $&ta $&tb $&tc $&dmax",
        ]
        if i + 1 < len(points):
            # the next point's run from this one's measured period, scaled by the nominal
            # ratio of the two bands: ADAPT_PTS steps a period, and ADAPT_ROOM x the time
            # that the kick, the wait and the last crossing take at that period
            nb = points[i + 1][0]
            ratio = _f_nom(band) / _f_nom(nb)
            lines += [
                f"let per = (tc - ta) / {RISE[2] - RISE[0]} * {ratio:.6f}",
                f"let stepv = per / {ADAPT_PTS}",
                "let tdv = 0.75 * per",
                f"let tstopv = tdv + {RISE[-1] + ADAPT_TAIL} * per * {ADAPT_ROOM}",
                'set stepv = "$&stepv"', 'set tdv = "$&tdv"', 'set tstopv = "$&tstopv"',
            ]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _cvt_deck(hdr, net, grid, c):
    """The ring as _ring_frame stands it at band 8, unkicked, VT an .ac source."""
    lines = ["* model fit: the ring's tuning-port capacitance C_VT(VT) (model/fit.py)"]
    for ln in _ring_frame(hdr, net, c, 8, 0.6):
        if ln.startswith("VVT "):
            ln = "VVT vt 0 0.6 ac 1"
        elif ln.startswith("IKICK") or "kick" in ln:
            continue
        lines.append(ln)
    lines += [".control", "set num_threads=1"]
    for i, v in enumerate(grid):
        lines += [f"alter vvt dc={v}", f"ac lin 1 {F_CVT:.6g} {F_CVT:.6g}",
                  f"let cvt = -imag(i(vvt)) / ({2 * np.pi * F_CVT:.9g})",
                  f"echo cvt {i} $&cvt", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def cvt_parse(out, n):
    """C_VT (F) per grid point from the deck's `cvt` lines; each must be there and positive."""
    res = {}
    for line in out.splitlines():
        f = line.split()
        if len(f) == 3 and f[0] == "cvt":
            try:
                res[int(f[1])] = float(f[2])
            except ValueError:
                raise sl.BenchError(f"ring C_VT: unparsed line: {line}")
    if sorted(res) != list(range(n)):
        raise sl.BenchError(f"ring C_VT: {n - len(res)} grid points have no result")
    c = [res[i] for i in range(n)]
    if not all(0 < x < 1e-10 for x in c):
        raise sl.BenchError(f"ring C_VT out of range: {c}")
    return c


def _pt_lines(out):
    """{index: (ta, tb, tc, dmax)} from a ring deck's `pt` lines (a point whose measures failed
    has a short line and is left out)."""
    res = {}
    for line in out.splitlines():
        f = line.split()
        if len(f) == 6 and f[0] == "pt":
            try:
                res[int(f[1])] = tuple(map(float, f[2:]))
            except ValueError:
                raise sl.BenchError(f"ring: unparsed line: {line}")
    return res


def ring_parse(out, points):
    """f (Hz) per point from the deck's `pt` lines; each must be there, settled and swinging."""
    res = _pt_lines(out)
    freqs = []
    for i, (band, vt) in enumerate(points):
        if i not in res:
            raise sl.BenchError(f"ring band {band} VT {vt}: no measurement line")
        ta, tb, tc, dmax = res[i]
        if not 0 < ta < tb < tc:
            raise sl.BenchError(f"ring band {band} VT {vt}: crossings out of order")
        n1, n2 = RISE[1] - RISE[0], RISE[2] - RISE[1]
        f1, f2 = n1 / (tb - ta), n2 / (tc - tb)
        if abs(f1 - f2) > SETTLE_TOL * f2:
            raise sl.BenchError(f"ring band {band} VT {vt}: not settled "
                                f"({f1:.5g} against {f2:.5g} Hz)")
        if dmax < 0.1:
            raise sl.BenchError(f"ring band {band} VT {vt}: swing {dmax:.3g} V too small")
        freqs.append((n1 + n2) / (tc - ta))
    return freqs


def ring_points(wd, name, hdr, net, points, c, timeout=1800, divider=False):
    """f (Hz) of each (band, VT) point, in one deck. A transient that stops at its first step
    ("Timestep too small" a few fs after the operating point: band 0 at VT 0.071 V at ss_hot
    when another point ran before it in the deck, though it runs as a deck's first point) is
    run again, with the points after it, in a fresh deck that starts with it; each such rerun is
    printed. A deck whose first point fails, or any other failure, is the fit's."""
    freqs, rest, k = [], list(points), 0
    while rest:
        deck = name if k == 0 else f"{name}_again{k}"
        try:
            freqs += ring_parse(sl.run(wd, deck, _ring_deck(hdr, net, rest, c, divider),
                                       timeout=timeout), rest)
            return freqs
        except sl.BenchError:
            log = Path(wd) / f"{deck}.log"
            out = log.read_text() if log.exists() else ""
            got = _pt_lines(out)
            n = 0
            while n in got:
                n += 1
            if "Timestep too small" not in out or n == 0:
                raise
            freqs += ring_parse(out, rest[:n])
            print(f"# ring fit: band {rest[n][0]} at VT {rest[n][1]} stopped at its first step "
                  f"in {deck}; run again first in a fresh deck", flush=True)
            rest, k = rest[n:], k + 1
    return freqs


def ring(wd, hdr, net, c):
    """The ring's fit: dict with dv, ta[GRID], tb[GRID] (periods, ps), w[16], the measured points
    and the check points' error of the fitted form (percent of f)."""
    vdd = c["vdd"]
    dv = vdd / (GRID - 1)
    vmid = round(vdd / 2, 6)
    grid = [round(k * dv, 6) for k in range(GRID)]
    pts = [(0, v) for v in grid] + [(15, v) for v in grid]
    pts += [(b, vmid) for b in range(1, 15)] + CHECK
    # two decks, bands split so the run times are alike
    deck_a = [p for p in pts if p[0] in (0, 2, 4, 6, 8, 10, 12, 14)]
    deck_b = [p for p in pts if p not in deck_a]

    def one(job):
        name, p = job
        return p, ring_points(wd, name, hdr, net, p, c)

    f = {}
    with ThreadPoolExecutor(max_workers=sl.JOBS) as ex:
        for p, vals in ex.map(one, [("ring_a", deck_a), ("ring_b", deck_b)]):
            f.update(zip(p, vals))
    ta = [1e12 / f[(0, v)] for v in grid]
    tb = [1e12 / f[(15, v)] for v in grid]
    t0m, t15m = (curve.at(ta, curve.slopes(ta, dv), dv, vmid),
                 curve.at(tb, curve.slopes(tb, dv), dv, vmid))
    w = [0.0] + [float((1e12 / f[(b, vmid)] - t0m) / (t15m - t0m)) for b in range(1, 15)] + [1.0]
    fit = dict(dv=dv, ta=ta, tb=tb, w=w, points=f, grid=grid,
               ma=curve.slopes(ta, dv), mb=curve.slopes(tb, dv))
    err = []
    for b, v in CHECK:
        err.append(100 * (ring_f(fit, b, v) / f[(b, v)] - 1))
    fit["check_err_pct"] = err
    fit["cvt"] = cvt_parse(sl.run(wd, "ring_cvt", _cvt_deck(hdr, net, grid, c)), GRID)
    # the divider's own load against CGCK's: one point timed in this frame and with the divider
    # in the deck in place of CGCK (each a deck's first point, timed alike)
    bc, vc = LEVEL_CHECK[0], round(LEVEL_CHECK[1] * vdd, 6)
    f_cg, f_div = [ring_points(wd, f"ring_{k}", hdr, net, [(bc, vc)], c, divider=d)[0]
                   for k, d in (("cgck", False), ("divider", True))]
    fit["divider_check_pct"] = 100 * (f_cg / f_div - 1)
    return fit


def ring_cvt(fit, vt):
    """The ring's tuning-port capacitance (F) at VT, linear between the grid's points."""
    return float(np.interp(vt, fit["grid"], fit["cvt"]))


def ring_f(fit, band, vt):
    """f (Hz) of the fitted form at (band, VT): ring.va's equation, for the linear deck."""
    ta = curve.at(fit["ta"], fit["ma"], fit["dv"], vt)
    tb = curve.at(fit["tb"], fit["mb"], fit["dv"], vt)
    w = fit["w"][band]
    return 1e12 / ((1 - w) * ta + w * tb)


def ring_vt(fit, band, f):
    """The VT (V) at which the fitted form's band reaches f (bisection over the grid, 0 to
    VDD; held at an end when f lies beyond the band's reach)."""
    lo, hi = 0.0, fit["grid"][-1]
    for _ in range(50):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if ring_f(fit, band, mid) < f else (lo, mid)
    return (lo + hi) / 2


def ring_kv(fit, band, vt, dv=0.01):
    """dF/dVT (Hz/V) of the fitted form, by a centred difference."""
    return (ring_f(fit, band, vt + dv) - ring_f(fit, band, vt - dv)) / (2 * dv)


def _pump_deck(hdr, net, vdd):
    """bench detpump's pump core (bias, lpf for R_rep, cp_core) and cp_sw with held switches:
    DC sweeps of VT over 0 to VDD at TRIM 1000 (off, UP on, DN on), the same three with PRESET
    on (the current into VT while the band search holds it), then VT = VDD/2 with UP on
    at every TRIM code: four DC sweeps of TRIM1 and TRIM0 (each from 0 to VDD in one step),
    one for each TRIM3 TRIM2, so that each code's point starts from its neighbour's solution
    (a fresh operating point of this circuit takes ~700 Newton iterations, 1.3 s at tt)."""
    n = int(round(vdd / 0.025))
    sweep = f"dc VT 0 {vdd} {vdd / n}"
    lines = ["alter VUPG 0", f"alter VUPBG {vdd}", "alter VDNG 0", f"alter VDNBG {vdd}",
             sweep, "wrdata dc_off.dat i(VT)",
             f"alter VUPG {vdd}", "alter VUPBG 0", sweep, "wrdata dc_up.dat i(VT)",
             "alter VUPG 0", f"alter VUPBG {vdd}", f"alter VDNG {vdd}", "alter VDNBG 0",
             sweep, "wrdata dc_dn.dat i(VT)",
             # PRESET on (the band search's state): off, DN on, UP on
             f"alter VPRE {vdd}", "alter VDNG 0", f"alter VDNBG {vdd}",
             sweep, "wrdata dc_pre_off.dat i(VT)",
             f"alter VDNG {vdd}", "alter VDNBG 0", sweep, "wrdata dc_pre_dn.dat i(VT)",
             "alter VDNG 0", f"alter VDNBG {vdd}", f"alter VUPG {vdd}", "alter VUPBG 0",
             sweep, "wrdata dc_pre_up.dat i(VT)", "alter VPRE 0",
             f"alter VT dc={vdd / 2}"]
    for hi in range(4):
        b3, b2 = _bits(hi, vdd)[2:]
        lines += [f"alter VTR3 dc={b3}", f"alter VTR2 dc={b2}",
                  f"dc VTR0 0 {vdd} {vdd} VTR1 0 {vdd} {vdd}", f"wrdata trim_{hi}.dat i(VT)",
                  "destroy all"]
    body = "\n".join(lines)
    return f"""* model fit: pump currents against VT and TRIM (model/fit.py)
.include {hdr}
.include {net}
{detpump._pump_core(vdd)}XS UPG UPBG DNG DNBG VT DUMP IUP IDN VDD 0 cp_sw
VUPG UPG 0 0
VUPBG UPBG 0 {vdd}
VDNG DNG 0 0
VDNBG DNBG 0 {vdd}
VT VT 0 {vdd / 2}
.control
set num_threads=1
{body}
.endc
.end
"""


def trim_parse(path, hi):
    """The four UP currents (A) of one TRIM3 TRIM2 sweep (`hi`), codes 4 hi to 4 hi + 3 in
    order (TRIM0 the inner sweep); the file must hold exactly those four points."""
    codes = f"TRIM {4 * hi} to {4 * hi + 3}"
    if not Path(path).is_file():
        raise sl.BenchError(f"pump: {codes}: no {Path(path).name}")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise sl.BenchError(f"pump: {codes}: unparsed {Path(path).name}: {e}")
    if a.shape != (4, 2) or not np.all(np.isfinite(a)):
        raise sl.BenchError(f"pump: {codes}: {Path(path).name} holds {a.shape[0]} points of "
                            f"{a.shape[1] if a.ndim == 2 else 0} columns, 4 of 2 expected")
    return [float(x) for x in a[:, 1]]


PRESET_FLOOR = 1e-3     # of I_UP: the DC sweep's resolution of a difference of two currents


def resolved(di, i_ref, floor=PRESET_FLOOR):
    """di (A) with every value under floor x i_ref in size set to zero: each is the difference
    of two DC solutions of about i_ref, which the sweep does not resolve. Where PRESET turns the
    pump off, what is left of UP's and DN's effect is that noise (1e-10 A at tt, changing sign
    from point to point), which the model does not carry."""
    di = np.asarray(di, dtype=float)
    return np.where(np.abs(di) < floor * abs(float(i_ref)), 0.0, di)


def preset_vt(vt, i_off):
    """The VT at which the current into VT with PRESET on and the switches off is zero (the
    sweep's one falling crossing), linear between the sweep's points."""
    vt, i = np.asarray(vt, dtype=float), np.asarray(i_off, dtype=float)
    k = np.where((i[:-1] > 0) & (i[1:] <= 0))[0]
    if len(k) != 1:
        raise sl.BenchError(f"pump: PRESET on, the current into VT crosses zero {len(k)} times "
                            f"over 0 to VDD, once expected")
    k = int(k[0])
    return float(vt[k] + i[k] / (i[k] - i[k + 1]) * (vt[k + 1] - vt[k]))


def pump(wd, hdr, net, c):
    """I_UP(VT), I_DN(VT), I_bleed(VT) at TRIM = 1000 over 0 to VDD, the same with PRESET on
    (pre_off, pre_up, pre_dn) and the VT that PRESET holds (vt_preset), and the trim scale."""
    vdd = c["vdd"]
    vmid = vdd / 2
    for hi in range(4):
        (Path(wd) / f"trim_{hi}.dat").unlink(missing_ok=True)
    sl.run(wd, "pump_dc", _pump_deck(hdr, net, vdd))
    vt, i_off = detpump._read_dc(Path(wd) / "dc_off.dat")
    _, i_up = detpump._read_dc(Path(wd) / "dc_up.dat")
    _, i_dn = detpump._read_dc(Path(wd) / "dc_dn.dat")
    pre = {k: detpump._read_dc(Path(wd) / f"dc_pre_{k}.dat")[1] for k in ("off", "up", "dn")}
    ibleed = -i_off
    iup = i_up - i_off
    idn = -(i_dn - i_off)
    # each trim's UP current (with the bleed, which tracks trim: the ratio is the same)
    vals = []
    for hi in range(4):
        vals += trim_parse(Path(wd) / f"trim_{hi}.dat", hi)
    ref = vals[8]
    ib0 = float(np.interp(vmid, vt, ibleed))
    # the op with UP on gives I_UP - I_bleed, both set by the trim: scale against code 1000
    scale = [v / ref for v in vals]
    if not all(s > 0 for s in scale):
        raise sl.BenchError(f"pump: a trim code gives no UP current: {scale}")
    # PRESET on: the current into VT with the switches off (the preset's hold, and whatever of
    # the pump and bleed still reaches VT), and what UP or DN adds to it (zero where PRESET
    # turns the sources off); the VT that PRESET alone holds, where pre_off crosses zero
    pre_up = resolved(pre["up"] - pre["off"], np.interp(vmid, vt, iup))
    pre_dn = resolved(-(pre["dn"] - pre["off"]), np.interp(vmid, vt, iup))
    vt_pre = preset_vt(vt, pre["off"])
    return dict(vt=list(vt), iup=list(iup), idn=list(idn), ibleed=list(ibleed),
                pre_off=list(pre["off"]), pre_up=list(pre_up), pre_dn=list(pre_dn),
                vt_preset=vt_pre, trim_scale=scale, icp=0.5 * (np.interp(vmid, vt, iup) + np.interp(vmid, vt, idn)),
                bleed=ib0)


FILTER_VT = detpump.VT_HOLD   # the filter-loaded deck's start VT (0.6 V, as bench detpump)
T_REF = detpump.T_REF


def pump_filter(wd, hdr, net, c, ring_fit):
    """bench detpump's filter-loaded deck (detpump.filter_pump: the detector, the pump and the
    lpf cell with the ring's tuning-port capacitance C_VT(FILTER_VT) on VTR, net charge per
    cycle against DIV - REF through an ammeter, REF and DIV driven as the loop drives them:
    REF in 20 ps ramps, DIV the edge of the divider's last cell with its loads in the IP, so
    `net` must hold div23_tspc and p_latch), with its own cold start: the zero-charge offset
    and the slope there (icp_eff)."""
    return detpump.filter_pump(wd, hdr, net, ring_cvt(ring_fit, FILTER_VT), vt0=FILTER_VT,
                               name="filter_q", hint="")


def pump_gain(pump, fp, overlap, vt0=FILTER_VT, t_ref=T_REF):
    """The model's pump from the filter-loaded deck: a gain g on the DC tables I_UP and I_DN,
    and a scale s_b on the bleed, so that the model's slope and zero are the deck's.

    Near the zero DIV is later than REF (the bleed's offset), so with the model's detector UP
    is high for x + t_ov and DN for t_ov (x = DIV - REF, t_ov the overlap), and the model's
    net charge per cycle at VT0 is
        Q(x) = g [I_UP (x + t_ov) - I_DN t_ov] - s_b I_b T
    Its slope is g I_UP, so
        g   = icp_eff / I_UP(VT0)
    and its zero lands on x0 = zero_offset when
        s_b = g [I_UP x0 + (I_UP - I_DN) t_ov] / (I_b T),
    I_UP, I_DN and I_b the DC tables at VT0 (each without the bleed), T the reference period.
    Returns dict(gain=g, bleed_scale=s_b)."""
    if not all(k in pump for k in ("vt", "iup", "idn", "ibleed")) \
            or not all(k in fp for k in ("icp_eff_a", "zero_offset_s")):
        raise sl.BenchError("pump gain: the DC tables or the filter-loaded figures are missing")
    i_up = float(np.interp(vt0, pump["vt"], pump["iup"]))
    i_dn = float(np.interp(vt0, pump["vt"], pump["idn"]))
    i_b = float(np.interp(vt0, pump["vt"], pump["ibleed"]))
    if not (i_up > 0 and i_dn > 0 and i_b > 0 and fp["icp_eff_a"] > 0 and overlap >= 0
            and 0 < fp["zero_offset_s"] < t_ref):
        raise sl.BenchError(f"pump gain: I_UP {i_up:.4g}, I_DN {i_dn:.4g}, bleed {i_b:.4g} A, "
                            f"icp_eff {fp['icp_eff_a']:.4g} A, zero {fp['zero_offset_s']:.4g} s, "
                            f"overlap {overlap:.4g} s: not all in range")
    g = fp["icp_eff_a"] / i_up
    sb = g * (i_up * fp["zero_offset_s"] + (i_up - i_dn) * overlap) / (i_b * t_ref)
    return dict(gain=float(g), bleed_scale=float(sb))


def pump_icp(pump, vt, trim_scale=1.0):
    """The loop's small-signal pump gain (A) at VT: s(TRIM) g I_UP(VT), the slope of the net
    charge per cycle at the zero (on the UP side: a phase change there moves the UP pulse's
    width alone), g the filter-loaded gain (pump_gain)."""
    return trim_scale * pump["gain"] * float(np.interp(vt, pump["vt"], pump["iup"]))


BLIND_GRID = [float(d) for d in range(40, 321, 20)]     # ps
BLIND_COARSE = BLIND_GRID[::3] + [BLIND_GRID[-1]]        # 40, 100, 160, 220, 280, 320 ps


def blind_fine(coarse_answer, grid=BLIND_GRID, coarse=BLIND_COARSE):
    """The grid's delays strictly between the coarse grid's point below `coarse_answer` and
    it (none when the answer is the coarse grid's first point)."""
    k = coarse.index(coarse_answer)
    if k == 0:
        return []
    return [d for d in grid if coarse[k - 1] < d < coarse_answer]


def detector(wd, hdr, net, c):
    """overlap (s) and blind time (s) from bench detpump's overlap-and-blind deck and its
    measurement, on the 20 ps grid BLIND_GRID from 40 to 320 ps (detpump itself refines to
    10 ps below a 50 ps grid): the blind time is the grid's first delay from which every edge
    counts, so it is rounded up to the grid. Searched coarse to fine: first every third grid
    delay and the top (BLIND_COARSE, both sides in one deck), then, for each side not already
    registered at 40 ps, the two grid delays below its coarse answer (a second deck, each side
    its own). Where an edge counts from some delay on and at every larger one (the detector's
    behaviour at every corner so far) this is the whole grid's answer, in 13 to 18 blocks of
    the deck in place of 31."""
    vdd = c["vdd"]
    t, up, dn, h, bu, bd = detpump._blind_run(wd, hdr, net, BLIND_COARSE, "blind")
    ov = detpump.overlap(t, up, dn, h, 3e-9)
    fu, fd = blind_fine(bu), blind_fine(bd)
    res = [bu, bd]
    if fu or fd:
        deck, ub, db = detpump._blind_deck(hdr, net, vdd, fu, "blind_f", fd)
        detpump.run_tran(wd, "blind_f", deck)
        t2, (up2, dn2) = sl.read_wrdata(Path(wd) / "blind_f.dat")
        for k, (b, ds, sig, blocks) in enumerate(((bu, fu, up2, ub), (bd, fd, dn2, db))):
            if ds:
                ok = detpump.registered(t2, sig, blocks, ds, h) + [True]
                res[k] = detpump.first_registered(ds + [b], ok)
    return dict(overlap=float(ov), blind=max(res) * 1e-12)


def _lpf_deck(hdr, net, vdd, vt0):
    c3, c2, c1, c0 = _bits(8, vdd)
    lines = []
    files = {}
    for code in range(16):
        for name, v in zip(("vrc3", "vrc2", "vrc1", "vrc0"), _bits(code, vdd)):
            lines.append(f"alter {name} dc = {v}")
        lines.append(f"ac dec {lpfbench.PER_DEC} {lpfbench.F_LO:.6g} {lpfbench.F_HI:.6g}")
        files[code] = f"lpf_{code}.dat"
        lines.append(f"wrdata {files[code]} real(v(xl.n1)) imag(v(xl.n1)) real(i(vvt)) "
                     "imag(i(vvt)) imag(i(vvtr))")
    text = lpfbench.filter_deck(f"* model fit: the filter at each code, VT = {vt0} V (model/fit.py)",
                                hdr, net, vdd, (c3, c2, c1, c0), vt0, lines)
    return text, files


def lpf(wd, hdr, net, c, code=None):
    """The filter: R1 C1 per code, the calibrated code (nearest TAU_CAL at VT = VDD/2, or
    `code` if given), and R1, C1 (fixed part and segments), C2, C3, R3, R_rep."""
    vdd = c["vdd"]
    vt0 = round(vdd / 2, 6)
    text, files = _lpf_deck(hdr, net, vdd, vt0)
    out = sl.run(wd, "lpf_ac", text, timeout=600)
    dc = sl.measures(out, ["rrep_ohm", "r3_ohm"])
    res = {}
    for k, name in files.items():
        f, h, yin, yvtr = lpfbench.load(Path(wd) / name)
        res[k] = (f, h, yin, yvtr) + lpfbench.analyse(f, h, yin)
    tau = [res[k][4] for k in range(16)]
    cal = min(range(16), key=lambda k: abs(tau[k] / TAU_CAL - 1)) if code is None else code
    f, h, yin, yvtr, t, r1, c1, fz, c2, _ = res[cal]
    c3 = float(np.interp(np.log(fz), np.log(f), yvtr / (2 * np.pi * f)))
    c1s = [res[k][6] for k in range(16)]
    # C1 = c1_fix + sum of the set bits' segments; segments from the single-bit codes
    seg = [c1s[1 << b] - c1s[0] for b in range(4)]
    return dict(tau=tau, code=cal, r1=r1, c1=c1, c2=c2, c3=c3, r3=dc["r3_ohm"],
                rrep=dc["rrep_ohm"], c1_fix=c1s[0], c1_seg=seg, c1_codes=c1s)


# the monitors as the plan gives them, used while their cells are not in the netlist
PLAN_VTMON = {"hi": 0.83, "chi": 0.75, "clo": 0.45, "lo": 0.37}    # V at VDD = 1.2 V
PLAN_LATE_NS = 1.5
RC_TRIP_RATIO = 1.0185        # rccal's trip at code 1000 over R1 C1(1000): the drawn cell's
                              # 1.017 to 1.020 over the corners (bench monitors, schematic);
                              # rtl/rc_cal.sv's RC_NOM_C is 1.0185 x 270 ns


def has_cell(net, name):
    text = Path(net).read_text().lower()
    return f".subckt {name} " in text or f".subckt {name}\n" in text


def monitors(wd, hdr, net, c, lp):
    """rccal's trip at code 1000, vtmon's four thresholds and pmon's late times: measured by
    bench monitors' functions when the cells are in the netlist, else from the plan (rccal:
    1.0185 x R1 C1(1000), the drawn replica's ratio to the filter; vtmon: 0.83, 0.75, 0.45, 0.37 V scaled by VDD / 1.2; pmon: 1.5 ns). The dict says
    which, per monitor, in `source`."""
    vdd = c["vdd"]
    out = {"source": {}}
    import monitors as mon
    if has_cell(net, "rccal"):
        out["t_trip"] = mon.rccal_trips(wd, hdr, net, vdd, (8,))[8] * 1e-9
        out["source"]["rccal"] = "cell"
    else:
        out["t_trip"] = RC_TRIP_RATIO * lp["r1"] * lp["c1_codes"][8]
        out["source"]["rccal"] = "plan"
    if has_cell(net, "vtmon"):
        th = mon.vtmon_thresholds(wd, hdr, net, vdd)
        out["vtmon"] = {k: th[k][0] for k in PLAN_VTMON}
        out["source"]["vtmon"] = "cell"
    else:
        out["vtmon"] = {k: v * vdd / 1.2 for k, v in PLAN_VTMON.items()}
        out["source"]["vtmon"] = "plan"
    if has_cell(net, "pmon"):
        # bench monitors' two sweeps, UP late and DN late (its stuck-UP run gives the model
        # nothing, so it is not run here)
        out["late_up"] = mon.pmon_sweep(wd, hdr, net, vdd, "up")[0]
        out["late_dn"] = mon.pmon_sweep(wd, hdr, net, vdd, "dn")[0]
        out["source"]["pmon"] = "cell"
    else:
        out["late_up"] = out["late_dn"] = PLAN_LATE_NS * 1e-9
        out["source"]["pmon"] = "plan"
    return out
