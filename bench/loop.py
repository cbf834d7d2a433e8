#!/usr/bin/env python3
"""Bench `loop`: the whole PLL on transistors at the corner, locked at the nominal carrier.

Steps (design review R10, T7):
 1. the ring's bands at the corner (transistors, bench/osc.py's measure): a binary search of
    f at VT 0.6 V over the bands, then f(VT) from 0.25 to 0.95 V in the band picked;
 2. the pump's current at the corner (transistors, bench/detpump.py's icp), its reference
    gate's operating point (a DC deck) and the detector's zero-charge offset (detpump's
    charge deck at four offsets);
 3. the behavioural loop (bench/behav.py) with those curves, run to a locked state: it gives
    VT and the filter's capacitor voltages;
 4. two short transistor pre-runs from that state with the filter and the pump's gate held
    (run_loop below): the divider's power-up edge, the ring's frequency from 90 to 125 ns and
    its first divided edge after 105 ns, so that the reference starts at the zero-charge
    offset from it and VT at the right frequency;
 5. the whole transistor deck (spice/sculptspread.spice, every leaf on transistors) with the
    modulator (rtl/mash2.sv) in d_cosim through Verilator, from that state, 0.69 us after the
    reference starts. Away from tt the bench stops with an error: the two-run path the
    corners need is not built yet.
Figures:
  locked     1 only if, over the last 32 reference cycles, the divided frequency is within
             100 ppm of 100 MHz and the 32-cycle running mean of the reference-to-divider edge
             error stays within 100 ps of its final value; else 0. The divided frequency is
             the ring's mean frequency over those cycles (crossings of the ring's output)
             over the programmed ratio: the divided edges themselves carry the modulator's
             +-1 ring period, which over 32 cycles is thousands of ppm.
  power_mw   both supplies, averaged over the last 32 reference cycles, output buffer loaded
  mos, hbt   devices in the whole deck; points, iterations, main_run_s, ms_a_point: the main
             run's cost (design review T7)
  run_s      this bench's own run time (design review R10: within 40 minutes on CI), and
             cpu_s its CPU seconds with its ngspice runs'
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
T_JUDGED = 0.69e-6              # after the reference starts: ~5 cycles to settle, 64 judged
N_JUDGE = 32
T_KICK = 5e-9                   # the ring's start-up kick, once the supplies and the bias are up
T_SETTLE = 90e-9                # the ring's frequency has nearly settled (notes/loop-startup.md)
T_REF_MIN = 105e-9              # the reference starts at the first divided edge after this
T_PRE = 125e-9                  # pre-run B's length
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


def ring_curve(wd, hdr, net):
    """The band for the carrier, by a binary search of f at VT 0.6 V (f falls as the code
    rises), and f(VT) in that band."""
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
    band = min((lo, hi), key=lambda b: abs(f_at(b) - F_TARGET))
    vts = [0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95]
    f = osc.measure(wd, hdr, net, [(band, v) for v in vts])
    return band, list(zip(vts, f)), f_mid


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


def behavioural_lock(wd, c, curve, icp, ibleed):
    """Run the behavioural loop from VT = 0.6 V; return its final VT1 (pump node) and VT."""
    f0 = F_TARGET
    deck = f"""* behavioural loop, corner {c['name']}
.param vdd={c['vdd']}
VREF refs 0 sin(0 1 {FREF:.6e} 2e-9)
{behav.vco(curve, f0, vt='VTR', out='PH')}
Bdivs divs 0 V = sin(2*pi*({f0:.9e}*time + v(PH)) / {N_RATIO:.9f})
{behav.pfd_pump('refs', 'divs', 'VT1', icp, ibleed)}
{behav.lpf('VT1', 'VTR')}
.ic v(VT1)=0.6 v(N1b)=0.6 v(VTR)=0.6 v(PH)=0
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


def top_deck(c, inc, band, state, tstop, ref_delay, cosim, t_release=1.0, dv=0.0):
    """The whole deck: the IP (levels and cells in `inc`), its supplies, load and stimuli."""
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
    if t_train is None:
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

    def held(v):
        # the held voltage, moved by dv at T_SETTLE (the frequency error pre-run B measured)
        if dv == 0.0:
            return f"{v:.5f}"
        return f"pwl(0 {v:.5f} {T_SETTLE:.4e} {v:.5f} {T_SETTLE + 1e-9:.4e} {v + dv:.5f})"

    ics = f"""Vhctl hctl 0 {hctl}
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
    save = "save v(ref) v(div) v(xtop.vtr) v(ckoutp) v(ckoutn) i(vdd) i(vcc)"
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
{save}
tran {tstep:.4e} {tstop:.4e} 0 {tstep:.4e} uic
rusage tranpoints traniter trantime
wrdata loop_wave.txt v(ref) v(div) v(ckoutp) v(ckoutn) i(vdd) i(vcc) v(xtop.vtr)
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


def run_loop(c, wd, inc, band, curve, icp, cosim, t_run, n_judge, pg, t_lead=0.0425 / FREF):
    """Behavioural lock, pre-runs and the main run of the deck that `inc` includes; judged.
    `pg`: the pump's reference gate at its operating point (pump_gate), held until release;
    `t_lead`: how far the reference train's first edge leads the divided edge."""
    state = behavioural_lock(wd, c, curve, icp, 0.0425 * icp)
    state["pg"] = pg
    sl.figure("vt_behav_v", state["vtr_end"])
    # Pre-runs (design review R10: start the transistor deck in lock, not from acquisition).
    # The deck starts from zero (uic) with the filter at the behavioural loop's voltages.
    # A: reference held low, 4 ns: the divider may give a rising edge while the supplies
    #    ramp; a lone reference edge meets it, so the detector is left clear.
    # B: with that edge, T_PRE, filter held (below).
    # The runs are the same circuit as the main run up to T_SETTLE; the main run then moves
    # the held voltages by the frequency error, clears the detector with one more lone edge
    # and starts the reference train t_lead before a divided edge (the bench passes the
    # detector's measured zero-charge offset, where the loop settles; by default the bleed's
    # 0.425 ns).
    sl.run(wd, "pre_a", top_deck(c, inc, band, state, 4e-9, (None, None), None))
    tw, (ref, div, *_r) = sl.read_wrdata(wd / "loop_wave.txt")
    tj = edges(tw, div, 0.5 * c["vdd"])
    tj = tj[tj < T_KICK]
    clears = [float(tj[-1])] if len(tj) else []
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
    dv = (F_TARGET - f_held) / kv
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
                                      t_release, dv),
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
    t, (ref, div, op, on, ivdd, ivcc, vt) = sl.read_wrdata(wd / "loop_wave.txt")
    r = judge(t, ref, div, op, on, ivdd, ivcc, vt, c, t_train, n_judge)
    np.savetxt(wd / "loop_err.txt", np.c_[r["tr"], r["err"]], header="t_ref_s err_s")
    return r


def main():
    import argparse
    global N_RATIO, F_TARGET, FREQ_WORD, T_JUDGED
    ap = argparse.ArgumentParser()
    ap.add_argument("--ratio", type=float, default=N_RATIO, help="mean ratio (development runs)")
    ap.add_argument("--tjudged", type=float, default=T_JUDGED,
                    help="run length after the reference starts, s")
    a = ap.parse_args()
    N_RATIO, T_JUDGED = a.ratio, a.tjudged
    F_TARGET = N_RATIO * FREF
    FREQ_WORD = int(round(N_RATIO * 2**20))
    c = sl.corner()
    if c["name"] != "tt":
        # corner_lock away from tt needs the two-run path (a behavioural settling run fitted at
        # the corner, then ten cycles on transistors against the behavioural loop), which
        # needs the model; it is not built yet, and one whole run here would take over an hour
        raise sl.BenchError(f"{c['name']}: the two-run path for corners other than tt is not "
                            "built yet; only tt has the whole transistor run")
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
    r = run_loop(c, wd, includes(hdr, net), band, curve, icp, cosim, T_JUDGED, N_JUDGE, pg, t_eq)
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
