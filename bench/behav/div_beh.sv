// div_beh: the divider's stand-in for the swap sequence (bench/swaps.py), with the real
// modulator (rtl/mash2.sv) inside, as one d_cosim library: two vlnggen libraries in one
// ngspice run share their C++ names and clash (notes/loop-swaps.md).
// DIV rises every 16 + P rising edges of the ring's clock and stays high for half of them;
// mash2, clocked by DIV, gives P for the next period, which the counter takes at DIV's
// rising edge (as p_latch does).
`timescale 1ns / 1ps
`default_nettype none

module div_beh (
    input  wire logic [26:0] din,   // {rst_n, ck, freq[24:0]}
    output logic      [0:0]  dout   // DIV
);
  logic [3:0] p;
  // A bench stand-in has no reset of its own: its counter starts from these values.
  /* verilator lint_off PROCASSINIT */
  logic [4:0] count = 5'd0;
  logic [4:0] ratio = 5'd16;
  /* verilator lint_on PROCASSINIT */
  always_ff @(posedge din[25]) begin
    if (count == ratio - 5'd1) begin
      count <= 5'd0;
      ratio <= 5'd16 + {1'b0, p};
    end else begin
      count <= count + 5'd1;
    end
  end
  assign dout[0] = (count < {1'b0, ratio[4:1]});

  mash2 u_mash2 (
      .div       (dout[0]),
      .rst_n     (din[26]),
      .hold      (1'b0),
      .freq      (din[24:0]),
      .spread_off(25'd0),
      .p         (p)
  );
endmodule

`default_nettype wire
