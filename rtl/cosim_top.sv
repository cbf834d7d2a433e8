// cosim_top: the RTL as one d_cosim instance in ngspice (Verilator route, vlnggen).
//
// vlnggen maps d_cosim's digital pins onto the top module's ports in the order Verilator
// lists them, which need not be the source order, so this wrapper has exactly one input
// vector and one output vector. Within a vector d_cosim's first pin is the vector's MSB:
//   inputs  [din26 .. din0]  = rst_n, clk, freq[24] .. freq[0]
//   outputs [dout3 .. dout0] = p[3] .. p[0]
// clk is DIV (rising edge). hold and the spread offset are held at 0 in this cut.

`timescale 1ns / 1ps
`default_nettype none

module cosim_top (
    input  wire logic [26:0] din,   // {rst_n, clk, freq[24:0]}
    output logic      [3:0]  dout   // p[3:0]: divide by 16 + p
);

  mash2 u_mash2 (
      .div       (din[25]),
      .rst_n     (din[26]),
      .hold      (1'b0),
      .freq      (din[24:0]),
      .spread_off(25'd0),
      .p         (dout)
  );

endmodule

`default_nettype wire
