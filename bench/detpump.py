"""detpump: detector-pump bench (cells pfd, cp_sw, cp_core, lpf, bias).

Run: python3 bench/detpump.py (SIGNOFF_CORNER=tt by default), or through signoff.
Everything below is simulated in this run, at the corner of the header; nothing is cached.

Figures (printed as `name = value`):
- icp_ua: mean of I_UP and I_DN at VT = 0.6 V (DC, switches held), TRIM = 1000, RCODE = 1000.
- iup_ua, idn_ua, bleed_ua: the UP source, the DN sink and the bleed at VT = 0.6 V.
- window_lo_v, window_hi_v: VT range where I_UP and I_DN both stay within 10% of their
  value at 0.6 V (the osc bench's definition of the pump's window).
- vmid_v, vcm_v: the bias cell's outputs at the corner (bias enabled).
- dead_zone_ps: with VT held at 0.6 V by a source, the net charge per reference cycle is taken
  for DIV - REF from -100 to +100 ps in STEP_PS steps (one reference cycle per point, in two
  decks run side by side); dead_zone_ps is the widest interval around 0 where the slope of
  charge against time offset is below Icp / 2.
- gain_min_ua, gain_max_ua: the smallest and largest slope over the sweep (A, charge/time).
- gain_ratio_up, gain_ratio_dn: the least-squares slope of charge against offset over
  GAIN_FIT_PS (20 to 100 ps) of REF leading (UP side, offsets +20 to +100 ps) and of DIV
  leading (DN side, -100 to -20 ps), each over Icp: 1 when the net charge is Icp times the
  phase difference on that side of zero.
- overlap_ps: time UP and DN are both high (0.6 V crossings) for simultaneous edges.
- blind_ps: after the lagging edge, the shortest delay at which a new edge of the leading
  input is still registered (the output stays high until the next edge of the other input),
  swept in BLIND_STEP_PS steps, worst of the UP and DN sides.
Not done here yet: spur_dbc (needs the ring's gain from the osc bench: not printed).
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

CELLS = ["pfd", "cp_sw", "cp_core", "lpf", "bias"]
STEP_PS = 2.0          # offset grid of the charge sweep (the figure's definition)
SPAN_PS = 100.0
GAIN_FIT_PS = (20.0, 100.0)   # |offset| range of the gain-ratio fits, one output leading
BLIND_STEP_PS = 10.0
BLIND_MAX_PS = 500.0
T_REF = 10e-9          # 100 MHz reference
VT_HOLD = 0.6
EDGE = 30e-12          # input edges, 10-90 about 24 ps


def cells_netlist(wd):
    """The cells' netlist: signoff's, build/netlist (once tools/xsch.py exists), else the
    annotated sources in xschem/src (the interim route named in the task)."""
    if os.environ.get("SIGNOFF_NETLIST") or (sl.ROOT / "tools" / "xsch.py").exists():
        return sl.netlist(wd, CELLS)
    parts = []
    for c in CELLS:
        f = sl.ROOT / "xschem" / "src" / f"{c}.spice"
        if not f.exists():
            raise sl.BenchError(f"{f} is missing")
        parts.append(f.read_text())
    p = Path(wd) / "cells.spice"
    p.write_text("\n".join(parts))
    return str(p)


def _supplies(vdd):
    return (f"VDD VDD 0 {vdd}\nVCC VCC 0 {sl.corner()['vcc']}\n"
            "VEN EN 0 {vdd}\n".replace("{vdd}", str(vdd)))


def _codes():
    # TRIM = 1000, RCODE = 1000, DLY = 011, PRESET low
    return ("VTR3 TRIM3 0 {v}\nVTR2 TRIM2 0 0\nVTR1 TRIM1 0 0\nVTR0 TRIM0 0 0\n"
            "VRC3 RC3 0 {v}\nVRC2 RC2 0 0\nVRC1 RC1 0 0\nVRC0 RC0 0 0\n"
            "VDL2 DLY2 0 0\nVDL1 DLY1 0 {v}\nVDL0 DLY0 0 {v}\nVPRE PRESET 0 0\n")


def _pump_core(vdd):
    """bias + lpf (for R_rep) + cp_core; VT is a node the caller drives."""
    return (_supplies(vdd) + _codes().format(v=vdd) +
            "XB EN ITR ITC ITB VMID VCM VDD VCC 0 bias\n"
            "XL VTF RC3 RC2 RC1 RC0 RREP VDD 0 VTRF lpf\n"
            f"VTF VTF 0 {VT_HOLD}\n"
            "XC VMID RREP TRIM3 TRIM2 TRIM1 TRIM0 PRESET VT DUMP IUP IDN VDD 0 cp_core\n")


def _dc_deck(hdr, net, vdd):
    sw = ("XS UPG UPBG DNG DNBG VT DUMP IUP IDN VDD 0 cp_sw\n"
          "VUPG UPG 0 0\nVUPBG UPBG 0 {v}\nVDNG DNG 0 0\nVDNBG DNBG 0 {v}\n").format(v=vdd)
    n = int(round(vdd / 0.025))
    return f"""* detpump: pump currents against VT (DC, switches held)
.include {hdr}
.include {net}
{_pump_core(vdd)}{sw}VT VT 0 {VT_HOLD}
.control
set num_threads=1
op
print v(vmid) v(vcm) v(rrep)
dc VT 0 {vdd} {vdd / n}
wrdata dc_off.dat i(VT)
alter VUPG {vdd}
alter VUPBG 0
dc VT 0 {vdd} {vdd / n}
wrdata dc_up.dat i(VT)
alter VUPG 0
alter VUPBG {vdd}
alter VDNG {vdd}
alter VDNBG 0
dc VT 0 {vdd} {vdd / n}
wrdata dc_dn.dat i(VT)
.endc
.end
"""


def _read_dc(path):
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[0] < 10:
        raise sl.BenchError(f"{path}: no data")
    return a[:, 0], a[:, 1]


def pump_currents(wd, hdr, net):
    """DC currents of the pump against VT from 0 to VDD, switches held.

    Returns (VT list, I_UP, I_DN) in V and A: I_UP the UP source into VT, I_DN the DN sink
    out of VT, each without the bleed (the bleed is always on; see bleed_current)."""
    vt, _, iup, idn, _ = _pump_dc(wd, hdr, net)
    return list(vt), list(iup), list(idn)


def bleed_current(wd, hdr, net):
    """(VT list, I_bleed) in V and A: the bleed sink out of VT, switches off."""
    vt, ib, _, _, _ = _pump_dc(wd, hdr, net)
    return list(vt), list(ib)


def _pump_dc(wd, hdr, net):
    vdd = sl.corner()["vdd"]
    out = sl.run(wd, "pump_dc", _dc_deck(hdr, net, vdd))
    v = sl.measures(out, ["v(vmid)", "v(vcm)"])
    # i(VT) is the current into the source's + node from the circuit = current into VT node.
    vt, i_off = _read_dc(Path(wd) / "dc_off.dat")
    _, i_up = _read_dc(Path(wd) / "dc_up.dat")
    _, i_dn = _read_dc(Path(wd) / "dc_dn.dat")
    ibleed = -i_off
    iup = i_up - i_off
    idn = -(i_dn - i_off)
    return vt, ibleed, iup, idn, v


def icp(wd, hdr, net):
    """Icp (A): mean of I_UP and I_DN at VT = 0.6 V."""
    vt, iup, idn = pump_currents(wd, hdr, net)
    return 0.5 * (np.interp(VT_HOLD, vt, iup) + np.interp(VT_HOLD, vt, idn))


def _window(vt, i, i0):
    """VT range around 0.6 V where |i - i0| <= 10% of i0."""
    vt = np.asarray(vt)
    ok = np.abs(np.asarray(i) - i0) <= 0.1 * abs(i0)
    k = int(np.argmin(np.abs(vt - VT_HOLD)))
    if not ok[k]:
        raise sl.BenchError("pump current at 0.6 V is outside its own window")
    lo = k
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    hi = k
    while hi < len(vt) - 1 and ok[hi + 1]:
        hi += 1
    return vt[lo], vt[hi]


def _pwl(edges, vdd, high=2e-9):
    """PWL of rising edges at `edges`, each high for `high`."""
    pts = [(0.0, 0.0)]
    for t in edges:
        pts += [(t, 0.0), (t + EDGE, vdd), (t + high, vdd), (t + high + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v}" for t, v in pts)


def _charge_deck(hdr, net, vdd, offsets, name):
    warm = 2
    ref = [(k + 1) * T_REF for k in range(warm + len(offsets))]
    div = [t + (0.0 if k < warm else offsets[k - warm] * 1e-12) for k, t in enumerate(ref)]
    tstop = ref[-1] + T_REF
    return f"""* detpump: charge per reference cycle, VT held at {VT_HOLD} V
.include {hdr}
.include {net}
{_pump_core(vdd)}VT VT 0 {VT_HOLD}
VREF REF 0 PWL({_pwl(ref, vdd)})
VDIV DIV 0 PWL({_pwl(div, vdd)})
XP REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD 0 pfd
XS UP UPB DN DNB VT DUMP IUP IDN VDD 0 cp_sw
.options method=trap
.control
set num_threads=1
tran 5p {tstop:.6e} 0 20p
wrdata {name}.dat i(VT)
.endc
.end
""", ref[warm:]


def _charges(wd, hdr, net, offsets, name):
    vdd = sl.corner()["vdd"]
    deck, starts = _charge_deck(hdr, net, vdd, offsets, name)
    sl.run(wd, name, deck)
    a = np.loadtxt(Path(wd) / f"{name}.dat")
    t, i = a[:, 0], a[:, 1]
    q = []
    for t0 in starts:
        # one reference cycle, from 1 ns before the edge (everything settled) to 9 ns after
        lo, hi = t0 - 1e-9, t0 - 1e-9 + T_REF
        m = (t >= lo) & (t <= hi)
        if m.sum() < 20:
            raise sl.BenchError(f"{name}: too few points in the cycle at {t0:.3e}")
        q.append(np.trapezoid(i[m], t[m]) if hasattr(np, "trapezoid") else np.trapz(i[m], t[m]))
    return np.array(q)


def _blind_deck(hdr, net, vdd, deltas):
    """Blocks of 6 ns: UP side (REF leads, DIV at +2 ns, REF again at +2 ns + d, both at
    +4 ns), then the DN side with REF and DIV swapped; first a block with simultaneous
    edges for the overlap."""
    blk = 6e-9
    ref, div = [1e-9], [1e-9]
    t = 1e-9 + blk
    ublocks, dblocks = [], []
    # each block closes with simultaneous edges at +4 ns, so it ends with both outputs low
    # whether or not the second leading edge was registered
    for d in deltas:
        ref += [t, t + 2e-9 + d * 1e-12, t + 4e-9]
        div += [t + 2e-9, t + 4e-9]
        ublocks.append(t)
        t += blk
    for d in deltas:
        div += [t, t + 2e-9 + d * 1e-12, t + 4e-9]
        ref += [t + 2e-9, t + 4e-9]
        dblocks.append(t)
        t += blk
    deck = f"""* detpump: overlap and blind time
.include {hdr}
.include {net}
{_supplies(vdd)}{_codes().format(v=vdd)}VREF REF 0 PWL({_pwl(ref, vdd, high=0.5e-9)})
VDIV DIV 0 PWL({_pwl(div, vdd, high=0.5e-9)})
XP REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD 0 pfd
XS UP UPB DN DNB VTX DUMPX IUPX IDNX VDD 0 cp_sw
VVTX VTX 0 {VT_HOLD}
VDMX DUMPX 0 {VT_HOLD}
VIUX IUPX 0 {VT_HOLD + 0.1}
VIDX IDNX 0 {VT_HOLD - 0.1}
.options method=trap
.control
set num_threads=1
tran 2p {t:.6e} 0 10p
wrdata blind.dat v(UP) v(DN)
.endc
.end
"""
    return deck, ublocks, dblocks


def _crossings(t, v, level, rising):
    s = np.sign(v - level)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def _blind(wd, hdr, net):
    vdd = sl.corner()["vdd"]
    deltas = list(np.arange(0.0, BLIND_MAX_PS + 0.5 * BLIND_STEP_PS, BLIND_STEP_PS))
    deck, ub, db = _blind_deck(hdr, net, vdd, deltas)
    sl.run(wd, "blind", deck)
    t, (up, dn) = sl.read_wrdata(Path(wd) / "blind.dat")
    h = vdd / 2
    # overlap, first block (edges at 1 ns)
    m = t < 3e-9
    ur, uf = _crossings(t[m], up[m], h, True), _crossings(t[m], up[m], h, False)
    dr, df = _crossings(t[m], dn[m], h, True), _crossings(t[m], dn[m], h, False)
    if not (len(ur) and len(uf) and len(dr) and len(df)):
        raise sl.BenchError("overlap: UP or DN did not pulse for simultaneous edges")
    overlap = min(uf[0], df[0]) - max(ur[0], dr[0])

    def first_ok(blocks, sig):
        ok = []
        for t0, d in zip(blocks, deltas):
            # registered: the output is still high 1.2 ns after the block's second leading
            # edge (a lost edge leaves a pulse of about the reset loop, ~0.5 ns at tt)
            ok.append(np.interp(t0 + 2e-9 + d * 1e-12 + 1.2e-9, t, sig) > h)
        ok = np.array(ok)
        if not ok[-1]:
            raise sl.BenchError(f"blind time above {BLIND_MAX_PS} ps")
        k = len(ok) - 1
        while k > 0 and ok[k - 1]:
            k -= 1
        return deltas[k]
    return overlap, max(first_ok(ub, up), first_ok(db, dn))


def dead_zone(offsets_ps, q, icp_a):
    """Widest interval around 0 where dQ/dt is below Icp / 2 (ps), slope list (A)."""
    x = np.asarray(offsets_ps) * 1e-12
    slope = np.diff(q) / np.diff(x)
    mid = 0.5 * (x[1:] + x[:-1])
    low = slope < 0.5 * icp_a
    # intervals touching 0: the slope segments whose span contains or borders 0
    k0 = int(np.argmin(np.abs(mid)))
    if not low[k0]:
        # also check the neighbour on the other side of 0
        if not (k0 + 1 < len(low) and low[k0 + 1] and mid[k0] < 0) and \
           not (k0 > 0 and low[k0 - 1] and mid[k0] > 0):
            return 0.0, slope
        k0 = k0 + 1 if mid[k0] < 0 else k0 - 1
    lo = hi = k0
    while lo > 0 and low[lo - 1]:
        lo -= 1
    while hi < len(low) - 1 and low[hi + 1]:
        hi += 1
    return (x[hi + 1] - x[lo]) * 1e12, slope


def gain_ratios(offsets_ps, q, icp_a):
    """(UP side, DN side): slope of charge against offset over GAIN_FIT_PS each side, / Icp."""
    x = np.asarray(offsets_ps)
    q = np.asarray(q)
    lo, hi = GAIN_FIT_PS
    out = []
    for sign in (1.0, -1.0):
        m = (sign * x >= lo - 1e-9) & (sign * x <= hi + 1e-9)
        if m.sum() < 3:
            raise sl.BenchError(f"gain fit: {m.sum()} points in {lo} to {hi} ps")
        slope = np.polyfit(x[m] * 1e-12, q[m], 1)[0]
        out.append(float(slope / icp_a))
    return out[0], out[1]


def main():
    t_start = time.time()
    c = sl.corner()
    wd = sl.workdir("detpump")
    hdr = sl.header(wd)
    net = cells_netlist(wd)
    n = int(round(2 * SPAN_PS / STEP_PS)) + 1
    offsets = list(np.linspace(-SPAN_PS, SPAN_PS, n))
    half = n // 2
    # two ngspice runs at a time at most
    with ThreadPoolExecutor(max_workers=sl.JOBS) as ex:
        fa = ex.submit(_charges, wd, hdr, net, offsets[:half + 1], "charge_a")
        fb = ex.submit(_charges, wd, hdr, net, offsets[half:], "charge_b")
        qa, qb = fa.result(), fb.result()
    with ThreadPoolExecutor(max_workers=sl.JOBS) as ex:
        fdc = ex.submit(_pump_dc, wd, hdr, net)
        fbl = ex.submit(_blind, wd, hdr, net)
        vt, ib, iup, idn, vb = fdc.result()
        overlap, blind = fbl.result()
    # the shared middle point is in both halves: keep one
    q = np.concatenate([qa, qb[1:]])
    i_up0 = float(np.interp(VT_HOLD, vt, iup))
    i_dn0 = float(np.interp(VT_HOLD, vt, idn))
    i_b0 = float(np.interp(VT_HOLD, vt, ib))
    icp_a = 0.5 * (i_up0 + i_dn0)
    lo_u, hi_u = _window(vt, iup, i_up0)
    lo_d, hi_d = _window(vt, idn, i_dn0)
    dz, slope = dead_zone(offsets, q, icp_a)
    ratio_up, ratio_dn = gain_ratios(offsets, q, icp_a)
    np.savetxt(Path(wd) / "charge.txt", np.column_stack([offsets, q]),
               header="offset_ps charge_C (DIV - REF; VT held at 0.6 V)")
    np.savetxt(Path(wd) / "pump_dc.txt", np.column_stack([vt, iup, idn, ib]),
               header="VT_V I_UP_A I_DN_A I_bleed_A")
    sl.figure("icp_ua", icp_a * 1e6)
    sl.figure("iup_ua", i_up0 * 1e6)
    sl.figure("idn_ua", i_dn0 * 1e6)
    sl.figure("bleed_ua", i_b0 * 1e6)
    sl.figure("bleed_pct", 100 * i_b0 / icp_a)
    sl.figure("window_lo_v", max(lo_u, lo_d))
    sl.figure("window_hi_v", min(hi_u, hi_d))
    sl.figure("vmid_v", vb["v(vmid)"])
    sl.figure("vcm_v", vb["v(vcm)"])
    sl.figure("dead_zone_ps", dz)
    sl.figure("gain_min_ua", float(slope.min()) * 1e6)
    sl.figure("gain_max_ua", float(slope.max()) * 1e6)
    sl.figure("gain_ratio_up", ratio_up)
    sl.figure("gain_ratio_dn", ratio_dn)
    sl.figure("q0_fc", float(np.interp(0.0, offsets, q)) * 1e15)
    sl.figure("overlap_ps", overlap * 1e12)
    sl.figure("blind_ps", blind)
    sl.figure("offset_step_ps", STEP_PS)
    sl.figure("run_s", time.time() - t_start)
    print(f"# corner {c['name']}: schematic (xschem/src or build/netlist), not extracted; "
          "spur_dbc not computed in this bench yet", flush=True)


if __name__ == "__main__":
    sl.main(main)
