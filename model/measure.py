"""measure: the model's figures from its continuous phase states (no adc_bridge edge is read).

  div_edges(t, th)        times where the divided phase theta crosses each integer (DIV's
                          rising edges), by linear interpolation between time points
  edge_errors(ref, div)   e_k = t_div,k - t_ref,k, edge k of each paired by count (a slip
                          shows as a 10 ns jump, never as a re-pairing)
  running_mean(x, n)      mean of the last n values, defined from the n-th value on
  step_error(...)         the phase-step figure: the largest |32-cycle running mean of e, less
                          e's mean over the 1 us before the step| over 1.5 to 3 us after it
  slipped(...)            True when the running mean ends more than half a period away from
                          the pre-step mean
  mean_freq(t, x, ...)    frequency from a phase state's slope over a window
"""
import numpy as np


class MeasureError(ValueError):
    pass


def div_edges(t, th):
    """Crossing times of theta through the integers it passes, in order.

    t, th: time points and theta (cycles); theta must not fall (it is a phase)."""
    t = np.asarray(t, dtype=float)
    th = np.asarray(th, dtype=float)
    if t.ndim != 1 or t.shape != th.shape or len(t) < 2:
        raise MeasureError("div_edges: t and theta must be equal 1-d arrays of 2 or more")
    if not np.all(np.isfinite(th)) or not np.all(np.isfinite(t)):
        raise MeasureError("div_edges: non-finite sample")
    if np.any(np.diff(t) < 0):
        raise MeasureError("div_edges: time falls")
    keep = np.concatenate([np.diff(t) > 0, [True]])   # a repeated time point: keep its last
    t, th = t[keep], th[keep]
    if np.any(np.diff(th) < -1e-9):
        raise MeasureError("div_edges: theta falls (a phase only grows)")
    fl = np.floor(th)
    idx = np.where(fl[1:] > fl[:-1])[0]
    out = []
    for i in idx:
        for m in range(int(fl[i]) + 1, int(fl[i + 1]) + 1):
            out.append(t[i] + (m - th[i]) * (t[i + 1] - t[i]) / (th[i + 1] - th[i]))
    return np.array(out), int(fl[0]) + 1


def edge_errors(ref, div):
    """e_k = div[k] - ref[k] over the edges both have (pairing by count)."""
    ref = np.asarray(ref, dtype=float)
    div = np.asarray(div, dtype=float)
    n = min(len(ref), len(div))
    if n == 0:
        raise MeasureError("edge_errors: no edges")
    return div[:n] - ref[:n]


def running_mean(x, n):
    """Mean of each run of n consecutive values; element j covers x[j .. j + n - 1]."""
    x = np.asarray(x, dtype=float)
    if n < 1 or len(x) < n:
        raise MeasureError(f"running_mean: {len(x)} values for a mean of {n}")
    c = np.cumsum(np.concatenate([[0.0], x]))
    return (c[n:] - c[:-n]) / n


def step_error(ref, e, k_step, t_step, pre=1e-6, win=(1.5e-6, 3e-6), n=32):
    """(figure s, pre-step mean s, final offset s) of a step at reference edge k_step (the
    first moved edge; t_step its time before the move): the largest |M - mean_pre| over the
    window, M the n-cycle running mean of e ending at each reference edge inside it, mean_pre
    the mean of e over the unmoved edges of the `pre` seconds before t_step."""
    ref = np.asarray(ref[:len(e)], dtype=float)
    e = np.asarray(e, dtype=float)
    k = np.arange(len(e))
    pre_m = (k < k_step) & (ref >= t_step - pre)
    if pre_m.sum() < n:
        raise MeasureError(f"step_error: {pre_m.sum()} edges in the {pre * 1e6:g} us "
                           "before the step")
    mean_pre = e[pre_m].mean()
    m = running_mean(e, n)
    t_end = ref[n - 1:]                      # the edge each mean ends on
    w = (t_end >= t_step + win[0]) & (t_end <= t_step + win[1])
    if w.sum() < n or t_end[-1] < t_step + win[1] - 20e-9:
        raise MeasureError("step_error: the run does not cover the window after the step")
    dev = np.abs(m[w] - mean_pre)
    return float(dev.max()), float(mean_pre), float(m[w][-1] - mean_pre)


def slipped(final_offset, period=10e-9):
    """A cycle slip leaves the mean a whole period away from where it was."""
    return abs(final_offset) > period / 2


def mean_freq(t, x, t0, t1):
    """Mean slope (cycles/s) of phase x (cycles) from t0 to t1, by interpolation."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError("mean_freq: window outside the run")
    return float((np.interp(t1, t, x) - np.interp(t0, t, x)) / (t1 - t0))


def window_mean_freq(t, x, t_ends, width):
    """Mean frequency (cycles/s) of phase x over `width` ending at each of t_ends."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    t_ends = np.asarray(t_ends, dtype=float)
    if len(t_ends) == 0 or t_ends.min() - width < t[0] or t_ends.max() > t[-1]:
        raise MeasureError("window_mean_freq: a window lies outside the run")
    return (np.interp(t_ends, t, x) - np.interp(t_ends - width, t, x)) / width


def spread(times, f, period, t0, n_periods):
    """Spread figures of a down-spread triangle over n_periods whole periods from t0.

    times, f: the 32-cycle mean output frequency and the times its windows end.
    Returns (depth_pct, nonlin_pct): depth = (max - min) / max of f over the whole periods;
    nonlinearity = the largest distance of f from a straight line fitted to each half period
    (its middle 80%, the corners left out), over the peak-to-peak depth."""
    times = np.asarray(times, dtype=float)
    f = np.asarray(f, dtype=float)
    t1 = t0 + n_periods * period
    m = (times >= t0) & (times <= t1)
    if m.sum() < 40 * n_periods or times[-1] < t1 - period / 100:
        raise MeasureError("spread: the run does not cover the periods asked")
    fmax, fmin = f[m].max(), f[m].min()
    if not fmax > fmin:
        raise MeasureError("spread: no spread")
    worst = 0.0
    for h in range(2 * n_periods):
        a = t0 + h * period / 2
        b = a + period / 2
        s = (times >= a + 0.1 * (b - a)) & (times <= b - 0.1 * (b - a))
        if s.sum() < 10:
            raise MeasureError("spread: too few points in a half period")
        c = np.polyfit(times[s], f[s], 1)
        worst = max(worst, float(np.abs(f[s] - np.polyval(c, times[s])).max()))
    return float(100 * (fmax - fmin) / fmax), float(100 * worst / (fmax - fmin))


def track_error(ref, e, t0, t1, n=32):
    """Largest |n-cycle running mean of e - its mean| over the means ending in t0..t1."""
    ref = np.asarray(ref[:len(e)], dtype=float)
    m = running_mean(e, n)
    t_end = ref[n - 1:]
    w = (t_end >= t0) & (t_end <= t1)
    if w.sum() < n:
        raise MeasureError("track_error: the window holds too few means")
    return float(np.abs(m[w] - m[w].mean()).max())


def lasting_rise(t, x, level=0.5):
    """Time of the last rise of x through level after which x stays above it to the run's
    end (interpolated), or None if x ends below it."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if len(t) < 2 or t.shape != x.shape:
        raise MeasureError("lasting_rise: bad arrays")
    if x[-1] <= level:
        return None
    below = np.where(x <= level)[0]
    if not len(below):
        return float(t[0])
    i = below[-1]
    return float(t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i]))


def pair_by_count(ref, div, t_pair):
    """e_k = div[k + m] - ref[k] for every reference edge that has a partner, m fixed by the
    divided edge nearest the reference edge nearest t_pair (after that, by count: a slip
    shows as a jump of a period). Returns (indices of the reference edges kept, e)."""
    ref = np.asarray(ref, dtype=float)
    div = np.asarray(div, dtype=float)
    if not len(ref) or not len(div):
        raise MeasureError("pair_by_count: no edges")
    k0 = int(np.argmin(np.abs(ref - t_pair)))
    j0 = int(np.argmin(np.abs(div - ref[k0])))
    m = j0 - k0
    ks = np.arange(len(ref))
    ok = (ks + m >= 0) & (ks + m < len(div))
    return ks[ok], div[ks[ok] + m] - ref[ok]
