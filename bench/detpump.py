"""detpump: detector-pump bench (cells pfd, cp_sw, cp_core, lpf, bias; vco_cell and ef for
the ring's gain).

Run: python3 bench/detpump.py (SIGNOFF_CORNER=tt by default), or through signoff
(`signoff sim signoff/sculptspread.toml detpump --corner tt`). Everything below is simulated in
this run, at the corner of the header; nothing is cached. Every figure is from the netlists the
run reads (schematic until the detector and switches are extracted).

In the held-VT charge decks and the blind deck, REF and DIV reach the detector each from a
kit cell (sg13g2_buf_2, the kit's own transistors) driven by a source with 100 ps edges, with
10 fF of route on its output, so the detector sees the edges and the source impedance of a
real gate; the offset DIV - REF is that of the two sources' edges (the two buffers are
twins). The filter-loaded and spur decks drive them as the IP's loop does (below).

Every transient but the cold start stores only the nodes its figures read (ngspice's save;
the solution is the same). Charge decks (the dead zone's): the pump drives VT held at 0.6 V
by a source; the source's current is integrated inside the simulation (a current-controlled
source into a 1 pF capacitor, so 1 mV is 1 fC, each step integrated by the same method as
the circuit), and a cycle's net charge is the integral over one 10 ns window from 1 ns
before the cycle's reference edge. Settings: trap, reltol 1e-4, steps of at most 50 ps
(notes/pump-charge-accuracy.md: in scratch decks, steps of 20 ps gave the same slopes within
0.02 fC a 10 ps interval, and the default reltol moved them by 0.4 fC). The loop's own
figures of the pump come from a second kind of deck, with VT on the real filter and the
ring's tuning-port load, the current through an ammeter (filter_pump): in each pulse VT
jumps by about Icp t / C2, which a held VT hides; and REF and DIV come as the loop has them,
REF a stiff 20 ps ramp and DIV the divider's own slow edge (its last cell with DIV's loads in
the IP, recorded in a short deck and replayed), since the detector's zero moves with the two
inputs' edges (notes/pump-on-filter.md).
Every deck with the detector gives Newton the idle state as its start (.nodeset of the storage
nodes SU and SD at VDD; the operating point is still solved).

Cold start: the charge decks' circuit, instance for instance, runs first from every node at 0
(uic) with VDD, VCC, EN and the code inputs ramped in 1 ns, REF and DIV low, VT held at 0.6 V,
to T_START (3 us). Its last time point gives every other node of the charge decks a .nodeset
(Newton's start; the operating point is still solved, and the integrator QI starts at 0), and
a charge deck whose operating point came from ngspice's transient op (Newton, gmin and source
stepping all failed) is a bench error: such a state is not a DC solution, and its first
cycles carried 12.5 fC of start-up charge in a mismatch sample of the CI of 7b2ba50 (dead zone
undecided; notes/pump-sample-start.md).

Figures (printed as `name = value`):
- icp_ua, iup_ua, idn_ua, bleed_ua, bleed_pct: DC, VT = 0.6 V, switches held, TRIM = 1000,
  RCODE = 1000 (I_UP the UP source into VT, I_DN the DN sink, each without the bleed).
- window_lo_v, window_hi_v: VT range where I_UP and I_DN both stay within 10% of their value
  at 0.6 V (the osc bench's definition of the pump's window).
- iup_top_ua, idn_top_ua: the same at the trim top (TRIM = 1111), VT = 0.6 V;
  iup_top_min_pct, idn_top_min_pct: at the trim top, the worst drop below the 0.6 V value
  over VT 0.25 to 0.95 V, in percent (the switches' and sources' headroom).
- vmid_v, vcm_v: the bias cell's outputs.
- dead_zone_ps: net charge per reference cycle against DIV - REF on the grid OFFSETS (5 ps
  steps within +-30 ps; 40, 60 and 100 ps beyond); the widest interval around 0 where the
  slope of charge against offset is below Icp / 2. The grid must be above the charge noise:
  the dead zone is taken on the finest of the 5, 10, 20 and 100 ps sub-grids whose step keeps
  charge_noise_fc <= Icp x step / 4 (the noise moves no slope by more than Icp / 4); a grid
  coarser than 10 ps decides only a dead zone it finds, so a zero there, or no such grid, is a
  bench error (undecided).
- charge_noise_fc: the spread (max - min) of the net charge of NOISE_SHIFTS cycles that are
  identical but for their place in time (both edges moved together by 0 to 17 ps, so the
  simulator's steps fall differently on each), offset 0, right after one warm-up cycle (so a
  first cycle not yet settled shows here too).
- offset_step_ps: the step of the grid the dead zone was taken on (5 ps unless the noise
  forbids it).
- gain_min_ua, gain_max_ua: the smallest and largest slope between neighbouring grid points.
- gain_ratio_up, gain_ratio_dn: the least-squares slope of charge against offset over
  GAIN_FIT_PS (20 to 100 ps) of REF leading (UP side) and of DIV leading (DN side), over Icp.
- q0_fc: the net charge at offset 0 (bleed included).
- lock_offset_ps: the offset where the net charge into VT held at 0.6 V is zero (straight
  line through the charge at LOCK_FIT_PS, 350 and 650 ps): the held deck's zero, printed for
  comparison with zero_offset_ps; not found when the charge does not rise with the offset or
  the zero lies outside one reference period.
- zero_offset_ps, icp_eff_ua, icp_eff_lo_ua, icp_eff_hi_ua: the pump with VT on its real
  filter (filter_pump, design review W1) and REF and DIV as the loop drives them (REF in
  REF_EDGE ramps, DIV the recorded edge of the divider's last cell; the offset is DIV's 50%
  crossing less REF's): the offset where the net charge per cycle into the filter is zero
  (bleed included), where the loop settles, and the slope of charge against offset there,
  from a parabola through seven offsets of 250 to 850 ps, with the straight-line slopes of
  the offsets below and above the zero; icp_eff_ratio: icp_eff over the DC I_UP
  at 0.6 V; filter_vt_min_v, filter_vt_max_v: VT's range at the cycles' window starts (the
  filter is free, so VT drifts with the net charge); filter_settle_fc: the largest difference
  between an offset's measured (third) cycle and the one before it; filter_fit_rms_fc: the
  parabola's rms residual; filter_found: 1 when these were measured, 0 when the charge has
  no zero inside the offsets or a slope outside 0.5 to 2 x the DC I_UP (a line says which;
  the spur is then not measured either). The model's pump (bench model) takes its gain and
  bleed from this deck; the held-VT decks stay for the dead zone.
- div_edge_10_50_ps, div_edge_50_90_ps, div_edge_points: DIV's rising edge as the
  filter-loaded and spur decks replay it (div_edge: the divider's last cell, div23_tspc, with
  DIV's loads in the levels: p_latch, cell 3's modulus input, the detector, the wires CW9 and
  Cw_div), its 10-50% and 50-90% times and the points it is replayed with.
- overlap_ps: time UP and DN are both above VDD/2 for simultaneous edges.
- blind_ps: after the lagging edge, the shortest delay at which a new edge of the leading
  input is still registered (its output still high 0.8 ns later), worst of the UP and DN
  sides; searched on a 50 ps grid from 0 to 400 ps, then in 10 ps steps inside the bracket
  (so the figure is at most 10 ps above the true one). Inputs are high for 1 ns in this deck;
  the leading input is low for 0.9 ns or more before its second edge.
- kv_band, kv_mhz_v: the ring's gain from the same run (spice/ring.spice through
  bench/osc.py's measure, cells vco_cell and ef): the band nearest the 2.96 GHz carrier at
  VT 0.6 V (band 5 timed at 0.6 V and the band plan's f = F0 / (1 + 0.0455 b) fitted to it),
  then Kv = (f(0.65 V) - f(0.55 V)) / 0.1 V in that band.
- ring_cvt_pf: the ring's tuning-port capacitance at VT 0.6 V (ring_cvt: the small-signal
  deck of model/fit.py, the four stages' varactors at the ring's balanced operating point).
- ripple_uv: the amplitude of the fref component of VTR (the ring's tuning node, after R3 C3)
  with the whole filter free, REF and DIV driven as in the filter-loaded deck at
  zero_offset_ps (the filter-loaded zero, where
  this deck's own circuit puts the loop: the held deck's lock_offset_ps lay 21 to 108 ps
  below it over the five corners), over SPUR_CYCLES cycles after SPUR_WARM (a least-squares
  fit of offset, straight-line drift and 8 harmonics), TRIM 1000; the circuit is the
  filter-loaded deck's without its ammeter: VTR carries C3 of the cell, the route Cw_vtr and
  the ring's load as a linear capacitor of ring_cvt_pf (the ring itself is not in this deck;
  its capacitance falls from ~1.1 to ~0.4 pF over VT 0 to 1.2 V, so a fixed value stands for
  it over the ripple's few mV only). Not taken from the filter-loaded deck's own cycles: at
  tt their fundamental, taken between the offsets either side of the zero, came 3.6% under
  this deck's at the zero (the settling after each step of offset).
- spur_dbc: 20 log10(Kv A / (2 fref)) with A = ripple: the reference spur (narrow-band FM).
  Negative, so the configuration's as_printed lists it.
- blind_found, spur_found: 1 when blind_ps (and overlap_ps), and ripple_uv and spur_dbc, were
  measured; 0 when the blind search registered no edge up to 400 ps, or the filter-loaded
  deck found no zero to lock at (filter_found 0), in which case those figures are not printed
  and a line says why (the planted fault tests/faults/pfd_own_reset.patch gave both 0, with
  dead_zone_ps = 200 on the 100 ps grid, at tt, when the spur ran at lock_offset_ps).
- pump_start_ns, start_found: from the cold start, the time after the supplies begin to rise
  from which RREP (the reference leg that every pump source copies, held at VMID by cp_core's
  reference loop) stays within 1% of its value at T_START; the run's last 20% must move RREP
  by under 0.1% (settled), else start_found = 0 and a line says so. The loop closes after
  the sequencer's BIAS (0.4 us) and RC_CAL (about 0.6 us) states and its band search
  (rtl/seq.sv).
- run_s: wall time; cpu_s (spicelib) the CPU time of the bench and every ngspice it ran.

Mismatch samples: signoff sets SIGNOFF_SEED to the sample's seed (1 or more) in a sample run
and to an empty string otherwise (read in signoff's bench runner); in a sample run its header
loads the kit's _mismatch model sections. In a sample run the bench does only what dead_zone_ps
needs: the cold start (for the charge deck's hint; pump_start_ns not printed), three operating
points of the pump for Icp (VT = 0.6 V) and one charge deck over the grid within SAMPLE_SPAN_PS
(+-30 ps) with three of the noise cycles (dead_zone_ps, charge_noise_fc, offset_step_ps,
icp_ua); no gain, blind, ring, filter-loaded or spur figure is printed in a sample run. The
DC deck and the charge deck are separate ngspice runs at the same seed; bias, lpf and cp_core
come first in both, which should give them the same draws, but that is not checked here (Icp
only sets the Icp / 2 threshold and the noise gate).
"""
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

CELLS = ["pfd", "cp_sw", "cp_core", "lpf", "bias"]
RING_CELLS = ["vco_cell", "ef", "outbuf"]   # the ring in model/fit.py's frame: the output
                                            # buffer on P0/N0, as the level loads it
STDCELL = f"{sl.PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OFFSETS = [-100.0, -60.0, -40.0] + [float(x) for x in range(-30, 31, 5)] + [40.0, 60.0, 100.0]
SAMPLE_SPAN_PS = 30.0
SAMPLE_OFFSETS = [x for x in OFFSETS if abs(x) <= SAMPLE_SPAN_PS]
NOISE_SHIFTS = [0.0, 5.3, 11.1, 17.3]      # ps: identical cycles (offset 0) moved in time
SAMPLE_NOISE_SHIFTS = NOISE_SHIFTS[:3]     # a mismatch sample run takes three
GAIN_FIT_PS = (20.0, 100.0)   # |offset| range of the gain-ratio fits, one output leading
LOCK_FIT_PS = [350.0, 650.0]
NOISE_GATE = 0.25             # charge_noise must stay below NOISE_GATE x Icp x the grid's step
GRID_STEPS = [5.0, 10.0, 20.0, 100.0]   # grids (ps) the dead zone may be taken on, finest first
DZ_RESOLVE_PS = 10.0          # coarsest grid on which a dead zone of 0 is believed (30 ps row)
BLIND_COARSE = [float(x) for x in range(0, 401, 50)]
BLIND_FINE_PS = 10.0
T_REF = 10e-9          # 100 MHz reference
F_REF = 1 / T_REF
VT_HOLD = 0.6
VT_TOP_WINDOW = (0.25, 0.95)
SRC_EDGE = 100e-12     # 0-100% edge of the sources that drive the kit buffers
C_ROUTE = "10f"        # REF and DIV route, buffer to detector (~50 um)
WARM = 1               # cycles before the first measured one (the noise cycles follow it
                       # in one deck, so a first cycle not yet settled shows as noise)
TRAN = "tran 2p {tstop:.6e} 0 50p"
OPTIONS = ".options method=trap reltol=1e-4"
F_CARRIER = 2.96e9
BAND_PROBE = 5
BAND_K = 0.0455        # the band plan's f = F0 / (1 + K b) (bench/osc.py)
KV_VT = (0.55, 0.65)
SPUR_WARM, SPUR_CYCLES = 2, 3


def is_sample():
    """True in a mismatch sample run: signoff sets SIGNOFF_SEED to the seed (empty otherwise)."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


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


# ---------------------------------------------------------------- REF and DIV through kit cells
def pwl(edges, vdd, high=2e-9, edge=SRC_EDGE, falls=None):
    """PWL text of rising edges at `edges` (s), each high for `high` (or falling at the
    matching time of `falls`), ramps of `edge`."""
    if falls is not None and len(falls) != len(edges):
        raise sl.BenchError("PWL: one fall per rising edge")
    pts = [(0.0, 0.0)]
    for k, t in enumerate(edges):
        f = t + high if falls is None else falls[k]
        pts += [(t, 0.0), (t + edge, vdd), (f, vdd), (f + edge, 0.0)]
    ts = [p[0] for p in pts]
    if any(b <= a for a, b in zip(ts[1:], ts[2:])):
        raise sl.BenchError("PWL: edges overlap")
    return " ".join(f"{t:.6e} {v}" for t, v in pts)


class NotFound(sl.BenchError):
    """A measurement the simulation ran for but whose answer lies outside what was swept (no
    registered edge within the blind search, no zero of the charge): printed as such."""


OP_FALLBACK = (r"Dynamic gmin stepping failed", r"True gmin stepping failed",
               r"source stepping failed")


def run_tran(wd, name, deck, fallback=True):
    """Run a transient deck. ngspice's operating point may fall back to its transient op after
    gmin and source stepping fail: with fallback, that is accepted only when ngspice then says
    the transient op finished successfully, and it is said on stdout; every other error line
    still fails the run. Without fallback (the charge decks, which start from the cold start's
    hint) an operating point that Newton, gmin and source stepping did not find fails the run:
    a transient op's state is not a DC solution, and its first cycles carry its start-up
    charge (12.5 fC in a mismatch sample of the CI of 7b2ba50, a dead zone undecided)."""
    out = sl.run(wd, name, deck, allow=OP_FALLBACK)
    low = out.lower()
    optran = "transient op" in low
    if optran and not fallback:
        raise sl.BenchError(f"{name}: the operating point came from ngspice's transient op "
                            "(Newton, gmin and source stepping failed from the cold start's "
                            "hint): not a DC solution, so the start is not sound")
    if optran or "source stepping failed" in low:
        if "transient op finished successfully" not in low:
            raise sl.BenchError(f"{name}: no operating point (gmin and source stepping failed "
                                "and no transient op finished)")
        print(f"# {name}: operating point from ngspice's transient op (gmin and source "
              "stepping failed)", flush=True)
    return out


def _idle(vdd):
    """Newton's start for the detector's operating point: idle, both storage nodes high and
    the outputs off (a hint only; the operating point is solved, not forced)."""
    return f".nodeset v(xp.su)={vdd} v(xp.sd)={vdd}\n"


def _drivers(ref, div, vdd, high=2e-9, falls=None):
    """REF and DIV from twin kit buffers fed by sources (the buffers' delay is in both); each
    high for `high`, or both falling at `falls` (one a cycle) when given."""
    return (f".include {STDCELL}\n"
            f"VREFS REFS 0 PWL({pwl(ref, vdd, high, falls=falls)})\n"
            f"VDIVS DIVS 0 PWL({pwl(div, vdd, high, falls=falls)})\n"
            "XDRR REF REFS VDD 0 sg13g2_buf_2\n"
            "XDRD DIV DIVS VDD 0 sg13g2_buf_2\n"
            f"CRREF REF 0 {C_ROUTE}\nCRDIV DIV 0 {C_ROUTE}\n")


# ---------------------------------------------------------------- DC: pump currents against VT
def _dc_deck(hdr, net, vdd):
    sw = ("XS UPG UPBG DNG DNBG VT DUMP IUP IDN VDD 0 cp_sw\n"
          "VUPG UPG 0 0\nVUPBG UPBG 0 {v}\nVDNG DNG 0 0\nVDNBG DNBG 0 {v}\n").format(v=vdd)
    n = int(round(vdd / 0.025))
    sweep = f"dc VT 0 {vdd} {vdd / n}"
    runs = []
    for tag, trim in (("", None), ("_top", vdd)):
        if trim is not None:
            runs += [f"alter VTR{k} dc = {trim}" for k in range(4)]
        runs += [
            "alter VUPG 0", f"alter VUPBG {vdd}", "alter VDNG 0", f"alter VDNBG {vdd}",
            sweep, f"wrdata dc_off{tag}.dat i(VT)",
            f"alter VUPG {vdd}", "alter VUPBG 0",
            sweep, f"wrdata dc_up{tag}.dat i(VT)",
            "alter VUPG 0", f"alter VUPBG {vdd}", f"alter VDNG {vdd}", "alter VDNBG 0",
            sweep, f"wrdata dc_dn{tag}.dat i(VT)"]
    body = "\n".join(runs)
    return f"""* detpump: pump currents against VT (DC, switches held), TRIM 1000 then 1111
.include {hdr}
.include {net}
{_pump_core(vdd)}{sw}VT VT 0 {VT_HOLD}
.control
set num_threads=1
op
print v(vmid) v(vcm) v(rrep)
{body}
.endc
.end
"""


def _read_dc(path):
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[0] < 10:
        raise sl.BenchError(f"{path}: no data")
    return a[:, 0], a[:, 1]


def _pump_dc(wd, hdr, net):
    """(VT, I_bleed, I_UP, I_DN, {v(vmid), v(vcm)}, I_UP top, I_DN top); currents in A."""
    vdd = sl.corner()["vdd"]
    out = sl.run(wd, "pump_dc", _dc_deck(hdr, net, vdd))
    v = sl.measures(out, ["v(vmid)", "v(vcm)"])
    res = {}
    for tag in ("", "_top"):
        # i(VT) is the current into the source's + node from the circuit = current into VT.
        vt, i_off = _read_dc(Path(wd) / f"dc_off{tag}.dat")
        _, i_up = _read_dc(Path(wd) / f"dc_up{tag}.dat")
        _, i_dn = _read_dc(Path(wd) / f"dc_dn{tag}.dat")
        res[tag] = (vt, -i_off, i_up - i_off, -(i_dn - i_off))
    vt, ib, iup, idn = res[""]
    _, _, iup_t, idn_t = res["_top"]
    return vt, ib, iup, idn, v, iup_t, idn_t


def _op_deck(hdr, net, vdd):
    sw = ("XS UPG UPBG DNG DNBG VT DUMP IUP IDN VDD 0 cp_sw\n"
          "VUPG UPG 0 0\nVUPBG UPBG 0 {v}\nVDNG DNG 0 0\nVDNBG DNBG 0 {v}\n").format(v=vdd)
    return f"""* detpump: pump currents at VT = {VT_HOLD} V (three operating points)
.include {hdr}
.include {net}
{_pump_core(vdd)}{sw}VT VT 0 {VT_HOLD}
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


def icp_op(wd, hdr, net):
    """(I_UP, I_DN) in A at VT = 0.6 V, TRIM 1000, each without the bleed (sample runs)."""
    vdd = sl.corner()["vdd"]
    out = sl.run(wd, "pump_op", _op_deck(hdr, net, vdd))
    v = sl.measures(out, ["i_off", "i_upon", "i_dnon"])
    return v["i_upon"] - v["i_off"], -(v["i_dnon"] - v["i_off"])


def pump_currents(wd, hdr, net):
    """(VT list, I_UP, I_DN) in V and A at TRIM 1000, each without the bleed."""
    vt, _, iup, idn, _, _, _ = _pump_dc(wd, hdr, net)
    return list(vt), list(iup), list(idn)


def icp(wd, hdr, net):
    """Icp (A): mean of I_UP and I_DN at VT = 0.6 V, TRIM 1000."""
    vt, iup, idn = pump_currents(wd, hdr, net)
    return 0.5 * (np.interp(VT_HOLD, vt, iup) + np.interp(VT_HOLD, vt, idn))


def window(vt, i, i0):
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


def worst_drop_pct(vt, i, lo=VT_TOP_WINDOW[0], hi=VT_TOP_WINDOW[1], v0=VT_HOLD):
    """Largest fall of i below its value at v0 over lo..hi, in percent of that value (0 if
    it never falls below). The sweep must cover lo..hi."""
    vt = np.asarray(vt, float)
    i = np.asarray(i, float)
    if len(vt) < 3 or vt.min() > lo + 1e-9 or vt.max() < hi - 1e-9:
        raise sl.BenchError(f"current sweep does not cover {lo} to {hi} V")
    i0 = float(np.interp(v0, vt, i))
    if i0 <= 0:
        raise sl.BenchError(f"current at {v0} V is not positive ({i0:.3g} A)")
    grid = np.linspace(lo, hi, 141)
    ig = np.interp(grid, vt, i)
    return max(0.0, 100.0 * (1.0 - ig.min() / i0))


# ---------------------------------------------------------------- cold start
T_START = 3e-6         # start deck: supplies ramped at 0, run to here (the sequencer's BIAS
                       # and RC_CAL states last about 1 us; the start took 0.19 to 0.73 us
                       # over the corners, notes/pump-startup.md)
RAMP = 1e-9            # VDD, VCC, EN and the code inputs rise from 0 in this time
START_TOL = 0.01       # pump_start_ns: RREP within 1% of its settled value from then on
START_FLAT = 1e-3      # settled: RREP moves by less than this share over the run's last 20%
START_OUT = ("qi",)    # nodes of the charge deck given no hint (the integrator starts at 0)


def _start_deck(hdr, net, c):
    """The charge deck's circuit, instance for instance (in a mismatch sample the draws should
    then match the charge deck's; the hint is only Newton's start, so a different draw
    would cost iterations, not accuracy), from all nodes at 0 with the supplies, EN and the
    code inputs ramped in RAMP; REF and DIV held low, VT held at 0.6 V; transient to
    T_START. Writes RREP and VMID (start.dat) and every node at every time point
    (start.raw, ASCII; cold_start removes it once read)."""
    vdd, vcc = c["vdd"], c["vcc"]

    def ramp(v):
        return f"PWL(0 0 {RAMP:.3e} {v})"

    sup = f"VDD VDD 0 {ramp(vdd)}\nVCC VCC 0 {ramp(vcc)}\nVEN EN 0 {ramp(vdd)}\n"
    return f"""* detpump: cold start (uic, supplies ramped), REF and DIV low, VT held
.include {hdr}
.include {net}
{sup}{_codes().format(v=ramp(vdd))}XB EN ITR ITC ITB VMID VCM VDD VCC 0 bias
XL VTF RC3 RC2 RC1 RC0 RREP VDD 0 VTRF lpf
VTF VTF 0 {VT_HOLD}
XC VMID RREP TRIM3 TRIM2 TRIM1 TRIM0 PRESET VT DUMP IUP IDN VDD 0 cp_core
VT VT 0 {VT_HOLD}
FQ 0 QI VT 1
CQ QI 0 1p
.include {STDCELL}
VREFS REFS 0 0
VDIVS DIVS 0 0
XDRR REF REFS VDD 0 sg13g2_buf_2
XDRD DIV DIVS VDD 0 sg13g2_buf_2
CRREF REF 0 {C_ROUTE}
CRDIV DIV 0 {C_ROUTE}
XP REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD 0 pfd
XS UP UPB DN DNB VT DUMP IUP IDN VDD 0 cp_sw
{OPTIONS}
.control
set num_threads=1
set numdgt=12
tran 1n {T_START:.6e} 0 10n uic
wrdata start.dat v(rrep) v(vmid)
set filetype=ascii
write start.raw
.endc
.end
"""


def read_raw_last(path):
    """{node: voltage} at the last time point of an ASCII raw file (voltages only; device-
    internal nodes, which hold '#', left out)."""
    text = Path(path).read_text()
    head, sep, body = text.partition("\nValues:\n")
    if not sep:
        raise sl.BenchError(f"{path}: no Values section")
    names, kinds = [], []
    in_vars = False
    for line in head.splitlines():
        if line.startswith("Variables:"):
            in_vars = True
            continue
        if in_vars:
            f = line.split()
            if len(f) < 3:
                raise sl.BenchError(f"{path}: unparsed variable line: {line}")
            names.append(f[1])
            kinds.append(f[2])
    tok = body.split()
    n = len(names)
    if n < 2 or not tok or len(tok) % (n + 1):
        raise sl.BenchError(f"{path}: {len(tok)} values for {n} variables")
    try:
        last = [float(x) for x in tok[-n:]]
    except ValueError:
        raise sl.BenchError(f"{path}: a value is not a number")
    out = {}
    for name, kind, v in zip(names, kinds, last):
        if kind != "voltage" or "#" in name:
            continue
        m = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        if not math.isfinite(v):
            raise sl.BenchError(f"{path}: {m} is not finite")
        out[m.lower()] = v
    return out


def start_time(t, v, tol=START_TOL, flat=START_FLAT):
    """(time, settled value): the time from which v stays within tol of its last value; the
    last 20% of the run must move it by less than flat of that value (else NotFound)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if len(t) < 3 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise sl.BenchError("start: no record, time not rising or a value not finite")
    vf = float(v[-1])
    if not vf > 0:
        raise sl.BenchError(f"start: settled value {vf:.4g} V is not positive")
    tail = t >= 0.8 * t[-1]
    if float(np.max(np.abs(v[tail] - vf))) > flat * vf:
        raise NotFound(f"not settled within {t[-1] * 1e9:.0f} ns (RREP moves by "
                       f"{np.max(np.abs(v[tail] - vf)) * 1e3:.2f} mV over the last 20%)")
    out = np.abs(v - vf) > tol * vf
    if not out.any():
        return float(t[0]), vf
    k = int(np.nonzero(out)[0][-1])
    # the crossing into the band, between the last point outside and the next
    d0, d1 = abs(v[k] - vf) - tol * vf, abs(v[k + 1] - vf) - tol * vf
    return float(t[k] + (t[k + 1] - t[k]) * d0 / (d0 - d1)), vf


def start_hint(nodes, leave=START_OUT):
    """.nodeset lines (Newton's start for the charge decks' operating point) from the start
    deck's settled nodes; the detector's storage nodes keep their idle hint (_idle)."""
    keep = {k: v for k, v in nodes.items() if k not in leave and k not in ("xp.su", "xp.sd")
            and k != "0"}
    if not keep:
        raise sl.BenchError("start: no node to hint")
    lines = [f".nodeset v({k})={v:.9g}" for k, v in sorted(keep.items())]
    return "\n".join(lines) + "\n"


def cold_start(wd, hdr, net):
    """(.nodeset text, pump_start_ns or a NotFound message): the cold start's run."""
    c = sl.corner()
    sl.run(wd, "start", _start_deck(hdr, net, c))
    t, (rrep, _) = sl.read_wrdata(Path(wd) / "start.dat")
    raw = Path(wd) / "start.raw"
    hint = start_hint(read_raw_last(raw))
    raw.unlink()        # ~7.6 MB; its last point is in the charge decks' .nodeset lines
    try:
        t_s, _ = start_time(t, rrep)
        return hint, t_s * 1e9
    except NotFound as e:
        return hint, str(e)


# ---------------------------------------------------------------- charge per cycle
def cycle_plan(offsets, shifts=None):
    """Source edge times for a charge deck: WARM cycles at offset 0, then one per offset.
    Returns (REF edges, DIV edges, window starts of the measured cycles)."""
    shifts = list(shifts) if shifts is not None else [0.0] * len(offsets)
    if len(shifts) != len(offsets):
        raise sl.BenchError("cycle_plan: one shift per offset")
    ref, div, starts = [], [], []
    for k in range(WARM + len(offsets)):
        t0 = (k + 1) * T_REF
        if k < WARM:
            ref.append(t0)
            div.append(t0)
            continue
        sh = shifts[k - WARM] * 1e-12
        ref.append(t0 + sh)
        div.append(t0 + sh + offsets[k - WARM] * 1e-12)
        starts.append(t0 - 1e-9)
    return ref, div, starts


def _charge_deck(hdr, net, vdd, offsets, name, shifts=None, hint=""):
    ref, div, starts = cycle_plan(offsets, shifts)
    tstop = starts[-1] + T_REF + 0.1e-9
    return f"""* detpump: charge per reference cycle, VT held at {VT_HOLD} V
.include {hdr}
.include {net}
{_pump_core(vdd)}VT VT 0 {VT_HOLD}
* the source's current integrated in the simulation: 1 mV on QI is 1 fC into VT
FQ 0 QI VT 1
CQ QI 0 1p
.ic v(qi)=0
{_drivers(ref, div, vdd)}XP REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD 0 pfd
{_idle(vdd)}XS UP UPB DN DNB VT DUMP IUP IDN VDD 0 cp_sw
{hint}{OPTIONS}
.control
set num_threads=1
set numdgt=12
save v(qi)
{TRAN.format(tstop=tstop)}
wrdata {name}.dat v(qi)
.endc
.end
""", starts


def cycle_charges(t, qv, starts, period=T_REF):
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


def _charges(wd, hdr, net, offsets, name, shifts=None, hint=""):
    """Net charge (C) into VT held at 0.6 V of one reference cycle at each offset (ps); hint:
    the cold start's .nodeset lines (start_hint), with which a transient op is refused
    (without one, as bench loop calls it, a finished transient op is accepted)."""
    vdd = sl.corner()["vdd"]
    deck, starts = _charge_deck(hdr, net, vdd, list(offsets), name, shifts, hint)
    run_tran(wd, name, deck, fallback=not hint)
    t, (qv,) = sl.read_wrdata(Path(wd) / f"{name}.dat")
    return cycle_charges(t, qv, starts)


def charge_noise(q):
    """Spread (max - min, C) of the charges of identical cycles; needs at least 3."""
    q = np.asarray(q, float)
    if len(q) < 3 or not np.all(np.isfinite(q)):
        raise sl.BenchError("charge noise: fewer than 3 cycles or a non-finite charge")
    return float(q.max() - q.min())


def grid_ok(noise_c, icp_a, step_ps, gate=NOISE_GATE):
    """True when a grid of step_ps is coarse enough for the charge noise: the noise can move
    a slope on it by at most gate x Icp."""
    if icp_a <= 0 or not math.isfinite(noise_c):
        raise sl.BenchError("grid check: Icp not positive or the noise not finite")
    return noise_c <= gate * icp_a * step_ps * 1e-12


def subgrid(offsets_ps, step_ps):
    """The offsets that are whole multiples of step_ps (0 among them)."""
    return [x for x in offsets_ps if abs(x / step_ps - round(x / step_ps)) < 1e-9]


def dead_zone_on_grid(offsets_ps, q, icp_a, noise_c, steps=GRID_STEPS, resolve=DZ_RESOLVE_PS):
    """(dead zone ps, step ps, slopes A) on the finest grid of `steps` that the charge noise
    allows (grid_ok). A grid coarser than `resolve` decides only a dead zone it finds (a zero
    there could hide a narrower one), so a zero on it, or no allowed grid, raises
    (undecided)."""
    x = np.asarray(offsets_ps, float)
    q = np.asarray(q, float)
    for step in steps:
        if not grid_ok(noise_c, icp_a, step):
            continue
        keep = [k for k, v in enumerate(x) if v in subgrid(list(x), step)]
        dz, slope = dead_zone(x[keep], q[keep], icp_a)
        if step <= resolve or dz > 0:
            return dz, step, slope
        break
    raise sl.BenchError(
        f"dead zone undecided: charge noise {noise_c * 1e15:.3f} fC allows no grid that "
        f"resolves it ({gate_text(icp_a)})")


def gate_text(icp_a, steps=GRID_STEPS, gate=NOISE_GATE):
    return ", ".join(f"{st:g} ps needs {gate * icp_a * st * 1e3:.3f} fC or less" for st in steps)


def dead_zone(offsets_ps, q, icp_a):
    """Widest interval (ps) around 0 where dQ/dt is below Icp / 2, and the slopes (A).

    The intervals are those between neighbouring offsets (sorted, distinct, 0 among them or
    inside the span). The zone grows from the interval(s) that hold or border 0."""
    x = np.asarray(offsets_ps, float)
    q = np.asarray(q, float)
    if len(x) != len(q) or len(x) < 3:
        raise sl.BenchError("dead zone: offsets and charges differ in length or are too few")
    if np.any(np.diff(x) <= 0):
        raise sl.BenchError("dead zone: offsets must rise")
    if not x[0] < 0 < x[-1]:
        raise sl.BenchError("dead zone: the offsets do not span 0")
    if icp_a <= 0 or not np.all(np.isfinite(q)):
        raise sl.BenchError("dead zone: Icp not positive or a charge not finite")
    slope = np.diff(q) / (np.diff(x) * 1e-12)
    low = slope < 0.5 * icp_a
    # intervals touching 0: [x_k, x_k+1] with x_k <= 0 <= x_k+1
    touch = [k for k in range(len(slope)) if x[k] <= 0 <= x[k + 1]]
    seeds = [k for k in touch if low[k]]
    if not seeds:
        return 0.0, slope
    lo, hi = min(seeds), max(seeds)
    while lo > 0 and low[lo - 1]:
        lo -= 1
    while hi < len(low) - 1 and low[hi + 1]:
        hi += 1
    return float(x[hi + 1] - x[lo]), slope


def gain_ratios(offsets_ps, q, icp_a, fit=GAIN_FIT_PS):
    """(UP side, DN side): slope of charge against offset over `fit` each side, over Icp.
    UP side: offsets +fit (REF leads, DIV later); DN side: -fit."""
    x = np.asarray(offsets_ps, float)
    q = np.asarray(q, float)
    if len(x) != len(q) or icp_a <= 0:
        raise sl.BenchError("gain fit: offsets and charges differ in length or Icp <= 0")
    lo, hi = fit
    out = []
    for sign in (1.0, -1.0):
        m = (sign * x >= lo - 1e-9) & (sign * x <= hi + 1e-9)
        if m.sum() < 3:
            raise sl.BenchError(f"gain fit: {m.sum()} points in {lo} to {hi} ps")
        slope = np.polyfit(x[m] * 1e-12, q[m], 1)[0]
        out.append(float(slope / icp_a))
    return out[0], out[1]


def zero_offset(offsets_ps, q):
    """Offset (ps) where a straight line through (offset, charge) crosses zero charge."""
    x = np.asarray(offsets_ps, float)
    q = np.asarray(q, float)
    if len(x) < 2 or len(x) != len(q):
        raise sl.BenchError("zero offset: fewer than 2 points")
    slope, q0 = np.polyfit(x, q, 1)
    if slope <= 0:
        raise NotFound(f"zero offset: charge does not rise with the offset ({slope:.3g})")
    t0 = float(-q0 / slope)
    if not 0.0 < t0 < T_REF * 1e12:
        raise NotFound(f"zero offset: {t0:.4g} ps is outside one reference period")
    return t0


# ---------------------------------------------------------------- the pump on its filter (W1)
# Offsets DIV - REF (ps) of the filter-loaded deck, and the cycles run at each (filter_pump's
# docstring says why these).
FILTER_OFFSETS_PS = [250.0 + 100.0 * k for k in range(7)]
FILTER_CYCLES = 3          # cycles at each offset; the last one is measured
FILTER_WARM = 2            # more cycles at the first offset (the start is the idle pump's state)
FILTER_SLOPE_RANGE = (0.5, 2.0)   # the slope at the zero over the DC Icp, else not measured
FILTER_TRAN = "tran 2p {tstop:.6e} 0 200p"   # steps of at most 200 ps (filter_pump's docstring)
FILTER_FALL = 2e-9         # REF and DIV fall together this long after REF's rising edge (DIV
                           # high for 1.15 ns or more at the largest offset)
LEVEL_CP = sl.ROOT / "spice" / "cp.spice"
LEVEL_TOP = sl.ROOT / "spice" / "sculptspread.spice"


def level_wires():
    """The wire loads of the pump's nets as the IP's levels have them: every capacitor of the
    cp level (spice/cp.spice: UP, UPB, DN, DNB, IUP, IDN, DUMP, VT, RREP) and the route on VTR
    (Cw_vtr in spice/sculptspread.spice), as (name, node, value) with VSS as 0."""
    out = []
    for path, pick in ((LEVEL_CP, lambda n: n.upper().startswith("CW")),
                       (LEVEL_TOP, lambda n: n.lower() == "cw_vtr")):
        for line in Path(path).read_text().splitlines():
            f = line.split(";")[0].split()
            if len(f) >= 4 and pick(f[0]):
                if f[2].upper() != "VSS":
                    raise sl.BenchError(f"{path.name}: {f[0]} is not to VSS: {line.strip()}")
                out.append((f[0], f[1].upper(), f[3]))
    names = {n for _, n, _ in out}
    if "VTR" not in names or "VT" not in names:
        raise sl.BenchError("level wires: no route on VT or VTR found in spice/cp.spice and "
                            "spice/sculptspread.spice")
    return out


# ---------------------------------------------------------------- REF and DIV as the loop has them
# The filter-loaded deck (and the spur deck on its circuit) drives REF and DIV as the IP's
# loop does, not through the charge decks' twin kit buffers: the detector's zero depends on
# its two inputs' edges (notes/pump-on-filter.md: with REF and DIV alike, a 20 ps ramp or the
# kit buffer, the zero was the same; with DIV's slow edge against REF's fast one it came
# 45 ps lower at tt and 61 ps lower at ss_hot).
REF_EDGE = 20e-12          # REF: linear ramps of this (0 to VDD), centred on their times, driven
                           # stiff: the reference the whole deck and bench loop's runs give the
                           # IP's REF pin (the specification gives REF no edge rate)
LEVEL_DIV = sl.ROOT / "spice" / "divider.spice"
DIV_CELLS = ["div23_tspc", "p_latch"]
# Every instance pin on DIV in the IP's levels, as (level, instance, cell, node index):
# p_latch's load input, cell 3's modulus input, cell 4's modulus output (the driver), the
# divider's and the cp level's ports, the detector's input. div_loads refuses levels that put
# anything else on DIV (the edge deck would then miss a load).
DIV_PINS = {("divider", "XP", "p_latch", 4), ("divider", "XD3", "div23_tspc", 1),
            ("divider", "XD4", "div23_tspc", 4), ("cp", "XPFD", "pfd", 1),
            ("sculptspread", "Xcp", "cp", 1), ("sculptspread", "Xdiv", "divider", 6)}
EDGE_NETS = ("DIV", "P3", "P2", "P1", "P0", "PB1", "PB0", "MO3", "MO3B")   # the edge deck's
                           # nets of the divider level; their wire loads come from the levels
EDGE_WORD = (1, 1, 0, 1)   # P_IN3..P_IN0 in the edge deck: P = 13, ratio 29 (P3 = 1, as for
                           # every ratio of 27 to 31: cell 4 divides by 3)
EDGE_CK = 1.5e-9           # the edge deck's CK4 period (one DIV edge every 4.5 ns)
EDGE_NCK = 6               # CK4's rising edges: from the deck's start (uic) DIV rose on the
                           # 3rd and the 6th at tt and ss_hot (and once in the supplies' ramp)
EDGE_T0 = 2e-9             # CK4's first rise, after the supplies' RAMP
EDGE_CK_RAMP = 40e-12      # CK4's edges (in the IP, cell 3's output inverter into cell 4)
EDGE_REF_LEAD = 0.3e-9     # REF rises this long before every CK4 rise, so 0.5 to 0.65 ns before
                           # each DIV edge (cell 4 takes 0.2 to 0.35 ns): the detector meets DIV
                           # with UP already on, as in lock
EDGE_FOOT = 0.002          # the edge runs from DIV's last point at or under this share of VDD
                           # before its 50% crossing to its first at or over 1 - this after it
EDGE_TOL = 0.004           # the recorded edge keeps the fewest of the simulator's points that
                           # hold all of them within this share of VDD (Douglas-Peucker): 12 to
                           # 15 points at the five corners; in probes at tt and ss_hot the zero
                           # came within 0.3 ps of the whole record's (95 and 107 points, twice
                           # the deck's time points)
EDGE_AGREE = 2e-12         # the deck's last two DIV edges: their 10-50% and 50-90% times agree
                           # within this, or the edge is not settled


def _logical_lines(path):
    """The SPICE lines of a level file: '+' continuations joined, comment lines and ';'
    comments left out."""
    out = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise sl.BenchError(f"{Path(path).name}: a continuation line opens the file")
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def div_loads(levels=None):
    """DIV's loads in the IP, as the levels have them. Checks that every instance pin on DIV
    is one of DIV_PINS (and that each of those is there), and returns the wire loads
    (name, node, value) of the divider level on EDGE_NETS and of every level on DIV (CW9 of
    spice/divider.spice, Cw_div of spice/sculptspread.spice), with VSS as 0. `levels`:
    {name: path} of the divider, cp and sculptspread levels (default: the project's)."""
    levels = levels or {"divider": LEVEL_DIV, "cp": LEVEL_CP, "sculptspread": LEVEL_TOP}
    pins, wires = set(), []
    for lev, path in levels.items():
        for line in _logical_lines(path):
            f = line.split()
            head = f[0].upper()
            if head.startswith("X"):
                nodes = [x for x in f[1:] if "=" not in x]
                cell, nodes = nodes[-1], nodes[:-1]
                for k, n in enumerate(nodes):
                    if n.upper() == "DIV":
                        pins.add((lev, f[0], cell, k))
            elif head.startswith("C") and len(f) >= 4:
                a, b = f[1].upper(), f[2].upper()
                if "DIV" in (a, b) or (lev == "divider" and (a in EDGE_NETS or b in EDGE_NETS)):
                    if b != "VSS":
                        raise sl.BenchError(f"{Path(path).name}: {f[0]} is not to VSS: {line}")
                    wires.append((f[0], a, f[3]))
            elif "DIV" in [x.upper() for x in f[1:]] and not head.startswith("."):
                raise sl.BenchError(f"{Path(path).name}: {f[0]} on DIV is no instance or "
                                    f"capacitor the edge deck knows: {line}")
    if pins != DIV_PINS:
        raise sl.BenchError("DIV's pins in the levels are not the edge deck's: extra "
                            f"{sorted(pins - DIV_PINS)}, missing {sorted(DIV_PINS - pins)}")
    if not any(n == "DIV" for _, n, _ in wires):
        raise sl.BenchError("no wire load on DIV found in the levels")
    return wires


def stiff_pwl(points):
    """PWL text of (time, value) points; times must rise."""
    ts = [p[0] for p in points]
    if len(ts) < 2 or any(b <= a for a, b in zip(ts, ts[1:])):
        raise sl.BenchError("PWL: fewer than two points, or times not rising")
    return " ".join(f"{t:.9e} {v:.6g}" for t, v in points)


def _ramps(rises, falls, vdd, edge):
    """(time, value) points of pulses rising at `rises` and falling at `falls`, each edge a
    linear ramp of `edge` centred on its time."""
    h = edge / 2
    pts = [(0.0, 0.0)]
    for r, f in zip(rises, falls):
        pts += [(r - h, 0.0), (r + h, vdd), (f - h, vdd), (f + h, 0.0)]
    return pts


def _edge_deck(hdr, net, vdd, name="div_edge"):
    """DIV's rising edge as the IP makes it: the divider's last cell (cell 4, div23_tspc: its
    clock from a source, its modulus input at VDD, its P from p_latch) drives DIV, loaded by
    what loads it in the levels (div_loads): p_latch (P_IN held at EDGE_WORD), cell 3's modulus
    input (cell 3 with its clock held low), the detector (REF EDGE_REF_LEAD before every CK4
    rise, REF_EDGE ramps; its outputs with the cp level's wires) and the wires of the divider
    and top levels on DIV and on p_latch's and cell 3's outputs. The logic's clock input is in
    no level (the whole deck clocks mash2 through an XSPICE bridge) and is not here either.
    From every node at 0 with the supplies and the held inputs ramped in RAMP (uic)."""
    ck = [EDGE_T0 + k * EDGE_CK for k in range(EDGE_NCK)]
    ck_pts = _ramps(ck, [t + EDGE_CK / 2 for t in ck], vdd, EDGE_CK_RAMP)
    ref = [t - EDGE_REF_LEAD for t in ck]
    ref_pts = _ramps(ref, [t + EDGE_CK / 2 for t in ref], vdd, REF_EDGE)
    tstop = ck[-1] + EDGE_CK
    pin = "".join(f"VPI{3 - k} PI{3 - k} 0 PWL(0 0 {RAMP:.3e} {vdd * b})\n"
                  for k, b in enumerate(EDGE_WORD))
    wires = "".join(f"{n} {node} 0 {v}\n" for n, node, v in div_loads())
    wires += "".join(f"{n} {node} 0 {v}\n" for n, node, v in level_wires()
                     if node in ("UP", "UPB", "DN", "DNB"))
    return f"""* detpump: DIV's rising edge from the divider's last cell with DIV's loads in the IP
.include {hdr}
.include {net}
VDD VDD 0 PWL(0 0 {RAMP:.3e} {vdd})
{pin}VDL2 DLY2 0 0
VDL1 DLY1 0 PWL(0 0 {RAMP:.3e} {vdd})
VDL0 DLY0 0 PWL(0 0 {RAMP:.3e} {vdd})
* cell 4's clock (cell 3's output in the IP) from a source; cell 3's own clock held low
VCK4 CK4 0 PWL({stiff_pwl(ck_pts)})
VCK3 CK3 0 0
XP PI3 PI2 PI1 PI0 DIV P3 P2 P1 P0 PB1 PB0 VDD 0 p_latch
XD3 CK3 DIV P2 OUT3 MO3 VDD 0 MO3B div23_tspc
XD4 CK4 VDD P3 O4 DIV VDD 0 MO4B div23_tspc
VREF REF 0 PWL({stiff_pwl(ref_pts)})
XPFD REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD 0 pfd
* the levels' wire loads on DIV, on p_latch's and cell 3's outputs, and on the detector's
{wires}{OPTIONS}
.control
set num_threads=1
set numdgt=12
save v(div)
tran 1p {tstop:.6e} 0 100p uic
wrdata {name}.dat v(div)
.endc
.end
"""


def simplify(points, tol, keep=()):
    """Douglas-Peucker: the fewest of `points` ((time, value) rows, times rising) whose straight
    segments hold every point within tol; the ends and the indices in `keep` always stay."""
    w = np.asarray(points, float)
    if w.ndim != 2 or w.shape[1] != 2 or len(w) < 2 or np.any(np.diff(w[:, 0]) <= 0) \
            or not np.all(np.isfinite(w)) or not tol > 0:
        raise sl.BenchError("simplify: no (time, value) rows with rising times, or tol not > 0")
    on = np.zeros(len(w), bool)
    on[[0, -1]] = True
    on[list(keep)] = True
    stack = []
    idx = np.nonzero(on)[0]
    stack += [(int(a), int(b)) for a, b in zip(idx, idx[1:])]
    while stack:
        a, b = stack.pop()
        if b <= a + 1:
            continue
        (t0, v0), (t1, v1) = w[a], w[b]
        err = np.abs(w[a + 1:b, 1] - (v0 + (v1 - v0) * (w[a + 1:b, 0] - t0) / (t1 - t0)))
        k = int(np.argmax(err))
        if err[k] > tol:
            m = a + 1 + k
            on[m] = True
            stack += [(a, m), (m, b)]
    return w[on]


def edge_times(t, v, vdd, t50):
    """(10-50%, 50-90%) times (s) of the rising edge whose 50% crossing is t50."""
    r10 = crossings(t, v, 0.1 * vdd, True)
    r90 = crossings(t, v, 0.9 * vdd, True)
    lo, hi = r10[r10 < t50], r90[r90 > t50]
    if not len(lo) or not len(hi):
        raise sl.BenchError("DIV's edge: no 10% crossing before its 50% one or no 90% after")
    return float(t50 - lo[-1]), float(hi[0] - t50)


def edge_record(t, v, vdd, t_from=0.0, tol=EDGE_TOL):
    """DIV's last rising edge after t_from, as (time from its 50% crossing, level / VDD) rows
    from its foot (0) to its top (1) (EDGE_FOOT), the 50% point (0, 0.5) among them, cut to
    the fewest rows within tol (simplify). The last two edges' 10-50% and 50-90% times must
    agree within EDGE_AGREE. Returns dict(points, a, b): the rows and the last edge's 10-50%
    and 50-90% times (s)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if len(t) < 3 or len(t) != len(v) or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise sl.BenchError("DIV's edge: no record, time not rising or a value not finite")
    r50 = crossings(t, v, 0.5 * vdd, True)
    r50 = r50[r50 > t_from]
    if len(r50) < 2:
        raise sl.BenchError(f"DIV's edge: {len(r50)} rising edges after "
                            f"{t_from * 1e9:.2f} ns, two needed")
    (a1, b1), (a2, b2) = (edge_times(t, v, vdd, x) for x in r50[-2:])
    if abs(a2 - a1) > EDGE_AGREE or abs(b2 - b1) > EDGE_AGREE:
        raise sl.BenchError(f"DIV's edge not settled: 10-50% {a1 * 1e12:.1f} then "
                            f"{a2 * 1e12:.1f} ps, 50-90% {b1 * 1e12:.1f} then {b2 * 1e12:.1f} ps")
    t50 = r50[-1]
    k = int(np.searchsorted(t, t50))          # t[k - 1] < t50 <= t[k]
    low = np.nonzero(v[:k] <= EDGE_FOOT * vdd)[0]
    high = np.nonzero(v[k:] >= (1 - EDGE_FOOT) * vdd)[0]
    if not len(low) or not len(high):
        raise sl.BenchError("DIV's edge: no foot before it or no top after it")
    i0, i1 = int(low[-1]), int(k + high[0])
    rows = [(t[i0] - t50, 0.0)] + [(t[i] - t50, v[i] / vdd) for i in range(i0 + 1, k)]
    n50 = len(rows)
    rows.append((0.0, 0.5))
    rows += [(t[i] - t50, v[i] / vdd) for i in range(k + 1 if t[k] == t50 else k, i1)]
    rows.append((t[i1] - t50, 1.0))
    pts = simplify(rows, tol, keep=(n50,))
    return dict(points=pts, a=a2, b=b2)


def div_edge(wd, hdr, net, name="div_edge"):
    """The edge deck's run (_edge_deck) and its record (edge_record)."""
    vdd = sl.corner()["vdd"]
    missing = [c for c in DIV_CELLS + ["pfd"]
               if f".subckt {c} " not in Path(net).read_text().lower()]
    if missing:
        raise sl.BenchError(f"DIV's edge: the netlist has no {', '.join(missing)} (the bench's "
                            "cell list must name the divider's div23_tspc and p_latch)")
    sl.run(wd, name, _edge_deck(hdr, net, vdd, name))
    t, cols = sl.read_wrdata(Path(wd) / f"{name}.dat")
    if len(cols) != 1:
        raise sl.BenchError(f"{name}: {len(cols)} columns in {name}.dat, 1 expected")
    return edge_record(t, cols[0], vdd, t_from=EDGE_T0)


def _loop_drivers(ref, div, vdd, edge, falls):
    """REF and DIV driven stiff as the loop has them: REF in REF_EDGE ramps centred on `ref`,
    DIV the recorded edge (edge_record's rows) with its 50% crossing on `div`; both fall at
    `falls` in REF_EDGE ramps. The offset DIV - REF is that of the two 50% crossings."""
    try:
        e = np.asarray(edge, float)
    except (TypeError, ValueError):
        raise sl.BenchError("DIV's recorded edge: not (time, level) rows of numbers")
    if e.ndim != 2 or e.shape[1] != 2 or len(e) < 3 or e[0, 1] != 0.0 or e[-1, 1] != 1.0 \
            or not np.any((e[:, 0] == 0.0) & (e[:, 1] == 0.5)):
        raise sl.BenchError("DIV's recorded edge: not rows from 0 to 1 through (0, 0.5)")
    if len(ref) != len(div) or len(ref) != len(falls):
        raise sl.BenchError("drivers: one DIV edge and one fall per REF edge")
    h = REF_EDGE / 2
    dpts = [(0.0, 0.0)]
    for d, f in zip(div, falls):
        if d + e[-1, 0] >= f - h:
            raise sl.BenchError(f"DIV's recorded edge ({e[-1, 0] * 1e12:.0f} ps after its 50% "
                                "crossing) does not end before DIV falls")
        dpts += [(d + x, vdd * y) for x, y in e] + [(f - h, vdd), (f + h, 0.0)]
    return (f"VREF REF 0 PWL({stiff_pwl(_ramps(ref, falls, vdd, REF_EDGE))})\n"
            f"VDIV DIV 0 PWL({stiff_pwl(dpts)})\n")


def filter_plan(offsets, cycles=FILTER_CYCLES, warm=FILTER_WARM):
    """Source edges of the filter-loaded deck: `warm` cycles at the first offset, then
    `cycles` reference cycles at each offset in the order given. Returns (REF edges, DIV
    edges, window starts of every cycle, warm ones included); both sources fall FILTER_FALL
    after their cycle's REF edge (filter_falls)."""
    if cycles < 1 or warm < 0 or not len(offsets):
        raise sl.BenchError("filter plan: no offsets or no cycles")
    ref, div, starts = [], [], []
    seq = [offsets[0]] * warm + [o for o in offsets for _ in range(cycles)]
    for k, x in enumerate(seq):
        t0 = (k + 1) * T_REF
        ref.append(t0)
        div.append(t0 + x * 1e-12)
        starts.append(t0 - 1e-9)
    return ref, div, starts


def filter_order(offsets):
    """The order the deck runs the offsets in: rising. Each offset then follows its neighbour
    (100 ps away), so the step in the pulse's charge from one offset to the next is small,
    and the charges below the zero and above it nearly cancel, so VT comes back near its
    start (filter_pump's docstring)."""
    return sorted(float(x) for x in offsets)


def filter_falls(ref):
    """The falling edges of REF and DIV in the filter-loaded deck: both FILTER_FALL after the
    cycle's REF edge, together (one burst of the buffers' and the detector's falling-edge
    activity a cycle, not two: 13% fewer time points in a probe at tt)."""
    return [t + FILTER_FALL for t in ref]


def measured(q_all, cycles=FILTER_CYCLES, warm=FILTER_WARM):
    """(measured, before): from the charges of every cycle of a filter-loaded deck in order
    (filter_plan's), each offset's last cycle and the one before it (NaN when one cycle)."""
    q_all = np.asarray(q_all, float)
    if cycles < 1 or warm < 0 or len(q_all) <= warm or (len(q_all) - warm) % cycles:
        raise sl.BenchError(f"filter deck: {len(q_all)} cycles do not make {warm} warm ones "
                            f"and whole groups of {cycles}")
    q = q_all[warm:].reshape(-1, cycles)
    prev = q[:, -2] if cycles > 1 else np.full(len(q), np.nan)
    return q[:, -1].copy(), prev.copy()


def _filter_deck(hdr, net, vdd, offsets, cvt, vt0, name, hint, edge, cycles=FILTER_CYCLES,
                 warm=FILTER_WARM):
    ref, div, starts = filter_plan(offsets, cycles, warm)
    tstop = starts[-1] + T_REF + 0.1e-9
    wires = "".join(f"{n} {'VTRF' if node == 'VTR' else node} 0 {v}\n"
                    for n, node, v in level_wires())
    # the filter's own nodes start at vt0 (.ic), not at the cold start's hint
    own = {"vt", "vtf", "vtrf", "xl.n1", "qi"}
    keep = "".join(line + "\n" for line in hint.splitlines()
                   if not any(line.lower().startswith(f".nodeset v({n})=") for n in own))
    return f"""* detpump: charge per reference cycle into the filter (lpf, the ring's load on VTR)
.include {hdr}
.include {net}
{_supplies(vdd)}{_codes().format(v=vdd)}XB EN ITR ITC ITB VMID VCM VDD VCC 0 bias
XC VMID RREP TRIM3 TRIM2 TRIM1 TRIM0 PRESET VT DUMP IUP IDN VDD 0 cp_core
* REF and DIV as the loop drives them: REF in {REF_EDGE * 1e12:.0f} ps ramps, DIV the divider's edge
{_loop_drivers(ref, div, vdd, edge, filter_falls(ref))}XP REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD 0 pfd
{_idle(vdd)}XS UP UPB DN DNB VT DUMP IUP IDN VDD 0 cp_sw
* the ammeter: every current of the pump's node (switches, bleed, dump buffer's input) into
* the filter; integrated in the simulation, 1 mV on QI is 1 fC into the filter
VAM VT VTF 0
FQ 0 QI VAM 1
CQ QI 0 1p
XL VTF RC3 RC2 RC1 RC0 RREP VDD 0 VTRF lpf
* the ring's tuning port on VTR: its varactors' capacitance at the deck's VT (ring_cvt)
CVT VTRF 0 {cvt:.6e}
* the levels' wire loads (spice/cp.spice; Cw_vtr of spice/sculptspread.spice on VTR)
{wires}.ic v(vtf)={vt0} v(xl.n1)={vt0} v(vtrf)={vt0} v(qi)=0
{keep}{OPTIONS}
.control
set num_threads=1
set numdgt=12
save v(qi) v(vtf) v(vtrf)
{FILTER_TRAN.format(tstop=tstop)}
wrdata {name}.dat v(qi) v(vtf) v(vtrf)
.endc
.end
""", starts


def filter_fit(offsets_ps, q, icp_dc):
    """The zero and the slope of the net charge per cycle against offset: a least-squares
    parabola q(x) = a + b u + c u^2 (u = x - mean of x) through every point; the zero is its
    root between the offsets where the charge changes sign, the slope there b + 2 c u0.
    Each side's straight-line least-squares slope (points below the zero, points above) shows
    the curvature. The offsets may come in any order. Returns dict(zero_s, slope_a, lo_a,
    hi_a, rms_c); raises NotFound when the charge has no sign change from below to above
    inside the offsets, when a side has fewer than two points, or when the slope at the zero
    lies outside FILTER_SLOPE_RANGE x icp_dc."""
    x = np.asarray(offsets_ps, float)
    q = np.asarray(q, float)
    if len(x) != len(q) or len(x) < 5 or not np.all(np.isfinite(q)) \
            or not np.all(np.isfinite(x)):
        raise sl.BenchError("filter fit: offsets and charges differ in length, are fewer than "
                            "5, or are not finite")
    if not icp_dc > 0:
        raise sl.BenchError(f"filter fit: DC Icp not positive ({icp_dc:.3g} A)")
    k = np.argsort(x)
    x, q = x[k], q[k]
    if np.any(np.diff(x) <= 0):
        raise sl.BenchError("filter fit: an offset is repeated")
    up = [i for i in range(len(x) - 1) if q[i] < 0 <= q[i + 1]]
    if len(up) != 1 or not (q[0] < 0 < q[-1]):
        raise NotFound("filter-loaded zero: the charge does not rise through zero exactly once "
                       f"inside {x[0]:.0f} to {x[-1]:.0f} ps")
    i = up[0]
    xm = float(x.mean())
    u = x - xm
    c, b, a = np.polyfit(u, q, 2)
    # the parabola's root, by bisection, between the offsets either side of the sign change
    # widened by one offset each way (with scattered points the fit need not cross inside
    # the sign change's own interval)
    lo, hi = x[max(i - 1, 0)] - xm, x[min(i + 2, len(x) - 1)] - xm
    f = lambda v: a + b * v + c * v * v  # noqa: E731
    if not f(lo) < 0 < f(hi):
        raise NotFound("filter-loaded zero: the fitted parabola does not rise through zero "
                       f"between {lo + xm:.0f} and {hi + xm:.0f} ps")
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if f(mid) < 0 else (lo, mid)
    u0 = 0.5 * (lo + hi)
    x0 = u0 + xm
    slope = (b + 2 * c * u0) / 1e-12
    rms = float(np.sqrt(np.mean((q - (a + b * u + c * u * u)) ** 2)))
    sides = []
    for m in (x < x0, x > x0):
        if m.sum() < 2:
            raise NotFound(f"filter-loaded zero at {x0:.1f} ps: fewer than two offsets on one "
                           "side of it")
        sides.append(float(np.polyfit(x[m] * 1e-12, q[m], 1)[0]))
    r = slope / icp_dc
    if not FILTER_SLOPE_RANGE[0] <= r <= FILTER_SLOPE_RANGE[1]:
        raise NotFound(f"filter-loaded slope {slope * 1e6:.2f} uA is {r:.3f} x the DC Icp "
                       f"{icp_dc * 1e6:.2f} uA, outside {FILTER_SLOPE_RANGE[0]} to "
                       f"{FILTER_SLOPE_RANGE[1]}")
    return dict(zero_s=x0 * 1e-12, slope_a=slope, lo_a=sides[0], hi_a=sides[1], rms_c=rms)


def icp_dc_at(wd, hdr, net, vt, hint=""):
    """(I_UP, I_DN) in A at VT = vt, TRIM 1000, switches held, each without the bleed: the
    three operating points of the sample runs' deck at that VT; hint: the cold start's
    .nodeset lines as Newton's start (ngspice passes over those of nodes this deck lacks)."""
    vdd = sl.corner()["vdd"]
    deck = _op_deck(hdr, net, vdd)
    if f"VT VT 0 {VT_HOLD}\n" not in deck or "\n.control\n" not in deck:
        raise sl.BenchError("icp_dc_at: the operating-point deck has no VT source to move")
    deck = deck.replace(f"VT VT 0 {VT_HOLD}\n", f"VT VT 0 {vt}\n")
    deck = deck.replace("\n.control\n", "\n" + hint + ".control\n", 1)
    out = sl.run(wd, "filter_icp", deck)
    v = sl.measures(out, ["i_off", "i_upon", "i_dnon"])
    return v["i_upon"] - v["i_off"], -(v["i_dnon"] - v["i_off"])


def filter_record(wd, name, offsets, cycles=FILTER_CYCLES, warm=FILTER_WARM):
    """(t, QI, VT, VTR, window starts) of a filter-loaded deck's run, read from NAME.dat."""
    _, _, starts = filter_plan(offsets, cycles, warm)
    t, cols = sl.read_wrdata(Path(wd) / f"{name}.dat")
    if len(cols) != 3:
        raise sl.BenchError(f"{name}: {len(cols)} columns in {name}.dat, 3 expected")
    if not (np.all(np.isfinite(cols[1])) and np.all(np.isfinite(cols[2]))):
        raise sl.BenchError(f"{name}: VT or VTR not finite")
    return t, cols[0], cols[1], cols[2], starts


def filter_pump(wd, hdr, net, cvt, vt0=0.6, name="filter_q", hint=""):
    """The detector and pump with VT on the real filter: net charge per reference cycle into
    the filter against DIV - REF, its zero and its slope (design review W1).

    wd, hdr, net as the other decks; cvt (F) the ring's tuning-port capacitance on VTR; vt0
    the filter's start VT; hint the cold start's .nodeset lines (start_hint), or "" to run
    the cold start here. Returns dict(zero_offset_s, icp_eff_a, icp_lo_a, icp_hi_a,
    offsets_ps, q_c, vt_min_v, vt_max_v, q_prev_c, fit_rms_c, icp_dc_a, div_edge,
    div_edge_s): the offsets rising and each one's measured charge (C), the charge of the
    cycle before it at the same offset, VT's range at the cycles' window starts, the
    parabola's rms residual, the DC Icp the slope is judged against (I_UP at vt0, TRIM 1000:
    near the zero DIV lags, so only the UP pulse's width moves with the offset), DIV's
    recorded edge ((time from its 50% crossing, level / VDD) rows) and its 10-50% and 50-90%
    times (s). Raises NotFound (a BenchError) when no zero lies inside the offsets or the
    slope is outside 0.5 to 2 x that Icp, and BenchError on a record it cannot read, on
    levels that put an unknown load on DIV, or on a netlist without div23_tspc and p_latch.

    REF and DIV as the loop drives them (_loop_drivers): REF in REF_EDGE (20 ps) ramps driven
    stiff, as the whole deck and bench loop's runs drive the IP's REF pin; DIV the edge of the
    divider's last cell as the IP makes it, recorded first in a short deck of its own
    (div_edge: cell 4 with DIV's loads in the levels, the detector among them) and replayed
    stiff at each cycle with its 50% crossing at the cycle's offset after REF's. The offset
    is the two 50% crossings' difference, as bench loop reads the loop's edge error. The
    detector's zero moves with its inputs' edges (hand runs of this deck's variants at tt
    and ss_hot, schematic, notes/pump-on-filter.md): with REF and DIV alike (both through the
    kit buffers, or both 20 ps ramps) the zero was 570.0 and 595.7 ps; with REF a 20 ps ramp
    and DIV the whole deck's slow edge (10-50% 56 and 78 ps, 50-90% 101 and 137 ps) it was
    44.6 and 61.4 ps lower, DIV's edge reaching the detector later than its 50% crossing
    says. The recorded edge (56.8 / 98.1 ps at tt, 79.5 / 133.4 at ss_hot) is the whole
    deck's within 3 ps, and at tt the zero with cell 4 and its loads in this deck itself
    (no replay) came within 0.2 ps of the replayed edge's, at about four times the cost. The
    modulator's cycle-to-cycle pattern about the mean offset (+-0.6 ring period at 2.96 GHz)
    is left out: run to its periodic state it moved the zero by +0.8 ps at tt and -1.3 ps at
    ss_hot against constant offsets run as long (eight cycles each).

    The deck (_filter_deck): bias, cp_core, cp_sw and pfd as in the charge decks (TRIM 1000,
    DLY 011), REF and DIV as above, the lpf cell at RCODE 1000 on the filter's
    node VTF, joined to the pump's node VT (cp_sw's and cp_core's: switches, bleed, the dump
    buffer's input) by the ammeter VAM, whose current is integrated in the simulation (FQ
    into CQ: 1 mV is 1 fC); on VTR the ring's tuning port as cvt; the levels' wire loads
    (level_wires: spice/cp.spice's, and Cw_vtr). The filter's nodes start at vt0 (.ic; the
    operating point is solved with them held, then let go), every other node from the cold
    start's hint (PG among them); an operating point from ngspice's transient op fails the
    run. Steps of at most 200 ps, reltol 1e-4: at tt over 36 cycles (nine offsets of four
    cycles) they gave the charges of steps of at most 50 ps within 0.043 fC rms, 0.14 fC at
    most, and the same zero within 0.2 ps and slope within 0.2% from 231 in place of 348
    time points a cycle; reltol 1e-3 moved the charges by 0.42 fC rms and the slope by 1%,
    and 2e-4 and 3e-4 (17% and 27% fewer iterations, this deck at tt) moved single charges by
    up to 0.28 fC and the zero by 1.4 and 0.6 ps. REF and DIV fall together FILTER_FALL after
    REF rises (filter_falls): 13% fewer time points, charges within 0.036 fC rms of separate
    falls (same probe).

    Offsets 250 to 850 ps in 100 ps steps, run rising after FILTER_WARM more cycles at the
    first: the zero lay at 496 to 654 ps over the five corners (bench detpump, hand runs,
    schematic), so two or more offsets lie on each side, and a parabola through the seven
    shows the curvature (icp_lo_a, icp_hi_a: the straight-line slopes of the points below
    and above the zero).

    Cycles: after a step of the offset the charge per cycle settles with the filter's own
    mode (R1 against C2, C3 and C_VT, ~15 ns at tt: the shortfall halves each cycle after the
    second). A probe at tt with eight cycles at each of nine offsets 75 ps apart, rising: the
    second cycle was 0.23 to 0.36 fC short of the eighth, the third 0.11 to 0.17, the fourth
    0.05 to 0.09, the eighth within ~0.01 fC of the cycles before it. Rising, every offset
    comes by the same step, so the shortfall is nearly the same at each: it moves the zero,
    hardly the slope (zero from the third cycles 569.6 ps against 567.9 from the eighth,
    slope 109.6 against 110.0 uA). So each offset runs three cycles and the third is
    measured; the second is returned beside it (q_prev_c: bench detpump prints the largest
    difference as filter_settle_fc). With this deck's 100 ps steps the zero from the second
    cycles lay 1.3 to 3.2 ps above the third's at the five corners, the slope 0.1 to 0.3%
    under it: the third is still short of the periodic state by about as much again (so
    zero_offset_ps reads a few ps late), and each more cycle an offset costs 7 cycles of
    ~230 time points. The first offset gets two more: the operating point is the idle
    pump's, and the bleed first pulls VT down through R1 (23 mV in 9 ns at tt).

    Order: rising, so each offset follows a neighbour. The filter is free, so VT drifts with
    the net charge; the charges below the zero and above it nearly cancel, and at tt VT at
    the window starts stayed within 0.556 to 0.602 V. VT's slow level moves the figures
    little (the same sweep from 0.55 and 0.65 V: zero 569.9 and 567.4 ps, slope 110.2 and
    110.0 uA). Alternating sides of the zero keeps VT nearer its start but steps the offset
    by up to 600 ps: after three cycles the shortfall was 0.8 fC (the same probe's sweep in
    that order), five times the rising sweep's."""
    vdd = sl.corner()["vdd"]
    if not cvt > 0:
        raise sl.BenchError(f"filter deck: the ring's C_VT must be positive ({cvt})")
    edge = div_edge(wd, hdr, net, f"{name}_edge")
    if not hint:
        hint, _ = cold_start(wd, hdr, net)
    order = filter_order(FILTER_OFFSETS_PS)
    deck, starts = _filter_deck(hdr, net, vdd, order, cvt, vt0, name, hint, edge["points"])
    run_tran(wd, name, deck, fallback=False)
    t, qv, vt, _, starts = filter_record(wd, name, order)
    q, q_prev = measured(cycle_charges(t, qv, starts))
    vts = np.interp(starts, t, vt)
    i_up, _ = icp_dc_at(wd, hdr, net, vt0, hint)
    ft = filter_fit(order, q, i_up)
    k = np.argsort(order)
    return dict(zero_offset_s=ft["zero_s"], icp_eff_a=ft["slope_a"], icp_lo_a=ft["lo_a"],
                icp_hi_a=ft["hi_a"], offsets_ps=[float(order[j]) for j in k],
                q_c=[float(q[j]) for j in k], vt_min_v=float(vts.min()),
                vt_max_v=float(vts.max()), q_prev_c=[float(q_prev[j]) for j in k],
                fit_rms_c=ft["rms_c"], icp_dc_a=float(i_up),
                div_edge=[(float(x), float(y)) for x, y in edge["points"]],
                div_edge_s=(edge["a"], edge["b"]))


# ---------------------------------------------------------------- overlap and blind time
BLOCK = 6e-9           # blind deck: one block per delay
LAG = 2.0e-9           # the lagging edge, after the block's first leading edge
CLOSE = 4.0e-9         # both inputs together: every block ends with both outputs low
PULSE_HIGH = 1.0e-9    # input high time in the blind deck: the detector sets a side whose
                       # edge came during the reset only if that input is still high when the
                       # reset ends (a 0.3 ns high time lost such edges at tt, 270 ps "blind");
                       # the reference is high for 5 ns. The leading input is low for 0.9 ns
                       # or more before its second edge.
KEPT_AFTER = 0.8e-9    # a registered edge keeps its output high this long after the edge
LOW_MIN = 0.4e-9       # least low time before the closing edges (the arm node's precharge)


def blind_plan(deltas, deltas_dn=None):
    """Source edges and block starts: first a block of simultaneous edges (overlap), then for
    each delta an UP-side block (REF at t, DIV at t + LAG, REF again at t + LAG + delta, both
    at t + CLOSE), then the DN side with REF and DIV swapped, for each of deltas_dn (the same
    delays when None)."""
    deltas_dn = list(deltas) if deltas_dn is None else list(deltas_dn)
    if any(d < 0 or d * 1e-12 + LAG + max(KEPT_AFTER, PULSE_HIGH + SRC_EDGE + LOW_MIN) > CLOSE
           for d in list(deltas) + deltas_dn):
        raise sl.BenchError("blind plan: a delay runs into the block's closing edges")
    ref, div = [1e-9], [1e-9]
    t = 1e-9 + BLOCK
    ub, db = [], []
    for d in deltas:
        ref += [t, t + LAG + d * 1e-12, t + CLOSE]
        div += [t + LAG, t + CLOSE]
        ub.append(t)
        t += BLOCK
    for d in deltas_dn:
        div += [t, t + LAG + d * 1e-12, t + CLOSE]
        ref += [t + LAG, t + CLOSE]
        db.append(t)
        t += BLOCK
    return sorted(ref), sorted(div), ub, db, t


def _blind_deck(hdr, net, vdd, deltas, name, deltas_dn=None):
    ref, div, ub, db, tstop = blind_plan(deltas, deltas_dn)
    deck = f"""* detpump: overlap and blind time
.include {hdr}
.include {net}
{_supplies(vdd)}{_codes().format(v=vdd)}{_drivers(ref, div, vdd, high=PULSE_HIGH)}XP REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD 0 pfd
{_idle(vdd)}XS UP UPB DN DNB VTX DUMPX IUPX IDNX VDD 0 cp_sw
VVTX VTX 0 {VT_HOLD}
VDMX DUMPX 0 {VT_HOLD}
VIUX IUPX 0 {VT_HOLD + 0.1}
VIDX IDNX 0 {VT_HOLD - 0.1}
.options method=trap
.control
set num_threads=1
save v(UP) v(DN)
tran 2p {tstop:.6e} 0 30p
wrdata {name}.dat v(UP) v(DN)
.endc
.end
"""
    return deck, ub, db


def crossings(t, v, level, rising):
    """Times where v crosses level (linear interpolation), rising or falling."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    s = np.sign(v - level)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def overlap(t, up, dn, level, t_end):
    """Time both UP and DN are above level, for their first pulses before t_end."""
    t = np.asarray(t, float)
    m = t < t_end
    ur, uf = crossings(t[m], np.asarray(up)[m], level, True), \
        crossings(t[m], np.asarray(up)[m], level, False)
    dr, df = crossings(t[m], np.asarray(dn)[m], level, True), \
        crossings(t[m], np.asarray(dn)[m], level, False)
    if not (len(ur) and len(uf) and len(dr) and len(df)):
        raise sl.BenchError("overlap: UP or DN did not pulse for simultaneous edges")
    if uf[0] < ur[0] or df[0] < dr[0]:
        raise sl.BenchError("overlap: an output fell before it rose")
    return max(0.0, float(min(uf[0], df[0]) - max(ur[0], dr[0])))


def registered(t, sig, blocks, deltas, level):
    """For each block: the output still above level KEPT_AFTER after the second leading edge
    (a lost edge leaves only the reset loop's short pulse)."""
    return [bool(np.interp(t0 + LAG + d * 1e-12 + KEPT_AFTER, t, sig) > level)
            for t0, d in zip(blocks, deltas)]


def first_registered(deltas, ok):
    """The smallest delta from which every larger one is registered (the blind time); raises
    when the largest is not registered."""
    if len(deltas) != len(ok) or not len(ok):
        raise sl.BenchError("blind: no blocks")
    if not ok[-1]:
        raise NotFound(f"blind time above {deltas[-1]} ps")
    k = len(ok) - 1
    while k > 0 and ok[k - 1]:
        k -= 1
    return float(deltas[k])


def _blind_run(wd, hdr, net, deltas, name):
    vdd = sl.corner()["vdd"]
    deck, ub, db = _blind_deck(hdr, net, vdd, deltas, name)
    run_tran(wd, name, deck)
    t, (up, dn) = sl.read_wrdata(Path(wd) / f"{name}.dat")
    h = vdd / 2
    return (t, up, dn, h, first_registered(deltas, registered(t, up, ub, deltas, h)),
            first_registered(deltas, registered(t, dn, db, deltas, h)))


def blind_and_overlap(wd, hdr, net):
    """(overlap s, blind ps): coarse search, then fine steps below the coarse answer."""
    t, up, dn, h, bu, bd = _blind_run(wd, hdr, net, BLIND_COARSE, "blind_a")
    ov = overlap(t, up, dn, h, 3e-9)
    step = BLIND_COARSE[1] - BLIND_COARSE[0]
    if max(bu, bd) == 0.0:
        return ov, 0.0
    # one deck for both sides' brackets, each side run at its own bracket's delays only
    # (a side registered from 0 ps needs none)
    fine = [[b - step + k * BLIND_FINE_PS for k in range(1, int(step / BLIND_FINE_PS))]
            if b > 0 else [] for b in (bu, bd)]
    if not fine[0] and not fine[1]:
        return ov, max(bu, bd)
    vdd = sl.corner()["vdd"]
    deck, ub, db = _blind_deck(hdr, net, vdd, fine[0], "blind_b", fine[1])
    run_tran(wd, "blind_b", deck)
    t2, (up2, dn2) = sl.read_wrdata(Path(wd) / "blind_b.dat")
    res = []
    for b, ds, sig, blocks in ((bu, fine[0], up2, ub), (bd, fine[1], dn2, db)):
        if not ds:
            res.append(b)
            continue
        ok = registered(t2, sig, blocks, ds, h) + [True]
        res.append(first_registered(ds + [b], ok))
    return ov, max(res)


# ---------------------------------------------------------------- ring gain and spur
def nearest_band(f_probe, band_probe=BAND_PROBE, target=F_CARRIER, k=BAND_K):
    """The band nearest `target` from one band's f at 0.6 V, by the plan f = F0 / (1 + k b)."""
    if f_probe <= 0:
        raise sl.BenchError("band probe: no frequency")
    f0 = f_probe * (1 + k * band_probe)
    b = (f0 / target - 1) / k
    return int(min(15, max(0, round(b))))


def kv(f_lo, f_hi, vt=KV_VT):
    """Kv (Hz/V) from f at the two VT points; must be positive."""
    g = (f_hi - f_lo) / (vt[1] - vt[0])
    if not g > 0:
        raise sl.BenchError(f"Kv not positive: {f_lo:.6g} to {f_hi:.6g} Hz")
    return g


def ring_kv(wd, hdr, net):
    """(band, Kv Hz/V) of the ring at the corner (bench/osc.py's measure)."""
    import osc
    f5 = osc.measure(wd, hdr, net, [(BAND_PROBE, VT_HOLD)])[0]
    b = nearest_band(f5)
    f = osc.measure(wd, hdr, net, [(b, KV_VT[0]), (b, KV_VT[1])])
    return b, kv(f[0], f[1])


def fundamental(t, v, f, t0, n, harmonics=8):
    """Amplitude (peak) of the component at f of v over n whole periods from t0: a least-
    squares fit of an offset, a straight-line drift and the first `harmonics` harmonics of f
    (jointly, so the drift takes none of the fundamental), on a uniform resampling."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    t1 = t0 + n / f
    if n < 1 or len(t) < 2 or t0 < t[0] or t1 > t[-1]:
        raise sl.BenchError("ripple window outside the run")
    m = 128 * n
    g = t0 + (np.arange(m) + 0.5) * (t1 - t0) / m
    vg = np.interp(g, t, v)
    if not np.all(np.isfinite(vg)):
        raise sl.BenchError("ripple: a value is not finite")
    x = (g - t0) * f
    cols = [np.ones(m), x]
    for k in range(1, harmonics + 1):
        cols += [np.cos(2 * np.pi * k * x), np.sin(2 * np.pi * k * x)]
    coef = np.linalg.lstsq(np.column_stack(cols), vg, rcond=None)[0]
    return float(math.hypot(coef[2], coef[3]))


def spur_dbc(kv_hz_v, ripple_v, fref=F_REF):
    """20 log10(Kv A / (2 fref)): the reference sideband of narrow-band FM."""
    if kv_hz_v <= 0 or ripple_v <= 0:
        raise sl.BenchError("spur: Kv and the ripple must be positive")
    return 20 * math.log10(kv_hz_v * ripple_v / (2 * fref))


def ring_cvt(wd, hdr, net):
    """The ring's tuning-port capacitance (F) at VT 0.6 V: the small-signal deck of the
    model's fit (model/fit.py: the four stages' varactors on VT at the ring's balanced
    operating point, band 8; the bank is on the outputs, so C_VT is band-independent)."""
    sys.path.insert(0, str(sl.ROOT / "model"))
    import fit
    out = sl.run(wd, "ring_cvt", fit._cvt_deck(hdr, net, [VT_HOLD], sl.corner()))
    return fit.cvt_parse(out, 1)[0]


def _spur_deck(hdr, net, vdd, offset_ps, cvt, edge, hint=""):
    """The filter-loaded deck's circuit without its ammeter (the lpf cell on VT, the ring's
    load and the levels' wire loads), REF and DIV driven as there (_loop_drivers: REF's
    REF_EDGE ramps, DIV the divider's recorded edge `edge`) at one offset for SPUR_WARM +
    SPUR_CYCLES cycles, falling together, steps of at most 200 ps (with the kit buffers at tt
    at 570 ps: ripple 8974.1 uV against 8978.2 with separate falls and steps of at most
    50 ps, 1106 against 1968 time points)."""
    n = SPUR_WARM + SPUR_CYCLES
    ref = [(k + 1) * T_REF for k in range(n + 1)]
    div = [t + offset_ps * 1e-12 for t in ref]
    tstop = ref[-1] + 0.2e-9
    wires = "".join(f"{w} {node} 0 {v}\n" for w, node, v in level_wires())
    own = {"vt", "vtf", "vtrf", "vtr", "xl.n1", "qi"}
    keep = "".join(line + "\n" for line in hint.splitlines()
                   if not any(line.lower().startswith(f".nodeset v({n})=") for n in own))
    return f"""* detpump: VTR ripple at the filter-loaded zero, filter free
.include {hdr}
.include {net}
{_supplies(vdd)}{_codes().format(v=vdd)}XB EN ITR ITC ITB VMID VCM VDD VCC 0 bias
XC VMID RREP TRIM3 TRIM2 TRIM1 TRIM0 PRESET VT DUMP IUP IDN VDD 0 cp_core
XL VT RC3 RC2 RC1 RC0 RREP VDD 0 VTR lpf
* REF and DIV as the loop drives them (as in the filter-loaded deck)
{_loop_drivers(ref, div, vdd, edge, filter_falls(ref))}XP REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD 0 pfd
{_idle(vdd)}XS UP UPB DN DNB VT DUMP IUP IDN VDD 0 cp_sw
* the ring's tuning port on VTR: its varactors' capacitance at VT 0.6 V (ring_cvt)
CVT VTR 0 {cvt:.6e}
* the levels' wire loads (spice/cp.spice; Cw_vtr of spice/sculptspread.spice on VTR)
{wires}.ic v(vt)={VT_HOLD} v(xl.n1)={VT_HOLD} v(vtr)={VT_HOLD}
{keep}{OPTIONS}
.control
set num_threads=1
set numdgt=12
save v(vtr)
{FILTER_TRAN.format(tstop=tstop)}
wrdata spur.dat v(vtr)
.endc
.end
"""


def ripple(wd, hdr, net, offset_ps, cvt, edge, hint=""):
    vdd = sl.corner()["vdd"]
    run_tran(wd, "spur", _spur_deck(hdr, net, vdd, offset_ps, cvt, edge, hint),
             fallback=not hint)
    t, (v,) = sl.read_wrdata(Path(wd) / "spur.dat")
    t0 = (SPUR_WARM + 1) * T_REF - 1e-9
    return fundamental(t, v, F_REF, t0, SPUR_CYCLES)


# ---------------------------------------------------------------- main
def _filter_or_why(wd, hdr, net, cvt, hint):
    """(filter_pump's dict, None), or (None, why) when it finds no zero or slope (NotFound)."""
    try:
        return filter_pump(wd, hdr, net, cvt, VT_HOLD, "filter_q", hint), None
    except NotFound as e:
        return None, str(e)


def _has_cells(net, names):
    text = Path(net).read_text().lower()
    return [n for n in names if f".subckt {n} " not in text]


def main():
    t_start = time.time()
    c = sl.corner()
    wd = sl.workdir("detpump")
    hdr = sl.header(wd)
    sample = is_sample()
    net = sl.netlist(wd, CELLS if sample else CELLS + RING_CELLS + DIV_CELLS)
    missing = _has_cells(net, CELLS if sample else CELLS + RING_CELLS + DIV_CELLS)
    if missing:
        raise sl.BenchError(f"the netlist has no {', '.join(missing)}: the bench's cell list "
                            "must name pfd, cp_sw, cp_core, lpf, bias, vco_cell, ef, outbuf, "
                            "div23_tspc and p_latch")
    shifts_a = NOISE_SHIFTS + [0.0] * len([x for x in OFFSETS if x <= 0])
    shifts_n = SAMPLE_NOISE_SHIFTS if sample else NOISE_SHIFTS
    with ThreadPoolExecutor(max_workers=sl.JOBS) as ex:
        fst = ex.submit(cold_start, wd, hdr, net)
        fdc = ex.submit(icp_op if sample else _pump_dc, wd, hdr, net)
        hint, start = fst.result()
        if sample:
            offs = SAMPLE_OFFSETS
            fqa = ex.submit(_charges, wd, hdr, net, [0.0] * len(shifts_n) + offs,
                            "charge_s", shifts_n + [0.0] * len(offs), hint)
        else:
            offs = OFFSETS
            neg = [x for x in OFFSETS if x <= 0]
            pos = [x for x in OFFSETS if x >= 0] + LOCK_FIT_PS
            fqa = ex.submit(_charges, wd, hdr, net, [0.0] * len(NOISE_SHIFTS) + neg,
                            "charge_a", shifts_a, hint)
            fqb = ex.submit(_charges, wd, hdr, net, pos, "charge_b", None, hint)
            fbl = ex.submit(blind_and_overlap, wd, hdr, net)
            fkv = ex.submit(ring_kv, wd, hdr, net)
            fcv = ex.submit(ring_cvt, wd, hdr, net)
            ffp = ex.submit(_filter_or_why, wd, hdr, net, fcv.result(), hint)
        if sample:
            i_up0, i_dn0 = fdc.result()
        else:
            vt, ib, iup, idn, vb, iup_t, idn_t = fdc.result()
            i_up0 = float(np.interp(VT_HOLD, vt, iup))
            i_dn0 = float(np.interp(VT_HOLD, vt, idn))
        qa = fqa.result()
        qn = qa[:len(shifts_n)]
        if sample:
            q = qa[len(shifts_n):]
        else:
            qb = fqb.result()
            nb = len([x for x in OFFSETS if x >= 0])
            q_lock = qb[nb:]
            # offset 0 is in both halves: keep deck a's
            q = np.concatenate([qa[len(NOISE_SHIFTS):], qb[1:nb]])
            try:
                t_lock = zero_offset(LOCK_FIT_PS, q_lock)
            except NotFound as e:
                t_lock, lock_msg = None, str(e)
            fp, filter_msg = ffp.result()
            fsp = None if fp is None else \
                ex.submit(ripple, wd, hdr, net, fp["zero_offset_s"] * 1e12, fcv.result(),
                          fp["div_edge"], hint)
    icp_a = 0.5 * (i_up0 + i_dn0)
    noise = charge_noise(qn)
    dz, step, slope = dead_zone_on_grid(offs, q, icp_a, noise)
    np.savetxt(Path(wd) / "charge.txt", np.column_stack([offs, q]),
               header="offset_ps charge_C (DIV - REF; VT held at 0.6 V)")
    sl.figure("icp_ua", icp_a * 1e6)
    sl.figure("dead_zone_ps", dz)
    sl.figure("charge_noise_fc", noise * 1e15)
    sl.figure("offset_step_ps", step)
    if sample:
        sl.figure("run_s", time.time() - t_start)
        print(f"# corner {c['name']} mismatch sample {os.environ.get('SIGNOFF_SEED')}: "
              "dead zone only", flush=True)
        return
    i_b0 = float(np.interp(VT_HOLD, vt, ib))
    lo_u, hi_u = window(vt, iup, i_up0)
    lo_d, hi_d = window(vt, idn, i_dn0)
    ratio_up, ratio_dn = gain_ratios(offs, q, icp_a)
    try:
        overlap_s, blind = fbl.result()
        blind_msg = None
    except NotFound as e:
        overlap_s, blind, blind_msg = None, None, str(e)
    band, kv_hz = fkv.result()
    a = fsp.result() if fsp is not None else None
    np.savetxt(Path(wd) / "pump_dc.txt", np.column_stack([vt, iup, idn, ib, iup_t, idn_t]),
               header="VT_V I_UP_A I_DN_A I_bleed_A I_UP_top_A I_DN_top_A")
    sl.figure("iup_ua", i_up0 * 1e6)
    sl.figure("idn_ua", i_dn0 * 1e6)
    sl.figure("bleed_ua", i_b0 * 1e6)
    sl.figure("bleed_pct", 100 * i_b0 / icp_a)
    sl.figure("window_lo_v", max(lo_u, lo_d))
    sl.figure("window_hi_v", min(hi_u, hi_d))
    sl.figure("iup_top_ua", float(np.interp(VT_HOLD, vt, iup_t)) * 1e6)
    sl.figure("idn_top_ua", float(np.interp(VT_HOLD, vt, idn_t)) * 1e6)
    sl.figure("iup_top_min_pct", worst_drop_pct(vt, iup_t))
    sl.figure("idn_top_min_pct", worst_drop_pct(vt, idn_t))
    sl.figure("vmid_v", vb["v(vmid)"])
    sl.figure("vcm_v", vb["v(vcm)"])
    sl.figure("gain_min_ua", float(slope.min()) * 1e6)
    sl.figure("gain_max_ua", float(slope.max()) * 1e6)
    sl.figure("gain_ratio_up", ratio_up)
    sl.figure("gain_ratio_dn", ratio_dn)
    sl.figure("q0_fc", float(np.interp(0.0, offs, q)) * 1e15)
    sl.figure("kv_band", band, "{:d}")
    sl.figure("kv_mhz_v", kv_hz / 1e6)
    sl.figure("ring_cvt_pf", fcv.result() * 1e12)
    if blind_msg is None:
        sl.figure("overlap_ps", overlap_s * 1e12)
        sl.figure("blind_ps", blind)
    else:
        print(f"# overlap_ps and blind_ps not printed: {blind_msg}", flush=True)
    sl.figure("blind_found", int(blind_msg is None), "{:d}")
    if t_lock is not None:
        sl.figure("lock_offset_ps", t_lock)
    else:
        print(f"# lock_offset_ps not printed: {lock_msg}", flush=True)
    if fp is not None:
        sl.figure("zero_offset_ps", fp["zero_offset_s"] * 1e12)
        sl.figure("icp_eff_ua", fp["icp_eff_a"] * 1e6)
        sl.figure("icp_eff_lo_ua", fp["icp_lo_a"] * 1e6)
        sl.figure("icp_eff_hi_ua", fp["icp_hi_a"] * 1e6)
        sl.figure("icp_eff_ratio", fp["icp_eff_a"] / fp["icp_dc_a"])
        sl.figure("filter_vt_min_v", fp["vt_min_v"])
        sl.figure("filter_vt_max_v", fp["vt_max_v"])
        sl.figure("filter_settle_fc", float(np.max(np.abs(np.subtract(fp["q_c"],
                                                                       fp["q_prev_c"])))) * 1e15)
        sl.figure("filter_fit_rms_fc", fp["fit_rms_c"] * 1e15)
        sl.figure("div_edge_10_50_ps", fp["div_edge_s"][0] * 1e12)
        sl.figure("div_edge_50_90_ps", fp["div_edge_s"][1] * 1e12)
        sl.figure("div_edge_points", len(fp["div_edge"]), "{:d}")
        np.savetxt(Path(wd) / "charge_filter.txt",
                   np.column_stack([fp["offsets_ps"], fp["q_c"], fp["q_prev_c"]]),
                   header="offset_ps charge_C charge_of_the_cycle_before_C (DIV - REF; VT on "
                          "the filter)")
    else:
        print(f"# zero_offset_ps, icp_eff_ua and the filter deck's figures not printed: "
              f"{filter_msg}", flush=True)
    sl.figure("filter_found", int(fp is not None), "{:d}")
    if a is not None:
        sl.figure("ripple_uv", a * 1e6)
        sl.figure("spur_dbc", spur_dbc(kv_hz, a))
    else:
        print(f"# ripple_uv and spur_dbc not printed: no filter-loaded zero ({filter_msg})",
              flush=True)
    sl.figure("spur_found", int(a is not None), "{:d}")
    if isinstance(start, float):
        sl.figure("pump_start_ns", start)
    else:
        print(f"# pump_start_ns not printed: {start}", flush=True)
    sl.figure("start_found", int(isinstance(start, float)), "{:d}")
    sl.figure("run_s", time.time() - t_start)
    print(f"# corner {c['name']}: figures from the netlists this run read (schematic until "
          "extraction); charge per offset in charge.txt", flush=True)


if __name__ == "__main__":
    sl.main(main)
