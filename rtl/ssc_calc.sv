// ssc_calc: the triangle's step for tri_gen, clocked by REF.
//
// tri_gen moves the offset by peak / HALF each DIV cycle, as a quotient q and a remainder r
// (peak = q HALF + r) that it spreads Bresenham-fashion: after HALF cycles the offset is
// exactly peak, and after 2 HALF exactly 0. Here q and r come from a restoring division,
// one quotient bit a REF cycle (19 cycles), restarted whenever peak or HALF changes; `valid`
// is low while it runs. peak = d N = (N x DEPTH) >> 16 is a register here (the search's
// target reads it too), formed by shift and add, one DEPTH bit a REF cycle, MSB first (10
// cycles), restarted whenever N or DEPTH changes: they change only on a write, and peak keeps
// its old value until the product is complete (11 REF cycles after the write; the search's
// first count ends about 80 cycles after it starts).

`timescale 1ns / 1ps
`default_nettype none

module ssc_calc (
    input  wire logic        clk,    // REF
    input  wire logic        rst_n,
    input  wire logic [24:0] freq,   // N, 5.20
    input  wire logic [9:0]  depth,  // d, units of 2^-16
    output logic      [18:0] peak,   // d N, 5.20
    input  wire logic [10:0] half,   // >= 16 (regs)
    output logic      [18:0] q,
    output logic      [10:0] r,
    output logic             valid
);

  logic [10:0] half_d;    // HALF of the division in progress (or done); its dividend is peak
  logic [4:0]  i;         // quotient bits left
  logic [18:0] quo;
  logic [10:0] rem;       // partial remainder, < HALF
  logic [11:0] rem_sh;    // shifted with the next dividend bit

  logic [24:0] m_freq;    // the product's operands, held while it forms
  logic [9:0]  m_depth;
  logic [3:0]  m_i;       // DEPTH bits left
  logic [34:0] m_acc;     // N x DEPTH's leading bits so far
  logic        new_peak;  // the product is complete and differs from peak

  // the next dividend bit, MSB first: peak holds the dividend through the division (a new
  // product restarts it)
  assign rem_sh = {rem, peak[i - 5'd1]};
  assign new_peak = m_i == 4'd0 && m_acc[34:16] != peak;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      m_freq  <= '0;
      m_depth <= '0;
      m_i     <= '0;
      m_acc   <= '0;
      peak    <= '0;
    end else if (freq != m_freq || depth != m_depth) begin
      m_freq  <= freq;
      m_depth <= depth;
      m_i     <= 4'd10;
      m_acc   <= '0;
    end else if (m_i != 4'd0) begin
      m_acc   <= {m_acc[33:0], 1'b0} + (m_depth[m_i - 4'd1] ? {10'd0, m_freq} : 35'd0);
      m_i     <= m_i - 4'd1;
    end else if (new_peak) begin
      peak    <= m_acc[34:16];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      half_d <= 11'd16;
      i      <= '0;
      quo    <= '0;
      rem    <= '0;
      q      <= '0;
      r      <= '0;
      valid  <= 1'b0;
    end else if (new_peak || half != half_d) begin
      half_d <= half;
      i      <= 5'd19;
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
      i   <= i - 5'd1;
    end else if (!valid) begin
      q     <= quo;
      r     <= rem;
      valid <= 1'b1;
    end
  end

endmodule

`default_nettype wire
