"""detector: the drawn detector alone (signoff/pfd.toml, row detector_dead_zone).

Run: `signoff sim signoff/pfd.toml detector --corner tt` (the extracted netlist of the layout,
or the schematic with --schematic), or by hand: python3 bench/detector.py with SIGNOFF_CORNER
(default tt), which simulates build/netlist/pfd.spice (the schematic). Everything below is
simulated in this run, at the corner of the header; nothing is cached.

Deck: the detector (pfd) at the default reset-delay code 011, its four outputs loaded by the
gates of the pump's four steering switches (the sizes of cp_sw's MPV, MPD, MNV, MND: PMOS
27u ng=6, NMOS 13.5u ng=6), whose drains VT and DUMP are held at 0.6 V and whose sources are
fed through 2.8 kOhm from the rails (about Icp, 125 uA, when a switch conducts), so each gate
sees its real channel and overlap charge. REF and DIV reach the detector as in bench detpump:
each from a kit buffer (sg13g2_buf_2) driven by a source with 100 ps edges, with 10 fF of route
on its output. The offset DIV - REF is that of the two sources' edges (twin buffers).

One transient: a warm-up cycle at offset 0, NOISE_SHIFTS cycles at offset 0 moved in time
(the simulator's steps fall differently on each), then one 10 ns reference cycle per offset of
OFFSETS. In each cycle's window (1 ns before REF's source edge, 10 ns long) the width of UP and
of DN is their time above VDD / 2 (crossings interpolated), and d = width(UP) - width(DN).

Figures (printed as `name = value`):
- dead_zone_ps: the row's figure: around the offset where UP and DN are equally wide (d's zero
  crossing nearest offset 0, interpolated), the widest run of neighbouring grid intervals in
  which the slope of d against the offset is below 0.5 (0 when the interval holding that
  point is steeper). Taken on the 5 ps grid within +-30 ps (40, 60, 100 ps beyond), so a zone
  narrower than one 5 ps interval can pass unseen; the limit is 30 ps.
- The bench fails (no figure) when in any cycle UP or DN stays high over MAX_WIDTH_PS (2 ns):
  a stuck output leaves the widths without meaning.
- width_noise_ps: the spread (max - min) of d over the NOISE_SHIFTS identical cycles. It must
  stay below NOISE_GATE x the grid step (a slope moved by at most 0.25), or the dead zone is
  undecided and the bench fails.
- equal_offset_ps: the offset where UP and DN are equally wide.
- pulse_ps: the width of UP (= DN) there: the detector's minimum output pulse.
- slope_up, slope_dn: least-squares slope of d against the offset over 20 to 100 ps of REF
  leading (UP side) and of DIV leading (DN side); 1 for an ideal detector.
- offset_step_ps: the grid step the dead zone was taken on (5).
- cpu_s (spicelib): the CPU time of the bench and its ngspice run.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402
from detpump import STDCELL, T_REF, SRC_EDGE, pwl  # noqa: E402,F401

OFFSETS = [-100.0, -60.0, -40.0] + [float(x) for x in range(-30, 31, 5)] + [40.0, 60.0, 100.0]
NOISE_SHIFTS = [0.0, 5.3, 11.1]     # ps: identical cycles at offset 0, moved in time
STEP_PS = 5.0
NOISE_GATE = 0.25
SLOPE_LIMIT = 0.5                   # the row's slope: below it, the interval is dead
FIT_PS = (20.0, 100.0)
MAX_WIDTH_PS = 2000.0               # an output still high this long into a cycle is stuck
WARM = 1
C_ROUTE = "10f"
R_SRC = "2.8k"                      # rail to a switch pair's source: ~Icp at 0.35 V across
# No maximum step: with one (10 ps, or 2 ps) ngspice stopped with "timestep too small" on a
# DIV edge of the extracted netlist, with trap and with gear, while the schematic ran through;
# with the step left to ngspice's own control (reltol 1e-4) the same deck runs through
# (notes/pfd-bench-step.md). The widths' accuracy is checked in every run: width_noise_ps.
TRAN = "tran 5p {tstop:.6e}"
OPTIONS = ".options method=trap reltol=1e-4"


def plan(offsets, shifts, warm=WARM, period=T_REF):
    """Source edges and windows: `warm` cycles at offset 0, the shifted cycles at offset 0,
    then one cycle per offset. Returns (REF edges, DIV edges, window starts) in s; the first
    len(shifts) windows are the noise cycles."""
    ref, div, starts = [], [], []
    cycles = [(0.0, 0.0)] * warm + [(0.0, s) for s in shifts] + [(o, 0.0) for o in offsets]
    for k, (off, sh) in enumerate(cycles):
        t0 = (k + 1) * period + sh * 1e-12
        ref.append(t0)
        div.append(t0 + off * 1e-12)
        if k >= warm:
            starts.append((k + 1) * period - 1e-9)
    return ref, div, starts


def widths(t, v, level, starts, period=T_REF):
    """Time (s) that v spends above `level` in each window [s, s + period), with the crossings
    interpolated linearly. Raises on a record that is empty, not rising in time, or shorter
    than a window."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if len(t) < 2 or len(t) != len(v) or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise sl.BenchError("width: no record, unequal lengths or time not rising")
    out = []
    for s in starts:
        e = s + period
        if s < t[0] or e > t[-1]:
            raise sl.BenchError(f"width: window {s:.4e} to {e:.4e} outside the record")
        inside = (t > s) & (t < e)
        tt = np.concatenate(([s], t[inside], [e]))
        vv = np.concatenate(([np.interp(s, t, v)], v[inside], [np.interp(e, t, v)]))
        a = vv - level
        total = 0.0
        for k in range(len(tt) - 1):
            a0, a1, dt = a[k], a[k + 1], tt[k + 1] - tt[k]
            if a0 >= 0 and a1 >= 0:
                total += dt
            elif a0 >= 0 > a1:
                total += dt * a0 / (a0 - a1)
            elif a1 >= 0 > a0:
                total += dt * a1 / (a1 - a0)
        out.append(total)
    return np.array(out)


def check_returns(wu, wn, offsets, limit=MAX_WIDTH_PS):
    """Every cycle's UP and DN must fall again within `limit` ps (the widest healthy pulse is
    the largest offset plus the reset pulse, a few hundred ps): an output that stays high
    (a side set twice, or never reset) leaves the widths, and so the dead zone, without
    meaning, and the bench fails rather than print a figure for it."""
    bad = [(o, a, b) for o, a, b in zip(offsets, wu, wn) if not (a <= limit and b <= limit)]
    if bad:
        o, a, b = bad[0]
        raise sl.BenchError(f"detector output stuck: at offset {o:+g} ps UP is high {a:.0f} ps "
                            f"and DN {b:.0f} ps of the cycle ({len(bad)} of {len(offsets)} "
                            f"cycles over {limit:g} ps)")


def equal_point(x, d):
    """Offset where d crosses zero (interpolated), the crossing nearest offset 0. Raises when
    d is never zero and never changes sign over the grid."""
    x = np.asarray(x, float)
    d = np.asarray(d, float)
    if len(x) != len(d) or len(x) < 2 or np.any(np.diff(x) <= 0):
        raise sl.BenchError("equal point: offsets and widths differ in length or do not rise")
    zeros = [x[k] for k in range(len(x)) if d[k] == 0]
    for k in range(len(x) - 1):
        if d[k] * d[k + 1] < 0:
            zeros.append(x[k] + (x[k + 1] - x[k]) * d[k] / (d[k] - d[k + 1]))
    if not zeros:
        raise sl.BenchError("UP and DN are never equally wide over the offsets swept")
    return min(zeros, key=abs)


def dead_zone(x, d, x0, limit=SLOPE_LIMIT):
    """Widest run (ps) of neighbouring intervals with slope below `limit` around x0 (the
    equal point), and the slopes. 0 when every interval holding x0 is steeper."""
    x = np.asarray(x, float)
    d = np.asarray(d, float)
    if len(x) != len(d) or len(x) < 3 or np.any(np.diff(x) <= 0):
        raise sl.BenchError("dead zone: offsets and widths differ in length, too few, or not rising")
    slope = np.diff(d) / np.diff(x)
    hold = [k for k in range(len(slope)) if x[k] <= x0 <= x[k + 1]]
    if not hold:
        raise sl.BenchError(f"dead zone: the equal point {x0:g} lies outside the grid")
    low = slope < limit
    zone = [k for k in hold if low[k]]
    if not zone:
        return 0.0, slope
    lo, hi = min(zone), max(zone)
    while lo > 0 and low[lo - 1]:
        lo -= 1
    while hi < len(slope) - 1 and low[hi + 1]:
        hi += 1
    return float(x[hi + 1] - x[lo]), slope


def fit_slope(x, d, lo, hi):
    """Least-squares slope of d against x over lo <= |x| <= hi on the side of lo's sign
    (lo, hi > 0: x in [lo, hi]; lo, hi < 0: x in [hi, lo]). Needs two points."""
    x = np.asarray(x, float)
    d = np.asarray(d, float)
    a, b = sorted((lo, hi))
    keep = (x >= a) & (x <= b)
    if keep.sum() < 2:
        raise sl.BenchError(f"slope fit: fewer than two offsets in {a:g} to {b:g} ps")
    return float(np.polyfit(x[keep], d[keep], 1)[0])


def _deck(hdr, net, vdd, ref, div, tstop):
    return f"""* detector: UP and DN widths against DIV - REF, default code 011
.include {hdr}
.include {net}
.include {STDCELL}
VDD VDD 0 {vdd}
VDL2 DLY2 0 0
VDL1 DLY1 0 {vdd}
VDL0 DLY0 0 {vdd}
VREFS REFS 0 PWL({pwl(ref, vdd, 2e-9, SRC_EDGE)})
VDIVS DIVS 0 PWL({pwl(div, vdd, 2e-9, SRC_EDGE)})
XDRR REF REFS VDD 0 sg13g2_buf_2
XDRD DIV DIVS VDD 0 sg13g2_buf_2
CRREF REF 0 {C_ROUTE}
CRDIV DIV 0 {C_ROUTE}
XP REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD 0 pfd
* the pump's steering switches (cp_sw's MPV, MPD, MNV, MND): the outputs' gate load
XMPV VT UPB IUP VDD sg13_lv_pmos w=27u l=0.13u ng=6 m=1
XMPD DUMP UP IUP VDD sg13_lv_pmos w=27u l=0.13u ng=6 m=1
XMNV VT DN IDN 0 sg13_lv_nmos w=13.5u l=0.13u ng=6 m=1
XMND DUMP DNB IDN 0 sg13_lv_nmos w=13.5u l=0.13u ng=6 m=1
VVT VT 0 0.6
VDUMP DUMP 0 0.6
RIUP VDD IUP {R_SRC}
RIDN IDN 0 {R_SRC}
.nodeset v(xp.su)={vdd} v(xp.sd)={vdd}
{OPTIONS}
.control
set num_threads=1
set numdgt=12
{TRAN.format(tstop=tstop)}
wrdata widths.dat v(up) v(dn)
.endc
.end
"""


def main():
    wd = sl.workdir("detector")
    hdr = sl.header(wd)
    net = sl.netlist(wd, ["pfd"])
    vdd = sl.corner()["vdd"]
    ref, div, starts = plan(OFFSETS, NOISE_SHIFTS)
    tstop = starts[-1] + T_REF + 0.1e-9
    sl.run(wd, "widths", _deck(hdr, net, vdd, ref, div, tstop))
    t, (up, dn) = sl.read_wrdata(Path(wd) / "widths.dat")
    wu = widths(t, up, vdd / 2, starts) * 1e12
    wn = widths(t, dn, vdd / 2, starts) * 1e12
    d = wu - wn
    n = len(NOISE_SHIFTS)
    noise = float(d[:n].max() - d[:n].min())
    x = np.array(OFFSETS)
    dd, uu = d[n:], wu[n:]
    for o, a, b in zip(x, uu, wn[n:]):
        print(f"# offset {o:+6.1f} ps: UP {a:8.2f} ps, DN {b:8.2f} ps", flush=True)
    check_returns(wu, wn, [0.0] * n + list(x))
    sl.figure("width_noise_ps", noise, "{:.3f}")
    if noise > NOISE_GATE * STEP_PS:
        raise sl.BenchError(f"dead zone undecided: width noise {noise:.3f} ps over "
                            f"{NOISE_GATE * STEP_PS:.2f} ps ({NOISE_GATE} x the {STEP_PS:g} ps grid)")
    x0 = equal_point(x, dd)
    dz, slope = dead_zone(x, dd, x0)
    sl.figure("equal_offset_ps", x0, "{:.2f}")
    sl.figure("pulse_ps", float(np.interp(x0, x, uu)), "{:.1f}")
    sl.figure("slope_up", fit_slope(x, dd, FIT_PS[0], FIT_PS[1]), "{:.4f}")
    sl.figure("slope_dn", fit_slope(x, dd, -FIT_PS[0], -FIT_PS[1]), "{:.4f}")
    sl.figure("offset_step_ps", STEP_PS, "{:g}")
    print("# slopes between neighbouring offsets: " +
          " ".join(f"{s:.3f}" for s in slope), flush=True)
    sl.figure("dead_zone_ps", dz, "{:g}")


if __name__ == "__main__":
    sl.main(main)
