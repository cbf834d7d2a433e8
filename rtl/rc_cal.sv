// rc_cal: RC calibration against REF, with rccal's replica timed at the mid code (1000).
//
// The replica (xschem/rccal.sch: a copy of C1's bank charged from VDD through a copy of R1,
// tripping at 3/4 VDD) trips after R_rep C_rep ln 4, 1.017 to 1.020 x the filter's R1 C1 at
// the same code over the five corners (bench monitors, schematic): 275 ns when R1 C1(1000) is
// the filter's 270 ns. That is RC_NOM_C, in hundredths of a REF cycle. C1 = (9 + 2 RCODE) x
// 1.2 pF (lpf), so with T the trip time the code that restores R1 C1 is
//   (9 + 2 code) = 25 x T_nom / T,  code = round((25 T_nom / T - 9) / 2),
// which is the number of k in 1..15 with T (2 k + 8) <= 25 T_nom (the midpoints between
// codes): fifteen thresholds fixed at elaboration (the table). A higher count (slower
// replica: R or C high) gives a lower code.
//
// One timing: EN for T_DIS cycles with START low (the replica discharged), then START, and n
// counts REF cycles until the cycle that sees TRIP through the two-flop synchroniser: for a
// trip T = k + f REF periods after START (0 < f <= 1), n = k + 2. TRIP also passes a two-flop
// synchroniser on REF's falling edge (trip_n); its value one REF cycle before the decision
// (early) says which half of the cycle the trip fell in: f <= 1/2 with early, else f > 1/2.
// So T is taken in quarter cycles as 4 T = 4 n - 7 (early) or 4 n - 5, centred on each half:
// +-1/4 cycle, 0.9% of the nominal 27.5 cycles (a whole-cycle count is +-1.8%, which with
// the bank's half step of 4% at code 1000 would leave R1 C1 up to 5.8% off; a second timing
// would not help, as START is launched on a REF edge and each trip falls at the same phase).
// The threshold test in those units: 4T (2 k + 8) <= RC_NOM_C.
//
// Cold (track = 0): RCODE takes the table's code. Track (track = 1, while locked): RCODE moves
// one code toward it. A replica that trips before START (TRIP stuck high) or not within
// RC_TO cycles gives `err` with `done` and leaves RCODE as it was (1000 after reset).

`timescale 1ns / 1ps
`default_nettype none

module rc_cal #(
    parameter int RC_NOM_C = 2750, // trip at code 1000 with R1 C1 = 270 ns, 1/100 REF cycle
    parameter int T_DIS    = 8,    // discharge with EN on before START
    parameter int RC_TO    = 160   // time-out: 5.8 x the nominal, past the slowest corner's 1.64 x
) (
    input  wire logic       clk,       // REF
    input  wire logic       rst_n,
    input  wire logic       enable,    // analog on; low: abort, replica off
    input  wire logic       go,        // pulse
    input  wire logic       track,     // with go: one-code step instead of a cold setting
    input  wire logic       trip,      // rccal TRIP, synchronised to REF (rising edges)
    input  wire logic       trip_n,    // rccal TRIP, synchronised on REF's falling edges
    output logic            rc_en,     // rccal EN
    output logic            rc_start,  // rccal START
    output logic [3:0]      rcode,
    output logic            done,      // pulse
    output logic            err        // with done
);

  typedef enum logic [1:0] {IDLE, DIS, RUN} rstate_t;

  rstate_t    st;
  logic       trk;       // mode of the timing in progress
  logic [7:0] n;         // REF cycles since START
  logic       early;     // trip_n one REF cycle ago
  logic [9:0] t4;        // 4 T = 4 n - 7 (early) or 4 n - 5, the trip time in quarter cycles
  logic [3:0] best;      // the table's code for t4

  assign t4 = (n > 8'd1) ? {n, 2'b00} - (early ? 10'd7 : 10'd5) : 10'd1;

  // the table: best = number of k in 1..15 with 4 T (2 k + 8) <= RC_NOM_C
  always_comb begin
    best = 4'd0;
    for (int k = 1; k <= 15; k++) begin
      if (32'(t4) * 32'(2 * k + 8) <= 32'(RC_NOM_C)) best = best + 4'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) early <= 1'b0;
    else        early <= trip_n;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st       <= IDLE;
      trk      <= 1'b0;
      n        <= '0;
      rc_en    <= 1'b0;
      rc_start <= 1'b0;
      rcode    <= 4'd8;
      done     <= 1'b0;
      err      <= 1'b0;
    end else begin
      done <= 1'b0;
      err  <= 1'b0;
      if (!enable) begin
        st       <= IDLE;
        rc_en    <= 1'b0;
        rc_start <= 1'b0;
      end else begin
        case (st)
          IDLE: if (go) begin
            st    <= DIS;
            trk   <= track;
            n     <= '0;
            rc_en <= 1'b1;
          end
          DIS: begin
            n <= n + 8'd1;
            if (n == 8'(T_DIS - 1)) begin
              if (trip) begin          // comparator high with the replica discharged
                st    <= IDLE;
                rc_en <= 1'b0;
                done  <= 1'b1;
                err   <= 1'b1;
              end else begin
                st       <= RUN;
                n        <= '0;
                rc_start <= 1'b1;
              end
            end
          end
          RUN: begin
            n <= n + 8'd1;
            if (trip || n == 8'(RC_TO)) begin
              st       <= IDLE;
              rc_en    <= 1'b0;
              rc_start <= 1'b0;
              done     <= 1'b1;
              if (!trip) begin
                err <= 1'b1;
              end else if (!trk) begin
                rcode <= best;
              end else if (best > rcode) begin
                rcode <= rcode + 4'd1;
              end else if (best < rcode) begin
                rcode <= rcode - 4'd1;
              end
            end
          end
          default: st <= IDLE;
        endcase
      end
    end
  end

endmodule

`default_nettype wire
