"""Shared helpers for the project's command benches.

A bench runs plain ngspice decks. Under `signoff run`/`signoff sim` the corner's model header
and the cells' netlist come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the bench works in
$SIGNOFF_DIR. Run by hand (python3 bench/X.py --corner tt) it writes its own header for the
corner, uses build/netlist/*.spice, and works in build/work/X/CORNER.

Every failure is loud: an ngspice error, a missing measurement or an unparsed value raises
BenchError, and the bench exits non-zero.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"

# The five corners of the specification (signoff/sculptspread.limits.toml).
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, vcc=1.5, temp=27, rch="typ"),
    "ss_hot": dict(process="ss", vdd=1.14, vcc=1.425, temp=125, rch="wcs"),
    "ff_cold": dict(process="ff", vdd=1.26, vcc=1.575, temp=-40, rch="bcs"),
    "ss_cold": dict(process="ss", vdd=1.14, vcc=1.425, temp=-40, rch="wcs"),
    "ff_hot": dict(process="ff", vdd=1.26, vcc=1.575, temp=125, rch="bcs"),
}


# ngspice runs a bench keeps going at once: one under signoff, which hands each bench run one
# core of the machine (it runs up to one bench run a core), two in a hand run.
JOBS = 1 if os.environ.get("SIGNOFF_DIR") else 2


class BenchError(RuntimeError):
    pass


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner():
    """The corner's supplies and temperature, from signoff's environment or the table."""
    # under signoff the corner may be any of a configuration's (signoff/crossings.toml's too),
    # so its supplies and temperature come from signoff's environment, not from the table
    if "SIGNOFF_VDD" in os.environ:
        c = dict(process=os.environ.get("SIGNOFF_PROCESS", ""),
                 vdd=float(os.environ["SIGNOFF_VDD"]),
                 temp=float(os.environ["SIGNOFF_TEMP"]),
                 vcc=float(os.environ["SIGNOFF_VCC"]))
    else:
        c = dict(CORNERS[corner_name()])
    c["name"] = corner_name()
    return c


def workdir(bench):
    d = os.environ.get("SIGNOFF_DIR")
    p = Path(d).resolve() if d else ROOT / "build" / "work" / bench / corner_name()
    p.mkdir(parents=True, exist_ok=True)
    return p


def header(wd):
    """Path of the corner's model header: signoff's, or one written here for a hand run."""
    if os.environ.get("SIGNOFF_HEADER"):
        return os.environ["SIGNOFF_HEADER"]
    c = CORNERS[corner_name()]
    p = c["process"]
    r = c["rch"]
    dio = {"typ": "tt", "wcs": "ss", "bcs": "ff"}[r]
    text = (f"* {corner_name()} (hand run)\n"
            f".lib {MODELS}/cornerMOSlv.lib mos_{p}\n"
            f".lib {MODELS}/cornerMOShv.lib mos_{p}\n"
            f".lib {MODELS}/cornerRES.lib res_{r}\n"
            f".lib {MODELS}/cornerCAP.lib cap_{r}\n"
            f".lib {MODELS}/cornerHBT.lib hbt_{r}\n"
            f".lib {MODELS}/cornerDIO.lib dio_{dio}\n"
            f".temp {c['temp']}\n.param vdd={c['vdd']}\n.param vcc={c['vcc']}\n")
    h = Path(wd) / "header.spice"
    h.write_text(text)
    return str(h)


def netlist(wd, cells):
    """Path of the cells' netlist: signoff's, or the xschem netlists of `cells` joined."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return os.environ["SIGNOFF_NETLIST"]
    parts = []
    for c in cells:
        f = ROOT / "build" / "netlist" / f"{c}.spice"
        if not f.exists():
            raise BenchError(f"{f} is missing: run make netlist")
        parts.append(f.read_text())
    p = Path(wd) / "cells.spice"
    p.write_text("\n".join(parts))
    return str(p)


def spiceinit(wd):
    src = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(src, Path(wd) / ".spiceinit")


ERROR_PAT = re.compile(r"(^\s*error|Error:|ERROR|no such vector|could not find|"
                       r"doAnalyses: |Timestep too small|singular matrix|"
                       r"simulation\(s\) aborted|fails|failed)", re.I | re.M)


class Stalled(BenchError):
    """ngspice's transient made no progress for the given time (its progress line, the
    simulated time to five digits, printed unchanged)."""


REFVAL = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")


# a transient that creeps (in bench model's cold start at tt with DIV's start phase 0.915 of a
# cycle, 10 fs of simulated time each 20 s at 4.45 us, in the band search) is a stall too: the
# printed time must move by STALL_DT within `stall` s
STALL_DT = 1e-9


def _run_watched(cmd, wd, env, timeout, stall):
    """Run cmd, reading its output as it comes; kill it and raise Stalled when the simulated
    time it prints (ngspice's "Reference value", every 0.25 s of its CPU) has not moved by
    STALL_DT for `stall` s. Returns (returncode, output)."""
    import select
    import time
    p = subprocess.Popen(cmd, cwd=wd, env=env, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT)
    chunks, tail = [], ""
    last, since, t0 = None, time.time(), time.time()
    while True:
        r, _, _ = select.select([p.stdout], [], [], 1.0)
        if r:
            b = os.read(p.stdout.fileno(), 65536)
            if not b:
                break
            text = b.decode(errors="replace")
            chunks.append(text)
            vals = REFVAL.findall(tail + text)
            tail = text[-80:]
            if vals and (last is None or float(vals[-1]) - float(last) >= STALL_DT):
                last, since = vals[-1], time.time()
        now = time.time()
        if now - t0 > timeout or now - since > stall:
            p.kill()
            p.wait()
            if now - t0 > timeout:
                raise BenchError(f"ngspice timed out after {timeout} s")
            raise Stalled(f"ngspice's time moved by under {STALL_DT:g} s in {stall} s "
                          f"from t = {last} s")
    return p.wait(), "".join(chunks)


def run(wd, name, deck, timeout=3600, allow=(), stall=None):
    """Write deck NAME.sp in wd, run ngspice in batch mode there, return its output.

    Raises BenchError on a non-zero exit, a time-out or an error line in the output
    (lines matching a pattern in `allow` are let through); with `stall` (s), Stalled when a
    transient's simulated time does not move for that long."""
    wd = Path(wd)
    spiceinit(wd)
    sp = wd / f"{name}.sp"
    sp.write_text(deck)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if stall is not None:
        try:
            code, out = _run_watched(["ngspice", "-b", sp.name], wd, env, timeout, stall)
        except BenchError as e:
            raise type(e)(f"{name}: {e}")
        r = subprocess.CompletedProcess([], code, out, "")
    else:
        try:
            r = subprocess.run(["ngspice", "-b", sp.name], cwd=wd, env=env, capture_output=True,
                               text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice timed out after {timeout} s")
    out = r.stdout + r.stderr
    (wd / f"{name}.log").write_text(out)
    if r.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {r.returncode}; see {wd / (name + '.log')}")
    for m in ERROR_PAT.finditer(out):
        line = out[out.rfind("\n", 0, m.start()) + 1: out.find("\n", m.start())]
        if any(re.search(a, line) for a in allow):
            continue
        raise BenchError(f"{name}: ngspice said: {line.strip()} (see {wd / (name + '.log')})")
    return out


def measures(out, names):
    """Values of `name = value` lines that ngspice's meas/print/echo wrote; each must be there."""
    vals = {}
    for n in names:
        m = re.findall(rf"^\s*{re.escape(n)}\s*=\s*([-+0-9.eE]+)", out, re.M | re.I)
        if not m:
            raise BenchError(f"measurement {n} missing or failed")
        vals[n] = float(m[-1])
    return vals


def read_wrdata(path):
    """Columns of an ngspice wrdata file (pairs of time, value): returns (t, [v1, v2, ...])."""
    import numpy as np
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[0] < 2:
        raise BenchError(f"{path}: no data")
    return a[:, 0], [a[:, 2 * i + 1] for i in range(a.shape[1] // 2)]


def figure(name, value, fmt="{:.6g}"):
    print(f"{name} = " + fmt.format(value), flush=True)


def cpu_seconds():
    """CPU time (user + system) of this bench and every ngspice it ran and waited for."""
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def main(fn):
    """Run a bench's main; print its CPU seconds (`cpu_s`, CI's core budget) when it ends."""
    try:
        fn()
    except BenchError as e:
        print(f"bench error: {e}", file=sys.stderr, flush=True)
        print(f"cpu_s = {cpu_seconds():.0f} (bench failed)", file=sys.stderr, flush=True)
        sys.exit(1)
    figure("cpu_s", cpu_seconds(), "{:.0f}")
