// logic_cosim: the whole logic (sculpt_logic) as one d_cosim instance in ngspice (Verilator
// route, vlnggen), for the behavioural loop.
//
// vlnggen maps d_cosim's digital pins onto the top module's ports in the order Verilator
// lists them, and its shim sets and reads a vector's bits with (1 << bit) on an int, so a
// vector wider than 31 bits is garbled. So this wrapper has two input vectors, din_a and
// din_b (24 bits each, listed by vlnggen in that order: bench rtl checks its inputs.h), and
// one output vector. Within a vector d_cosim's first pin is the vector's MSB, so the deck's
// 48 input pins are din[47] first to din[0] last, din = {din_a, din_b}, and its 31 output
// pins dout[30] first.
//
//   din[47]     rst_n      power-on reset, active low (asynchronous assert; released inside
//                          through a synchroniser in each clock domain)
//   din[46]     ref        REF, 100 MHz, rising edge
//   din[45]     div        DIV, rising edge (16 + P ring periods)
//   din[44]     psel       APB, clocked by REF
//   din[43]     penable
//   din[42]     pwrite
//   din[41:38]  paddr[5:2] word address (registers in rtl/README.md)
//   din[37:6]   pwdata[31:0]
//   din[5]      rc_trip    rccal TRIP
//   din[4]      vt_hi      vtmon HI  (VT above 0.83 V)
//   din[3]      vt_lo      vtmon LO  (VT below 0.37 V)
//   din[2]      vt_chi     vtmon CHI (VT above 0.75 V)
//   din[1]      vt_clo     vtmon CLO (VT below 0.45 V)
//   din[0]      late       pmon LATE
//
//   dout[30:27] p[3:0]     ratio word: divide by 16 + P (DIV domain, to p_latch)
//   dout[26:23] band[3:0]  ring band B (0000 the fastest)
//   dout[22:19] trim[3:0]  pump trim TRIM
//   dout[18:15] rcode[3:0] filter code RCODE
//   dout[14:12] dly[2:0]   detector reset delay DLY
//   dout[11]    preset     pump PRESET (VT held at VMID)
//   dout[10]    en         analog enable (bias, ring, pump, divider, monitors)
//   dout[9]     rc_en      rccal EN
//   dout[8]     rc_start   rccal START (1: replica charging)
//   dout[7]     lock       STATUS.LOCK
//   dout[6]     drift      STATUS.DRIFT
//   dout[5]     err        STATUS.ERR or a calibration error flag
//   dout[4]     pslverr    APB PSLVERR
//   dout[3:0]   state[3:0] the sequencer's state (rtl/seq.sv)
//
// PRDATA is not brought out (the status bits above are); PREADY is always 1.

`timescale 1ns / 1ps
`default_nettype none

module logic_cosim (
    input  wire logic [23:0] din_a,  // din[47:24]
    input  wire logic [23:0] din_b,  // din[23:0]
    output logic      [30:0] dout
);

  logic [47:0] din;
  assign din = {din_a, din_b};

  logic [31:0] prdata;  // not brought out
  logic        pready;  // always 1

  sculpt_logic u_logic (
      .ref_clk (din[46]),
      .div_clk (din[45]),
      .rst_n   (din[47]),
      .psel    (din[44]),
      .penable (din[43]),
      .pwrite  (din[42]),
      .paddr   ({2'b00, din[41:38]}),
      .pwdata  (din[37:6]),
      .prdata  (prdata),
      .pready  (pready),
      .pslverr (dout[4]),
      .rc_trip (din[5]),
      .vt_hi   (din[4]),
      .vt_lo   (din[3]),
      .vt_chi  (din[2]),
      .vt_clo  (din[1]),
      .late    (din[0]),
      .p       (dout[30:27]),
      .band    (dout[26:23]),
      .trim    (dout[22:19]),
      .rcode   (dout[18:15]),
      .dly     (dout[14:12]),
      .preset  (dout[11]),
      .en      (dout[10]),
      .rc_en   (dout[9]),
      .rc_start(dout[8]),
      .lock    (dout[7]),
      .drift   (dout[6]),
      .err     (dout[5]),
      .state   (dout[3:0])
  );

  // prdata and pready are read by the APB master only; the deck reads the status pins.
  logic unused_ok;
  assign unused_ok = ^{prdata, pready};

endmodule

`default_nettype wire
