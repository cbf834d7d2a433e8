"""linear: the loop's small-signal phase model as an ngspice .ac deck, with the same values.

  detector and pump   I = Icp (theta_ref - theta_div) / 2 pi into VT
                      (Icp = s(TRIM) g I_UP(VT0): the slope of the net charge per cycle at
                      the zero-charge offset, where DIV lags REF by the bleed's offset, so a
                      phase change moves the UP pulse's width alone; I_UP the DC table at the
                      locked VT0, g the gain of the pump measured on its filter over the DC
                      table, model/fit.py pump_gain and pump_icp)
  filter              R1 + 1/(s C1) from VT, C2 at VT, R3 to VTR, C3 at VTR
  ring                theta_vco = 2 pi Kv V(VTR) / s (Kv = df/dVT of the fitted curve at VT0)
  divider             theta_div = theta_vco / N
The figures are those of the closed loop theta_div / theta_ref (1 at DC): the -3 dB frequency
and the peaking (largest gain over 1, in dB).

`closed(...)` is the same transfer in Python (numpy); the trim choice uses it, the figures come
from the deck.
"""
import numpy as np

F_LO, F_HI, PER_DEC = 1e4, 1e8, 200


def deck(name, icp, kv, n, r1, c1, c2, r3, c3):
    return f"""* model: linear phase-domain loop ({name}), model/linear.py
Vref thr 0 dc 0 ac 1
* detector and pump: I = Icp (theta_ref - theta_div) / 2 pi, into VT
Gpd 0 vt thr thd {icp / (2 * np.pi):.6e}
* filter
R1 vt n1 {r1:.6g}
C1 n1 0 {c1:.6g}
C2 vt 0 {c2:.6g}
R3 vt vtr {r3:.6g}
C3 vtr 0 {c3:.6g}
* ring: theta_vco = 2 pi Kv V(VTR) / s, on a 1 F capacitor
Gvco 0 thv vtr 0 {2 * np.pi * kv:.6e}
Cvco thv 0 1
* divider: theta_div = theta_vco / N
Ediv thd 0 thv 0 {1 / n:.9g}
* DC paths for the operating point only (poles below 1e-9 Hz)
Rdc1 n1 0 1e15
Rdc2 thv 0 1e15
.control
set num_threads=1
ac dec {PER_DEC} {F_LO:.4g} {F_HI:.4g}
let hdb = db(v(thd) / v(thr))
meas ac pk_db max hdb
meas ac bw_hz when hdb=-3.0103 fall=last
echo "lin {name} $&pk_db $&bw_hz"
.endc
.end
"""


def parse(out, name):
    """(bandwidth Hz, peaking dB) from the deck's `lin NAME` line; raises if absent."""
    for line in out.splitlines():
        f = line.split()
        if len(f) == 4 and f[0] == "lin" and f[1] == name:
            try:
                pk, bw = float(f[2]), float(f[3])
            except ValueError:
                break
            if not (bw > 0):
                break
            return bw, max(pk, 0.0)
    raise ValueError(f"linear deck {name}: no bandwidth or peaking line")


def closed(f, icp, kv, n, r1, c1, c2, r3, c3):
    """theta_div / theta_ref at frequencies f (Hz): the deck's transfer in numpy."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z1 = r1 + 1 / (s * c1)
    zc3 = 1 / (s * c3)
    # VT node: C2 || (R1 + 1/sC1) || (R3 + 1/sC3); VTR = VT zc3 / (R3 + zc3)
    y = s * c2 + 1 / z1 + 1 / (r3 + zc3)
    zt = (1 / y) * zc3 / (r3 + zc3)       # VTR per ampere into VT
    g = icp / (2 * np.pi) * zt * 2 * np.pi * kv / s / n
    return g / (1 + g)


_GRID = np.logspace(4, 8, 2000)             # bw_peak's grid
_SUB = slice(int(np.searchsorted(_GRID, 2e5)), int(np.searchsorted(_GRID, 4e7)))


def bw_peaks(icps, kv, n, r1, c1, c2, r3, c3):
    """bw_peak for each pump current of `icps` at once: [(bandwidth Hz, peaking dB), ...], on
    bw_peak's grid from 0.2 to 40 MHz (the whole grid where the crossing or the peak lies at
    that part's ends), so each equals bw_peak's."""
    icps = np.asarray(icps, dtype=float)[:, None]
    f = _GRID[_SUB]
    h = 20 * np.log10(np.abs(closed(f[None, :], icps, kv, n, r1, c1, c2, r3, c3)))
    out = []
    for j, row in enumerate(h):
        k = np.where(row >= -3.0103)[0]
        if not len(k) or k[-1] + 1 >= len(f) or int(np.argmax(row)) == 0:
            out.append(bw_peak(float(icps[j, 0]), kv, n, r1, c1, c2, r3, c3))
            continue
        k = k[-1]
        bw = np.exp(np.interp(-3.0103, [row[k + 1], row[k]], [np.log(f[k + 1]), np.log(f[k])]))
        out.append((float(bw), float(max(row.max(), 0.0))))
    return out


def bw_peak(icp, kv, n, r1, c1, c2, r3, c3):
    """(bandwidth Hz, peaking dB) of `closed` on a fine grid."""
    f = _GRID
    h = 20 * np.log10(np.abs(closed(f, icp, kv, n, r1, c1, c2, r3, c3)))
    k = np.where(h >= -3.0103)[0]
    if not len(k) or k[-1] + 1 >= len(f):
        raise ValueError("closed loop: no -3 dB point in 10 kHz to 100 MHz")
    k = k[-1]
    bw = np.exp(np.interp(-3.0103, [h[k + 1], h[k]], [np.log(f[k + 1]), np.log(f[k])]))
    return float(bw), float(max(h.max(), 0.0))
