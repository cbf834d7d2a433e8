// mash2: MASH 1-1 fractional-N modulator, 20-bit fraction, clocked by DIV.
//
// The divider's ratio for the next divided period is 16 + P, where
//   P = N_int + c - 16,  c = c1[k] + c2[k] - c2[k-1]  (c in -1..+2)
// and N = freq - spread_off in 5.20 fixed point (5 integer bits, 20 fraction bits).
// Stage 1 accumulates the fraction F; stage 2 accumulates stage 1's new residue e1[k];
// c1, c2 are their carries. Then c = F/2^20 - (1 - z^-1)^2 e2 / 2^20: the mean of c is F/2^20,
// its error is shaped by (1 - z^-1)^2, and the running sum of (N_int + c - N) is
// -(1 - z^-1) e2 / 2^20, which stays within -1..+1.
//
// P is a register loaded at each rising DIV edge from the carries of that edge's addition,
// so it is settled early in the divided period and the first edge after reset gives a
// modulated ratio. The two adders are in series but ripple side by side (bit i of stage 2
// needs bit i of stage 1): about 22 full-adder delays by hand count, against a DIV period of
// about 10 ns (not yet timed on the kit's cells).
//
// For N from 28.0 to 29.9 the ratio N_int + c lies in 27..31 and P in 11..15. P saturates at
// 0 and 15 for a word outside that range (the divider has no ratio outside 16..31).
//
// Reset: rst_n, active low, asserted asynchronously; it clears the modulator and gives P = 0
// (divide by 16). Its release must be synchronous to DIV (done by whoever drives it).
// hold: freezes the modulator's state and gives P = 0 (divide by 16), for the band search.
// spread_off: the spread's triangle, subtracted from freq before the modulator (0 when the
// spread is off).

`timescale 1ns / 1ps
`default_nettype none

module mash2 (
    input  wire logic        div,         // divided clock, rising edge
    input  wire logic        rst_n,       // asynchronous reset, active low
    input  wire logic        hold,        // 1: modulator frozen, P = 0
    input  wire logic [24:0] freq,        // N, 5.20 fixed point
    input  wire logic [24:0] spread_off,  // spread offset, 5.20, subtracted from freq
    output logic      [3:0]  p            // ratio - 16 for the next divided period
);

  logic [24:0] word;          // N after the spread: freq - spread_off
  logic [4:0]  word_int;      // its integer part
  logic [19:0] word_frac;     // its fraction F

  logic [19:0] acc1;          // stage 1 accumulator: residue e1
  logic [19:0] acc2;          // stage 2 accumulator: residue e2
  logic        carry2_d;      // stage 2 carry of the previous edge, c2[k-1]

  logic [20:0] sum1;          // acc1 + F: {c1[k], e1[k]}
  logic [20:0] sum2;          // acc2 + e1[k]: {c2[k], e2[k]}
  logic signed [7:0] ratio_next;  // N_int + c1[k] + c2[k] - c2[k-1], -1..33
  logic [3:0]  p_next;        // ratio_next - 16, saturated to 0..15

  assign word      = freq - spread_off;
  assign word_int  = word[24:20];
  assign word_frac = word[19:0];

  assign sum1 = {1'b0, acc1} + {1'b0, word_frac};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[19:0]};

  assign ratio_next = $signed({3'b000, word_int}) + $signed({7'd0, sum1[20]})
                      + $signed({7'd0, sum2[20]}) - $signed({7'd0, carry2_d});

  always_comb begin
    if (ratio_next < 8'sd16) begin
      p_next = 4'd0;
    end else if (ratio_next > 8'sd31) begin
      p_next = 4'd15;
    end else begin
      p_next = ratio_next[3:0];
    end
  end

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      acc1     <= 20'd0;
      acc2     <= 20'd0;
      carry2_d <= 1'b0;
      p        <= 4'd0;
    end else if (hold) begin
      p        <= 4'd0;
    end else begin
      acc1     <= sum1[19:0];
      acc2     <= sum2[19:0];
      carry2_d <= sum2[20];
      p        <= p_next;
    end
  end

endmodule

`default_nettype wire
