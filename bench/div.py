"""div: the programmable divider against a seeded random ratio sequence (R6, R9).

The transistor divider (spice/divider.spice and its leaf cells) is driven (a) by a 3.0 GHz
differential sine at the followers' common mode and (b) by the ring (spice/ring.spice) at
its top band (code 0000, VT 0.85 V). Each drive is one deck, and the ratio register's delay
is swept inside it.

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

Start-up: the register holds word 0 = 16 until T_RESET, 2 ns for (a) (VDD's ramp) and 20 ns
for (b) (the followers' AC coupling settles from the ring's start, see T_RESET); the DIV
edges before it and the first period after it are not judged. The input's common mode over
the first and the last judged period is printed.
Sequence: word 0 is the start-up word;
words 1 to 13 are seeded random ratios 27..31 and 16, each different from the word before,
such that the twelve periods from word 2 on hold every (P0 of the word before, ratio) pair
exactly once (the MASH toggles P0 often; cell 1 applies P0); the bench fails if a run checks
fewer such pairs, or fewer than three words at some delay. Each period between DIV rising
edges (read from the continuous waveform, wrdata) is compared with the word p_latch loaded
at the edge that starts it (P_IN just before that edge); the first period after the reset is
start-up and not judged. The run's length is set by the lowest input frequency a drive gives;
a digital count of DIV edges raises DONE at the edge that ends the last word's period, and
the periods after it are not judged (a `stop when` on DONE ended the run with ngspice's
"Too many iterations without convergence" at ss_hot and ff_cold: notes/div-one-deck.md).

Prints errors, periods (and _a, _b), f_in_ghz, div_mw, delay_min_ns and delay_max_ns (the
shortest and longest measured write delays); to stderr each deck's time points and CPU ms a
point (ngspice's own analysis time), and cpu_s at the end. Decks run one at a time under
signoff and two at once by hand (spicelib.JOBS), one ngspice thread each.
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

CELLS = ["div23_cml", "cml2cmos", "div23_tspc", "p_latch"]
RING_CELLS = ["vco_cell", "ef"]
DELAYS_NS = [0.2, 1.0, 2.0, 3.0]   # the ratio register's delays after DIV, cycled word by word
PATH_PS = 56          # adc 1 + flop clk_delay 10 + AND 10 + OR 10 + half the dac's 50 ps ramp
SEL_RISE_PS, SEL_FALL_PS = 10, 30  # select lines: make before break
GATE_PS = 10          # every other XSPICE delay (flops, gates)
DELAY_TOL_NS = 0.1    # measured write delay against the selected one
MIN_WORDS_A_DELAY = 3
WORDS = 14            # word 0 (start-up) and 13 checked words (12 pairs)
SKIP = 1              # periods from the first DIV edge left unchecked (start-up)
# the register holds word 0 until T_RESET; DIV edges before it are start-up. (a): VDD ramps
# 0..1 ns and DIV glitches while it does. (b): the followers' output coupling (98 fF into
# 40 kOhm, 4 ns) starts from the ring's first swings at a common mode of 0.96 to 0.98 V and
# settles to 0.90 V (0.909 V at 14 ns, 0.903 V at 18 ns: tt, schematic, a 30 ns probe of
# this deck); the divider miscounts there (29 counted 33 in a period from 10 to 18 ns).
T_RESET = {"a": 2e-9, "b": 20e-9}
SEED = 20261220
RATIOS = [27, 28, 29, 30, 31, 16]
START_WORD = 16
VCM = 0.9             # followers' common mode (notes/div-status.md)
SWING = 0.30          # differential peak-to-peak at the divider input, the low end of the plan
F_A = 3.0e9
F_MIN = {"a": F_A, "b": 3.2e9}   # lowest input frequency a drive gives: sets the length limit
                                 # (the top band at VT 0.85 V: 3.89 GHz at tt, 3.47 at ss_cold)
PTS = 50              # time points a cycle of the input
F_STEP = {"a": F_A, "b": 4.5e9}  # the step: PTS a cycle of this (b: 57 points a cycle at tt's
                                 # 3.92 GHz, 65 at ss_cold's 3.47, 48 at ff_cold's 4.7)


def cells_netlist(wd, cells):
    """Leaf netlists: signoff's, else xschem's (build/netlist), else the annotated sources."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return [os.environ["SIGNOFF_NETLIST"]]
    if all((sl.ROOT / "build/netlist" / f"{c}.spice").exists() for c in cells):
        return [sl.netlist(wd, cells)]
    out = []
    for c in cells:
        f = sl.ROOT / "xschem/src" / f"{c}.spice"
        if not f.exists():
            raise sl.BenchError(f"{f} is missing")
        out.append(str(f))
    return out


def p0(w):
    return (w - 16) & 1


def pairs(words):
    """(P0 of the word before, ratio) of each judged period from word 2 on."""
    return [(p0(a), b) for a, b in zip(words[SKIP:-1], words[SKIP + 1:])]


def sequence(k):
    """Seeded random words: the start-up word, then 13 whose 12 transitions hold every
    (P0 before, ratio) pair once, no word equal to the one before (each write changes P_IN)."""
    rng = np.random.default_rng(SEED + k)
    bag = [r for r in RATIOS for _ in (0, 1)]
    while True:
        w = [START_WORD, int(rng.choice(RATIOS))] + [int(x) for x in rng.permutation(bag)]
        if len(set(pairs(w))) == 2 * len(RATIOS) and all(a != b for a, b in zip(w, w[1:])):
            assert len(w) == WORDS
            return w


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


def select_table(wd, name, n):
    """d_state table of the select counter: state i enables copy i mod 4 (SEL0..SEL3); state
    n + 1, reached at the DIV edge that ends word n - 1's period, raises DONE."""
    lines = []
    for i in range(n + 2):
        sel = " ".join("1s" if j == i % len(DELAYS_NS) else "0s"
                       for j in range(len(DELAYS_NS)))
        out = f"{sel} {'1s' if i == n + 1 else '0s'}"
        nxt = min(i + 1, n + 1)
        lines.append(f"{i} {out} 0 -> {nxt}")
        lines.append(f"{' ' * len(str(i))} {' ' * len(out)} 1 -> {nxt}")
    p = Path(wd) / name
    p.write_text("\n".join(lines) + "\n")
    return p.name


def register(wd, words, tag, t_reset):
    """The swept-delay ratio register: four delayed copies, the counter and the multiplexer."""
    wt = word_table(wd, f"{tag}.words", words)
    st = select_table(wd, f"{tag}.select", len(words))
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


def deck(wd, hdr, nets, drive, words, tag):
    # length limit: every word at the drive's lowest frequency, two words more for power-up
    # and start-up
    tstop = (sum(words) + 2 * max(words)) / F_MIN[drive] + T_RESET[drive]
    inc = "\n".join(f".include {n}" for n in nets)
    if drive == "a":
        a = SWING / 4
        src = (f"VCKP CKP 0 sin({VCM} {a} {F_A})\n"
               f"VCKN CKN 0 sin({VCM} {-a} {F_A})")
    else:
        src = (f".include {sl.ROOT / 'spice/ring.spice'}\n"
               f"VCC VCC 0 {{vcc}}\nVVT VT 0 0.85\nVVCM VCM 0 {VCM}\n"
               f"IRING VCC IT_RING 100u\n"
               f"XMBR IT_RING IT_RING 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1\n"
               f"XRING RP0 RN0 VT 0 0 0 0 IT_RING VCM CKP CKN VCC VDD 0 ring")
    step = 1 / F_STEP[drive] / PTS
    svs = " ".join(f"v(SV{j})" for j in range(len(DELAYS_NS)))
    return f"""* div bench: drive {drive}, the ratio register's delay swept {DELAYS_NS} ns word by word
.include {hdr}
{inc}
.include {sl.ROOT / 'spice/divider.spice'}
* VDD ramps up in 1 ns (power-on): the latch loop has a balanced DC solution that the
* operating point cannot leave; from 0 V it starts as on silicon
VDD VDD 0 pwl(0 0 1n {{vdd}})
* IT_CML: a diode-connected unit device fed by 100 uA (the bias block's convention)
IIT VDD IT_CML 100u
XMB IT_CML IT_CML 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
{src}
XDIV CKP CKN PI3 PI2 PI1 PI0 DIV IT_CML VDD 0 divider
{register(wd, words, tag, T_RESET[drive])}
.control
set num_threads=1
option method=trap
save v(DIV) v(CKP) v(CKN) v(PI3) v(PI2) v(PI1) v(PI0) i(VDD) {svs} v(DONE)
tran {step:.4g} {tstop:.4g} 0 {step:.4g}
wrdata {tag}.dat v(DIV) v(CKP) v(CKN) v(PI3) v(PI2) v(PI1) v(PI0) i(VDD) {svs} v(DONE)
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


def check(wd, tag, vdd, t_reset):
    t, cols = sl.read_wrdata(Path(wd) / f"{tag}.dat")
    div, ck, cm = cols[0], cols[1] - cols[2], (cols[1] + cols[2]) / 2
    pins, idd, svs, done = cols[3:7], cols[7], cols[8:-1], cols[-1]
    edges = crossings(t, div, vdd / 2)
    edges = edges[edges > t_reset]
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
    errors, periods, detail, seen, delays = 0, 0, [], set(), []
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
    want = {(b, r) for b in (0, 1) for r in RATIOS}
    if seen != want:
        raise sl.BenchError(f"{tag}: (P0 before, ratio) pairs not checked: "
                            f"{sorted(want - seen)}")
    few = [d for d, n in per_delay.items() if n < MIN_WORDS_A_DELAY]
    if few:
        raise sl.BenchError(f"{tag}: fewer than {MIN_WORDS_A_DELAY} words checked at "
                            f"delays {few} ns")
    return errors, periods, f_in, p_mw, min(delays), max(delays)


def run_stats(out, tag):
    """Time points and CPU ms a point of a run, from ngspice's `rusage all`."""
    pts = re.findall(r"^Transient timepoints\s*=\s*(\d+)", out, re.M)
    cpu = re.findall(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", out, re.M)
    if not pts or not cpu:
        raise sl.BenchError(f"{tag}: ngspice printed no time points or analysis time")
    n, s = int(pts[-1]), float(cpu[-1])
    print(f"{tag}: {n} time points, {s:.0f} s, {1e3 * s / max(n, 1):.1f} ms a point",
          file=sys.stderr, flush=True)


def main():
    import concurrent.futures as cf
    wd = sl.workdir("div")
    hdr = sl.header(wd)
    vdd = sl.corner()["vdd"]
    ring = sl.ROOT / "spice/ring.spice"
    # one netlist for every deck (spicelib.netlist writes one cells.spice)
    nets = cells_netlist(wd, CELLS + (RING_CELLS if ring.exists() else []))
    drives = ["a", "b"] if ring.exists() else ["a"]
    jobs = []
    for k, drive in enumerate(drives):
        tag = f"div_{drive}"
        jobs.append((drive, tag, deck(wd, hdr, nets, drive, sequence(k), tag)))
    with cf.ThreadPoolExecutor(max_workers=sl.JOBS) as ex:
        # ngspice notes a failed gmin homotopy before it falls back to source stepping; any
        # other failure still raises.
        allow = (r"Dynamic gmin stepping failed",)
        futs = {ex.submit(sl.run, wd, tag, text, 3600, allow): tag for _, tag, text in jobs}
        outs = {}
        for f in cf.as_completed(futs):
            outs[futs[f]] = f.result()
    for _, tag, _ in jobs:
        run_stats(outs[tag], tag)
    res, failed = {}, []
    for drive, tag, _ in jobs:
        try:
            res[drive] = check(wd, tag, vdd, T_RESET[drive])
        except sl.BenchError as e:       # judge every deck, then fail with all that failed
            failed.append(str(e))
    if failed:
        raise sl.BenchError("; ".join(failed))
    for drive, r in res.items():
        sl.figure(f"errors_{drive}", r[0])
        sl.figure(f"periods_{drive}", r[1])
        sl.figure(f"f_in_ghz_{drive}", r[2] / 1e9, "{:.4f}")
        sl.figure(f"div_mw_{drive}", r[3], "{:.3f}")
    if not ring.exists():
        raise sl.BenchError("spice/ring.spice is missing: the top-band drive (R9) did not run")
    per = sum(r[1] for r in res.values())
    sl.figure("errors", sum(r[0] for r in res.values()))
    sl.figure("periods", per)
    if per <= 0:
        raise sl.BenchError("no period checked")
    sl.figure("f_in_ghz", max(r[2] for r in res.values()) / 1e9, "{:.4f}")
    sl.figure("div_mw", res["a"][3], "{:.3f}")
    sl.figure("delay_min_ns", min(r[4] for r in res.values()), "{:.3f}")
    sl.figure("delay_max_ns", max(r[5] for r in res.values()), "{:.3f}")


if __name__ == "__main__":
    sl.main(main)
