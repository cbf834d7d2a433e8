#!/usr/bin/env python3
"""The swap sequence: the loop closed on behavioural blocks, then each block swapped for its
transistors one at a time (the plan's order of work, step 1).

    python3 bench/swaps.py [STEP ...]     (corner from $SIGNOFF_CORNER, tt by default)

Each step runs bench/loop.py's flow (behavioural lock, pre-runs, main run) on a deck in
which the blocks not yet swapped are the stand-ins of bench/behav.py, and prints one line
`STEP: locked = 0|1 ...`. The judge is the loop bench's, over 16 reference cycles (the loop
bench judges 32): a swap step checks that the loop stays locked, at a third of the cost.
Steps run four at a time. A development script (make swaps); signoff does not run it.
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib as sl  # noqa: E402
import behav  # noqa: E402
import loop  # noqa: E402

ROOT = sl.ROOT
BEH_LIB = ROOT / "build" / "cosim_beh" / "div_beh.so"
T_SWAP = 0.40e-6
N_SWAP = 16
JOBS = 4                # steps run side by side (one ngspice each)
# (step, transistor blocks after it); each step adds one block to the one before
# Step 0 is the behavioural loop of bench/behav.py (bench/loop.py's behavioural_lock): with
# both the detector's and the ring's stand-ins in the whole deck, ngspice stops at its first
# time point (XSPICE and B-sources in one loop; notes/loop-swaps.md), so the detector is
# swapped first.
ORDER = ["pfd", "lpf", "bias", "cp_core", "cp_sw", "divider", "ring", "outbuf"]
# the last step (all transistors) is the loop bench itself; swaps.py stops before it
LAST = "ring"
STEPS = [("behavioural", None)] + [(f"+{b}", ORDER[:i + 1]) for i, b in enumerate(ORDER)
                                   if i <= ORDER.index(LAST)]
LEAVES = {"divider": ["div23_cml", "cml2cmos", "div23_tspc", "p_latch"],
          "ring": ["vco_cell", "ef"]}


def deck_includes(wd, hdr, tr, curve, icp):
    parts = [f".include {hdr}"]
    standins = {
        "lpf": behav.lpf_standin(), "bias": behav.bias_standin(), "pfd": behav.pfd_standin(),
        "cp_core": behav.cp_core_standin(icp), "cp_sw": behav.cp_sw_standin(),
        "ring": behav.ring_standin(curve, loop.F_TARGET),
        "divider": behav.divider_standin(BEH_LIB, loop.FREQ_WORD),
        "outbuf": behav.outbuf_standin()}
    text = []
    for b in ORDER:
        if b in tr:
            for cell in LEAVES.get(b, [b]):
                text.append((ROOT / "build" / "netlist" / f"{cell}.spice").read_text())
            if b in ("ring", "divider"):
                text.append((ROOT / "spice" / f"{b}.spice").read_text())
        else:
            text.append(standins[b])
    text.append((ROOT / "spice" / "cp.spice").read_text())
    text.append((ROOT / "spice" / "sculptspread.spice").read_text())
    return "\n".join(parts + text)


def one(step, tr, c, hdr, band, curve, icp, cosim, pg):
    wd = sl.workdir(f"swaps/{step.lstrip('+')}")
    t0 = time.time()
    if tr is None:
        try:
            m = loop.behavioural_lock(wd, c, curve, icp, 0.0425 * icp)
            return (f"{step}: locked = 1 (phase slope {m['ph_slope']:.3g} Hz over the last 2 us), "
                    f"vt_v = {m['vtr_end']:.3f}, run_s = {time.time() - t0:.0f}")
        except sl.BenchError as e:
            return f"{step}: failed: {e}"
    try:
        # with the divider's stand-in, the modulator is inside it: the deck gets none
        r = loop.run_loop(c, wd, deck_includes(wd, hdr, tr, curve, icp), band, curve, icp,
                          cosim if "divider" in tr else None, T_SWAP, N_SWAP, pg)
        return (f"{step}: locked = {r['locked']}, div_ppm = {r['ppm']:.1f}, "
                f"err_mean_ps = {r['err_ps']:.1f}, err_dev_ps = {r['dev_ps']:.1f}, "
                f"vt_v = {r['vt']:.3f}, power_mw = {r['power_mw']:.1f}, "
                f"run_s = {time.time() - t0:.0f}")
    except sl.BenchError as e:
        return f"{step}: failed: {e}"


def main():
    want = sys.argv[1:]
    c = sl.corner()
    wd = sl.workdir("swaps")
    hdr = sl.header(wd)
    cells = ["pfd", "cp_sw", "cp_core", "lpf", "bias", "vco_cell", "ef", "outbuf",
             "div23_cml", "cml2cmos", "div23_tspc", "p_latch"]
    net = sl.netlist(wd, cells)
    cosim = ROOT / "build" / "cosim" / "cosim_top.so"
    for lib in (cosim, BEH_LIB):
        if not lib.exists():
            raise sl.BenchError(f"{lib} is missing: run make swaps")
    band, curve, _ = loop.ring_curve(wd, hdr, net)
    icp = loop.pump_current(wd, hdr, net)
    pg = loop.pump_gate(wd, hdr, net, c)    # held in the steps with cp_core on transistors
    print(f"band {band}, Icp {icp * 1e6:.1f} uA; ring curve {curve}", flush=True)
    steps = [s for s in STEPS if not want or s[0].lstrip("+") in want]
    with ThreadPoolExecutor(JOBS) as ex:
        futs = [ex.submit(one, s, tr, c, hdr, band, curve, icp, cosim, pg) for s, tr in steps]
        lines = [f.result() for f in futs]
    for ln in lines:
        print(ln, flush=True)
    if any(": failed" in ln for ln in lines):
        sys.exit(1)


if __name__ == "__main__":
    sl.main(main)
