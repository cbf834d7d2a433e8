#!/usr/bin/env python3
"""Bench `model`: every block measured on transistors at the corner, the behavioural loop
fitted to them and run with the whole logic (architecture section 3, "Model"; section 4).

    python3 bench/model.py                          (corner from $SIGNOFF_CORNER, tt default)
    python3 bench/model.py --cal-step CAL STEP      (design review case 3: make model-cal-step)

Steps, all in this run (nothing cached, nothing read from another bench's run):
 1. fit (model/fit.py): the ring's f(band, VT), the pump's I_UP(VT), I_DN(VT), bleed and trim
    scale, the detector's overlap and blind time, the filter's R1, C1 bank, C2, R3, C3; the
    pump on its real filter (bench detpump's filter-loaded deck, design review W1: the
    zero-charge offset and the slope there), which gives the pump's gain g on I_UP and I_DN
    and the bleed's scale (model/fit.py pump_gain); then, as a check of the model's pump,
    its own detector, pump and filter over the same offsets (pump_check: the slope within
    PUMP_CHECK_SLOPE_PCT and the zero within PUMP_CHECK_ZERO_PS of the deck's, printed with
    pump_check_ok; when out, a line says so and the bench goes on);
 2. the model's parts: ring.va and div_phase.va by OpenVAF, the logic (rtl/*.sv through
    rtl/logic_cosim.sv) by Verilator (ngspice's vlnggen);
 3. cold starts at each carrier 2.815, 2.960, 2.990 GHz (FREQ written, then CTRL = EN, AUTO,
    SSC_EN), each at PHASES start phases of the divided clock (so the band search's counts,
    +-1 edge, fall at other phases): rc_cal, the band search (counting at the VT that PRESET
    holds, the pump taken from its tables with PRESET on), the trim and lock detection are
    the RTL's own; search_faults = the runs whose sequencer went to FAULT, reach_margin = the
    least margin of the nearest band's expected count inside band_search's reach check
    (search_outcome); lock_us = the lock flag's last rise (after which it stays high to the
    run's end, with the sequencer in LOCKED) less the CTRL write, worst run; the lock flag is
    checked against the phase (every reference edge from the rise on within a quarter period
    of its divided edge);
 4. the linear .ac deck (model/linear.py) for each cold start with the band, TRIM and RCODE the
    logic chose and the VT at the lock flag's rise, Icp = s(TRIM) g I_UP(VT) (the slope of
    the filter-loaded charge at the zero; pump_icp_lin_ua is it at TRIM 1000 and the deck's
    VT, pump_icp_lin_err_pct its difference from icp_eff): bw_min_mhz, bw_max_mhz,
    peaking_db;
 4b. the band edges: each carrier of 2.815 to 2.990 GHz where the band the loop locks in
    changes on the fit (edge_carriers: band_search's rule with rtl/trim_pkg.sv's SEARCH_SPLIT on
    the fitted ring's counts at the search's VT, then RECENTRE with vtmon's CHI and CLO as
    fitted), cold starts through the logic either side of it (EDGE_SIDES: offsets and phases; their
    search and lock join search_faults, reach_margin and lock_us); for each that locked, the
    linear deck with the logic's band, TRIM and RCODE at both ends of the spread (the VT where
    the fitted band reaches f, and f (1 - d)) with the ring's gain measured on transistors at
    VT +- KV_DV (model/fit.py's ring deck): edge_bw_min_mhz, edge_bw_max_mhz, edge_peaking_db,
    and each line with the fitted gain beside the measured one and the transistor ring's f at
    that VT;
 4c. the counts read high: for each band that a carrier of EDGE_RANGE reaches on the fit, the
    carrier of its highest target (count_high_carriers), cold starts at the start phases of DIV
    that make the search's last two counts read one edge high and read low (count_phases,
    search_at_phase, from an earlier run's search windows, each run's windows replayed to the
    band and TRIM the logic chose: check_windows), judged as 4b: high_bw_min_mhz,
    high_bw_max_mhz, high_peaking_db; their search and lock join search_faults, reach_margin
    and lock_us;
 5. the spread from the 2.960 GHz run at phase 0, over one whole triangle period after lock: spread_pct,
    tri_nonlin_pct, track_err_ps;
 6. the phase step at 2.960 GHz with CTRL = EN, AUTO (spreading off): sixteen 0.9-period
    reference steps, alternately earlier and later (8 of each sign, each at its own modulator
    state), 4 us apart from 14 us; step_err_ps as architecture section 4 defines it; a slip or
    the sequencer leaving LOCKED (a search starting) fails the row: the figure is then printed
    as at least 10000 ps (one reference period) and said so;
 7. rj_ps and its sources from model/budget.py with the loop at 2.960 GHz, the pump's noise
    weighted by the model pump's zero-charge offset at the locked VT (pump_zero).
Each cold start also prints the lock flag's first rise, its falls after it, and the pairs of
REF and DIV edges closer than INPUT_GAP after it (crowded_inputs: where d_cosim can lose one).

The monitors rccal, vtmon and pmon come from their drawn cells through bench monitors'
functions when the netlist holds them, else from the plan (model/fit.py monitors(); the run
says which). Every printed figure comes from the model fitted in this run.
"""
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import spicelib as sl  # noqa: E402
import fit as fitm  # noqa: E402
import linear  # noqa: E402
import deck  # noqa: E402
import measure  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rtl"))
import trim_table  # noqa: E402  (band_search's rule: pick(), target16(), package_split())

CELLS = ["pfd", "cp_sw", "cp_core", "lpf", "bias", "vco_cell", "ef", "outbuf", "div23_cml",
         "cml2cmos", "div23_tspc", "p_latch"]
FREF = 100e6
T_REF = 1 / FREF
CARRIERS = [2.815e9, 2.960e9, 2.990e9]
STEP_CARRIER = 2.960e9
LOCK_LIMIT = 15e-6                 # the cold_lock row's bound: runs last 3 us beyond it
T_RST = 40e-9                      # rst_n released
REF_START = 1e-9                   # the first reference edge
TMAX = 2e-9                        # largest time step (the divider bounds its own near edges)
# a behavioural run whose simulated time stands still for STALL_S s is run again with the
# divided clock's start phase moved by a thousandth of a cycle (DIV's edges ~5 ps later, or
# earlier with a largest step of 1.5 ns): ngspice's time stepping stalled where a DIV edge fell
# a few ps from a REF edge while PRESET held VT still (notes/model-preset-edge.md); each retry
# is printed, and a run that stalls at every try fails
RETRY = ((0.001, TMAX), (-0.001, 1.5e-9))      # (start-phase shift, cycles; largest step, s)
STALL_S = 60
CTRL_SSC = 0x7                     # EN, AUTO, SSC_EN
CTRL_AUTO = 0x3                    # EN, AUTO
A_CTRL, A_FREQ = 0x00, 0x04
HALF = 1587                        # the triangle's half-period in DIV cycles (SSC reset value)
STEP_FRACTION = 0.9
STEP_COUNT = 16                    # 8 of each sign, alternating
STEP_T1 = 14e-6                    # the first step
STEP_APART = 4e-6
PRE_WIN = 1e-6                     # the step's pre-step mean
SLIP_FIGURE_PS = 10000.0           # printed when a slip or a search fails the step row
LOGIC_SRC = ["trim_pkg.sv", "sync2.sv", "rst_sync.sv", "cdc_cfg.sv", "regs.sv", "seq.sv",
             "rc_cal.sv", "div_meter.sv", "band_search.sv", "cp_trim.sv", "lock_det.sv",
             "ssc_calc.sv", "tri_gen.sv", "mash2.sv", "sculpt_logic.sv", "logic_cosim.sv"]
S_SEARCH, S_LOCKED, S_FAULT = 3, 7, 8      # seq's states (rtl/seq.sv)
PHASES = 4                 # cold starts a carrier: the divided clock's start phase th0 = k / PHASES
# the band edges: over the carriers a user can write, each carrier where the band that the
# loop locks in changes (edge_carriers), and cold starts either side of it: 1 MHz off at two
# phases of DIV (the count, +-1 edge, then falls either way), and half a count (12.5 MHz) off
# at one, where a count one edge off still takes the band of that side; their loops at both
# ends of the spread with the ring's gain measured on
# transistors at the locked VT +- KV_DV
EDGE_RANGE = (2.815e9, 2.990e9)
EDGE_STEP = 0.25e6
EDGE_SIDES = ((1e6, (0.0, 0.5)), (12.5e6, (0.0,)))      # (offset, DIV's start phases)
KV_DV = 0.025
# the counts read high: for each band that a carrier of EDGE_RANGE reaches on the fit, the
# carrier where the search hands it its highest target (count_high_carriers: below the split
# with both of its last two counts one edge high, or at its own count read high), run at the
# start phases of DIV that make both of those counts read one edge high and that make neither
# do (count_phases, search_at_phase: DIV's phase through the search from an earlier run whose
# search made the same trials, else from a run at phase 0 at that carrier).
# band_search's timing (rtl/band_search.sv, rtl/div_meter.sv, rtl/seq.sv, rtl/sculpt_logic.sv):
# a trial set at REF edge n reaches the band pins at edge n + 2; div_meter requests its first
# snapshot at edge n + SEARCH_A (SETTLE 16, the start pulse, the request) and its second WIN
# edges later, and the count is DIV's edges between the two requests
SEARCH_A, WIN = 18, 64
PHASE_GRID = 1000                  # start phases tried, in cycles of DIV


def build(wd):
    """OpenVAF for the two Verilog-A blocks, Verilator (vlnggen) for the logic."""
    va = Path(wd) / "va"
    va.mkdir(exist_ok=True)
    for name in ("ring", "div_phase"):
        r = subprocess.run(["openvaf", str(sl.ROOT / "model" / f"{name}.va"), "-o",
                            str(va / f"{name}.osdi")], capture_output=True, text=True)
        if r.returncode != 0 or not (va / f"{name}.osdi").exists():
            raise sl.BenchError(f"openvaf {name}.va failed: {r.stdout[-500:]} {r.stderr[-500:]}")
    cos = Path(wd) / "cosim_logic"
    if cos.exists():
        subprocess.run(["rm", "-rf", str(cos)], check=True)
    cos.mkdir()
    src = [str(sl.ROOT / "rtl" / f) for f in LOGIC_SRC]
    for f in src:
        if not Path(f).exists():
            raise sl.BenchError(f"{f} is missing")
    r = subprocess.run(["ngspice", "--", "vlnggen", "-Wall"] + src
                       + ["--top-module", "logic_cosim"], cwd=cos, capture_output=True, text=True)
    (cos / "vlnggen.log").write_text(r.stdout + r.stderr)
    if not (cos / ".so").exists():
        raise sl.BenchError(f"vlnggen built no library: see {cos / 'vlnggen.log'}")
    (cos / ".so").rename(cos / "logic_cosim.so")
    return va, cos / "logic_cosim.so"


CPU_PARTS = {}                 # CPU seconds of each fit's part (its own ngspice runs and Python)


def _timed(label, fn, *args):
    """fn(*args), its CPU seconds added to CPU_PARTS[label] (whole when the parts run one at a
    time, as under signoff; in a hand run with two jobs they overlap)."""
    c0 = sl.cpu_seconds()
    out = fn(*args)
    CPU_PARTS[label] = CPU_PARTS.get(label, 0.0) + sl.cpu_seconds() - c0
    return out


def fit_all(wd, hdr, net, c, code=None):
    fit = {"ring": _timed("ring fit", fitm.ring, wd, hdr, net, c)}
    with ThreadPoolExecutor(max_workers=sl.JOBS) as ex:
        fp = ex.submit(_timed, "pump DC", fitm.pump, wd, hdr, net, c)
        fl = ex.submit(_timed, "filter .ac", fitm.lpf, wd, hdr, net, c, code)
        fd = ex.submit(_timed, "detector", fitm.detector, wd, hdr, net, c)
        ff = ex.submit(_timed, "pump on its filter", fitm.pump_filter, wd, hdr, net, c,
                       fit["ring"])
        fit["pump"], fit["lpf"], fit["det"] = fp.result(), fl.result(), fd.result()
        fit["pump"]["filter"] = ff.result()
    fit["pump"].update(fitm.pump_gain(fit["pump"], fit["pump"]["filter"], fit["det"]["overlap"]))
    fit["mon"] = _timed("monitors", fitm.monitors, wd, hdr, net, c, fit["lpf"])
    return fit


PUMP_CHECK_SLOPE_PCT = 2.0     # the model's slope against the filter-loaded deck's
PUMP_CHECK_ZERO_PS = 3.0       # the model's zero against the filter-loaded deck's


def pump_check(wd, fit):
    """The model's own detector, pump and filter (model/deck.py pump_check_deck) over the
    filter-loaded deck's offsets, cycles and order, measured as that deck is (detpump's
    filter_plan, measured and filter_fit): dict(zero_s, slope_a, lo_a, hi_a, rms_c)."""
    import detpump
    offs = detpump.filter_order(detpump.FILTER_OFFSETS_PS)
    ref, div, starts = detpump.filter_plan(offs)
    tstop = starts[-1] + T_REF + 0.1e-9
    cvt = fitm.ring_cvt(fit["ring"], fitm.FILTER_VT)
    text = deck.pump_check_deck(fit, "pump_check", Path(wd) / "pump_check_ref.txt",
                                Path(wd) / "pump_check_div.txt", ref, div, cvt, fitm.FILTER_VT,
                                tstop)
    sl.run(wd, "pump_check", text)
    t, cols = sl.read_wrdata(Path(wd) / "pump_check.dat")
    if len(cols) != 2:
        raise sl.BenchError(f"pump check: {len(cols)} columns in pump_check.dat, 2 expected")
    q, _ = detpump.measured(detpump.cycle_charges(t, cols[0], starts))
    try:
        return detpump.filter_fit(offs, q, fitm.pump_icp(fit["pump"], fitm.FILTER_VT))
    except detpump.NotFound as e:
        raise sl.BenchError(f"pump check: the model's own pump: {e}")


def ref_edges(tstop, steps=()):
    """Reference edges every T_REF from REF_START; steps: (time, shift) moves every edge from
    that time on by the running sum of the shifts."""
    edges, moved = [], []
    k = 0
    while True:
        t0 = REF_START + k * T_REF
        if t0 > tstop:
            break
        shift = sum(s for ts, s in steps if t0 >= ts)
        edges.append(t0 + shift)
        k += 1
    return edges


def logic_run(wd, fit, va, lib, vdd, name, fc, ctrl, tstop, steps=(), t_trip=None, th0=0.0):
    """One cold start with the logic, the divided phase starting at th0 (cycles of DIV).
    Returns a dict of the run's waveforms and times."""
    edges = ref_edges(tstop, steps)
    nominal = [REF_START + k * T_REF for k in range(len(edges))]
    src = Path(wd) / f"{name}_apb.txt"
    word = int(round(fc / FREF * 2**20))
    taken = deck.apb_source(src, T_RST, [(A_FREQ, word), (A_CTRL, ctrl)], nominal)
    run = dict(name=name, vdd=vdd, src=str(src), ref=str(Path(wd) / f"{name}_ref.txt"),
               edges=edges, tstop=tstop, t_trip=t_trip, th0=th0)
    # a run takes 3 to 25 CPU s
    tries = ((0.0, TMAX),) + RETRY
    for k, (shift, tmax) in enumerate(tries):
        run["tmax"], run["th0"] = tmax, (th0 + shift) % 1.0
        try:
            out = sl.run(wd, name, deck.logic_deck(fit, run, va, lib), timeout=900,
                         stall=STALL_S)
            break
        except sl.Stalled as e:
            if k + 1 == len(tries):
                raise
            ns, nt = tries[k + 1]
            print(f"# {e}; run again with the divided clock's start phase moved by "
                  f"{ns:+.3f} cycle and a largest step of {nt * 1e9:.1f} ns", flush=True)
    for line in out.splitlines():
        if "unrecognized parameter" in line or "Model issue" in line:
            raise sl.BenchError(f"{name}: ngspice said: {line.strip()}")
    dat = Path(wd) / f"{name}.dat"
    with open(dat) as fh:
        ncol = len(fh.readline().split())
    if ncol != 2 * len(deck.WRITTEN):
        raise sl.BenchError(f"{name}: no data or wrong columns in {name}.dat")
    # wrdata writes (time, value) pairs: the time once and every value
    a = np.loadtxt(dat, usecols=[0] + [2 * k + 1 for k in range(len(deck.WRITTEN))], ndmin=2)
    if a.shape[0] < 100:
        raise sl.BenchError(f"{name}: no data or wrong columns in {name}.dat")
    col = {n: a[:, k + 1] for k, n in enumerate(deck.WRITTEN)}
    bits = [col[f"b{k}"] > vdd / 2 for k in (3, 2, 1, 0)]
    w = dict(t=a[:, 0], th=col["th"], vt=col["vtr"], pho=col["pho"], lock=col["locka"],
             trim=col["trimv"], band=8 * bits[0] + 4 * bits[1] + 2 * bits[2] + bits[3],
             state=col["statev"], rcode=col["rcodev"], edges=np.array(edges),
             t_enable=taken[1], fc=fc, word=word, th0=th0, name=name, th0_run=run["th0"],
             points=sl.measures(out, ["length(time)"])["length(time)"])
    if w["t"][-1] < tstop * 0.999:
        raise sl.BenchError(f"{name}: the run stopped at {w['t'][-1]:.4g} s")
    try:
        w["div"], _ = measure.div_edges(w["t"], w["th"])
    except measure.MeasureError as err:
        raise sl.BenchError(f"{name}: {err}")
    return w


def at(w, key, t):
    return float(np.interp(t, w["t"], w[key]))


def lock_figures(w):
    """(lock time after the CTRL write s or None, phase check passed, t_lock). A run whose
    sequencer is not in LOCKED at its end (FAULT: the loop closed on a band without spreading)
    has no lock, whatever the lock flag says."""
    t_lock = measure.lasting_rise(w["t"], w["lock"])
    if t_lock is None or abs(w["state"][-1] - S_LOCKED) > 0.5:
        return None, False, None
    try:
        k, e = measure.pair_by_count(w["edges"], w["div"], t_lock + 2 * T_REF)
    except measure.MeasureError as err:
        raise sl.BenchError(f"lock check: {err}")
    after = w["edges"][k] >= t_lock
    ok = bool(after.sum() > 10 and np.all(np.abs(e[after]) < T_REF / 4))
    return t_lock - w["t_enable"], ok, t_lock


def pump_zero(p, vt, overlap):
    """The model pump's zero-charge offset at VT (s): x0 where a cycle's net charge
        g [I_UP (x0 + t_ov) - I_DN t_ov] - s_b I_b T
    is zero (model/fit.py pump_gain's equation solved for x0; s(TRIM) scales every term and
    drops out): the filter-loaded deck's zero at its own VT, carried to VT by the tables."""
    i_up, i_dn, i_b = (float(np.interp(vt, p["vt"], p[k])) for k in ("iup", "idn", "ibleed"))
    g = p["gain"]
    return (p["bleed_scale"] * i_b * T_REF - g * (i_up - i_dn) * overlap) / (g * i_up)


INPUT_GAP = 10e-12     # the logic's clock inputs closer than this: d_cosim may lose one


def crowded_inputs(w, t0):
    """Pairs of the logic's clock inputs (REF's and DIV's rising and falling edges, DIV's from
    the divided phase) closer than INPUT_GAP from t0 on: where d_cosim can drop an input that
    follows one that changed an output (notes/model-lock-drop-spread.md). Printed, not judged."""
    ref_r = np.asarray(w["edges"], dtype=float)
    ref_f = ref_r + np.array(deck.clock_highs(list(ref_r)))
    try:
        div_f, _ = measure.div_edges(w["t"], w["th"] + 0.5)   # theta through k + 1/2
    except measure.MeasureError as err:
        raise sl.BenchError(f"crowded inputs: {err}")
    ev = [ref_r, ref_f, np.asarray(w["div"], dtype=float), div_f]
    t = np.concatenate(ev)
    src = np.concatenate([np.full(len(x), k // 2) for k, x in enumerate(ev)])  # 0 REF, 1 DIV
    o = np.argsort(t, kind="stable")
    t, src = t[o], src[o]
    near = (np.diff(t) < INPUT_GAP) & (src[1:] != src[:-1]) & (t[1:] >= t0)
    return int(near.sum())


def search_outcome(fit, w):
    """The band search of a cold start, from its first SEARCH state: dict(fault: the sequencer
    went to FAULT; band: the band chosen; vt: VTR at the search's end (the VT its counts ran
    at); target: the count band_search aims at (1/16 counts, the spread's centre N (1 - d/2)
    at the reset depth, as band_search forms it); count: 4 f(band, VT) / FREF, the fitted
    ring's expected count of the chosen band; margin: how far inside band_search's reach
    check (|target - count| <= target / 32, also in 1/16 counts) the nearest band's expected
    count lies, in DIV edges,
        target / 32 - min over B of |target - 4 f(B, VT) / FREF|.
    The search's choice and its check take the same measured counts, each within one edge of
    its expected count, so a margin of 1 edge or more leaves no count that can set err;
    under 1, some phase of DIV can). None when the run holds no whole search."""
    st = w["state"]
    inside = np.where(np.abs(st - S_SEARCH) < 0.5)[0]
    if not len(inside):
        return None
    after = np.where((np.arange(len(st)) > inside[0]) & (np.abs(st - S_SEARCH) > 0.5))[0]
    if not len(after):
        return None
    k = after[0] - 1                       # the search's last point: the count's VT
    vt = float(w["vt"][k])
    # the chosen band reaches the ring a REF cycle after the state changes (seq's register)
    band = int(round(at(w, "band", w["t"][after[0]] + 2 * T_REF)))
    tgt16 = trim_table.target16_of_word(w["word"])
    counts = [4 * fitm.ring_f(fit["ring"], b, vt) / FREF for b in range(16)]
    margin = (tgt16 >> 5) / 16 - min(abs(tgt16 / 16 - x) for x in counts)
    return dict(fault=bool(np.any(np.abs(st - S_FAULT) < 0.5)), band=band, vt=vt,
                margin=float(margin), target=tgt16 / 16, count=float(counts[band]))


def edge_carriers(fit, split):
    """[(carrier, band below it, band from it on)]: where, over EDGE_RANGE in EDGE_STEP steps,
    the band that the loop locks in changes on the fit: band_search's rule (trim_table.pick,
    the product's SEARCH_SPLIT) on the fitted ring's counts at the VT that PRESET holds (each
    the floor of 4 f / FREF), then seq's RECENTRE when that band reaches the carrier above
    vtmon's CHI or below its CLO (as fitted)."""
    r, vpre = fit["ring"], fit["pump"]["vt_preset"]
    cnt = [math.floor(4 * fitm.ring_f(r, b, vpre) / FREF) for b in range(16)]
    vm = fit["mon"]["vtmon"]

    def final(f):
        b, _ = trim_table.pick(cnt, trim_table.target16(f), split)
        v = fitm.ring_vt(fit["ring"], b, f)
        return b - 1 if (v > vm["chi"] and b > 0) else b + 1 if (v < vm["clo"] and b < 15) else b

    out, f = [], EDGE_RANGE[0]
    prev = final(f)
    while f + EDGE_STEP <= EDGE_RANGE[1] + 1.0:
        f += EDGE_STEP
        b = final(f)
        if b != prev:
            out.append((f, prev, b))
        prev = b
    return out


def search_windows(w):
    """The band search's counts of a cold start: [(band, REF edge index of the first snapshot
    request, expected count (DIV's phase over the window), DIV's phase at the window's start
    less the run's start phase, count read)], in order. The first trial is set at the REF edge
    after the sequencer enters SEARCH; every later one where the band pins change during the
    search, two REF edges before (band_search's trial, seq's band, the logic's output flop)."""
    t, st, edges = w["t"], w["state"], w["edges"]
    inside = np.where(np.abs(st - S_SEARCH) < 0.5)[0]
    if not len(inside):
        return None
    t_in = t[inside[0]]
    after = np.where((t > t_in) & (np.abs(st - S_SEARCH) > 0.5))[0]
    if not len(after):
        return None
    t_out = t[after[0]]

    def edge_before(x):
        return int(np.searchsorted(edges, x) - 1)

    starts = [(edge_before(t_in) + 1, int(round(at(w, "band", edges[edge_before(t_in) + 1]
                                                    + 3 * T_REF))))]
    bd = w["band"]
    for k in np.where((bd[1:] != bd[:-1]) & (t[1:] > t_in) & (t[1:] < t_out))[0]:
        n = edge_before(t[k + 1]) - 2
        if n > starts[0][0]:
            starts.append((n, int(bd[k + 1])))
    # DIV's phase at t = 0: the start phase the run took (a retry moves it), else theta's first
    # point (theta has already moved by ~0.003 cycle there)
    th_0 = float(w.get("th0_run", w["th"][0]))
    out = []
    for n, band in starts:
        ia, ib = n + SEARCH_A, n + SEARCH_A + WIN
        if ib >= len(edges):
            raise sl.BenchError(f"search window past the run's REF edges (edge {ib})")
        xa, xb = at(w, "th", edges[ia]), at(w, "th", edges[ib])
        read = int(np.sum((w["div"] > edges[ia]) & (w["div"] <= edges[ib])))
        out.append((band, ia, xb - xa, xa - th_0, read))
    return out


def search_replay(wins, t16, split):
    """(band, pos) that band_search takes from the counts `wins` (search_windows), or None
    when the trials there do not follow its successive approximation: each trial after the
    first is the rule's next from the counts before it."""
    b, bit, have_hi, cnt, done = 0, 3, False, {}, False
    trial = 8
    for band, _, _, _, read in wins:
        if band != trial or done:
            return None
        cnt[band] = read
        if bit < 0:                        # the fifth step: band 0
            done = True
            continue
        if 16 * read >= t16:
            b, have_hi = trial, True
        if bit == 0:
            if have_hi:
                done = True
            else:
                trial, bit = 0, -1
            continue
        trial = (trial if 16 * read >= t16 else b) | (1 << (bit - 1))
        bit -= 1
    if not done:
        return None
    v = [cnt.get(x, 0) for x in range(16)]
    if bit < 0:
        kept = 0
    else:
        kept = max([x for x in cnt if 16 * cnt[x] >= t16], default=None)
        if kept is None:
            return None
    if kept < 15 and (kept + 1) in cnt and 16 * cnt[kept] >= t16:
        return trim_table.pick(v, t16, split)
    return kept, min(3, max(0, (t16 - 16 * cnt[kept]) // 16 + 2))


def count_high_carriers(fit, split):
    """[(carrier, band X, how)]: for each band X that the fitted ring's counts at the VT that
    PRESET holds (4 f / FREF, the floor read, or one more) hand a target of EDGE_RANGE, the
    highest carrier whose target is X's highest: as B + 1 below the split with both counts
    one edge high (how "split"), or as B at its own count read one edge high ("own")."""
    r, vpre = fit["ring"], fit["pump"]["vt_preset"]
    fl = [math.floor(4 * fitm.ring_f(r, b, vpre) / FREF) for b in range(16)]
    grid = np.arange(EDGE_RANGE[0], EDGE_RANGE[1] + 1.0, 1e5)
    t16s = [trim_table.target16(f) for f in grid]
    out = []
    for x in range(16):
        best = None
        if x > 0:
            v = list(fl)
            v[x - 1] += 1
            v[x] += 1
            hits = [t for t in range(16 * v[x] + 1, 16 * v[x - 1] + 1)
                    if trim_table.pick(v, t, split)[0] == x]
            if hits:
                best = (max(hits), "split")
        v = list(fl)
        v[x] += 1
        t = 16 * v[x]
        if (x == 15 or 16 * v[x + 1] < t) and trim_table.pick(v, t, split)[0] == x:
            if best is None or t > best[0]:
                best = (t, "own")
        if best is None:
            continue
        fs = [f for f, t in zip(grid, t16s) if t == best[0]]
        if fs:
            out.append((float(fs[-1]), x, best[1]))
    return out


def search_at_phase(w, ph, t16):
    """The search's counts [(band, count read)] of a run at DIV's start phase ph, from run w
    at the same carrier (its windows, w["wins"]): DIV's phase runs at each band's own rate (the
    expected count over 64 REF periods), from w's phase at the first window (the same at
    every start phase: the search starts at a REF edge, and before it the divider is at 16),
    and each later window starts where div_meter's handshake lets it: the second snapshot's
    echo comes back at the third DIV edge after its request, REF sees it two edges later and
    the meter's done one edge after that, and band_search sets the next trial on the edge
    after (rtl/div_meter.sv, rtl/band_search.sv). None where the trials would differ from w's
    (a count earlier in the search changed its decision)."""
    wins, e = w["wins"], w["edges"]
    rate = {b: c / (WIN * T_REF) for b, _, c, _, _ in wins}
    ia, th_a = wins[0][1], ph + wins[0][3]
    out, trial, bit, b, have_hi = [], 8, 3, 0, False
    for j, (band, *_rest) in enumerate(wins):
        if band != trial or bit < -1:
            return None
        t_a, t_b = e[ia], e[ia + WIN]
        th_b = th_a + rate[band] * (t_b - t_a)
        read = math.floor(th_b) - math.floor(th_a)
        out.append((band, read))
        # band_search's next trial (bit -1: band 0 was the fifth step)
        if bit == -1:
            nxt, bit = None, -2
        else:
            if 16 * read >= t16:
                b, have_hi = trial, True
            if bit == 0:
                nxt, bit = (None, -2) if have_hi else (0, -1)
            else:
                nxt, bit = (trial if 16 * read >= t16 else b) | (1 << (bit - 1)), bit - 1
        if j + 1 == len(wins):
            return out if nxt is None else None
        if nxt is None:
            return None
        d3 = t_b + (math.floor(th_b) + 3 - th_b) / rate[band]
        n = int(np.searchsorted(e, d3, side="right")) + 1 + 2
        t_c = e[n + 2]
        ia = n + SEARCH_A
        th_a = th_b + rate[band] * (t_c - t_b) + rate[wins[j + 1][0]] * (e[ia] - t_c)
        trial = nxt
    return None


def count_phases(w, bands, t16):
    """{(high of bands[0], high of bands[1]): DIV's start phase} for the readings (both one
    edge high, neither) that some start phase gives (search_at_phase over PHASE_GRID phases;
    the middle of the longest run of phases that gives it)."""
    exp = {b: c for b, _, c, _, _ in w["wins"]}
    if any(b not in exp for b in bands):
        return {}
    got = []
    for k in range(PHASE_GRID):
        r = search_at_phase(w, k / PHASE_GRID, t16)
        rd = dict(r) if r else {}
        got.append(tuple(rd[b] > math.floor(exp[b]) for b in bands)
                   if r and all(b in rd for b in bands) else None)
    out = {}
    for want in ((True, True), (False, False)):
        ok = np.array([g == want for g in got])
        if not ok.any():
            continue
        # the longest circular run of phases that give it
        k = np.concatenate([ok, ok])
        best, cur, end = 0, 0, 0
        for i, v in enumerate(k):
            cur = cur + 1 if v else 0
            if cur > best:
                best, end = min(cur, PHASE_GRID), i
        out[want] = float(((end - (best - 1) / 2) / PHASE_GRID) % 1.0)
    return out


def check_windows(w, split, tab):
    """The search windows of a cold start (search_windows, kept as w["wins"]), checked: replayed
    through band_search's rule they give the band and the TRIM (the package's entry at the
    replayed band and position) that the logic chose; a run that does not is the bench's
    error (the windows' timing would then be wrong)."""
    wins = search_windows(w)
    t16 = trim_table.target16_of_word(w["word"])
    st = w["state"]
    i_in = np.where(np.abs(st - S_SEARCH) < 0.5)[0]
    i_out = np.where((w["t"] > w["t"][i_in[0]]) & (np.abs(st - S_SEARCH) > 0.5))[0] \
        if len(i_in) else []
    if wins is None or not len(i_out):
        raise sl.BenchError(f"{w['name']}: no whole band search to take the counts from")
    t_out = w["t"][i_out[0]]
    band = int(round(at(w, "band", t_out + 2 * T_REF)))
    trim = int(round(at(w, "trim", t_out + 10 * T_REF)))
    rep = search_replay(wins, t16, split)
    if rep is None or rep[0] != band or tab[rep[0]][rep[1]] != trim:
        raise sl.BenchError(
            f"{w['name']}: the search's counts from DIV's phase ("
            + ", ".join(f"band {b} {r}" for b, _, _, _, r in wins)
            + f"; target {t16 / 16:.4f}) replay to {rep}, but the logic chose band {band}, "
              f"TRIM {trim:04b}")
    w["wins"] = wins
    return wins


def count_high_runs(wd, fit, va, lib, vdd, colds, split, t_cold):
    """The count-high cold starts: every earlier run's search windows checked (check_windows),
    then for each of count_high_carriers' carriers the start phases that count_phases finds
    from an earlier run at the corner whose search made the same trials for that target, else
    from a run at phase 0 at that carrier (a probe, itself one of the count-high runs). Each
    run prints the counts it read against those aimed at. Returns the runs, w["kind"] =
    "high"."""
    tab = trim_table.package_table((sl.ROOT / "rtl" / "trim_pkg.sv").read_text())
    for w in colds:
        check_windows(w, split, tab)
    highs = count_high_carriers(fit, split)
    print("# count-high carriers on the fit (each band's highest target: below the split with "
          "both counts high, or at its own count read high): " + (", ".join(
              f"{f / 1e9:.4f} GHz band {x} ({how})" for f, x, how in highs) or "none"),
          flush=True)

    def job(name, fc, ph):
        return (name, fc, CTRL_SSC, t_cold, (), None, ph)

    def run_all(jobs):
        with ThreadPoolExecutor(max_workers=sl.JOBS) as ex:
            got = list(ex.map(lambda j: logic_run(wd, fit, va, lib, vdd, *j), jobs))
        for w in got:
            w["kind"] = "high"
            check_windows(w, split, tab)
        return got

    plans = []
    for k, (fc, x, how) in enumerate(highs):
        t16 = trim_table.target16(fc)
        pair = (x - 1, x) if how == "split" else (x, x + 1)
        src = next((w for w in colds if search_replay(w["wins"], t16, split) is not None
                    and set(pair) <= {b for b, *_ in w["wins"]}), None)
        plans.append([k, fc, pair, src])
    need = [pl for pl in plans if pl[3] is None]
    probes = run_all([job(f"high{pl[0]}_{int(round(pl[1] / 1e5))}_probe", pl[1], 0.0)
                      for pl in need])
    for pl, w in zip(need, probes):
        pl[3] = w
    jobs, aims = [], []
    for k, fc, pair, src in plans:
        phs = count_phases(src, pair, trim_table.target16(fc))
        print(f"# count-high {fc / 1e9:.4f} GHz, bands {pair[0]} and {pair[1]}: DIV's phases "
              f"from {src['name']}: " + ", ".join(
                  f"{'both high' if hi[0] else 'neither high'} at {ph:.3f}"
                  for hi, ph in phs.items())
              + "".join(f"; {'both high' if hi[0] else 'neither high'}: no start phase gives it"
                        for hi in ((True, True), (False, False)) if hi not in phs), flush=True)
        for hi, ph in phs.items():
            jobs.append(job(f"high{k}_{int(round(fc / 1e5))}_{'hh' if hi[0] else 'll'}", fc, ph))
            aims.append((pair, hi))
    runs = run_all(jobs)
    for w, (pair, hi) in zip(runs, aims):
        got = {b: (r, c) for b, _, c, _, r in w["wins"]}
        read = [got[b][0] > math.floor(got[b][1]) if b in got else None for b in pair]
        print(f"# {w['name']}: bands {pair[0]} and {pair[1]} read "
              + ", ".join(f"{got[b][0]} (expected {got[b][1]:.3f})" if b in got else
                          "not measured" for b in pair)
              + ("" if read == list(hi) else "; not the reading aimed at"), flush=True)
    return probes + runs


def edge_jobs(edges, t_cold):
    """Cold starts either side of each edge at EDGE_SIDES' offsets and phases (a carrier
    outside EDGE_RANGE is moved to its end; each (carrier, phase) once)."""
    runs = sorted({(min(max(f + sg * d, EDGE_RANGE[0]), EDGE_RANGE[1]), ph)
                   for f, _, _ in edges for d, phs in EDGE_SIDES for sg in (-1, 1)
                   for ph in phs})
    return [(f"edge_{int(round(f / 1e5))}_p{int(round(ph * 100))}", f, CTRL_SSC, t_cold, (),
             None, ph) for f, ph in runs]


def edge_loops(wd, hdr, net, c, fit, setups, tag="edge"):
    """The loop at both ends of the spread for each locked edge cold start, the ring's gain
    there measured on transistors (model/fit.py's ring deck, the band at VT +- KV_DV), at the
    VT where the fitted band reaches f (the spread's top) and f (1 - d) (its bottom). Returns
    [(carrier, phase, end, setup, bw, peaking, the transistor f at that VT: the mean of the
    two points', to second order in KV_DV)]."""
    p, lp = fit["pump"], fit["lpf"]
    ends = {}
    for (fc, ph), s in setups.items():
        fb = fc * (1 - trim_table.DEPTH)
        ends[(fc, ph)] = [(end, f, fitm.ring_vt(fit["ring"], s["band"], f))
                          for end, f in (("top", fc), ("bottom", fb))]
    pts = sorted({(s["band"], round(v + d, 4)) for (k, s) in setups.items()
                  for _, _, v in ends[k] for d in (-KV_DV, KV_DV)})
    f_tr = dict(zip(pts, fitm.ring_points(wd, f"{tag}_kv", hdr, net, pts, c)))
    out = []
    for k, (fc, ph) in enumerate(sorted(setups)):
        s = setups[(fc, ph)]
        for j, (end, f, v) in enumerate(ends[(fc, ph)]):
            b = s["band"]
            f_hi, f_lo = f_tr[(b, round(v + KV_DV, 4))], f_tr[(b, round(v - KV_DV, 4))]
            kv = (f_hi - f_lo) / (2 * KV_DV)
            cring = fitm.ring_cvt(fit["ring"], v)
            e = dict(s, n=f / FREF, vt0=v, kv=kv, kv_fit=fitm.ring_kv(fit["ring"], b, v),
                     icp=fitm.pump_icp(p, v, p["trim_scale"][s["trim"]]), cring=cring,
                     c3=lp["c3"] + cring)
            bw, pk = linear_figure(wd, f"lin_{tag}{k}_{j}", e)
            out.append((fc, ph, end, e, bw, pk, (f_hi + f_lo) / 2))
    return out


def loop_rows(wd, hdr, net, c, fit, setups, tag, label):
    """edge_loops for `setups`, each line printed, and the figures TAG_runs, TAG_bw_min_mhz,
    TAG_bw_max_mhz, TAG_peaking_db."""
    res = edge_loops(wd, hdr, net, c, fit, setups, tag)
    for fc, ph, end, e, bw, pk, ft in res:
        print(f"# {label} {fc / 1e9:.4f} GHz, DIV phase {ph:.3f}, spread's {end} "
              f"({e['n'] * FREF / 1e9:.4f} GHz): band {e['band']}, TRIM {e['trim']:04b}, VT "
              f"{e['vt0']:.3f} V, Kv {e['kv'] / 1e6:.0f} MHz/V on transistors (the fit's "
              f"{e['kv_fit'] / 1e6:.0f}), Icp {e['icp'] * 1e6:.1f} uA: bandwidth "
              f"{bw / 1e6:.3f} MHz, peaking {pk:.3f} dB; the ring on transistors at this "
              f"VT (the two points' mean) {ft / 1e9:.4f} GHz "
              f"({100 * (ft / (e['n'] * FREF) - 1):+.2f}% from the fit's)", flush=True)
    sl.figure(f"{tag}_runs", len(setups), "{:d}")
    sl.figure(f"{tag}_bw_min_mhz", min(x[4] for x in res) / 1e6, "{:.3f}")
    sl.figure(f"{tag}_bw_max_mhz", max(x[4] for x in res) / 1e6, "{:.3f}")
    sl.figure(f"{tag}_peaking_db", max(x[5] for x in res), "{:.3f}")


def lock_falls(w, t_first):
    """Falls of the lock flag after its first rise (t_first)."""
    x = w["lock"] > 0.5
    falls = np.where(x[:-1] & ~x[1:])[0]
    return int(np.sum(w["t"][falls] > t_first))


def loop_values(fit, w, t_lock, fc):
    """Band, TRIM, RCODE, VT at the lock flag's rise, and the small-signal loop there."""
    band = int(round(at(w, "band", t_lock)))
    trim = int(round(at(w, "trim", t_lock)))
    rcode = int(round(at(w, "rcode", t_lock)))
    vt0 = at(w, "vt", t_lock)
    p, lp = fit["pump"], fit["lpf"]
    c1 = lp["c1_fix"] + sum(lp["c1_seg"][b] for b in range(4) if (rcode >> b) & 1)
    # VTR's capacitance: the filter's C3 and the ring's tuning port at VT0
    cring = fitm.ring_cvt(fit["ring"], vt0)
    return dict(fc=fc, n=fc / FREF, band=band, trim=trim, rcode=rcode, vt0=vt0,
                kv=fitm.ring_kv(fit["ring"], band, vt0),
                icp=fitm.pump_icp(p, vt0, p["trim_scale"][trim]),
                r1=lp["r1"], c1=c1, c2=lp["c2"], r3=lp["r3"], c3=lp["c3"] + cring, cring=cring)


def linear_figure(wd, name, s):
    out = sl.run(wd, name, linear.deck(name, s["icp"], s["kv"], s["n"], s["r1"], s["c1"],
                                       s["c2"], s["r3"], s["c3"]))
    try:
        return linear.parse(out, name)
    except ValueError as e:
        raise sl.BenchError(str(e))


def spread_figures(w):
    """(depth %, nonlinearity %, tracking error s) over one whole triangle period from the
    first DIV edges after LOCKED; None when the run does not hold a whole period."""
    in_lock = np.where(w["state"] > S_LOCKED - 0.5)[0]
    if not len(in_lock):
        return None
    t7 = w["t"][in_lock[0]]
    period = 2 * HALF * T_REF
    t0 = t7 + 16 * T_REF                 # 32-cycle means lag by 16 cycles
    if t0 + period > w["t"][-1] - 2 * T_REF:
        return None
    ends = w["edges"][(w["edges"] >= t0 - T_REF) & (w["edges"] <= t0 + period + T_REF)]
    try:
        f32 = measure.window_mean_freq(w["t"], w["pho"], ends, 32 * T_REF)
        depth, nonlin = measure.spread(ends, f32, period, t0, 1)
        k, e = measure.pair_by_count(w["edges"], w["div"], t7)
        track = measure.track_error(w["edges"][k], e, t0, t0 + period)
    except measure.MeasureError as err:
        raise sl.BenchError(f"spread: {err}")
    return depth, nonlin, track


def step_figures(w):
    """(largest step error s, slips, searches, per-step list) of the step run."""
    t_first = STEP_T1
    state_ok = w["state"][(w["t"] >= t_first - PRE_WIN - 0.5e-6)] > S_LOCKED - 0.5
    searches = int(np.sum(np.diff(state_ok.astype(int)) < 0) + (0 if state_ok[0] else 1))
    try:
        k, e = measure.pair_by_count(w["edges"], w["div"], t_first - PRE_WIN - 0.3e-6)
    except measure.MeasureError as err:
        raise sl.BenchError(f"step: {err}")
    ref = w["edges"][k]
    nominal = REF_START + k * T_REF          # each kept edge's time before any step
    res = []
    for j in range(STEP_COUNT):
        ts = STEP_T1 + j * STEP_APART
        k_step = int(np.searchsorted(nominal, ts - 1e-12))
        try:
            fig, pre, final = measure.step_error(ref, e, k_step, ts)
        except measure.MeasureError as err:
            raise sl.BenchError(f"step {j}: {err}")
        res.append((fig, pre, final, measure.slipped(final)))
    return max(r[0] for r in res), sum(r[3] for r in res), searches, res


def before_steps(w, key):
    """(t, w[key]) up to the first step's pre-step window."""
    m = w["t"] <= STEP_T1 - PRE_WIN - 0.5e-6
    return w["t"][m], w[key][m]


def locked_before_steps(w):
    """The lock flag high, and the sequencer in LOCKED, from a rise before the first step's
    pre-step window to that window."""
    t, lock = before_steps(w, "lock")
    _, state = before_steps(w, "state")
    return measure.lasting_rise(t, lock) is not None and state[-1] > S_LOCKED - 0.5


def step_steps():
    """(time, shift): alternately 0.9 period earlier (+: the divided edge lags) and back."""
    return [(STEP_T1 + j * STEP_APART, -STEP_FRACTION * T_REF if j % 2 == 0 else
             STEP_FRACTION * T_REF) for j in range(STEP_COUNT)]


def save_fit(fit, path):
    """The fitted values as this run's record (written, never read back by the bench)."""
    import json
    f = {k: dict(v) for k, v in fit.items()}
    f["ring"]["points"] = {f"{b} {v}": x for (b, v), x in fit["ring"]["points"].items()}
    path.write_text(json.dumps(f, indent=1, default=float))


def print_fit(fit, vdd):
    r, p, lp, d = fit["ring"], fit["pump"], fit["lpf"], fit["det"]
    print("# ring f (GHz) at VT = VDD/2 by band: " + " ".join(
        f"{fitm.ring_f(r, b, vdd / 2) / 1e9:.4f}" for b in range(16)), flush=True)
    print("# ring Kv (MHz/V), mean slope over VT 0.35 to 0.85 V, by band (rtl/trim_table.py's "
          "Kv): " + " ".join(f"{(fitm.ring_f(r, b, 0.85) - fitm.ring_f(r, b, 0.35)) / 0.5e6:.0f}"
                             for b in range(16)), flush=True)
    print("# ring's tuning-port capacitance C_VT (pF) on the VT grid: " + " ".join(
        f"{v:.3f}: {x * 1e12:.3f}" for v, x in zip(r["grid"], r["cvt"])), flush=True)
    print("# ring fit, check points (band, VT: error %): " + ", ".join(
        f"{b} {v}: {e:+.3f}" for (b, v), e in zip(fitm.CHECK, r["check_err_pct"])), flush=True)
    sl.figure("fit_ring_err_pct", max(abs(x) for x in r["check_err_pct"]), "{:.3f}")
    bc, fc = fitm.LEVEL_CHECK
    print(f"# the ring in the fit's frame against the ring with the divider in place of CGCK "
          f"(band {bc}, VT {fc * vdd:.3f} V): {r['divider_check_pct']:+.3f} %", flush=True)
    sl.figure("fit_ring_divider_pct", abs(r["divider_check_pct"]), "{:.3f}")
    sl.figure("fit_icp_ua", p["icp"] * 1e6, "{:.2f}")
    sl.figure("fit_bleed_pct", 100 * p["bleed"] / p["icp"], "{:.2f}")
    fp = p["filter"]
    print(f"# pump on its filter (bench detpump's filter-loaded deck, VT from "
          f"{fitm.FILTER_VT} V): net charge per cycle (fC) at DIV - REF (ps): " + ", ".join(
              f"{x:.0f}: {q * 1e15:.3f}" for x, q in zip(fp["offsets_ps"], fp["q_c"])),
          flush=True)
    sl.figure("pump_zero_ps", fp["zero_offset_s"] * 1e12, "{:.2f}")
    sl.figure("pump_icp_eff_ua", fp["icp_eff_a"] * 1e6, "{:.2f}")
    sl.figure("pump_icp_lo_ua", fp["icp_lo_a"] * 1e6, "{:.2f}")
    sl.figure("pump_icp_hi_ua", fp["icp_hi_a"] * 1e6, "{:.2f}")
    sl.figure("pump_vt_min_v", fp["vt_min_v"], "{:.4f}")
    sl.figure("pump_vt_max_v", fp["vt_max_v"], "{:.4f}")
    sl.figure("pump_gain", p["gain"], "{:.4f}")
    sl.figure("pump_bleed_scale", p["bleed_scale"], "{:.4f}")
    # the Icp the linear deck takes (loop_values) at TRIM 1000 and the deck's VT
    icp_lin = fitm.pump_icp(p, fitm.FILTER_VT, p["trim_scale"][8])
    sl.figure("pump_icp_lin_ua", icp_lin * 1e6, "{:.2f}")
    sl.figure("pump_icp_lin_err_pct", 100 * (icp_lin / fp["icp_eff_a"] - 1), "{:.3f}")
    sl.figure("fit_overlap_ps", d["overlap"] * 1e12, "{:.1f}")
    sl.figure("fit_blind_ps", d["blind"] * 1e12, "{:.0f}")
    sl.figure("fit_r1c1_cal_ns", lp["r1"] * lp["c1"] * 1e9, "{:.1f}")
    m = fit["mon"]
    print("# monitors: " + ", ".join(f"{k} from its {'drawn cell' if v == 'cell' else 'plan'}"
                                     for k, v in m["source"].items())
          + f"; rccal trip {m['t_trip'] * 1e6:.4f} us, vtmon " + " ".join(
              f"{k} {v:.3f}" for k, v in m["vtmon"].items())
          + f" V, pmon {m['late_up'] * 1e9:.2f}/{m['late_dn'] * 1e9:.2f} ns", flush=True)
    print(f"# filter: R1 {lp['r1']:.0f} Ohm, C1 {lp['c1_fix'] * 1e12:.2f} pF + segments "
          + " ".join(f"{x * 1e12:.2f}" for x in lp["c1_seg"])
          + f" pF, C2 {lp['c2'] * 1e12:.3f} pF, R3 {lp['r3']:.0f} Ohm, C3 {lp['c3'] * 1e12:.3f} pF;"
          f" code nearest 270 ns: {lp['code']:04b}", flush=True)


def print_pump_check(ck, fp):
    """The model's own pump against the filter-loaded deck: the slope's difference in percent
    and the zero's in ps, each printed; pump_check_ok = 1 when both are inside
    PUMP_CHECK_SLOPE_PCT and PUMP_CHECK_ZERO_PS, else 0 with a line saying which (the bench
    goes on: the loop's rows are still judged, on a pump that this line says is off)."""
    ds = 100 * (ck["slope_a"] / fp["icp_eff_a"] - 1)
    dz = (ck["zero_s"] - fp["zero_offset_s"]) * 1e12
    sl.figure("pump_check_slope_pct", ds, "{:.3f}")
    sl.figure("pump_check_zero_ps", dz, "{:.2f}")
    sl.figure("pump_check_lo_ua", ck["lo_a"] * 1e6, "{:.2f}")
    sl.figure("pump_check_hi_ua", ck["hi_a"] * 1e6, "{:.2f}")
    ok = abs(ds) <= PUMP_CHECK_SLOPE_PCT and abs(dz) <= PUMP_CHECK_ZERO_PS
    if not ok:
        print(f"# pump check OUT: the model's own detector, pump and filter give a slope "
              f"{ds:+.3f}% (limit {PUMP_CHECK_SLOPE_PCT}%) and a zero {dz:+.2f} ps (limit "
              f"{PUMP_CHECK_ZERO_PS} ps) from the filter-loaded deck's", flush=True)
    sl.figure("pump_check_ok", int(ok), "{:d}")


def main():
    c = sl.corner()
    vdd = c["vdd"]
    wd = sl.workdir("model")
    for old in list(wd.glob("*.dat")) + list(wd.glob("*_apb.txt")) + list(wd.glob("*_ref.txt")):
        old.unlink()                  # nothing from an earlier run in this folder is read
    hdr = sl.header(wd)
    net = sl.netlist(wd, CELLS)
    print(f"# model at {c['name']}: blocks on transistors (schematic netlists) through the "
          f"corner's header, fitted in this run", flush=True)
    va, lib = build(wd)
    print(f"# cpu after the build: {sl.cpu_seconds():.0f} s", flush=True)
    fit = fit_all(wd, hdr, net, c)
    print_fit(fit, vdd)
    save_fit(fit, Path(wd) / "fit.json")
    print(f"# cpu after the fit: {sl.cpu_seconds():.0f} s", flush=True)
    print_pump_check(_timed("pump check", pump_check, wd, fit), fit["pump"]["filter"])
    print("# cpu by part of the fit (s" + (", parts overlap: two jobs" if sl.JOBS > 1 else "")
          + "): " + ", ".join(f"{k} {v:.1f}" for k, v in CPU_PARTS.items()), flush=True)

    # cold starts at the three carriers, each at PHASES start phases of the divided clock (the
    # band search's counts then fall at other phases of DIV: the count is +-1 edge); the
    # 2.960 GHz run at phase 0 goes on for the spread; and the step run (a cold start too, with
    # spreading off)
    t_cold = LOCK_LIMIT + 3e-6
    t_spread = LOCK_LIMIT + 2 * HALF * T_REF + 1e-6
    steps = step_steps()
    jobs = []
    for k in range(PHASES):
        for fc in CARRIERS:
            tail = "" if k == 0 else f"_p{k}"
            jobs.append((f"cold_{int(round(fc / 1e6))}{tail}", fc, CTRL_SSC,
                         t_spread if (fc == STEP_CARRIER and k == 0) else t_cold, (), None,
                         k / PHASES))
    split = trim_table.package_split((sl.ROOT / "rtl" / "trim_pkg.sv").read_text())
    edges = edge_carriers(fit, split)
    print("# band edges over 2.815 to 2.990 GHz on the fit (the search's rule with SEARCH_SPLIT "
          + " ".join(f"{x:x}" for x in split) + ", then RECENTRE): " + (", ".join(
              f"{f / 1e9:.5f} GHz band {a} -> {b}" for f, a, b in edges) or "none"), flush=True)
    n_carrier = len(jobs)
    jobs += edge_jobs(edges, t_cold)
    jobs.append(("step", STEP_CARRIER, CTRL_AUTO, steps[-1][0] + 3.05e-6, steps, None, 0.0))
    with ThreadPoolExecutor(max_workers=sl.JOBS) as ex:
        done = list(ex.map(lambda j: logic_run(wd, fit, va, lib, vdd, *j), jobs))
    colds, ws = done[:-1], done[-1]
    for k, w in enumerate(colds):
        w["kind"] = "edge" if k >= n_carrier else "carrier"
    runs = {w["fc"]: w for w in colds if w["th0"] == 0.0 and w["kind"] == "carrier"}
    colds += count_high_runs(wd, fit, va, lib, vdd, colds, split, t_cold)
    print(f"# cpu after the behavioural runs: {sl.cpu_seconds():.0f} s", flush=True)
    print(f"# fit: PRESET alone holds VT at {fit['pump']['vt_preset']:.4f} V (VDD/2 = "
          f"{vdd / 2:.4f} V; the pump's DC sweep with PRESET on and the switches off)", flush=True)
    lock_worst, lock_fail = 0.0, []
    setups = {}                      # (carrier, phase) -> the loop's values at lock
    edge_setups = {}                 # the same for the band edges' cold starts
    high_setups = {}                 # and for the counts read high
    faults, margins = 0, []
    for w in colds:
        fc, ph = w["fc"], w["th0"]
        tag = (f"{dict(carrier='cold start', edge='band-edge cold start', high='count-high cold start')[w['kind']]} "
               f"{fc / 1e9:.4f} GHz, DIV phase {ph:.2f}")
        so = search_outcome(fit, w)
        if so is None:
            raise sl.BenchError(f"{tag}: the run holds no whole band search")
        faults += so["fault"]
        margins.append(so["margin"])
        print(f"# {tag}: search ends on band {so['band']} at VT {so['vt']:.4f} V, count "
              f"{so['count']:.2f} for a target of {so['target']:.2f} (reach margin "
              f"{so['margin']:+.2f} edges)"
              + ("; FAULT: the search found the target out of reach" if so["fault"] else ""),
              flush=True)
        tl, ok, t_lock = lock_figures(w)
        if tl is None or not ok:
            lock_fail.append(tag)
            print(f"# {tag}: " + ("no lasting lock in LOCKED in the run" if tl is None else
                                  f"lock flag at {tl * 1e6:.2f} us but the phase check failed"),
                  flush=True)
            continue
        lock_worst = max(lock_worst, tl)
        s = loop_values(fit, w, t_lock, fc)
        dict(carrier=setups, edge=edge_setups, high=high_setups)[w["kind"]][(fc, ph)] = s
        t_first = float(w["t"][np.argmax(w["lock"] > 0.5)])
        print(f"# {tag}: lock {tl * 1e6:.2f} us after the CTRL write; "
              f"band {s['band']}, TRIM {s['trim']:04b}, RCODE {s['rcode']:04b}, VT "
              f"{s['vt0']:.3f} V, Kv {s['kv'] / 1e6:.0f} MHz/V, Icp {s['icp'] * 1e6:.1f} uA, "
              f"ring's C_VT {s['cring'] * 1e12:.3f} pF; lock flag first up "
              f"{(t_first - w['t_enable']) * 1e6:.2f} us, {lock_falls(w, t_first)} falls after; "
              f"{crowded_inputs(w, t_first)} pairs of REF and DIV edges within "
              f"{INPUT_GAP * 1e12:.0f} ps after it; {w['points']:.0f} points", flush=True)
    sl.figure("search_faults", faults, "{:d}")
    sl.figure("reach_margin", min(margins), "{:.2f}")
    if lock_fail:
        print(f"# lock_us printed as the run's length after the write: no checked lock in "
              + "; ".join(lock_fail), flush=True)
        lock_worst = max(lock_worst, t_cold - T_RST)
    sl.figure("lock_us", lock_worst * 1e6, "{:.3f}")

    lin = []
    for k, ((fc, ph), s) in enumerate(sorted(setups.items())):
        bw, pk = linear_figure(wd, f"lin{k}", s)
        lin.append((fc, bw, pk))
        print(f"# linear deck at {fc / 1e9:.3f} GHz, DIV phase {ph:.2f} (band {s['band']}, TRIM "
              f"{s['trim']:04b}): bandwidth {bw / 1e6:.3f} MHz, peaking {pk:.3f} dB", flush=True)
    if {fc for fc, _, _ in lin} == set(CARRIERS):
        if lock_fail:
            print("# bw_min_mhz, bw_max_mhz, peaking_db over the cold starts that locked (the "
                  "others are listed above)", flush=True)
        sl.figure("bw_min_mhz", min(b for _, b, _ in lin) / 1e6, "{:.3f}")
        sl.figure("bw_max_mhz", max(b for _, b, _ in lin) / 1e6, "{:.3f}")
        sl.figure("peaking_db", max(k for _, _, k in lin), "{:.3f}")
    else:
        print("# bw_min_mhz, bw_max_mhz, peaking_db not printed: at a carrier no cold start "
              "locked, so the logic's band and trim there are unknown", flush=True)

    # the band edges and the counts read high: both ends of the spread, the ring's gain on
    # transistors
    if edge_setups:
        loop_rows(wd, hdr, net, c, fit, edge_setups, "edge", "band edge")
    else:
        print("# edge_bw_min_mhz, edge_bw_max_mhz, edge_peaking_db not printed: "
              + ("no band edge on the fit" if not edges else "no band-edge cold start locked"),
              flush=True)
    if high_setups:
        loop_rows(wd, hdr, net, c, fit, high_setups, "high", "count-high")
    else:
        print("# high_bw_min_mhz, high_bw_max_mhz, high_peaking_db not printed: no count-high "
              "cold start locked", flush=True)

    w = runs[STEP_CARRIER]
    sp = spread_figures(w) if (STEP_CARRIER, 0.0) in setups else None
    if sp is None:
        print("# spread_pct, tri_nonlin_pct, track_err_ps not printed: the 2.960 GHz run holds "
              "no whole triangle period after lock", flush=True)
    else:
        sl.figure("spread_pct", sp[0], "{:.4f}")
        sl.figure("tri_nonlin_pct", sp[1], "{:.3f}")
        sl.figure("track_err_ps", sp[2] * 1e12, "{:.2f}")

    # the phase step, AUTO on, spreading off (run above)
    if not locked_before_steps(ws):
        print("# step: the loop was not locked before the first step", flush=True)
        fig, slips, searches, res = SLIP_FIGURE_PS * 1e-12, 0, 1, []
    else:
        fig, slips, searches, res = step_figures(ws)
    for j, (f, pre, final, slip) in enumerate(res):
        print(f"# step {j} ({'earlier' if j % 2 == 0 else 'later'} by 0.9 period): "
              f"{f * 1e12:.2f} ps (pre-step mean {pre * 1e12:.1f} ps, last mean "
              f"{final * 1e12:+.2f} ps{', SLIP' if slip else ''})", flush=True)
    sl.figure("step_slips", slips, "{:d}")
    sl.figure("step_searches", searches, "{:d}")
    if slips or searches:
        print(f"# step_err_ps printed as at least {SLIP_FIGURE_PS:.0f} ps: {slips} slips, "
              f"{searches} searches started", flush=True)
        fig = max(fig, SLIP_FIGURE_PS * 1e-12)
    sl.figure("step_err_ps", fig * 1e12, "{:.2f}")
    print(f"# step run: {ws['points']:.0f} points", flush=True)

    # random jitter: model/budget.py with the loop at the nominal carrier
    if (STEP_CARRIER, 0.0) not in setups:
        raise sl.BenchError("rj: the nominal carrier did not lock; no loop to give the budget")
    s = setups[(STEP_CARRIER, 0.0)]
    import budget
    bd = Path(wd) / "budget"
    bd.mkdir(exist_ok=True)
    loop_vals = dict(Icp=float(s["icp"]), R1=float(s["r1"]), C1=float(s["c1"]),
                     C2=float(s["c2"]), R3=float(s["r3"]), C3=float(s["c3"]),
                     Kv=float(s["kv"]), N=float(s["n"]), f_ref=FREF, band=int(s["band"]),
                     vt=float(s["vt0"]), trim=int(s["trim"]), rcode=int(s["rcode"]),
                     overlap_s=float(fit["det"]["overlap"]),
                     zero_s=float(pump_zero(fit["pump"], s["vt0"], fit["det"]["overlap"])),
                     header=str(hdr), netlist=str(net))
    try:
        res_b = budget.budget(c, loop_vals, bd)
    except Exception as err:          # any failure of the budget is the bench's failure
        raise sl.BenchError(f"budget: {type(err).__name__}: {err}")
    for k, v in res_b["by_source_ps"].items():
        sl.figure(f"rj_{k}_ps", v, "{:.3f}")
    pi = res_b["pump"]
    print(f"# rj: the pump's noise weighted with UP alone {pi['t_up_ps']:.1f} ps a cycle (the "
          f"zero-charge offset at VT {s['vt0']:.3f} V; the held-VT ratio I_bleed / I_UP x T "
          f"would be {pi['t_up_dc_ps']:.1f} ps) and both on {pi['t_both_ps']:.1f} ps",
          flush=True)
    print(f"# rj: {res_b['label']}", flush=True)
    sl.figure("rj_ps", res_b["rj_ps"], "{:.3f}")


def cal_step(cal_corner, step_corner):
    """doc/design_review.rst case 3: rccal's replica timed at CAL's temperature (its R1 C1
    there), the loop at STEP, and the phase step there with AUTO on (rc_cal's tracking while
    locked sees the same replica time, so RCODE stays at CAL's code)."""
    os.environ["SIGNOFF_CORNER"] = cal_corner
    ca = sl.corner()
    wda = Path(sl.workdir("model")) / f"cal_{cal_corner}_{step_corner}" / cal_corner
    wda.mkdir(parents=True, exist_ok=True)
    hdra = sl.header(wda)
    net = sl.netlist(wda, CELLS)
    lpa = fitm.lpf(wda, hdra, net, ca)
    t_trip = fitm.RC_TRIP_RATIO * lpa["r1"] * lpa["c1_codes"][8]
    os.environ["SIGNOFF_CORNER"] = step_corner
    c = sl.corner()
    vdd = c["vdd"]
    wd = wda.parent / step_corner
    wd.mkdir(parents=True, exist_ok=True)
    hdr = sl.header(wd)
    va, lib = build(wd)
    fit = fit_all(wd, hdr, net, c)
    print(f"# replica timed at {cal_corner}: trip {t_trip * 1e6:.4f} us (code there "
          f"{lpa['code']:04b}); at {step_corner} the code nearest 270 ns is "
          f"{fit['lpf']['code']:04b}", flush=True)
    steps = step_steps()
    ws = logic_run(wd, fit, va, lib, vdd, "step", STEP_CARRIER, CTRL_AUTO,
                   steps[-1][0] + 3.05e-6, steps=steps, t_trip=t_trip)
    if not locked_before_steps(ws):
        raise sl.BenchError("cal-step: the loop was not locked before the first step")
    t_lock = measure.lasting_rise(*before_steps(ws, "lock"))
    s = loop_values(fit, ws, t_lock, STEP_CARRIER)
    bw, pk = linear_figure(wd, "lin_cal", s)
    print(f"# {step_corner}: RCODE {s['rcode']:04b}, R1 C1 {s['r1'] * s['c1'] * 1e9:.1f} ns, "
          f"TRIM {s['trim']:04b}, bandwidth {bw / 1e6:.3f} MHz, peaking {pk:.3f} dB", flush=True)
    fig, slips, searches, res = step_figures(ws)
    for j, (f, pre, final, slip) in enumerate(res):
        print(f"# step {j}: {f * 1e12:.2f} ps{', SLIP' if slip else ''}", flush=True)
    sl.figure("cal_step_slips", slips, "{:d}")
    sl.figure("cal_step_searches", searches, "{:d}")
    sl.figure("cal_step_err_ps", fig * 1e12, "{:.2f}")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--cal-step":
        sl.main(lambda: cal_step(sys.argv[2], sys.argv[3]))
    else:
        sl.main(main)
