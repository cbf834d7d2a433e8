"""div: the programmable divider against a seeded random ratio sequence (R6, R9).

The transistor divider (spice/divider.spice and its leaf cells) is driven through the real
followers, with the bias cell in the deck (IT_CML, IT_RING and VCM from the bias block, no
ideal current or common-mode source): (a) a 3.0 GHz differential source with the ring's
levels, edges of a fifth of a period and the ring's load resistance as its impedance,
into one ef cell whose outputs drive the divider; (b) the ring (spice/ring.spice, its four
followers) at its top band (code 0000, VT 0.85 V). No ideal sine reaches the divider's input.
Each drive is one deck, and the ratio register's delay is swept inside it. Drive (b)'s run
is sized from a short ring-only deck (the bias cell and spice/ring.spice at the same band
and VT) that times the ring first.

Ratio register (XSPICE, every delay set). DIV (adc_bridge) is delayed by four d_buffers, one
for each register delay d = 0.2, 1.0, 2.0, 3.0 ns; each delayed DIV clocks its own copy of the
same d_state word table (state i holds word i, every rising clock edge goes to i + 1). A
counter clocked by the undelayed DIV (d_state, state i selects copy i mod 4) picks one copy
per word through an AND-OR multiplexer per bit, and a dac_bridge drives P_IN. Word i is thus
written d(i mod 4) after the DIV edge that loads word i - 1, and p_latch loads it at the next
DIV edge: the delays cycle 0.2, 1.0, 2.0, 3.0 ns word by word. Each d_buffer's delay is d less
the 56 ps of the bridge, flop, gates and half the dac ramp that follow it, so P_IN crosses
mid-rail about d after DIV does; the bench measures that time for every checked word and
fails if it is not the selected d within 0.1 ns. The copies' resets go through the same
d_buffers as their clocks, so the counter and all four copies count the same DIV edges.

Why the selected output cannot glitch when the select changes. At the DIV edge that loads
word i - 1 the counter steps from i - 1 to i (times from the adc_bridge's event on DIV: the
counter's outputs at 11 ps); each select line goes through a d_buffer that rises in 10 ps and
falls in 30 ps (make before break), so the new copy is enabled at 21 ps, the old one disabled
at 41 ps: from 21 to 41 ps both are enabled, and at no time neither. Every copy wrote word
i - 1 at most 3.0 ns after the edge before (a period is at least 16 input periods, 3.4 ns even
at 4.7 GHz), so all four hold word i - 1 at this edge, and none moves on before its own
delayed clock: the earliest, the 0.2 ns copy, changes at 1 + 144 + 10 = 155 ps, 114 ps after
the select has settled. While the select moves, the AND terms of the old and the new copy
therefore carry the same bit, and their OR holds it with one or both terms enabled; the other
copies' AND terms are held at 0 by their select. P_IN has no event at the select's change; its
one step in a period is the selected copy's write, d after the edge. The bench also fails if a
P_IN bit crosses mid-rail more than once in a period.

Start-up: the divider's supply VDDD ramps 0 to VDD in 1 ns (the CML latch loop has a balanced
DC solution that the operating point cannot leave; from 0 V it starts as on silicon), while
the bias block and the followers are on VDD and VCC from their operating point (the bias
block's VMID filter would take ~20 ns from a cold start). The register holds word 0 = 16 until
T_RESET (the followers' AC coupling settles from the drive's start); the DIV edges before it
and the first period after it are not judged. The input's common mode over the first and the
last judged period is printed, and the differential peak-to-peak at cell 1's clock gates
(CKP - CKN), the least over the judged periods.
Sequence: word 0 is the start-up word; words 1 to 7 of each drive are seeded random ratios,
words 2 to 7 a permutation of 27..31 and 16, each different from the word before, and the
two drives' judged periods together hold every (P0 of the word before, ratio) pair exactly
once (the MASH toggles P0 often; cell 1 applies P0); the bench fails if the runs check fewer
such pairs, or fewer than three words at some delay over both drives (the select counter of
drive b starts two delays further on, so the two drives' delays add up to 3 a delay). Each
period between DIV rising edges (read from the continuous waveform, wrdata) is compared with
the word p_latch loaded at the edge that starts it (P_IN just before that edge); the first
period after the reset is start-up and not judged. The run's length is set by the drive's
frequency (3.0 GHz, or the ring's as the ring-only deck timed it) less MARGIN; a digital
count of DIV edges raises DONE at the edge that ends the last word's period, and the periods
after it are not judged (a `stop when` on DONE ended the run with ngspice's
"Too many iterations without convergence" at ss_hot and ff_cold: notes/div-one-deck.md).

Prints errors, periods (and _a, _b), f_in_ghz, div_mw, ck_pp_v, o1_pp_v and o2_pp_v (and _a,
_b: the least differential peak-to-peak over the judged periods at cell 1's clock gates, cell 1's
output and cell 2's output), delay_min_ns and delay_max_ns (the shortest and longest measured
write delays); to stderr each deck's time points and ms a point (ngspice's own analysis time,
elapsed: on a loaded machine it exceeds the CPU time); cpu_s (CPU time) at the end. Decks run
one at a time under signoff and two at once by hand (spicelib.JOBS), one ngspice thread each.
Run: python3 bench/div.py (corner from $SIGNOFF_CORNER). Exits non-zero when a simulation
fails or cannot run, or when the bench could not check every pair and delay it must.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

CELLS = ["div23_cml", "cml2cmos", "div23_tspc", "p_latch", "bias", "vco_cell", "ef"]
DELAYS_NS = [0.2, 1.0, 2.0, 3.0]   # the ratio register's delays after DIV, cycled word by word
PATH_PS = 56          # adc 1 + flop clk_delay 10 + AND 10 + OR 10 + half the dac's 50 ps ramp
SEL_RISE_PS, SEL_FALL_PS = 10, 30  # select lines: make before break
GATE_PS = 10          # every other XSPICE delay (flops, gates)
DELAY_TOL_NS = 0.1    # measured write delay against the selected one
MIN_WORDS_A_DELAY = 3
WORDS = 8             # word 0 (start-up) and 7 judged words a drive (6 of them in pairs)
SKIP = 1              # periods from the first DIV edge left unchecked (start-up)
# the register holds word 0 until T_RESET; DIV edges before it are start-up: VDDD ramps 0..1 ns
# and DIV glitches while it does; the followers' output coupling (600 fF into 5 kOhm, 3 ns)
# settles from the drive's first swings (the first cut's 98 fF into 40 kOhm needed 20 ns).
# The first judged period starts two DIV periods after T_RESET (>= 10 ns at 3.0 GHz), past
# three of those time constants; the input's common mode over it is printed.
T_RESET = {"a": 5e-9, "b": 5e-9}
DELAY_OFFSET = {"a": 0, "b": 2}   # drive b's select counter starts two delays further on
T_REL = 36e-12        # the register leaves reset this long after T_RESET: RST's 50 ps ramp
                      # crosses the adc bridge's in_low (0.3 V) at 0.7 of it, plus 1 ps; a DIV
                      # edge before that is not counted (one at 8.007 ns, ff_cold, drive a, was
                      # judged as counted and the bench stopped: "P_IN did not change")
SEED = 20261220
RATIOS = [27, 28, 29, 30, 31, 16]
START_WORD = 16
F_A = 3.0e9
# drive (a): the ring's node levels (VCC less 0.03 and 0.30 V: bench osc's 0.50 to 0.55 V
# differential peak-to-peak) through the ring's load resistance (vco_cell's rppd, 120 Ohm)
SRC_HI, SRC_LO, SRC_R, SRC_EDGE = 0.03, 0.30, 120, 0.2   # V under VCC, V under VCC, Ohm, period
# time points a cycle of the input (the step's upper bound). Drive (a)'s steps are set by it:
# 30 a cycle (an 11.1 ps bound at 3.0 GHz, 6.7 ps at 50) gave the same DIV edges within 1 ps as
# 50 in a 12 ns probe at tt, and 32% fewer points. Drive (b)'s steps are the simulator's own,
# ~4.0 ps (~62 a cycle at tt), whether the bound is 25 or 50 a cycle (the same probe: 3,042 and
# 3,038 points), so 50 there only bounds them.
PTS = {"a": 30, "b": 50}
# run length and step from the drive's frequency with this slack: none for the 3.0 GHz source,
# 3% for the ring (the ring-only deck times it without the divider's load)
MARGIN = {"a": 1.0, "b": 1.03}
RING_T = 4e-9         # ring-only deck: its length; timed over rising crossings 4 to 10
# the CML outputs whose swings are printed: cell 1's (cell 2's clock) and cell 2's (the converter's
# input), differential
SWINGS = "v(xdiv.o1p) v(xdiv.o1n) v(xdiv.o2p) v(xdiv.o2n)"


def cells_netlist(wd, cells):
    """Leaf netlists: signoff's, else xschem's (build/netlist; a missing one is an error)."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return [os.environ["SIGNOFF_NETLIST"]]
    return [sl.netlist(wd, cells)]


def p0(w):
    return (w - 16) & 1


def pairs(words):
    """(P0 of the word before, ratio) of each judged period from word 2 on."""
    return [(p0(a), b) for a, b in zip(words[SKIP:-1], words[SKIP + 1:])]


def sequences():
    """Seeded random words of the two drives: each the start-up word, a word, then a
    permutation of the six ratios, no word equal to the one before (each write changes P_IN);
    the two drives' judged transitions together hold every (P0 before, ratio) pair once."""
    rng = np.random.default_rng(SEED)
    want = {(b, r) for b in (0, 1) for r in RATIOS}
    while True:
        ws = [[START_WORD, int(rng.choice(RATIOS))] + [int(x) for x in rng.permutation(RATIOS)]
              for _ in (0, 1)]
        if all(a != b for w in ws for a, b in zip(w, w[1:])) and \
                set(pairs(ws[0])) | set(pairs(ws[1])) == want:
            assert all(len(w) == WORDS for w in ws)
            return ws


def word_table(wd, name, words):
    """d_state table: state i outputs word i (P3..P0); a clock edge goes to i + 1 (the last
    state holds)."""
    lines = []
    n = len(words)
    for i, w in enumerate(words):
        p = w - 16
        bits = " ".join(f"{(p >> b) & 1}s" for b in (3, 2, 1, 0))
        nxt = min(i + 1, n - 1)
        lines.append(f"{i} {bits} 0 -> {nxt}")
        lines.append(f"{' ' * len(str(i))} {' ' * len(bits)} 1 -> {nxt}")
    p = Path(wd) / name
    p.write_text("\n".join(lines) + "\n")
    return p.name


def select_table(wd, name, n, off=0):
    """d_state table of the select counter: state i enables copy (i + off) mod 4 (SEL0..SEL3);
    state n + 1, reached at the DIV edge that ends word n - 1's period, raises DONE."""
    lines = []
    for i in range(n + 2):
        sel = " ".join("1s" if j == (i + off) % len(DELAYS_NS) else "0s"
                       for j in range(len(DELAYS_NS)))
        out = f"{sel} {'1s' if i == n + 1 else '0s'}"
        nxt = min(i + 1, n + 1)
        lines.append(f"{i} {out} 0 -> {nxt}")
        lines.append(f"{' ' * len(str(i))} {' ' * len(out)} 1 -> {nxt}")
    p = Path(wd) / name
    p.write_text("\n".join(lines) + "\n")
    return p.name


def register(wd, words, tag, t_reset, off=0):
    """The swept-delay ratio register: four delayed copies, the counter and the multiplexer."""
    wt = word_table(wd, f"{tag}.words", words)
    st = select_table(wd, f"{tag}.select", len(words), off)
    g = f"{GATE_PS}p"
    out = [f"""* ratio register: four copies of the word table, each clocked by DIV through its
* own delay; a counter on DIV selects one copy a word (make before break) through an AND-OR
* multiplexer per bit (every XSPICE delay set)
AADC [DIV] [DIVD] adcb
.model adcb adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
* held at word 0 until the start-up has passed (T_RESET: VDD's ramp, the followers' coupling)
AZ [RST] [RSTD] adcz
.model adcz adc_bridge(in_low=0.3 in_high=0.6 rise_delay=1p fall_delay=1p)
VRST RST 0 pwl(0 1 {t_reset:.4g} 1 {t_reset + 50e-12:.4g} 0)
AZ0 [ZERO] [DZERO] adcz
VZERO ZERO 0 0
.model words d_state(clk_delay={g} reset_delay={g} state_file="{wt}" reset_state=0)
.model cnt d_state(clk_delay={g} reset_delay={g} state_file="{st}" reset_state=0)
.model selbuf d_buffer(rise_delay={SEL_RISE_PS}p fall_delay={SEL_FALL_PS}p)
.model and2 d_and(rise_delay={g} fall_delay={g})
.model or4 d_or(rise_delay={g} fall_delay={g})
ACNT [DZERO] DIVD RSTD [SQ0 SQ1 SQ2 SQ3 DONED] cnt"""]
    for j, d in enumerate(DELAYS_NS):
        b = d * 1e-9 - PATH_PS * 1e-12
        out.append(f"""* copy {j}: written {d} ns after DIV
.model dly{j} d_buffer(rise_delay={b:.4g} fall_delay={b:.4g})
ACK{j} DIVD CK{j} dly{j}
ARS{j} RSTD RS{j} dly{j}
AW{j} [DZERO] CK{j} RS{j} [Q{j}_3 Q{j}_2 Q{j}_1 Q{j}_0] words
ASB{j} SQ{j} SEL{j} selbuf""")
    for bit in (3, 2, 1, 0):
        for j in range(len(DELAYS_NS)):
            out.append(f"AA{j}_{bit} [SEL{j} Q{j}_{bit}] Y{j}_{bit} and2")
        ys = " ".join(f"Y{j}_{bit}" for j in range(len(DELAYS_NS)))
        out.append(f"AO{bit} [{ys}] PD{bit} or4")
    sels = " ".join(f"SEL{j}" for j in range(len(DELAYS_NS)))
    svs = " ".join(f"SV{j}" for j in range(len(DELAYS_NS)))
    out.append(f"""ADAC [PD3 PD2 PD1 PD0] [PI3 PI2 PI1 PI0] dacb
.model dacb dac_bridge(out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p)
* the select lines and the end of the run, for the record and the stop
ASV [{sels} DONED] [{svs} DONE] dacs
.model dacs dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)""")
    return "\n".join(out)


def drive_src(drive, f_in):
    """The drive's circuit up to CKP/CKN (the followers' outputs at cell 1's clock gates)."""
    bias = ("VEN EN 0 {vdd}\n"
            "* the bias block on VDD from its operating point: IT_RING, IT_CML and VCM\n"
            "XB EN IT_RING IT_CML IT_BUF VMID VCM VDD VCC 0 bias")
    if drive == "a":
        per = 1 / f_in
        e = SRC_EDGE * per
        w = per / 2 - e
        return f"""{bias}
* 3.0 GHz source: the ring's levels and load resistance, edges of a fifth of a period, into
* one follower (ef), which drives the divider as the ring's live follower does
VSP SP 0 pulse({{vcc - {SRC_LO}}} {{vcc - {SRC_HI}}} 0 {e:.4g} {e:.4g} {w:.4g} {per:.4g})
VSN SN 0 pulse({{vcc - {SRC_HI}}} {{vcc - {SRC_LO}}} 0 {e:.4g} {e:.4g} {w:.4g} {per:.4g})
RSP SP INP {SRC_R}
RSN SN INN {SRC_R}
XF INP INN CKP CKN VCM VCC VDD 0 IT_RING ef
CWCKP CKP 0 10f
CWCKN CKN 0 10f"""
    return f"""{bias}
{ring_src()}"""


def ring_src():
    return (f".include {sl.ROOT / 'spice/ring.spice'}\n"
            "VVT VT 0 0.85\n"
            "XRING RP0 RN0 VT 0 0 0 0 IT_RING VCM CKP CKN VCC VDD 0 ring\n"
            "* output buffer input (outbuf is not in this bench), as bench osc\n"
            "CBUFP RP0 0 15f\nCBUFN RN0 0 15f\n"
            "* start-up kick: 0.5 mA for 30 ps into P0\n"
            "IKICK 0 RP0 pulse(0 0.5m 10p 10p 10p 30p 1)")


def ring_deck(hdr, nets):
    """Ring-only deck at the top band: times the ring for drive b's run length and step."""
    inc = "\n".join(f".include {n}" for n in nets)
    step = 1 / (PTS["b"] * 5.5e9)
    return f"""* div bench: the ring alone at the top band, timed for drive b
.include {hdr}
{inc}
VDD VDD 0 {{vdd}}
VCC VCC 0 {{vcc}}
VEN EN 0 {{vdd}}
XB EN IT_RING IT_CML IT_BUF VMID VCM VDD VCC 0 bias
{ring_src()}
* cell 1's clock input as the ring level's dummies carry it
CCKP CKP 0 120f
CCKN CKN 0 120f
.control
set num_threads=1
option method=trap
tran {step:.4g} {RING_T:.4g} 0 {step:.4g}
let d = v(RP0) - v(RN0)
meas tran ta when d=0 rise=4
meas tran tb when d=0 rise=10
let fr = 6 / (tb - ta)
print fr
.endc
.end
"""


def deck(wd, hdr, nets, drive, words, tag, f_in):
    """One drive's deck. Length limit: after T_RESET, the wait for the first DIV edge (one
    start-up word), then every word, at f_in / MARGIN, and two input periods; the step PTS a
    cycle of f_in x MARGIN (MARGIN of the drive)."""
    tstop = (sum(words) + START_WORD + 2) / (f_in / MARGIN[drive]) + T_RESET[drive]
    step = 1 / (f_in * MARGIN[drive]) / PTS[drive]
    inc = "\n".join(f".include {n}" for n in nets)
    svs = " ".join(f"v(SV{j})" for j in range(len(DELAYS_NS)))
    return f"""* div bench: drive {drive}, the register's delay swept {DELAYS_NS} ns word by word
.include {hdr}
{inc}
.include {sl.ROOT / 'spice/divider.spice'}
VDD VDD 0 {{vdd}}
VCC VCC 0 {{vcc}}
* the divider's supply ramps up in 1 ns (power-on): the CML latch loop has a balanced DC
* solution that the operating point cannot leave; from 0 V it starts as on silicon
VDDD VDDD 0 pwl(0 0 1n {{vdd}})
{drive_src(drive, f_in)}
XDIV CKP CKN PI3 PI2 PI1 PI0 DIV IT_CML VDDD 0 divider
{register(wd, words, tag, T_RESET[drive], DELAY_OFFSET[drive])}
.control
set num_threads=1
option method=trap
save v(DIV) v(CKP) v(CKN) v(PI3) v(PI2) v(PI1) v(PI0) i(VDDD) {svs} {SWINGS} v(DONE)
tran {step:.4g} {tstop:.4g} 0 {step:.4g}
wrdata {tag}.dat v(DIV) v(CKP) v(CKN) v(PI3) v(PI2) v(PI1) v(PI0) i(VDDD) {svs} {SWINGS} v(DONE)
rusage all
.endc
.end
"""


def crossings(t, v, level, rising=True):
    s = np.sign(v - level)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def last_change(t, pins, level, t0, t1):
    """Last time in (t0, t1) that any P_IN bit crossed `level`, or None."""
    ts = []
    for pv in pins:
        x = np.concatenate([crossings(t, pv, level, True), crossings(t, pv, level, False)])
        x = x[(x > t0) & (x < t1)]
        if len(x):
            ts.append(x.max())
    return max(ts) if ts else None


def check(wd, tag, vdd, t_reset, words):
    t, cols = sl.read_wrdata(Path(wd) / f"{tag}.dat")
    div, ck, cm = cols[0], cols[1] - cols[2], (cols[1] + cols[2]) / 2
    pins, idd, done = cols[3:7], cols[7], cols[-1]
    svs = cols[8:8 + len(DELAYS_NS)]
    o1, o2 = cols[-5] - cols[-4], cols[-3] - cols[-2]     # cell 1's and cell 2's outputs
    edges = crossings(t, div, vdd / 2)
    edges = edges[edges > t_reset + T_REL]
    # DONE rises just after the DIV edge that ends the last word's period: judge up to it
    t_done = crossings(t, done, 0.5)
    if len(t_done) < 1:
        raise sl.BenchError(f"{tag}: DONE never rose: the run did not reach the end of its "
                            f"words ({len(edges)} DIV edges)")
    edges = edges[edges < t_done[0]]
    ckx = crossings(t, ck, 0.0)
    if len(edges) < SKIP + 2 or len(ckx) < 10:
        raise sl.BenchError(f"{tag}: DIV has {len(edges)} rising edges, the input "
                            f"{len(ckx)}: the divider did not run")
    errors, periods, detail, seen, delays, ck_pp = 0, 0, [], set(), [], []
    o1_pp, o2_pp = [], []
    per_delay = {d: 0 for d in DELAYS_NS}
    prev = None
    for k in range(SKIP, len(edges) - 1):
        t0, t1 = edges[k], edges[k + 1]
        vs = [np.interp(t0 - 20e-12, t, pv) for pv in pins]     # P_IN3..P_IN0 as loaded
        valid = all(v < 0.2 * vdd or v > 0.8 * vdd for v in vs)
        bits = [1 if v > vdd / 2 else 0 for v in vs]
        word = 16 + 8 * bits[0] + 4 * bits[1] + 2 * bits[2] + bits[3]
        # the copy selected while the word was written, and when P_IN took it
        sel = [j for j, sv in enumerate(svs) if np.interp(t0 - 20e-12, t, sv) > 0.5]
        if len(sel) != 1:
            raise sl.BenchError(f"{tag}: {len(sel)} select lines high before DIV edge at "
                                f"{t0 * 1e9:.3f} ns")
        d_sel = DELAYS_NS[sel[0]]
        tw = last_change(t, pins, vdd / 2, edges[k - 1], t0)
        if tw is None:
            raise sl.BenchError(f"{tag}: P_IN did not change before the DIV edge at "
                                f"{t0 * 1e9:.3f} ns: its write delay was not seen")
        d_meas = (tw - edges[k - 1]) * 1e9
        for b, pv in zip((3, 2, 1, 0), pins):
            nx = sum(np.count_nonzero((x > edges[k - 1]) & (x < t0)) for x in
                     (crossings(t, pv, vdd / 2, True), crossings(t, pv, vdd / 2, False)))
            if nx > 1:
                raise sl.BenchError(f"{tag}: P_IN{b} crossed mid-rail {nx} times in the "
                                    f"period before {t0 * 1e9:.3f} ns (a glitch)")
        if abs(d_meas - d_sel) > DELAY_TOL_NS:
            raise sl.BenchError(f"{tag}: word before {t0 * 1e9:.3f} ns written {d_meas:.3f} "
                                f"ns after DIV, the select says {d_sel} ns")
        delays.append(d_meas)
        n_in = np.count_nonzero((ckx > t0) & (ckx <= t1))   # input periods in this period
        wk = (t >= t0) & (t <= t1)
        ck_pp.append(float(ck[wk].max() - ck[wk].min()))    # at cell 1's clock gates
        o1_pp.append(float(o1[wk].max() - o1[wk].min()))
        o2_pp.append(float(o2[wk].max() - o2[wk].min()))
        periods += 1
        ok = valid and n_in == word
        errors += 0 if ok else 1
        per_delay[d_sel] += 1
        detail.append(f"{word}:{n_in}@{d_sel:g}" + ("" if ok else "!"))
        if prev is not None and valid:
            seen.add((p0(prev), word))
        prev = word if valid else None
    w = (t >= edges[SKIP]) & (t <= edges[-1])
    p_mw = -np.trapezoid(idd[w], t[w]) / (t[w][-1] - t[w][0]) * vdd * 1e3
    sel = (ckx >= edges[SKIP]) & (ckx <= edges[-1])
    f_in = (np.count_nonzero(sel) - 1) / (ckx[sel][-1] - ckx[sel][0])
    print(f"# {tag}: asked:counted@delay_ns " + " ".join(detail), flush=True)
    print(f"# {tag}: words a delay " + ", ".join(f"{d:g} ns: {n}" for d, n in
                                                 per_delay.items()), flush=True)
    cms = [np.mean(cm[(t >= edges[k]) & (t < edges[k + 1])]) for k in (SKIP, len(edges) - 2)]
    print(f"# {tag}: input common mode {cms[0]:.4f} V over the first judged period, "
          f"{cms[1]:.4f} V over the last", flush=True)
    print(f"# {tag}: cell 1's clock CKP - CKN {min(ck_pp):.4f} to {max(ck_pp):.4f} V "
          f"differential peak-to-peak over the judged periods", flush=True)
    print(f"# {tag}: swings, differential peak-to-peak over the judged periods: cell 1's "
          f"output {min(o1_pp):.4f} to {max(o1_pp):.4f} V, cell 2's output {min(o2_pp):.4f} to "
          f"{max(o2_pp):.4f} V", flush=True)
    want = set(pairs(words))
    if seen != want:
        raise sl.BenchError(f"{tag}: (P0 before, ratio) pairs not checked: "
                            f"{sorted(want - seen)}")
    return dict(errors=errors, periods=periods, f_in=f_in, p_mw=p_mw, d_min=min(delays),
                d_max=max(delays), per_delay=per_delay, seen=seen, ck_pp=min(ck_pp),
                o1_pp=min(o1_pp), o2_pp=min(o2_pp))


def run_stats(out, tag):
    """Time points and ms a point of a run (elapsed analysis time), from ngspice's
    `rusage all`."""
    pts = re.findall(r"^Transient timepoints\s*=\s*(\d+)", out, re.M)
    cpu = re.findall(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", out, re.M)
    if not pts or not cpu:
        raise sl.BenchError(f"{tag}: ngspice printed no time points or analysis time")
    n, s = int(pts[-1]), float(cpu[-1])
    print(f"{tag}: {n} time points, {s:.0f} s, {1e3 * s / max(n, 1):.1f} ms a point",
          file=sys.stderr, flush=True)


def ring_freq(out):
    """The ring-only deck's frequency (Hz), checked."""
    m = re.findall(r"^fr\s*=\s*([-+0-9.eE]+)", out, re.M)
    if not m:
        raise sl.BenchError("ring deck: no frequency printed")
    f = float(m[-1])
    if not 1e9 < f < 8e9:
        raise sl.BenchError(f"ring deck: {f:.4g} Hz is not a ring frequency")
    return f


def combined(res):
    """Both drives together: every (P0 before, ratio) pair and MIN_WORDS_A_DELAY words a
    delay; raises otherwise."""
    want = {(b, r) for b in (0, 1) for r in RATIOS}
    seen = set().union(*(r["seen"] for r in res.values()))
    if seen != want:
        raise sl.BenchError(f"(P0 before, ratio) pairs not checked: {sorted(want - seen)}")
    per = {d: sum(r["per_delay"][d] for r in res.values()) for d in DELAYS_NS}
    few = [d for d, n in per.items() if n < MIN_WORDS_A_DELAY]
    if few:
        raise sl.BenchError(f"fewer than {MIN_WORDS_A_DELAY} words checked at delays {few} ns")
    return per


def main():
    import concurrent.futures as cf
    wd = sl.workdir("div")
    hdr = sl.header(wd)
    vdd = sl.corner()["vdd"]
    nets = cells_netlist(wd, CELLS)
    # ngspice notes a failed gmin homotopy before it falls back to source stepping; any
    # other failure still raises.
    allow = (r"Dynamic gmin stepping failed",)
    f_ring = ring_freq(sl.run(wd, "ring", ring_deck(hdr, nets), 1800, allow))
    print(f"# ring at its top band (code 0000, VT 0.85 V): {f_ring / 1e9:.4f} GHz "
          f"(ring-only deck)", flush=True)
    f_in = {"a": F_A, "b": f_ring}
    seqs = dict(zip(("a", "b"), sequences()))
    jobs = [(d, f"div_{d}", deck(wd, hdr, nets, d, seqs[d], f"div_{d}", f_in[d]))
            for d in ("a", "b")]
    with cf.ThreadPoolExecutor(max_workers=sl.JOBS) as ex:
        futs = {ex.submit(sl.run, wd, tag, text, 3600, allow): tag for _, tag, text in jobs}
        outs = {}
        for f in cf.as_completed(futs):
            outs[futs[f]] = f.result()
    for _, tag, _ in jobs:
        run_stats(outs[tag], tag)
    res, failed = {}, []
    for drive, tag, _ in jobs:
        try:
            res[drive] = check(wd, tag, vdd, T_RESET[drive], seqs[drive])
        except sl.BenchError as e:       # judge every deck, then fail with all that failed
            failed.append(str(e))
    if failed:
        raise sl.BenchError("; ".join(failed))
    per = combined(res)
    print("# words a delay, both drives: " + ", ".join(f"{d:g} ns: {n}" for d, n in
                                                       per.items()), flush=True)
    for drive, r in res.items():
        sl.figure(f"errors_{drive}", r["errors"])
        sl.figure(f"periods_{drive}", r["periods"])
        sl.figure(f"f_in_ghz_{drive}", r["f_in"] / 1e9, "{:.4f}")
        sl.figure(f"div_mw_{drive}", r["p_mw"], "{:.3f}")
        sl.figure(f"ck_pp_v_{drive}", r["ck_pp"], "{:.4f}")
        sl.figure(f"o1_pp_v_{drive}", r["o1_pp"], "{:.4f}")
        sl.figure(f"o2_pp_v_{drive}", r["o2_pp"], "{:.4f}")
    per_n = sum(r["periods"] for r in res.values())
    sl.figure("errors", sum(r["errors"] for r in res.values()))
    sl.figure("periods", per_n)
    if per_n <= 0:
        raise sl.BenchError("no period checked")
    sl.figure("f_in_ghz", max(r["f_in"] for r in res.values()) / 1e9, "{:.4f}")
    sl.figure("div_mw", res["a"]["p_mw"], "{:.3f}")
    sl.figure("ck_pp_v", min(r["ck_pp"] for r in res.values()), "{:.4f}")
    sl.figure("o1_pp_v", min(r["o1_pp"] for r in res.values()), "{:.4f}")
    sl.figure("o2_pp_v", min(r["o2_pp"] for r in res.values()), "{:.4f}")
    sl.figure("delay_min_ns", min(r["d_min"] for r in res.values()), "{:.3f}")
    sl.figure("delay_max_ns", max(r["d_max"] for r in res.values()), "{:.3f}")


if __name__ == "__main__":
    sl.main(main)
