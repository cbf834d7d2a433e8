"""curve: the ring's period against VT between its fitted points, as model/ring.va evaluates it.

A monotone cubic (Fritsch and Carlson's form): through the measured periods y_k at VT = k h
(model/fit.py's GRID points), with the slope at each inner point the harmonic mean of the two
segments' slopes (zero where they differ in sign, or where one is zero), and the end segments'
own slopes at the ends; held at the end values beyond the grid. Its slope, the ring's gain, is
continuous, where straight segments would step it at every grid point.
"""


def slopes(y, h):
    """The slope (units of y per V) at each point of y, spaced h apart."""
    d = [(y[k + 1] - y[k]) / h for k in range(len(y) - 1)]
    if len(d) < 1:
        raise ValueError("curve: fewer than two points")
    m = [d[0]]
    for k in range(1, len(y) - 1):
        a, b = d[k - 1], d[k]
        m.append(0.0 if a * b <= 0 else 2 * a * b / (a + b))
    m.append(d[-1])
    return m


def at(y, m, h, x):
    """The curve (y, slopes m, spacing h) at x, held at the ends beyond the grid."""
    n = len(y) - 1
    s = min(max(x / h, 0.0), float(n))
    k = min(int(s), n - 1)
    t = s - k
    h00 = 2 * t**3 - 3 * t**2 + 1
    h10 = t**3 - 2 * t**2 + t
    h01 = -2 * t**3 + 3 * t**2
    h11 = t**3 - t**2
    return h00 * y[k] + h10 * h * m[k] + h01 * y[k + 1] + h11 * h * m[k + 1]
