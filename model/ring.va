// ring: the four-stage HBT ring as a phase integrator (behavioural model, OpenVAF).
//
//   dphi/dt = 2 pi f(band, VT)
//
// phi is kept in cycles on the internal node PH (PH = phi / 2 pi), time in ns, so the node's
// equation is  1e-9 d V(PH)/dt = f(band, VT) / 1 GHz.
// The outputs are the instantaneous frequency F = f(band, VT) in GHz for the divider's phase
// counter, and the phase itself, PHO = phi / 2 pi (cycles), the continuous state the figures
// are read from. No carrier-rate waveform is made: sin(phi) and cos(phi) were outputs that no
// block read, and at a time step of 20 ps to 2 ns (the carrier's period is ~340 ps) they
// swing from one point to the next as the predictor cannot follow, which cost the Newton
// solve ~23% more iterations a point.
//
// f(band, VT) is the corner's fitted curve (model/fit.py, bench model). The ring's period is a
// fixed capacitance plus the varactors' and the band bank's, so 1/f is written as
//   1/f(b, VT) = (1 - w_b) T0(VT) + w_b T15(VT)
// with T0 and T15 the measured periods of bands 0 and 15 on a VT grid of 17 points from 0 to
// VDD (monotone cubics between points, model/curve.py, so the gain is continuous; held beyond
// the ends) and w_b each band's place between them,
// from its period measured at VT = VMID. The band is the binary word on B3..B0 (a bit is 1
// above VDD/2).
// No cross, timer, transition, idtmod or absdelay: continuous-time only.
`include "disciplines.vams"

module ring(VT, B3, B2, B1, B0, F, PHO);
  input VT, B3, B2, B1, B0;
  output F, PHO;
  electrical VT, B3, B2, B1, B0, F, PHO;
  electrical PH;

  parameter real vdd = 1.2;              // corner's VDD: the band bits' threshold is vdd/2
  parameter real dv = 0.075 from (0:inf); // VT grid step (V): 17 points, 0 to 16 dv
  // band 0's period (ps) at VT = k dv: bench model, ring decks of band 0 (fit.py ring)
  parameter real ta0 = 300, ta1 = 300, ta2 = 300, ta3 = 300, ta4 = 300, ta5 = 300, ta6 = 300, ta7 = 300, ta8 = 300,
                 ta9 = 300, ta10 = 300, ta11 = 300, ta12 = 300, ta13 = 300, ta14 = 300, ta15 = 300, ta16 = 300;
  // band 15's period (ps) at VT = k dv: the same decks, band 15
  parameter real tb0 = 450, tb1 = 450, tb2 = 450, tb3 = 450, tb4 = 450, tb5 = 450, tb6 = 450, tb7 = 450, tb8 = 450,
                 tb9 = 450, tb10 = 450, tb11 = 450, tb12 = 450, tb13 = 450, tb14 = 450, tb15 = 450, tb16 = 450;
  // w_b: each band's place between band 0 (w = 0) and band 15 (w = 1), from its period at
  // VT = VMID (fit.py ring)
  parameter real w0 = 0, w1 = 0.0667, w2 = 0.1333, w3 = 0.2, w4 = 0.2667, w5 = 0.3333,
                 w6 = 0.4, w7 = 0.4667, w8 = 0.5333, w9 = 0.6, w10 = 0.6667, w11 = 0.7333,
                 w12 = 0.8, w13 = 0.8667, w14 = 0.9333, w15 = 1.0;

  // the slopes (ps/V) of the period curves at the grid's points (model/curve.py slopes():
  // harmonic means of the neighbouring segments', so the curves are monotone cubics)
  parameter real ma0 = 0, ma1 = 0, ma2 = 0, ma3 = 0, ma4 = 0, ma5 = 0, ma6 = 0, ma7 = 0, ma8 = 0,
                 ma9 = 0, ma10 = 0, ma11 = 0, ma12 = 0, ma13 = 0, ma14 = 0, ma15 = 0, ma16 = 0;
  parameter real mb0 = 0, mb1 = 0, mb2 = 0, mb3 = 0, mb4 = 0, mb5 = 0, mb6 = 0, mb7 = 0, mb8 = 0,
                 mb9 = 0, mb10 = 0, mb11 = 0, mb12 = 0, mb13 = 0, mb14 = 0, mb15 = 0, mb16 = 0;

  real x, u, ta, tb, wb, per, fghz;
  real ya0, ya1, sa0, sa1, yb0, yb1, sb0, sb1, h00, h10, h01, h11;
  integer k, band;

  analog begin
    // grid segment of VT, held at the ends
    x = V(VT) / dv;
    if (x < 0) x = 0;
    if (x > 16) x = 16;
    k = floor(x);
    if (k > 15) k = 15;
    u = x - k;
    // the segment's end values and slopes
    case (k)
      0:       begin ya0 = ta0; ya1 = ta1; sa0 = ma0; sa1 = ma1; yb0 = tb0; yb1 = tb1; sb0 = mb0; sb1 = mb1; end
      1:       begin ya0 = ta1; ya1 = ta2; sa0 = ma1; sa1 = ma2; yb0 = tb1; yb1 = tb2; sb0 = mb1; sb1 = mb2; end
      2:       begin ya0 = ta2; ya1 = ta3; sa0 = ma2; sa1 = ma3; yb0 = tb2; yb1 = tb3; sb0 = mb2; sb1 = mb3; end
      3:       begin ya0 = ta3; ya1 = ta4; sa0 = ma3; sa1 = ma4; yb0 = tb3; yb1 = tb4; sb0 = mb3; sb1 = mb4; end
      4:       begin ya0 = ta4; ya1 = ta5; sa0 = ma4; sa1 = ma5; yb0 = tb4; yb1 = tb5; sb0 = mb4; sb1 = mb5; end
      5:       begin ya0 = ta5; ya1 = ta6; sa0 = ma5; sa1 = ma6; yb0 = tb5; yb1 = tb6; sb0 = mb5; sb1 = mb6; end
      6:       begin ya0 = ta6; ya1 = ta7; sa0 = ma6; sa1 = ma7; yb0 = tb6; yb1 = tb7; sb0 = mb6; sb1 = mb7; end
      7:       begin ya0 = ta7; ya1 = ta8; sa0 = ma7; sa1 = ma8; yb0 = tb7; yb1 = tb8; sb0 = mb7; sb1 = mb8; end
      8:       begin ya0 = ta8; ya1 = ta9; sa0 = ma8; sa1 = ma9; yb0 = tb8; yb1 = tb9; sb0 = mb8; sb1 = mb9; end
      9:       begin ya0 = ta9; ya1 = ta10; sa0 = ma9; sa1 = ma10; yb0 = tb9; yb1 = tb10; sb0 = mb9; sb1 = mb10; end
      10:      begin ya0 = ta10; ya1 = ta11; sa0 = ma10; sa1 = ma11; yb0 = tb10; yb1 = tb11; sb0 = mb10; sb1 = mb11; end
      11:      begin ya0 = ta11; ya1 = ta12; sa0 = ma11; sa1 = ma12; yb0 = tb11; yb1 = tb12; sb0 = mb11; sb1 = mb12; end
      12:      begin ya0 = ta12; ya1 = ta13; sa0 = ma12; sa1 = ma13; yb0 = tb12; yb1 = tb13; sb0 = mb12; sb1 = mb13; end
      13:      begin ya0 = ta13; ya1 = ta14; sa0 = ma13; sa1 = ma14; yb0 = tb13; yb1 = tb14; sb0 = mb13; sb1 = mb14; end
      14:      begin ya0 = ta14; ya1 = ta15; sa0 = ma14; sa1 = ma15; yb0 = tb14; yb1 = tb15; sb0 = mb14; sb1 = mb15; end
      default: begin ya0 = ta15; ya1 = ta16; sa0 = ma15; sa1 = ma16; yb0 = tb15; yb1 = tb16; sb0 = mb15; sb1 = mb16; end
    endcase
    // cubic Hermite on the segment: T = h00 y0 + h10 dv s0 + h01 y1 + h11 dv s1
    h00 = 2 * u * u * u - 3 * u * u + 1;
    h10 = u * u * u - 2 * u * u + u;
    h01 = -2 * u * u * u + 3 * u * u;
    h11 = u * u * u - u * u;
    ta = h00 * ya0 + h10 * dv * sa0 + h01 * ya1 + h11 * dv * sa1;
    tb = h00 * yb0 + h10 * dv * sb0 + h01 * yb1 + h11 * dv * sb1;
    band = 8 * (V(B3) > vdd / 2) + 4 * (V(B2) > vdd / 2) + 2 * (V(B1) > vdd / 2)
           + (V(B0) > vdd / 2);
    case (band)
      0: wb = w0;   1: wb = w1;   2: wb = w2;   3: wb = w3;
      4: wb = w4;   5: wb = w5;   6: wb = w6;   7: wb = w7;
      8: wb = w8;   9: wb = w9;   10: wb = w10; 11: wb = w11;
      12: wb = w12; 13: wb = w13; 14: wb = w14; default: wb = w15;
    endcase
    per = (1 - wb) * ta + wb * tb;          // period, ps
    fghz = 1e3 / per;                       // f(band, VT), GHz
    // dphi/dt = 2 pi f: phase in cycles, time in ns
    I(PH) <+ 1e-9 * ddt(V(PH)) - fghz;
    V(F) <+ fghz;
    V(PHO) <+ V(PH);
  end
endmodule
