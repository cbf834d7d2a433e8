# model: the ring's gain stepped at every grid point of its fit

Block: the model's ring (model/ring.va, model/fit.py, model/curve.py, rtl/trim_table.py).

## The failure

ring.va took the ring's period against VT as straight segments between the nine measured
points (0 to VDD). The period is smooth, but its slope, the ring's gain, then steps at every
grid point, and where the curve bends it steps a lot: at ss_cold, band 3, the two segments
either side of 0.57 V give 650 and 330 MHz/V (the fits of the CI run of 7b2ba50). The linear
deck takes Kv by a +-10 mV difference at the locked VT, so a lock 5 mV either side of a grid
point moved the bandwidth by up to 2 x; bench model at ss_cold locked at 0.569 V at 2.960 GHz
and printed 4.295 MHz there, 5.259 MHz at 2.990 GHz (CI run of 7b2ba50). The TRIM table's
estimate, on the same segments, could not place such entries (rtl/trim_table.py's RUN_CODES
set four entries from single loop runs for that reason; notes/model-trim-by-band.md).

## Cause

The model's form, not the ring: a piecewise-linear period has a piecewise-constant gain.

## Fix

model/curve.py: a monotone cubic through the same nine points (Fritsch and Carlson's form:
the slope at an inner point is the harmonic mean of its two segments' slopes, zero where
they differ in sign; held at the ends). It passes through every measured point, never rises
where the data fall, and its slope is continuous. model/fit.py computes the slopes (ma, mb)
in the run, ring.va evaluates the cubic Hermite segment from them, and fit.ring_f and
rtl/trim_table.py use the same module, so the behavioural ring, the linear deck and the table
share one curve. Tests: tests/test_model.py Curve (a line is exact, the points are kept, a
knee stays monotone with a continuous slope, the sign rule, too few points).

Check points of the fit (band 5 at 0.35 V and band 10 at 0.85 V, measured on transistors
in the same run against the fitted form):

| run | curve | band 5, 0.35 V | band 10, 0.85 V |
|---|---|---|---|
| tt, CI run of 7b2ba50 | straight segments | +0.324% | -0.229% |
| tt, hand run (ring decks alone, same cells) | monotone cubic | +0.084% | -0.076% |
| ss_hot, CI run of 7b2ba50 | straight segments | +0.262% | -0.057% |
| ss_hot, hand run (bench model, same cells, new lpf) | monotone cubic | +0.108% | -0.039% |

RUN_CODES is gone from rtl/trim_table.py: with a continuous gain the estimate places those
entries itself.
