"""monitors: the bench of the three monitors rccal, vtmon and pmon (each cell alone, transient).

Run: python3 bench/monitors.py (SIGNOFF_CORNER=tt by default), or through signoff. Everything
below is simulated in this run, at the corner of the header; nothing is cached. The model bench
imports rccal_trips(), vtmon_thresholds() and pmon_late() and calls them with its own work
folder, header, netlist and VDD; each returns plain numbers and raises BenchError when a
measurement cannot be made.

rccal (EN START RCODE3..0 TRIP): EN high; START held low for 100 ns (the replica's C at VSS),
then high; the trip time is TRIP's rise through VDD/2 less START's, for each code asked. The
replica is R_rep C_rep(code) charged from VDD and judged at 3/4 VDD, so the trip time is
R_rep C_rep ln 4 plus the comparator's delay; the cell is sized for R1 C1 of the filter at the
same code (a bench that also measures the filter can set the two side by side).

vtmon (VT CLK HI LO CHI CLO): VT is a staircase; each level is held VTMON_SETTLE with CLK
low (vtmon's input filters, 50 kOhm and 0.49 pF, settle to 0.3% in six time constants), then one
CLK pulse of the reference's shape (5 ns high) decides, and each output is read VTMON_READ
before the next level (the latch holds it, as for the logic's read at the next edge). The
decision sees settled inputs; in continuous clocking each input and tap drifts by a few mV
from the comparator's own kick, alike on both, and vtmon_pre_edge_mv prints what is left.
A sweep's threshold is the middle of its bracket(): the last level before the flag's first
change and the level of its last change, inside a window around the target; a flag that never
changes in its window, or whose changes span more than CHATTER_MV, is an error. Two passes: a
rising sweep of COARSE_MV steps over +-COARSE_SPAN_MV around each comparator's target, then a
rising and a falling sweep of FINE_MV steps over its coarse bracket widened by FINE_MARGIN_MV
each side, the falling one HYST_ROOM_MV further down (a comparator's falling change lies below
its rising one by its hysteresis; up to HYST_ROOM_MV + FINE_MARGIN_MV - FINE_MV is measured
wherever the grid falls, and much more makes the falling sweep fail, loudly). The threshold
is the mean of the fine rising and falling answers (resolution about FINE_MV / 2), the
hysteresis their difference. The target of each comparator is its nominal level (0.83, 0.75,
0.45, 0.37 V at 1.2 V) scaled by VDD / 1.2 (the ladder is on VDD);
the offset is the threshold less that target. vtmon_kick_mv: the peak-to-peak ripple the
clocked inputs put on VT at 0.6 V when VT is 1 pF (C2) held through 9 kOhm (R1, C1 as a DC
source), over the last 4 of 8 clock cycles: a stand-in for the pump's node, not the loop.
vtmon_pre_edge_mv: in that run, just before a rising edge, the largest shift of a comparator's
filtered input from VT less its tap's shift from its DC level (what continuous clocking adds
to an offset at VT = 0.6 V; the sweeps above, one pulse a level, do not see it).

pmon (UP DN REF LATE): REF is a 100 MHz clock; UP and DN are driven as the detector drives
them: UP rises PFD_TU after REF's edge; both fall together, the later one PFD_OVL after it rose.
An UP-late cycle has UP high for w; a DN-late cycle has DN rising `lead` before REF's edge (DN
high for lead + PFD_TU + PFD_OVL). Each cycle is read PMON_READ before the next REF edge.
- late_up_ns: the UP width at which the reading turns from 0 to 1 (UP still high that long
  after its edge is flagged): the middle of the bracket() of a rising sweep.
- late_dn_ns: the same for the DN lead: DN still high at REF's edge that long after DN's edge.
- flag_ns: the largest time from REF's edge to LATE's rise (VDD/2) in a late cycle; LATE must
  then hold to the read before the next edge (checked by the readings themselves).
- stuck_up_late: of PMON_STUCK cycles with UP held high and no DN (a divider that stopped),
  how many read late (the design flags every one).
Each sweep is a coarse pass (PMON_COARSE) and a fine one (PMON_FINE) around its answer; each
sweep's first cycles (lock-like pulses) must read 0, which also checks that LATE clears.
"""
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

CELLS = ["rccal", "vtmon", "pmon"]
T_REF = 10e-9                     # the reference period (100 MHz)
T_EDGE = 30e-12                   # clock and pulse edges in these decks

# ---- rccal
RC_START = 100e-9                 # START rises here (C held at VSS before)
RC_STOP = 1.2e-6                  # each code's run length: above the slowest trip (ss_hot 1111)
RC_CODES = (0, 8, 15)             # printed by main: the two ends and the mid code

# ---- vtmon
VT_NOM = {"hi": 0.83, "chi": 0.75, "clo": 0.45, "lo": 0.37}   # at VDD = 1.2 V
VT_RISING = {"hi": True, "chi": True, "clo": False, "lo": False}  # flag set above / below
COARSE_MV, COARSE_SPAN_MV = 8.0, 32.0
FINE_MV, FINE_MARGIN_MV = 2.0, 3.0
HYST_ROOM_MV = 6.0                # the falling sweep reaches this much further down
CHATTER_MV = 4.0                  # widest bracket of a flag's changes allowed in one sweep
VTMON_READ = 0.2e-9
VTMON_SETTLE = 150e-9              # CLK low while a level settles on vtmon's input filters
EDGE_DT, EDGE_SPAN = 100e-12, 1e-9     # breakpoints through each decision (staircase_pwl)
KICK_R, KICK_C = 9e3, 1e-12        # VT's node for the ripple: the filter's R1 and C2
KICK_CYCLES, KICK_READ = 8, 4     # clock cycles run, and the last ones read
KICK_NODES = ("vth", "vtk", "vtg", "vtl")   # the four comparators' inputs after their filters
KICK_TAPS = ("thi", "tchi", "tclo", "tlo")  # and their taps, in the same order

# ---- pmon
PFD_TU = 0.15e-9                  # the detector's REF edge to UP's rise (assumed in this bench)
PFD_OVL = 0.15e-9                 # the shorter pulse: both outputs high this long before reset
PMON_READ = 0.2e-9
PMON_COARSE = (0.6e-9, 2.8e-9, 0.1e-9)   # start, stop, step of the coarse sweep
PMON_FINE = (0.06e-9, 0.01e-9)           # +- span around the coarse answer, step
PMON_CHATTER = 0.04e-9            # widest bracket of LATE's changes in the fine sweep
PMON_STUCK = 4                    # cycles of UP held high (no DIV) in the stuck run
PMON_QUIET = 2                    # lock-like cycles before each sweep (must read 0)


def _edges_read(t, v, vdd, times):
    """Logic levels of v at each time in `times` (threshold VDD/2)."""
    out = []
    for tr in times:
        if tr > t[-1] or tr < t[0]:
            raise sl.BenchError(f"read at {tr:.4g} s is outside the run (0 to {t[-1]:.4g} s)")
        out.append(1 if np.interp(tr, t, v) > vdd / 2 else 0)
    return out


def bracket(levels, flags, max_span=None):
    """The two levels between which a flag changes in a monotonic sweep: the last level
    before its first change and the level of its last change (a comparator near its threshold
    may read either way for a level or two). The bracket must be no wider than `max_span` when
    given. `levels` must be strictly monotonic, the flags 0 or 1, and the flag must read
    differently at the two ends. Raises BenchError otherwise."""
    if len(levels) != len(flags) or len(levels) < 2:
        raise sl.BenchError("threshold: levels and flags differ in length or are too few")
    d = np.diff(np.asarray(levels, dtype=float))
    if not (np.all(d > 0) or np.all(d < 0)):
        raise sl.BenchError("threshold: levels are not monotonic")
    for f in flags:
        if f not in (0, 1):
            raise sl.BenchError(f"threshold: flag {f!r} is not 0 or 1")
    if flags[0] == flags[-1]:
        raise sl.BenchError(f"threshold: the flag does not change across its sweep "
                            f"(flags {''.join(map(str, flags))})")
    ch = [k for k in range(1, len(flags)) if flags[k] != flags[k - 1]]
    lo, hi = levels[ch[0] - 1], levels[ch[-1]]
    if max_span is not None and abs(hi - lo) > max_span * (1 + 1e-9):
        raise sl.BenchError(f"threshold: the flag changes {len(ch)} times over "
                            f"{abs(hi - lo):.4g}, more than {max_span:.4g} "
                            f"(flags {''.join(map(str, flags))})")
    return lo, hi


def threshold(levels, flags, max_span=None):
    """The level at which a flag changes in a monotonic sweep: the middle of its bracket()."""
    lo, hi = bracket(levels, flags, max_span)
    return 0.5 * (lo + hi)


def first_crossing(t, v, level, t0, t1, rising=True):
    """Time of v's first crossing of `level` in [t0, t1] (linear interpolation)."""
    t = np.asarray(t)
    v = np.asarray(v)
    m = (t >= t0) & (t <= t1)
    idx = np.nonzero(m)[0]
    if len(idx) < 2:
        raise sl.BenchError(f"no samples between {t0:.4g} and {t1:.4g} s")
    for a, b in zip(idx[:-1], idx[1:]):
        va, vb = v[a] - level, v[b] - level
        if (rising and va < 0 <= vb) or (not rising and va > 0 >= vb):
            return t[a] + (t[b] - t[a]) * (-va) / (vb - va)
    raise sl.BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} "
                        f"between {t0:.4g} and {t1:.4g} s")


# ------------------------------------------------------------------------------- rccal
def rccal_deck(hdr, net, vdd, codes):
    lines = []
    for c in codes:
        for b in range(4):
            lines.append(f"alter vrc{b} dc = {vdd if (c >> b) & 1 else 0.0}")
        lines.append(f"tran 1n {RC_STOP:.4g}")
        lines.append(f"meas tran trip_c{c} WHEN v(trip)={vdd / 2:.6g} RISE=1")
    return f"""* rccal: trip time against RCODE
.include {hdr}
.include {net}
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VST START 0 PWL(0 0 {RC_START:.6g} 0 {RC_START + T_EDGE:.6g} {vdd})
VRC3 RC3 0 0
VRC2 RC2 0 0
VRC1 RC1 0 0
VRC0 RC0 0 0
X1 EN START RC3 RC2 RC1 RC0 TRIP VDD 0 rccal
.control
set num_threads=1
{chr(10).join(lines)}
.endc
.end
"""


def rccal_trips(wd, hdr, net, vdd, codes=tuple(range(16))):
    """Trip time (ns) after START's rise, for each RCODE in `codes`: {code: ns}."""
    codes = tuple(codes)
    if not codes or any(c not in range(16) for c in codes):
        raise sl.BenchError(f"rccal: codes must be 0..15, got {codes}")
    out = sl.run(wd, "rccal", rccal_deck(hdr, net, vdd, codes), timeout=900)
    vals = sl.measures(out, [f"trip_c{c}" for c in codes])
    res = {}
    for c in codes:
        t = vals[f"trip_c{c}"] - RC_START - T_EDGE / 2
        if not 0 < t < RC_STOP - RC_START:
            raise sl.BenchError(f"rccal: code {c} trips at {t:.4g} s, outside the run")
        res[c] = t * 1e9
    return res


# ------------------------------------------------------------------------------- vtmon
def vtmon_targets(vdd):
    return {k: v * vdd / 1.2 for k, v in VT_NOM.items()}


def staircase_pwl(levels, t_slot, t_ramp=1e-9, t_edge=None):
    """PWL points: level k from k t_slot (reached t_ramp later) to the end of its slot. With
    t_edge, also points of the same level every EDGE_DT for EDGE_SPAN from k t_slot + t_edge:
    each is a breakpoint, after which the simulator takes steps of a tenth of the distance
    to the next, so the clock edge's decision is integrated finely even where the maximum
    step is long (a decision from a few mV, stepped coarsely, came out wrong)."""
    pts = [(0.0, levels[0])]
    for k in range(len(levels)):
        ts = k * t_slot
        if k:
            pts.append((ts, levels[k - 1]))
            pts.append((ts + t_ramp, levels[k]))
        if t_edge is not None:
            n = int(round(EDGE_SPAN / EDGE_DT))
            pts += [(ts + t_edge + j * EDGE_DT, levels[k]) for j in range(-1, n + 1)]
    return pts


def vtmon_run(wd, name, hdr, net, vdd, levels):
    """Run the staircase `levels` (V), one level a slot of VTMON_SETTLE and one clock cycle:
    the level settles on vtmon's input filter with CLK low, then one CLK pulse decides, and the
    latched flag is read VTMON_READ before the slot ends. Returns {flag: [reading per level]}."""
    t_slot = VTMON_SETTLE + T_REF
    n = len(levels)
    pwl = staircase_pwl(levels, t_slot, t_edge=VTMON_SETTLE)
    stop = n * t_slot
    deck = f"""* vtmon: thresholds by staircase, one clock pulse a level
.include {hdr}
.include {net}
VDD VDD 0 {vdd}
VCK CLK 0 PULSE(0 {vdd} {VTMON_SETTLE - T_EDGE / 2:.6g} {T_EDGE} {T_EDGE} {0.5 * T_REF - T_EDGE:.6g} {t_slot:.6g})
VVT VT 0 PWL({' '.join(f'{t:.6g} {v:.6g}' for t, v in pwl)})
X1 VT CLK HI LO CHI CLO VDD 0 vtmon
.control
set num_threads=1
set wr_singlescale
tran 0.2n {stop:.6g} 0 5n
wrdata {name}.dat v(hi) v(chi) v(clo) v(lo)
.endc
.end
"""
    sl.run(wd, name, deck, timeout=900)
    a = np.loadtxt(Path(wd) / f"{name}.dat")
    if a.ndim != 2 or a.shape[1] != 5 or a.shape[0] < 10:
        raise sl.BenchError(f"{name}: no transient data")
    t = a[:, 0]
    reads = [(k + 1) * t_slot - VTMON_READ for k in range(n)]
    return {f: _edges_read(t, a[:, i + 1], vdd, reads)
            for i, f in enumerate(("hi", "chi", "clo", "lo"))}


def vtmon_thresholds(wd, hdr, net, vdd):
    """Each comparator's threshold (V), offset from its target (V) and hysteresis (V):
    {flag: (threshold, offset, hysteresis)} for flags hi, chi, clo, lo. The threshold is the
    mean of the fine pass's rising and falling sweeps; the hysteresis is rising less falling."""
    tg = vtmon_targets(vdd)
    order = ("lo", "clo", "chi", "hi")

    def run_pass(name, windows, step, chatter):
        """One staircase: for each comparator a rising sweep over windows[f][0] = (a, b), then
        a falling one over windows[f][1] if given; returns {f: [rising bracket, falling one]}."""
        levels, where = [], {}
        for f in order:
            where[f] = []
            for (a, b), rising in zip(windows[f], (True, False)):
                n = int(np.ceil((b - a) / step - 1e-9))
                sw = [a + k * step for k in range(n + 1)]
                if not rising:
                    sw = sw[::-1]
                where[f].append((len(levels), len(sw)))
                levels += sw
        rd = vtmon_run(wd, name, hdr, net, vdd, levels)
        res = {}
        for f in order:
            res[f] = []
            for i0, m in where[f]:
                lv = levels[i0:i0 + m]
                fl = rd[f][i0:i0 + m]
                try:
                    res[f].append(bracket(lv, fl, chatter))
                except sl.BenchError as e:
                    raise sl.BenchError(f"vtmon {f} ({name}): {e}")
                above = fl[int(np.argmax(lv))]
                if above != (1 if VT_RISING[f] else 0):
                    raise sl.BenchError(f"vtmon {f} ({name}): the flag has the wrong sense "
                                        f"({''.join(map(str, fl))})")
        return res

    span = COARSE_SPAN_MV * 1e-3
    coarse = run_pass("vtmon_coarse", {f: [(tg[f] - span, tg[f] + span)] for f in order},
                      COARSE_MV * 1e-3, 2 * COARSE_MV * 1e-3)
    mg = FINE_MARGIN_MV * 1e-3
    hy = HYST_ROOM_MV * 1e-3
    fine = run_pass("vtmon_fine", {f: [(min(coarse[f][0]) - mg, max(coarse[f][0]) + mg),
                                       (min(coarse[f][0]) - mg - hy, max(coarse[f][0]) + mg)]
                                   for f in order}, FINE_MV * 1e-3, CHATTER_MV * 1e-3)
    fine = {f: [0.5 * (a + b) for a, b in fine[f]] for f in order}
    out = {}
    for f in order:
        up, dn = fine[f]
        thr = 0.5 * (up + dn)
        out[f] = (thr, thr - tg[f], up - dn)
    return out


def vtmon_kick(wd, hdr, net, vdd, vt=0.6):
    """(ripple, pre-edge) in V: the peak-to-peak ripple that vtmon's clocked inputs put on VT
    when VT is a node of KICK_C held through KICK_R (the filter's C2 and R1; C1 taken as a DC
    source at `vt`), over the last KICK_READ of KICK_CYCLES clock cycles; and, just before the
    last rising edge, the largest shift of a comparator's input from VT less its tap's shift
    from the tap's DC level: what continuous clocking adds to a comparator's offset at this
    VT, which the threshold sweeps (one clock pulse a level) do not see."""
    stop = KICK_CYCLES * T_REF
    t_pre = (KICK_CYCLES - 0.5) * T_REF - 0.1e-9       # just before the last rising edge
    t_dc = 0.4 * T_REF                                  # before the first edge: the DC levels
    deck = f"""* vtmon: ripple on VT from the comparators' clocked inputs
.include {hdr}
.include {net}
VDD VDD 0 {vdd}
VCK CLK 0 PULSE(0 {vdd} {0.5 * T_REF - T_EDGE / 2:.6g} {T_EDGE} {T_EDGE} {0.5 * T_REF - T_EDGE:.6g} {T_REF})
VC1 N1 0 {vt}
RR1 N1 VT {KICK_R:.6g}
CC2 VT 0 {KICK_C:.6g}
X1 VT CLK HI LO CHI CLO VDD 0 vtmon
.ic v(vt)={vt}
.control
set num_threads=1
set wr_singlescale
tran 50p {stop:.6g}
meas tran kick_max MAX v(vt) FROM={stop - KICK_READ * T_REF:.6g} TO={stop:.6g}
meas tran kick_min MIN v(vt) FROM={stop - KICK_READ * T_REF:.6g} TO={stop:.6g}
meas tran pre_vt FIND v(vt) AT={t_pre:.6g}
{chr(10).join(f"meas tran pre_{n} FIND v(x1.{n}) AT={t_pre:.6g}" for n in KICK_NODES)}
{chr(10).join(f"meas tran pre_{n} FIND v(x1.{n}) AT={t_pre:.6g}" for n in KICK_TAPS)}
{chr(10).join(f"meas tran dc_{n} FIND v(x1.{n}) AT={t_dc:.6g}" for n in KICK_TAPS)}
.endc
.end
"""
    out = sl.run(wd, "vtmon_kick", deck, timeout=900)
    v = sl.measures(out, ["kick_max", "kick_min", "pre_vt"] + [f"pre_{n}" for n in KICK_NODES]
                    + [f"{w}_{n}" for n in KICK_TAPS for w in ("pre", "dc")])
    if not (0 < v["kick_min"] <= v["kick_max"] < vdd):
        raise sl.BenchError(f"vtmon kick: VT between {v['kick_min']:.4g} and "
                            f"{v['kick_max']:.4g} V, not a ripple about {vt} V")
    diff = [(v[f"pre_{n}"] - v["pre_vt"]) - (v[f"pre_{tp}"] - v[f"dc_{tp}"])
            for n, tp in zip(KICK_NODES, KICK_TAPS)]
    return v["kick_max"] - v["kick_min"], max(abs(d) for d in diff)


# ------------------------------------------------------------------------------- pmon
def pmon_pulses(kind, values):
    """Per-cycle (up_rise, up_fall, dn_rise, dn_fall) offsets from that cycle's REF edge:
    PMON_QUIET lock-like cycles, then one cycle for each value (UP width or DN lead). Kind
    "stuck": after the quiet cycles UP rises and stays high for len(values) cycles (None:
    no edge in that cycle)."""
    cyc = []
    for _ in range(PMON_QUIET):
        cyc.append((PFD_TU, PFD_TU + 0.4e-9, PFD_TU + 0.25e-9, PFD_TU + 0.4e-9))
    if kind == "stuck":
        # UP rises on the first edge after the quiet cycles and never falls (no DIV): DN low
        cyc.append((PFD_TU, None, None, None))
        cyc += [(None, None, None, None)] * (len(values) - 1)
        return cyc
    for w in values:
        if kind == "up":
            end = PFD_TU + w
            cyc.append((PFD_TU, end, end - PFD_OVL, end))
        else:
            end = PFD_TU + PFD_OVL
            cyc.append((PFD_TU, end, -w, end))
    return cyc


def pmon_run(wd, name, hdr, net, vdd, kind, values):
    """Run one sweep; return (t, late, reads, edges): LATE's waveform, its reading for each
    cycle and each cycle's REF edge."""
    cyc = pmon_pulses(kind, values)
    t0 = 3 * T_REF                             # REF edges at t0 + k T_REF
    edges = [t0 + k * T_REF for k in range(len(cyc))]
    up, dn = [(0.0, 0.0)], [(0.0, 0.0)]
    for e, (ur, uf, dr, df) in zip(edges, cyc):
        for pts, r, f in ((up, ur, uf), (dn, dr, df)):
            if r is not None:
                pts += [(e + r - T_EDGE / 2, 0.0), (e + r + T_EDGE / 2, vdd)]
            if f is not None:
                pts += [(e + f - T_EDGE / 2, vdd), (e + f + T_EDGE / 2, 0.0)]
    for pts in (up, dn):
        ts = [p[0] for p in pts]
        if any(b <= a for a, b in zip(ts[1:-1], ts[2:])):
            raise sl.BenchError(f"pmon {name}: pulse points out of order")
    stop = edges[-1] + T_REF + 0.5e-9

    def pwl(pts):
        return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)

    deck = f"""* pmon: LATE threshold and flag delay
.include {hdr}
.include {net}
VDD VDD 0 {vdd}
VREF REF 0 PULSE(0 {vdd} {t0 - T_EDGE / 2:.6g} {T_EDGE} {T_EDGE} {0.5 * T_REF - T_EDGE:.6g} {T_REF})
VUP UP 0 PWL({pwl(up)})
VDN DN 0 PWL({pwl(dn)})
X1 UP DN REF LATE VDD 0 pmon
.control
set num_threads=1
set wr_singlescale
tran 0.2n {stop:.6g}
wrdata {name}.dat v(late)
.endc
.end
"""
    sl.run(wd, name, deck, timeout=900)
    a = np.loadtxt(Path(wd) / f"{name}.dat")
    if a.ndim != 2 or a.shape[1] != 2 or a.shape[0] < 10:
        raise sl.BenchError(f"{name}: no transient data")
    t, late = a[:, 0], a[:, 1]
    reads = _edges_read(t, late, vdd, [e + T_REF - PMON_READ for e in edges])
    return t, late, reads, edges


def pmon_sweep(wd, hdr, net, vdd, kind):
    """(threshold s, flag delay s) for kind 'up' or 'dn'."""
    if kind not in ("up", "dn"):
        raise sl.BenchError(f"pmon: kind {kind!r}")
    a, b, s = PMON_COARSE
    vals = list(np.arange(a, b + s / 2, s))
    t, late, rd, edges = pmon_run(wd, f"pmon_{kind}_coarse", hdr, net, vdd, kind, vals)
    if any(rd[:PMON_QUIET]):
        raise sl.BenchError(f"pmon {kind}: LATE set by lock-like pulses ({rd[:PMON_QUIET]})")
    thr = threshold(vals, rd[PMON_QUIET:], 2 * s)
    if rd[-1] != 1:
        raise sl.BenchError(f"pmon {kind}: LATE low for the widest pulse")
    # flag delay: REF edge to LATE's rise in the first late cycle
    k = PMON_QUIET + rd[PMON_QUIET:].index(1)
    flag = first_crossing(t, late, vdd / 2, edges[k], edges[k] + T_REF) - edges[k]
    span, step = PMON_FINE
    vf = [v for v in np.arange(thr - span, thr + span + step / 2, step) if v > 0]
    t, late, rd, edges = pmon_run(wd, f"pmon_{kind}_fine", hdr, net, vdd, kind, vf)
    if any(rd[:PMON_QUIET]):
        raise sl.BenchError(f"pmon {kind}: LATE set by lock-like pulses ({rd[:PMON_QUIET]})")
    return threshold(vf, rd[PMON_QUIET:], PMON_CHATTER), flag


def pmon_stuck_up(wd, hdr, net, vdd):
    """Cycles read late of PMON_STUCK with UP held high (no DIV): all of them, by design."""
    t, late, rd, edges = pmon_run(wd, "pmon_stuck", hdr, net, vdd, "stuck",
                                  [0.0] * PMON_STUCK)
    if any(rd[:PMON_QUIET]):
        raise sl.BenchError(f"pmon stuck: LATE set by lock-like pulses ({rd[:PMON_QUIET]})")
    return sum(rd[PMON_QUIET:])


def pmon_late(wd, hdr, net, vdd):
    """{'late_up_ns', 'late_dn_ns', 'flag_ns', 'stuck_up_late'}: see the module's text."""
    up, fu = pmon_sweep(wd, hdr, net, vdd, "up")
    dn, fd = pmon_sweep(wd, hdr, net, vdd, "dn")
    return {"late_up_ns": up * 1e9, "late_dn_ns": dn * 1e9, "flag_ns": max(fu, fd) * 1e9,
            "stuck_up_late": pmon_stuck_up(wd, hdr, net, vdd)}


# ------------------------------------------------------------------------------- main
def main():
    c = sl.corner()
    vdd = c["vdd"]
    wd = sl.workdir("monitors")
    hdr = sl.header(wd)
    net = sl.netlist(wd, CELLS)
    t0 = time.time()
    trips = rccal_trips(wd, hdr, net, vdd, RC_CODES)
    for code in RC_CODES:
        sl.figure(f"rccal_trip_ns_{code:04b}", trips[code])
    sl.figure("rccal_s", time.time() - t0, "{:.1f}")
    t0 = time.time()
    th = vtmon_thresholds(wd, hdr, net, vdd)
    for f in ("hi", "chi", "clo", "lo"):
        sl.figure(f"vtmon_{f}_v", th[f][0], "{:.4f}")
        sl.figure(f"vtmon_{f}_offset_mv", th[f][1] * 1e3, "{:.1f}")
        sl.figure(f"vtmon_{f}_hyst_mv", th[f][2] * 1e3, "{:.1f}")
    kick, pre = vtmon_kick(wd, hdr, net, vdd)
    sl.figure("vtmon_kick_mv", kick * 1e3, "{:.2f}")
    sl.figure("vtmon_pre_edge_mv", pre * 1e3, "{:.2f}")
    sl.figure("vtmon_s", time.time() - t0, "{:.1f}")
    t0 = time.time()
    pm = pmon_late(wd, hdr, net, vdd)
    for k in ("late_up_ns", "late_dn_ns", "flag_ns"):
        sl.figure(f"pmon_{k}", pm[k], "{:.3f}")
    sl.figure("pmon_stuck_up_late", pm["stuck_up_late"], "{:d}")
    sl.figure("pmon_s", time.time() - t0, "{:.1f}")


if __name__ == "__main__":
    sl.main(main)
