#!/usr/bin/env python3
"""Bench `loop`: the whole PLL on transistors at the corner, locked at the nominal carrier.

Steps (design review R10, T7, W1 to W3, W8):
 0. the modulator's mirror (mash_words) against rtl/mash2.sv itself in d_cosim (mash_check);
 1. the ring's bands at the corner (transistors, bench/osc.py's measure): a binary search of
    f at VT 0.6 V over the bands, the band that holds the carrier inside the VT window with
    margin (ring_curve), then f(VT) in that band at four VTs about the carrier (curve_vts),
    with the whole level's loads (level_curve); the ring level, the followers and the bias
    cell at their operating point at the carrier's VT (ring_op), with the ring's
    tuning-port capacitance C_VT;
 2. the pump's DC current (bench/detpump.py's icp), its reference gate's operating point (a
    DC deck), and its gain and zero-charge offset with VT on the real filter and C_VT
    (detpump's filter_pump: pump_figures), which the behavioural runs take;
 3. the behavioural loop (bench/behav.py) with those values, run to a locked state at the
    mean ratio (behavioural_lock);
 4. at tt, one whole run with a phase step (step_run): the two-run path's settling run
    (transistor detector, pump, filter and bias; behavioural ring and divider) runs into the
    modulator's own sequence, and the whole transistor deck (spice/sculptspread.spice, every
    leaf on transistors, rtl/mash2.sv in d_cosim through Verilator) starts from its state
    there: the filter's voltages and the pump's gate held, the ring level's, the followers'
    and the bias cell's slow nodes at their operating point through the supplies' ramp.
    mash2's reset is released at T_REL and the divided edges are counted (the counted train,
    counted_run), so the modulator's state at the train is known before the run; the deck
    times its held ring and moves the held voltages by the frequency error, times it again
    up to the captured edge and moves them by what is left, and places the reference train
    so that its compared edge meets the compared divided edge STEP beyond the settling run's
    locked error there, after K_PRE edges into the held filter. N_STEP cycles from the step.
    The behavioural loop (behav_settle: its own locked state at the same modulator state)
    runs the same cycles with the same step and without it (model_tracking).
Away from tt, where one whole run would take over 30 minutes, steps 0 to 3 as above, then
the two-run path (design review V4, W3; the functions below power_up_clears say how): run 1
settles the loop with the detector, pump, filter and bias on transistors and the ring and
divider behavioural (the ring's curve of step 1; the divider a function of the ring's phase,
the mean ratio and then the modulator's own periods into the counted train's compared edge);
run 2 is the whole transistor deck from run 1's state, its counted train meeting the compared
edge at run 1's error there, for eleven cycles; run 3 is run 1's deck over the same cycles
from the same state with the same ratios. locked = 1 only if run 1 settled, every cycle of
run 2 has its ratio's count of ring periods and a net pump charge of the sign its edge error
asks, and runs 2 and 3 agree (the ring's mean frequency within 0.5%, the net charge per cycle
within 20% rms).
Figures:
  locked     1 only if, over the last n reference cycles, the divided frequency is within
             100 ppm of 100 MHz and the n-cycle running mean of the reference-to-divider edge
             error stays within 100 ps of its final value; else 0 (n = N_STEP_JUDGE = 16 in
             the tt step run, of its N_STEP cycles after the step; 32 in the two-run path's
             settling run). The divided frequency is the ring's mean frequency over those
             cycles (crossings of the ring's output) over the programmed ratio: the divided
             edges themselves carry the modulator's +-1 ring period, which over 16 cycles is
             thousands of ppm.
  power_mw   both supplies, averaged over the judged cycles, output buffer loaded
  track_err_pct (tt) each run's step response is its edge error less the stepless
             behavioural run's on the same ratio sequence, about its own settled value (its
             mean over the last N_SETTLED cycles); the rms of the difference of the transistor
             and behavioural responses over the cycles after the step, over the rms of the
             transistor one (track_err); track_rms_ps and track_ref_ps its two terms,
             offset_diff_ps the two settled values' difference, settled_t_ps and settled_b_ps
             the settled values, track_cycles the cycles compared
  first_err_ps, first_err_intent_ps, first_err_miss_ps (tt) the transistor run's first
             compared edge error, the one intended (the settling run's locked error there plus
             STEP) and their difference, over FIRST_MISS_MAX (5 ps) a bench error once every
             figure is printed; cycles_first_err_ps, cycles_first_err_intent_ps and
             cycles_first_err_miss_ps likewise for run 2 (run 1's error); behav_err_c_ps the
             behavioural loop's own locked error there
  mash_checked  clocks of rtl/mash2.sv checked against the mirror (step 0)
  pump:      icp_ua (DC), icp_eff_ua, icp_lo_ua, icp_hi_ua and zero_offset_ps (on the
             filter), pump_on_filter (1: filter_pump; 0: the held-VT deck and the DC Icp),
             pump_pg_v
  mos, hbt   devices in the whole deck
  cost       every long run prints NAME_points, NAME_cpu_s and NAME_ms_a_point (main at tt;
             settle, cycles_t, cycles_b away from tt), ring_pump_cpu_s (steps 1 and 2 before
             the filter deck) and filter_pump_cpu_s; run_s, and cpu_s the bench's CPU seconds
             with its ngspice runs' (design review W8)
  tt also:   kv_mhz_v (the curve's slope at the held VT), ring_held_ghz and ring_vs_curve_pct
             (the whole deck's ring with VT held, timed in the run, against the curve),
             dv_mv (the move of the held voltages), ring_placed_ppm and dv2_mv (the moved
             ring timed again up to the captured edge, and the second move it gave),
             ring_moved_ppm (the ring after both moves, over the held cycles),
             ref_start_ns, step_at_ns, err_mean_ps, err_dev_ps, div_ppm, vt_v
  away from tt: settle_ppm, settle_dev_ps, settle_err_ps, settle_vt_v, settle_locked (run 1,
             judged as above on the behavioural ring's phase); cycles_count_errors,
             cycles_sign_judged, cycles_sign_errors (run 2), cycles_ring_agree_pct,
             cycles_charge_agree_pct, cycles_q_rms_fc (run 2 against run 3); div_edge_10_50_ps
             and div_edge_50_90_ps (run 2's DIV edge, which run 3's takes); cvt_pf;
             ring_held_ghz and ring_vs_curve_pct (the whole deck's ring with VT held against
             the curve); the cycle-by-cycle table in cycles_table.txt
"""
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402
import behav  # noqa: E402

T0 = time.time()
FREF = 100e6
N_RATIO = 29.6                  # 2.960 GHz carrier, spreading off
F_TARGET = N_RATIO * FREF
FREQ_WORD = int(round(N_RATIO * 2**20))      # 5.20 fixed point
STEPS_PER_CYCLE = 50            # kit notes: trap, 50 points a cycle for frequency
N_JUDGE = 32
T_KICK = 5e-9                   # the ring's start-up kick, once the supplies and the bias are up
T_SETTLE = 20e-9                # the ring, held at its operating point through the ramp and
                                # kicked at T_KICK, is within 0.02% of its final frequency
                                # (notes/loop-start-ring.md)
T_REF_MIN = 70e-9               # bench swaps (run_loop): its reference starts at the first
                                # divided edge after this (its decks do not hold the followers,
                                # and the divider's first periods after power-up are wrong)
T_PRE = 85e-9                   # bench swaps (run_loop): pre-run B's length
REF_RAMP = 20e-12               # the reference's edges: linear ramps of this (0 to VDD), centred
                                # on their times (a B-source step would land on a time point, late)
T_HOLD_RING = 2e-9              # the ring level and the bias cell are held at their operating
                                # point until here (ring_op), after the supplies' 1 ns ramp
CELLS = ["pfd", "cp_sw", "cp_core", "lpf", "bias", "vco_cell", "ef", "outbuf",
         "div23_cml", "cml2cmos", "div23_tspc", "p_latch"]
ROOT = sl.ROOT
LEVELS = ["spice/cp.spice", "spice/ring.spice", "spice/divider.spice", "spice/sculptspread.spice"]

# Codes held by the bench while the logic is not built: mid filter code, unit trim,
# default reset delay.
RCODE = "1000"
TRIM = "1000"
DLY = "011"


def bits(word, names):
    return {n: int(b) for n, b in zip(names, word)}


# ---- the modulator's own sequence (rtl/mash2.sv), mirrored here and checked against the RTL ----
#
# The whole deck releases mash2's reset at a known time and counts the divided edges after it
# (top_deck), so the modulator's state at the reference train is known before the run: the
# ratios of the periods about the train, and the cumulative deviation D of the divided edges
# from the mean ratio, which moves a locked loop's edge error by D / f cycle by cycle. The
# bench checks the mirror against the RTL itself in each run (mash_check, a d_cosim deck of
# rtl/mash2.sv clocked by a source) and every ratio the whole deck's P_IN carried against it.

MASH_FRAC = 20                  # mash2's fraction bits (5.20 fixed point)


def mash_words(word, n):
    """P (ratio - 16) that rtl/mash2.sv holds after each of its first n rising DIV edges from
    reset, for the FREQ word `word` (5.20), spreading off and hold low: MASH 1-1, stage 1
    accumulating the fraction, stage 2 stage 1's residue, c = c1[k] + c2[k] - c2[k-1], P
    saturated at 0 and 15 (the RTL's own equations)."""
    if not 0 <= word < 1 << 25 or n < 0:
        raise sl.BenchError(f"mash_words: word {word}, n {n}")
    mask = (1 << MASH_FRAC) - 1
    frac, wint = word & mask, word >> MASH_FRAC
    acc1 = acc2 = c2_d = 0
    out = []
    for _ in range(n):
        s1 = acc1 + frac
        s2 = acc2 + (s1 & mask)
        ratio = wint + (s1 >> MASH_FRAC) + (s2 >> MASH_FRAC) - c2_d
        out.append(min(15, max(0, ratio - 16)))
        acc1, acc2, c2_d = s1 & mask, s2 & mask, s2 >> MASH_FRAC
    return out


def mash_ratios(word, n):
    """The divider's ratio for the periods started by the 1st to n-th rising DIV edge after
    mash2's reset is released: p_latch loads P_IN on the same edge that clocks mash2, before
    mash2's new P has come out, so the period started by edge m takes the P of edge m - 1
    (edge 1's period divides by 16, reset's P = 0). Index 0 is edge 1."""
    p = [0] + mash_words(word, max(0, n - 1))
    return np.array([16 + x for x in p[:n]])


def mash_deviation(ratios, n_mean):
    """D of each divided edge from the first of `ratios` (the edge that starts ratios[0]): the
    cumulative deviation of the periods before it from the mean ratio, in ring periods
    (D[0] = 0; len(ratios) + 1 values)."""
    return np.concatenate([[0.0], np.cumsum(np.asarray(ratios, dtype=float) - n_mean)])


def includes(hdr, net):
    lines = [f".include {hdr}", f".include {net}"]
    lines += [f".include {ROOT / p}" for p in LEVELS]
    return "\n".join(lines)


WINDOW = (0.35, 0.85)       # the pump's VT window (the plan's band window)
BAND_MARGIN = 0.05          # the carrier must sit this far inside the window in the band picked


def pick_band(f_mid, f_edges, target=None):
    """The band for the carrier from f at VT 0.6 V (`f_mid`, {band: f}) and f at the window's
    ends less the margin (`f_edges`, {band: (f at 0.40 V, f at 0.80 V)}): of the bands whose
    f at those two VTs brackets the target, the one nearest the target at 0.6 V; None when no
    band measured holds it (f rises with VT, falls as the code rises)."""
    target = F_TARGET if target is None else target
    held = [b for b, (f_lo, f_hi) in f_edges.items() if f_lo < target < f_hi]
    if not held:
        return None
    return min(held, key=lambda b: (abs(f_mid[b] - target), b))


def ring_curve(wd, hdr, net):
    """The band for the carrier and f(VT) in it. A binary search of f at VT 0.6 V (f falls as
    the code rises) finds the two bands either side of the carrier; of those (and, if neither
    does, their outer neighbours) the band picked holds the carrier inside the VT window with
    BAND_MARGIN to spare at both ends, as the logic's search and recentring leave it (the
    nearest at 0.6 V alone can put the carrier past the window's top, where Kv collapses at
    ss_cold)."""
    import osc
    f_mid = {}

    def f_at(b):
        if b not in f_mid:
            f_mid[b] = osc.measure(wd, hdr, net, [(b, 0.6)])[0]
        return f_mid[b]

    lo, hi = 0, 15
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if f_at(mid) > F_TARGET else (lo, mid)
    v_lo, v_hi = WINDOW[0] + BAND_MARGIN, WINDOW[1] - BAND_MARGIN
    f_edges = {}
    band = None
    for cand in ((lo, hi), (lo - 1, hi + 1)):
        cand = [b for b in cand if 0 <= b <= 15 and b not in f_edges]
        if not cand:
            continue
        f = osc.measure(wd, hdr, net, [(b, v) for b in cand for v in (v_lo, v_hi)])
        for k, b in enumerate(cand):
            f_edges[b] = (f[2 * k], f[2 * k + 1])
            f_at(b)
        band = pick_band(f_mid, f_edges)
        if band is not None:
            break
    if band is None:
        raise sl.BenchError(f"no band holds {F_TARGET / 1e9} GHz between VT {v_lo} and {v_hi} V: "
                            + ", ".join(f"band {b}: {a / 1e9:.4f} to {z / 1e9:.4f} GHz"
                                        for b, (a, z) in sorted(f_edges.items())))
    return band, level_curve(wd, hdr, net, sl.corner(), band,
                             curve_vts(f_mid[band], f_edges[band], v_lo, v_hi)), f_mid


CURVE_AROUND = (-0.10, 0.0, 0.07, 0.15)   # the curve's points about the carrier's VT in bench
                                          # osc's frame: the level's loads slow the ring by
                                          # ~0.7% (+30 to 40 mV of VT), so the carrier falls
                                          # between the second and third


def curve_vts(f_mid, f_edges, v_lo, v_hi):
    """The VTs of the band's curve f(VT): CURVE_AROUND about the carrier's VT on bench osc's
    three points (f at v_lo, 0.6 V and v_hi; f rises with VT), within 0.25 to 0.95 V. The
    runs settle within a few mV of the carrier, so the curve is measured there, not across
    the whole window."""
    v0 = float(np.interp(F_TARGET, [f_edges[0], f_mid, f_edges[1]], [v_lo, 0.6, v_hi]))
    return sorted({round(min(0.95, max(0.25, v0 + d)), 4) for d in CURVE_AROUND})


# The ring's curve f(VT) for the behavioural ring of runs 1 and 3 is measured with the loads the
# ring has in the whole level: bench osc's frame carries CBUF (15 fF) for the output buffer and
# not the level's 10 fF routes on P0/N0; with the buffer cell and those routes the ring runs
# 0.76% slower (ss_hot, band 0, VT 0.587 V: 2.9551 against 2.9327 GHz), and the whole deck's
# ring with VT held ran 2.9345 GHz (notes/loop-start-ring.md).
CURVE_SKIP, CURVE_COUNT = 30, 30     # rising crossings skipped after the kick (~10 ns), then timed
CURVE_T = 24e-9                      # each point's run: 62 cycles down to 2.58 GHz, 13% under
                                     # the carrier (the curve's points lie within ~10% of it)


def level_curve(wd, hdr, net, c, band, vts):
    """f(VT) of the ring in band `band` at each VT of `vts`, each point a transient from the
    operating point (kicked, as bench osc), in bench osc's frame with the output buffer cell
    and its load and the level's P0/N0 routes in place of CBUF, at the whole deck's time step;
    timed over CURVE_COUNT rising crossings of P0 - N0 after CURVE_SKIP. [(vt, f), ...]."""
    import osc
    tstep = 1.0 / (F_TARGET * STEPS_PER_CYCLE)
    lines = ["* loop: the ring's curve with the whole level's loads on P0/N0"]
    lines += [ln for ln in osc.frame(hdr, net, c, band, vts[0]) if not ln.startswith("CBUF")]
    lines += ["* the level's routes on P0/N0 (spice/sculptspread.spice) and the output buffer with",
              "* the serializer's load (as the whole deck)",
              "Cw_p0 p0 0 10f", "Cw_n0 n0 0 10f",
              "XOB p0 n0 ckoutp ckoutn itb vcc 0 outbuf",
              "Cl1p ckoutp 0 20f", "Rlp ckoutp ckp_far 10", "Cl2p ckp_far 0 80f",
              "Cl1n ckoutn 0 20f", "Rln ckoutn ckn_far 10", "Cl2n ckn_far 0 80f",
              ".control", "set num_threads=1"]
    for i, v in enumerate(vts):
        lines += [f"alter vvt dc={v}", f"tran {tstep:.4e} {CURVE_T:.4e} 0 {tstep:.4e}",
                  "let d = v(p0) - v(n0)",
                  f"meas tran ta when d=0 rise={CURVE_SKIP}",
                  f"meas tran tb when d=0 rise={CURVE_SKIP + CURVE_COUNT}",
                  f"echo pt {i} $&ta $&tb", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    out = sl.run(wd, "level_curve", "\n".join(lines))
    return list(zip(vts, curve_parse(out, len(vts))))


def curve_parse(out, n):
    """f per point from the deck's `pt i ta tb` lines: CURVE_COUNT periods from ta to tb; each
    point must be there once, with tb after ta and f within 1 to 10 GHz."""
    res = {}
    for line in out.splitlines():
        f = line.split()
        if f and f[0] == "pt":
            try:
                if len(f) != 4:
                    raise ValueError
                i, ta, tb = int(f[1]), float(f[2]), float(f[3])
            except ValueError:
                raise sl.BenchError(f"level_curve: unparsed line: {line}")
            if i in res:
                raise sl.BenchError(f"level_curve: point {i} twice")
            if not tb > ta:
                raise sl.BenchError(f"level_curve: point {i}: crossings out of order ({line})")
            res[i] = CURVE_COUNT / (tb - ta)
    if sorted(res) != list(range(n)):
        raise sl.BenchError(f"level_curve: {n - len(res)} of {n} points have no timing")
    fs = [res[i] for i in range(n)]
    if not all(1e9 < x < 10e9 for x in fs):
        raise sl.BenchError(f"level_curve: f out of range: {fs}")
    return fs


F_CVT = 4e6                 # the tuning port's capacitance is read at this frequency
# The nodes of bench osc's ring frame (ring level XR, bias cell XB) that the whole deck holds
# at their operating point through the supplies' ramp, and their names in the whole deck
# (each stage's band-capacitor bottom plates d*, varactor gates g* and gate-bias string vg*;
# every net of the bias cell and its outputs; each HBT's self-heating node t, of the stages'
# and the followers'; the followers' emitters e* and their AC-coupled outputs, CKP/CKN and
# the copies' DP*/DN*). Without the followers' nodes, cell 1's clock common mode starts
# ~0.18 V under VCM and climbs with a time constant of tens of ns: the divider gave its
# first edge at 39 ns at tt and none in 80 ns at ss_hot; with them it counts right from its
# first edges, 4 to 7 ns (notes/loop-sshot-div-edge.md)
RING_HOLD = re.compile(r"(xr\.xs\d\.(d\d[pn]|g[abc][pn]|vg[abc])|xb\.[a-z0-9_]+"
                       r"|xr\.x[sf]\d\.xq\d\.t|xr\.xf\d\.e[pn]|xr\.d[pn]\d"
                       r"|itr|itc|itb|vmid|vcm|ckp|ckn)")
RING_PORTS = {"itr": "xtop.it_ring", "itc": "xtop.it_cml", "itb": "xtop.it_buf",
              "vmid": "xtop.vmid", "vcm": "xtop.vcm", "ckp": "xtop.ckp", "ckn": "xtop.ckn"}


def ring_op(wd, hdr, net, c, band, vt):
    """The ring level and the bias cell at their operating point at the corner, band and VT
    (bench osc's frame, as bench osc starts each point): ({whole-deck node: volts} of the
    nodes RING_HOLD names, the ring's tuning-port capacitance C_VT there). Started from zero
    with its supplies ramped, the whole deck's ring drifts for over 100 ns (the band
    capacitors' floating bottom plates, the varactors' AC-coupled gates, the bias cell's
    VMID/VQ chain, the followers' coupling and the HBTs' self-heating start far from their
    operating point; notes/loop-start-ring.md); held there through the ramp it starts as
    bench osc's does, and the divider's clock sits at its common mode from the start. C_VT = -Im(I(VT)) / (2 pi F_CVT) with an
    AC source on VT: the varactors' channels on VTR, which runs 1 and 3 carry as a capacitor
    and every run counts in the net charge of a cycle."""
    import osc
    lines = ["* loop: the ring level and the bias cell at their operating point"]
    lines += [(f"VVT vt 0 {vt} ac 1" if ln.startswith("VVT ") else ln)
              for ln in osc.frame(hdr, net, c, band, vt)]
    lines += [".control", "set num_threads=1", "op", "print all",
              f"ac lin 1 {F_CVT:.6g} {F_CVT:.6g}",
              f"let cvt = -imag(i(vvt)) / ({2 * np.pi * F_CVT:.9g})",
              "echo cvt 0 $&cvt", ".endc", ".end", ""]
    out = sl.run(wd, "ring_op", "\n".join(lines))
    return ring_op_parse(out), cvt_parse(out, 1)[0]


def ring_op_parse(out):
    """{whole-deck node: volts} from `print all` after `op` in bench osc's frame; every ring
    stage (xr.xs0 to xr.xs3) and the bias cell must have held nodes, or it raises."""
    held = {}
    for m in re.finditer(r"^\s*([A-Za-z0-9_.#]+)\s*=\s*(\S+)\s*$", out, re.M):
        name, val = m.group(1).lower(), m.group(2)
        if "#" in name or not RING_HOLD.fullmatch(name):
            continue
        try:
            v = float(val)
        except ValueError:
            raise sl.BenchError(f"ring_op: unparsed value: {m.group(0).strip()}")
        if name in RING_PORTS:
            held[RING_PORTS[name]] = v
        elif name.startswith("xr."):
            held["xtop.xring." + name[3:]] = v
        else:
            held["xtop.xbias." + name[3:]] = v
    for part in [f"xtop.xring.xs{k}." for k in range(4)] + ["xtop.xbias."]:
        if not any(n.startswith(part) for n in held):
            raise sl.BenchError(f"ring_op: no node of {part[:-1]} at the operating point "
                                "(the cells' net names changed?)")
    return held


def cvt_parse(out, n):
    """C_VT (F) per VT point from the deck's `cvt` lines; each must be there, in 10 fF to 20 pF."""
    res = {}
    for line in out.splitlines():
        f = line.split()
        if f and f[0] == "cvt":
            try:
                if len(f) != 3:
                    raise ValueError
                res[int(f[1])] = float(f[2])
            except ValueError:
                raise sl.BenchError(f"ring_cvt: unparsed line: {line}")
    if sorted(res) != list(range(n)):
        raise sl.BenchError(f"ring_cvt: {n - len(res)} of {n} points have no result")
    cvt = [res[i] for i in range(n)]
    if not all(10e-15 < x < 20e-12 for x in cvt):
        raise sl.BenchError(f"ring_cvt: C_VT out of range: {cvt}")
    return cvt


def pump_current(wd, hdr, net):
    import detpump
    return detpump.icp(wd, hdr, net)


def zero_offset(wd, hdr, net, icp):
    """The divided edge's lag behind the reference at which the detector and pump put no net
    charge into VT in a cycle (bleed included), at the corner: detpump's charge deck at four
    offsets, VT held at 0.6 V, a straight-line fit. The loop settles at this offset."""
    import detpump
    offs = np.array([200.0, 400.0, 600.0, 800.0])
    q = detpump._charges(wd, hdr, net, list(offs), "zero_q")
    slope, q0 = np.polyfit(offs * 1e-12, q, 1)
    if not 0.5 * icp < slope < 2.0 * icp:
        raise sl.BenchError(f"zero_q: charge slope {slope * 1e6:.1f} uA against Icp "
                            f"{icp * 1e6:.1f} uA: the detector or pump does not work")
    t0 = -q0 / slope
    if not 0.0 < t0 < 2e-9:
        raise sl.BenchError(f"zero_q: zero-charge offset {t0 * 1e12:.0f} ps is outside 0 to 2 ns")
    return t0


def pump_gate(wd, hdr, net, c):
    """The pump's reference gate PG (cp_core) at its DC operating point at the corner, for the
    hold below: bench detpump's pump core (bias, filter, cp_core, its codes as this bench's)
    with the switches off and VT at 0.6 V."""
    import detpump
    if (TRIM, RCODE, DLY) != ("1000", "1000", "011"):
        raise sl.BenchError("pump_gate: detpump's pump core holds TRIM 1000, RCODE 1000, DLY 011")
    vdd = c["vdd"]
    deck = f"""* loop: the pump's reference gate PG at its operating point, corner {c['name']}
.include {hdr}
.include {net}
{detpump._pump_core(vdd)}XS 0 VDD 0 VDD VT DUMP IUP IDN VDD 0 cp_sw
VT VT 0 0.6
.control
set num_threads=1
op
print v(xc.pg) v(rrep) v(vmid)
.endc
.end
"""
    out = sl.run(wd, "pump_pg", deck)
    m = re.findall(r"v\(xc\.pg\)\s*=\s*([-+0-9.eE]+)", out)
    if not m:
        raise sl.BenchError("pump_pg: no operating point of PG")
    return float(m[-1])


def behavioural_lock(wd, c, curve, icp, ibleed, v0=0.6):
    """Run the behavioural loop from VT = v0 (the curve's VT at the carrier); return its final
    VT1 (pump node) and VT."""
    f0 = F_TARGET
    deck = f"""* behavioural loop, corner {c['name']}
.param vdd={c['vdd']}
VREF refs 0 sin(0 1 {FREF:.6e} 2e-9)
{behav.vco(curve, f0, vt='VTR', out='PH')}
Bdivs divs 0 V = sin(2*pi*({f0:.9e}*time + v(PH)) / {N_RATIO:.9f})
{behav.pfd_pump('refs', 'divs', 'VT1', icp, ibleed)}
{behav.lpf('VT1', 'VTR')}
.ic v(VT1)={v0:.5f} v(N1b)={v0:.5f} v(VTR)={v0:.5f} v(PH)=0
.control
set num_threads=1
tran 20p 4u 0 20p uic
meas tran vt1_end avg v(VT1) from=3.5u to=4u
meas tran vtr_end avg v(VTR) from=3.5u to=4u
meas tran n1_end avg v(N1b) from=3.5u to=4u
meas tran ph_a find v(PH) at=2u
meas tran ph_b find v(PH) at=4u
.endc
.end
"""
    out = sl.run(wd, "behav_loop", deck)
    m = sl.measures(out, ["vt1_end", "vtr_end", "n1_end", "ph_a", "ph_b"])
    m["ph_slope"] = (m["ph_b"] - m["ph_a"]) / 2e-6
    if abs(m["ph_slope"]) > 1e-5 * F_TARGET:   # off the carrier by over 10 ppm: not locked
        raise sl.BenchError(f"behavioural loop did not lock: f error {m['ph_slope']:.3g} Hz")
    return m


def top_deck(c, inc, band, state, tstop, ref_delay, cosim, t_release=1.0, dv=0.0, extra=(),
             fcorr=None):
    """The whole deck: the IP (levels and cells in `inc`), its supplies, load and stimuli.
    `extra`: more vectors written after the usual seven (the two-run path's ten cycles).
    `fcorr` (the step run at tt): the run stops at fcorr["t_stop"], times fcorr["k"] ring
    periods from fcorr["t0"], moves the three held filter voltages by (f0 - f) / fcorr["kv"]
    (echoed as `fcorr f dv`) and resumes: one session, no second start of the deck."""
    vdd, vcc = c["vdd"], c["vcc"]
    controls = {**bits(f"{band:04b}", ["B3", "B2", "B1", "B0"]),
                **bits(TRIM, ["TRIM3", "TRIM2", "TRIM1", "TRIM0"]),
                **bits(RCODE, ["RCODE3", "RCODE2", "RCODE1", "RCODE0"]),
                **bits(DLY, ["DLY2", "DLY1", "DLY0"]), "PRESET": 0, "EN": 1}
    # band code: the ring's B bits switch capacitors in (1 = lower f); band index 0 = top
    src = "\n".join(f"V{k} {k} 0 pwl(0 0 1n {vdd * v})" for k, v in controls.items())
    tstep = 1.0 / (F_TARGET * STEPS_PER_CYCLE)
    # REF: lone early edges (`clears`: each meets a divided edge that came with no reference,
    # so the detector is left clear), then the 100 MHz train from t_train (None: held low);
    # two sources in series
    clears, t_train = ref_delay
    if not clears:
        ref = "VREF1 REF refm 0"
    else:
        pts = ["0 0"]
        for tc in clears:
            pts += [f"{tc:.6e} 0", f"{tc + 20e-12:.6e} {vdd}", f"{tc + 0.5e-9:.6e} {vdd}",
                    f"{tc + 0.52e-9:.6e} 0"]
        ref = f"VREF1 REF refm pwl({' '.join(pts)})"
    trigger = isinstance(t_train, dict)
    if trigger:
        # The counted train (design review W3). mash2's reset (rst_n) is released by a
        # flip-flop at the first falling DIV edge after t_rel (between two rising edges, as
        # rtl/mash2.sv asks), and a shift register of J flip-flops clocked by DIV counts the
        # rising edges after it: the J-th (the captured edge) sets TGO, whose time a 1 F
        # integrator holds (TH, in seconds as volts). The modulator has then been clocked
        # exactly J times, so the ratios about the train are known before the run
        # (mash_ratios). The reference train starts V(D0N) after TH (a source the session may
        # set, below): K edges into the held filter, which give the pump its periodic state in
        # lock, then the compared edges, STEP earlier (the phase step; 0 in the two-run path);
        # the filter and the pump's gate are let go 0.5 ns before the first compared edge.
        # A lone reference edge 1 ns after TH clears the detector, and before TH a lone edge
        # (0.5 ns wide) 1 ns after every divided edge keeps it clear: a divided edge left
        # unanswered holds DN on with the UP current in DUMP alone (notes/loop-pump-history.md).
        # The train's edges are linear ramps of REF_RAMP in time (no step for the simulator
        # to land on late), centred on their times; the clearing edges' times do not matter.
        tr_ = t_train
        j_cap, k_pre, step = tr_["j"], tr_["k"], tr_.get("step", 0.0)
        if j_cap < 2 or k_pre < 1:
            raise sl.BenchError(f"top_deck: the train needs J >= 2 and K >= 1 ({j_cap}, {k_pre})")
        chain = "\n".join(f"Acnt{m} {'rstd' if m == 1 else f'q{m - 1}'} divd tnul tnul q{m} q{m}b trg_ff"
                           for m in range(1, j_cap + 1))
        t_sw = f"v(th) + v(d0n) + {(k_pre - 0.25) / FREF:.6e}"
        ramp_u = REF_RAMP * FREF           # the ramp as a share of a reference period
        ref += f"""
Vrel reln 0 pwl(0 0 {tr_['t_rel']:.6e} 0 {tr_['t_rel'] + 10e-12:.6e} {vdd})
Adiv [DIV reln] [divd reld] adc_div
.model adc_div adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)
Atnul tnul trg_lo
.model trg_lo d_pulldown(load=1f)
Ainv divd divn trg_inv
.model trg_inv d_inverter(rise_delay=1p fall_delay=1p)
Arst reld divn tnul tnul rstd rstdb trg_ff
.model trg_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
{chain}
Atda [q{j_cap}] [goa] trg_dac
.model trg_dac dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
* TH, the captured edge's own time: a 1 F integrator of 1 A that DIV's rise itself turns off
* (linearly from 0.4 to 0.6 VDD), armed 1 ns after the falling DIV edge that follows edge
* J - 1 and latched 0.2 ns after the digital capture: the 50% crossing of DIV to a fraction
* of a ps (a digital event lands on the first time point after the crossing, up to a step late)
Aarm q{j_cap - 1} divn tnul tnul armf armfb trg_ff
Aarmd armf armd trg_d1
Aarma [armd] [arma] trg_dac
Agod q{j_cap} qjd trg_d02
.model trg_d02 d_buffer(rise_delay=0.2n fall_delay=0.2n)
Agoda [qjd] [godla] trg_dac
Bth 0 th I = v(godla) > 0.5 ? 0 : (v(arma) > 0.5 ? 1 - min(1, max(0, (v(DIV) - {0.4 * vdd:.6g}) / {0.2 * vdd:.6g})) : 1)
Cth th 0 1
Vd0 d0n 0 {tr_['d0']:.6e}
Acd1 divd tdiv1 trg_d1
.model trg_d1 d_buffer(rise_delay=1n fall_delay=1n)
Acd2 tdiv1 tdiv2 trg_d2
.model trg_d2 d_buffer(rise_delay=0.5n fall_delay=0.5n)
Acl [tdiv1 ~tdiv2 q{j_cap}b] tclr trg_and
.model trg_and d_and(rise_delay=1p fall_delay=1p)
Acla [tclr] [clra] trg_dac
Bph rph 0 V = {FREF:.6e} * (time - v(th) - v(d0n) + {REF_RAMP / 2:.6e} + (time > {t_sw} ? {step:.6e} : 0))
Bref refb 0 V = {vdd} * max(v(clra), max((v(goa) > 0.5 && time > v(th) + 1e-9 && time < v(th) + 1.5e-9) ? 1 : 0, (v(goa) > 0.5 && v(rph) > -{ramp_u:.6e}) ? (v(rph) - floor(v(rph)) < 0.5 ? min(1, (v(rph) - floor(v(rph))) / {ramp_u:.6e}) : max(0, 1 - (v(rph) - floor(v(rph)) - 0.5) / {ramp_u:.6e})) : 0))
EREF2 refm 0 refb 0 1"""
    elif t_train is None:
        ref += "\nVREF2 refm 0 0"
    else:
        ref += (f"\nVREF2 refm 0 pulse(0 {vdd} {t_train:.6e} 20p 20p {0.5 / FREF - 20e-12:.6e} "
                f"{1 / FREF:.6e})")
    if cosim:
        fw = " ".join("hi" if b == "1" else "lo" for b in f"{FREQ_WORD:025b}")
        if trigger:
            rst = "* the modulator: rtl/mash2.sv through d_cosim (Verilator), clocked by DIV; its reset\n" \
                  "* released by the train's flip-flop (above)"
        else:
            rst = f"""* the modulator: rtl/mash2.sv through d_cosim (Verilator), clocked by DIV;
* reset released at 0.25 ns, before the first divided edge
Vrst rsta 0 pwl(0 0 0.2n 0 0.25n {vdd})
Adiv [DIV rsta] [divd rstd] adc_div
.model adc_div adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)"""
        mod = f"""{rst}
Ahi hi tie_hi
Alo lo tie_lo
.model tie_hi d_pullup(load=1f)
.model tie_lo d_pulldown(load=1f)
Amash [rstd divd {fw}] [pd3 pd2 pd1 pd0] mash
.model mash d_cosim(simulation="{cosim}" delay=0.1n)
Ap [pd3 pd2 pd1 pd0] [P_IN3 P_IN2 P_IN1 P_IN0] dac_p
.model dac_p dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
"""
    else:
        mod = "\n".join(f"VP{i} P_IN{i} 0 0" for i in range(4))
    # The filter's three nodes are held at the behavioural loop's locked voltages by ideal
    # sources through bench switches until t_release (just before the reference starts),
    # then let go (off: 1 TOhm): the state the transistor loop starts from.
    hctl = f"pwl(0 1 {t_release:.6e} 1 {t_release + 10e-12:.6e} 0)" if t_release < tstop else "1"
    if trigger:
        hctl_src = (f"Bhctl hctl 0 V = (v(goa) > 0.5 && time > v(th) + v(d0n) + "
                    f"{k_pre / FREF - step - 0.5e-9:.6e}) ? 0 : 1")
    else:
        hctl_src = f"Vhctl hctl 0 {hctl}"

    def held(v):
        # the held voltage, moved by dv at T_SETTLE (the frequency error pre-run B measured)
        if dv == 0.0:
            return f"{v:.5f}"
        return f"pwl(0 {v:.5f} {T_SETTLE:.4e} {v:.5f} {T_SETTLE + 1e-9:.4e} {v + dv:.5f})"

    ics = f"""{hctl_src}
.model hold_sw sw(vt=0.5 vh=0.1 ron=100 roff=1e12)
Vh_vt h_vt 0 {held(state['vt1_end'])}
Vh_n1 h_n1 0 {held(state['n1_end'])}
Vh_vtr h_vtr 0 {held(state['vtr_end'])}
Sh_vt vtx h_vt hctl 0 hold_sw
Sh_n1 xtop.xcp.xlpf.n1 h_n1 hctl 0 hold_sw
Sh_vtr xtop.vtr h_vtr hctl 0 hold_sw
* the pump's reference gate PG, held at its operating point with the filter: cp_core's
* reference loop slews PG (~4 pF) from a cold start in ~0.3 us (notes/pump-startup.md)
Vh_pg h_pg 0 {state['pg']:.5f}
Sh_pg xtop.xcp.xcore.pg h_pg hctl 0 hold_sw
.ic v(vtx)={state['vt1_end']:.5f} v(xtop.xcp.xlpf.n1)={state['n1_end']:.5f} v(xtop.vtr)={state['vtr_end']:.5f}"""
    if trigger:
        ics += " v(th)=0"
    if state.get("ring_op"):
        # the ring level's and the bias cell's slow nodes, held at their operating point
        # through the supplies' ramp (ring_op): the ring then runs at its curve's frequency
        # within a few ns of its kick, not after ~100 ns of start-up drift
        ics += (f"\n* the ring level and the bias cell at their operating point until "
                f"{T_HOLD_RING * 1e9:.1f} ns\n"
                f"Vhring hring 0 pwl(0 1 {T_HOLD_RING:.4e} 1 {T_HOLD_RING + 10e-12:.4e} 0)")
        for k, (node, v) in enumerate(sorted(state["ring_op"].items())):
            ics += f"\nVhr{k} hr{k} 0 {v:.6g}\nShr{k} {node} hr{k} hring 0 hold_sw"
    save = "save v(ref) v(div) v(xtop.vtr) v(ckoutp) v(ckoutn) i(vdd) i(vcc) " + " ".join(extra)
    stop, corr = "", ""
    if fcorr is not None:
        if dv != 0.0:
            raise sl.BenchError("top_deck: fcorr moves the held voltages itself (dv must be 0)")
        # the session's stops are its first breakpoints (before the saves), numbered from 1;
        # each is deleted once handled, before the run resumes
        n_stop = 0
        mv, pl = fcorr.get("move"), fcorr.get("place")
        if mv is not None:
            # stop 1 (tt): the held ring timed, the held voltages moved by its frequency error
            # over the curve's Kv
            n_stop += 1
            stop += f"stop when time > {mv['t_stop']:.6e}\n"
            corr += ("let dfc = v(ckoutp) - v(ckoutn)\n"
                     f"meas tran fca when dfc=0 rise=1 td={mv['t0']:.6e}\n"
                     f"meas tran fcb when dfc=0 rise={mv['k'] + 1} td={mv['t0']:.6e}\n"
                     f"let fcf = {mv['k']} / (fcb - fca)\n"
                     f"let fcdv = ({F_TARGET:.9e} - fcf) / {mv['kv']:.6e}\n"
                     f"let fhvt = {state['vt1_end']:.6f} + fcdv\n"
                     f"let fhn1 = {state['n1_end']:.6f} + fcdv\n"
                     f"let fhvtr = {state['vtr_end']:.6f} + fcdv\n"
                     "echo fcorr $&fcf $&fcdv\n"
                     "alter vh_vt dc = $&fhvt\n"
                     "alter vh_n1 dc = $&fhn1\n"
                     "alter vh_vtr dc = $&fhvtr\n"
                     f"delete {n_stop}\nresume\n")
        if pl is not None:
            # the next stop, 0.2 ns after the captured edge: the ring timed up to it, and the
            # train's start set for that frequency (the compared edge comes `periods` ring
            # periods after TH; train_plan)
            if not trigger:
                raise sl.BenchError("top_deck: the train's placement needs the counted train")
            n_stop += 1
            stop += "stop when v(godla) > 0.5\n"
            # (a `let` vector holds the data up to its own time: taken again here)
            corr += ("let dfc2 = v(ckoutp) - v(ckoutn)\n"
                     f"meas tran fcc when dfc2=0 rise=1 td={pl['t0']:.6e}\n"
                     f"meas tran fcd when dfc2=0 rise={pl['k'] + 1} td={pl['t0']:.6e}\n"
                     f"let fcf2 = {pl['k']} / (fcd - fcc)\n")
            if pl.get("kv") is not None:
                # tt: the held voltages moved once more by what is left of the error (the held
                # ring drifts by ~-0.01% over the tens of ns after its first timing), and the
                # train placed for F_TARGET
                if mv is None:
                    raise sl.BenchError("top_deck: a second move needs the first")
                corr += (f"let fdv2 = ({F_TARGET:.9e} - fcf2) / {pl['kv']:.6e}\n"
                         "let fhvt2 = fhvt + fdv2\n"
                         "let fhn12 = fhn1 + fdv2\n"
                         "let fhvtr2 = fhvtr + fdv2\n"
                         "echo fcorr2 $&fcf2 $&fdv2\n"
                         "alter vh_vt dc = $&fhvt2\n"
                         "alter vh_n1 dc = $&fhn12\n"
                         "alter vh_vtr dc = $&fhvtr2\n"
                         f"let fd0 = {pl['periods'] / F_TARGET:.9e} - {pl['k_pre'] / FREF:.9e} - {pl['e_c']:.6e}\n")
            else:
                corr += f"let fd0 = {pl['periods']:d} / fcf2 - {pl['k_pre'] / FREF:.9e} - {pl['e_c']:.6e}\n"
            corr += ("echo fd0 $&fd0 $&fcf2\n"
                     "alter vd0 dc = $&fd0\n"
                     f"delete {n_stop}\n")
            if pl.get("end_after") is not None:
                # the run ends `end_after` after the train's start (TH is the 1 F integrator's
                # value, its largest so far): a last stop, after which the session goes on to
                # its records instead of the deck's stop time (set for the latest TH)
                corr += ("meas tran thm max v(th)\n"
                         f"let fend = thm + fd0 + {pl['end_after']:.6e}\n"
                         "echo fend $&fend\n"
                         "stop when time > $&fend\n")
            corr += "resume\n"
            save += " v(godla)"
    return f"""* sculptspread: whole transistor loop, corner {c['name']}
{inc}
* supplies ramp up in 1 ns from an all-zero start (uic); the filter starts at its locked
* voltages (held, below) and the ring is kicked (50 fC a side) once the bias is up
VDD vdd 0 pwl(0 0 1n {vdd})
VCC vcc 0 pwl(0 0 1n {vcc})
Ikickp 0 xtop.p0 pulse(0 1m {T_KICK:.3e} 10p 10p 50p 1)
Ikickn xtop.n0 0 pulse(0 1m {T_KICK:.3e} 10p 10p 50p 1)
{ref}
{src}
{mod}
Xtop REF EN B3 B2 B1 B0 TRIM3 TRIM2 TRIM1 TRIM0 RCODE3 RCODE2 RCODE1 RCODE0
+ DLY2 DLY1 DLY0 PRESET P_IN3 P_IN2 P_IN1 P_IN0 DIV CKOUTP CKOUTN VTX vdd vcc 0 sculptspread
* output buffer's load: serializer input 2 x 60 fF at the end of a 200 um line (pi model)
Cl1p CKOUTP 0 20f
Rlp CKOUTP ckp_far 10
Cl2p ckp_far 0 80f
Cl1n CKOUTN 0 20f
Rln CKOUTN ckn_far 10
Cl2n ckn_far 0 80f
{ics}
.options method=trap klu
.control
set num_threads=1
* ngspice sets trtol to 1 once a deck holds XSPICE devices (the modulator, the train's
* flip-flops): its time steps then fall to ~5.2 ps, 192 points a ns, against the 6.76 ps
* (50 a ring period) the deck asks; back to ngspice's default 7 (notes/loop-counted-train.md)
set xtrtol=7
{stop}{save}
tran {tstep:.4e} {tstop:.4e} 0 {tstep:.4e} uic
{corr}rusage tranpoints traniter trantime
wrdata loop_wave.txt v(ref) v(div) v(ckoutp) v(ckoutn) i(vdd) i(vcc) v(xtop.vtr) {" ".join(extra)}
.endc
.end
"""


def _trapezoid(y, x):
    """The integral of y over x (numpy 2 names it trapezoid, numpy 1 trapz)."""
    return (np.trapezoid if hasattr(np, "trapezoid") else np.trapz)(y, x)


def edges(t, v, level, rising=True):
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


D_MATCH = 0.02             # freq_window: the modulator's D at both ends of the window within this


def freq_window(dev, n_min, tol=D_MATCH):
    """The cycles over which the lock judge times the ring: the fewest, n_min or more, ending
    at the last pair, whose two end edges have the same modulator deviation D (`dev`, per
    pair, ring periods) within tol. The ring's phase at a reference edge carries the loop's
    answer to the last few cycles' D (at tt +-45 milli-periods, period 5 cycles at N = 29.6),
    which over 16 cycles reads as -97 to +122 ppm from the window's phase alone
    (notes/loop-counted-train.md); with D matched it cancels. None when no such window fits."""
    d = np.asarray(dev, float)
    for n in range(n_min, len(d)):
        if abs(d[-1] - d[-1 - n]) <= tol:
            return n
    return None


def judge(t, ref, div, outp, outn, ivdd, ivcc, vt, c, t_train, n_judge=N_JUDGE, dev=None):
    """The lock judge over the last cycles from the reference edges after t_train: the
    n_judge-cycle running mean of the edge error within 100 ps of its final value over the
    last n_judge means, and the ring's mean frequency (its crossings) within 100 ppm of the
    carrier over the last n_judge cycles, or, given the modulator's deviation D of each
    pair (`dev`, from the first), over freq_window's cycles (n_judge or more). Power over
    the same cycles."""
    tr = edges(t, ref, 0.5 * c["vdd"])
    tr = tr[tr > t_train - 1e-9]        # the train only (not the lone clearing edge)
    td = edges(t, div, 0.5 * c["vdd"])
    if len(tr) < 2 * n_judge + 2 or len(td) < 2 * n_judge + 2:
        raise sl.BenchError(f"too few edges: {len(tr)} reference, {len(td)} divided")
    # pair the first reference edge with the nearest divided edge, then edge k with edge k:
    # a lost or extra divided edge (a slip) shows as a one-period jump in the error
    k0 = int(np.argmin(np.abs(td - tr[0])))
    n = min(len(tr), len(td) - k0)
    tr = tr[:n]
    err = td[k0:k0 + n] - tr
    run = np.convolve(err, np.ones(n_judge) / n_judge, mode="valid")
    last = run[-n_judge:]
    steady = last[-1]
    n_f = n_judge
    if dev is not None:
        if len(dev) < n:
            raise sl.BenchError(f"judge: D for {len(dev)} pairs, {n} paired")
        n_f = freq_window(dev[:n], n_judge)
        if n_f is None:
            raise sl.BenchError(f"judge: no window of {n_judge} cycles or more with D matched")
    t_a, t_b = tr[-n_f - 1], tr[-1]
    win = (t >= t_a) & (t <= t_b)
    xo = edges(t[win], outp[win] - outn[win], 0.0)
    f_ring = (len(xo) - 1) / (xo[-1] - xo[0])
    f_div = f_ring / N_RATIO
    ppm = (f_div / FREF - 1) * 1e6
    dev_ps = np.max(np.abs(last - steady)) * 1e12
    locked = int(abs(ppm) <= 100 and dev_ps <= 100)
    p = -(_trapezoid(ivdd[win], t[win]) * c["vdd"] + _trapezoid(ivcc[win], t[win]) * c["vcc"]) \
        / (t[win][-1] - t[win][0])
    return dict(locked=locked, ppm=ppm, dev_ps=dev_ps, err_ps=steady * 1e12, f_ring=f_ring,
                power_mw=p * 1e3, vt=float(np.mean(vt[win])), err=err, tr=tr, run=run,
                n_freq=n_f)


def device_count(paths, top="sculptspread"):
    """MOS and HBT instances under `top`, through the subcircuit hierarchy of the files in
    `paths` (each instance counted once for every time it is placed); the deck's cost scales
    with the MOS count (design review T7)."""
    subs, cur = {}, None
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            f = line.split(";")[0].split()
            if not f or f[0].startswith("*"):
                continue
            key = f[0].lower()
            if key == ".subckt":
                cur = subs.setdefault(f[1].lower(), [])
            elif key == ".ends":
                cur = None
            elif cur is not None and key.startswith("x"):
                pos = [w for w in f[1:] if "=" not in w]
                cur.append(pos[-1].lower())
    if top not in subs:
        raise sl.BenchError(f"device count: no subcircuit {top}")

    def count(name):
        n = {"mos": 0, "hbt": 0}
        for m in subs.get(name, []):
            if m in subs:
                for k, v in count(m).items():
                    n[k] += v
            elif "mos" in m:
                n["mos"] += 1
            elif m.startswith("npn"):
                n["hbt"] += 1
        return n
    return count(top)


def run_loop(c, wd, inc, band, curve, icp, cosim, t_run, n_judge, pg, t_lead=0.0425 / FREF,
             state=None, correct_f=True, extra=(), held_ring=None):
    """Behavioural lock, pre-runs and the main run of the deck that `inc` includes; judged
    (bench swaps' steps; the bench's own runs use the counted train, counted_run).
    `pg`: the pump's reference gate at its operating point (pump_gate), held until release;
    `t_lead`: how far the reference train's first edge leads the divided edge; `state`: the
    filter's voltages to start from (default: the behavioural loop's); correct_f=False
    leaves the held voltages where they are; with `extra` vectors the main run's waveforms
    come back unjudged as (t_train, t, waveforms)."""
    if state is None:
        state = behavioural_lock(wd, c, curve, icp, 0.0425 * icp)
        sl.figure("vt_behav_v", state["vtr_end"])
    state["pg"] = pg
    if held_ring is not None:
        state["ring_op"] = held_ring
    # Pre-runs (design review R10: start the transistor deck in lock, not from acquisition).
    # The deck starts from zero (uic) with the filter at the behavioural loop's voltages.
    # A: reference held low, 4 ns: the divider may give a rising edge while the supplies
    #    ramp; a lone reference edge meets it, so the detector is left clear.
    # B: with that edge, T_PRE, filter held (below).
    # The runs are the same circuit as the main run up to T_SETTLE; the main run then moves
    # the held voltages by the frequency error, clears the detector with one more lone edge
    # and starts the reference train t_lead before a divided edge (by default the bleed's
    # 0.425 ns).
    clears = power_up_clears(c, wd, inc, band, state)
    # B then measures the ring's frequency in the whole deck with the filter held (its loads
    # differ from the osc bench's), and the held voltages move by the frequency error over the
    # local Kv for the main run; the divided edge moves by a share of a ring period, which the
    # loop takes out long before the judged cycles.
    vts, fs = zip(*curve)
    sl.run(wd, "pre_b", top_deck(c, inc, band, state, T_PRE, (clears, None), cosim))
    tw, (ref, div, op, on, *_r) = sl.read_wrdata(wd / "loop_wave.txt")
    win = tw > T_SETTLE
    xo = edges(tw[win], op[win] - on[win], 0.0)
    if len(xo) < 20:
        raise sl.BenchError(f"pre_b: the ring is not running ({len(xo)} cycles)")
    f_held = (len(xo) - 1) / (xo[-1] - xo[0])
    kv = float(np.interp(state["vtr_end"], vts, np.gradient(fs, vts)))
    print(f"pre_b: ring at {f_held / 1e9:.4f} GHz with VT held at {state['vtr_end']:.4f} V, "
          f"Kv {kv / 1e6:.0f} MHz/V", file=sys.stderr, flush=True)
    dv = (F_TARGET - f_held) / kv if correct_f else 0.0
    sl.figure("ring_held_ghz", f_held / 1e9)
    sl.figure("vt_start_v", state["vtr_end"] + dv)
    tw_div = edges(tw, div, 0.5 * c["vdd"])
    td = tw_div[tw_div > T_REF_MIN]
    if len(td) < 1:
        raise sl.BenchError(f"pre-run B: no divided edge after {T_REF_MIN * 1e9:.0f} ns")
    t_train = float(td[0]) - t_lead
    sl.figure("ref_start_ns", t_train * 1e9)
    # The divided edges before the train set DN with no reference edge to reset it; a lone
    # reference edge 1 ns after the last of them clears the detector (the filter is still
    # held), so the train's first edge pairs with the next divided edge
    t_prev = float(tw_div[tw_div < td[0] - 1e-9][-1])
    ref_delay = (clears + [t_prev + 1e-9], t_train)
    t_release = t_train - 0.5e-9
    out = sl.run(wd, "loop", top_deck(c, inc, band, state, t_train + t_run, ref_delay, cosim,
                                      t_release, dv, extra),
                 timeout=100 * 60)
    # the run's cost (design review T7, R10): time points, iterations, ms a point
    st = {k: re.findall(rf"{k}\s*=\s*([0-9.eE+-]+)", out) for k in
          ("Transient timepoints", "Transient iterations", "Transient analysis time")}
    if not all(st.values()):
        raise sl.BenchError("loop: ngspice printed no run statistics (rusage)")
    pts, its, secs = (float(v[-1]) for v in st.values())
    sl.figure("points", pts, "{:.0f}")
    sl.figure("iterations", its, "{:.0f}")
    sl.figure("main_run_s", secs, "{:.0f}")
    sl.figure("ms_a_point", 1e3 * secs / pts, "{:.2f}")
    if extra:
        t, waves = sl.read_wrdata(wd / "loop_wave.txt")
        if len(waves) != 7 + len(extra):
            raise sl.BenchError(f"loop: {len(waves)} vectors written, {7 + len(extra)} asked")
        return t_train, t, waves
    t, (ref, div, op, on, ivdd, ivcc, vt) = sl.read_wrdata(wd / "loop_wave.txt")
    r = judge(t, ref, div, op, on, ivdd, ivcc, vt, c, t_train, n_judge)
    np.savetxt(wd / "loop_err.txt", np.c_[r["tr"], r["err"]], header="t_ref_s err_s")
    return r




# ---- the counted train: the tt step run and the two-run path's run 2 (design review W3) ----
#
# The whole deck runs mash2 (rtl/mash2.sv, d_cosim) with its reset held (P = 0, divide by 16)
# until the first falling DIV edge after T_REL, and counts the rising DIV edges after that:
# the J_CAPTURE-th is the captured edge (TH). The modulator has then been clocked exactly
# J_CAPTURE times, so the ratio of every period from TH on is known before the run
# (mash_ratios, checked against the RTL by mash_check and against the deck's own P_IN after
# the run). The compared divided edge c = J_CAPTURE + K_PRE + 1 comes `span` ring periods
# after TH (the ratios of the periods started by edges J_CAPTURE to c - 1); the reference
# train starts d0 = span / f - K_PRE / FREF - e_c after TH, so its edge K_PRE meets edge c at
# the intended error e_c (less STEP at tt, where the compared edges come STEP earlier). Its
# first K_PRE edges meet divided edges J_CAPTURE + 1 .. c - 1 with the filter still held: the
# pump reaches the compared cycles from the periodic pulses it has in lock, not from the
# clearing edges (the first cycle carried ~22 fC more than the behavioural run's before,
# notes/loop-two-run.md); the compared cycles are judged from N_RELEASE cycles after the
# filter's release. At tt the session stops at T_FC_STOP, times the held ring from T_FC0
# over FC_K periods and moves the held voltages by (F_TARGET - f) / Kv; it stops again 0.2 ns
# after TH, times the ring again (FC_K_MOVED periods from 1 ns after the move), moves the
# voltages by what is left and places the train for F_TARGET. In the two-run path (release
# at T_REL_HELD) the voltages stay, and the one stop after TH times the held ring (FC_K_HELD
# periods from T_FC0_HELD) and places the train for it. Either way a last stop ends the run
# after its last compared cycle.

J_CAPTURE = 4              # the captured edge: the 4th rising DIV edge after the release; it
                           # comes at least (16 + 29 + 30) ring periods (25.3 ns) after T_REL,
                           # after the session's stop and the held voltages' settling
K_PRE = 2                  # reference edges into the held filter before the compared ones
T_REL = 20e-9              # tt: mash2's reset is released at the first falling DIV edge after
                           # this (the divider counts right from its first edges, 4 to 7 ns,
                           # with the followers held at their operating point: RING_HOLD)
T_FC0 = 20e-9              # the held ring is timed from here (held at its operating point,
                           # it moves -0.007% from 20 to 38 ns and -0.004% from 38 to 52 ns at
                           # tt: notes/loop-counted-train.md)
FC_K = 52                  # over this many periods (~17.6 ns)
FC_K_MOVED = 16            # tt: the moved ring timed again from 1 ns after the move to TH (at
                           # least 5.8 ns), for the train's placement
T_REL_HELD = 8e-9          # two-run path (no move): the release, and the held ring timed from
T_FC0_HELD = 12e-9         # T_FC0_HELD over FC_K_HELD periods (19.2 ns at 2% over the carrier)
FC_K_HELD = 58             # to before the captured edge (at least 33.3 ns); the divider counts
                           # right from 4 to 7.5 ns (notes/loop-counted-train.md)
T_FC_STOP = 38.5e-9        # the session stops here: moves the held voltages (tt) or sets d0
T_FC_SETTLE = 3e-9         # the held ring is timed again from T_FC_STOP + this to 1 ns before
                           # the release (N1 through the hold's 100 Ohm into C1: 3 ns)
TH_MAX = 35e-9             # the captured edge comes within this of T_REL: the release waits
                           # for a falling DIV edge (up to 1.5 periods of 16 to the first rising
                           # edge after it), then 16 + 29 + 30 ring periods (31.4 ns at 2.9 GHz)
DV_MAX = 0.05              # a correction larger than this is a bench or deck fault


def train_plan(e_c, n_cmp):
    """The counted train for n_cmp compared cycles: dict(c_edge, ratios, span, e_c, cmp):
    `ratios[m - 1]` the ratio of the period started by the m-th edge after the release
    (mash_ratios), c_edge the first compared edge, `span` the ring periods from the captured
    edge to it, e_c the error intended there (without the step), `cmp` the ratios of the
    n_cmp compared periods (from edge c on)."""
    c_edge = J_CAPTURE + K_PRE + 1
    r = mash_ratios(FREQ_WORD, c_edge + n_cmp + 1)
    return dict(c_edge=c_edge, ratios=r, span=int(np.sum(r[J_CAPTURE - 1:c_edge - 1])),
                e_c=float(e_c), cmp=r[c_edge - 1:c_edge - 1 + n_cmp])


def train_d0(plan, f):
    """The train's start after the captured edge for a ring at f: its K_PRE-th edge then
    meets the compared divided edge at plan["e_c"] (before any step)."""
    return plan["span"] / f - K_PRE / FREF - plan["e_c"]


MASH_CHECK_N = 64          # mash_check: rising clock edges after the release compared


def mash_check_deck(cosim, n=MASH_CHECK_N):
    """rtl/mash2.sv alone in d_cosim (the whole deck's library), clocked by a 100 MHz source
    (rising at 5 + 10 k ns), reset released at 20 ns (between two edges), FREQ_WORD; P as
    volts (1 V a bit)."""
    fw = " ".join("hi" if b == "1" else "lo" for b in f"{FREQ_WORD:025b}")
    return f"""* loop: rtl/mash2.sv alone in d_cosim, clocked by a source (the mirror's check)
Vck ck_a 0 pulse(0 1.2 5n 10p 10p 4.99n 10n)
Vrst rst_a 0 pwl(0 0 20n 0 20.01n 1.2)
Ain [ck_a rst_a] [ck rst] mc_adc
.model mc_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
Ahi hi mc_hi
Alo lo mc_lo
.model mc_hi d_pullup(load=1f)
.model mc_lo d_pulldown(load=1f)
Amash [rst ck {fw}] [p3 p2 p1 p0] mc_rtl
.model mc_rtl d_cosim(simulation="{cosim}" delay=0.1n)
Ap [p3 p2 p1 p0] [p3a p2a p1a p0a] mc_dac
.model mc_dac dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.control
set num_threads=1
tran 0.1n {30 + 10 * n}n 0 0.1n
wrdata mash_check.txt v(p3a) v(p2a) v(p1a) v(p0a)
.endc
.end
"""


def mash_check_words(t, cols, n=MASH_CHECK_N):
    """P after each of the first n rising clock edges after the release (the m-th at
    15 + 10 m ns), read mid-period; and P just before the first of them (reset's 0). Every
    level must be a clean 0 or 1 V."""
    if len(cols) != 4:
        raise sl.BenchError(f"mash_check: {len(cols)} columns, 4 expected")
    words = []
    for x in [24e-9] + [(20 + 10 * m) * 1e-9 for m in range(1, n + 1)]:
        lv = [float(np.interp(x, t, v)) for v in cols]
        if not all(min(abs(v), abs(v - 1)) < 0.05 for v in lv):
            raise sl.BenchError(f"mash_check: P not a clean word at {x * 1e9:.0f} ns: {lv}")
        words.append(sum(int(round(v)) << k for k, v in zip((3, 2, 1, 0), lv)))
    return words


def mash_check(wd, cosim, n=MASH_CHECK_N):
    """The mirror against the RTL: mash_words must equal what rtl/mash2.sv gives in d_cosim
    after each of n clocks from reset (and 0 before the first). Prints mash_checked (n)."""
    sl.run(wd, "mash_check", mash_check_deck(cosim, n))
    t, cols = sl.read_wrdata(Path(wd) / "mash_check.txt")
    got = mash_check_words(t, cols, n)
    want = [0] + mash_words(FREQ_WORD, n)
    if got != want:
        k = next(i for i, (a, b) in enumerate(zip(got, want)) if a != b)
        raise sl.BenchError(f"mash_check: the RTL gives P = {got[k]} after clock {k}, the "
                            f"mirror {want[k]} (RTL {got[:k + 3]}, mirror {want[:k + 3]})")
    sl.figure("mash_checked", n, "{:d}")


def p_reader(t, pins, vdd):
    """P_IN's word at a time, from the four P_IN waveforms (MSB first)."""
    half = 0.5 * vdd

    def word(x):
        return sum(int(np.interp(x, t, v) > half) << k for k, v in zip((3, 2, 1, 0), pins))
    return word


def check_sequence(td, word, plan, th):
    """The deck's own ratio of every divided period from the captured edge on (P_IN 50 ps
    before the edge that starts it, as p_latch loads it) against the mirror's; the first
    divided edge must be the captured one. Returns the ratios read."""
    td = td[td > th - 0.2e-9]
    if len(td) < 2 or abs(td[0] - th) > 0.2e-9:
        raise sl.BenchError(f"the captured edge (TH {th * 1e9:.3f} ns) is not a divided edge "
                            f"of the deck (next at {td[0] * 1e9 if len(td) else float('nan'):.3f} ns)")
    want = plan["ratios"][J_CAPTURE - 1:]
    n = min(len(td), len(want))
    got = np.array([16 + word(x - 50e-12) for x in td[:n]])
    if not np.array_equal(got, want[:n]):
        k = int(np.nonzero(got != want[:n])[0][0])
        raise sl.BenchError(f"the deck's ratio of the period from edge {J_CAPTURE + k} after "
                            f"the release is {got[k]}, the modulator's mirror {want[k]}")
    return got


def run_cost(out, name, cpu):
    """A run's time points, CPU seconds and ms a point: NAME_points, NAME_cpu_s,
    NAME_ms_a_point (CPU time of the ngspice process over its points)."""
    pts = re.findall(r"Transient timepoints\s*=\s*([0-9.eE+-]+)", out)
    if not pts:
        raise sl.BenchError(f"{name}: ngspice printed no run statistics (rusage)")
    p = float(pts[-1])
    sl.figure(f"{name}_points", p, "{:.0f}")
    sl.figure(f"{name}_cpu_s", cpu, "{:.0f}")
    sl.figure(f"{name}_ms_a_point", 1e3 * cpu / p, "{:.2f}")


def timed_run(wd, name, deck, **kw):
    """sl.run with the run's CPU seconds (its ngspice process): (output, cpu_s)."""
    c0 = sl.cpu_seconds()
    out = sl.run(wd, name, deck, **kw)
    return out, sl.cpu_seconds() - c0


def fd0_parse(out):
    """The train's start the session set and the ring's frequency it was set for (`fd0 d0 f`
    line): exactly one, d0 0 to 20 ns, f 1 to 10 GHz."""
    got = [ln.split() for ln in out.splitlines() if ln.split()[:1] == ["fd0"]]
    if len(got) != 1 or len(got[0]) != 3:
        raise sl.BenchError(f"fd0: {len(got)} lines, one `fd0 d0 f` expected")
    try:
        d0, f = float(got[0][1]), float(got[0][2])
    except ValueError:
        raise sl.BenchError(f"fd0: unparsed line: {' '.join(got[0])}")
    if not 0 < d0 < 20e-9:
        raise sl.BenchError(f"fd0: the train's start {d0 * 1e9:.3f} ns after TH is out of range")
    if not 1e9 < f < 10e9:
        raise sl.BenchError(f"fd0: the ring timed at {f:.4g} Hz")
    return d0, f


def counted_run(c, wd, inc, band, state, cosim, plan, n_cmp, name, step=0.0, kv=None,
                extra=()):
    """The whole deck with the counted train: n_cmp compared reference cycles after the K_PRE
    edges into the held filter, the run ending after the last of them. kv given (tt): the
    held voltages move twice by the timed ring's error over kv (at T_FC_STOP and at the
    captured edge) and the train is placed for F_TARGET; kv None: the voltages stay and the
    session places the train for the ring timed up to the captured edge. Returns dict(t,
    waves (the seven usual, the P_IN four, `extra`), th, d0, t_cmp (the first compared
    reference edge), f_held (the first timing), f_placed (the second), dv, dv2, ratios
    (read and checked against the mirror), word (P_IN's reader))."""
    d0_plan = train_d0(plan, F_TARGET)
    t_rel = T_REL if kv is not None else T_REL_HELD
    train = dict(t_rel=t_rel, j=J_CAPTURE, k=K_PRE, d0=d0_plan, step=step)
    end_after = (K_PRE + n_cmp + 0.5) / FREF - step
    place = dict(periods=plan["span"], k_pre=K_PRE, e_c=plan["e_c"], end_after=end_after)
    if kv is not None:
        fc = {"move": dict(t0=T_FC0, k=FC_K, t_stop=T_FC_STOP, kv=kv),
              "place": dict(place, t0=T_FC_STOP + 1e-9, k=FC_K_MOVED, kv=kv)}
    else:
        fc = {"place": dict(place, t0=T_FC0_HELD, k=FC_K_HELD)}
    ex = ["v(p_in3)", "v(p_in2)", "v(p_in1)", "v(p_in0)"] + list(extra) + ["v(th)"]
    tstop = t_rel + TH_MAX + d0_plan + 0.5e-9 + end_after
    out, cpu = timed_run(wd, name, top_deck(c, inc, band, state, tstop, ([], train), cosim,
                                            extra=ex, fcorr=fc),
                         timeout=100 * 60, allow=(r"doAnalyses: pause requested",))
    run_cost(out, name, cpu)
    d0, f_placed = fd0_parse(out)
    f_held, dv = fcorr_parse(out) if kv is not None else (f_placed, 0.0)
    dv2 = fcorr_parse(out, "fcorr2")[1] if kv is not None else 0.0
    if kv is not None and abs(dv) > DV_MAX:
        raise sl.BenchError(f"the held ring is {f_held / 1e9:.4f} GHz: a VT move of "
                            f"{dv * 1e3:.0f} mV (over {DV_MAX * 1e3:.0f} mV)")
    t, waves = sl.read_wrdata(wd / "loop_wave.txt")
    if len(waves) != 7 + len(ex):
        raise sl.BenchError(f"{name}: {len(waves)} vectors written, {7 + len(ex)} asked")
    th = float(waves.pop()[-1])
    # the ring timed for the placement before TH (FC_K_MOVED or FC_K_HELD periods at up to
    # 2% over the carrier), the VT move's settling before the counted periods
    t_min = max(T_FC_STOP + T_FC_SETTLE, T_FC_STOP + 1e-9 + FC_K_MOVED / (0.98 * F_TARGET)) \
        if kv is not None else T_FC0_HELD + FC_K_HELD / (0.98 * F_TARGET)
    if not t_min < th < t_rel + TH_MAX:
        raise sl.BenchError(f"{name}: the captured edge at {th * 1e9:.2f} ns, outside "
                            f"{t_min * 1e9:.1f} to {(t_rel + TH_MAX) * 1e9:.1f} ns")
    if not t[-1] > th + d0 + end_after - 0.1e-9:
        raise sl.BenchError(f"{name}: the run ended at {t[-1] * 1e9:.2f} ns, before its last "
                            f"compared cycle ({(th + d0 + end_after) * 1e9:.2f} ns)")
    word = p_reader(t, waves[7:11], c["vdd"])
    ratios = check_sequence(edges(t, waves[1], 0.5 * c["vdd"]), word, plan, th)
    return dict(t=t, waves=waves, th=th, d0=d0, t_cmp=th + d0 + K_PRE / FREF - step,
                f_held=f_held, f_placed=f_placed, dv=dv, dv2=dv2, ratios=ratios, word=word)


# ---- tt: one whole run from the behavioural loop's locked state with a phase step ----
# (rows transistor_lock, power, model_tracking; the first way of row corner_lock)
#
# The behavioural loop (bench/behav.py: the ring's curve, the pump's gain and zero-charge
# offset measured on its real filter, the filter and the ring's tuning port) locks at the
# mean ratio (behavioural_lock). From there the two-run path's settling run (settle_run, the
# pump on transistors) runs the mean ratio and then the modulator's own sequence into the
# counted train's compared edge: its state there (the filter's voltages) and its edge error
# e_c are the transistor loop's locked state for the modulator's state at the train. The
# whole transistor deck starts from that state (the filter and the pump's gate held, the
# ring level's slow nodes at their operating point through the supplies' ramp), times its
# held ring, moves the held voltages by its frequency error (twice), and meets the compared
# edge STEP earlier than e_c: a phase step from the locked state (first_err_intent_ps = e_c
# + STEP, first_err_ps what the run gave). It runs N_STEP reference cycles from the step;
# locked is judged over the last of them. The behavioural loop runs the same way into its
# own locked state (behav_settle, e_c of the model: behav_err_c_ps), then twice more on the
# compared ratio sequence (track_deck): with the step the transistor run got, and without;
# each run's step response is its error less the stepless run's, taken about its own
# settled value (track_err).

STEP = 200e-12             # the phase step: the compared reference edges come this much earlier
N_STEP = 50                # reference cycles from the step. The behavioural loop at tt (Icp
                           # 106.6 uA, zero 579.5 ps, the tt curve) answers a 200 ps step with
                           # -29 ps at 15 cycles, -19 ps at 30, -11 at 40, -4 at 60: under 5%
                           # of the step after 45 cycles, 2% after 60; the whole deck undershot
                           # twice as far (-36 ps at 13 cycles) and its ring was still 154 ppm
                           # slow over cycles 20 to 40 and 96 ppm over 30 to 40, so the lock
                           # judge needs the ring from ~30 cycles on (notes/loop-tracking.md);
                           # each of the whole deck's cycles costs ~1,480 points
N_SETTLED = 8              # the settled value: the response's mean over the last cycles
N_STEP_JUDGE = 16          # the last cycles judged for lock (N_STEP >= N_STEP_JUDGE + 2)
N_BSETTLE = 30             # behav_settle: cycles at the mean ratio before the modulator's own
FIRST_MISS_MAX = 5e-12     # tt: the first compared error within this of its intent, or the bench
                           # fails after printing its figures (design review W3)


def kv_at(curve, vt):
    """The curve's slope df/dVT (Hz/V) at vt: the secant of the two points either side."""
    vts, fs = (np.array(x) for x in zip(*sorted(curve)))
    k = int(np.clip(np.searchsorted(vts, vt), 1, len(vts) - 1))
    kv = (fs[k] - fs[k - 1]) / (vts[k] - vts[k - 1])
    if not kv > 0:
        raise sl.BenchError(f"the ring's curve does not rise at VT {vt:.3f} V: {curve}")
    return float(kv)


def fcorr_parse(out, key="fcorr"):
    """(f, dv) from the deck's `fcorr f dv` line (or `fcorr2`, the second move): the held
    ring's frequency and the move of the held voltages; exactly one line, f within 1 to
    10 GHz."""
    got = []
    for line in out.splitlines():
        f = line.split()
        if f and f[0] == key:
            try:
                if len(f) != 3:
                    raise ValueError
                got.append((float(f[1]), float(f[2])))
            except ValueError:
                raise sl.BenchError(f"fcorr: unparsed line: {line}")
    if len(got) != 1:
        raise sl.BenchError(f"{key}: {len(got)} correction lines, one expected")
    f, dv = got[0]
    if not 1e9 < f < 10e9:
        raise sl.BenchError(f"fcorr: held ring at {f:.4g} Hz")
    return f, dv


def track_err(err_t, err_b1, err_b0, n_settled=N_SETTLED):
    """Row model_tracking: each run's step response is its edge error less the stepless
    behavioural run's (err_b0, the same state and ratio sequence: the modulator's pattern and
    the start's own transient go out), taken about its own settled value (its mean over the
    last n_settled cycles); track_err_pct is the rms of the difference of the transistor
    run's response (err_t) and the behavioural one's (err_b1) over the cycles after the step
    (cycle 0, the step itself, is imposed alike on both), over the rms of the transistor
    one. Cycle k of each run is its k-th compared cycle. Returns dict(pct, rms_d, rms_t,
    offset_diff (the transistor run's settled value less the behavioural one's), settled_t,
    settled_b, resp_t, resp_b (about their settled values)), seconds."""
    m = min(len(err_t), len(err_b1), len(err_b0))
    if m < n_settled + 2:
        raise sl.BenchError(f"tracking: {m} cycles in all three runs, {n_settled + 2} needed")
    b0 = np.asarray(err_b0[:m], float)
    rt = np.asarray(err_t[:m], float) - b0
    rb = np.asarray(err_b1[:m], float) - b0
    if not (np.all(np.isfinite(rt)) and np.all(np.isfinite(rb))):
        raise sl.BenchError("tracking: an edge error is not finite")
    st, sb = float(np.mean(rt[-n_settled:])), float(np.mean(rb[-n_settled:]))
    yt, yb = rt - st, rb - sb
    rms_t = float(np.sqrt(np.mean(yt[1:] ** 2)))
    rms_d = float(np.sqrt(np.mean((yt[1:] - yb[1:]) ** 2)))
    if not rms_t > 0:
        raise sl.BenchError("tracking: the transistor run's response is flat")
    return dict(pct=rms_d / rms_t * 100, rms_d=rms_d, rms_t=rms_t, offset_diff=st - sb,
                settled_t=st, settled_b=sb, resp_t=yt, resp_b=yb)


def ratio_divider(ratios, n_ratio, eps=0.02):
    """DIV's level (0/1) as a pwl of the ring's phase PHI (ring cycles since the first
    divided edge of the train): rising at the cumulative counts of `ratios`, high for half
    of each period; an edge spans 2 eps of a ring cycle."""
    marks = np.concatenate([[0.0], np.cumsum(ratios)])
    pts = [(-1e3, 0.0)]
    for k, m in enumerate(marks):
        hi_end = m + (ratios[k] / 2 if k < len(ratios) else n_ratio / 2)
        pts += [(m - eps, 0.0), (m + eps, 1.0), (hi_end - eps, 1.0), (hi_end + eps, 0.0)]
    pts.append((marks[-1] + 1e3, 0.0))
    return "pwl(v(PHI), " + ", ".join(f"{x:.4f}, {y:.0f}" for x, y in pts) + ")"


EDGE_TAUS = (0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 9.0, 14.0)   # edge_points' tail


def edge_points(tr, tau):
    """A rising edge of the shape div_edge_fit gives (a ramp of tr into an RC of tau) as
    (time from the ramp's start, level) points: four along the ramp, then along the tail."""
    ts = [tr * x for x in (0.0, 0.25, 0.5, 0.75)] + [tr + tau * x for x in (0.0,) + EDGE_TAUS]
    return [(t, float(edge_level(t, tr, tau))) for t in ts] + [(ts[-1] + tau, 1.0)]


def edge_delay(tr, tau):
    """The 50% crossing of edge_points' curve (as the pwl draws it, straight between its
    points) after the ramp's middle."""
    ts, ys = zip(*edge_points(tr, tau))
    return float(np.interp(0.5, ys, ts)) - tr / 2


def marks_divider(marks, eps=0.02, shape=None, f0=None):
    """DIV's level (0/1) as a pwl of the ring's phase PHI (ring periods): rising at each of
    `marks` (rising), high for half the way to the next mark (8 periods after the last). By
    default an edge is a ramp over 2 eps of a ring period centred on its mark; with `shape`
    (tr, tau) and the ring's frequency f0 it is edge_points' curve, its ramp centred on the
    mark (its 50% crossing then comes edge_delay after the mark)."""
    m = np.asarray(marks, float)
    if shape is not None:
        rise = [(t * f0 - shape[0] * f0 / 2, y) for t, y in edge_points(*shape)]
        eps = rise[-1][0]
    else:
        rise = [(-eps, 0.0), (eps, 1.0)]
    fall = 0.02
    if len(m) < 1 or not eps > 0 or np.any(np.diff(m) / 2 <= eps + 2 * fall):
        raise sl.BenchError("marks_divider: an edge does not end before the level falls")
    pts = [(m[0] - 1e3, 0.0)]
    for i, x in enumerate(m):
        hi = (m[i + 1] - x) / 2 if i + 1 < len(m) else 8.0
        pts += [(x + dx, y) for dx, y in rise]
        pts += [(x + hi - fall, 1.0), (x + hi + fall, 0.0)]
    pts.append((m[-1] + 1e3, 0.0))
    return "pwl(v(PHI), " + ", ".join(f"{x:.5f}, {y:.5f}" for x, y in pts) + ")"


def settle_marks(n_hand, c_edge, n_mean, pre=0):
    """A settling run's divided edges as ring phases (PHI = 0 at its train's first divided
    edge): `pre` lone edges before the train (at -k n_mean), then pairs 0 to n_hand at the
    mean ratio until pair n_hand - (c_edge - 2), which stands for the counted train's edge 2
    (the first modulated period's start), then the modulator's periods from reset (edges 2 to
    c_edge - 1 after the release), so that pair n_hand's divided edge is the compared edge
    c_edge with the modulator in the same state; two more periods after it. Returns
    (pre marks, train marks)."""
    k_sw = n_hand - (c_edge - 2)
    if k_sw < 1:
        raise sl.BenchError(f"settle_marks: {n_hand} pairs cannot end on edge {c_edge}")
    r = mash_ratios(FREQ_WORD, c_edge + 2)
    marks = [k * n_mean for k in range(k_sw + 1)]
    for m in range(2, c_edge + 2):
        marks.append(marks[-1] + float(r[m - 1]))
    return [-k * n_mean for k in range(pre, 0, -1)], marks


def track_deck(curve, state, icp, ibleed, cvt, e0, divider, t_stop, wave="track_wave"):
    """The behavioural loop (bench/behav.py): the filter from `state`, the ring's phase PHI
    from the first divided edge (at T_TR0 + e0, the first reference edge at T_TR0), DIV the
    expression `divider` of PHI, the detector and ideal pump with the bleed, the filter, the
    tuning port (C_VT) and the level's route on VTR."""
    return f"""* behavioural loop (bench/behav.py) from a handed state
VREF refs 0 pulse(0 1 {T_TR0 - 5e-12:.6e} 10p 10p {0.5 / FREF - 10e-12:.6e} {1 / FREF:.6e})
{behav.vco(curve, F_TARGET, vt='VTR', out='PH')}* the ring's phase in cycles since the first divided edge
Bphi PHI 0 V = {F_TARGET:.9e} * (time - {T_TR0 + e0:.6e}) + v(PH)
Bdiv divs 0 V = {divider}
{behav.pfd_pump('refs', 'divs', 'VT1', icp, ibleed, threshold='0.5')}
{behav.lpf('VT1', 'VTR')}* the ring's tuning port and the level's route on VTR
Cvt_ring VTR 0 {cvt:.4e}
Cw_vtr VTR 0 {C_W_VTR:.4e}
.ic v(VT1)={state['vt1_end']:.6f} v(N1b)={state['n1_end']:.6f} v(VTR)={state['vtr_end']:.6f} v(PH)=0
.control
set num_threads=1
tran 1p {t_stop:.6e} 0 2p uic
wrdata {wave}.txt v(refs) v(divs) v(VTR) v(VT1) v(N1b)
.endc
.end
"""


T_TR0 = 1e-9               # the behavioural runs' first reference edge


def behav_errors(wd, name, deck):
    """Run a track_deck; (t, paired reference edges, their edge errors, VTR, VT1, N1)."""
    sl.run(wd, name, deck)
    t, (refs, divs, vtr, vt1, n1) = sl.read_wrdata(Path(wd) / f"{name}.txt")
    tr, td = pair_edges(edges(t, refs, 0.5), edges(t, divs, 0.5))
    return t, tr, td - tr, vtr, vt1, n1


def behav_settle(wd, curve, state, icp, ibleed, cvt, t_zero):
    """The behavioural loop from behavioural_lock's state at the zero-charge offset, N_BSETTLE
    cycles at the mean ratio, then the modulator's periods from reset into the counted train's
    compared edge (settle_marks): the filter's voltages 0.3 ns before that pair and its edge
    error e_c (the locked state for the modulator's state at the train)."""
    c_edge = J_CAPTURE + K_PRE + 1
    n_hand = N_BSETTLE + c_edge - 2
    _, marks = settle_marks(n_hand, c_edge, N_RATIO)
    t, tr, err, vtr, vt1, n1 = behav_errors(
        wd, "behav_settle", track_deck(curve, state, icp, ibleed, cvt, t_zero,
                                       marks_divider(marks), T_TR0 + (n_hand + 0.6) / FREF,
                                       "behav_settle"))
    if len(err) < n_hand + 1:
        raise sl.BenchError(f"behav_settle: {len(err)} pairs, {n_hand + 1} needed")
    ts = min(tr[n_hand], tr[n_hand] + err[n_hand]) - 0.3e-9
    return {"vt1_end": float(np.interp(ts, t, vt1)), "n1_end": float(np.interp(ts, t, n1)),
            "vtr_end": float(np.interp(ts, t, vtr)), "err": float(err[n_hand])}


def step_run(c, wd, hdr, net, band, curve, pump, pg, cosim, held_ring, cvt, state0):
    """tt: the whole deck from the transistor loop's locked state with a phase step, and the
    behavioural loop from its own locked state with the same step and without it. Prints
    the figures; returns the judge's dict.

    Each loop starts from its own locked state at the counted train's compared edge, with
    the modulator in the same state: the transistor deck from the two-run path's settling
    run (settle_run: the detector, pump, filter and bias on transistors, the ring and divider
    behavioural), whose equilibrium is the transistor pump's own; the behavioural runs from
    behav_settle (the model's pump, its zero the filter deck's). Started from the model's
    state instead, the transistor loop met a step larger by the two zeros' difference (54 ps
    at tt, notes/loop-tracking.md)."""
    icp, t_zero = pump["icp"], pump["t_zero"]
    ibleed = t_zero * FREF * icp            # the behavioural bleed: the loop settles at t_zero
    vts, fs = zip(*curve)
    locked_1, hand = settle_run(c, wd, hdr, net, curve, dict(state0, pg=pg), t_zero, cvt)
    hand_b = behav_settle(wd, curve, state0, icp, ibleed, cvt, t_zero)
    sl.figure("behav_err_c_ps", hand_b["err"] * 1e12)
    kv = kv_at(curve, hand["vtr_end"])
    sl.figure("kv_mhz_v", kv / 1e6)
    plan = train_plan(hand["err"], N_STEP + 1)
    state = dict(hand, pg=pg, ring_op=held_ring)
    r = counted_run(c, wd, includes(hdr, net), band, state, cosim, plan, N_STEP + 1, "main",
                    step=STEP, kv=kv)
    t, waves = r["t"], r["waves"]
    ref, div, op, on, ivdd, ivcc, vtr = waves[:7]
    sl.figure("ring_held_ghz", r["f_held"] / 1e9)
    f_curve = float(np.interp(hand["vtr_end"], vts, fs))
    sl.figure("ring_vs_curve_pct", (r["f_held"] / f_curve - 1) * 100)
    sl.figure("dv_mv", r["dv"] * 1e3)
    sl.figure("ring_placed_ppm", (r["f_placed"] / F_TARGET - 1) * 1e6)
    sl.figure("dv2_mv", r["dv2"] * 1e3)
    sl.figure("ref_start_ns", (r["th"] + r["d0"]) * 1e9)
    sl.figure("step_at_ns", r["t_cmp"] * 1e9)
    # the held ring after the second move (from 1 ns after TH), against F_TARGET
    win = (t > r["th"] + 1e-9) & (t < r["t_cmp"] - 1.5e-9)
    xo = edges(t[win], op[win] - on[win], 0.0)
    if len(xo) < 10:
        raise sl.BenchError(f"loop: {len(xo)} ring periods timed after the VT move")
    f_moved = (len(xo) - 1) / (xo[-1] - xo[0])
    sl.figure("ring_moved_ppm", (f_moved / F_TARGET - 1) * 1e6)
    dev_cmp = mash_deviation(plan["cmp"], FREQ_WORD / (1 << MASH_FRAC))
    jr = judge(t, ref, div, op, on, ivdd, ivcc, vtr, c, r["t_cmp"], N_STEP_JUDGE, dev_cmp)
    sl.figure("judge_freq_cycles", jr["n_freq"], "{:d}")
    np.savetxt(wd / "loop_err.txt", np.c_[jr["tr"], jr["err"]], header="t_ref_s err_s")
    e_t = jr["err"]
    miss = float(e_t[0]) - (hand["err"] + STEP)
    sl.figure("first_err_ps", e_t[0] * 1e12)
    sl.figure("first_err_intent_ps", (hand["err"] + STEP) * 1e12)
    sl.figure("first_err_miss_ps", miss * 1e12)
    # the behavioural loop from its own locked state, the step the transistor run got
    n = min(len(e_t), N_STEP)
    div_b = ratio_divider(plan["cmp"][:n + 1], N_RATIO)
    t_stop_b = T_TR0 + (n + 0.6) / FREF
    step_t = float(e_t[0]) - hand["err"]
    _, _, err_b1, *_ = behav_errors(wd, "track_step", track_deck(
        curve, hand_b, icp, ibleed, cvt, hand_b["err"] + step_t, div_b, t_stop_b, "track_step"))
    _, _, err_b0, *_ = behav_errors(wd, "track_flat", track_deck(
        curve, hand_b, icp, ibleed, cvt, hand_b["err"], div_b, t_stop_b, "track_flat"))
    tk = track_err(e_t[:n], err_b1[:n], err_b0[:n])
    sl.figure("first_err_b_ps", float(err_b1[0]) * 1e12)
    sl.figure("track_cycles", min(n, len(err_b1), len(err_b0)), "{:d}")
    sl.figure("track_rms_ps", tk["rms_d"] * 1e12)
    sl.figure("track_ref_ps", tk["rms_t"] * 1e12)
    sl.figure("offset_diff_ps", tk["offset_diff"] * 1e12)
    sl.figure("settled_t_ps", tk["settled_t"] * 1e12)
    sl.figure("settled_b_ps", tk["settled_b"] * 1e12)
    sl.figure("track_err_pct", tk["pct"])
    m = len(tk["resp_t"])
    np.savetxt(wd / "track_err.txt",
               np.c_[e_t[:m], err_b1[:m], err_b0[:m], tk["resp_t"], tk["resp_b"]],
               header="err_transistor_s err_behav_step_s err_behav_flat_s resp_t_s resp_b_s "
                      "(cycle by cycle from the step; responses about their settled values)")
    jr["miss"] = miss
    return jr


def power_up_clears(c, wd, inc, band, state):
    """Pre-run A: the deck's first 4 ns with the reference held low; the divider may give a
    rising edge while the supplies ramp, which a lone reference edge then meets so the
    detector is left clear. Returns that edge's time ([] when there is none)."""
    sl.run(wd, "pre_a", top_deck(c, inc, band, state, 4e-9, (None, None), None))
    tw, (ref, div, *_r) = sl.read_wrdata(wd / "loop_wave.txt")
    tj = edges(tw, div, 0.5 * c["vdd"])
    tj = tj[tj < T_KICK]
    return [float(tj[-1])] if len(tj) else []

# ---- the two-run path: corners other than tt (row corner_lock; design review V4, V5, W3) ----
#
# Run 1, settling: the detector, pump, filter and bias on transistors (spice/cp.spice and
# its leaves), the ring and the divider behavioural: the ring a phase integrator on the
# ring's curve f(VT) measured at this corner (ring_curve), the divider a function of that
# phase, so the deck has no carrier-rate waveform and its time points follow the reference's
# events. It runs from the behavioural loop's state at the mean ratio, then the modulator's
# own periods from reset into the counted train's compared edge (settle_marks), and hands on
# its filter voltages and its edge error there: a locked fractional-N state, the modulator
# in the same state as run 2's at its compared edge.
# Run 2, ten cycles: the whole transistor deck from that state (counted_run, the held
# voltages not moved), the compared edge met at the handed error, K_PRE reference edges
# into the held filter before it; eleven compared cycles.
# Run 3, the same ten cycles behavioural: run 1's deck from the same state, the same K_PRE
# edges into the held filter, the divided edges at the ring's phase crossing the cumulative
# counts of the same ratio sequence, the first compared edge at run 2's first error.
# Judged: every cycle of run 2 has the ratio's count of ring periods and a net pump charge
# of the right sign, and runs 2 and 3 agree: the ring's mean frequency over the ten cycles
# (the edge error's growth) within 0.5%, the net charge per cycle within 20% rms.

N_SETTLE = 71              # run 1's pairs after its reference starts: the 66 its judge needs
                           # at the mean ratio (it starts at the behavioural loop's locked
                           # state and offset), then the modulator's 5; the last is handed on
N_CYCLES = 10
N_RELEASE = 1              # cycles from the filter's release not judged: in the first one the
                           # whole deck's pump put 1 to 2.5 fC less than run 3's at every corner
                           # (its K_PRE edges meet a held VT, which does not jump as a free one
                           # does), which at ss_hot flipped a cycle 31 ps over the zero to -0.05
                           # fC; the pump's periodic state is complete after one free cycle
                           # (notes/loop-corner-lock.md)
N_RUN = N_RELEASE + N_CYCLES  # the compared cycles run
AGREE_F_PCT = 0.5
AGREE_Q_PCT = 20.0
SIGN_MARGIN = 20e-12       # cycles whose error is this close to the zero-charge offset are not
                           # judged for the charge's sign (the MASH's own step is ~340 ps)
# the filter's capacitors at the code the bench holds (RCODE 1000: C1 30 pF, C2 0.80 pF, C3
# 0.20 pF, the lpf cell's values at tt); the net charge of a cycle is taken as sum C dV over
# them in both runs alike, so the comparison does not depend on the corner's capacitor spread
C_FILTER = {"n1": 30e-12, "vt": 0.8e-12, "vtr": 0.2e-12}
# the whole level's route on VTR (spice/sculptspread.spice, Cw_vtr); runs 1 and 3 carry it, and
# the ring's tuning-port capacitance C_VT, on VTR, and every run counts both in a cycle's charge
C_W_VTR = 10e-15
T_FIRST_DIV = 80e-9        # runs 1 and 3: the first compared (run 3) or train (run 1) divided
                           # edge, after the edges before it (run 3: the counted train's
                           # K_PRE + 1 periods, ~30 ns, and N_PRE_DIVS lone ones before those)
N_PRE_DIVS = 4             # runs 1 and 3: lone divided edges before the train, each met by a
                           # lone reference edge 1 ns later, as run 2's deck meets each of its own


# The whole deck's DIV edge is slow (the divider's last TSPC cell into p_latch, cell 3, the
# detector and ~44 fF of route): 10 to 50% in 56 ps and 50 to 90% in 101 ps at tt, 78 and
# 137 ps at ss_hot (counted runs, notes/loop-counted-train.md). Runs 1 and 3 give their DIV
# the same shape, a linear ramp of the ring's phase into an RC (div_edge_fit), since the
# detector's timing depends on the edge's slope: run 3 the shape measured in run 2 at the
# corner, run 1 (before any whole-deck run) DIV_EDGE_NOMINAL. An RC after a B-source (the
# first cut) put the detector's input capacitance into the edge: run 3's first edge came
# ~24 ps after its intent at ss_hot; the shape is now a pwl of the ring's phase, driven stiff.
DIV_EDGE_NOMINAL = (56.2e-12, 101.2e-12)   # tt: 10-50% and 50-90% of the whole deck's DIV
T_MAX_BEHAV = 40e-12      # runs 1 and 3: the longest time step (DIV's ramp, ~100 ps, is met
                           # by two points or more; at 100 ps a B-source's edge landed on
                           # whichever point came first, 0 to 25 ps late)


def edge_level(t, tr, tau):
    """A linear ramp from 0 to 1 over tr (from t = 0) through an RC of tau: its level at t."""
    t = np.asarray(t, float)
    rise = (t - tau * (1 - np.exp(-np.minimum(t, tr) / tau))) / tr
    tail = 1 - (tau / tr) * np.expm1(tr / tau) * np.exp(-np.maximum(t, tr) / tau)
    return np.where(t <= tr, rise, tail)


def edge_crossing(level, tr, tau):
    lo, hi = 0.0, tr + 60 * tau
    for _ in range(200):
        m = 0.5 * (lo + hi)
        lo, hi = (m, hi) if edge_level(m, tr, tau) < level else (lo, m)
    return 0.5 * (lo + hi)


def div_edge_fit(a, b):
    """The ramp tr and RC tau whose edge rises 10 to 50% in a and 50 to 90% in b, and the
    delay of its 50% crossing after the ramp's middle: (tr, tau, delay). a / b lies between
    0.37 (an RC alone) and 0.97 (a ramp four times tau) or it raises."""
    if not (a > 0 and b > 0 and 0.37 < a / b < 0.97):
        raise sl.BenchError(f"div_edge_fit: 10-50% {a * 1e12:.1f} ps, 50-90% {b * 1e12:.1f} ps "
                            "is no ramp into an RC")

    def ratio(sr):
        t1, t5, t9 = (edge_crossing(x, sr, 1.0) for x in (0.1, 0.5, 0.9))
        return (t5 - t1) / (t9 - t5)
    lo, hi = 1e-3, 4.0                   # tr / tau; the ratio rises over this span
    for _ in range(60):
        m = 0.5 * (lo + hi)
        lo, hi = (m, hi) if ratio(m) < a / b else (lo, m)
    sr = 0.5 * (lo + hi)
    t5, t9 = edge_crossing(0.5, sr, 1.0), edge_crossing(0.9, sr, 1.0)
    tau = b / (t9 - t5)
    return sr * tau, tau, (t5 - sr / 2) * tau


def div_edge_measure(t, div, vdd, t_from):
    """The median 10 to 50% and 50 to 90% times of DIV's rising edges after t_from."""
    r = [edges(t, div, x * vdd) for x in (0.1, 0.5, 0.9)]
    r = [x[x > t_from] for x in r]
    n = min(len(x) for x in r)
    if n < 3:
        raise sl.BenchError(f"DIV's edge: {n} rising edges after {t_from * 1e9:.1f} ns")
    a, b = r[1][:n] - r[0][:n], r[2][:n] - r[1][:n]
    if not (np.all(a > 0) and np.all(b > 0)):
        raise sl.BenchError("DIV's edge: its 10, 50 and 90% crossings are out of order")
    return float(np.median(a)), float(np.median(b))


def behav_cp_deck(c, hdr, net, curve, state, t_train, t_stop, divider, name, clears,
                  t_release=None, extra_save="", cvt=0.0):
    """Runs 1 and 3: transistor detector, pump, filter and bias; behavioural ring and divider.
    `divider` is the B-source expression of DIV's level in terms of the ring's phase PHI (in
    ring cycles since T_FIRST_DIV). The reference: a lone edge at each of `clears` (each 1 ns
    after a divided edge before the train, which leaves the detector clear and the pump in
    the same state as run 2's deck leaves it), then the 100 MHz train from t_train. The filter
    and the pump's gate are held at the handed state until t_release (default 0.5 ns before
    the train); until then the ring's phase runs at exactly f0, so the divided edges before
    it are at known times. The train's edges are REF_RAMP ramps centred on their times."""
    vdd, vcc = c["vdd"], c["vcc"]
    controls = {**bits(TRIM, ["TRIM3", "TRIM2", "TRIM1", "TRIM0"]),
                **bits(RCODE, ["RCODE3", "RCODE2", "RCODE1", "RCODE0"]),
                **bits(DLY, ["DLY2", "DLY1", "DLY0"]), "PRESET": 0, "EN": 1}
    src = "\n".join(f"V{k} {k} 0 pwl(0 0 1n {vdd * v})" for k, v in controls.items())
    t_release = t_train - 0.5e-9 if t_release is None else t_release
    clr = []
    for tc in sorted(clears):
        if not 2e-9 < tc < t_train - 1e-9:
            raise sl.BenchError(f"{name}: a clearing edge at {tc * 1e9:.2f} ns is outside the "
                                "deck's start and its train")
        clr += [f"{tc:.6e} 0", f"{tc + 20e-12:.6e} {vdd}", f"{tc + 0.5e-9:.6e} {vdd}",
                f"{tc + 0.52e-9:.6e} 0"]
    f0 = F_TARGET
    return f"""* loop, two-run path ({name}): transistor detector, pump, filter and bias; ring and
* divider behavioural; corner {c['name']}
.include {hdr}
.include {net}
.include {ROOT / 'spice' / 'cp.spice'}
VDD vdd 0 pwl(0 0 1n {vdd})
VCC vcc 0 pwl(0 0 1n {vcc})
{src}
Xbias EN IT_RING IT_CML IT_BUF VMID VCM vdd vcc 0 bias
Xcp REF DIV DLY2 DLY1 DLY0 TRIM3 TRIM2 TRIM1 TRIM0 PRESET RCODE3 RCODE2 RCODE1 RCODE0
+ VMID VT vdd 0 VTR cp
* ring: dphi/dt = f(VTR) - f0 from the filter's release (phi in cycles on a 1 F capacitor);
* f(VTR) the ring's curve measured at this corner; the ring's phase in cycles since
* T_FIRST_DIV is PHI = f0 (t - T_FIRST_DIV) + phi
Bvco 0 PH I = (time > {t_release:.6e} ? pwl(v(VTR), {behav.pwl_table(curve)}) - {f0:.9e} : 0)
Cvco PH 0 1
Bphi PHI 0 V = {f0:.9e} * (time - {T_FIRST_DIV:.6e}) + v(PH)
* divider: DIV's level as a function of the ring's phase, each rising edge the whole deck's
* DIV edge's shape (div_edge_fit), driven stiff (the detector's load does not move it)
Bdiv DIV 0 V = {vdd} * ({divider})
* the ring's tuning port on VTR: the varactors' channels (C_VT at the handed VT, ring_op) and
* the whole level's route to the ring (Cw_vtr)
Cvt_ring VTR 0 {cvt:.4e}
Cw_vtr VTR 0 {C_W_VTR:.4e}
* reference: a lone edge 1 ns after each divided edge before the train, then the 100 MHz train
* (its edges centred on the train's times)
VREF1 REF refm pwl(0 0 {' '.join(clr)})
VREF2 refm 0 pulse(0 {vdd} {t_train - REF_RAMP / 2:.6e} {REF_RAMP:.3e} {REF_RAMP:.3e} {0.5 / FREF - REF_RAMP:.6e} {1 / FREF:.6e})
* the filter's nodes and the pump's reference gate held at the handed state until release
Vhctl hctl 0 pwl(0 1 {t_release:.6e} 1 {t_release + 10e-12:.6e} 0)
.model hold_sw sw(vt=0.5 vh=0.1 ron=100 roff=1e12)
Vh_vt h_vt 0 {state['vt1_end']:.5f}
Vh_n1 h_n1 0 {state['n1_end']:.5f}
Vh_vtr h_vtr 0 {state['vtr_end']:.5f}
Vh_pg h_pg 0 {state['pg']:.5f}
Sh_vt VT h_vt hctl 0 hold_sw
Sh_n1 xcp.xlpf.n1 h_n1 hctl 0 hold_sw
Sh_vtr VTR h_vtr hctl 0 hold_sw
Sh_pg xcp.xcore.pg h_pg hctl 0 hold_sw
.ic v(VT)={state['vt1_end']:.5f} v(xcp.xlpf.n1)={state['n1_end']:.5f} v(VTR)={state['vtr_end']:.5f} v(PH)=0
.options method=trap klu
.control
set num_threads=1
save v(ref) v(div) v(PH) v(VT) v(xcp.xlpf.n1) v(VTR) {extra_save}
tran 5p {t_stop:.6e} 0 {T_MAX_BEHAV:.3e} uic
rusage tranpoints trantime
wrdata {name}_wave.txt v(ref) v(div) v(PH) v(VT) v(xcp.xlpf.n1) v(VTR)
.endc
.end
"""


def pair_edges(tr, td):
    """Pair the first reference edge with the nearest divided edge, then edge k with edge k
    (a lost or extra divided edge shows as a one-period jump). Returns (tr, td) of equal
    length."""
    if len(tr) < 2 or len(td) < 2:
        raise sl.BenchError(f"too few edges to pair: {len(tr)} reference, {len(td)} divided")
    k0 = int(np.argmin(np.abs(td - tr[0])))
    n = min(len(tr), len(td) - k0)
    return tr[:n], td[k0:k0 + n]


def settle_run(c, wd, hdr, net, curve, state, t_lead, cvt=0.0):
    """Run 1: from the behavioural loop's state, N_SETTLE pairs (settle_marks: the mean
    ratio, then the modulator's periods from reset into the counted train's compared edge).
    Returns its lock judge (over the last 32 cycles at the mean ratio the ring's mean
    frequency, from its phase, within 100 ppm of the carrier and the 32-cycle mean error
    within 100 ps of its final value) and the handed state: the filter's voltages 0.3 ns
    before the handed pair and its edge error."""
    c_edge = J_CAPTURE + K_PRE + 1
    pre, marks = settle_marks(N_SETTLE, c_edge, N_RATIO, N_PRE_DIVS)
    tr_div, tau_div, _ = div_edge_fit(*DIV_EDGE_NOMINAL)
    delay = edge_delay(tr_div, tau_div)
    t_train = T_FIRST_DIV + delay - t_lead
    t_stop = t_train + N_SETTLE / FREF + 2.5e-9
    clears = [T_FIRST_DIV + m / F_TARGET + delay + 1e-9 for m in pre]
    out, cpu = timed_run(wd, "settle", behav_cp_deck(
        c, hdr, net, curve, state, t_train, t_stop,
        marks_divider(pre + marks, shape=(tr_div, tau_div), f0=F_TARGET), "settle", clears,
        cvt=cvt))
    run_cost(out, "settle", cpu)
    t, (ref, div, ph, vt, n1, vtr) = sl.read_wrdata(wd / "settle_wave.txt")
    tr = edges(t, ref, 0.5 * c["vdd"])
    tr = tr[tr > t_train - 1e-9]
    tr, td = pair_edges(tr, edges(t, div, 0.5 * c["vdd"]))
    if len(tr) < N_SETTLE + 1:
        raise sl.BenchError(f"settle: {len(tr)} paired edges, {N_SETTLE + 1} needed")
    err = (td - tr)[:N_SETTLE + 1]
    # judged at the mean ratio, to the pair that stands for the counted train's edge 2: the
    # modulator's periods after it move the ring's phase at each reference edge by up to
    # ~50 milli-periods (its answer to each cycle's charge), which over 32 cycles would read
    # as tens of ppm
    k_sw = N_SETTLE - (c_edge - 2)
    if k_sw + 1 < 2 * N_JUDGE + 2:
        raise sl.BenchError(f"settle: {k_sw + 1} pairs at the mean ratio, {2 * N_JUDGE + 2} needed")
    run = np.convolve(err[:k_sw + 1], np.ones(N_JUDGE) / N_JUDGE, mode="valid")
    last = run[-N_JUDGE:]
    dev_ps = float(np.max(np.abs(last - last[-1]))) * 1e12
    t_a, t_b = tr[k_sw - N_JUDGE], tr[k_sw]
    f_mean = F_TARGET + (np.interp(t_b, t, ph) - np.interp(t_a, t, ph)) / (t_b - t_a)
    ppm = (f_mean / F_TARGET - 1) * 1e6
    ts = min(tr[N_SETTLE], td[N_SETTLE]) - 0.3e-9
    hand = {"vt1_end": float(np.interp(ts, t, vt)), "n1_end": float(np.interp(ts, t, n1)),
            "vtr_end": float(np.interp(ts, t, vtr)), "err": float(err[-1])}
    locked = int(abs(ppm) <= 100 and dev_ps <= 100)
    sl.figure("settle_ppm", ppm)
    sl.figure("settle_dev_ps", dev_ps)
    sl.figure("settle_err_ps", err[-1] * 1e12)
    sl.figure("settle_vt_v", hand["vtr_end"])
    sl.figure("settle_locked", locked, "{:d}")
    np.savetxt(wd / "settle_err.txt", np.c_[tr[:N_SETTLE + 1], err], header="t_ref_s err_s")
    return locked, hand


def cycles_measure(t, ref, div, ring, nodes, c, t_cmp, t_zero, p_word=None, weights=None):
    """The compared cycles of a run: paired edges from the first compared reference edge
    (t_cmp), each divided period's count of ring periods (from the ring's waveform, when
    given), each cycle's net charge into the filter (sum C dV over `weights`, C_FILTER by
    default, sampled 0.3 ns before the earlier edge of each pair) and its edge error."""
    weights = C_FILTER if weights is None else weights
    tr = edges(t, ref, 0.5 * c["vdd"])
    tr = tr[tr > t_cmp - 1e-9]
    tr, td = pair_edges(tr, edges(t, div, 0.5 * c["vdd"]))
    if len(tr) < N_RUN + 1:
        raise sl.BenchError(f"ten cycles: {len(tr)} paired edges, {N_RUN + 1} needed")
    tr, td = tr[:N_RUN + 1], td[:N_RUN + 1]
    ts = np.minimum(tr, td) - 0.3e-9
    q = sum(weights[k] * np.interp(ts, t, v) for k, v in nodes.items())
    r = {"tr": tr, "td": td, "err": td - tr, "q": np.diff(q), "t_zero": t_zero,
         "vtr": np.interp(ts, t, nodes["vtr"])}
    if ring is not None:
        xo = edges(t, ring, 0.0)
        counts = []
        for a, b in zip(td[:-1], td[1:]):
            inside = xo[(xo > a - 1e-9) & (xo < b + 1e-9)]
            if len(inside) < 10:
                raise sl.BenchError("ten cycles: the ring's waveform has too few crossings")
            period = (inside[-1] - inside[0]) / (len(inside) - 1)
            counts.append(int(round((b - a) / period)))
        r["counts"] = np.array(counts)
    if p_word is not None:
        r["ratios"] = 16 + np.array([p_word(x - 50e-12) for x in td[:-1]])
    return r


def cycles_b_marks(plan, n_cmp, n_mean, pre=N_PRE_DIVS):
    """Run 3's divided edges as ring phases (PHI = 0 at the compared edge c): `pre` lone
    edges before the captured one (at -span - k n_mean), the captured edge and the K_PRE
    edges after it (the counted train's periods), then the compared edges at the cumulative
    counts of the compared ratios. Returns (lone marks, train marks): each lone mark and the
    captured edge are met by a clearing reference edge."""
    r = plan["ratios"]
    c_edge = plan["c_edge"]
    before = [-float(np.sum(r[m - 1:c_edge - 1])) for m in range(J_CAPTURE, c_edge)]
    lone = [before[0] - k * n_mean for k in range(pre, 0, -1)]
    after = np.concatenate([[0.0], np.cumsum(plan["cmp"][:n_cmp])])
    return lone + before[:1], before[1:] + [float(x) for x in after]


def two_run(c, wd, hdr, net, band, curve, pump, pg, cosim, held_ring, cvt, state0):
    """Runs 1 to 3 and the judge; prints the figures and returns locked."""
    t_zero = pump["t_zero"]
    weights = dict(C_FILTER, vtr=C_FILTER["vtr"] + cvt + C_W_VTR)
    locked_1, hand = settle_run(c, wd, hdr, net, curve, dict(state0, pg=pg), t_zero, cvt)
    hand["pg"] = pg
    # run 2: the whole transistor deck, the compared edge met at the handed error
    plan = train_plan(hand["err"], N_RUN + 1)
    st2 = dict(hand, ring_op=held_ring)
    r = counted_run(c, wd, includes(hdr, net), band, st2, cosim, plan, N_RUN + 1,
                    "cycles_t", extra=["v(vtx)", "v(xtop.xcp.xlpf.n1)"])
    t, w = r["t"], r["waves"]
    ref, div, op, on, ivdd, ivcc, vtr = w[:7]
    vt, n1 = w[11:13]
    vts, fs = zip(*curve)
    sl.figure("ring_held_ghz", r["f_held"] / 1e9)
    sl.figure("ring_vs_curve_pct",
              (r["f_held"] / float(np.interp(hand["vtr_end"], vts, fs)) - 1) * 100)
    r2 = cycles_measure(t, ref, div, op - on, {"n1": n1, "vt": vt, "vtr": vtr}, c, r["t_cmp"],
                        t_zero, r["word"], weights)
    e0 = float(r2["err"][0])
    sl.figure("cycles_first_err_ps", e0 * 1e12)
    sl.figure("cycles_first_err_intent_ps", hand["err"] * 1e12)
    sl.figure("cycles_first_err_miss_ps", (e0 - hand["err"]) * 1e12)
    # run 3: run 1's deck, the same state, train and ratios, the compared edge at run 2's
    # error, DIV's edge shaped as run 2's
    ea, eb = div_edge_measure(t, div, c["vdd"], r["th"] - 1e-9)
    sl.figure("div_edge_10_50_ps", ea * 1e12)
    sl.figure("div_edge_50_90_ps", eb * 1e12)
    tr_div, tau_div, _ = div_edge_fit(ea, eb)
    delay = edge_delay(tr_div, tau_div)
    lone, marks = cycles_b_marks(plan, N_RUN + 1, N_RATIO)
    t_cmp3 = T_FIRST_DIV + delay - e0
    clears = [T_FIRST_DIV + m / F_TARGET + delay + 1e-9 for m in lone]
    t_stop = t_cmp3 + (N_RUN + 1.5) / FREF
    out, cpu = timed_run(wd, "cycles_b", behav_cp_deck(
        c, hdr, net, curve, hand, t_cmp3 - K_PRE / FREF, t_stop,
        marks_divider(lone + marks, shape=(tr_div, tau_div), f0=F_TARGET), "cycles_b", clears,
        t_release=t_cmp3 - 0.5e-9, cvt=cvt))
    run_cost(out, "cycles_b", cpu)
    tb, (refb, divb, phb, vtb, n1b, vtrb) = sl.read_wrdata(wd / "cycles_b_wave.txt")
    r3 = cycles_measure(tb, refb, divb, None, {"n1": n1b, "vt": vtb, "vtr": vtrb}, c, t_cmp3,
                        t_zero, None, weights)
    sl.figure("cycles_first_err_b_ps", float(r3["err"][0]) * 1e12)
    np.savetxt(wd / "cycles_table.txt",
               np.c_[r2["err"][:-1], r3["err"][:-1], r2["q"], r3["q"], r2["vtr"][:-1],
                     r3["vtr"][:-1], r2["counts"], r2["ratios"]],
               header="err_t_s err_b_s q_t_c q_b_c vtr_t_v vtr_b_v count_t ratio_t "
                      "(compared cycles of runs 2 and 3; the first N_RELEASE not judged)")
    return judge_cycles(r2, r3, locked_1)


def charge_zero(err, q):
    """The edge error at which a run's net charge per cycle is zero: a straight line through
    (err, q) of its cycles; at least two cycles either side of it and a rising slope, or it
    raises."""
    err, q = np.asarray(err, float), np.asarray(q, float)
    if len(err) != len(q) or len(err) < 4 or not np.all(np.isfinite(err + q)):
        raise sl.BenchError("charge zero: fewer than four cycles, or unequal or not finite")
    slope, q0 = np.polyfit(err, q, 1)
    if not slope > 0:
        raise sl.BenchError(f"charge zero: the charge falls as the error grows ({slope:.3g} A)")
    x0 = -q0 / slope
    if min(np.sum(err < x0), np.sum(err > x0)) < 2:
        raise sl.BenchError(f"charge zero: {x0 * 1e12:.0f} ps has fewer than two cycles on one side")
    return float(x0)


def judge_cycles(r2, r3, locked_1):
    """The two-run path's judge (row corner_lock), over the N_CYCLES cycles after the
    N_RELEASE cycles that follow the filter's release: run 1 settled; in run 2 every cycle's
    count equals its ratio and every cycle's net charge has the sign of its error less the
    zero-charge offset (cycles within SIGN_MARGIN of it not judged); runs 2 and 3 agree on
    the ring's mean frequency over those cycles (within AGREE_F_PCT) and on the net charge
    per cycle (rms difference within AGREE_Q_PCT of run 3's rms). The offset is run
    3's own (charge_zero over its cycles): the detector's zero depends on its input edges'
    shape, and detpump's deck drives them through kit buffers (at ff_cold its zero came 35 ps
    above the one runs 2 and 3 share, notes/loop-corner-lock.md)."""
    k = N_RELEASE
    n_q = len(r2["q"]) - k
    if n_q < 2 or len(r3["q"]) != len(r2["q"]) or len(r2["counts"]) != len(r2["q"]):
        raise sl.BenchError(f"ten cycles: {len(r2['q'])} and {len(r3['q'])} cycles, "
                            f"{k + 2} or more and as many in both expected")
    count_errors = int(np.sum(r2["counts"][k:] != r2["ratios"][k:]))
    zero = charge_zero(r3["err"][k:-1], r3["q"][k:])
    dev = r2["err"][k:-1] - zero
    judged = np.abs(dev) > SIGN_MARGIN
    sign_errors = int(np.sum(np.sign(r2["q"][k:][judged]) != np.sign(dev[judged])))
    f2 = np.sum(r2["ratios"][k:]) / (r2["td"][-1] - r2["td"][k])
    f3 = np.sum(r2["ratios"][k:]) / (r3["td"][-1] - r3["td"][k])
    ring_pct = (f2 / f3 - 1) * 100
    q_rms = float(np.sqrt(np.mean(r3["q"][k:] ** 2)))
    if q_rms <= 0:
        raise sl.BenchError("ten cycles: the behavioural run put no charge into the filter")
    q_pct = float(np.sqrt(np.mean((r2["q"][k:] - r3["q"][k:]) ** 2))) / q_rms * 100
    sl.figure("cycles_zero_b_ps", zero * 1e12)
    sl.figure("cycles_count_errors", count_errors, "{:d}")
    sl.figure("cycles_sign_judged", int(np.sum(judged)), "{:d}")
    sl.figure("cycles_sign_errors", sign_errors, "{:d}")
    sl.figure("cycles_ring_agree_pct", ring_pct)
    sl.figure("cycles_charge_agree_pct", q_pct)
    sl.figure("cycles_q_rms_fc", q_rms * 1e15)
    return int(locked_1 == 1 and count_errors == 0 and sign_errors == 0
               and abs(ring_pct) <= AGREE_F_PCT and q_pct <= AGREE_Q_PCT)


def pump_figures(wd, hdr, net, icp_dc, cvt, vt0):
    """The pump's gain and zero-charge offset for the behavioural runs and the sign judge:
    detpump's filter-loaded deck (filter_pump: the detector and pump with VT on the lpf cell,
    the ring's tuning-port capacitance and the route on VTR, through an ammeter; design
    review W1) at the carrier's VT. Its slope at the zero is the behavioural Icp, its zero
    the offset the behavioural bleed is set to. Where bench/detpump.py has no filter_pump,
    the held-VT charge deck's zero (zero_offset) and the DC Icp, printed as
    pump_on_filter = 0. Returns dict(icp, t_zero)."""
    import detpump
    if hasattr(detpump, "filter_pump"):
        c0 = sl.cpu_seconds()
        r = detpump.filter_pump(wd, hdr, net, cvt, vt0=vt0)
        sl.figure("filter_pump_cpu_s", sl.cpu_seconds() - c0, "{:.0f}")
        icp, t_zero = float(r["icp_eff_a"]), float(r["zero_offset_s"])
        if not (0.5 * icp_dc < icp < 2.0 * icp_dc and 0.0 < t_zero < 2e-9):
            raise sl.BenchError(f"filter_pump: slope {icp * 1e6:.1f} uA (DC Icp "
                                f"{icp_dc * 1e6:.1f}), zero {t_zero * 1e12:.0f} ps")
        sl.figure("pump_on_filter", 1, "{:d}")
        sl.figure("icp_eff_ua", icp * 1e6)
        sl.figure("icp_lo_ua", float(r["icp_lo_a"]) * 1e6)
        sl.figure("icp_hi_ua", float(r["icp_hi_a"]) * 1e6)
    else:
        print("bench/detpump.py has no filter_pump: the behavioural runs take the DC Icp and "
              "the held-VT deck's zero", file=sys.stderr, flush=True)
        icp, t_zero = icp_dc, zero_offset(wd, hdr, net, icp_dc)
        sl.figure("pump_on_filter", 0, "{:d}")
    sl.figure("zero_offset_ps", t_zero * 1e12)
    return {"icp": icp, "t_zero": t_zero}


def main():
    import argparse
    global N_RATIO, F_TARGET, FREQ_WORD
    ap = argparse.ArgumentParser()
    ap.add_argument("--ratio", type=float, default=N_RATIO, help="mean ratio (development runs)")
    a = ap.parse_args()
    N_RATIO = a.ratio
    F_TARGET = N_RATIO * FREF
    FREQ_WORD = int(round(N_RATIO * 2**20))
    c = sl.corner()
    wd = sl.workdir("loop")
    hdr = sl.header(wd)
    net = sl.netlist(wd, CELLS)
    cosim = ROOT / "build" / "cosim" / "cosim_top.so"
    if not cosim.exists():
        raise sl.BenchError(f"{cosim} is missing: run make cosim")
    mash_check(wd, cosim)
    c0 = sl.cpu_seconds()
    with ThreadPoolExecutor(sl.JOBS) as ex:
        fr = ex.submit(ring_curve, wd, hdr, net)
        fp = ex.submit(pump_current, wd, hdr, net)
        band, curve, f_mid = fr.result()
        icp_dc = fp.result()
    print(f"band = {band}")
    sl.figure("icp_ua", icp_dc * 1e6)
    fs = [f for _, f in curve]
    if not min(fs) < F_TARGET < max(fs):
        raise sl.BenchError(f"band {band} does not reach {F_TARGET / 1e9} GHz: {curve}")
    n = device_count([net] + [ROOT / p for p in LEVELS])
    sl.figure("mos", n["mos"], "{:d}")
    sl.figure("hbt", n["hbt"], "{:d}")
    pg = pump_gate(wd, hdr, net, c)
    sl.figure("pump_pg_v", pg)
    vts = [v for v, _ in curve]
    v_car = float(np.interp(F_TARGET, fs, vts))
    held_ring, cvt = ring_op(wd, hdr, net, c, band, v_car)
    sl.figure("cvt_pf", cvt * 1e12)
    sl.figure("ring_pump_cpu_s", sl.cpu_seconds() - c0, "{:.0f}")
    pump = pump_figures(wd, hdr, net, icp_dc, cvt, v_car)
    state0 = behavioural_lock(wd, c, curve, pump["icp"], pump["t_zero"] * FREF * pump["icp"],
                              v_car)
    sl.figure("vt_behav_v", state0["vtr_end"])
    if c["name"] != "tt":
        # one whole run would take over 30 minutes here: the two-run path
        sl.figure("locked", two_run(c, wd, hdr, net, band, curve, pump, pg, cosim, held_ring,
                                    cvt, state0), "{:d}")
        sl.figure("run_s", time.time() - T0, "{:.0f}")
        return
    r = step_run(c, wd, hdr, net, band, curve, pump, pg, cosim, held_ring, cvt, state0)
    sl.figure("f_ring_ghz", r["f_ring"] / 1e9)
    sl.figure("div_ppm", r["ppm"])
    sl.figure("err_mean_ps", r["err_ps"])
    sl.figure("err_dev_ps", r["dev_ps"])
    sl.figure("vt_v", r["vt"])
    sl.figure("power_mw", r["power_mw"])
    sl.figure("locked", r["locked"], "{:d}")
    sl.figure("run_s", time.time() - T0, "{:.0f}")
    if abs(r["miss"]) > FIRST_MISS_MAX:
        raise sl.BenchError(f"the step's first error missed its intent by {r['miss'] * 1e12:.1f} ps "
                            f"(over {FIRST_MISS_MAX * 1e12:.0f} ps): the train was not placed "
                            "where it is meant")


if __name__ == "__main__":
    sl.main(main)
