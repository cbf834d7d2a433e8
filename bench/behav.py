"""The behavioural loop: ngspice decks of the PLL's blocks in their simplest honest form.

Used by bench/loop.py to bring the loop to a locked state before the transistor deck runs,
and by bench/swaps.py as the stand-ins of the swap sequence (the plan, "sculptspread: architecture", section 6, step 1).

Equations:
  ring      dphi/dt = f(VT) - f0 (phase deviation in cycles on a 1 F capacitor), with f(VT)
            the ring's measured curve at the corner (pwl through the measured points);
            output phase f0 t + phi
  divider   continuous: DIV rises when (f0 t + phi) / N crosses an integer (N the mean ratio)
  detector  tri-state: UP set by REF, DN set by DIV, both reset when both are high, after
            the reset delay t_rst
  pump      I(VT) = Icp (UP - DN) - I_bleed
  filter    R1 in series with C1, C2 from VT1 to ground, R3 to VT with C3 (the plan's values)
"""


def pwl_table(points):
    """`pwl(v(VT), v1, f1, ...)` arguments for a B-source from [(vt, f), ...]."""
    return ", ".join(f"{v:.4f}, {f:.6e}" for v, f in sorted(points))


def vco(points, f0, vt="VT", out="PH"):
    """Phase deviation integrator: V(out) in cycles, relative to f0 t."""
    return (f"* ring: dphi/dt = f(VT) - f0, phi in cycles on a 1 F capacitor\n"
            f"Bvco 0 {out} I = pwl(v({vt}), {pwl_table(points)}) - {f0:.9e}\n"
            f"Cvco {out} 0 1\n")


def divider(f0, n, ph="PH", out="DIVB", vdd="vdd"):
    """Continuous divider: a square wave of phase (f0 t + phi)/n, rising at integers."""
    return (f"* divider: DIV rises when (f0 t + phi) / N crosses an integer\n"
            f"Bdiv {out} 0 V = {{{vdd}}} * (sin(2*pi*({f0:.9e}*time + v({ph})) / {n:.9f} - pi/2 + 1e-9) > 0 ? 1 : 0)\n"
            f"Bdivs {out}_s 0 V = sin(2*pi*({f0:.9e}*time + v({ph})) / {n:.9f} - pi/2)\n")


def pfd_pump(ref, div, vt, icp, ibleed, t_rst=100e-12, threshold="0"):
    """Tri-state detector (XSPICE flip-flops with every delay set) and an ideal pump."""
    return f"""* detector: XSPICE tri-state PFD, every delay set
Aref [{ref} {div}] [refd divd] adc_b
.model adc_b adc_bridge(in_low={threshold} in_high={threshold} rise_delay=1e-12 fall_delay=1e-12)
Aup one refd nul rstd upd upbd dff_b
Adn one divd nul rstd dnd dnbd dff_b
.model dff_b d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
Aone [one_s] [one] dsrc_hi
Aone2 [nul_s] [nul] dsrc_lo
Vone one_s 0 1
Vnul nul_s 0 0
.model dsrc_hi adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model dsrc_lo adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
Aand [upd dnd] rst0 and_b
.model and_b d_and(rise_delay={t_rst:.4e} fall_delay=1e-12)
Arst rst0 rstd buf_b
.model buf_b d_buffer(rise_delay=1e-12 fall_delay=1e-12)
Adac [upd dnd] [upa dna] dac_b
.model dac_b dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)
* pump: I = Icp (UP - DN) - I_bleed, into the filter node
Bcp 0 {vt} I = {icp:.6e} * (v(upa) - v(dna)) - {ibleed:.6e}
"""


def lpf(vt1, vt, r1=9e3, c1=30e-12, c2=0.8e-12, r3=2e3, c3=0.2e-12):
    return (f"* filter: R1 C1 in series, C2, then R3 C3 (the drawn lpf's values; C3 is on the ring's\n"
            f"* tuning port, which adds its own capacitance)\n"
            f"R1b {vt1} N1b {r1:.6g}\nC1b N1b 0 {c1:.6g}\nC2b {vt1} 0 {c2:.6g}\n"
            f"R3b {vt1} {vt} {r3:.6g}\nC3b {vt} 0 {c3:.6g}\n")


# ---- stand-ins for the swap sequence (bench/swaps.py): each has the name and ports of the
# ---- transistor block it stands for, so a deck takes one or the other.

def bias_standin(vcm_ratio=0.75):
    return f"""* stand-in for bias: VMID = VDD/2, VCM = {vcm_ratio} VDD, each tail net an ideal 100 uA into a
* diode-connected unit device (the convention the consuming blocks mirror)
.subckt bias EN IT_RING IT_CML IT_BUF VMID VCM VDD VCC VSS
EMID VMID VSS VDD VSS 0.5
ECM VCM VSS VDD VSS {vcm_ratio}
IR VDD IT_RING 100u
IC VDD IT_CML 100u
IB VDD IT_BUF 100u
XMR IT_RING IT_RING VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMC IT_CML IT_CML VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMB IT_BUF IT_BUF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
.ends bias
"""


def lpf_standin(r1=9e3, c1=30e-12, c2=0.8e-12, r3=2e3, c3=0.2e-12, rrep=8841):
    return f"""* stand-in for lpf: ideal R1 C1, C2, R3 C3 (the drawn lpf's values at the mid code), R_rep as the
* cell's (8841 Ohm at tt)
.subckt lpf VT RCODE3 RCODE2 RCODE1 RCODE0 RREP VDD VSS VTR
R1 VT N1 {r1:.6g}
C1 N1 VSS {c1:.6g}
C2 VT VSS {c2:.6g}
R3 VT VTR {r3:.6g}
C3 VTR VSS {c3:.6g}
RREP RREP VSS {rrep:.6g}
.ends lpf
"""


def pfd_standin(t_rst=150e-12):
    return f"""* stand-in for pfd: tri-state detector of XSPICE flip-flops, both reset {t_rst * 1e12:.0f} ps
* after both are set; every delay set
.subckt pfd REF DIV DLY2 DLY1 DLY0 UP UPB DN DNB VDD VSS
Ain [REF DIV] [r d] pfd_adc
.model pfd_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
Ahi hi pfd_hi
.model pfd_hi d_pullup(load=1f)
Alo lo pfd_lo
.model pfd_lo d_pulldown(load=1f)
Aup hi r lo rst up upb pfd_ff
Adn hi d lo rst dn dnb pfd_ff
.model pfd_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
Aand [up dn] rst pfd_and
.model pfd_and d_and(rise_delay={t_rst:.4e} fall_delay=10p)
Aout [up upb dn dnb] [UP UPB DN DNB] pfd_dac
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends pfd
"""


def cp_core_standin(icp=125e-6, bleed=0.0425):
    return f"""* stand-in for cp_core: ideal Icp sources into IUP and out of IDN, the bleed from VT,
* DUMP following VT
.subckt cp_core VMID RREP TRIM3 TRIM2 TRIM1 TRIM0 PRESET VT DUMP IUP IDN VDD VSS
* the currents follow VDD as it ramps up at the start (they are their values once up)
BUP VDD IUP I = {icp:.6e} * min(1, max(0, v(VDD, VSS) / 1.14))
BDN IDN VSS I = {icp:.6e} * min(1, max(0, v(VDD, VSS) / 1.14))
BBL VT VSS I = {bleed * icp:.6e} * min(1, max(0, v(VDD, VSS) / 1.14))
EDUMP DUMP VSS VT VSS 1
* 1 MOhm from each source to DUMP: a DC path while both switches are open (start-up); no
* current while the source is steered, as DUMP follows VT
RUP IUP DUMP 1meg
RDN IDN DUMP 1meg
.ends cp_core
"""


def cp_sw_standin():
    return """* stand-in for cp_sw: ideal switches steering IUP and IDN into VT or DUMP
.subckt cp_sw UP UPB DN DNB VT DUMP IUP IDN VDD VSS
S1 IUP VT UP VSS sw_cp
S2 IUP DUMP UPB VSS sw_cp
S3 VT IDN DN VSS sw_cp
S4 DUMP IDN DNB VSS sw_cp
.model sw_cp sw(vt=0.6 vh=0.05 ron=10 roff=1e12)
.ends cp_sw
"""


def ring_standin(points, f0, i_vcc=15.5e-3):
    return f"""* stand-in for ring: dphi/dt = f(VT) - f0 (phi in cycles on a 1 F capacitor), f(VT) the
* ring's measured curve in its band; outputs are sines of phase f0 t + phi: P0/N0 around
* VCC - 0.2 V, CKP/CKN around VCM, 0.2 V a side; the ring level's VCC current
.subckt ring P0 N0 VT B3 B2 B1 B0 IT_RING VCM CKP CKN VCC VDD VSS
Bvco VSS PH I = pwl(v(VT), {pwl_table(points)}) - {f0:.9e}
Cvco PH VSS 1
BP0 P0 VSS V = v(VCC) - 0.2 + 0.2 * sin(2*pi*({f0:.9e}*time + v(PH)))
BN0 N0 VSS V = v(VCC) - 0.2 - 0.2 * sin(2*pi*({f0:.9e}*time + v(PH)))
BCP CKP VSS V = v(VCM) + 0.2 * sin(2*pi*({f0:.9e}*time + v(PH)))
BCN CKN VSS V = v(VCM) - 0.2 * sin(2*pi*({f0:.9e}*time + v(PH)))
IVCC VCC VSS {i_vcc:.4e}
.ends ring
"""


def divider_standin(lib, freq_word, vdd=1.2):
    """The divider and the modulator in one d_cosim library (bench/behav/div_beh.sv): a
    counter of the clock's rising edges, DIV rising every 16 + P of them. The deck then has
    no modulator of its own, and P_IN is left to the deck's ties."""
    fw = " ".join("hi" if b == "1" else "lo" for b in f"{freq_word:025b}")
    return f"""* stand-in for divider: counter and modulator in d_cosim (bench/behav/div_beh.sv)
.subckt divider CKP CKN P_IN3 P_IN2 P_IN1 P_IN0 DIV IT_CML VDD VSS
BCK ckd VSS V = v(CKP) - v(CKN)
Vrst rsta VSS pwl(0 0 0.2n 0 0.25n {vdd})
Ack [ckd] [ck] div_adc0
.model div_adc0 adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
Arst [rsta] [rstd] div_adc
.model div_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
Ahi hi div_hi
Alo lo div_lo
.model div_hi d_pullup(load=1f)
.model div_lo d_pulldown(load=1f)
Adiv [rstd ck {fw}] [dv] div_beh
.model div_beh d_cosim(simulation="{lib}" delay=20p)
Aout [dv] [DIV] div_dac
.model div_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
RP3 P_IN3 VSS 1meg
RP2 P_IN2 VSS 1meg
RP1 P_IN1 VSS 1meg
RP0 P_IN0 VSS 1meg
.ends divider
"""


def outbuf_standin(i_vcc=3.8e-3):
    return f"""* stand-in for outbuf: the outputs follow the input difference, its VCC current drawn
.subckt outbuf INP INN OUTP OUTN IT VCC VSS
BOP OUTP VSS V = v(VCC) - 0.2 + 0.5 * (v(INP) - v(INN))
BON OUTN VSS V = v(VCC) - 0.2 - 0.5 * (v(INP) - v(INN))
IVCC VCC VSS {i_vcc:.4e}
.ends outbuf
"""
