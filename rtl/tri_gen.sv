// tri_gen: the spread's triangle, clocked by DIV.
//
// off goes from 0 up to peak = d N in HALF DIV cycles and back to 0 in HALF more (mash2
// subtracts it from N: a down-spread; at lock DIV runs at REF, so 2 x 1587 cycles give
// 31.5 kHz). Each cycle the offset moves by q and, Bresenham-fashion, by one more whenever
// the accumulated remainder reaches HALF (peak = q HALF + r, from ssc_calc), so it reaches
// exactly peak at the top and exactly 0 at the bottom, with steps of q or q + 1 (linear to
// one LSB of 2^-20). run low or a new bundle (load) puts it back to 0 at the bottom.
//
// Whether an edge's step is q + 1 is decided one edge ahead (extra_r), with the remainder
// accumulator acc one step ahead of off: each edge then holds one addition (off +- q, the
// extra LSB as its carry-in) and, beside it, one remainder step (acc + r against HALF). On
// the first edge after reset, load or !run (fresh) the step is q and the remainder r itself:
// the remainder ssc_calc sends is below HALF, so the first step has no extra LSB. peak < 2^19
// (ssc_calc's field), so off needs 19 bits; it is zero-extended to 25.

`timescale 1ns / 1ps
`default_nettype none

module tri_gen (
    input  wire logic        div,    // DIV, rising edge
    input  wire logic        rst_n,  // DIV domain reset
    input  wire logic        run,    // spread on (DIV domain copy)
    input  wire logic        load,   // a new configuration arrived: start again
    input  wire logic [10:0] half,
    input  wire logic [18:0] q,
    input  wire logic [10:0] r,
    output logic      [24:0] off     // 0 .. peak, 5.20
);

  logic        down;    // 0: offset rising (frequency falling), 1: falling
  logic [10:0] k;       // cycles into this half
  logic        fresh;   // first edge of a run: step q, remainder r
  logic [11:0] acc;     // remainder after the next edge's step, < HALF
  logic        extra_r; // the next edge's step is q + 1
  logic [18:0] off_r;   // off, 19 bits (off <= peak < 2^19)

  logic [11:0] acc_cur; // remainder after this edge's step
  logic [11:0] acc_n;   // acc_cur + r: the next step's remainder before the wrap
  logic signed [12:0] acc_w;  // acc_cur + r - HALF: non-negative when the next step is q + 1
  logic        extra;   // the step after this edge's is q + 1
  logic        inc;     // this edge's step is q + 1
  logic [18:0] q_sgn;   // q, or ~q going down
  logic        cin;     // the carry-in: off + q + inc up, off + ~q + 1 - inc = off - q - inc down

  assign acc_cur = fresh ? {1'b0, r} : acc;
  assign acc_n   = acc_cur + {1'b0, r};
  assign acc_w   = $signed({1'b0, acc_cur}) + $signed({2'b00, r}) - $signed({2'b00, half});
  assign extra   = !acc_w[12];
  assign inc     = !fresh && extra_r;
  assign q_sgn   = down ? ~q : q;
  assign cin     = down ? !inc : inc;
  assign off     = {6'd0, off_r};

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      down   <= 1'b0;
      k      <= '0;
      fresh  <= 1'b1;
      acc    <= '0;
      extra_r <= 1'b0;
      off_r  <= '0;
    end else if (!run || load) begin
      down   <= 1'b0;
      k      <= '0;
      fresh  <= 1'b1;
      acc    <= '0;
      extra_r <= 1'b0;
      off_r  <= '0;
    end else begin
      fresh  <= 1'b0;
      acc    <= extra ? acc_w[11:0] : acc_n;
      extra_r <= extra;
      off_r  <= off_r + q_sgn + {18'd0, cin};
      if (k == half - 11'd1) begin
        k    <= '0;
        down <= ~down;
      end else begin
        k <= k + 11'd1;
      end
    end
  end

endmodule

`default_nettype wire
