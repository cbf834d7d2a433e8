#!/usr/bin/env python3
"""budget: the estimated random jitter of the loop at one corner (figure rj_ps), by source.

Called by the model bench at each corner with the fitted loop values:

    from budget import budget
    res = budget(corner_env, loop, workdir)
    res["rj_ps"]                 # total, root sum of the sources, ps rms, 10 kHz to 50 MHz
    res["by_source_ps"]          # {"ring", "pump", "filter", "bias", "divider_detector",
                                 #  "mash"}: ps rms each, same band
    res["label"]                 # "estimate: ..." (every figure here is an estimate)
    res["methods"]               # {source: "estimate: how it was made"}
    figures(res)                 # [("rj_ps", x), ("rj_ring_ps", x), ...] to print

corner_env: the corner, as bench/spicelib.py's corner() gives it: name, vdd, vcc, temp.
loop (every key required; a missing key or a value of the wrong kind raises BudgetError):
    Icp        A      pump current at the locked point, after trim
    R1, C1     Ohm, F the filter's zero branch (C1 after the RC calibration's code)
    C2         F      the pump node's capacitance
    R3, C3     Ohm, F the third pole (C3 with the ring's varactors added)
    Kv         Hz/V   the ring's gain at the locked VT, in the band used
    N          -      the carrier's ratio before the spread (28.0 to 29.9)
    f_ref      Hz     the reference (100 MHz)
    band       0..15  the ring's band code at the carrier
    vt         V      the locked tuning voltage at the ring (VTR)
    trim       0..15  the pump's TRIM code
    rcode      0..15  the filter's RCODE
    overlap_s  s      the detector's UP/DN overlap at zero phase (both switches on)
    zero_s     s      the pump's zero-charge offset at the locked point: UP alone for this
                      long in each cycle (the bleed's charge cancelled), as bench model fits
                      it from the pump on its filter (model/fit.py pump_filter, pump_gain)
    header     path   the corner's model header ($SIGNOFF_HEADER)
    netlist    path   the cells' netlist ($SIGNOFF_NETLIST)
workdir: a folder for this run's decks and its data files (the plot reads them back).

What is computed, all in this call, at the corner of `header`, on the transistors of `netlist`
(nothing is cached):
  pump   .noise of bias + lpf + cp_core + cp_sw, the sense source holding VT at the locked VT,
         at the cycle's three switch states (UP and DN off; UP alone for the zero-charge
         offset zero_s; both on for the overlap), time-weighted by the share of the reference
         period each lasts (switch_weights); the devices of cp_core, cp_sw and lpf (R_rep)
  bias   the bias cell's devices in the same decks (VMID into the pump's reference), and its
         noise voltage on IT_RING (the ring's tails on it) times the ring's df/dV(IT_RING),
         measured on the transistor ring by a step of IT_RING
  filter .noise of lpf at VTR with VT left to the pump's (high) impedance
  ring   impulse sensitivity of stage 0 from 20 charge kicks (+q and -q at 10 places over a
         cycle) in one transient of the transistor ring (spice/ring.spice), times the stage's
         short-circuit noise current at 16 bias points over the cycle (.noise of one vco_cell
         and its ef held at the waveform's values), white and flicker parts, four stages;
         and each tail's own noise through df/dV(IT_RING)
  divider_detector  first-order kT/C edge jitter of the stages in EDGE_STAGES (stated
         counts, capacitances and edge rates): not simulated, and labelled so
  mash   the modulator's own sequence with the spread on: bit-true models of rtl/tri_gen.sv
         (at the register reset values: 0.5005%, 1587-cycle halves) and rtl/mash2.sv, checked
         in this run against the RTL itself (Icarus Verilog, 4096 edges from reset), then run
         for 2^18 edges; the running sum of (ratio - word) is the divided phase error
Each is shaped by the linear type-2 third-order loop built from the values in `loop`, turned
into output phase noise, and integrated from 10 kHz to 50 MHz:
    rj = sqrt( integral S_phi(f) df ) / (2 pi f_out),   f_out = N (1 - d/2) f_ref
(S_phi one-sided, rad^2/Hz; the spread's mean carrier).

The phase-noise-by-source plot: `python3 model/budget.py plot RUN_DIR [LABEL]` writes
doc/phase_noise.png from the data file this function leaves in its workdir (make phase_noise).
"""
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import spicelib as sl  # noqa: E402
import osc  # noqa: E402  (the ring's loads as bench osc stands them in: CBUF, CGCK)

K_B = 1.380649e-23
F_LO, F_HI = 10e3, 50e6          # the random_jitter row's band
SOURCES = ("ring", "pump", "filter", "bias", "divider_detector", "mash")
REQUIRED = {"Icp": float, "R1": float, "C1": float, "C2": float, "R3": float, "C3": float,
            "Kv": float, "N": float, "f_ref": float, "band": int, "vt": float, "trim": int,
            "rcode": int, "overlap_s": float, "zero_s": float, "header": str, "netlist": str}
# The spread as the logic makes it at its register reset values (rtl/regs.sv: SSC DEPTH 328,
# in units of 2^-16, i.e. d = 0.50%, and HALF 1587 DIV cycles for 31.5 kHz): peak = (N x
# DEPTH) >> 16 in 5.20 (rtl/sculpt_logic.sv), q and r = peak / HALF (rtl/ssc_calc.sv), the
# triangle stepped by rtl/tri_gen.sv.
SPREAD_DEPTH = 328
SPREAD_D = SPREAD_DEPTH / 2 ** 16
SPREAD_HALF = 1587
# Sizes of this run (simulation limits by count).
N_PHASES = 10                # places of the kicks over one cycle of the ring: 10 and 20 gave
                             # the ring's term within 3.3% and rj within 0.2% (ss_hot, hand
                             # runs on one loop, 2026-12-21), 10 in 25 s less CPU
N_KICKS = 2 * N_PHASES       # a +q and a -q kick at each place: 20 kicks (20 to 50)
KICK_GAP = 3                 # ring cycles from one kick to the next
KICK_Q = 2e-15               # kick charge, differential, C (~1% of the node's charge swing)
KICK_W = 4e-12               # kick pulse base, s (triangle)
PTS_CYCLE = 50               # transient points a ring cycle: 50 as for frequency; 40 and 64
                             # gave h rms within 0.4% and df/dV within 1% (tt, hand runs)
SETTLE = 8                   # ring cycles before the first kick
IT_DV = 0.010                # step of IT_RING for df/dV(IT_RING), V (~4.6% of a tail)
N_BIAS_PTS = 16              # bias points over a cycle for the ring's noise
MASH_CYCLES = 1 << 18        # modulator cycles (2.6 ms at 100 MHz)
MASH_SEG = 1 << 15           # Welch segment: 3.05 kHz bins
RTL_CHECK = 4096             # cycles checked against the RTL
F_GRID = np.logspace(math.log10(F_LO), math.log10(F_HI), 801)


class BudgetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------- inputs

def check_loop(loop):
    """The loop values, each present and of its kind, in a plausible range; else BudgetError."""
    if not isinstance(loop, dict):
        raise BudgetError("loop must be a dict")
    out = {}
    for k, kind in REQUIRED.items():
        if k not in loop:
            raise BudgetError(f"loop value {k} is missing")
        v = loop[k]
        if kind is str:
            if not isinstance(v, (str, Path)):
                raise BudgetError(f"loop value {k} = {v!r} is not a path")
        elif isinstance(v, bool) or not isinstance(v, (int, float, np.integer, np.floating)):
            raise BudgetError(f"loop value {k} = {v!r} is not a number")
        try:
            out[k] = kind(v) if kind is not int else int(v)
        except (TypeError, ValueError):
            raise BudgetError(f"loop value {k} = {v!r} is not a {kind.__name__}")
        if kind is int and out[k] != v:
            raise BudgetError(f"loop value {k} = {v!r} is not an integer")
        if kind is float and not math.isfinite(out[k]):
            raise BudgetError(f"loop value {k} = {v!r} is not finite")
    for k in ("Icp", "R1", "C1", "C2", "R3", "C3", "Kv", "N", "f_ref", "overlap_s", "zero_s"):
        if out[k] <= 0:
            raise BudgetError(f"loop value {k} = {out[k]} must be positive")
    for k in ("band", "trim", "rcode"):
        if not 0 <= out[k] <= 15:
            raise BudgetError(f"loop value {k} = {out[k]} is outside 0..15")
    if not 16 <= out["N"] <= 31:
        raise BudgetError(f"loop value N = {out['N']} is outside the divider's 16..31")
    if out["overlap_s"] >= 0.5 / out["f_ref"]:
        raise BudgetError(f"overlap {out['overlap_s']} s is over half a reference period")
    if out["zero_s"] + out["overlap_s"] >= 0.5 / out["f_ref"]:
        raise BudgetError(f"zero-charge offset {out['zero_s']} s and overlap "
                          f"{out['overlap_s']} s fill over half a reference period")
    for k in ("header", "netlist"):
        if not Path(out[k]).is_file():
            raise BudgetError(f"{k} {out[k]} is not a file")
    return out


def check_corner(env):
    """The corner's name, supplies and temperature; a missing or non-numeric one raises."""
    if not isinstance(env, dict):
        raise BudgetError("corner must be a dict")
    for k in ("name", "vdd", "vcc", "temp"):
        if k not in env:
            raise BudgetError(f"corner value {k} is missing")
    try:
        c = dict(name=str(env["name"]), vdd=float(env["vdd"]), vcc=float(env["vcc"]),
                 temp=float(env["temp"]))
    except (TypeError, ValueError):
        raise BudgetError(f"corner values garbled: {env!r}")
    if not (0.5 < c["vdd"] < 2 and 0.5 < c["vcc"] < 2 and -60 <= c["temp"] <= 175):
        raise BudgetError(f"corner values out of range: {c}")
    return c


# ----------------------------------------------------------------------------- the loop

def loop_gain(f, lp, n_eff):
    """Open-loop gain G(j 2 pi f) of the type-2 third-order pump loop:
        Z(s)   = 1 / (s C2 + 1 / (R1 + 1/(s C1)) + 1 / (R3 + 1/(s C3)))   at VT
        Zt(s)  = Z(s) / (1 + s R3 C3)                                      VT to VTR
        G(s)   = Icp Zt(s) Kv / (s N)        (Kv in Hz/V: the ring's phase is 2 pi Kv / s)"""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = 1.0 / (s * lp["C2"] + 1.0 / (lp["R1"] + 1.0 / (s * lp["C1"]))
               + 1.0 / (lp["R3"] + 1.0 / (s * lp["C3"])))
    zt = z / (1.0 + s * lp["R3"] * lp["C3"])
    return lp["Icp"] * zt * lp["Kv"] / (s * n_eff)


def transfers(f, lp, n_eff):
    """|H|^2 = |G/(1+G)|^2 (reference, pump, divider, modulator) and |E|^2 = |1/(1+G)|^2
    (ring, the filter's noise at VTR, the ring's bias)."""
    g = loop_gain(f, lp, n_eff)
    return np.abs(g / (1 + g)) ** 2, np.abs(1 / (1 + g)) ** 2


def closed_loop_bw(lp, n_eff):
    """-3 dB frequency of H (Hz), for the report."""
    f = np.logspace(4, 9, 2001)
    h = np.abs(loop_gain(f, lp, n_eff) / (1 + loop_gain(f, lp, n_eff)))
    i = np.nonzero(h < 1 / math.sqrt(2))[0]
    i = i[f[i] > 1e5]
    if not len(i):
        raise BudgetError("closed loop has no -3 dB point below 1 GHz")
    return float(f[i[0]])


def integrate(f, s_phi, lo=F_LO, hi=F_HI):
    """Phase variance (rad^2): trapezoid of a one-sided S_phi (rad^2/Hz) from lo to hi."""
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.ndim != 1 or f.shape != s_phi.shape or len(f) < 2:
        raise BudgetError("integrate: f and S_phi must be 1-D of one length, 2 points or more")
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0):
        raise BudgetError("integrate: S_phi has a negative or non-finite value")
    if np.any(np.diff(f) <= 0):
        raise BudgetError("integrate: f must rise")
    if f[0] > lo * (1 + 1e-9) or f[-1] < hi * (1 - 1e-9):
        raise BudgetError(f"integrate: data {f[0]:.4g} to {f[-1]:.4g} Hz do not cover "
                          f"{lo:.4g} to {hi:.4g} Hz")
    m = (f >= lo) & (f <= hi)
    ff = np.concatenate(([lo], f[m], [hi]))
    ss = np.concatenate(([np.interp(lo, f, s_phi)], s_phi[m], [np.interp(hi, f, s_phi)]))
    return float(np.sum(0.5 * (ss[1:] + ss[:-1]) * np.diff(ff)))


def jitter_s(var_rad2, f_out):
    """rms jitter (s) of a phase variance (rad^2) at the carrier f_out."""
    if var_rad2 < 0 or f_out <= 0:
        raise BudgetError("jitter_s: negative variance or carrier")
    return math.sqrt(var_rad2) / (2 * math.pi * f_out)


def loglog_interp(f_new, f, y, floor=0.0):
    """y(f) on f_new, interpolated in log f and log y (y >= 0; zeros kept as `floor`)."""
    f = np.asarray(f, float)
    y = np.maximum(np.asarray(y, float), 1e-300)
    return np.maximum(np.exp(np.interp(np.log(f_new), np.log(f), np.log(y))), floor)


# ----------------------------------------------------------------------------- the modulator

def mash2_sequence(freq_word, spread_off):
    """Ratios 16 + P of rtl/mash2.sv, bit-true, one a DIV edge, for a 25-bit word and a
    sequence of spread offsets (each a 25-bit integer, applied at its edge): word = freq -
    spread_off; F = word[19:0]; sum1 = acc1 + F; sum2 = acc2 + sum1[19:0];
    ratio = word[24:20] + c1 + c2 - c2_prev, P saturated to 0..15. Starts from reset."""
    acc1 = acc2 = c2d = 0
    mask = (1 << 20) - 1
    out = np.empty(len(spread_off), dtype=np.int64)
    for k, so in enumerate(spread_off):
        word = (int(freq_word) - int(so)) & ((1 << 25) - 1)
        wi, wf = word >> 20, word & mask
        s1 = acc1 + wf
        c1, e1 = s1 >> 20, s1 & mask
        s2 = acc2 + e1
        c2, e2 = s2 >> 20, s2 & mask
        r = wi + c1 + c2 - c2d
        p = 0 if r < 16 else 15 if r > 31 else r - 16
        out[k] = 16 + p
        acc1, acc2, c2d = e1, e2, c2
    return out


def tri_gen_offsets(freq_word, cycles, depth=SPREAD_DEPTH, half=SPREAD_HALF):
    """The spread offset that rtl/mash2.sv reads at each DIV edge, bit-true to
    rtl/tri_gen.sv from its reset (run on): peak = (freq x depth) >> 16, q = peak // half,
    r = peak % half; each edge the offset moves by q, or q + 1 when the remainder
    accumulator reaches half, up for half edges and down for half. Entry k is the value
    before edge k's update (mash2 and tri_gen share the edge)."""
    peak = (int(freq_word) * int(depth)) >> 16
    if not 0 < peak < (1 << 19) or not 16 <= half < (1 << 11):
        raise BudgetError(f"spread: peak {peak} or half {half} outside the logic's fields")
    q, r = divmod(peak, half)
    out = np.empty(cycles, dtype=np.int64)
    off = acc = k = 0
    down = False
    for i in range(cycles):
        out[i] = off
        acc_n = acc + r
        extra = acc_n >= half
        step = q + (1 if extra else 0)
        acc = acc_n - half if extra else acc_n
        off = off - step if down else off + step
        if k == half - 1:
            k, down = 0, not down
        else:
            k += 1
    return out


TB_SV = """// generated by model/budget.py (a run's own check of rtl/tri_gen.sv and rtl/mash2.sv;
// not committed)
`timescale 1ns / 1ps
module tb;
  logic div = 0, rst_n = 1, hold = 0;
  logic [24:0] freq, off;
  logic [3:0] p;
  integer k, fd;
  tri_gen u_tri (.div(div), .rst_n(rst_n), .run(1'b1), .load(1'b0), .half(11'dHALF),
                 .q(19'dQ), .r(11'dR), .off(off));
  mash2 dut (.div(div), .rst_n(rst_n), .hold(hold), .freq(freq), .spread_off(off), .p(p));
  initial begin
    freq = 25'hFREQ;
    fd = $fopen("p.txt", "w");
    #1 rst_n = 0;
    #4 rst_n = 1;
    for (k = 0; k < NCYC; k = k + 1) begin
      #5 div = 1;
      #1 $fdisplay(fd, "%0d %0d", p, off);
      #4 div = 0;
    end
    $fclose(fd);
    $finish;
  end
endmodule
"""


def rtl_sequence(wd, freq_word, cycles, depth=SPREAD_DEPTH, half=SPREAD_HALF):
    """Ratios 16 + P of rtl/mash2.sv fed by rtl/tri_gen.sv, run by Icarus Verilog from reset,
    one a DIV edge, and tri_gen's offset after each edge."""
    for t in ("iverilog", "vvp"):
        if not shutil.which(t):
            raise BudgetError(f"{t} is not on PATH: the modulator's RTL check cannot run")
    d = Path(wd) / "mash_rtl"
    d.mkdir(parents=True, exist_ok=True)
    q, r = divmod((int(freq_word) * int(depth)) >> 16, half)
    tb = (TB_SV.replace("NCYC", str(cycles)).replace("FREQ", f"{freq_word:x}")
          .replace("HALF", str(half)).replace("dQ", f"d{q}").replace("dR", f"d{r}"))
    (d / "tb.sv").write_text(tb)
    for old in ("sim", "p.txt"):
        (d / old).unlink(missing_ok=True)
    r = subprocess.run(["iverilog", "-g2012", "-o", "sim", "tb.sv",
                        str(ROOT / "rtl" / "tri_gen.sv"), str(ROOT / "rtl" / "mash2.sv")],
                       cwd=d, capture_output=True, text=True, timeout=120)
    if r.returncode != 0:
        raise BudgetError(f"iverilog failed on rtl/tri_gen.sv, rtl/mash2.sv: "
                          f"{r.stderr.strip()[:400]}")
    r = subprocess.run(["vvp", "-n", "sim"], cwd=d, capture_output=True, text=True, timeout=300)
    if r.returncode != 0:
        raise BudgetError(f"vvp failed: {r.stderr.strip()[:400]}")
    if not (d / "p.txt").is_file():
        raise BudgetError("the RTL run wrote no p.txt")
    lines = (d / "p.txt").read_text().splitlines()
    if len(lines) != cycles:
        raise BudgetError(f"RTL run gave {len(lines)} lines for {cycles} cycles")
    try:
        a = np.array([[int(x) for x in ln.split()] for ln in lines], dtype=np.int64)
    except ValueError:
        raise BudgetError("RTL run gave a value that is not a number (x or z)")
    if a.ndim != 2 or a.shape[1] != 2:
        raise BudgetError("RTL run: each line must hold P and the offset")
    return 16 + a[:, 0], a[:, 1]


def psd_onesided(x, fs, nseg=MASH_SEG):
    """One-sided PSD of x (units^2/Hz) by Welch: Hann windows of nseg, half overlap, the mean
    removed from each segment. Returns (f, S) without the zero bin."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < nseg:
        raise BudgetError(f"psd: {len(x)} samples, fewer than a segment of {nseg}")
    w = np.hanning(nseg)
    u = np.sum(w ** 2)
    step = nseg // 2
    acc = None
    m = 0
    for i in range(0, len(x) - nseg + 1, step):
        seg = x[i:i + nseg]
        seg = (seg - seg.mean()) * w
        p = np.abs(np.fft.rfft(seg)) ** 2
        acc = p if acc is None else acc + p
        m += 1
    s = acc / m / (fs * u)
    s[1:-1] *= 2
    f = np.fft.rfftfreq(nseg, 1 / fs)
    return f[1:], s[1:]


def mash_phase_error(ratios, freq_word, spread_off):
    """The divided edge's error in ring periods: running sum of (ratio - word), the word the
    exact 5.20 value the modulator was asked for at each edge."""
    word = (int(freq_word) - np.asarray(spread_off, dtype=np.int64)) / 2 ** 20
    return np.cumsum(np.asarray(ratios, dtype=float) - word)


def mash_source(wd, lp, n_eff):
    """S_phi at the output (rad^2/Hz) of the modulator's quantization, spreading on; the
    sequence from the bit-true models of tri_gen and mash2, first checked against the RTL
    over RTL_CHECK edges from reset (a whole triangle and more)."""
    fw = int(round(lp["N"] * 2 ** 20))
    rtl_r, rtl_off = rtl_sequence(wd, fw, RTL_CHECK)
    so = tri_gen_offsets(fw, MASH_CYCLES)
    # the RTL prints the offset after each edge: the model's entry k + 1
    bad_off = int(np.sum(rtl_off[:-1] != so[1:RTL_CHECK]))
    bad = int(np.sum(rtl_r != mash2_sequence(fw, so[:RTL_CHECK])))
    if bad or bad_off:
        raise BudgetError(f"the bit-true models differ from rtl/tri_gen.sv and rtl/mash2.sv: "
                          f"{bad_off} offsets and {bad} ratios of {RTL_CHECK} edges")
    r = mash2_sequence(fw, so)
    if r.min() < 27 or r.max() > 31:
        raise BudgetError(f"modulator ratios {r.min()}..{r.max()} leave 27..31")
    ph = mash_phase_error(r, fw, so)
    fs = lp["f_ref"]          # one divided edge a reference period in lock
    f, s_cyc = psd_onesided(ph, fs)
    h2, _ = transfers(f, lp, n_eff)
    s_phi = (2 * np.pi) ** 2 * s_cyc * h2
    info = dict(rtl_cycles=RTL_CHECK, cycles=MASH_CYCLES, ratio_min=int(r.min()),
                ratio_max=int(r.max()), mean_ratio=float(r.mean()),
                spread_peak=int(so.max()), spread_pct=100.0 * so.max() / fw,
                pk_phase_cycles=float(np.max(np.abs(ph - ph.mean()))))
    return f, s_phi, info


# ----------------------------------------------------------------------------- ngspice

def read_raw(path):
    """Vectors of an ngspice ASCII rawfile (one real plot): {name: array}."""
    p = Path(path)
    if not p.is_file():
        raise BudgetError(f"{p}: no rawfile (the analysis did not run)")
    text = p.read_text()
    try:
        nv = int(re.search(r"^No\. Variables:\s*(\d+)", text, re.M).group(1))
        npt = int(re.search(r"^No\. Points:\s*(\d+)", text, re.M).group(1))
        head, vals = text.split("\nValues:\n", 1)
        names = [ln.split()[1] for ln in head.split("\nVariables:\n", 1)[1].splitlines()
                 if ln.strip()]
    except (AttributeError, IndexError, ValueError):
        raise BudgetError(f"{p}: not an ngspice ASCII rawfile")
    if "Flags: real" not in head or len(names) != nv:
        raise BudgetError(f"{p}: unexpected rawfile header")
    tok = vals.split()
    if len(tok) != npt * (nv + 1):
        raise BudgetError(f"{p}: {len(tok)} values for {npt} points of {nv} vectors")
    try:
        a = np.array(tok, dtype=float).reshape(npt, nv + 1)[:, 1:]
    except ValueError:
        raise BudgetError(f"{p}: a value that is not a number")
    return {n: a[:, i] for i, n in enumerate(names)}


def device_noise(vecs):
    """Per-device output noise spectra (squared units a Hz) of a .noise rawfile with a
    summary: {device: array}. A device's total is the vector whose name no other vector
    extends by '_' (the others are its mechanisms). The devices must sum to the total."""
    names = [n[len("onoise_"):] for n in vecs if n.startswith("onoise_")
             and n != "onoise_spectrum"]
    if not names:
        raise BudgetError("no per-device noise in the rawfile (no summary asked?)")
    uniq = set(names)
    # a mechanism: some '_' cuts its name to another vector's name
    devs = sorted(n for n in uniq
                  if not any(n[:i] in uniq for i in range(len(n)) if n[i] == "_"))
    out = {d: vecs["onoise_" + d] for d in devs}
    tot = vecs["onoise_spectrum"]
    ssum = sum(out.values())
    if np.max(np.abs(ssum - tot) / np.maximum(tot, 1e-300)) > 0.02:
        raise BudgetError("per-device noise does not add up to the total")
    return out


def group_noise(devs, groups, required=()):
    """Sum device spectra by the instance path prefix: groups = {name: (prefix, ...)}; a
    device goes to the group of its longest matching prefix; a device in no group raises,
    and so does a group in `required` that no device falls in (a renamed device would
    otherwise give a silent zero)."""
    out = {g: 0.0 for g in groups}
    hits = {g: 0 for g in groups}
    for d, s in devs.items():
        # a device's path: '<type letter>.<instance path>' (n.xc.xmu0.nsg13..., q.xs.xq1...)
        path = d.split(".", 1)[1] if "." in d else d
        best = max(((len(p), g) for g, pre in groups.items() for p in pre
                    if path.startswith(p)), default=None)
        if best is None:
            raise BudgetError(f"noise device {d} is in no group")
        out[best[1]] = out[best[1]] + s
        hits[best[1]] += 1
    for g in required:
        if not hits[g]:
            raise BudgetError(f"no noise device in group {g} ({', '.join(groups[g])})")
    return out


GMIN_LINE = re.compile(r"^.*gmin stepping.*$", re.I | re.M)


def gmin_fallbacks(out):
    """How many operating points ngspice found by true gmin stepping after its dynamic gmin
    stepping failed. Every "Dynamic gmin stepping failed" must be followed, among ngspice's
    gmin lines, by "Starting true gmin stepping" and then "True gmin stepping completed": a
    DC solution found. Anything else raises (a true gmin stepping that failed is an error line
    for bench/spicelib.py's run() in any case)."""
    lines = [m.group(0).strip() for m in GMIN_LINE.finditer(out)]
    n = 0
    for k, line in enumerate(lines):
        if "dynamic gmin stepping failed" in line.lower():
            nxt = [x.lower() for x in lines[k + 1:k + 3]]
            if len(nxt) < 2 or "starting true gmin stepping" not in nxt[0] \
                    or "true gmin stepping completed" not in nxt[1]:
                raise BudgetError("a dynamic gmin stepping failed and no true gmin stepping "
                                  "completed after it")
            n += 1
    return n


def run_deck(wd, name, deck, outputs=(), timeout=900):
    """Run an ngspice deck (bench/spicelib.py: any error line raises, but for a dynamic gmin
    stepping that failed where true gmin stepping then completed: gmin_fallbacks, counted in
    a printed line); the files it must write are removed first and must be there after, so no
    earlier run's file is read."""
    for o in outputs:
        (Path(wd) / o).unlink(missing_ok=True)
    out = sl.run(wd, name, deck, timeout=timeout, allow=(r"Dynamic gmin stepping failed",))
    try:
        n = gmin_fallbacks(out)
    except BudgetError as e:
        raise BudgetError(f"{name}: {e} (see {Path(wd) / (name + '.log')})")
    if n:
        print(f"# {name}: {n} operating point(s) by true gmin stepping after a failed dynamic "
              "gmin stepping", flush=True)
    for o in outputs:
        if not (Path(wd) / o).is_file():
            raise BudgetError(f"{name}: ngspice wrote no {o}")
    return out


def bits4(code, hi):
    return [hi if (code >> k) & 1 else 0.0 for k in (3, 2, 1, 0)]


NOISE_SWEEP = "dec 20 1e3 1e10 1"
STAGE_SWEEP = "dec 10 1e3 1e10 1"   # the stage decks: 32 analyses


def _codes(lp, vdd):
    t = bits4(lp["trim"], vdd)
    r = bits4(lp["rcode"], vdd)
    return (f"VTR3 TRIM3 0 {t[0]}\nVTR2 TRIM2 0 {t[1]}\nVTR1 TRIM1 0 {t[2]}\nVTR0 TRIM0 0 {t[3]}\n"
            f"VRC3 RC3 0 {r[0]}\nVRC2 RC2 0 {r[1]}\nVRC1 RC1 0 {r[2]}\nVRC0 RC0 0 {r[3]}\n"
            "VPRE PRESET 0 0\n")


def pump_deck(lp, c):
    """bias, lpf (for R_rep), cp_core and cp_sw; VT held at the locked VT through a 0 V sense
    source; the sense current is the output (a noiseless CCVS, 1 V per A). Three switch states
    by `alter` in one run: off, UP alone, UP and DN; a rawfile each. Then IT_RING's noise
    voltage, with the ring's tail gates on it (the ring at its DC point)."""
    vdd, vcc = c["vdd"], c["vcc"]
    b = bits4(lp["band"], vdd)
    return f"""* budget: pump and bias noise (model/budget.py), corner {c['name']}
.include {lp['header']}
.include {lp['netlist']}
.include {ROOT / 'spice' / 'ring.spice'}
VDD VDD 0 {vdd}
VCC VCC 0 {vcc}
VEN EN 0 {vdd}
{_codes(lp, vdd)}XB EN ITR ITC ITB VMID VCM VDD VCC 0 bias
XL VTF RC3 RC2 RC1 RC0 RREP VDD 0 VTRF lpf
VTF VTF 0 {lp['vt']}
XC VMID RREP TRIM3 TRIM2 TRIM1 TRIM0 PRESET VT DUMP IUP IDN VDD 0 cp_core
XS UPG UPBG DNG DNBG VT DUMP IUP IDN VDD 0 cp_sw
VUPG UPG 0 0
VUPBG UPBG 0 {vdd}
VDNG DNG 0 0
VDNBG DNBG 0 {vdd}
VS VT VH 0
VH VH 0 {lp['vt']}
HO OUT 0 VS 1
RO OUT 0 1e6 noisy=0
VIN XIN 0 dc 0 ac 1
RIN XIN 0 1k noisy=0
* the ring on IT_RING (its tail gates load the bias cell's output as in the loop)
VB3 B3 0 {b[0]}
VB2 B2 0 {b[1]}
VB1 B1 0 {b[2]}
VB0 B0 0 {b[3]}
XR P0 N0 VRING B3 B2 B1 B0 ITR VCM CKP CKN VCC VDD 0 ring
VRING VRING 0 {lp['vt']}
.control
set num_threads=1
set sqrnoise
set filetype=ascii
op
print i(vs)
print v(vmid)
print v(itr)
print v(vcm)
noise v(out) vin {NOISE_SWEEP}
setplot noise1
write pump_off.raw
destroy all
alter vupg dc={vdd}
alter vupbg dc=0
op
print i(vs)
noise v(out) vin {NOISE_SWEEP}
setplot noise1
write pump_up.raw
destroy all
alter vdng dc={vdd}
alter vdnbg dc=0
noise v(out) vin {NOISE_SWEEP}
setplot noise1
write pump_both.raw
destroy all
alter vupg dc=0
alter vupbg dc={vdd}
alter vdng dc=0
alter vdnbg dc={vdd}
noise v(itr) vin {NOISE_SWEEP}
setplot noise1
write bias_it.raw
destroy all
quit
.endc
.end
"""


def filter_deck(lp, c):
    """lpf alone: VT left to the pump (a 1 TOhm noiseless resistor holds its DC level at the
    locked VT), RCODE as in the loop; output the noise voltage at VTR."""
    vdd = c["vdd"]
    return f"""* budget: filter noise at VTR (model/budget.py), corner {c['name']}
.include {lp['header']}
.include {lp['netlist']}
VDD VDD 0 {vdd}
{_codes(lp, vdd)}XL VT RC3 RC2 RC1 RC0 RREP VDD 0 VTR lpf
RH VT VH 1e12 noisy=0
VH VH 0 {lp['vt']}
VIN XIN 0 dc 0 ac 1
RIN XIN 0 1k noisy=0
.control
set num_threads=1
set sqrnoise
set filetype=ascii
op
noise v(vtr) vin {NOISE_SWEEP}
setplot noise1
write filter.raw
destroy all
quit
.endc
.end
"""


def switch_weights(zero_s, overlap_s, t_ref):
    """Shares of the reference period in the pump's three switch states at lock: UP alone for
    the zero-charge offset (the net charge of a cycle is zero there: UP's extra time carries
    the bleed's charge, on the filter as the loop has it, not the held-VT ratio I_bleed / I_UP
    x T), both on for the detector's overlap, neither for the rest."""
    if not (zero_s > 0 and overlap_s >= 0 and zero_s + overlap_s < t_ref):
        raise BudgetError(f"switch weights: offset {zero_s} s and overlap {overlap_s} s in a "
                          f"period of {t_ref} s")
    return {"off": 1 - (zero_s + overlap_s) / t_ref, "up": zero_s / t_ref,
            "both": overlap_s / t_ref}


def pump_and_bias(wd, lp, c):
    """Pump current noise into VT (A^2/Hz), time-weighted over the cycle, split into the
    pump's own devices and the bias cell's; the bias cell's IT_RING noise voltage (V^2/Hz);
    the operating point (bleed, I_UP, VMID, IT_RING, VCM)."""
    out = run_deck(wd, "budget_pump", pump_deck(lp, c),
                   [f"pump_{s}.raw" for s in ("off", "up", "both")] + ["bias_it.raw"])
    ivs = [float(x) for x in re.findall(r"^i\(vs\)\s*=\s*([-+0-9.eE]+)", out, re.M)]
    if len(ivs) != 2:
        raise BudgetError(f"budget_pump: {len(ivs)} sense currents printed, 2 expected")
    op = sl.measures(out, ["v(vmid)", "v(itr)", "v(vcm)"])
    i_bleed = -ivs[0]              # bleed sinks from VT: the sense current flows into VT
    i_up = ivs[1] - ivs[0]
    if not (0.2 * lp["Icp"] < i_up < 5 * lp["Icp"]) or not (0 < i_bleed < 0.5 * i_up):
        raise BudgetError(f"budget_pump: I_UP {i_up * 1e6:.2f} uA, bleed {i_bleed * 1e6:.3f} uA "
                          f"against Icp {lp['Icp'] * 1e6:.2f} uA: the pump does not work")
    t_ref = 1 / lp["f_ref"]
    w = switch_weights(lp["zero_s"], lp["overlap_s"], t_ref)
    groups = {"pump": ("xc.", "xs.", "xl."), "bias": ("xb.",), "ring_dc": ("xr.",)}
    f = None
    s_i = {"pump": 0.0, "bias": 0.0}
    for st in ("off", "up", "both"):
        v = read_raw(Path(wd) / f"pump_{st}.raw")
        f = v["frequency"] if f is None else f
        g = group_noise(device_noise(v), groups, required=("pump", "bias"))
        for k in s_i:
            s_i[k] = s_i[k] + w[st] * g[k]
    v = read_raw(Path(wd) / "bias_it.raw")
    g = group_noise(device_noise(v), groups, required=("bias",))
    for st in ("pump_off", "pump_up", "pump_both", "bias_it"):   # read: ~10 MB each, not kept
        (Path(wd) / f"{st}.raw").unlink()
    info = dict(i_bleed_ua=i_bleed * 1e6, i_up_ua=i_up * 1e6, t_up_ps=lp["zero_s"] * 1e12,
                t_up_dc_ps=i_bleed / i_up * t_ref * 1e12, t_both_ps=lp["overlap_s"] * 1e12,
                vmid_v=op["v(vmid)"], v_it_v=op["v(itr)"],
                vcm_v=op["v(vcm)"])
    return f, s_i, v["frequency"], g["bias"], info


def filter_noise(wd, lp, c):
    """The filter's open-circuit noise voltage at VTR (V^2/Hz): every lpf device."""
    run_deck(wd, "budget_filter", filter_deck(lp, c), ["filter.raw"])
    v = read_raw(Path(wd) / "filter.raw")
    g = group_noise(device_noise(v), {"filter": ("xl.",)}, required=("filter",))
    return v["frequency"], g["filter"]


# ----------------------------------------------------------------------------- the ring

def kick_plan(t_first, t0):
    """Times and signed charges of the kicks: place j = 0..N_PHASES-1 at j/N_PHASES of a
    nominal cycle, kicked +q then, KICK_GAP cycles later, -q (the pair's difference keeps the
    part of the phase jump that is odd in q: second-order terms and any error common to
    both, such as a period misfit between segments, cancel)."""
    times, qs = [], []
    for k in range(N_KICKS):
        j, sign = k // 2, 1 if k % 2 == 0 else -1
        times.append(t_first + k * KICK_GAP * t0 + j * t0 / N_PHASES)
        qs.append(sign * KICK_Q)
    return times, qs


def ring_kick_deck(lp, c, v_it, vcm, f_ring, kick=True):
    """The ring level (spice/ring.spice) at the carrier's band and VT, IT_RING held at the
    bias cell's voltage; N_KICKS differential charge kicks into stage 0's outputs (the
    level's ports P0, N0: +q into P0 and out of N0, or the reverse), by kick_plan for a ring
    at f_ring; then IT_RING stepped by dv for df/dV(IT_RING). Writes the waveforms. With
    kick=False: the pre-run that times the ring, SETTLE + 8 cycles, no kick and no step."""
    vdd, vcc = c["vdd"], c["vcc"]
    t0 = 1 / f_ring
    b = bits4(lp["band"], vdd)
    t_first = SETTLE * t0
    kicks, qs = kick_plan(t_first, t0)
    pwl = ["0 0"]
    for tk, q in zip(kicks, qs):
        a = 2 * q / KICK_W                     # triangle of base KICK_W, area q
        pwl += [f"{tk:.6e} 0", f"{tk + KICK_W / 2:.6e} {a:.6e}", f"{tk + KICK_W:.6e} 0"]
    t_it = kicks[-1] + KICK_GAP * t0
    dv = IT_DV
    t_stop = t_it + 12 * t0
    if not kick:
        pwl, t_it, t_stop = ["0 0", "1 0"], 1.0, (SETTLE + 8) * t0
    step = t0 / PTS_CYCLE
    deck = f"""* budget: the ring's impulse sensitivity (model/budget.py), corner {c['name']}
.include {lp['header']}
.include {lp['netlist']}
.include {ROOT / 'spice' / 'ring.spice'}
.option method=trap
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VVT vt 0 {lp['vt']}
VB3 b3 0 {b[0]}
VB2 b2 0 {b[1]}
VB1 b1 0 {b[2]}
VB0 b0 0 {b[3]}
* IT_RING at the bias cell's voltage (pump deck's operating point), stepped at the end
VIT it 0 pwl(0 {v_it:.6f} {t_it:.6e} {v_it:.6f} {t_it + 20e-12:.6e} {v_it + dv:.6f})
VVCM vcm 0 {vcm:.6f}
XR p0 n0 vt b3 b2 b1 b0 it vcm ckp ckn vcc vdd 0 ring
* the output buffer's input and the divider's clock input, as bench osc stands them in
CBUFP p0 0 {osc.CBUF}
CBUFN n0 0 {osc.CBUF}
CCKP ckp 0 {osc.CGCK}
CCKN ckn 0 {osc.CGCK}
IKICK 0 p0 pulse(0 0.5m 10p 10p 10p 30p 1)
IKP 0 p0 pwl({' '.join(pwl)})
IKN n0 0 pwl({' '.join(pwl)})
.control
set num_threads=1
tran {step:.4e} {t_stop:.4e} 0 {step:.4e}
wrdata {'ring_kick' if kick else 'ring_pre'}.dat v(xr.n3) v(xr.p3) v(p0) v(n0) v(it)
quit
.endc
.end
"""
    return deck, kicks, qs, t_it, dv


def crossings(t, d):
    """Zero crossings of d(t): (times, +1 rising / -1 falling), each placed by a cubic through
    the four samples around it (linear where fewer)."""
    t = np.asarray(t, float)
    d = np.asarray(d, float)
    idx = np.nonzero((d[:-1] < 0) != (d[1:] < 0))[0]
    times, dirs = [], []
    for i in idx:
        lo, hi = max(i - 1, 0), min(i + 3, len(t))
        tt, dd = t[lo:hi], d[lo:hi]
        tl = t[i] - d[i] * (t[i + 1] - t[i]) / (d[i + 1] - d[i])
        if len(tt) == 4:
            sc = t[i + 1] - t[i]
            p = np.polyfit((tt - t[i]) / sc, dd, 3)
            r = np.roots(p)
            r = r[np.isreal(r)].real
            r = r[(r >= -1e-9) & (r <= 1 + 1e-9)]
            if len(r) == 1:
                tl = t[i] + r[0] * sc
        times.append(tl)
        dirs.append(1 if d[i + 1] > d[i] else -1)
    return np.array(times), np.array(dirs)


def isf_from_kicks(tc, dirs, kicks, t_end, t0, q, skip=1.0):
    # q: the kicks' signed charges (C), one a kick, or one for all
    """Phase jumps of the kicks from crossing times:
        t_m = m T/2 + a m^2 + b_seg + delta [falling]
    (m the crossing's index, a the ring's slow drift, one offset b a segment between kicks;
    crossings within `skip` nominal cycles after a kick left out, and none before the kicked
    window). Returns (tau, h, T, fit rms, period_at): tau the kick's place in the cycle after
    a rising crossing (0..1), h = dphi / q (rad/C) a kick, period_at(m) the fitted period."""
    tc = np.asarray(tc, float)
    dirs = np.asarray(dirs, int)
    kicks = list(kicks)
    if len(tc) < 4 or len(kicks) < 2:
        raise BudgetError("isf: too few crossings or kicks")
    start = kicks[0] - 4 * t0
    bounds = [start] + kicks + [t_end]
    rows, ts, segs = [], [], []
    for m, (t, dr) in enumerate(zip(tc, dirs)):
        if t < start or t >= t_end:
            continue
        s = int(np.searchsorted(bounds, t, side="right")) - 1
        if s >= 1 and t < bounds[s] + skip * t0:
            continue
        rows.append((m, s, 1 if dr < 0 else 0))
        ts.append(t)
        segs.append(s)
    nseg = len(bounds) - 1
    for s in range(nseg):
        if segs.count(s) < 2:
            raise BudgetError(f"isf: segment {s} has {segs.count(s)} crossings, 2 needed")
    a = np.zeros((len(rows), nseg + 3))
    m0 = rows[0][0]
    for r, (m, s, fall) in enumerate(rows):
        a[r, 0] = m - m0
        a[r, 1 + s] = 1.0
        a[r, -2] = fall
        a[r, -1] = (m - m0) ** 2
    ts = np.array(ts)
    sc = np.max(np.abs(ts))
    x, *_ = np.linalg.lstsq(a, ts / sc, rcond=None)
    x = x * sc
    half, b, drift = x[0], x[1:1 + nseg], x[-1]
    mid = 0.5 * (rows[0][0] + rows[-1][0]) - m0
    period = 2 * (half + drift * (2 * mid + 1))

    def period_at(m):
        return 2 * (half + drift * (2 * (m - m0) + 1))
    rms = float(np.sqrt(np.mean((a @ x - ts) ** 2)))
    if not rms < 0.01 * period:
        raise BudgetError(f"isf: crossings fit a steady ring to {rms:.3g} s rms only "
                          f"(period {period:.4g} s): not settled, or a kick too large")
    dt = np.diff(b)
    h = -2 * np.pi * dt / period / np.broadcast_to(np.asarray(q, float), dt.shape)
    rise = tc[dirs > 0]
    tau = []
    for tk in kicks:
        prev = rise[rise <= tk]
        if not len(prev):
            raise BudgetError("isf: a kick before the first rising crossing")
        tau.append(((tk - prev[-1]) / period) % 1.0)
    return np.array(tau), h, period, rms, period_at


def pair_kicks(tau_k, h_k):
    """Each place's +q and -q kicks (kick_plan's order) to one sensitivity: the mean of the
    two dphi/q, i.e. (dphi(+q) - dphi(-q)) / 2q; the place is the pair's mean (the two differ
    by the phase jump of the first)."""
    tau_k = np.asarray(tau_k, float)
    h_k = np.asarray(h_k, float)
    if len(h_k) % 2 or len(h_k) != len(tau_k) or len(h_k) < 4:
        raise BudgetError("pair_kicks: the kicks do not come in +q, -q pairs")
    tp, tm = tau_k[0::2], tau_k[1::2]
    dt = (tm - tp + 0.5) % 1.0 - 0.5
    if np.max(np.abs(dt)) > 0.05:
        raise BudgetError("pair_kicks: a pair's two kicks are over 5% of a cycle apart")
    return (tp + dt / 2) % 1.0, 0.5 * (h_k[0::2] + h_k[1::2])


def stage_noise_deck(lp, c, pts, v_it, vcm):
    """One ring stage (vco_cell and its ef) with inputs and outputs held at the waveform's
    values at each bias point; the output is the differential short-circuit noise current
    (i_P - i_N) / 2 (noiseless CCVS). A rawfile a bias point."""
    vdd, vcc = c["vdd"], c["vcc"]
    b = bits4(lp["band"], vdd)
    # the tail's transconductance from IT_RING: output current at the first bias point with
    # IT_RING and 1 mV above it
    ctl = ["op", "print i(vsp) i(vsn)", f"alter vit dc={v_it + 1e-3:.6f}", "op",
           "print i(vsp) i(vsn)", f"alter vit dc={v_it:.6f}", "destroy all"]
    for j, (vip, vin, vop, von) in enumerate(pts):
        ctl += [f"alter vip dc={vip:.6f}", f"alter vin_ dc={vin:.6f}",
                f"alter vop dc={vop:.6f}", f"alter von dc={von:.6f}",
                f"noise v(out) vref {STAGE_SWEEP}", "setplot noise1",
                f"write stage_{j}.raw", "destroy all",
                f"noise v(outc) vref {STAGE_SWEEP}", "setplot noise1",
                f"write stagecm_{j}.raw", "destroy all"]
    vip, vin, vop, von = pts[0]
    ctl = "\n".join(ctl)
    return f"""* budget: a ring stage's noise at bias points (model/budget.py), {c['name']}
.include {lp['header']}
.include {lp['netlist']}
VCC VCC 0 {vcc}
VDD VDD 0 {vdd}
VVT VT 0 {lp['vt']}
VB3 B3 0 {b[0]}
VB2 B2 0 {b[1]}
VB1 B1 0 {b[2]}
VB0 B0 0 {b[3]}
VIT IT 0 {v_it:.6f}
VVCM VCM 0 {vcm:.6f}
XS IP IN OPX ONX VT B3 B2 B1 B0 IT VCC 0 vco_cell
XF OPX ONX FP FN VCM VCC VDD 0 IT ef
CFP FP 0 {osc.CGCK}
CFN FN 0 {osc.CGCK}
VIP IP 0 {vip:.6f}
VIN_ IN 0 {vin:.6f}
VSP OPX OPH 0
VOP OPH 0 {vop:.6f}
VSN ONX ONH 0
VON ONH 0 {von:.6f}
H1 HA 0 VSP 0.5
H2 OUT HA VSN -0.5
RO OUT 0 1e6 noisy=0
H3 HB 0 VSP 1
H4 OUTC HB VSN 1
ROC OUTC 0 1e6 noisy=0
VREF XREF 0 dc 0 ac 1
RREF XREF 0 1k noisy=0
* every operating point by ngspice's gmin stepping from the start, without the plain Newton
* first: at ff_hot that Newton did not converge and the dynamic gmin stepping run after it
* failed as well; begun directly it converges to the same point (notes/model-budget-stage-op.md)
.option noopiter
.control
set num_threads=1
set sqrnoise
set filetype=ascii
{ctl}
quit
.endc
.end
"""


def ring_source(wd, lp, c, v_it, vcm):
    """Free-running phase noise of the ring (rad^2/Hz on F_GRID), from the impulse
    sensitivity of stage 0 (XS0 with its follower XF0; the level's ports P0, N0) and its
    noise at N_BIAS_PTS bias points over the cycle, the four stages alike:
        S_phi(f) = 4 / (2 pi f)^2 [ <h^2 S_w> + <h sqrt(S_lf(f))>^2 ]
                 + 4 (df/dV_IT / 4 / gm_tail)^2 <S_tail(f)> / f^2
    <> the mean over the cycle; h = dphi/dq (rad/C) for a differential kick; S_w the stage's
    differential short-circuit noise current at the carrier (white, folded from every
    harmonic); S_lf(f) its excess at offset f (flicker, up-converted by the mean of h alone);
    S_tail the tail device's own current noise, which moves the frequency as IT_RING does
    through that stage's tail (df/dV_IT measured on the ring by a step of IT_RING, gm_tail
    by two operating points of the stage). Returns (S_phi, df/dV_IT, info)."""
    cpu0 = sl.cpu_seconds()
    f_car = lp["N"] * lp["f_ref"]
    # pre-run: the ring's own frequency, so that the kicks fall where they are meant to
    deck = ring_kick_deck(lp, c, v_it, vcm, f_car, kick=False)[0]
    run_deck(wd, "budget_ring_pre", deck, ["ring_pre.dat"], timeout=1800)
    t, (_, _, p0, n0, _) = sl.read_wrdata(Path(wd) / "ring_pre.dat")
    tc, dirs = crossings(t, p0 - n0)
    rise = tc[(dirs > 0) & (tc > (SETTLE - 2) / f_car)]
    if len(rise) < 6:
        raise BudgetError(f"ring pre-run: {len(rise)} rising crossings after settling: the "
                          "ring does not oscillate near the carrier")
    f_pre = (len(rise) - 1) / (rise[-1] - rise[0])
    if abs(f_pre / f_car - 1) > 0.1:
        raise BudgetError(f"ring at {f_pre / 1e9:.4f} GHz, over 10% from the carrier "
                          f"{f_car / 1e9:.4f} GHz: band {lp['band']} and VT {lp['vt']} V "
                          "do not give the carrier")
    deck, kicks, qs, t_it, dv = ring_kick_deck(lp, c, v_it, vcm, f_pre)
    run_deck(wd, "budget_ring", deck, ["ring_kick.dat"], timeout=1800)
    # stage 0 (XS0 in spice/ring.spice): inputs N3, P3 (the crossed pair), outputs P0, N0
    t, (inp, inn, p0, n0, it) = sl.read_wrdata(Path(wd) / "ring_kick.dat")
    tc, dirs = crossings(t, p0 - n0)
    t0 = 1 / f_pre
    tau_k, h_k, period, rms, period_at = isf_from_kicks(tc, dirs, kicks, t_it, t0, qs)
    tau, h = pair_kicks(tau_k, h_k)
    gaps = np.diff(np.concatenate((np.sort(tau), [np.sort(tau)[0] + 1])))
    if np.max(gaps) > 2.5 / N_PHASES:
        raise BudgetError(f"ring: the kicks leave {np.max(gaps):.3f} of a cycle unsampled")
    f0 = 1 / period
    # df/dV(IT_RING): the period over 8 cycles after the step (2 skipped) against the fit's
    # period carried on to the same crossings (the ring's slow drift taken out)
    ia = np.nonzero((dirs > 0) & (tc > t_it + 2 * period) & (tc < t_it + 10.5 * period))[0]
    if len(ia) < 6:
        raise BudgetError("ring: too few crossings after the IT_RING step")
    f_after = (len(ia) - 1) / (tc[ia[-1]] - tc[ia[0]])
    f_before = 1 / period_at(0.5 * (ia[0] + ia[-1]))
    v_a = float(np.mean(it[(t >= tc[ia[0]]) & (t <= tc[ia[-1]])]))
    v_b = float(np.mean(it[t < t_it]))
    if not v_a - v_b > 0.5 * dv:
        raise BudgetError(f"ring: IT_RING moved {v_a - v_b:.4g} V for a {dv} V step")
    dfdv = (f_after - f_before) / (v_a - v_b)
    # bias points of stage 0: one settled cycle before the first kick
    rise = tc[dirs > 0]
    t_r = rise[rise < kicks[0] - 1.2 * period]
    if not len(t_r):
        raise BudgetError("ring: no settled cycle before the first kick")
    tj = t_r[-1] + np.arange(N_BIAS_PTS) / N_BIAS_PTS * period
    pts = [(float(np.interp(x, t, inp)), float(np.interp(x, t, inn)),
            float(np.interp(x, t, p0)), float(np.interp(x, t, n0))) for x in tj]
    cpu_tran = sl.cpu_seconds() - cpu0
    out = run_deck(wd, "budget_stage", stage_noise_deck(lp, c, pts, v_it, vcm),
                   [f"stage{x}_{j}.raw" for j in range(N_BIAS_PTS) for x in ("", "cm")])
    isum = re.findall(r"^i\(vsp\)\s*=\s*([-+0-9.eE]+)\s*\n\s*i\(vsn\)\s*=\s*([-+0-9.eE]+)",
                      out, re.M)
    if len(isum) != 2:
        raise BudgetError(f"budget_stage: {len(isum)} operating points printed, 2 expected")
    gm_tail = abs(sum(map(float, isum[1])) - sum(map(float, isum[0]))) / 1e-3
    if not gm_tail > 0:
        raise BudgetError("budget_stage: the tail current does not move with IT_RING")
    s_tail = 0.0
    s_w, s_lf = [], []
    for j in range(N_BIAS_PTS):
        v = read_raw(Path(wd) / f"stage_{j}.raw")
        g = group_noise(device_noise(v), {"ring": ("xs.", "xf.")}, required=("ring",))["ring"]
        fr = v["frequency"]
        if fr[-1] < f0:
            raise BudgetError("stage noise: the sweep stops below the carrier")
        w = float(loglog_interp([f0], fr, g)[0])
        s_w.append(w)
        s_lf.append(np.maximum(loglog_interp(F_GRID, fr, g) - w, 0.0))
        v = read_raw(Path(wd) / f"stagecm_{j}.raw")
        # the tail device is vco_cell's XMT (a renamed tail raises: group required)
        gt = group_noise(device_noise(v), {"tail": ("xs.xmt.",), "rest": ("xs.", "xf.")},
                         required=("tail",))
        s_tail = s_tail + loglog_interp(F_GRID, v["frequency"], gt["tail"]) / N_BIAS_PTS
    s_w = np.array(s_w)
    s_lf = np.array(s_lf)                         # [bias point, f]
    for j in range(N_BIAS_PTS):                   # read: ~1 MB each, not kept
        for x in ("", "cm"):
            (Path(wd) / f"stage{x}_{j}.raw").unlink()
    order = np.argsort(tau)
    hj = np.interp(np.arange(N_BIAS_PTS) / N_BIAS_PTS, tau[order], h[order], period=1.0)
    white = np.mean(hj ** 2 * s_w)
    flick = np.mean(hj[:, None] * np.sqrt(s_lf), axis=0) ** 2
    s_white = 4.0 / (2 * np.pi * F_GRID) ** 2 * white
    # each stage's tail current noise moves the frequency as IT_RING does through that
    # stage's tail: df/dI = (df/dV(IT_RING) / 4) / gm_tail, four stages uncorrelated
    s_tailf = 4 * (dfdv / 4 / gm_tail) ** 2 * s_tail / F_GRID ** 2
    s_phi = 4.0 / (2 * np.pi * F_GRID) ** 2 * (white + flick) + s_tailf
    info = dict(f0_ghz=f0 / 1e9, kicks=len(kicks), isf_fit_rms_fs=rms * 1e15,
                h_even_mean=float(np.mean(0.5 * (h_k[0::2] - h_k[1::2]))),
                h_rms=float(np.sqrt(np.mean(h ** 2))), h_mean=float(np.mean(hj)),
                h_max=float(np.max(np.abs(h))), dfdv_it_mhz_per_v=dfdv / 1e6,
                gm_tail_ms=gm_tail * 1e3, cpu_tran_s=cpu_tran,
                cpu_stage_s=sl.cpu_seconds() - cpu0 - cpu_tran, tau=tau.tolist(),
                h=h.tolist(), s_white=s_white, s_tail=s_tailf)
    return s_phi, dfdv, info


# ----------------------------------------------------------------------------- divider, detector

# First-order edge jitter of the switching stages between the reference or the ring and the
# pump's switch gates: each stage adds sqrt(2 k T / C) / SR (its output node's kT/C noise,
# both devices, over its slew rate). Stated constants, from the cells' own comments, not a
# simulation of this run (the figure says so):
#   detector: REF to UP and DIV to DN, 4 CMOS stages each (arm, storage, two inverters),
#     ~10 fF a node, 10-90% edges of ~40 ps at the pump (pfd's comment);
#   divider: 2 MOS CML cells (two latches each, ~55 fF a node, ~0.3 V swing, ~30 ps edges),
#     the converter (2 stages) and 2 TSPC cells (3 stages each), ~10 fF and ~40 ps.
EDGE_STAGES = (
    # (name, stages, C (F), swing (V, None: VDD), 10-90% edge (s))
    ("detector REF to UP", 4, 10e-15, None, 40e-12),
    ("detector DIV to DN", 4, 10e-15, None, 40e-12),
    ("divider CML latches", 4, 55e-15, 0.3, 30e-12),
    ("divider converter and TSPC", 8, 10e-15, None, 40e-12),
)


def edge_jitter_s(temp_c, vdd, stages=EDGE_STAGES):
    """rms time jitter (s) a reference period of the detector and divider, first order."""
    kt = K_B * (temp_c + 273.15)
    var = 0.0
    for _name, n, cap, swing, edge in stages:
        sw = vdd if swing is None else swing
        sr = 0.8 * sw / edge
        var += n * 2 * kt / cap / sr ** 2
    return math.sqrt(var)


# ----------------------------------------------------------------------------- the budget

def budget(corner_env, loop, workdir):
    """rj_ps and the rms jitter by source at the corner (see the module's docstring)."""
    cpu0 = sl.cpu_seconds()
    c = check_corner(corner_env)
    lp = check_loop(loop)
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    n_eff = lp["N"] * (1 - SPREAD_D / 2)          # the spread's mean ratio
    f_out = n_eff * lp["f_ref"]
    # pump, filter and modulator side by side (two ngspice at most; one under signoff), then
    # the ring
    with ThreadPoolExecutor(max_workers=sl.JOBS) as ex:
        fut_p = ex.submit(pump_and_bias, wd, lp, c)
        fut_f = ex.submit(filter_noise, wd, lp, c)
        fut_m = ex.submit(mash_source, wd, lp, n_eff)
        f_p, s_i, f_it, s_vit, pinfo = fut_p.result()
        f_f, s_vf = fut_f.result()
        f_m, s_m, minfo = fut_m.result()
    s_ring_free, dfdv, rinfo = ring_source(wd, lp, c, pinfo["v_it_v"], pinfo["vcm_v"])
    h2, e2 = transfers(F_GRID, lp, n_eff)
    k_pump = (2 * np.pi * n_eff / lp["Icp"]) ** 2
    psd = {
        "ring": s_ring_free * e2,
        "pump": loglog_interp(F_GRID, f_p, s_i["pump"]) * k_pump * h2,
        "filter": loglog_interp(F_GRID, f_f, s_vf) * (lp["Kv"] / F_GRID) ** 2 * e2,
        "bias": (loglog_interp(F_GRID, f_p, s_i["bias"]) * k_pump * h2
                 + loglog_interp(F_GRID, f_it, s_vit) * (dfdv / F_GRID) ** 2 * e2),
    }
    sig_t = edge_jitter_s(c["temp"], c["vdd"])
    s_dd = 2 * (2 * np.pi * lp["f_ref"] * sig_t) ** 2 / lp["f_ref"]
    psd["divider_detector"] = s_dd * n_eff ** 2 * h2
    # the modulator on its own (linear) grid, and smoothed onto F_GRID for the plot
    var = {k: integrate(F_GRID, v) for k, v in psd.items()}
    var["mash"] = integrate(f_m, s_m)
    psd["mash"] = smooth_onto(F_GRID, f_m, s_m)
    by = {k: jitter_s(var[k], f_out) * 1e12 for k in SOURCES}
    rinfo["white_ps"] = jitter_s(integrate(F_GRID, rinfo.pop("s_white") * e2), f_out) * 1e12
    rinfo["tail_ps"] = jitter_s(integrate(F_GRID, rinfo.pop("s_tail") * e2), f_out) * 1e12
    total = math.sqrt(sum(v ** 2 for v in by.values()))
    label = (f"estimate: noise budget at {c['name']} on the transistors of the given netlist, "
             f"through the linear loop of the given values (10 kHz to 50 MHz, spreading on)")
    res = dict(rj_ps=total, by_source_ps=by, label=label, methods=METHODS, corner=c["name"],
               f_out_hz=f_out, bw_hz=closed_loop_bw(lp, n_eff), f=F_GRID, psd=psd,
               pump=pinfo, ring=rinfo, mash=minfo, edge_jitter_fs=sig_t * 1e15,
               divider_detector_method="first-order kT/C of stated stages, not simulated",
               cpu_s=sl.cpu_seconds() - cpu0)
    write_data(wd / "budget_psd.txt", res)
    return res


METHODS = {
    "ring": "estimate: impulse sensitivity from charge kicks on the transistor ring, stage "
            "noise from .noise at bias points over the cycle, tail noise through df/dV",
    "pump": "estimate: .noise of the pump at the cycle's three switch states, time-weighted",
    "filter": "estimate: .noise of the filter at VTR",
    "bias": "estimate: .noise of the bias cell into the pump and on IT_RING, with the "
            "ring's measured df/dV(IT_RING)",
    "divider_detector": "estimate: first-order kT/C edge jitter of stated stages, "
                        "not simulated",
    "mash": "estimate: the RTL's own sequence, tri_gen and mash2 (bit-true models checked "
            "against the RTL in this run), spreading on, through the linear loop",
}


def figures(res):
    """(name, value) pairs for the bench to print: rj_ps, then rj_<source>_ps, each an
    estimate (the bench's docstring says so)."""
    out = [("rj_ps", res["rj_ps"])]
    out += [(f"rj_{k}_ps", res["by_source_ps"][k]) for k in SOURCES]
    return out


def smooth_onto(f_new, f, s):
    """A linear-grid PSD averaged onto the bands of a log grid (for plotting only)."""
    edges = np.sqrt(f_new[1:] * f_new[:-1])
    edges = np.concatenate(([f_new[0]], edges, [f_new[-1]]))
    out = np.empty(len(f_new))
    for i in range(len(f_new)):
        m = (f >= edges[i]) & (f < edges[i + 1])
        out[i] = np.mean(s[m]) if np.any(m) else np.interp(f_new[i], f, s)
    return out


def write_data(path, res):
    """The run's phase noise by source, L(f) = 10 log10(S_phi / 2) in dBc/Hz, one column a
    source; header lines give the label and the rms by source."""
    cols = list(SOURCES)
    lines = [f"# {res['label']}", f"# corner {res['corner']}",
             f"# rj_ps {res['rj_ps']:.4f}",
             "# by_source_ps " + " ".join(f"{k}={res['by_source_ps'][k]:.4f}" for k in cols),
             "# f_hz " + " ".join(cols) + "  (dBc/Hz)"]
    for i, f in enumerate(res["f"]):
        vals = [10 * math.log10(max(res["psd"][k][i], 1e-300) / 2) for k in cols]
        lines.append(f"{f:.6e} " + " ".join(f"{v:.3f}" for v in vals))
    Path(path).write_text("\n".join(lines) + "\n")


def read_data(path):
    """Back from write_data: (label, corner, rj_ps, {source: ps}, f, {source: L dBc/Hz})."""
    p = Path(path)
    if not p.is_file():
        raise BudgetError(f"{p}: no budget data (run the model bench first)")
    head = {}
    rows = []
    for ln in p.read_text().splitlines():
        if ln.startswith("# "):
            k, _, v = ln[2:].partition(" ")
            head[k] = v
        elif ln.strip():
            try:
                rows.append([float(x) for x in ln.split()])
            except ValueError:
                raise BudgetError(f"{p}: unparsed line: {ln[:80]}")
    try:
        label = p.read_text().splitlines()[0][2:]
        rj = float(head["rj_ps"])
        by = {kv.split("=")[0]: float(kv.split("=")[1]) for kv in head["by_source_ps"].split()}
        cols = head["f_hz"].split("(")[0].split()
    except (KeyError, IndexError, ValueError):
        raise BudgetError(f"{p}: header missing or garbled")
    if len(rows) < 2 or any(len(r) != len(cols) + 1 for r in rows):
        raise BudgetError(f"{p}: data do not match the header's {len(cols)} sources")
    a = np.array(rows)
    if a.ndim != 2:
        raise BudgetError(f"{p}: data do not match the header's {len(cols)} sources")
    ell = {k: a[:, i + 1] for i, k in enumerate(cols)}
    return label, head.get("corner", "?"), rj, by, a[:, 0], ell


def plot(run_dir, label=""):
    """doc/phase_noise.png: the output phase noise by source from a run folder's
    budget_psd.txt (nothing is simulated here)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    lab, corner, rj, by, f, ell = read_data(Path(run_dir) / "budget_psd.txt")
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    tot = 10 * np.log10(sum(10 ** (v / 10) for v in ell.values()))
    for k in SOURCES:
        ax.semilogx(f, ell[k], lw=1.0, label=f"{k.replace('_', ' and ')} {by[k]:.2f} ps")
    ax.semilogx(f, tot, "k", lw=1.6, label=f"total {rj:.2f} ps rms")
    ax.set_xlim(F_LO, F_HI)
    ax.set_ylim(max(np.min(tot) - 60, -200), np.max(tot) + 10)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(f"Output phase noise by source at {corner} ({lab.split(':')[0]})\n{label}",
                 fontsize=7)
    fig.tight_layout()
    out = ROOT / "doc" / "phase_noise.png"
    fig.savefig(out)
    return out


def main(argv):
    if len(argv) >= 2 and argv[0] == "plot" and argv[1]:
        try:
            print(plot(argv[1], " ".join(argv[2:])))
        except BudgetError as e:
            print(f"budget plot: {e}", file=sys.stderr)
            return 1
        return 0
    print("usage: python3 model/budget.py plot RUN_DIR [LABEL]   (budget() is called by the "
          "model bench)", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
