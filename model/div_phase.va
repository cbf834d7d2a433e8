// div_phase: the divider's count, as the ring's phase divided by the ratio (behavioural model).
//
//   dtheta/dt = f / N
//
// theta is the divided phase in cycles (node TH, time in ns): one cycle of theta is N cycles
// of the ring, N = V(NR) the ratio the divider's logic holds for the present period (16 + P,
// 27 to 31, or 16 in the search). DIVA is the divided clock read from theta: 1 V for the first
// half of each theta cycle, so it rises where theta crosses an integer, the DIV edge. Nothing
// here runs at the carrier rate: DIV's edges come from the continuous phase.
// The time step is bounded so that a time point falls just past each integer of theta, where
// the logic sees the edge: the time to a target tres/2 past the crossing at the present rate,
// cut into equal steps of at most hmax. Equal steps: the bound at each new point is the step
// just taken, so ngspice's truncation check does not reject it. The bound was 0.8 of the time
// left, which shrinks faster than the step: in a 6 us cold start at tt, 11370 of 52686 steps
// were rejected and ~69 time points taken a reference cycle; now 2295 of 24370, and ~37.
// The point lands late by the rate's rise over the last step (the pump's current moves VT
// between REF and DIV): in the locked loop at tt 0.20 ps on average and 0.44 ps at most,
// against 0.07 and 0.15 ps before, nearly all a constant delay, which moves no figure of the
// model bench (its edges are read from theta itself). Before lock, in the band search, up to
// ~2.5 ps.
`include "disciplines.vams"

module div_phase(F, NR, DIVA, TH);
  input F, NR;
  output DIVA, TH;
  electrical F, NR, DIVA, TH;
  electrical X;

  parameter real tres = 0.25e-12 from (0:inf);   // edge resolution (s)
  parameter real hmax = 2e-9 from (0:inf);        // longest step it asks for (s)
  parameter real th0 = 0.0;                       // theta at t = 0 (cycles): the start state

  real rate, left, th, trem, nst;

  analog begin
    rate = V(F) / max(V(NR), 1.0);             // divided cycles per ns (N >= 16 in use)
    // dtheta/dt = f / N, theta in cycles, time in ns
    I(X) <+ 1e-9 * ddt(V(X)) - rate;
    th = V(X) + th0;                           // X integrates from 0 under uic
    V(TH) <+ th;
    left = floor(th) + 1 - th;                 // cycles to the next DIV edge
    if (rate > 1e-3) begin
      trem = left / rate * 1e-9 + 0.5 * tres;  // s to the target just past the edge
      nst = floor(trem / hmax) + 1;            // equal steps of at most hmax
      $bound_step(trem / nst);
    end
    V(DIVA) <+ (th - floor(th) < 0.5) ? 1.0 : 0.0;
  end
endmodule
