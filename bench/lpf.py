"""lpf: the loop filter's bench (cell lpf; AC and DC analyses, and one step transient with the
pump cells cp_core, cp_sw and bias).

Run by hand: python3 bench/lpf.py (SIGNOFF_CORNER=tt by default; build/netlist/*.spice from
`make netlist`). No row of the specification reads a figure of this bench, so it is not in the
sign-off configuration: it stays a hand-run bench. Everything below is simulated in this run, at
the corner of the header; nothing is cached.

The deck drives VT with an AC source and VTR with the same AC source at the same DC level, so
R3 carries no current and the current into VT is C2's and the R1 C1 branch's alone. With
H = v(N1) / v(VT) (N1 the R1/C1 junction inside the cell), the branch's current is
(1 - H) / R1 per volt, so
  R1          = Re(1 - H) / Re(Y_in)         (R1 is the only loss between VT and N1)
  Z_branch    = R1 / (1 - H)                 (R1 in series with N1's admittance to VSS)
  C1          = Im(Y_N1) / w, Y_N1 = 1 / (Z_branch - R1), at the branch's zero
  C2          = Im(Y_in - 1 / Z_branch) / w  (the VT node's own capacitance, rsil ends too)
  C3          = Im(Y_VTR) / w                (the VTR source's current)
The branch's zero is where Z_branch's phase crosses -45 degrees, and R1 C1 = 1 / (2 pi f_z):
the time constant the loop sees, switch resistance included.

Figures (printed as `name = value`):
- r1_c1_ns: R1 C1 at RCODE = 1000, VT = 0.6 V (nominal 9 kOhm x 30 pF = 270 ns).
- r1c1_spread_pct: at RCODE = 1000, 100 (max - min) / (value at 0.6 V) of R1 C1 over the
  branch's DC bias VT = 0.25 to 0.95 V (N1 and VTR at VT's level), in VT_STEP steps.
- c1_pf_min, c1_pf_max: C1 at codes 0000 and 1111 (VT = 0.6 V).
- cal_code: the code whose R1 C1 at VT = 0.6 V is nearest 270 ns at this corner.
- cal_err_pct: the largest distance of that code's R1 C1 from 270 ns over VT 0.25 to 0.95 V.
- r1_ohm, c1_pf, c2_pf, c3_pf: at RCODE = 1000, VT = 0.6 V (C1 at the zero's frequency).
- r3_ohm: DC, VT = 0.6 V, VTR = 0.5 V. rrep_ohm: DC, RREP at VDD / 2 (VMID).
- seg_pole_mhz: 1 / (2 pi R_on C) of the switched segments (the same for each by sizing),
  from the switched part of N1's admittance, Y_N1(1111) - Y_N1(0000), at SEG_F.
- off_return_khz: at code 0000, the frequency below which the off segments' capacitance
  comes back through the switches' leakage (C1 halfway from its 0000 to its 1111 value);
  not printed (a note says so) if it does not come back within the sweep (down to 1 mHz).
- step_*: a 0.9-period step's charge: the pump (cells bias, cp_core, cp_sw, TRIM = 1111, the
  trim top, the largest Icp) drives the whole filter at the corner's cal_code through its UP
  switch (or its DN switch) held on for 0.9 x 10 ns, from every node at 0.6 V, then both
  switches off; transient to STEP_T. Printed: step_up_vt_max_v, step_dn_vt_min_v (VT, the
  pump node), step_up_n1_max_v, step_dn_n1_min_v (N1, C1's top plate), step_up_vtr_max_v,
  step_dn_vtr_min_v (VTR, the ring's tuning node), step_bp_min_v and step_bp_max_v (the
  lowest and highest voltage on any C1 bank bottom plate, on or off, over both steps), and
  step_up_q_pc, step_dn_q_pc (the charge in the filter 0.5 ns after the switch opens, from
  C1, C2 and C3's voltages: the pump's charge, less what clipping at the rails cost, less the
  always-on bleed's ~5% over those 10.5 ns; the DN step's is negative).
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

CELLS = ["lpf"]
STEP_CELLS = ["lpf", "cp_core", "cp_sw", "bias"]
STEP_ON = 9e-9                     # 0.9 of the 10 ns reference period
STEP_T = 60e-9
R1_NOM, C1_NOM = 9e3, 30e-12
TAU_NOM = R1_NOM * C1_NOM          # 270 ns, the plan's R1 C1
MID = 8                            # RCODE = 1000
VT0 = 0.6
VT_LO, VT_HI, VT_STEP = 0.25, 0.95, 0.05
F_LO, F_HI, PER_DEC = 20e3, 20e6, 100   # the zero lies between 0.2 and 3 MHz at every corner
SEG_F = 10e6
LEAK_F_LO = 1e-3                   # the off-leakage sweep's bottom (Hz)


def vt_points():
    n = int(round((VT_HI - VT_LO) / VT_STEP))
    return [round(VT_LO + k * VT_STEP, 4) for k in range(n + 1)]


def bits(code, vdd):
    return [vdd if (code >> b) & 1 else 0.0 for b in (3, 2, 1, 0)]


def filter_deck(title, hdr, net, vdd, code_bits, vt0, lines):
    """The filter alone at codes `code_bits` (the RCODE sources' levels) and VT = vt0: R_rep
    and R3 from two operating points, then `lines` (the analyses) in its control block. Bench
    lpf and the model's fit (model/fit.py) both measure the filter with it."""
    c3, c2, c1, c0 = code_bits
    return f"""{title}
.include {hdr}
.include {net}
VDD VDD 0 {vdd}
VRC3 RC3 0 {c3}
VRC2 RC2 0 {c2}
VRC1 RC1 0 {c1}
VRC0 RC0 0 {c0}
VRR RREP 0 {vdd / 2:.6g}
VVT VT 0 dc {vt0} ac 1
VVTR VTR 0 dc {vt0} ac 1
XL VT RC3 RC2 RC1 RC0 RREP VDD 0 VTR lpf
.control
set num_threads=1
set wr_singlescale
op
let rrep_ohm = {vdd / 2:.6g} / (-i(vrr))
print rrep_ohm
alter vvtr dc = {vt0 - 0.1}
op
let r3_ohm = 0.1 / (-i(vvt))
print r3_ohm
alter vvtr dc = {vt0}
{chr(10).join(lines)}
.endc
.end
"""


def deck(hdr, net, vdd):
    vts = vt_points()
    lines = []
    run = 0
    files = {}
    for code in range(16):
        for name, v in zip(("vrc3", "vrc2", "vrc1", "vrc0"), bits(code, vdd)):
            lines.append(f"alter {name} dc = {v}")
        for vt in vts:
            lines.append(f"alter vvt dc = {vt}")
            lines.append(f"alter vvtr dc = {vt}")
            lines.append(f"ac dec {PER_DEC} {F_LO:.6g} {F_HI:.6g}")
            f = f"ac_{run}.dat"
            lines.append(f"wrdata {f} real(v(xl.n1)) imag(v(xl.n1)) real(i(vvt)) imag(i(vvt)) "
                         f"imag(i(vvtr))")
            files[(code, vt)] = f
            run += 1
    # code 0000 at 0.6 V, down to LEAK_F_LO: the off segments' leakage
    for name in ("vrc3", "vrc2", "vrc1", "vrc0"):
        lines.append(f"alter {name} dc = 0")
    lines.append(f"alter vvt dc = {VT0}")
    lines.append(f"alter vvtr dc = {VT0}")
    lines.append(f"ac dec 10 {LEAK_F_LO:.6g} {F_HI:.6g}")
    lines.append("wrdata leak.dat real(v(xl.n1)) imag(v(xl.n1)) real(i(vvt)) imag(i(vvt)) "
                 "imag(i(vvtr))")
    c3, c2, c1, c0 = bits(MID, vdd)
    text = filter_deck("* lpf: R1 C1 of the filter against code and VT (AC), R3 and R_rep (DC)",
                       hdr, net, vdd, (c3, c2, c1, c0), VT0, lines)
    return text, files


def load(path):
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] != 6 or a.shape[0] < 10:
        raise sl.BenchError(f"{path}: no AC data")
    f = a[:, 0]
    h = a[:, 1] + 1j * a[:, 2]
    yin = -(a[:, 3] + 1j * a[:, 4])          # current into the cell at VT, per volt
    yvtr = -a[:, 5]                          # imaginary part of the current into VTR
    return f, h, yin, yvtr


def analyse(f, h, yin):
    """(R1 C1 s, R1 Ohm, C1 F, f_z Hz, C2 F, Y_N1 array) from one AC sweep."""
    w = 2 * np.pi * f
    one_h = 1 - h
    r1_f = one_h.real / yin.real
    ph = np.degrees(np.angle(one_h))         # Z_branch's phase is -ph
    k = np.where((ph[:-1] >= 45) & (ph[1:] < 45))[0]
    if len(k) != 1:
        raise sl.BenchError(f"the branch's phase crosses -45 degrees {len(k)} times in "
                            f"{F_LO:.3g} to {F_HI:.3g} Hz")
    k = k[0]
    lf = np.log(f[k]) + (45 - ph[k]) * (np.log(f[k + 1]) - np.log(f[k])) / (ph[k + 1] - ph[k])
    fz = float(np.exp(lf))
    r1 = float(np.interp(lf, np.log(f), r1_f))
    zb = r1 / one_h
    yn1 = 1 / (zb - r1)
    c1 = float(np.interp(lf, np.log(f), yn1.imag / w))
    c2 = float(np.interp(lf, np.log(f), (yin - 1 / zb).imag / w))
    return 1 / (2 * np.pi * fz), r1, c1, fz, c2, yn1


def step_deck(hdr, net, vdd, vcc, code, side):
    """The pump at the trim top drives the filter (code `code`) through one switch for
    STEP_ON; side 'up' or 'dn'."""
    b3, b2, b1, b0 = bits(code, vdd)
    on = f"PULSE(0 {vdd} 1n 20p 20p {STEP_ON:.4e} 1)"
    up, upb = (on, f"PULSE({vdd} 0 1n 20p 20p {STEP_ON:.4e} 1)") if side == "up" else \
        ("0", f"{vdd}")
    dn, dnb = (on, f"PULSE({vdd} 0 1n 20p 20p {STEP_ON:.4e} 1)") if side == "dn" else \
        ("0", f"{vdd}")
    return f"""* lpf: a 0.9-period step's charge from the pump into the filter ({side})
.include {hdr}
.include {net}
VDD VDD 0 {vdd}
VCC VCC 0 {vcc}
VEN EN 0 {vdd}
VTR3 TRIM3 0 {vdd}
VTR2 TRIM2 0 {vdd}
VTR1 TRIM1 0 {vdd}
VTR0 TRIM0 0 {vdd}
VPRE PRESET 0 0
VRC3 RC3 0 {b3}
VRC2 RC2 0 {b2}
VRC1 RC1 0 {b1}
VRC0 RC0 0 {b0}
XB EN ITR ITC ITB VMID VCM VDD VCC 0 bias
XC VMID RREP TRIM3 TRIM2 TRIM1 TRIM0 PRESET VT DUMP IUP IDN VDD 0 cp_core
XS UPG UPBG DNG DNBG VT DUMP IUP IDN VDD 0 cp_sw
XL VT RC3 RC2 RC1 RC0 RREP VDD 0 VTR lpf
VUPG UPG 0 {up}
VUPBG UPBG 0 {upb}
VDNG DNG 0 {dn}
VDNBG DNBG 0 {dnb}
.ic v(vt)={VT0} v(xl.n1)={VT0} v(vtr)={VT0}
.options method=trap
.control
set num_threads=1
tran 5p {STEP_T:.4e} 0 50p
wrdata step_{side}.dat v(vt) v(xl.n1) v(vtr) v(xl.bp0) v(xl.bp1) v(xl.bp2) v(xl.bp3)
.endc
.end
"""


def extremes(cols, t, t_from=0.0):
    """(min, max) of each column over t >= t_from."""
    m = np.asarray(t) >= t_from
    if m.sum() < 10:
        raise sl.BenchError("step: too few points")
    return [(float(np.min(np.asarray(v)[m])), float(np.max(np.asarray(v)[m]))) for v in cols]


def step_charge(c1, c2, c3, v_end, v0=VT0):
    """Charge (C) the pump left in the filter: C1, C2, C3 each from v0 to its end voltage."""
    return sum(c * (v - v0) for c, v in zip((c1, c2, c3), v_end))


def run_steps(wd, hdr, net, c, code):
    text = Path(net).read_text().lower()
    missing = [n for n in STEP_CELLS if f".subckt {n} " not in text]
    if missing:
        raise sl.BenchError(f"step: the netlist has no {', '.join(missing)} (a hand-run "
                            "bench: build/netlist from make netlist)")
    out = {}
    for side in ("up", "dn"):
        sl.run(wd, f"step_{side}", step_deck(hdr, net, c["vdd"], c["vcc"], code, side))
        t, cols = sl.read_wrdata(Path(wd) / f"step_{side}.dat")
        if len(cols) != 7:
            raise sl.BenchError(f"step_{side}: {len(cols)} columns, 7 expected")
        out[side] = (t, cols)
    return out


def main():
    c = sl.corner()
    vdd = c["vdd"]
    wd = sl.workdir("lpf")
    hdr = sl.header(wd)
    net = sl.netlist(wd, STEP_CELLS)
    text, files = deck(hdr, net, vdd)
    out = sl.run(wd, "lpf_ac", text, timeout=600)
    dc = sl.measures(out, ["rrep_ohm", "r3_ohm"])
    vts = vt_points()
    tau, res = {}, {}
    for (code, vt), name in files.items():
        f, h, yin, yvtr = load(Path(wd) / name)
        res[(code, vt)] = (f, h, yin, yvtr) + analyse(f, h, yin)
        tau[(code, vt)] = res[(code, vt)][4]
    mid = [tau[(MID, vt)] for vt in vts]
    t_mid = tau[(MID, VT0)]
    best = min(range(16), key=lambda k: abs(tau[(k, VT0)] / TAU_NOM - 1))
    cal_err = max(abs(tau[(best, vt)] / TAU_NOM - 1) for vt in vts)
    f, h, yin, yvtr, _, r1, c1, fz, c2, _ = res[(MID, VT0)]
    w = 2 * np.pi * f
    c3 = float(np.interp(np.log(fz), np.log(f), yvtr / w))
    c1_min = res[(0, VT0)][6]
    c1_max = res[(15, VT0)][6]
    # the switched segments' pole: the switched part of N1's admittance at SEG_F
    yn_on, yn_off = res[(15, VT0)][9], res[(0, VT0)][9]
    fs = res[(15, VT0)][0]
    ysw = np.interp(np.log(SEG_F), np.log(fs), (yn_on - yn_off).real) + \
        1j * np.interp(np.log(SEG_F), np.log(fs), (yn_on - yn_off).imag)
    tau_sw = ysw.real / (2 * np.pi * SEG_F * ysw.imag)
    if tau_sw <= 0:
        raise sl.BenchError(f"switched segments: no loss at {SEG_F:.3g} Hz (Re {ysw.real:.3g})")
    # leakage: code 0000 down to LEAK_F_LO; C1(f) from Y_N1 with the R1 found above
    fl, hl, _, _ = load(Path(wd) / "leak.dat")
    r1_0 = res[(0, VT0)][5]
    yn1l = 1 / (r1_0 / (1 - hl) - r1_0)
    c1l = yn1l.imag / (2 * np.pi * fl)
    half = 0.5 * (c1_min + c1_max)
    above = np.where(c1l >= half)[0]
    f_ret = None
    if len(above) and above[-1] + 1 < len(fl):
        k = above[-1]
        lf = np.interp(half, [c1l[k + 1], c1l[k]], [np.log(fl[k + 1]), np.log(fl[k])])
        f_ret = float(np.exp(lf))
    sl.figure("r1_c1_ns", t_mid * 1e9)
    sl.figure("r1c1_spread_pct", 100 * (max(mid) - min(mid)) / t_mid)
    sl.figure("c1_pf_min", c1_min * 1e12)
    sl.figure("c1_pf_max", c1_max * 1e12)
    sl.figure("cal_code", best, "{:d}")
    sl.figure("cal_err_pct", 100 * cal_err)
    sl.figure("r1_ohm", r1)
    sl.figure("c1_pf", c1 * 1e12)
    sl.figure("c2_pf", c2 * 1e12)
    sl.figure("c3_pf", c3 * 1e12)
    sl.figure("r3_ohm", dc["r3_ohm"])
    sl.figure("rrep_ohm", dc["rrep_ohm"])
    sl.figure("seg_pole_mhz", 1e-6 / (2 * math.pi * tau_sw))
    steps = run_steps(wd, hdr, net, c, best)
    ext = {side: extremes(cols, t) for side, (t, cols) in steps.items()}
    sl.figure("step_up_vt_max_v", ext["up"][0][1])
    sl.figure("step_dn_vt_min_v", ext["dn"][0][0])
    sl.figure("step_up_n1_max_v", ext["up"][1][1])
    sl.figure("step_dn_n1_min_v", ext["dn"][1][0])
    sl.figure("step_up_vtr_max_v", ext["up"][2][1])
    sl.figure("step_dn_vtr_min_v", ext["dn"][2][0])
    sl.figure("step_bp_min_v", min(e[0] for side in ext for e in ext[side][3:]))
    sl.figure("step_bp_max_v", max(e[1] for side in ext for e in ext[side][3:]))
    c1_best = res[(best, VT0)][6]
    t_q = 1e-9 + STEP_ON + 0.5e-9
    for side, (t, cols) in steps.items():
        v_end = [float(np.interp(t_q, t, cols[k])) for k in (1, 0, 2)]
        sl.figure(f"step_{side}_q_pc", step_charge(c1_best, c2, c3, v_end) * 1e12)
    if f_ret is not None:
        sl.figure("off_return_khz", f_ret * 1e-3)
    else:
        print(f"# off_return_khz not printed: the off segments do not come back above "
              f"{LEAK_F_LO:g} Hz, the sweep's bottom", flush=True)
    print(f"# corner {c['name']}: schematic (build/netlist or signoff's netlist), not extracted; "
          f"R1 C1 per code at VT = {VT0} V (ns): " +
          " ".join(f"{tau[(k, VT0)] * 1e9:.1f}" for k in range(16)), flush=True)


if __name__ == "__main__":
    sl.main(main)
