"""rtl: the RTL bench (a command bench with no corners: logic has no analog corner).

Runs, in order, and counts every one as a check:
  1. lint: verilator --lint-only -Wall with each module of rtl/ as the top (no waivers);
  2. synthesis: yosys read_slang + synth of the logic top sculpt_logic (every product module
     is inside it; flattened), `check -assert`, no latches; and of mash2 alone (45 flops).
     The two d_cosim wrappers (cosim_top, logic_cosim) are simulation wrappers and are not
     synthesised (they hold wires only);
  3. the Verilator bench tests/rtl/tb_mash2.cpp (mash2: mean ratio, range, phase error and its
     sum, reference sequence, reset, hold, spread);
  4. the planted bug tests/rtl/planted/mash2_first_order.patch, applied to a copy of rtl/:
     the mash2 bench must fail on it, in its second-order checks;
  5. the Verilator bench tests/rtl/tb_logic.cpp: the whole logic closed around a behavioural
     model of the analog at tt (its own checks: cold lock at three carriers, band boundaries,
     drift, phase step, loss persistence, writes in every state, the FREQ clamp, RC
     calibration, calibrations that cannot succeed, MANUAL, RECENTRE);
  6. the Icarus reset bench tests/rtl/tb_reset.sv (no X or Z at any output from reset on);
  7. d_cosim: cosim_top built with ngspice's vlnggen as in notes/rtl-status.md, and the deck
     bench/cosim/mash2_cosim.cir (mean ratio 29.6 +- 0.01 over 200 and 1000 cycles, 16 during
     reset, every ratio in 27..31); logic_cosim built the same way, its port order in
     vlnggen's inputs.h and outputs.h, and the deck tests/rtl/logic_cosim.cir (reset values,
     BIAS, RC_CAL and FAULT through the wrapper's pins).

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

sys.path.insert(0, str(ROOT / "rtl"))
import trim_table  # noqa: E402  (SEARCH_SPLIT from the package)

RTL = ROOT / "rtl"
TB = ROOT / "tests" / "rtl" / "tb_mash2.cpp"
TB_LOGIC = ROOT / "tests" / "rtl" / "tb_logic.cpp"
TB_RESET = ROOT / "tests" / "rtl" / "tb_reset.sv"
PLANTED = ROOT / "tests" / "rtl" / "planted" / "mash2_first_order.patch"
DECK = ROOT / "bench" / "cosim" / "mash2_cosim.cir"
DECK_LOGIC = ROOT / "tests" / "rtl" / "logic_cosim.cir"
# the logic's sources in compile order (the package first); the top last
LOGIC_SRC = ["trim_pkg", "sync2", "rst_sync", "cdc_cfg", "div_meter", "regs", "seq", "rc_cal",
             "band_search", "cp_trim", "lock_det", "ssc_calc", "tri_gen", "mash2",
             "sculpt_logic"]
# every module, each linted as the top
MODULES = LOGIC_SRC[1:] + ["logic_cosim", "cosim_top"]
USES_TRIM_PKG = ("regs", "sculpt_logic", "logic_cosim")
# vlnggen's arguments, as in notes/rtl-status.md (paths from build/cosim/).
VLNGGEN_ARGS = ["-Wall", "../../rtl/mash2.sv", "../../rtl/cosim_top.sv",
                "--top-module", "cosim_top"]
VLNGGEN_LOGIC_ARGS = (["-Wall"] + [f"../../rtl/{m}.sv" for m in LOGIC_SRC + ["logic_cosim"]]
                      + ["--top-module", "logic_cosim"])
# logic_cosim's vectors as vlnggen must list them (the deck's pin order depends on it)
LOGIC_INPUTS = [("din_a", 23, 0), ("din_b", 23, 0)]
LOGIC_OUTPUTS = [("dout", 30, 0)]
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


def sh(cmd, cwd, log, timeout, env=None):
    """Run cmd, its output to `log`; returns (exit code, output). A time-out raises."""
    try:
        r = subprocess.run([str(c) for c in cmd], cwd=cwd, capture_output=True, text=True,
                           timeout=timeout, env=None if env is None else dict(os.environ, **env))
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(map(str, cmd))}: timed out after {timeout} s")
    out = r.stdout + r.stderr
    Path(log).write_text(out)
    return r.returncode, out


def src_files(src_dir, names):
    return [str(Path(src_dir) / f"{n}.sv") for n in names]


def lint(wd):
    for mod in MODULES:
        # every source; the package only for the modules that read it (else it is unused)
        names = [n for n in LOGIC_SRC + ["logic_cosim", "cosim_top"]
                 if n != "trim_pkg" or mod in USES_TRIM_PKG]
        files = src_files(RTL, names)
        rc, out = sh([tool("verilator"), "--lint-only", "-Wall", *files, "--top-module", mod],
                     wd, wd / f"lint_{mod}.log", 300)
        warn = [ln for ln in out.splitlines() if ln.startswith("%")]
        check(rc == 0 and not warn, f"lint {mod}",
              "verilator -Wall clean" if rc == 0 and not warn else
              f"exit {rc}: {warn[0] if warn else 'see log'}")


def parse_stat(text, module):
    """Cell counts of `module` in a yosys `stat` report: {cell type: count}; raises if none."""
    start = text.rfind(f"=== {module} ===")
    if start < 0:
        raise BenchError(f"yosys stat: no section for {module}")
    end = text.find("===", start + len(module) + 8)
    section = text[start:end if end > 0 else len(text)]
    cells = dict((k, int(v)) for v, k in re.findall(r"^\s+(\d+)\s+(\$\w+)\s*$", section, re.M))
    if not cells:
        raise BenchError(f"yosys stat: no cell counts parsed for {module}")
    return cells


def flops_latches(cells):
    """(flops, latches) among yosys's internal cell types."""
    flops = sum(v for k, v in cells.items() if "DFF" in k)
    latches = sum(v for k, v in cells.items() if "DLATCH" in k or re.match(r"\$_SR", k))
    return flops, latches


def synth(wd):
    files = " ".join(src_files(RTL, LOGIC_SRC))
    for top, want_flops in (("sculpt_logic", None), ("mash2", 45)):
        stat = wd / f"yosys_{top}.stat"
        script = (f"read_slang --top {top} {files}; synth -top {top}; check -assert; "
                  f"tee -q -o {stat} stat")
        rc, _ = sh([tool("yosys"), "-q", "-p", script], wd, wd / f"yosys_{top}.log", 900)
        if rc != 0:
            check(False, f"synthesis {top}", f"yosys exit {rc} (see {wd / f'yosys_{top}.log'})")
            continue
        if not stat.exists():
            raise BenchError(f"yosys wrote no stat for {top}")
        flops, latches = flops_latches(parse_stat(stat.read_text(), top))
        ok = latches == 0 and flops > 0 and (want_flops is None or flops == want_flops)
        want = f" ({want_flops} expected)" if want_flops else ""
        check(ok, f"synthesis {top}",
              f"yosys synth -top {top}, check -assert passed: {flops} flops{want}, "
              f"{latches} latches")


# Verilator's runtime objects, compiled by the bench's first build and copied into the later
# ones after verilator has written their makefiles (same verilator options, so the same
# flags): make then finds them newer than their sources and makefiles and does not compile
# them again (about 13 CPU seconds a build).
RUNTIME_OBJS = ("verilated.o", "verilated.d", "verilated_threads.o", "verilated_threads.d")
runtime_from = None


def build_tb(wd, src_dir, top, sources, tb, exe_name, extra=()):
    """Verilator C++ bench `tb` of `sources` (top `top`) into wd/obj/exe_name; returns it."""
    global runtime_from
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    cmd = [tool("verilator"), "--cc", "--exe", "-Wall", *extra,
           "--Mdir", "obj", "--top-module", top, "-o", exe_name,
           *src_files(src_dir, sources), str(tb)]
    rc, _ = sh(cmd, wd, wd / "verilate.log", 900)
    if rc != 0:
        raise BenchError(f"verilator failed (exit {rc}); see {wd / 'verilate.log'}")
    if runtime_from:
        for f in RUNTIME_OBJS:
            shutil.copy2(runtime_from / f, wd / "obj" / f)
            (wd / "obj" / f).touch()
    rc, _ = sh([tool("make"), "-j", "2", "-C", "obj", "-f", f"V{top}.mk", exe_name], wd,
               wd / "build.log", 900)
    exe = wd / "obj" / exe_name
    if rc != 0 or not exe.exists():
        raise BenchError(f"bench build failed (exit {rc}); see {wd / 'build.log'}")
    if runtime_from is None and all((wd / "obj" / f).exists() for f in RUNTIME_OBJS):
        runtime_from = wd / "obj"
    return exe


def parse_checks(out, what):
    """{name: (passed, detail)} from a bench's check lines, with its summary cross-checked.

    Raises when the summary is missing, names no check, or disagrees with the lines."""
    results = {}
    for ln in out.splitlines():
        m = re.match(r"^(ok  |FAIL) (.+?): (.*)$", ln)
        if m:
            if m.group(2) in results:
                raise BenchError(f"{what}: check {m.group(2)!r} printed twice")
            results[m.group(2)] = (m.group(1) == "ok  ", m.group(3))
    n = re.search(r"^checks = (\d+)$", out, re.M)
    f = re.search(r"^failures = (\d+)$", out, re.M)
    if not n or not f or int(n.group(1)) != len(results) or int(n.group(1)) == 0:
        raise BenchError(f"{what}: summary missing or not matching its check lines")
    if int(f.group(1)) != sum(1 for ok, _ in results.values() if not ok):
        raise BenchError(f"{what}: failure count does not match its check lines")
    return results


def run_tb(exe, wd, timeout=600, env=None):
    """Runs a bench; returns {name: (passed, detail)}."""
    rc, out = sh([str(exe)], wd, wd / "run.log", timeout, env)
    if rc != 0:
        raise BenchError(f"{exe}: exit {rc}; see {wd / 'run.log'}")
    return parse_checks(out, str(exe))


def bench(wd):
    exe = build_tb(wd / "tb", RTL, "mash2", ["mash2"], TB, "tb_mash2")
    for name, (ok, detail) in run_tb(exe, wd / "tb").items():
        check(ok, name, detail)


def search_split(pkg):
    """band_search's SEARCH_SPLIT (16 hex digits) from the package's text."""
    try:
        split = trim_table.package_split(pkg)
    except ValueError as e:
        raise BenchError(f"rtl/trim_pkg.sv: {e}")
    return f"{trim_table.split_word(split):016x}"


def bench_logic(wd):
    exe = build_tb(wd / "tb_logic", RTL, "sculpt_logic", LOGIC_SRC, TB_LOGIC, "tb_logic")
    env = {"SEARCH_SPLIT": search_split((Path(RTL) / "trim_pkg.sv").read_text())}
    for name, (ok, detail) in run_tb(exe, wd / "tb_logic", 900, env).items():
        check(ok, f"logic: {name}", detail)


def reset_bench(wd):
    d = wd / "reset"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    vvp = d / "tb_reset.vvp"
    rc, _ = sh([tool("iverilog"), "-g2012", "-o", vvp, *src_files(RTL, LOGIC_SRC), TB_RESET],
               d, d / "iverilog.log", 300)
    if rc != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed (exit {rc}); see {d / 'iverilog.log'}")
    rc, out = sh([tool("vvp"), "-n", vvp], d, d / "run.log", 300)
    if rc != 0:
        raise BenchError(f"vvp: exit {rc}; see {d / 'run.log'}")
    for name, (ok, detail) in parse_checks(out, "tb_reset").items():
        check(ok, f"reset (Icarus): {name}", detail)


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
    exe = build_tb(pd / "tb", pd / "src" / "rtl", "mash2", ["mash2"], TB, "tb_mash2",
                   extra=["-Wno-UNUSEDSIGNAL"])
    res = run_tb(exe, pd / "tb")
    second = [k for k in res if k.endswith("second order")]
    caught = [k for k in second if not res[k][0]]
    failed = sum(1 for ok, _ in res.values() if not ok)
    # Caught when a second-order check fails on it (with fraction 0 a first-order and a
    # second-order modulator give the same constant ratio, so that case cannot catch it).
    check(bool(caught), "planted first-order modulator caught",
          f"{failed} of {len(res)} checks fail on it, {len(caught)} of {len(second)} "
          f"second-order checks among them")


def vlnggen(cd, args, name):
    """Builds cd/build/cosim/NAME.so with vlnggen (rtl/ linked beside build/); returns the
    build folder."""
    if cd.exists():
        shutil.rmtree(cd)
    bd = cd / "build" / "cosim"   # decks name build/cosim/NAME.so from their run folder
    bd.mkdir(parents=True)
    (cd / "rtl").symlink_to(RTL)  # vlnggen's ../../rtl from build/cosim
    rc, _ = sh([tool("ngspice"), "--", "vlnggen", *args], bd, bd / "vlnggen.log", 900)
    so = bd / ".so"
    if not so.exists():
        raise BenchError(f"vlnggen built no library (exit {rc}); see {bd / 'vlnggen.log'}")
    so.rename(bd / f"{name}.so")
    return bd


def vl_ports(text):
    """[(name, msb, lsb)] from a vlnggen inputs.h or outputs.h, in its order."""
    return [(n, int(a), int(b)) for n, a, b in
            re.findall(r"^VL_DATA\([^,]*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)", text, re.M)]


def cosim(wd):
    cd = wd / "cosim"
    vlnggen(cd, VLNGGEN_ARGS, "cosim_top")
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


def cosim_logic(wd):
    cd = wd / "cosim_logic"
    bd = vlnggen(cd, VLNGGEN_LOGIC_ARGS, "logic_cosim")
    files = {}
    for h in ("inputs.h", "outputs.h"):
        p = bd / "_obj_dir" / h
        if not p.exists():
            raise BenchError(f"vlnggen left no {h} in {bd / '_obj_dir'}")
        files[h] = vl_ports(p.read_text())
    check(files["inputs.h"] == LOGIC_INPUTS and files["outputs.h"] == LOGIC_OUTPUTS,
          "logic_cosim port order",
          f"vlnggen lists inputs {files['inputs.h']}, outputs {files['outputs.h']} "
          f"(want {LOGIC_INPUTS}, {LOGIC_OUTPUTS}: the pin order of rtl/README.md)")
    out = spicelib.run(cd, "logic_cosim", DECK_LOGIC.read_text(), timeout=600)
    names = ["state_90", "rcode_90", "dly_90", "band_90", "trim_90", "flags_90", "p_90",
             "state_400", "flags_400", "state_1000", "flags_1000", "state_7000", "flags_7000",
             "pslverr_max"]
    v = spicelib.measures(out, names)
    # flags = 64 PRESET + 32 EN + 16 rc_en + 8 rc_start + 4 LOCK + 2 DRIFT + ERR
    want = {"state_90": 0, "rcode_90": 8, "dly_90": 3, "band_90": 8, "trim_90": 8,
            "flags_90": 0, "p_90": 0, "state_400": 1, "flags_400": 96, "state_1000": 2,
            "flags_1000": 120, "state_7000": 8, "flags_7000": 33, "pslverr_max": 0}
    bad = [f"{k} {v[k]:g} (want {w})" for k, w in want.items() if abs(v[k] - w) > 1e-6]
    check(not bad, "logic_cosim pins in ngspice",
          "reset values, BIAS, RC_CAL, FAULT as expected" if not bad else "; ".join(bad))


def main():
    wd = spicelib.workdir("rtl")
    lint(wd)
    synth(wd)
    bench(wd)
    planted(wd)
    bench_logic(wd)
    reset_bench(wd)
    cosim(wd)
    cosim_logic(wd)
    (wd / "rtl.log").write_text("\n".join(log_lines) + "\n")
    spicelib.figure("checks", checks, "{:d}")
    spicelib.figure("failures", failures, "{:d}")


if __name__ == "__main__":
    spicelib.main(main)
