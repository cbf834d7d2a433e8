// sync2: two-flop synchroniser for independent level signals into the clock `clk`.
//
// Each bit is synchronised on its own: use it only for flags whose bits carry no meaning
// together (a monitor's comparator outputs, a handshake's toggle). Multi-bit values cross
// through a handshake (cdc_cfg, div_meter) instead.

`timescale 1ns / 1ps
`default_nettype none

module sync2 #(
    parameter int W = 1
) (
    input  wire logic         clk,
    input  wire logic         rst_n,  // asynchronous reset, active low
    input  wire logic [W-1:0] d,      // asynchronous to clk
    output logic      [W-1:0] q
);

  logic [W-1:0] meta;  // first stage: may go metastable, resolved within a clock period

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end

endmodule

`default_nettype wire
