// cdc_cfg: configuration from the REF domain to the DIV domain through a toggle handshake.
//
// REF side: when the bundle `d` differs from the one last sent and no transfer is pending, the
// bundle is copied into `held` and `req` toggles. DIV side: `req` through a two-flop
// synchroniser; on its change the DIV side copies `held` (stable since the copy, at least two
// DIV edges earlier) into `q`, pulses `load`, and echoes the toggle as `ack`. REF side: `ack`
// through a two-flop synchroniser; the transfer is pending while it differs from `req`.
// `held` changes only when nothing is pending, so `q` never takes a mixed bundle. A change of
// `d` during a transfer is sent by the next one. If DIV stops, the transfer waits (REF's logic
// does not wait on it: band_search and lock_det time their counts out on their own).

`timescale 1ns / 1ps
`default_nettype none

module cdc_cfg #(
    parameter int W = 8
) (
    input  wire logic         ref_clk,
    input  wire logic         ref_rst_n,  // REF domain reset (synchronous release)
    input  wire logic [W-1:0] d,          // bundle, REF domain
    input  wire logic         div_clk,
    input  wire logic         div_rst_n,  // DIV domain reset (synchronous release)
    output logic      [W-1:0] q,          // bundle, DIV domain; 0 until the first transfer
    output logic              load        // one DIV cycle when q takes a new bundle
);

  // REF side
  logic [W-1:0] held;     // the bundle in flight: stable while pending
  logic         req;      // toggles once per transfer
  logic         ack_s;    // ack synchronised to REF
  logic         pending;

  // DIV side
  logic         req_s;    // req synchronised to DIV
  logic         seen;     // last req value acted on; its value is the ack

  assign pending = req ^ ack_s;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      held <= '0;
      req  <= 1'b0;
    end else if (!pending && d != held) begin
      held <= d;
      req  <= ~req;
    end
  end

  sync2 #(.W(1)) u_ack_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(seen), .q(ack_s));
  sync2 #(.W(1)) u_req_sync (.clk(div_clk), .rst_n(div_rst_n), .d(req), .q(req_s));

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      q    <= '0;
      seen <= 1'b0;
      load <= 1'b0;
    end else if (req_s != seen) begin
      q    <= held;  // a REF-domain register, stable since req toggled (>= 2 DIV edges ago)
      seen <= req_s;
      load <= 1'b1;
    end else begin
      load <= 1'b0;
    end
  end

endmodule

`default_nettype wire
