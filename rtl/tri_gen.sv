// tri_gen: the spread's triangle, clocked by DIV.
//
// off goes from 0 up to peak = d N in HALF DIV cycles and back to 0 in HALF more (mash2
// subtracts it from N: a down-spread; at lock DIV runs at REF, so 2 x 1587 cycles give
// 31.5 kHz). Each cycle the offset moves by q and, Bresenham-fashion, by one more whenever
// the accumulated remainder reaches HALF (peak = q HALF + r, from ssc_calc), so it reaches
// exactly peak at the top and exactly 0 at the bottom, with steps of q or q + 1 (linear to
// one LSB of 2^-20). run low or a new bundle (load) puts it back to 0 at the bottom.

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

  logic        down;   // 0: offset rising (frequency falling), 1: falling
  logic [10:0] k;      // cycles into this half
  logic [11:0] acc;    // remainder accumulator, < HALF after each cycle
  logic [11:0] acc_n;
  logic        extra;  // this cycle's step is q + 1
  logic [24:0] step;

  assign acc_n = acc + {1'b0, r};
  assign extra = acc_n >= {1'b0, half};
  assign step  = 25'(q) + {24'd0, extra};

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      down <= 1'b0;
      k    <= '0;
      acc  <= '0;
      off  <= '0;
    end else if (!run || load) begin
      down <= 1'b0;
      k    <= '0;
      acc  <= '0;
      off  <= '0;
    end else begin
      acc <= extra ? acc_n - {1'b0, half} : acc_n;
      off <= down ? off - step : off + step;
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
