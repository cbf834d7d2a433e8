// ssc_calc: the triangle's step for tri_gen, clocked by REF.
//
// tri_gen moves the offset by peak / HALF each DIV cycle, as a quotient q and a remainder r
// (peak = q HALF + r) that it spreads Bresenham-fashion: after HALF cycles the offset is
// exactly peak, and after 2 HALF exactly 0. Here q and r come from a restoring division,
// one quotient bit a REF cycle (19 cycles), restarted whenever peak or HALF changes; `valid`
// is low while it runs.

`timescale 1ns / 1ps
`default_nettype none

module ssc_calc (
    input  wire logic        clk,    // REF
    input  wire logic        rst_n,
    input  wire logic [18:0] peak,   // d N, 5.20
    input  wire logic [10:0] half,   // >= 16 (regs)
    output logic      [18:0] q,
    output logic      [10:0] r,
    output logic             valid
);

  logic [18:0] peak_d;    // the inputs of the division in progress (or done)
  logic [10:0] half_d;
  logic [4:0]  i;         // quotient bits left
  logic [18:0] dvd;       // dividend bits not yet taken, next in the MSB
  logic [18:0] quo;
  logic [10:0] rem;       // partial remainder, < HALF
  logic [11:0] rem_sh;    // shifted with the next dividend bit

  assign rem_sh = {rem, dvd[18]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      peak_d <= '0;
      half_d <= 11'd16;
      i      <= '0;
      dvd    <= '0;
      quo    <= '0;
      rem    <= '0;
      q      <= '0;
      r      <= '0;
      valid  <= 1'b0;
    end else if (peak != peak_d || half != half_d) begin
      peak_d <= peak;
      half_d <= half;
      i      <= 5'd19;
      dvd    <= peak;
      quo    <= '0;
      rem    <= '0;
      valid  <= 1'b0;
    end else if (i != 5'd0) begin
      if (rem_sh >= {1'b0, half_d}) begin
        rem <= 11'(rem_sh - {1'b0, half_d});
        quo <= {quo[17:0], 1'b1};
      end else begin
        rem <= rem_sh[10:0];
        quo <= {quo[17:0], 1'b0};
      end
      dvd <= {dvd[17:0], 1'b0};
      i   <= i - 5'd1;
    end else if (!valid) begin
      q     <= quo;
      r     <= rem;
      valid <= 1'b1;
    end
  end

endmodule

`default_nettype wire
