#!/usr/bin/env python3
"""Check that each leaf's xschem netlist (build/netlist/CELL.spice) holds the same devices,
nodes and sizes as its source (xschem/src/CELL.spice): the drawn schematic is the source.

    python3 tools/check_netlists.py      (make netlist runs it; exits 1 on any difference)
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def devices(path):
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    out, ports = [], None
    for line in joined:
        s = line.split(";")[0].strip()
        if s.lower().startswith(".subckt"):
            ports = s.split()[1:]
        if not s or s.startswith("*") or s.startswith("."):
            continue
        f = s.split()
        pos = [w.upper() for w in f if "=" not in w]
        out.append((pos[0], tuple(pos[1:]), tuple(sorted(w for w in f if "=" in w))))
    return ports, sorted(out)


def main():
    srcs = sorted((ROOT / "xschem" / "src").glob("*.spice"))
    if not srcs:
        sys.exit("no leaf sources in xschem/src")
    bad = 0
    for src in srcs:
        net = ROOT / "build" / "netlist" / src.name
        if not net.exists():
            print(f"{src.stem}: no netlist {net}")
            bad += 1
            continue
        if devices(src) != devices(net):
            print(f"{src.stem}: the xschem netlist differs from its source")
            bad += 1
    print(f"netlists checked: {len(srcs)}, differing: {bad}")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
