# rtl: the FREQ clamp's lower bound with spreading (regs)

The bound: with SSC_EN, N (1 - d) >= 28.0, where the lowest word the modulator sees is
N - (N D >> 16) (tri_gen's peak, D = DEPTH in 2^-16). Two failures before the present form.

1. First form: N_LO = 28 x 2^20 + 448 D + (448 D^2 >> 15), the D^2 term doubled to cover
   the higher terms of 28 / (1 - x). Safe, but too far above the least word that meets the
   bound: about 730 LSB (7e-4 in N) at DEPTH 328 and about 7100 LSB at DEPTH 1023, so a
   write between the true bound and N_LO was clamped and flagged. Fix: the series to the
   third term, each term rounded up, plus one LSB:
   N_LO = 28 x 2^20 + 448 D + ceil(448 D^2 / 2^16) + ceil(448 D^3 / 2^32) + 1 (D > 0). A
   Python scan of all 1024 depths against the least word found by search gave 0 to 3 LSB
   above it, never below.
2. The third term's rounding constant was written 41'h0ff_ffff_ffff (2^40 - 1) instead of
   2^32 - 1, and in a first cut the sum was 39 bits wide and overflowed: the bound came out
   255 LSB high at every depth (bench rtl, case "clamp bound for every depth", and the
   "28.0, spread" and "lower bound" writes: FREQ 28.1410866 against 28.1408434). Fix: the
   sum 41 bits wide, the constant 41'h0_ffff_ffff. The bench now writes DEPTH 0, 1, 50, 328,
   500, 800 and 1023 and checks N - (N D >> 16) at 28.0 + 0..3 LSB.
