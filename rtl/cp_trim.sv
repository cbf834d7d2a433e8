// cp_trim: the pump's trim, clocked by REF.
//
// TRIM = table[band][pos]: the band the sequencer holds and the target's position in it
// (band_search's leftover count, 2 bits). The table is regs' TRIM words (16 bands x 4
// positions x 4 bits; entry (band, pos) at bits 4 (4 band + pos) + 3 .. 4 (4 band + pos)),
// reset to trim_pkg::TRIM_DEFAULT. TRIM is a register, so it changes one REF cycle after
// the band, the position or the table.

`timescale 1ns / 1ps
`default_nettype none

module cp_trim (
    input  wire logic         clk,    // REF
    input  wire logic         rst_n,
    input  wire logic [3:0]   band,
    input  wire logic [1:0]   pos,
    input  wire logic [255:0] tab,
    output logic      [3:0]   trim
);

  logic [5:0] idx;  // 4 band + pos

  assign idx = {band, pos};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim <= 4'd8;
    end else begin
      trim <= tab[{idx, 2'b00} +: 4];
    end
  end

endmodule

`default_nettype wire
