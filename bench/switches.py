"""switches: the pump switches' own dead zone (configuration signoff/cp_sw.toml, cell cp_sw).

Run: signoff sim signoff/cp_sw.toml switches --corner tt, or by hand
SIGNOFF_CORNER=tt python3 bench/switches.py (the schematic's netlist build/netlist/cp_sw.spice;
SIGNOFF_NETLIST=build/extracted/cp_sw.spice for the extracted one, from `signoff extract`).
Everything below is simulated in this run, at the corner of the header; nothing is cached.

The switches under test come from $SIGNOFF_NETLIST (under signoff the extracted cp_sw, with
its wiring capacitance). Around them, from the schematic netlists of `make netlist`
(build/netlist/*.spice): the pump's own sources (cp_core, with bias and the filter's replica
resistor for its reference, TRIM 1000, RCODE 1000), and the detector (pfd, DLY 011), whose
output drivers drive the four gates, fed from REF and DIV through twin kit buffers
(sg13g2_buf_2) from sources with 100 ps edges, as in bench detpump: the gates see the
detector's own edges and the source impedance of its drivers. The level's route loads
(spice/cp.spice: 4 fF on each gate, 10 fF on IUP, IDN and DUMP) are added here.

Charge: the switches' VT pin is held at 0.6 V by a source of its own, whose current is
integrated in the simulation (1 mV = 1 fC); cp_core's VT pin (its bleed and its dump buffer's
input) is held at the same 0.6 V by another source, so the charge is the switches' alone:
the bleed, a sink beside the switches, moves the loop's point of zero charge to ~0.5 ns of
lead, where both switches conduct fully, and would leave nothing of the switches to judge.

Per reference cycle (a 10 ns window from 1 ns before the cycle's edge): the net charge into VT
through the switches, and the widths of UP and DN (time above VDD/2, read from the gate
waveforms). The cycles: one warm-up cycle, NOISE_SHIFTS identical cycles at offset 0 moved in
time, then one cycle for each DIV - REF offset in OFFSETS. Settings as bench detpump's charge
decks: trap, reltol 1e-4, steps of at most 50 ps.

Figures (printed as `name = value`):
- icp_ua: Icp, mean of the UP source into VT and the DN sink out of it (switches held by
  sources on their gates, VT = 0.6 V, TRIM 1000), each without the bleed.
- dead_zone_ps: with x = UP's width less DN's width in each cycle and q its net charge: the
  widest interval of x around x0, the x of zero net charge, in which the slope of q against x
  between neighbouring cycles is below Icp / 2 (the row switch_dead_zone of
  signoff/cp_sw.limits.toml). The slopes are taken on the finest sub-grid of the offsets
  (5, 10, 20 ps) whose smallest x step keeps charge_noise_fc <= NOISE_GATE x Icp x step; a
  zero on a grid coarser than 10 ps, or no such grid, is a bench error (undecided).
- zero_x_ps: x0. zero_offset_ps: the DIV - REF offset of zero net charge.
- charge_noise_fc: the spread (max - min) of the net charge of the identical cycles.
- offset_step_ps: the step of the offset grid the dead zone was taken on.
- slope_up, slope_dn: least-squares slope of q against x over Icp, for x from x0 + 20 to
  x0 + 60 ps (UP wider) and from x0 - 60 to x0 - 20 ps (DN wider).
- width_min_ps: the narrower of UP and DN at offset 0 (the detector's overlap pulse).
- run_s: wall time; cpu_s the CPU time of the bench and every ngspice it ran.
"""
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

OTHER_CELLS = ["pfd", "cp_core", "lpf", "bias"]   # schematic netlists around the switches
STDCELL = f"{sl.PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OFFSETS = [float(x) for x in range(-50, 121, 5)]  # DIV - REF, ps: the zero-charge point sat at
                                                   # +38 ps of offset (x0 +28 ps) at tt, schematic
NOISE_SHIFTS = [0.0, 5.3, 11.1, 17.3]              # ps: identical cycles moved in time
GRID_STEPS = [5.0, 10.0, 20.0]                     # offset grids, finest first
DZ_RESOLVE_PS = 10.0          # coarsest offset grid on which a dead zone of 0 is believed
NOISE_GATE = 0.25             # noise may move a slope by at most this share of Icp
SLOPE_FIT_PS = (20.0, 60.0)   # |x - x0| range of the slope fits
T_REF = 10e-9
VT_HOLD = 0.6
SRC_EDGE = 100e-12
C_ROUTE = "10f"               # REF and DIV, buffer to detector
WARM = 1
TRAN = "tran 2p {tstop:.6e} 0 50p"
OPTIONS = ".options method=trap reltol=1e-4"
ROUTE = ("* route loads of the level (spice/cp.spice): detector to switches, sources to switches\n"
         "CWUP UP 0 4f\nCWUPB UPB 0 4f\nCWDN DN 0 4f\nCWDNB DNB 0 4f\n"
         "CWIUP IUP 0 10f\nCWIDN IDN 0 10f\nCWDUMP DUMP 0 10f\n")


# ---------------------------------------------------------------- netlists
def others(wd):
    """The schematic netlists of the cells around the switches, joined in wd."""
    parts = []
    for c in OTHER_CELLS:
        f = sl.ROOT / "build" / "netlist" / f"{c}.spice"
        if not f.exists():
            raise sl.BenchError(f"{f} is missing: run make netlist")
        text = f.read_text()
        if ".subckt cp_sw " in text.lower():
            raise sl.BenchError(f"{f} holds cp_sw: the switches must come from one netlist")
        parts.append(text)
    p = Path(wd) / "others.spice"
    p.write_text("\n".join(parts))
    return str(p)


def switches_netlist(wd):
    net = sl.netlist(wd, ["cp_sw"])
    text = Path(net).read_text().lower()
    if ".subckt cp_sw " not in text:
        raise sl.BenchError(f"{net} has no cp_sw")
    return net


# ---------------------------------------------------------------- deck parts
def _pump(vdd, vcc):
    """Supplies, codes, bias, the replica resistor (in lpf) and cp_core; cp_core's VT held."""
    return (f"VDD VDD 0 {vdd}\nVCC VCC 0 {vcc}\nVEN EN 0 {vdd}\n"
            f"VTR3 TRIM3 0 {vdd}\nVTR2 TRIM2 0 0\nVTR1 TRIM1 0 0\nVTR0 TRIM0 0 0\n"
            f"VRC3 RC3 0 {vdd}\nVRC2 RC2 0 0\nVRC1 RC1 0 0\nVRC0 RC0 0 0\n"
            f"VDL2 DLY2 0 0\nVDL1 DLY1 0 {vdd}\nVDL0 DLY0 0 {vdd}\nVPRE PRESET 0 0\n"
            "XB EN ITR ITC ITB VMID VCM VDD VCC 0 bias\n"
            f"XL VTF RC3 RC2 RC1 RC0 RREP VDD 0 VTRF lpf\nVTF VTF 0 {VT_HOLD}\n"
            "XC VMID RREP TRIM3 TRIM2 TRIM1 TRIM0 PRESET VTC DUMP IUP IDN VDD 0 cp_core\n"
            f"VTC VTC 0 {VT_HOLD}\n")


def pwl(edges, vdd, high=2e-9, edge=SRC_EDGE):
    """PWL text of rising edges at `edges` (s), each high for `high`, ramps of `edge`."""
    pts = [(0.0, 0.0)]
    for t in edges:
        pts += [(t, 0.0), (t + edge, vdd), (t + high, vdd), (t + high + edge, 0.0)]
    ts = [p[0] for p in pts]
    if any(b <= a for a, b in zip(ts[1:], ts[2:])):
        raise sl.BenchError("PWL: edges overlap")
    return " ".join(f"{t:.6e} {v}" for t, v in pts)


def cycle_plan(offsets, shifts):
    """Source edges: WARM cycles at offset 0, the shifted noise cycles at offset 0, then one
    cycle per offset. Returns (REF edges, DIV edges, window starts of the measured cycles)."""
    ref, div, starts = [], [], []
    plan = [(0.0, 0.0)] * WARM + [(0.0, s) for s in shifts] + [(o, 0.0) for o in offsets]
    for k, (off, sh) in enumerate(plan):
        t0 = (k + 1) * T_REF
        ref.append(t0 + sh * 1e-12)
        div.append(t0 + (sh + off) * 1e-12)
        if k >= WARM:
            starts.append(t0 - 1e-9)
    return ref, div, starts


def charge_deck(hdr, sw, oth, vdd, vcc, offsets, shifts, name):
    ref, div, starts = cycle_plan(offsets, shifts)
    tstop = starts[-1] + T_REF + 0.1e-9
    deck = f"""* switches: charge through the switches per reference cycle, VT held at {VT_HOLD} V
.include {hdr}
.include {sw}
.include {oth}
.include {STDCELL}
{_pump(vdd, vcc)}VT VT 0 {VT_HOLD}
* the switches' VT current integrated in the simulation: 1 mV on QI is 1 fC into VT
FQ 0 QI VT 1
CQ QI 0 1p
.ic v(qi)=0
VREFS REFS 0 PWL({pwl(ref, vdd)})
VDIVS DIVS 0 PWL({pwl(div, vdd)})
XDRR REF REFS VDD 0 sg13g2_buf_2
XDRD DIV DIVS VDD 0 sg13g2_buf_2
CRREF REF 0 {C_ROUTE}
CRDIV DIV 0 {C_ROUTE}
XP REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD 0 pfd
.nodeset v(xp.su)={vdd} v(xp.sd)={vdd}
XS UP UPB DN DNB VT DUMP IUP IDN VDD 0 cp_sw
{ROUTE}{OPTIONS}
.control
set num_threads=1
set numdgt=12
{TRAN.format(tstop=tstop)}
wrdata {name}.dat v(qi) v(up) v(dn)
.endc
.end
"""
    return deck, starts


def op_deck(hdr, sw, oth, vdd, vcc):
    return f"""* switches: pump currents through the switches at VT = {VT_HOLD} V, gates held
.include {hdr}
.include {sw}
.include {oth}
{_pump(vdd, vcc)}VT VT 0 {VT_HOLD}
XS UPG UPBG DNG DNBG VT DUMP IUP IDN VDD 0 cp_sw
VUPG UPG 0 0
VUPBG UPBG 0 {vdd}
VDNG DNG 0 0
VDNBG DNBG 0 {vdd}
.control
set num_threads=1
set numdgt=12
op
let i_off = i(VT)
print i_off
alter VUPG {vdd}
alter VUPBG 0
op
let i_upon = i(VT)
print i_upon
alter VUPG 0
alter VUPBG {vdd}
alter VDNG {vdd}
alter VDNBG 0
op
let i_dnon = i(VT)
print i_dnon
.endc
.end
"""


# ---------------------------------------------------------------- measurements
def window_charges(t, qv, starts, period=T_REF):
    """Net charge (C) of each window [s, s + period) from the integrator's voltage qv (V,
    1 V = 1 pC), read by interpolation at the window edges."""
    t = np.asarray(t, float)
    qv = np.asarray(qv, float)
    if len(t) < 2 or len(t) != len(qv) or np.any(np.diff(t) < 0):
        raise sl.BenchError("charge record: no data or time not increasing")
    out = []
    for s in starts:
        e = s + period
        if s < t[0] or e > t[-1]:
            raise sl.BenchError(f"charge record: window {s:.4e} to {e:.4e} outside the run")
        out.append((np.interp(e, t, qv) - np.interp(s, t, qv)) * 1e-12)
    return np.array(out)


def time_above(t, v, level, starts, period=T_REF):
    """Time (s) that v spends above level in each window [s, s + period), with the crossings
    placed by linear interpolation (a pulse's width; zero when it did not pulse)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if len(t) < 2 or len(t) != len(v) or np.any(np.diff(t) < 0) or not np.all(np.isfinite(v)):
        raise sl.BenchError("gate record: no data, time not increasing or a value not finite")
    out = []
    for s in starts:
        e = s + period
        if s < t[0] or e > t[-1]:
            raise sl.BenchError(f"gate record: window {s:.4e} to {e:.4e} outside the run")
        m = (t > s) & (t < e)
        tt = np.concatenate([[s], t[m], [e]])
        vv = np.concatenate([[np.interp(s, t, v)], v[m], [np.interp(e, t, v)]]) - level
        total = 0.0
        for k in range(len(tt) - 1):
            a, b, dt = vv[k], vv[k + 1], tt[k + 1] - tt[k]
            if a >= 0 and b >= 0:
                total += dt
            elif a > 0 or b > 0:          # one crossing inside the step
                total += dt * max(a, b) / (abs(a) + abs(b))
        out.append(total)
    return np.array(out)


def charge_noise(q):
    """Spread (max - min, C) of the charges of identical cycles; needs at least 3."""
    q = np.asarray(q, float)
    if len(q) < 3 or not np.all(np.isfinite(q)):
        raise sl.BenchError("charge noise: fewer than 3 cycles or a non-finite charge")
    return float(q.max() - q.min())


def zero_crossing(x, q):
    """x where q, taken in order of x, first changes sign from negative to positive (linear
    interpolation between the two neighbours; a point exactly at zero is the answer). Raises
    when q does not cross zero upward within the sweep."""
    x = np.asarray(x, float)
    q = np.asarray(q, float)
    if len(x) != len(q) or len(x) < 2 or not np.all(np.isfinite(q)) or \
            not np.all(np.isfinite(x)):
        raise sl.BenchError("zero crossing: x and q differ in length, too few or not finite")
    o = np.argsort(x, kind="stable")
    x, q = x[o], q[o]
    for k in range(len(x) - 1):
        if q[k] == 0.0:
            return float(x[k])
        if q[k] < 0.0 < q[k + 1]:
            return float(x[k] + (x[k + 1] - x[k]) * (-q[k]) / (q[k + 1] - q[k]))
    if q[-1] == 0.0:
        return float(x[-1])
    raise sl.BenchError("zero crossing: the net charge does not rise through zero in the sweep")


def dead_zone_about(x, q, icp_a, x0):
    """Widest interval of x around x0 in which the slope of q against x (between neighbours,
    in order of x) is below Icp / 2; returns (width in x's unit, slopes in A for x in ps).
    The zone starts from the interval(s) that hold x0 (both, where x0 is a point) and grows
    outward while the slope stays below Icp / 2."""
    x = np.asarray(x, float)
    q = np.asarray(q, float)
    if len(x) != len(q) or len(x) < 3:
        raise sl.BenchError("dead zone: x and q differ in length or are too few")
    if icp_a <= 0 or not np.all(np.isfinite(q)) or not np.all(np.isfinite(x)):
        raise sl.BenchError("dead zone: Icp not positive or a value not finite")
    o = np.argsort(x, kind="stable")
    x, q = x[o], q[o]
    if np.any(np.diff(x) <= 0):
        raise sl.BenchError("dead zone: two cycles with the same width difference")
    if not x[0] <= x0 <= x[-1]:
        raise sl.BenchError("dead zone: the zero-charge point lies outside the sweep")
    slope = np.diff(q) / (np.diff(x) * 1e-12)
    low = slope < 0.5 * icp_a
    seeds = [k for k in range(len(slope)) if x[k] <= x0 <= x[k + 1] and low[k]]
    if not seeds:
        return 0.0, slope
    lo, hi = min(seeds), max(seeds)
    while lo > 0 and low[lo - 1]:
        lo -= 1
    while hi < len(low) - 1 and low[hi + 1]:
        hi += 1
    return float(x[hi + 1] - x[lo]), slope


def subgrid(offsets, step):
    """Indices of the offsets that are whole multiples of step (0 among them)."""
    return [k for k, v in enumerate(offsets) if abs(v / step - round(v / step)) < 1e-9]


def dead_zone_on_grid(offsets, x, q, icp_a, noise_c, steps=GRID_STEPS,
                      resolve=DZ_RESOLVE_PS, gate=NOISE_GATE):
    """(dead zone ps, offset step ps, x0 ps, slopes A) on the finest offset sub-grid whose
    smallest x step keeps the noise under gate x Icp x step. A grid coarser than `resolve`
    decides only a dead zone it finds; a zero there, or no allowed grid, raises."""
    if icp_a <= 0 or not math.isfinite(noise_c) or noise_c < 0:
        raise sl.BenchError("dead zone grid: Icp not positive or the noise not finite")
    offsets = list(offsets)
    x = np.asarray(x, float)
    q = np.asarray(q, float)
    x0 = zero_crossing(x, q)
    for step in steps:
        keep = subgrid(offsets, step)
        if len(keep) < 3:
            continue
        xs = np.sort(x[keep])
        dx = float(np.min(np.diff(xs)))
        if dx <= 0 or noise_c > gate * icp_a * dx * 1e-12:
            continue
        dz, slope = dead_zone_about(x[keep], q[keep], icp_a, x0)
        if step <= resolve or dz > 0:
            return dz, step, x0, slope
        break
    raise sl.BenchError(f"dead zone undecided: charge noise {noise_c * 1e15:.3f} fC allows no "
                        "offset grid that resolves it")


def slope_ratios(x, q, icp_a, x0, fit=SLOPE_FIT_PS):
    """(UP wider, DN wider): least-squares slope of q against x (ps) over x0 + fit and
    x0 - fit, over Icp."""
    x = np.asarray(x, float)
    q = np.asarray(q, float)
    if len(x) != len(q) or icp_a <= 0:
        raise sl.BenchError("slope fit: x and q differ in length or Icp <= 0")
    out = []
    for sign in (1.0, -1.0):
        d = sign * (x - x0)
        m = (d >= fit[0]) & (d <= fit[1])
        if m.sum() < 3:
            raise sl.BenchError(f"slope fit: {int(m.sum())} points {fit} ps from x0")
        out.append(float(np.polyfit(x[m] * 1e-12, q[m], 1)[0] / icp_a))
    return out[0], out[1]


# ---------------------------------------------------------------- main
def main():
    t_start = time.time()
    c = sl.corner()
    vdd, vcc = c["vdd"], c["vcc"]
    wd = sl.workdir("switches")
    hdr = sl.header(wd)
    sw = switches_netlist(wd)
    oth = others(wd)
    out = sl.run(wd, "pump_op", op_deck(hdr, sw, oth, vdd, vcc))
    v = sl.measures(out, ["i_off", "i_upon", "i_dnon"])
    i_up, i_dn = v["i_upon"] - v["i_off"], -(v["i_dnon"] - v["i_off"])
    if not (i_up > 0 and i_dn > 0):
        raise sl.BenchError(f"pump currents not positive: UP {i_up:.3g} A, DN {i_dn:.3g} A")
    icp_a = 0.5 * (i_up + i_dn)
    deck, starts = charge_deck(hdr, sw, oth, vdd, vcc, OFFSETS, NOISE_SHIFTS, "charge")
    sl.run(wd, "charge", deck)
    t, (qv, up, dn) = sl.read_wrdata(Path(wd) / "charge.dat")
    q_all = window_charges(t, qv, starts)
    w_up = time_above(t, up, vdd / 2, starts)
    w_dn = time_above(t, dn, vdd / 2, starts)
    n = len(NOISE_SHIFTS)
    noise = charge_noise(q_all[:n])
    q = q_all[n:]
    x = (w_up[n:] - w_dn[n:]) * 1e12
    dz, step, x0, _ = dead_zone_on_grid(OFFSETS, x, q, icp_a, noise)
    k0 = OFFSETS.index(0.0)
    np.savetxt(Path(wd) / "charge.txt",
               np.column_stack([OFFSETS, w_up[n:] * 1e12, w_dn[n:] * 1e12, x, q * 1e15]),
               header="offset_ps width_up_ps width_dn_ps x_ps charge_fC (switches' VT pin)")
    sl.figure("icp_ua", icp_a * 1e6)
    sl.figure("dead_zone_ps", dz)
    sl.figure("zero_x_ps", x0)
    o = np.argsort(x)
    sl.figure("zero_offset_ps", float(np.interp(x0, x[o], np.asarray(OFFSETS)[o])))
    sl.figure("charge_noise_fc", noise * 1e15)
    sl.figure("offset_step_ps", step)
    sl.figure("width_min_ps", min(w_up[n + k0], w_dn[n + k0]) * 1e12)
    # the slopes come last: a sweep that leaves too few points beside x0 for them is still
    # a bench error, after the dead zone has been printed
    s_up, s_dn = slope_ratios(x, q, icp_a, x0)
    sl.figure("slope_up", s_up)
    sl.figure("slope_dn", s_dn)
    sl.figure("run_s", time.time() - t_start)
    print(f"# corner {c['name']}: switches from {sw}; cp_core, bias, lpf and pfd from the "
          "schematic netlists; per-cycle figures in charge.txt", flush=True)


if __name__ == "__main__":
    sl.main(main)
