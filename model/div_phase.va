// div_phase: the divider's count, as the ring's phase divided by the ratio (behavioural model).
//
//   dtheta/dt = f / N
//
// theta is the divided phase in cycles (node TH, time in ns): one cycle of theta is N cycles
// of the ring, N = V(NR) the ratio the divider's logic holds for the present period (16 + P,
// 27 to 31, or 16 in the search). DIVA is the divided clock read from theta: 1 V for the first
// half of each theta cycle, so it rises where theta crosses an integer, the DIV edge. Nothing
// here runs at the carrier rate: DIV's edges come from the continuous phase.
// The time step is bounded near each integer of theta (0.8 of the time left to it at the
// present rate, plus tres), so the first time point after a crossing, where the logic sees
// the edge, is at most tres late unless the rate rises by over 25% within one step; the
// ring's whole swing from a locked VT to a rail is ~11% of f (650 MHz/V x 0.5 V at
// 2.96 GHz). 0.8 reaches the crossing in about 7 steps from 10 ns, where 0.6 took about 12.
`include "disciplines.vams"

module div_phase(F, NR, DIVA, TH);
  input F, NR;
  output DIVA, TH;
  electrical F, NR, DIVA, TH;
  electrical X;

  parameter real tres = 0.25e-12 from (0:inf);   // edge resolution (s)
  parameter real th0 = 0.0;                       // theta at t = 0 (cycles): the start state

  real rate, left, th;

  analog begin
    rate = V(F) / max(V(NR), 1.0);             // divided cycles per ns (N >= 16 in use)
    // dtheta/dt = f / N, theta in cycles, time in ns
    I(X) <+ 1e-9 * ddt(V(X)) - rate;
    th = V(X) + th0;                           // X integrates from 0 under uic
    V(TH) <+ th;
    left = floor(th) + 1 - th;                 // cycles to the next DIV edge
    if (rate > 1e-3)
      $bound_step(tres + 0.8 * left / rate * 1e-9);
    V(DIVA) <+ (th - floor(th) < 0.5) ? 1.0 : 0.0;
  end
endmodule
