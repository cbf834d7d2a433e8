#!/usr/bin/env python3
"""Small PNG plots for the README, from a run's own output (nothing is simulated here).

    python3 tools/plots.py lock RUN_DIR [LABEL]   doc/lock_transient.png from bench loop's
                                                  loop_wave.txt and loop_err.txt in RUN_DIR

LABEL names the run that made the data (it is printed on the plot)."""
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def lock(run, label):
    run = Path(run)
    a = np.loadtxt(run / "loop_wave.txt")
    t, vt = a[:, 0], a[:, 13]
    e = np.loadtxt(run / "loop_err.txt")
    tr, err = e[:, 0], e[:, 1]
    n = 32
    mean = np.convolve(err, np.ones(n) / n, mode="valid")
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True, dpi=90)
    step = max(1, len(t) // 4000)
    ax[0].plot(t[::step] * 1e6, vt[::step], lw=0.8)
    ax[0].set_ylabel("VT at the ring (V)")
    ax[1].plot(tr * 1e6, err * 1e12, ".", ms=2, label="each reference edge")
    ax[1].plot(tr[n - 1:] * 1e6, mean * 1e12, lw=1.2, label="32-cycle mean")
    ax[1].set_ylabel("DIV - REF edge (ps)")
    ax[1].set_xlabel("time (us)")
    ax[1].legend(fontsize=7, loc="upper right")
    fig.suptitle(f"Whole loop on transistors (schematic), tt, N = 29.6\n{label}", fontsize=8)
    fig.tight_layout()
    out = ROOT / "doc" / "lock_transient.png"
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    if len(sys.argv) < 3 or sys.argv[1] != "lock":
        raise SystemExit(__doc__)
    lock(sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else sys.argv[2])
