"""rtl: the RTL bench (a command bench with no corners: logic has no analog corner).

Runs, in order, and counts every one as a check:
  1. lint: verilator --lint-only -Wall on rtl/mash2.sv and on rtl/cosim_top.sv (no waivers);
  2. synthesis: yosys read_slang + synth -top mash2, `check -assert`, no latches;
  3. the Verilator bench tests/rtl/tb_mash2.cpp (its own checks: mean ratio, range, phase
     error and its sum, reference sequence, reset, hold, spread);
  4. the planted bug tests/rtl/planted/mash2_first_order.patch, applied to a copy of rtl/:
     the bench must fail on it, in its second-order checks;
  5. d_cosim: the library built with ngspice's vlnggen as in notes/rtl-status.md, and the
     deck bench/cosim/mash2_cosim.cir: mean ratio 29.6 +- 0.01 over 200 and 1000 cycles,
     16 during reset, every ratio in 27..31.

Prints `checks = N` and `failures = N` (each check's line goes to stderr and rtl.log in the
work folder). Exits non-zero, printing no figures, when a tool is missing or a build, a run or
a parse breaks: a check that can't run is never a pass.

Hand run: python3 bench/rtl.py (work folder build/work/rtl/tt).
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402
from spicelib import BenchError, ROOT  # noqa: E402

RTL = ROOT / "rtl"
TB = ROOT / "tests" / "rtl" / "tb_mash2.cpp"
PLANTED = ROOT / "tests" / "rtl" / "planted" / "mash2_first_order.patch"
DECK = ROOT / "bench" / "cosim" / "mash2_cosim.cir"
# vlnggen's arguments, as in notes/rtl-status.md (paths from build/cosim/).
VLNGGEN_ARGS = ["-Wall", "../../rtl/mash2.sv", "../../rtl/cosim_top.sv",
                "--top-module", "cosim_top"]
N_DEMO = 29.6

checks = 0
failures = 0
log_lines = []


def check(ok, name, detail):
    global checks, failures
    checks += 1
    failures += 0 if ok else 1
    line = f"{'ok  ' if ok else 'FAIL'} {name}: {detail}"
    log_lines.append(line)
    print(line, file=sys.stderr, flush=True)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def sh(cmd, cwd, log, timeout):
    """Run cmd, its output to `log`; returns (exit code, output). A time-out raises."""
    try:
        r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(map(str, cmd))}: timed out after {timeout} s")
    out = r.stdout + r.stderr
    Path(log).write_text(out)
    return r.returncode, out


def lint(wd):
    for name, args in (("lint mash2", [str(RTL / "mash2.sv")]),
                       ("lint cosim_top", [str(RTL / "mash2.sv"), str(RTL / "cosim_top.sv"),
                                           "--top-module", "cosim_top"])):
        rc, out = sh([tool("verilator"), "--lint-only", "-Wall", *args], wd,
                     wd / f"{name.replace(' ', '_')}.log", 300)
        warn = [ln for ln in out.splitlines() if ln.startswith("%")]
        check(rc == 0 and not warn, name,
              "verilator -Wall clean" if rc == 0 and not warn else
              f"exit {rc}: {warn[0] if warn else 'see log'}")


def synth(wd):
    script = f"read_slang {RTL / 'mash2.sv'}; synth -top mash2; check -assert; stat"
    rc, out = sh([tool("yosys"), "-p", script], wd, wd / "yosys.log", 600)
    if rc != 0:
        check(False, "synthesis", f"yosys exit {rc} (see {wd / 'yosys.log'})")
        return
    stat = out[out.rfind("=== mash2 ==="):]
    cells = dict((k, int(v)) for v, k in re.findall(r"^\s+(\d+)\s+(\$\w+)\s*$", stat, re.M))
    if not cells:
        raise BenchError("yosys stat: no cell counts parsed")
    flops = sum(v for k, v in cells.items() if "DFF" in k)
    latches = sum(v for k, v in cells.items() if "DLATCH" in k or "SR" in k)
    # 45 flops: acc1 20, acc2 20, carry2_d 1, p 4.
    check(latches == 0 and flops == 45, "synthesis",
          f"yosys synth -top mash2: {flops} flops (45 expected), {latches} latches")


def build_tb(wd, src_dir, extra=()):
    """Verilator C++ bench of src_dir/mash2.sv into wd/obj/tb_mash2; returns its path."""
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    cmd = [tool("verilator"), "--cc", "--exe", "--build", "-Wall", *extra, "-j", "2",
           "--Mdir", "obj", "--top-module", "mash2", "-o", "tb_mash2",
           str(src_dir / "mash2.sv"), str(TB)]
    rc, _ = sh(cmd, wd, wd / "build.log", 900)
    exe = wd / "obj" / "tb_mash2"
    if rc != 0 or not exe.exists():
        raise BenchError(f"bench build failed (exit {rc}); see {wd / 'build.log'}")
    return exe


def run_tb(exe, wd):
    """Runs the bench; returns {name: passed} for each check line and the counts."""
    rc, out = sh([str(exe)], wd, wd / "run.log", 600)
    if rc != 0:
        raise BenchError(f"{exe}: exit {rc}; see {wd / 'run.log'}")
    results = {}
    for ln in out.splitlines():
        m = re.match(r"^(ok  |FAIL) (.+?): (.*)$", ln)
        if m:
            results[m.group(2)] = (m.group(1) == "ok  ", m.group(3))
    n = re.search(r"^checks = (\d+)$", out, re.M)
    f = re.search(r"^failures = (\d+)$", out, re.M)
    if not n or not f or int(n.group(1)) != len(results) or int(n.group(1)) == 0:
        raise BenchError(f"{exe}: summary missing or not matching its check lines")
    if int(f.group(1)) != sum(1 for ok, _ in results.values() if not ok):
        raise BenchError(f"{exe}: failure count does not match its check lines")
    return results


def bench(wd):
    exe = build_tb(wd / "tb", RTL)
    for name, (ok, detail) in run_tb(exe, wd / "tb").items():
        check(ok, name, detail)


def planted(wd):
    pd = wd / "planted"
    if pd.exists():
        shutil.rmtree(pd)
    (pd / "src").mkdir(parents=True)
    shutil.copytree(RTL, pd / "src" / "rtl")
    rc, _ = sh([tool("patch"), "-p1", "-i", str(PLANTED)], pd / "src", pd / "patch.log", 60)
    if rc != 0:
        raise BenchError(f"planted patch does not apply; see {pd / 'patch.log'}")
    # The patch leaves stage 2's registers unused: UNUSED warnings are expected there only.
    exe = build_tb(pd / "tb", pd / "src" / "rtl", extra=["-Wno-UNUSEDSIGNAL"])
    res = run_tb(exe, pd / "tb")
    second = [k for k in res if k.endswith("second order")]
    caught = [k for k in second if not res[k][0]]
    failed = sum(1 for ok, _ in res.values() if not ok)
    # Caught when a second-order check fails on it (with fraction 0 a first-order and a
    # second-order modulator give the same constant ratio, so that case cannot catch it).
    check(bool(caught), "planted first-order modulator caught",
          f"{failed} of {len(res)} checks fail on it, {len(caught)} of {len(second)} "
          f"second-order checks among them")


def cosim(wd):
    cd = wd / "cosim"
    if cd.exists():
        shutil.rmtree(cd)
    bd = cd / "build" / "cosim"   # the deck names build/cosim/cosim_top.so from its run folder
    bd.mkdir(parents=True)
    (cd / "rtl").symlink_to(RTL)  # vlnggen's ../../rtl from build/cosim
    rc, out = sh([tool("ngspice"), "--", "vlnggen", *VLNGGEN_ARGS], bd, bd / "vlnggen.log", 900)
    so = bd / ".so"
    if not so.exists():
        raise BenchError(f"vlnggen built no library (exit {rc}); see {bd / 'vlnggen.log'}")
    so.rename(bd / "cosim_top.so")
    tool("ngspice")
    out = spicelib.run(cd, "mash2_cosim", DECK.read_text(), timeout=600)
    v = spicelib.measures(out, ["ratio_200", "ratio_1000", "ratio_min", "ratio_max",
                                "ratio_reset"])
    check(abs(v["ratio_200"] - N_DEMO) <= 0.01, "cosim mean ratio 200 cycles",
          f"{v['ratio_200']:.6f}, want {N_DEMO} +- 0.01 (d_cosim in ngspice)")
    check(abs(v["ratio_1000"] - N_DEMO) <= 0.01, "cosim mean ratio 1000 cycles",
          f"{v['ratio_1000']:.6f}, want {N_DEMO} +- 0.01")
    check(27 <= v["ratio_min"] and v["ratio_max"] <= 31, "cosim ratio range",
          f"{v['ratio_min']:.3f}..{v['ratio_max']:.3f}, limit 27..31")
    check(abs(v["ratio_reset"] - 16) < 1e-6, "cosim reset",
          f"ratio {v['ratio_reset']:.3f} during reset, want 16")


def main():
    wd = spicelib.workdir("rtl")
    lint(wd)
    synth(wd)
    bench(wd)
    planted(wd)
    cosim(wd)
    (wd / "rtl.log").write_text("\n".join(log_lines) + "\n")
    spicelib.figure("checks", checks, "{:d}")
    spicelib.figure("failures", failures, "{:d}")


if __name__ == "__main__":
    spicelib.main(main)
