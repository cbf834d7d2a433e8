#!/usr/bin/env python3
"""Bench `loop`: the whole PLL on transistors at the corner, locked at the nominal carrier.

Steps (design review R10, T7):
 1. the ring's bands at the corner (transistors, bench/osc.py's measure): a binary search of
    f at VT 0.6 V over the bands, the band that holds the carrier inside the VT window with
    margin (ring_curve), then f(VT) in that band at four VTs about the carrier (curve_vts),
    with the whole level's loads (level_curve); the ring level and the bias cell at their
    operating point (ring_op);
 2. the pump's current at the corner (transistors, bench/detpump.py's icp), its reference
    gate's operating point (a DC deck) and the detector's zero-charge offset (detpump's
    charge deck at four offsets);
 3. the behavioural loop (bench/behav.py) with those curves, run to a locked state: it gives
    VT and the filter's capacitor voltages;
 4. at tt, one whole run (step_run): the whole transistor deck (spice/sculptspread.spice,
    every leaf on transistors) with the modulator (rtl/mash2.sv) in d_cosim through
    Verilator, from that state (codes and the filter's voltages preset and held, the ring
    level's slow nodes held at their operating point through the supplies' ramp). In the
    same session the deck times its held ring, moves the held voltages by the frequency error
    over the curve's Kv, and starts the reference train with a phase step of STEP beyond the
    zero-charge offset; it runs N_STEP reference cycles after the step. The behavioural loop
    then runs the same step from the same state (row model_tracking).
Away from tt, where one whole run would take over 30 minutes, steps 1 and 2 as above, then
the two-run path (design review V4; the functions below run_loop say how): run 1 settles the
loop with the detector, pump, filter and bias on transistors and the ring and divider
behavioural (fitted at the corner: the ring's curve of step 1, the divider a function of the
ring's phase); run 2 is the whole transistor deck started in lock from run 1's state for ten
reference cycles; run 3 is run 1's deck over the same ten cycles from the same state with
run 2's own ratio sequence. locked = 1 only if run 1 settled, every cycle of run 2 has its
ratio's count of ring periods and a net pump charge of the sign its edge error asks, and runs
2 and 3 agree (the ring's mean frequency within 0.5%, the net charge per cycle within 20% rms).
Figures:
  locked     1 only if, over the last n reference cycles, the divided frequency is within
             100 ppm of 100 MHz and the n-cycle running mean of the reference-to-divider edge
             error stays within 100 ps of its final value; else 0 (n = N_STEP_JUDGE = 16 in
             the tt step run, whose N_STEP = 36 cycles after the step hold two such windows;
             32 in the two-run path's settling run). The divided frequency is the ring's mean
             frequency over those cycles (crossings of the ring's output) over the programmed
             ratio: the divided edges themselves carry the modulator's +-1 ring period, which
             over 16 cycles is thousands of ppm.
  power_mw   both supplies, averaged over the judged cycles, output buffer loaded
  track_err_pct (tt) the plan's figure: the rms difference of the 32-cycle running mean of
             the edge error of the behavioural loop against the transistor run after the same
             step, over the rms of the transistor one, each less the zero-charge offset
             (track_err); track_rms_ps and track_ref_ps are its two terms, first_err_ps and
             first_err_b_ps the two runs' first edge errors
  mos, hbt   devices in the whole deck; main_points, main_run_s, main_ms_a_point: the tt
             run's cost (design review T7)
  tt also:   kv_mhz_v (the curve's slope at the held VT), ring_held_ghz and ring_vs_curve_pct
             (the whole deck's ring with VT held, timed in the run, against the curve),
             dv_mv (the move of the held voltages), ring_moved_ppm (the held ring after the
             move against the carrier), ref_start_ns, err_mean_ps, err_dev_ps, div_ppm, vt_v
  run_s      this bench's own run time (design review R10: within 40 minutes on CI), and
             cpu_s its CPU seconds with its ngspice runs'
  away from tt: settle_ppm, settle_dev_ps, settle_err_ps, settle_vt_v, settle_locked (run 1,
             judged as above on the behavioural ring's phase); cycles_count_errors,
             cycles_sign_judged, cycles_sign_errors (run 2), cycles_ring_agree_pct,
             cycles_charge_agree_pct, cycles_q_rms_fc (run 2 against run 3); each run's
             NAME_points, NAME_run_s and NAME_ms_a_point (settle, cycles_t, cycles_b);
             cvt_pf, the ring's tuning-port capacitance on VTR (ring_op); ring_held_ghz and
             ring_vs_curve_pct, the whole deck's ring with VT held against the curve; locked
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
T_REF_MIN = 70e-9               # the reference starts at the first divided edge after this:
                                # the divider's first periods after power-up are wrong (at
                                # ss_hot it gives no edge until 39 ns and counts 20 and 18 ring
                                # periods before its first right one at 52 ns)
T_PRE = 85e-9                   # pre-run B's length (run_loop without a trigger: bench swaps)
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
# every net of the bias cell and its outputs)
RING_HOLD = re.compile(r"(xr\.xs\d\.(d\d[pn]|g[abc][pn]|vg[abc])|xb\.[a-z0-9_]+"
                       r"|itr|itc|itb|vmid|vcm)")
RING_PORTS = {"itr": "xtop.it_ring", "itc": "xtop.it_cml", "itb": "xtop.it_buf",
              "vmid": "xtop.vmid", "vcm": "xtop.vcm"}


def ring_op(wd, hdr, net, c, band, vt):
    """The ring level and the bias cell at their operating point at the corner, band and VT
    (bench osc's frame, as bench osc starts each point): ({whole-deck node: volts} of the
    nodes RING_HOLD names, the ring's tuning-port capacitance C_VT there). Started from zero
    with its supplies ramped, the whole deck's ring drifts for over 100 ns (the band
    capacitors' floating bottom plates, the varactors' AC-coupled gates and the bias cell's
    VMID/VQ chain start far from their operating point; notes/loop-start-ring.md); held there
    through the ramp it starts as bench osc's does. C_VT = -Im(I(VT)) / (2 pi F_CVT) with an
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
    trigger = isinstance(t_train, tuple)
    if trigger:
        # the train starts d0 after the first divided edge after t_arm, whose time a flip-flop
        # and a 1 F integrator capture (TH, in seconds as volts); a lone reference edge 1 ns
        # after that divided edge clears the detector, the filter and the pump's gate are let
        # go 0.5 ns before the train; edges through 1 kOhm into 20 fF. Before that, a lone
        # reference edge (0.5 ns wide) 1 ns after every divided edge keeps the detector clear:
        # a divided edge left unanswered holds DN on, with the UP current steered into DUMP
        # alone, and the pump's dump buffer then meets the train tens of mV off VT, which puts
        # a share of the pump's node charge into the first cycle (notes/loop-pump-history.md);
        # with the edges, every run reaches the train from the same short periodic DN pulses
        _, t_arm, d0 = t_train
        ref += f"""
Vtarm tarmn 0 pwl(0 {vdd} {t_arm:.6e} {vdd} {t_arm + 10e-12:.6e} 0)
Atrg [DIV tarmn] [tdiv trst] adc_trg
.model adc_trg adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)
Atone tone trg_hi
.model trg_hi d_pullup(load=1f)
Atnul tnul trg_lo
.model trg_lo d_pulldown(load=1f)
Atff tone tdiv tnul trst tgo tgob trg_ff
.model trg_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
Atda [tgo] [goa] trg_dac
.model trg_dac dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
Bth 0 th I = 1 - v(goa)
Cth th 0 1
Acd1 tdiv tdiv1 trg_d1
.model trg_d1 d_buffer(rise_delay=1n fall_delay=1n)
Acd2 tdiv1 tdiv2 trg_d2
.model trg_d2 d_buffer(rise_delay=0.5n fall_delay=0.5n)
Acl [tdiv1 ~tdiv2 tgob] tclr trg_and
.model trg_and d_and(rise_delay=1p fall_delay=1p)
Acla [tclr] [clra] trg_dac
Bref refb0 0 V = ((v(goa) > 0.5 && ((time > v(th) + 1e-9 && time < v(th) + 1.5e-9) || (time > v(th) + {d0:.6e} - 1e-12 && sin(2*pi*{FREF:.6e}*(time - v(th) - {d0:.6e}) + 1e-9) > 0))) || v(clra) > 0.5) ? {vdd} : 0
Rrefb refb0 refb 1k
Crefb refb 0 20f
EREF2 refm 0 refb 0 1"""
    elif t_train is None:
        ref += "\nVREF2 refm 0 0"
    else:
        ref += (f"\nVREF2 refm 0 pulse(0 {vdd} {t_train:.6e} 20p 20p {0.5 / FREF - 20e-12:.6e} "
                f"{1 / FREF:.6e})")
    if cosim:
        fw = " ".join("hi" if b == "1" else "lo" for b in f"{FREQ_WORD:025b}")
        mod = f"""* the modulator: rtl/mash2.sv through d_cosim (Verilator), clocked by DIV;
* reset released at 0.25 ns, before the first divided edge
Vrst rsta 0 pwl(0 0 0.2n 0 0.25n {vdd})
Adiv [DIV rsta] [divd rstd] adc_div
.model adc_div adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)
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
        hctl_src = f"Bhctl hctl 0 V = (v(goa) > 0.5 && time > v(th) + {d0 - 0.5e-9:.6e}) ? 0 : 1"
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
        # the stop is the session's first breakpoint (before the saves), so `delete 1` ends it
        stop = f"stop when time > {fcorr['t_stop']:.6e}\n"
        k, t0 = fcorr["k"], fcorr["t0"]
        corr = (f"let dfc = v(ckoutp) - v(ckoutn)\n"
                f"meas tran fca when dfc=0 rise=1 td={t0:.6e}\n"
                f"meas tran fcb when dfc=0 rise={k + 1} td={t0:.6e}\n"
                f"let fcf = {k} / (fcb - fca)\n"
                f"let fcdv = ({F_TARGET:.9e} - fcf) / {fcorr['kv']:.6e}\n"
                f"let fhvt = {state['vt1_end']:.6f} + fcdv\n"
                f"let fhn1 = {state['n1_end']:.6f} + fcdv\n"
                f"let fhvtr = {state['vtr_end']:.6f} + fcdv\n"
                "echo fcorr $&fcf $&fcdv\n"
                "alter vh_vt dc = $&fhvt\n"
                "alter vh_n1 dc = $&fhn1\n"
                "alter vh_vtr dc = $&fhvtr\n"
                "delete 1\n"
                "resume\n")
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


def judge(t, ref, div, outp, outn, ivdd, ivcc, vt, c, t_train, n_judge=N_JUDGE):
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
    t_a, t_b = tr[-n_judge - 1], tr[-1]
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
                power_mw=p * 1e3, vt=float(np.mean(vt[win])), err=err, tr=tr, run=run)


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
             state=None, correct_f=True, extra=(), trigger=False, held_ring=None):
    """Behavioural lock, pre-runs and the main run of the deck that `inc` includes; judged.
    `pg`: the pump's reference gate at its operating point (pump_gate), held until release;
    `t_lead`: how far the reference train's first edge leads the divided edge.
    The two-run path (corners other than tt) passes `state` (its settling run's filter
    voltages), correct_f=False (the held voltages are not moved by the ring's frequency
    error: the ten cycles must show that error) and `extra` vectors, and gets the main run's
    waveforms back unjudged. With `trigger` there is no pre-run B: the main run starts its
    reference train itself, T_REF - t_lead after its first divided edge after T_REF_MIN (the
    held voltages are not moved), and returns (t_train, t, waveforms)."""
    if state is None:
        state = behavioural_lock(wd, c, curve, icp, 0.0425 * icp)
        sl.figure("vt_behav_v", state["vtr_end"])
    state["pg"] = pg
    if held_ring is not None:
        state["ring_op"] = held_ring
    # Pre-runs (design review R10: start the transistor deck in lock, not from acquisition).
    # The deck starts from zero (uic) with the filter at the behavioural loop's voltages.
    # A: reference held low, 4 ns: the divider may give a rising edge while the supplies
    #    ramp; a lone reference edge meets it, so the detector is left clear (not with the
    #    trigger, whose deck meets every divided edge before its train itself).
    # B: with that edge, T_PRE, filter held (below).
    # The runs are the same circuit as the main run up to T_SETTLE; the main run then moves
    # the held voltages by the frequency error, clears the detector with one more lone edge
    # and starts the reference train t_lead before a divided edge (the bench passes the
    # detector's measured zero-charge offset, where the loop settles; by default the bleed's
    # 0.425 ns).
    # with the trigger the deck meets every divided edge before its train itself (top_deck)
    clears = [] if trigger else power_up_clears(c, wd, inc, band, state)
    if trigger:
        d0 = 1 / FREF - t_lead
        ex = list(extra) + ["v(th)"]
        out = sl.run(wd, "loop", top_deck(c, inc, band, state, T_REF_MIN + 12e-9 + d0 + t_run,
                                          (clears, ("trigger", T_REF_MIN, d0)), cosim,
                                          extra=ex), timeout=100 * 60)
        run_stats(out, "cycles_t")
        t, waves = sl.read_wrdata(wd / "loop_wave.txt")
        if len(waves) != 7 + len(ex):
            raise sl.BenchError(f"loop: {len(waves)} vectors written, {7 + len(ex)} asked")
        th = waves.pop()
        if not T_REF_MIN < th[-1] < T_REF_MIN + 12e-9:
            raise sl.BenchError(f"loop: no divided edge captured after {T_REF_MIN * 1e9:.0f} ns")
        t_train = float(th[-1]) + d0
        # the ring of the whole deck with VT held, against the curve the behavioural ring
        # uses: T_SETTLE to 1 ns before the filter is let go
        win = (t > T_SETTLE) & (t < t_train - 1.5e-9)
        xo = edges(t[win], waves[2][win] - waves[3][win], 0.0)
        if len(xo) < 20:
            raise sl.BenchError(f"loop: the ring is not running ({len(xo)} cycles held)")
        f_held = (len(xo) - 1) / (xo[-1] - xo[0])
        vts, fs = zip(*curve)
        f_curve = float(np.interp(state["vtr_end"], vts, fs))
        sl.figure("ring_held_ghz", f_held / 1e9)
        sl.figure("ring_vs_curve_pct", (f_held / f_curve - 1) * 100)
        return t_train, t, waves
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



# ---- tt: one whole run from the behavioural loop's settled state with a phase step ----
# (rows transistor_lock, power, model_tracking; the first way of row corner_lock)
#
# The whole transistor deck starts from the behavioural loop's settled state: codes and the
# filter's voltages preset and held, the ring level's slow nodes held at their operating
# point through the supplies' ramp (ring_op). In the same session the deck times its own ring
# from T_FC0 (VT held), moves the held voltages by the frequency error over the curve's Kv
# and resumes; the reference train then starts STEP further ahead of the zero-charge
# offset than the loop settles at (a phase step), and the filter is let go 0.5 ns before it.
# The run lasts N_STEP reference cycles; locked is judged over the last N_STEP_JUDGE of them.
# The behavioural loop (bench/behav.py: the ring's curve, Icp, the bleed set to the measured
# zero-charge offset, the filter and the ring's tuning port), started from the same state, the
# same first edge error and the ring at the whole deck's held frequency, with the divided
# edges at the cumulative counts of the transistor run's own ratio sequence, runs the same
# cycles; track_err_pct compares the two.

STEP = 100e-12             # the reference phase step: the train leads by the offset plus this
N_STEP = 36                # reference cycles run after the step (the behavioural loop settles a
                           # 100 ps step to within 15 ps in ~10 cycles at 4 MHz bandwidth)
N_STEP_JUDGE = 16          # the last cycles judged for lock (N_STEP >= 2 N_STEP_JUDGE + 2)
N_TRACK = 32               # the running mean of the tracking figure (the plan's 32 cycles)
T_FC0 = 38e-9              # the held ring is timed from here (at tt it moves 0.03% from 20 to
                           # 45 ns after its start, then holds: notes/loop-start-ring.md)
FC_K = 52                  # over this many periods (~17.6 ns)
T_FC_STOP = 56.5e-9        # the session stops here to move the held voltages
T_ARM = 58e-9              # the train follows the first divided edge after this
T_FC_SETTLE = 3e-9         # the held ring is timed again from T_FC_STOP + this to 1 ns before
                           # the release (N1 through the hold's 100 Ohm into C1: 3 ns)
DV_MAX = 0.05              # a correction larger than this is a bench or deck fault


def fcorr_parse(out):
    """(f, dv) from the deck's `fcorr f dv` line: the held ring's frequency and the move of
    the held voltages; exactly one line, f within 1 to 10 GHz."""
    got = []
    for line in out.splitlines():
        f = line.split()
        if f and f[0] == "fcorr":
            try:
                if len(f) != 3:
                    raise ValueError
                got.append((float(f[1]), float(f[2])))
            except ValueError:
                raise sl.BenchError(f"fcorr: unparsed line: {line}")
    if len(got) != 1:
        raise sl.BenchError(f"fcorr: {len(got)} correction lines, one expected")
    f, dv = got[0]
    if not 1e9 < f < 10e9:
        raise sl.BenchError(f"fcorr: held ring at {f:.4g} Hz")
    return f, dv


def kv_at(curve, vt):
    """The curve's slope df/dVT (Hz/V) at vt: the secant of the two points either side."""
    vts, fs = (np.array(x) for x in zip(*sorted(curve)))
    k = int(np.clip(np.searchsorted(vts, vt), 1, len(vts) - 1))
    kv = (fs[k] - fs[k - 1]) / (vts[k] - vts[k - 1])
    if not kv > 0:
        raise sl.BenchError(f"the ring's curve does not rise at VT {vt:.3f} V: {curve}")
    return float(kv)


def track_err(err_t, err_b, t_zero, n=N_TRACK):
    """Row model_tracking, as the plan defines track_err_pct: the rms difference of the
    n-cycle running mean of the reference-to-divider edge error of the behavioural run against
    the transistor run after the same step, over the rms of the transistor one; each run's
    error is taken less the zero-charge offset `t_zero` (the offset both settle at: the
    behavioural bleed is set to it). Cycle k of one run is paired with cycle k of the other
    from the step on. Returns (pct, rms of the difference, rms of the transistor run), s."""
    m = min(len(err_t), len(err_b))
    if m < n + 1:
        raise sl.BenchError(f"tracking: {m} cycles in both runs, {n + 1} needed")
    w = np.ones(n) / n
    mt = np.convolve(np.asarray(err_t[:m]) - t_zero, w, mode="valid")
    mb = np.convolve(np.asarray(err_b[:m]) - t_zero, w, mode="valid")
    rms_t = float(np.sqrt(np.mean(mt ** 2)))
    rms_d = float(np.sqrt(np.mean((mt - mb) ** 2)))
    if not rms_t > 0:
        raise sl.BenchError("tracking: the transistor run's mean error is zero throughout")
    return rms_d / rms_t * 100, rms_d, rms_t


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


def track_deck(curve, state, icp, ibleed, cvt, e0, ratios, t_stop):
    """The behavioural loop (bench/behav.py) on the step: the filter from the held voltages,
    the ring's phase PHI from the first divided edge of the train (at T_TR0 + e0, the first
    reference edge at T_TR0), DIV from `ratios` (ratio_divider), the detector and ideal pump
    with the bleed, the filter, the tuning port (C_VT) and the level's route on VTR."""
    return f"""* behavioural loop on the transistor run's step (row model_tracking)
VREF refs 0 pulse(0 1 {T_TR0 - 5e-12:.6e} 10p 10p {0.5 / FREF - 10e-12:.6e} {1 / FREF:.6e})
{behav.vco(curve, F_TARGET, vt='VTR', out='PH')}* the ring's phase in cycles since the first divided edge
Bphi PHI 0 V = {F_TARGET:.9e} * (time - {T_TR0 + e0:.6e}) + v(PH)
Bdiv divs 0 V = {ratio_divider(ratios, N_RATIO)}
{behav.pfd_pump('refs', 'divs', 'VT1', icp, ibleed, threshold='0.5')}
{behav.lpf('VT1', 'VTR')}* the ring's tuning port and the level's route on VTR
Cvt_ring VTR 0 {cvt:.4e}
Cw_vtr VTR 0 {C_W_VTR:.4e}
.ic v(VT1)={state['vt1_end']:.6f} v(N1b)={state['n1_end']:.6f} v(VTR)={state['vtr_end']:.6f} v(PH)=0
.control
set num_threads=1
tran 1p {t_stop:.6e} 0 2p uic
wrdata track_wave.txt v(refs) v(divs) v(VTR)
.endc
.end
"""


T_TR0 = 1e-9               # the tracking run's first reference edge


def step_run(c, wd, hdr, net, band, curve, icp, pg, t_eq, cosim):
    """tt: the whole deck from the behavioural loop's settled state with a phase step, and the
    behavioural loop on the same step. Prints the figures; returns the judge's dict."""
    ibleed = t_eq * FREF * icp            # the behavioural bleed: the loop settles at t_eq
    vts, fs = zip(*curve)
    state = behavioural_lock(wd, c, curve, icp, ibleed, float(np.interp(F_TARGET, fs, vts)))
    sl.figure("vt_behav_v", state["vtr_end"])
    held_ring, cvt = ring_op(wd, hdr, net, c, band, state["vtr_end"])
    sl.figure("cvt_pf", cvt * 1e12)
    state["pg"], state["ring_op"] = pg, held_ring
    kv = kv_at(curve, state["vtr_end"])
    sl.figure("kv_mhz_v", kv / 1e6)
    inc = includes(hdr, net)
    clears = []             # the deck meets every divided edge before its train itself
    t_lead = t_eq + STEP
    d0 = 1 / FREF - t_lead
    ex = ["v(p_in3)", "v(p_in2)", "v(p_in1)", "v(p_in0)", "v(th)"]
    tstop = T_ARM + 12e-9 + d0 + (N_STEP + 0.5) / FREF
    fc = {"t0": T_FC0, "k": FC_K, "t_stop": T_FC_STOP, "kv": kv}
    out = sl.run(wd, "loop", top_deck(c, inc, band, state, tstop,
                                      (clears, ("trigger", T_ARM, d0)), cosim, extra=ex,
                                      fcorr=fc),
                 timeout=100 * 60, allow=(r"doAnalyses: pause requested",))
    run_stats(out, "main")
    f_held, dv = fcorr_parse(out)
    sl.figure("ring_held_ghz", f_held / 1e9)
    f_curve = float(np.interp(state["vtr_end"], vts, fs))
    sl.figure("ring_vs_curve_pct", (f_held / f_curve - 1) * 100)
    sl.figure("dv_mv", dv * 1e3)
    if abs(dv) > DV_MAX:
        raise sl.BenchError(f"the held ring is {f_held / 1e9:.4f} GHz: a VT move of "
                            f"{dv * 1e3:.0f} mV (over {DV_MAX * 1e3:.0f} mV)")
    t, waves = sl.read_wrdata(wd / "loop_wave.txt")
    if len(waves) != 7 + len(ex):
        raise sl.BenchError(f"loop: {len(waves)} vectors written, {7 + len(ex)} asked")
    ref, div, op, on, ivdd, ivcc, vtr, p3, p2, p1, p0, th = waves
    if not T_ARM < th[-1] < T_ARM + 12e-9:
        raise sl.BenchError(f"loop: no divided edge captured after {T_ARM * 1e9:.0f} ns")
    t_train = float(th[-1]) + d0
    sl.figure("ref_start_ns", t_train * 1e9)
    # the held ring after the move, against F_TARGET
    win = (t > T_FC_STOP + T_FC_SETTLE) & (t < t_train - 1.5e-9)
    xo = edges(t[win], op[win] - on[win], 0.0)
    if len(xo) < 10:
        raise sl.BenchError(f"loop: {len(xo)} ring periods timed after the VT move")
    f_moved = (len(xo) - 1) / (xo[-1] - xo[0])
    sl.figure("ring_moved_ppm", (f_moved / F_TARGET - 1) * 1e6)
    r = judge(t, ref, div, op, on, ivdd, ivcc, vtr, c, t_train, N_STEP_JUDGE)
    np.savetxt(wd / "loop_err.txt", np.c_[r["tr"], r["err"]], header="t_ref_s err_s")
    # the ratio of each divided period: P_IN just before the edge that starts it
    half = 0.5 * c["vdd"]
    td = r["tr"] + r["err"]

    def p_word(x):
        return sum(int(np.interp(x, t, v) > half) << k
                   for k, v in zip((3, 2, 1, 0), (p3, p2, p1, p0)))
    ratios = 16 + np.array([p_word(x - 50e-12) for x in td])
    # the behavioural loop: same state (the held voltages as moved), same first edge error,
    # the ring's curve moved onto the whole deck's held frequency there
    st_b = {k: state[k] + dv for k in ("vt1_end", "n1_end", "vtr_end")}
    f_off = f_moved - float(np.interp(st_b["vtr_end"], vts, fs))
    curve_b = [(v, f + f_off) for v, f in curve]
    e0 = float(r["err"][0])
    t_stop_b = T_TR0 + (len(td) + 0.5) / FREF
    sl.run(wd, "track", track_deck(curve_b, st_b, icp, ibleed, cvt, e0, ratios, t_stop_b))
    tb, (refb, divb, vtrb) = sl.read_wrdata(wd / "track_wave.txt")
    trb = edges(tb, refb, 0.5)
    trb, tdb = pair_edges(trb, edges(tb, divb, 0.5))
    err_b = tdb - trb
    pct, rms_d, rms_t = track_err(r["err"], err_b, t_eq)
    sl.figure("first_err_ps", e0 * 1e12)
    sl.figure("first_err_b_ps", float(err_b[0]) * 1e12)
    sl.figure("track_rms_ps", rms_d * 1e12)
    sl.figure("track_ref_ps", rms_t * 1e12)
    sl.figure("track_err_pct", pct)
    np.savetxt(wd / "track_err.txt", np.c_[r["err"][:len(err_b)], err_b[:len(r["err"])]],
               header="err_transistor_s err_behavioural_s (cycle by cycle from the step)")
    return r


def power_up_clears(c, wd, inc, band, state):
    """Pre-run A: the deck's first 4 ns with the reference held low; the divider may give a
    rising edge while the supplies ramp, which a lone reference edge then meets so the
    detector is left clear. Returns that edge's time ([] when there is none)."""
    sl.run(wd, "pre_a", top_deck(c, inc, band, state, 4e-9, (None, None), None))
    tw, (ref, div, *_r) = sl.read_wrdata(wd / "loop_wave.txt")
    tj = edges(tw, div, 0.5 * c["vdd"])
    tj = tj[tj < T_KICK]
    return [float(tj[-1])] if len(tj) else []

# ---- the two-run path: corners other than tt (row corner_lock; design review V4, V5) ----
#
# Run 1, settling: the detector, pump, filter and bias on transistors (spice/cp.spice and
# its leaves), the ring and the divider behavioural: the ring a phase integrator on the
# ring's curve f(VT) measured at this corner (ring_curve), the divider a function of that
# phase, so the deck has no carrier-rate waveform and its time points follow the reference's
# events. It runs from the behavioural loop's state until the loop has settled, and hands on
# its filter voltages and its edge error.
# Run 2, ten cycles: the whole transistor deck from that state (run_loop, the held voltages
# not moved), the reference leading the divided edge by the handed error, eleven cycles.
# Run 3, the same ten cycles behavioural: run 1's deck from the same state, with the divided
# edges at the ring's phase crossing the cumulative counts of run 2's own ratio sequence.
# Judged: every cycle of run 2 has the ratio's count of ring periods and a net pump charge
# of the right sign, and runs 2 and 3 agree: the ring's mean frequency over the ten cycles
# (the edge error's growth) within 0.5%, the net charge per cycle within 20% rms.

T_SETTLE_RUN = 0.7e-6      # run 1 after its reference starts: 70 cycles, the 66 its judge needs
                           # (it starts at the behavioural loop's locked state and offset)
N_CYCLES = 10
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
T_FIRST_DIV = 42.5e-9      # run 1/3: the first divided edge of the train
N_PRE_DIVS = 4             # run 1/3: the divided edges before it (2.5 to 32.5 ns), each met by a
                           # lone reference edge 1 ns later, as run 2's deck meets each of its own


def behav_cp_deck(c, hdr, net, curve, state, t_lead, t_stop, divider, name, extra_save="",
                  cvt=0.0):
    """Runs 1 and 3: transistor detector, pump, filter and bias; behavioural ring and divider.
    `divider` is the B-source expression of DIV's level in terms of the ring's phase PHI (in
    ring cycles since the first divided edge of the train, T_FIRST_DIV). Before the filter
    is let go (0.5 ns before the train) the ring's phase runs at exactly f0, so the divided
    edges before it are at known times (T_FIRST_DIV less 1 to N_PRE_DIVS reference periods):
    each is met by a lone reference edge 1 ns later, which leaves the detector clear and the
    pump in the same state as run 2's deck leaves it."""
    vdd, vcc = c["vdd"], c["vcc"]
    controls = {**bits(TRIM, ["TRIM3", "TRIM2", "TRIM1", "TRIM0"]),
                **bits(RCODE, ["RCODE3", "RCODE2", "RCODE1", "RCODE0"]),
                **bits(DLY, ["DLY2", "DLY1", "DLY0"]), "PRESET": 0, "EN": 1}
    src = "\n".join(f"V{k} {k} 0 pwl(0 0 1n {vdd * v})" for k, v in controls.items())
    t_train = T_FIRST_DIV - t_lead
    t_release = t_train - 0.5e-9
    clr = []
    for k in range(N_PRE_DIVS, 0, -1):
        tc = T_FIRST_DIV - k / FREF + 1e-9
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
* f(VTR) the ring's curve measured at this corner; the ring's phase in cycles since the
* train's first divided edge is PHI = f0 (t - T_FIRST_DIV) + phi
Bvco 0 PH I = (time > {t_release:.6e} ? pwl(v(VTR), {behav.pwl_table(curve)}) - {f0:.9e} : 0)
Cvco PH 0 1
Bphi PHI 0 V = {f0:.9e} * (time - {T_FIRST_DIV:.6e}) + v(PH)
* divider: DIV's level as a function of the ring's phase, through the divider's output
* resistance into its route (20 fF, as the whole deck's DIV net): edges of ~40 ps
Bdiv DIVB 0 V = {vdd} * ({divider})
Rdiv DIVB DIV 1k
Cw_div DIV 0 20f
* the ring's tuning port on VTR: the varactors' channels (C_VT at the handed VT, ring_op) and
* the whole level's route to the ring (Cw_vtr)
Cvt_ring VTR 0 {cvt:.4e}
Cw_vtr VTR 0 {C_W_VTR:.4e}
* reference: a lone edge 1 ns after each divided edge before the train, then the 100 MHz train
VREF1 REF refm pwl(0 0 {' '.join(clr)})
VREF2 refm 0 pulse(0 {vdd} {t_train:.6e} 20p 20p {0.5 / FREF - 20e-12:.6e} {1 / FREF:.6e})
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
tran 5p {t_stop:.6e} 0 100p uic
rusage tranpoints trantime
wrdata {name}_wave.txt v(ref) v(div) v(PH) v(VT) v(xcp.xlpf.n1) v(VTR)
.endc
.end
"""


def run_stats(out, name):
    """A run's time points, CPU time and ms a point, printed as NAME_points, NAME_run_s,
    NAME_ms_a_point (each figure names its run)."""
    pts = re.findall(r"Transient timepoints\s*=\s*([0-9.eE+-]+)", out)
    secs = re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", out)
    if not pts or not secs:
        raise sl.BenchError(f"{name}: ngspice printed no run statistics (rusage)")
    p, s = float(pts[-1]), float(secs[-1])
    sl.figure(f"{name}_points", p, "{:.0f}")
    sl.figure(f"{name}_run_s", s, "{:.0f}")
    sl.figure(f"{name}_ms_a_point", 1e3 * s / p, "{:.2f}")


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
    """Run 1. Returns the filter's voltages and the edge error at its end, and its own lock
    judge: over the last 32 cycles the ring's mean frequency (from its phase) within 100 ppm
    of the carrier and the 32-cycle mean error within 100 ps of its final value."""
    n = N_RATIO
    # continuous divider at the mean ratio: DIV rises as PHI / N crosses an integer
    divider = f"sin(2*pi*v(PHI)/{n:.9f} + 1e-9) > 0 ? 1 : 0"
    t_stop = T_FIRST_DIV - t_lead + T_SETTLE_RUN
    out = sl.run(wd, "settle", behav_cp_deck(c, hdr, net, curve, state, t_lead, t_stop, divider,
                                             "settle", cvt=cvt))
    run_stats(out, "settle")
    t, (ref, div, ph, vt, n1, vtr) = sl.read_wrdata(wd / "settle_wave.txt")
    tr = edges(t, ref, 0.5 * c["vdd"])
    tr = tr[tr > T_FIRST_DIV - t_lead - 1e-9]
    tr, td = pair_edges(tr, edges(t, div, 0.5 * c["vdd"]))
    if len(tr) < 2 * N_JUDGE + 2:
        raise sl.BenchError(f"settle: {len(tr)} paired edges, {2 * N_JUDGE + 2} needed")
    err = td - tr
    run = np.convolve(err, np.ones(N_JUDGE) / N_JUDGE, mode="valid")
    last = run[-N_JUDGE:]
    dev_ps = float(np.max(np.abs(last - last[-1]))) * 1e12
    t_a, t_b = tr[-N_JUDGE - 1], tr[-1]
    f_mean = F_TARGET + (np.interp(t_b, t, ph) - np.interp(t_a, t, ph)) / (t_b - t_a)
    ppm = (f_mean / F_TARGET - 1) * 1e6
    # the handed state: the filter just before the last reference edge, and that cycle's error
    ts = min(tr[-1], td[-1]) - 0.3e-9
    hand = {"vt1_end": float(np.interp(ts, t, vt)), "n1_end": float(np.interp(ts, t, n1)),
            "vtr_end": float(np.interp(ts, t, vtr)), "err": float(err[-1])}
    locked = int(abs(ppm) <= 100 and dev_ps <= 100)
    sl.figure("settle_ppm", ppm)
    sl.figure("settle_dev_ps", dev_ps)
    sl.figure("settle_err_ps", err[-1] * 1e12)
    sl.figure("settle_vt_v", hand["vtr_end"])
    sl.figure("settle_locked", locked, "{:d}")
    return locked, hand


def cycles_measure(t, ref, div, ring, nodes, c, t_train, t_zero, p_word=None, weights=None):
    """The ten judged cycles of a run: paired edges, each divided period's count of ring
    periods (from the ring's waveform, when given), each cycle's net charge into the filter
    (sum C dV over `weights`, C_FILTER by default, sampled 0.3 ns before the earlier edge of
    each pair) and its edge error."""
    weights = C_FILTER if weights is None else weights
    tr = edges(t, ref, 0.5 * c["vdd"])
    tr = tr[tr > t_train - 1e-9]
    tr, td = pair_edges(tr, edges(t, div, 0.5 * c["vdd"]))
    if len(tr) < N_CYCLES + 1:
        raise sl.BenchError(f"ten cycles: {len(tr)} paired edges, {N_CYCLES + 1} needed")
    tr, td = tr[:N_CYCLES + 1], td[:N_CYCLES + 1]
    ts = np.minimum(tr, td) - 0.3e-9
    q = sum(weights[k] * np.interp(ts, t, v) for k, v in nodes.items())
    r = {"tr": tr, "td": td, "err": td - tr, "q": np.diff(q), "t_zero": t_zero}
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


def two_run(c, wd, hdr, net, band, curve, icp, pg, t_zero, cosim):
    """Runs 1 to 3 and the judge; prints the figures and returns locked."""
    vts, fs = zip(*curve)
    v_carrier = float(np.interp(F_TARGET, fs, vts))
    state = behavioural_lock(wd, c, curve, icp, 0.0425 * icp, v_carrier)
    state["pg"] = pg
    sl.figure("vt_behav_v", state["vtr_end"])
    held_ring, cvt = ring_op(wd, hdr, net, c, band, state["vtr_end"])
    sl.figure("cvt_pf", cvt * 1e12)
    weights = dict(C_FILTER, vtr=C_FILTER["vtr"] + cvt + C_W_VTR)
    locked_1, hand = settle_run(c, wd, hdr, net, curve, state, t_zero, cvt)
    hand["pg"] = pg
    hand["ring_op"] = held_ring
    t_lead = hand["err"]
    # run 2: the whole transistor deck for eleven cycles from the handed state
    extra = ["v(p_in3)", "v(p_in2)", "v(p_in1)", "v(p_in0)", "v(vtx)", "v(xtop.xcp.xlpf.n1)"]
    t_train, t, w = run_loop(c, wd, includes(hdr, net), band, curve, icp, cosim,
                             (N_CYCLES + 1.5) / FREF, N_JUDGE, pg, t_lead, state=dict(hand),
                             correct_f=False, extra=extra, trigger=True)
    ref, div, op, on, ivdd, ivcc, vtr, p3, p2, p1, p0, vt, n1 = w
    half = 0.5 * c["vdd"]

    def p_word(x):
        return sum(int(np.interp(x, t, v) > half) << k for k, v in zip((3, 2, 1, 0), (p3, p2, p1, p0)))

    r2 = cycles_measure(t, ref, div, op - on, {"n1": n1, "vt": vt, "vtr": vtr}, c, t_train,
                        t_zero, p_word, weights)
    # run 3: the same cycles behavioural, the divided edges at the cumulative counts of run 2
    ratios = r2["ratios"]
    marks = np.concatenate([[0.0], np.cumsum(ratios)])
    eps = 0.02                                  # a ring cycle: edges of ~7 ps
    # the edges before the train at run 1's times (PHI = -kN: 2.5 to 32.5 ns), each met by a
    # lone reference edge, so the detector and pump start as in runs 1 and 2
    pts = [(-1e3, 0.0)]
    for m in [-k * N_RATIO for k in range(N_PRE_DIVS, 0, -1)]:
        pts += [(m - eps, 0.0), (m + eps, 1.0), (m + 14 - eps, 1.0), (m + 14 + eps, 0.0)]
    for k, m in enumerate(marks):
        hi_end = m + (ratios[k] / 2 if k < len(ratios) else 8)
        pts += [(m - eps, 0.0), (m + eps, 1.0), (hi_end - eps, 1.0), (hi_end + eps, 0.0)]
    pts.append((marks[-1] + 1e3, 0.0))
    divider = "pwl(v(PHI), " + ", ".join(f"{x:.4f}, {y:.0f}" for x, y in pts) + ")"
    # the same state: the filter's handed voltages and run 2's first edge error
    e0 = float(r2["err"][0])
    t_stop = T_FIRST_DIV - e0 + (N_CYCLES + 1.5) / FREF
    out = sl.run(wd, "cycles_b", behav_cp_deck(c, hdr, net, curve, hand, e0, t_stop,
                                               divider, "cycles_b", cvt=cvt))
    run_stats(out, "cycles_b")
    tb, (refb, divb, phb, vtb, n1b, vtrb) = sl.read_wrdata(wd / "cycles_b_wave.txt")
    r3 = cycles_measure(tb, refb, divb, None, {"n1": n1b, "vt": vtb, "vtr": vtrb}, c,
                        T_FIRST_DIV - e0, t_zero, None, weights)
    sl.figure("cycles_first_err_ps", e0 * 1e12)
    sl.figure("cycles_first_err_b_ps", float(r3["err"][0]) * 1e12)
    return judge_cycles(r2, r3, locked_1)


def judge_cycles(r2, r3, locked_1):
    """The two-run path's judge (row corner_lock): run 1 settled; in run 2 every cycle's count
    equals its ratio and every cycle's net charge has the sign of its error less the
    zero-charge offset (cycles within SIGN_MARGIN of it not judged); runs 2 and 3 agree on
    the ring's mean frequency over the ten cycles (within AGREE_F_PCT) and on the net
    charge per cycle (rms difference within AGREE_Q_PCT of run 3's rms)."""
    count_errors = int(np.sum(r2["counts"] != r2["ratios"]))
    dev = r2["err"][:-1] - r2["t_zero"]
    judged = np.abs(dev) > SIGN_MARGIN
    sign_errors = int(np.sum(np.sign(r2["q"][judged]) != np.sign(dev[judged])))
    f2 = np.sum(r2["ratios"]) / (r2["td"][-1] - r2["td"][0])
    f3 = np.sum(r2["ratios"]) / (r3["td"][-1] - r3["td"][0])
    ring_pct = (f2 / f3 - 1) * 100
    q_rms = float(np.sqrt(np.mean(r3["q"] ** 2)))
    if q_rms <= 0:
        raise sl.BenchError("ten cycles: the behavioural run put no charge into the filter")
    q_pct = float(np.sqrt(np.mean((r2["q"] - r3["q"]) ** 2))) / q_rms * 100
    sl.figure("cycles_count_errors", count_errors, "{:d}")
    sl.figure("cycles_sign_judged", int(np.sum(judged)), "{:d}")
    sl.figure("cycles_sign_errors", sign_errors, "{:d}")
    sl.figure("cycles_ring_agree_pct", ring_pct)
    sl.figure("cycles_charge_agree_pct", q_pct)
    sl.figure("cycles_q_rms_fc", q_rms * 1e15)
    return int(locked_1 == 1 and count_errors == 0 and sign_errors == 0
               and abs(ring_pct) <= AGREE_F_PCT and q_pct <= AGREE_Q_PCT)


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
    with ThreadPoolExecutor(sl.JOBS) as ex:
        fr = ex.submit(ring_curve, wd, hdr, net)
        fp = ex.submit(pump_current, wd, hdr, net)
        band, curve, f_mid = fr.result()
        icp = fp.result()
    print(f"band = {band}")
    sl.figure("icp_ua", icp * 1e6)
    fs = [f for _, f in curve]
    if not min(fs) < F_TARGET < max(fs):
        raise sl.BenchError(f"band {band} does not reach {F_TARGET / 1e9} GHz: {curve}")
    n = device_count([net] + [ROOT / p for p in LEVELS])
    sl.figure("mos", n["mos"], "{:d}")
    sl.figure("hbt", n["hbt"], "{:d}")
    pg = pump_gate(wd, hdr, net, c)
    sl.figure("pump_pg_v", pg)
    t_eq = zero_offset(wd, hdr, net, icp)
    sl.figure("zero_offset_ps", t_eq * 1e12)
    if c["name"] != "tt":
        # one whole run would take over 30 minutes here: the two-run path
        sl.figure("locked", two_run(c, wd, hdr, net, band, curve, icp, pg, t_eq, cosim), "{:d}")
        sl.figure("run_s", time.time() - T0, "{:.0f}")
        return
    r = step_run(c, wd, hdr, net, band, curve, icp, pg, t_eq, cosim)
    sl.figure("f_ring_ghz", r["f_ring"] / 1e9)
    sl.figure("div_ppm", r["ppm"])
    sl.figure("err_mean_ps", r["err_ps"])
    sl.figure("err_dev_ps", r["dev_ps"])
    sl.figure("vt_v", r["vt"])
    sl.figure("power_mw", r["power_mw"])
    sl.figure("locked", r["locked"], "{:d}")
    sl.figure("run_s", time.time() - T0, "{:.0f}")


if __name__ == "__main__":
    sl.main(main)
