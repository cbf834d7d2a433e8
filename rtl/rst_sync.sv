// rst_sync: reset for one clock domain, asserted at once and released on that domain's clock.
//
// rst_n_in (the power-on reset) clears both flops asynchronously; the domain's reset stays
// asserted until two rising edges of clk have seen the release, so every flop of the domain
// leaves reset on the same edge. A domain whose clock is not running stays in reset.

`timescale 1ns / 1ps
`default_nettype none

module rst_sync (
    input  wire logic clk,
    input  wire logic rst_n_in,   // asynchronous, active low
    output logic      rst_n_out   // asserted asynchronously, released synchronously to clk
);

  logic meta;  // first stage of the release

  always_ff @(posedge clk or negedge rst_n_in) begin
    if (!rst_n_in) begin
      meta      <= 1'b0;
      rst_n_out <= 1'b0;
    end else begin
      meta      <= 1'b1;
      rst_n_out <= meta;
    end
  end

endmodule

`default_nettype wire
