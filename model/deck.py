"""deck: the behavioural loop as an ngspice deck, one block a function, each with its equation.

  ring       model/ring.va (OpenVAF): dphi/dt = 2 pi f(band, VT), f the corner's fit; its
             tuning port loads VTR with the fitted C_VT(VT) (the varactors' channels)
  divider    model/div_phase.va: dtheta/dt = f / N, DIV rising where theta crosses an integer
             (from the continuous phase, no carrier-rate waveform); N = 16 + P, P from the
             logic at each DIV edge
  logic      the whole RTL (rtl/sculpt_logic.sv through rtl/logic_cosim.sv) in d_cosim:
             sequencer, RC calibration, band search, trim, lock detection, triangle, MASH;
             its analog monitors as logic() says
  detector   XSPICE tri-state: UP set by REF, DN set by DIV; both reset `overlap` after the
             lagging edge, and the reset held until `blind` after it, so an edge inside the
             blind time is lost (the fitted overlap and blind time); every delay set
  pump       I into VT = s(TRIM) [g (UP I_UP(VT) - DN I_DN(VT)) - s_b I_bleed(VT)], the
             fitted DC tables with the gain g and the bleed's scale s_b from the filter-loaded
             deck (model/fit.py pump_gain: the slope and the zero of the pump on its filter)
  filter     R1 in series with C1's bank (RCODE), C2 at VT, R3 to VTR with C3; the ring tunes
             on VTR
  reference  REF a digital clock at its given rising edges, falling midway between them

Every value comes from model/fit.py's measures in the same run. The transient starts cold
(uic): the filter's nodes at 0 V, the phases at 0.
"""
from pathlib import Path

D = "1e-12"        # every XSPICE delay that is not a fitted one: 1 ps
# the logic's outputs 10 ps after the input edge that moves them: at 1 ps, where PRESET holds
# VT still in the band search, 7 of 65 cold starts stalled in ngspice's time stepping (none
# of the same 65 at 10 ps; a run that still stalls is run again at a start phase moved by a
# thousandth of a cycle: bench/model.py logic_run;
# notes/model-preset-edge.md). 10 ps is far inside the divider's 0.2 to 3 ns window for the
# ratio word
D_COSIM = "10e-12"


def ring(fit, vdd, osdi_name="ring_m"):
    """ring.va's model card from the ring fit."""
    r = fit["ring"]
    ps = [f"vdd={vdd:.6g}", f"dv={r['dv']:.6g}"]
    ps += [f"ta{k}={v:.6f}" for k, v in enumerate(r["ta"])]
    ps += [f"tb{k}={v:.6f}" for k, v in enumerate(r["tb"])]
    ps += [f"w{k}={v:.6f}" for k, v in enumerate(r["w"])]
    ps += [f"ma{k}={v:.6f}" for k, v in enumerate(r["ma"])]
    ps += [f"mb{k}={v:.6f}" for k, v in enumerate(r["mb"])]
    body = "\n".join("+ " + " ".join(ps[i:i + 6]) for i in range(0, len(ps), 6))
    cvt = ", ".join(f"{v:.6g}, {c * 1e12:.6g}" for v, c in zip(r["grid"], r["cvt"]))
    return (f"* ring: dphi/dt = 2 pi f(band, VT) (model/ring.va), f fitted at the corner\n"
            f".model {osdi_name} ring\n{body}\n"
            f"Nring vtr b3 b2 b1 b0 rf pho {osdi_name}\n"
            f"* the ring's tuning port: C_VT(VT) (pF against V, fitted; held beyond the grid)\n"
            f"Cring vtr 0 C = '1e-12 * pwl(v(vtr), {cvt})'\n")


def divider(th0, tres=0.25e-12, t_div=1e-12):
    """Divided phase and the divider's edge: DIV = the divided clock `t_div` after theta
    crosses an integer; the ratio NR = 16 + P (volts) from the P bits."""
    return f"""* divider: dtheta/dt = f / N (model/div_phase.va), N = 16 + P
.model divp_m div_phase tres={tres:.4g} th0={th0:.12g}
Ndiv rf nr diva th divp_m
Bnr nr 0 V = 16 + 8*v(p3a) + 4*v(p2a) + 2*v(p1a) + v(p0a)
Adiva [diva] [div0] adc_div
.model adc_div adc_bridge(in_low=0.5 in_high=0.5 rise_delay={D} fall_delay={D})
Adivd div0 divd buf_div
.model buf_div d_buffer(rise_delay={t_div:.4g} fall_delay={t_div:.4g})
Ap [p3 p2 p1 p0] [p3a p2a p1a p0a] dac_p
.model dac_p dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise={D} t_fall={D})
"""


def detector(overlap, blind):
    """Tri-state detector: both outputs fall `overlap` after the lagging edge; the reset is held
    until `blind` after it."""
    hold = max(blind - overlap, 1e-12)
    return f"""* detector: UP set by REF, DN set by DIV; reset {overlap * 1e12:.1f} ps after both are high,
* held {hold * 1e12:.1f} ps more (blind time {blind * 1e12:.0f} ps); every delay set
Aup hi refd lo rstd up upb dff_pfd
Adn hi divd lo rstd dn dnb dff_pfd
.model dff_pfd d_dff(clk_delay={D} set_delay={D} reset_delay={D} ic=0 rise_delay={D} fall_delay={D})
Aand [up dn] rst0 and_pfd
.model and_pfd d_and(rise_delay={overlap:.4e} fall_delay={D})
Ahold rst0 rstd buf_hold
.model buf_hold d_buffer(rise_delay={D} fall_delay={hold:.4e})
Aupdn [up dn] [upa dna] dac_pfd
.model dac_pfd dac_bridge(out_low=0 out_high=1 t_rise={D} t_fall={D})
"""


def _pwl(xs, ys):
    return ", ".join(f"{x:.5f}, {y:.6e}" for x, y in zip(xs, ys))


def _edge_file(path, edges, high, what):
    """A d_source file: rising at each of `edges`, high for `high` (one time for every pulse,
    or one for each)."""
    highs = [high] * len(edges) if isinstance(high, (int, float)) else list(high)
    if len(highs) != len(edges):
        raise ValueError(f"{len(edges)} edges and {len(highs)} high times")
    lines = [f"* {what}", "0 0s"]
    for t, h in zip(edges, highs):
        lines += [f"{t:.9e} 1s", f"{t + h:.9e} 0s"]
    Path(path).write_text("\n".join(lines) + "\n")


def clock_highs(edges):
    """High times of a clock with 50% duty: each pulse falls midway to the next rising edge (a
    phase step shortens or stretches the one cycle it falls in), the last as the one before."""
    if len(edges) < 2:
        raise ValueError("a clock needs two rising edges or more")
    gaps = [b - a for a, b in zip(edges[:-1], edges[1:])]
    if min(gaps) <= 0:
        raise ValueError("rising edges must be in order and apart")
    return [g / 2 for g in gaps] + [gaps[-1] / 2]


def ref_source(path, edges):
    """REF as a digital source (XSPICE d_source): a clock rising at each of `edges` and falling
    midway to the next (clock_highs: 5 ns at 100 MHz), as the reference is and as rc_cal's
    falling-edge flops on TRIP take it. Its events are exact in time and put no breakpoint
    into the analog solution. The locked loop's divided edges come 0.2 to 0.9 ns after the
    rise, far from the fall: with REF high for 0.5 ns, a divided edge that changed P less than
    a picosecond before the fall made d_cosim drop the fall, and the logic lost a reference
    cycle (notes/model-lock-drop-spread.md)."""
    _edge_file(path, edges, clock_highs(edges), "REF (model/deck.py ref_source)")
    return (f"* reference: digital source, every edge at its time, falling midway between\n"
            f"Aref [refd] ref_src\n.model ref_src d_source(input_file=\"{path}\")\n")


def pump_check_deck(fit, name, ref_path, div_path, ref_edges, div_edges, cvt, vt0, tstop,
                    tmax=5e-12):
    """The model's own detector (detector), pump (pump_trimmed) and filter (lpf_bank, RCODE
    1000) with C_VT on VTR, REF and DIV as digital sources at the given edges, TRIM 1000:
    the pump's current into the filter through an ammeter, integrated in the simulation
    (1 mV on qi is 1 fC), as bench detpump's filter-loaded deck measures the transistors.
    Steps of at most 5 ps: with 20 ps, a pulse's end was placed up to ~10 ps late in some
    cycles (1.1 fC; a probe with flat tables, whose charges are known), with 5 ps and 1 ps
    every cycle's charge was the same to 0.001 fC."""
    _edge_file(ref_path, ref_edges, 2e-9, "REF (model/deck.py pump_check_deck)")
    _edge_file(div_path, div_edges, 2e-9, "DIV (model/deck.py pump_check_deck)")
    d = fit["det"]
    parts = [
        f"* model: the behavioural detector, pump and filter over the offsets ({name})",
        "Ahi hi tie_hi", "Alo lo tie_lo",
        ".model tie_hi d_pullup(load=1f)", ".model tie_lo d_pulldown(load=1f)",
        f"Aref [refd] ref_chk\n.model ref_chk d_source(input_file=\"{ref_path}\")",
        f"Adiv [divd] div_chk\n.model div_chk d_source(input_file=\"{div_path}\")",
        detector(d["overlap"], d["blind"]),
        "Vtrim trimv 0 8",
        "Vr3 r3a 0 1\nVr2 r2a 0 0\nVr1 r1a 0 0\nVr0 r0a 0 0",
        pump_trimmed(fit, node="vtp"),
        "* the ammeter: the pump's current into the filter, integrated (1 mV = 1 fC)",
        "Vam vtp vt 0\nFq 0 qi Vam 1\nCq qi 0 1p",
        lpf_bank(fit),
        f"* the ring's tuning port on VTR at the deck's VT\nCvt vtr 0 {cvt:.6e}",
        f".ic v(vt)={vt0} v(n1)={vt0} v(vtr)={vt0} v(qi)=0",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"tran {tmax:.4g} {tstop:.6e} 0 {tmax:.4g}",
        f"wrdata {name}.dat v(qi) v(vt)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(parts)


# ---- the loop with the whole logic (rtl/sculpt_logic.sv through rtl/logic_cosim.sv) -------
# logic_cosim's pins, MSB first (rtl/README.md): din[47:0], dout[30:0]
APB = ["rst_n", "psel", "penable", "pwrite", "pa3", "pa2", "pa1", "pa0"] + \
    [f"pd{k}" for k in range(31, -1, -1)]


def apb_source(path, t_rst, writes, ref_edges):
    """rst_n and the APB pins as a d_source file: rst_n low until t_rst; each write (addr,
    data) starts 2 ns after a rising REF edge (psel, pwrite, paddr, pwdata), raises penable
    one REF cycle later and drops both one cycle after that (taken on the edge between).
    Returns the time of each write's taking edge."""
    k0 = next(k for k, t in enumerate(ref_edges) if t > t_rst + 50e-9)
    rows = [(0.0, dict(rst_n=0, psel=0, penable=0, pwrite=0, addr=0, data=0))]
    rows.append((t_rst, dict(rst_n=1, psel=0, penable=0, pwrite=0, addr=0, data=0)))
    taken = []
    k = k0
    for addr, data in writes:
        rows.append((ref_edges[k] + 2e-9, dict(rst_n=1, psel=1, penable=0, pwrite=1,
                                              addr=addr >> 2, data=data)))
        rows.append((ref_edges[k + 1] + 2e-9, dict(rst_n=1, psel=1, penable=1, pwrite=1,
                                                  addr=addr >> 2, data=data)))
        taken.append(ref_edges[k + 2])
        rows.append((ref_edges[k + 2] + 2e-9, dict(rst_n=1, psel=0, penable=0, pwrite=0,
                                                  addr=0, data=0)))
        k += 4
    lines = ["* rst_n psel penable pwrite paddr[5:2] pwdata[31:0] (model/deck.py apb_source)"]
    for t, r in rows:
        bits = [r["rst_n"], r["psel"], r["penable"], r["pwrite"]]
        bits += [(r["addr"] >> b) & 1 for b in (3, 2, 1, 0)]
        bits += [(r["data"] >> b) & 1 for b in range(31, -1, -1)]
        lines.append(f"{t:.6e} " + " ".join(f"{b}s" for b in bits))
    Path(path).write_text("\n".join(lines) + "\n")
    return taken


def logic(lib, src_file, vdd, fit, t_trip=None):
    """The logic in d_cosim with its analog neighbours as the model has them (fit["mon"],
    model/fit.py monitors(): each from its drawn cell when the netlist has it, else from the
    plan):
      rccal   TRIP rises t_trip after START (rc_en is not modelled)
      vtmon   VT against its four thresholds, unclocked (the logic synchronises them)
      pmon    LATE while UP has been high late_up, or DN late_dn
      band    B3..B0 to the ring; TRIM to the pump's scale; RCODE to C1's bank; P to the
              divider; PRESET (pra) switches the pump to its tables measured with PRESET
              on (pump_trimmed), so VT holds where the cell holds it; EN and DLY
              are not modelled (the ring runs from t = 0, the detector keeps the overlap and
              blind time fitted at its default code)"""
    m = fit["mon"]
    if t_trip is None:
        t_trip = m["t_trip"]
    th = m["vtmon"]
    din = " ".join(["rst_n", "refd", "divd"] + APB[1:] + ["trip", "vthi", "vtlo", "vtchi",
                                                             "vtclo", "late"])
    dout = ("p3 p2 p1 p0 bd3 bd2 bd1 bd0 tr3 tr2 tr1 tr0 rc3 rc2 rc1 rc0 dl2 dl1 dl0 "
            "preset en rcen rcstart lock drift err pslverr st3 st2 st1 st0")
    return f"""* logic: rtl/sculpt_logic.sv through rtl/logic_cosim.sv in d_cosim
Ahi hi tie_hi
Alo lo tie_lo
.model tie_hi d_pullup(load=1f)
.model tie_lo d_pulldown(load=1f)
Aapb [{" ".join(APB)}] apb_src
.model apb_src d_source(input_file="{src_file}")
Alogic [{din}]
+ [{dout}] logic_rtl
.model logic_rtl d_cosim(simulation="{lib}" delay={D_COSIM})
* rccal ({m["source"]["rccal"]}): TRIP {t_trip * 1e6:.4f} us after START
Arcc rcstart trip buf_rcc
.model buf_rcc d_buffer(rise_delay={t_trip:.6e} fall_delay={D})
* vtmon ({m["source"]["vtmon"]}): VT against HI {th["hi"]:.4f}, LO {th["lo"]:.4f}, CHI {th["chi"]:.4f}, CLO {th["clo"]:.4f} V
Avth [vt] [vthi] adc_hi
Avtl [vt] [vtlo_n] adc_lo
Avtch [vt] [vtchi] adc_chi
Avtcl [vt] [vtclo_n] adc_clo
Ainvl vtlo_n vtlo inv_m
Ainvc vtclo_n vtclo inv_m
.model inv_m d_inverter(rise_delay={D} fall_delay={D})
.model adc_hi adc_bridge(in_low={th["hi"]:.5f} in_high={th["hi"]:.5f} rise_delay={D} fall_delay={D})
.model adc_lo adc_bridge(in_low={th["lo"]:.5f} in_high={th["lo"]:.5f} rise_delay={D} fall_delay={D})
.model adc_chi adc_bridge(in_low={th["chi"]:.5f} in_high={th["chi"]:.5f} rise_delay={D} fall_delay={D})
.model adc_clo adc_bridge(in_low={th["clo"]:.5f} in_high={th["clo"]:.5f} rise_delay={D} fall_delay={D})
* pmon ({m["source"]["pmon"]}): LATE while UP has been high {m["late_up"] * 1e9:.3f} ns or DN {m["late_dn"] * 1e9:.3f} ns
Aupl up upl buf_late_up
Adnl dn dnl buf_late_dn
.model buf_late_up d_buffer(rise_delay={m["late_up"]:.4e} fall_delay={D})
.model buf_late_dn d_buffer(rise_delay={m["late_dn"]:.4e} fall_delay={D})
Alu [up upl] lu and_m
Ald [dn dnl] ld and_m
.model and_m d_and(rise_delay={D} fall_delay={D})
Alate [lu ld] late or_m
.model or_m d_or(rise_delay={D} fall_delay={D})
* outputs to the analog side
Aband [bd3 bd2 bd1 bd0] [b3 b2 b1 b0] dac_vdd
.model dac_vdd dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise={D} t_fall={D})
Acodes [tr3 tr2 tr1 tr0 rc3 rc2 rc1 rc0 preset lock st3 st2 st1 st0 rcstart] [t3a t2a t1a t0a r3a r2a r1a r0a pra locka s3a s2a s1a s0a rcsa] dac_one
.model dac_one dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f t_rise={D} t_fall={D})
Btrim trimv 0 V = 8*v(t3a) + 4*v(t2a) + 2*v(t1a) + v(t0a)
Bstate statev 0 V = 8*v(s3a) + 4*v(s2a) + 2*v(s1a) + v(s0a)
Brcode rcodev 0 V = 8*v(r3a) + 4*v(r2a) + 2*v(r1a) + v(r0a)
* PRESET (pra): while it is on, the pump's current into VT is the tables measured with PRESET
* on (pump_trimmed)
"""


def pump_trimmed(fit, node="vt", preset=None):
    """The pump with its scale from TRIM (trimv = the code, 0 to 15), into `node` (VT, or an
    ammeter's side of it), its tables read at v(vt):
        I = s(TRIM) [g (UP I_UP(VT) - DN I_DN(VT)) - s_b I_bleed(VT)]
    I_UP, I_DN, I_bleed the DC tables (switches held), g and s_b from the pump on its filter
    (model/fit.py pump_gain). With `preset` (the node of PRESET, 0 to 1 V), while PRESET is on
    the current is the DC tables measured with PRESET on (model/fit.py pump: the preset's hold
    with the switches off, and what UP or DN adds to it, scaled by s(TRIM); no g: in the
    search the detector's pulses last nanoseconds, DC against the pump's switching):
        I = P_off(VT) + s(TRIM) (UP dP_up(VT) - DN dP_dn(VT))"""
    p = fit["pump"]
    sc = ", ".join(f"{k}, {s:.6f}" for k, s in enumerate(p["trim_scale"]))
    g, sb = p["gain"], p["bleed_scale"]
    run = (f"pwl(v(trimv), {sc}) * ({g:.9g} * (v(upa) * pwl(v(vt), "
           f"{_pwl(p['vt'], p['iup'])})\n"
           f"+ - v(dna) * pwl(v(vt), {_pwl(p['vt'], p['idn'])}))\n"
           f"+ - {sb:.9g} * pwl(v(vt), {_pwl(p['vt'], p['ibleed'])}))")
    head = (f"* pump: I = s(TRIM) (g (UP I_UP(VT) - DN I_DN(VT)) - s_b I_bleed(VT)), s from the "
            f"trim code,\n* g = {g:.6f} and s_b = {sb:.6f} from the pump on its filter\n")
    if preset is None:
        return head + f"Bcp 0 {node} I = {run}\n"
    return (head + f"* while PRESET ({preset}) is on: the tables measured with PRESET on\n"
            f"Bcp 0 {node} I = (1 - v({preset})) * {run}\n"
            f"+ + v({preset}) * (pwl(v(vt), {_pwl(p['vt'], p['pre_off'])})\n"
            f"+ + pwl(v(trimv), {sc}) * (v(upa) * pwl(v(vt), {_pwl(p['vt'], p['pre_up'])})\n"
            f"+ - v(dna) * pwl(v(vt), {_pwl(p['vt'], p['pre_dn'])})))\n")


def lpf_bank(fit):
    """The filter with C1 as its bank: the fixed part and four segments on bottom-plate
    switches driven by RCODE (ideal switches; each segment the bench's measured step)."""
    f = fit["lpf"]
    seg = "".join(f"C1S{b} n1 bp{b} {f['c1_seg'][b]:.6g}\nS1S{b} bp{b} 0 r{b}a 0 sw_c1\n"
                  f"R1S{b} bp{b} 0 1e9\n" for b in range(4))
    return (f"* filter: R1 {f['r1']:.1f} Ohm, C1 bank {f['c1_fix'] * 1e12:.3f} pF + segments, "
            f"C2 {f['c2'] * 1e12:.3f} pF, R3 {f['r3']:.1f} Ohm, C3 {f['c3'] * 1e12:.3f} pF\n"
            f"R1 vt n1 {f['r1']:.6g}\nC1F n1 0 {f['c1_fix']:.6g}\n{seg}"
            ".model sw_c1 sw(vt=0.5 vh=0.1 ron=1 roff=1e12)\n"
            f"C2 vt 0 {f['c2']:.6g}\nR3 vt vtr {f['r3']:.6g}\nC3 vtr 0 {f['c3']:.6g}\n")


# the run's record, in this order (bench/model.py reads the columns by it): only the vectors
# that bench model and tools/plots.py read (the ratio, rccal's START and PRESET were written
# and never read: three of fourteen columns of ~860,000 rows a corner)
WRITTEN = ["th", "vtr", "pho", "locka", "trimv", "b3", "b2", "b1", "b0", "statev", "rcodev"]


def logic_deck(fit, run, va_dir, lib):
    """Cold start with the whole logic: run = dict(name, vdd, src (APB file), ref (REF file),
    edges, tstop, tmax, and t_trip to time rccal's replica other than at this corner)."""
    vdd = run["vdd"]
    parts = [
        f"* model: behavioural loop with the logic ({run['name']}), model/deck.py",
        ring(fit, vdd), divider(run.get("th0", 0.0)),
        logic(lib, run["src"], vdd, fit, run.get("t_trip")),
        detector(fit["det"]["overlap"], fit["det"]["blind"]),
        pump_trimmed(fit, preset="pra"), lpf_bank(fit), ref_source(run["ref"], run["edges"]),
        ".ic v(vt)=0 v(n1)=0 v(vtr)=0",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"pre_osdi {Path(va_dir) / 'ring.osdi'}",
        f"pre_osdi {Path(va_dir) / 'div_phase.osdi'}",
        f"tran {run['tmax']:.4g} {run['tstop']:.6e} 0 {run['tmax']:.4g} uic",
        f"wrdata {run['name']}.dat " + " ".join(f"v({n})" for n in WRITTEN),
        "print length(time)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(parts)
