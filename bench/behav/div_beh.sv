// div_beh: the divider's stand-in for the swap sequence (bench/swaps.py), through d_cosim.
// DIV rises every 16 + P rising edges of the clock and stays high for half of them; P is
// taken at DIV's rising edge, for the period that edge starts (as p_latch does).
`timescale 1ns / 1ps
`default_nettype none

module div_beh (
    input  wire logic [4:0] din,   // {ck, p[3:0]}
    output logic      [0:0] dout   // DIV
);
  // A bench stand-in has no reset: its state starts from these values.
  /* verilator lint_off PROCASSINIT */
  logic [4:0] count = 5'd0;
  logic [4:0] ratio = 5'd16;
  /* verilator lint_on PROCASSINIT */
  always_ff @(posedge din[4]) begin
    if (count == ratio - 5'd1) begin
      count <= 5'd0;
      ratio <= 5'd16 + {1'b0, din[3:0]};
    end else begin
      count <= count + 5'd1;
    end
  end
  assign dout[0] = (count < {1'b0, ratio[4:1]});
endmodule

`default_nettype wire
