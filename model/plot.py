#!/usr/bin/env python3
"""The model's cold start and spread as a small PNG, from a bench model run's own output
(nothing is simulated here).

    python3 model/plot.py RUN_DIR LABEL OUT.png     from RUN_DIR/cold_2960.dat

The plot shows the ring's 32-cycle mean frequency (from its continuous phase), the tuning
voltage VT and the sequencer's state. LABEL names the run that made the data."""
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

T_REF = 10e-9


def main(run, label, out):
    a = np.loadtxt(Path(run) / "cold_2960.dat")
    if a.ndim != 2 or a.shape[1] != 28:
        raise SystemExit(f"{run}/cold_2960.dat: not a bench model cold-start record")
    t, vt, pho, state = a[:, 0], a[:, 3], a[:, 5], a[:, 21]
    tm = np.arange(32 * T_REF, t[-1], T_REF)
    f32 = (np.interp(tm, t, pho) - np.interp(tm - 32 * T_REF, t, pho)) / (32 * T_REF)
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True, dpi=90,
                           gridspec_kw=dict(height_ratios=[2, 2, 1]))
    ax[0].plot(tm * 1e6, f32 / 1e9, lw=0.8)
    ax[0].set_ylabel("f, 32-cycle\nmean (GHz)")
    ax[0].axhline(2.96, color="0.6", lw=0.5)
    step = max(1, len(t) // 8000)
    ax[1].plot(t[::step] * 1e6, vt[::step], lw=0.8)
    ax[1].set_ylabel("VT (V)")
    ax[2].step(t[::step] * 1e6, state[::step], lw=0.8, where="post")
    ax[2].set_yticks([0, 3, 7])
    ax[2].set_yticklabels(["OFF", "SEARCH", "LOCKED"])
    ax[2].set_xlabel("time after power-on (us)")
    ax[0].set_title(f"model: cold start at 2.960 GHz, spread on after lock\n{label}",
                    fontsize=8)
    for x in ax:
        x.grid(lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3])
