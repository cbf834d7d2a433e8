"""div: the programmable divider against a seeded random ratio sequence (R6, R9).

The transistor divider (spice/divider.spice and its leaf cells) is driven (a) by a 3.0 GHz
differential sine at the followers' common mode and (b) by the ring (spice/ring.spice) at
its top band (code 0000, VT 0.85 V). Its ratio word comes from a register (XSPICE d_state)
clocked by the real DIV through a delay of 0.2, 1.0, 2.0 or 3.0 ns (the ring drive: 0.2 and
3.0 ns, as its decks take 13 minutes), stepping through a
seeded random sequence of 27..31 and 16 in which every ratio follows a word with P0 = 0 and a
word with P0 = 1 (the MASH toggles P0 often; cell 1 applies P0); the bench fails if a run
checks fewer such pairs. Each period between DIV rising edges (read from
the continuous waveform, wrdata) is compared with the word p_latch loaded at the edge that
starts it (P_IN just before that edge). Prints errors, periods, f_in_ghz and div_mw.
Run: python3 bench/div.py (corner from $SIGNOFF_CORNER). Exits non-zero when a simulation
fails or cannot run, and when no period was checked.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402

CELLS = ["div23_cml", "cml2cmos", "div23_tspc", "p_latch"]
RING_CELLS = ["vco_cell", "ef"]
DELAYS_NS = {"a": [0.2, 1.0, 2.0, 3.0],   # the 3.0 GHz drive: the whole 0.2 to 3 ns sweep
             "b": [0.2, 3.0]}             # the ring's top band (13 min a deck): the sweep's ends
WORDS = 15            # words per run: up to two start-up periods, then 13 checked (12 pairs)
SKIP = 1              # periods from the first DIV edge left unchecked (start-up)
T_RESET = 2e-9        # VDD ramps 0..1 ns; DIV edges before T_RESET are power-up glitches
SEED = 20261220
RATIOS = [27, 28, 29, 30, 31, 16]
VCM = 0.9             # followers' common mode (notes/div-status.md)
SWING = 0.30          # differential peak-to-peak at the divider input, the low end of the plan
F_A = 3.0e9
F_MIN = {"a": F_A, "b": 3.2e9}   # lowest input frequency a drive gives: sets the run's length
                                 # (the top band at VT 0.85 V: 3.89 GHz at tt, 3.47 at ss_cold)
PTS = 50              # time points a cycle of the input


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


def pairs(words):
    """(P0 of the word before, ratio) for each checked period, if start-up takes two words."""
    return {((a - 16) & 1, b) for a, b in zip(words[SKIP + 1:-1], words[SKIP + 2:])}


def sequence(k):
    """Seeded random words whose checked periods hold every (P0 before, ratio) pair."""
    rng = np.random.default_rng(SEED + k)
    while True:
        w = [int(x) for x in rng.choice(RATIOS, WORDS)]
        if len(pairs(w)) == 2 * len(RATIOS):
            return w


def state_file(wd, name, words):
    """d_state table: state i outputs word i (P_IN3..P_IN0), any clock edge goes to i + 1."""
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


def deck(wd, hdr, nets, drive, delay_ns, words, tag):
    # every word at the drive's lowest frequency, two words more for power-up and start-up
    tstop = (sum(words) + 2 * max(words)) / F_MIN[drive] + T_RESET
    sf = state_file(wd, f"{tag}.states", words)
    inc = "\n".join(f".include {n}" for n in nets)
    if drive == "a":
        a = SWING / 4
        src = (f"VCKP CKP 0 sin({VCM} {a} {F_A})\n"
               f"VCKN CKN 0 sin({VCM} {-a} {F_A})\n")
        step = 1 / F_A / PTS
    else:
        src = (f".include {sl.ROOT / 'spice/ring.spice'}\n"
               f"VCC VCC 0 {{vcc}}\nVVT VT 0 0.85\nVVCM VCM 0 {VCM}\n"
               f"IRING VCC IT_RING 100u\n"
               f"XMBR IT_RING IT_RING 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1\n"
               f"XRING RP0 RN0 VT 0 0 0 0 IT_RING VCM CKP CKN VCC VDD 0 ring\n")
        step = 1 / 4.5e9 / PTS
    d = delay_ns * 1e-9
    return f"""* div bench: drive {drive}, P register delay {delay_ns} ns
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
* ratio register: a flop on DIV through the delay (every XSPICE delay set)
AADC [DIV] [DIVD] adcb
.model adcb adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
ADLY DIVD DIVDD dly
.model dly d_buffer(rise_delay={d - 60e-12:.4g} fall_delay={d - 60e-12:.4g})
* the register is held at word 0 until VDD has settled (DIV glitches while it ramps) and the
* glitches have left the delay
AZ [RST] [DRST] adcz
.model adcz adc_bridge(in_low=0.3 in_high=0.6 rise_delay=1p fall_delay=1p)
VRST RST 0 pwl(0 1 {T_RESET + d:.4g} 1 {T_RESET + d + 50e-12:.4g} 0)
AST [DZERO] DIVDD DRST [Q3 Q2 Q1 Q0] reg
AZ0 [ZERO] [DZERO] adcz
VZERO ZERO 0 0
.model reg d_state(clk_delay=10p reset_delay=10p state_file=\"{sf}\" reset_state=0)
ADAC [Q3 Q2 Q1 Q0] [PI3 PI2 PI1 PI0] dacb
.model dacb dac_bridge(out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p)
.control
set num_threads=1
option method=trap
tran {step:.4g} {tstop:.4g} 0 {step:.4g}
wrdata {tag}.dat v(DIV) v(CKP)-v(CKN) v(PI3) v(PI2) v(PI1) v(PI0) i(VDD)
.endc
.end
"""


def crossings(t, v, level, rising=True):
    s = np.sign(v - level)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def check(wd, tag, vdd):
    t, cols = sl.read_wrdata(Path(wd) / f"{tag}.dat")
    div, ck, pins, idd = cols[0], cols[1], cols[2:6], cols[6]
    edges = crossings(t, div, vdd / 2)
    edges = edges[edges > T_RESET]
    ckx = crossings(t, ck, 0.0)
    if len(edges) < SKIP + 2 or len(ckx) < 10:
        raise sl.BenchError(f"{tag}: DIV has {len(edges)} rising edges, the input "
                            f"{len(ckx)}: the divider did not run")
    errors, periods, detail, seen = 0, 0, [], set()
    prev = None
    for k in range(SKIP, len(edges) - 1):
        t0, t1 = edges[k], edges[k + 1]
        vs = [np.interp(t0 - 20e-12, t, pv) for pv in pins]     # P_IN3..P_IN0 as loaded
        valid = all(v < 0.2 * vdd or v > 0.8 * vdd for v in vs)
        bits = [1 if v > vdd / 2 else 0 for v in vs]
        word = 16 + 8 * bits[0] + 4 * bits[1] + 2 * bits[2] + bits[3]
        n_in = np.count_nonzero((ckx > t0) & (ckx <= t1))   # input periods in this period
        periods += 1
        ok = valid and n_in == word
        errors += 0 if ok else 1
        detail.append(f"{word}:{n_in}" + ("" if ok else "!"))
        if prev is not None and valid:
            seen.add(((prev - 16) & 1, word))
        prev = word if valid else None
    w = (t >= edges[SKIP]) & (t <= edges[-1])
    p_mw = -np.trapezoid(idd[w], t[w]) / (t[w][-1] - t[w][0]) * vdd * 1e3
    sel = (ckx >= edges[SKIP]) & (ckx <= edges[-1])
    f_in = (np.count_nonzero(sel) - 1) / (ckx[sel][-1] - ckx[sel][0])
    print(f"# {tag}: asked:counted " + " ".join(detail), flush=True)
    want = {(b, r) for b in (0, 1) for r in RATIOS}
    if seen != want:
        raise sl.BenchError(f"{tag}: (P0 before, ratio) pairs not checked: "
                            f"{sorted(want - seen)}")
    return errors, periods, f_in, p_mw


def main():
    import concurrent.futures as cf
    wd = sl.workdir("div")
    hdr = sl.header(wd)
    vdd = sl.corner()["vdd"]
    ring = sl.ROOT / "spice/ring.spice"
    # one netlist for every deck (spicelib.netlist writes one cells.spice)
    nets = cells_netlist(wd, CELLS + (RING_CELLS if ring.exists() else []))
    drives = ["a", "b"]
    jobs = []
    for drive in drives:
        if drive == "b" and not ring.exists():
            continue
        for k, dl in enumerate(DELAYS_NS[drive]):
            tag = f"div_{drive}_{int(dl * 1000)}ps"
            jobs.append((drive, tag, deck(wd, hdr, nets, drive, dl, sequence(k), tag)))
    with cf.ThreadPoolExecutor(max_workers=sl.JOBS) as ex:
        # ngspice notes a failed gmin homotopy before it falls back to source stepping; any
        # other failure (op, transient, time step) still raises.
        futs = {ex.submit(sl.run, wd, tag, text, 1800, (r"Dynamic gmin stepping failed",)):
                (drive, tag) for drive, tag, text in jobs}
        for f in cf.as_completed(futs):
            f.result()
    res = {}
    for drive, tag, _ in jobs:
        res[tag] = (drive,) + check(wd, tag, vdd)
    err = sum(r[1] for r in res.values())
    per = sum(r[2] for r in res.values())
    for drive in drives:
        rs = [r for r in res.values() if r[0] == drive]
        if rs:
            sl.figure(f"errors_{drive}", sum(r[1] for r in rs))
            sl.figure(f"periods_{drive}", sum(r[2] for r in rs))
            sl.figure(f"f_in_ghz_{drive}", np.mean([r[3] for r in rs]) / 1e9, "{:.4f}")
            sl.figure(f"div_mw_{drive}", np.mean([r[4] for r in rs]), "{:.3f}")
    if not ring.exists():
        raise sl.BenchError("spice/ring.spice is missing: the top-band drive (R9) did not run")
    sl.figure("errors", err)
    sl.figure("periods", per)
    if per <= 0:
        raise sl.BenchError("no period checked")
    sl.figure("f_in_ghz", max(r[3] for r in res.values()) / 1e9, "{:.4f}")
    sl.figure("div_mw", np.mean([r[4] for r in res.values() if r[0] == "a"]), "{:.3f}")


if __name__ == "__main__":
    sl.main(main)
