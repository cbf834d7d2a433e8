# budget: the ring's ISF mean moved 2x with the kick size

Failure: with one +q kick at each of 24 places, the cycle mean of h (which sets the flicker
up-conversion) was 6.3e11 rad/C at q = 1 fC and 3.1e11 at 2 fC, while the rms stayed within
0.5% (6.81e12, 6.78e12). Hand runs of model/budget.py's ring part at tt.

Cause: each phase jump is the difference of two segment offsets in a least-squares fit of
the crossing times with one period; any error of that period (the ring's slow drift: the
varactor segments' AC-coupled gates settle over ~18 ns) and the second-order part of the
jump add the same amount to every kick, i.e. to the mean, which is only ~1% of the rms.

Fix: a +q and a -q kick at each of 20 places (40 kicks) and h = (dphi(+q) - dphi(-q)) / 2q,
which cancels any term even in q and any error common to both kicks; the fit also carries a
quadratic drift term. After the fix, at tt: h rms 6.78e12, mean 4.8e10 rad/C; the even part's
mean, printed as h_even_mean, was 2.2e11 (what the single-sign kicks had added).
Test: tests/test_budget.py, Pairs.test_common_error_cancels.
