// regs: the APB register block, clocked by REF (PCLK = REF).
//
// Map (byte addresses, 32-bit words; PREADY is always 1, a write is taken on the rising REF
// edge with PSEL, PENABLE and PWRITE high):
//   0x00 CTRL    0 EN, 1 AUTO, 2 SSC_EN, 3 MANUAL, 7:4 MBAND, 9:8 MPOS          reset 0
//   0x04 FREQ    24:0 N, 5.20 fixed point                                     reset 29.6
//   0x08 SSC     9:0 DEPTH d (units of 2^-16), 26:16 HALF (DIV cycles)        reset 328, 1587
//   0x0C PFD_DLY 2:0 DLY                                                     reset 011
//   0x10 STATUS  0 LOCK, 1 DRIFT, 2 ERR, 3 RC_ERR, 4 BAND_ERR, 11:8 BAND, 15:12 RCODE,
//                23:16 LOL count, 27:24 state, 31:28 TRIM; a 1 written to bits 1..4 clears it
//   0x20..0x3C   TRIM table: word i holds band 2i in 15:0 and band 2i + 1 in 31:16,
//                4 bits a position (position 0 lowest)
//
// FREQ clamp: N <= N_MAX = floor(29.9 x 2^20), and N >= N_LO, where N_LO = 28.0 without
// spreading and, with SSC_EN, 28 / (1 - x) with x = DEPTH / 2^16, as its series in 2^-20
// units, each term rounded up, plus one:
//   N_LO = 28 x 2^20 + 448 D + ceil(448 D^2 / 2^16) + ceil(448 D^3 / 2^32) + 1   (D = DEPTH > 0;
//   28 x 2^20 when D = 0)
// (28 x 2^20 x x = 448 D). For every DEPTH 0..1023 this keeps N - (N D >> 16), the lowest word
// of the triangle (tri_gen, mash2), at or above 28.0, and is at most 3 LSB above the least
// word that does (checked over all 1024 depths when written). A write to FREQ, SSC or CTRL that leaves N outside
// those bounds stores the bound instead, sets STATUS.ERR and answers with PSLVERR. HALF below
// 16 is stored as 16, with ERR and PSLVERR. An access to an unmapped address, or a write to
// STATUS with no clear bit, answers with PSLVERR and changes nothing.
//
// cfg_wr pulses after a write to FREQ or SSC, and after a CTRL write that changes SSC_EN,
// MANUAL, MBAND or MPOS: the sequencer restarts the search on it (with AUTO).

`timescale 1ns / 1ps
`default_nettype none

module regs #(
    parameter logic [24:0] FREQ_RESET = 25'd31037850,  // 29.6 x 2^20, rounded
    parameter logic [24:0] N_MAX      = 25'd31352422,  // floor(29.9 x 2^20)
    parameter logic [24:0] N_MIN      = 25'd29360128   // 28.0 x 2^20
) (
    input  wire logic         clk,        // REF
    input  wire logic         rst_n,      // REF domain reset
    // APB
    input  wire logic         psel,
    input  wire logic         penable,
    input  wire logic         pwrite,
    input  wire logic [7:2]   paddr,   // word address (PADDR[1:0] not decoded)
    input  wire logic [31:0]  pwdata,
    output logic      [31:0]  prdata,
    output logic              pready,
    output logic              pslverr,
    // status from the logic
    input  wire logic         lock,
    input  wire logic [3:0]   state,
    input  wire logic [3:0]   band,
    input  wire logic [3:0]   rcode,
    input  wire logic [3:0]   trim,
    input  wire logic         set_drift,     // pulses
    input  wire logic         set_rc_err,
    input  wire logic         set_band_err,
    input  wire logic         lol_inc,
    // configuration
    output logic              en,
    output logic              auto_en,
    output logic              ssc_en,
    output logic              manual,
    output logic      [3:0]   mband,
    output logic      [1:0]   mpos,
    output logic      [24:0]  freq,
    output logic      [9:0]   depth,
    output logic      [10:0]  half,
    output logic      [2:0]   dly,
    output logic      [255:0] trim_tab,
    output logic              cfg_wr,        // pulse
    output logic              drift,         // STATUS.DRIFT
    output logic              err_any        // ERR, RC_ERR or BAND_ERR
);

  // trim_tab resets to trim_pkg::TRIM_DEFAULT (rtl/trim_pkg.sv, written by rtl/trim_table.py)

  localparam logic [5:0] A_CTRL = 6'h00, A_FREQ = 6'h01, A_SSC = 6'h02, A_DLY = 6'h03,
                         A_STATUS = 6'h04;

  logic [5:0]  word;      // word address
  logic        wr;        // write access phase
  logic        is_trim;   // 0x20..0x3C
  logic        mapped;

  logic        ctrl_en, ctrl_auto, ctrl_ssc, ctrl_man;
  logic [3:0]  ctrl_mband;
  logic [1:0]  ctrl_mpos;
  logic        err, rc_err, band_err;
  logic [7:0]  lol_cnt;

  // the values a write would leave, before the clamp
  logic        ssc_new;
  logic [9:0]  depth_new;
  logic [10:0] half_new;
  logic [24:0] freq_new;
  logic [24:0] n_lo;      // lower bound for ssc_new, depth_new
  logic [28:0] d_sq;      // 448 D^2
  logic [40:0] d_cu;      // 448 D^3 (< 2^39) and its rounding term
  logic [24:0] freq_clamped;
  logic [10:0] half_clamped;
  logic        clamp_hit;
  logic        status_clear_ok;
  logic        bad;       // the write is refused or clamped: PSLVERR

  assign word    = paddr;
  assign wr      = psel && penable && pwrite;
  assign is_trim = (word[5:3] == 3'b001);
  assign mapped  = is_trim || word <= A_STATUS;
  assign pready  = 1'b1;

  always_comb begin
    ssc_new   = ctrl_ssc;
    depth_new = depth;
    half_new  = half;
    freq_new  = freq;
    if (word == A_CTRL)  ssc_new = pwdata[2];
    if (word == A_SSC)   begin depth_new = pwdata[9:0]; half_new = pwdata[26:16]; end
    if (word == A_FREQ)  freq_new = pwdata[24:0];
  end

  assign d_sq = 29'(29'd448 * 29'(depth_new) * 29'(depth_new));
  assign d_cu = 41'(41'(d_sq) * 41'(depth_new));
  assign n_lo = (ssc_new && depth_new != 10'd0)
                ? N_MIN + 25'(25'd448 * 25'(depth_new)) + 25'((30'(d_sq) + 30'h0_ffff) >> 16)
                  + 25'((d_cu + 41'h0_ffff_ffff) >> 32) + 25'd1
                : N_MIN;

  always_comb begin
    if (freq_new > N_MAX)     freq_clamped = N_MAX;
    else if (freq_new < n_lo) freq_clamped = n_lo;
    else                      freq_clamped = freq_new;
  end
  assign half_clamped = (half_new < 11'd16) ? 11'd16 : half_new;

  // a clamp can only follow a write that moves FREQ or its lower bound
  assign clamp_hit = (word == A_FREQ || word == A_SSC || word == A_CTRL)
                     && (freq_clamped != freq_new || half_clamped != half_new);
  assign status_clear_ok = |pwdata[4:1];
  assign bad = !mapped || clamp_hit || (word == A_STATUS && !status_clear_ok);
  assign pslverr = wr && bad;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl_en    <= 1'b0;
      ctrl_auto  <= 1'b0;
      ctrl_ssc   <= 1'b0;
      ctrl_man   <= 1'b0;
      ctrl_mband <= 4'd0;
      ctrl_mpos  <= 2'd0;
      freq       <= FREQ_RESET;
      depth      <= 10'd328;
      half       <= 11'd1587;
      dly        <= 3'b011;
      trim_tab   <= trim_pkg::TRIM_DEFAULT;
      cfg_wr     <= 1'b0;
      err        <= 1'b0;
      rc_err     <= 1'b0;
      band_err   <= 1'b0;
      drift      <= 1'b0;
      lol_cnt    <= 8'd0;
    end else begin
      cfg_wr <= 1'b0;
      if (wr && mapped) begin
        case (word)
          A_CTRL: begin
            ctrl_en    <= pwdata[0];
            ctrl_auto  <= pwdata[1];
            ctrl_ssc   <= pwdata[2];
            ctrl_man   <= pwdata[3];
            ctrl_mband <= pwdata[7:4];
            ctrl_mpos  <= pwdata[9:8];
            freq       <= freq_clamped;
            cfg_wr     <= pwdata[2] != ctrl_ssc || pwdata[3] != ctrl_man
                          || pwdata[7:4] != ctrl_mband || pwdata[9:8] != ctrl_mpos;
          end
          A_FREQ: begin
            freq   <= freq_clamped;
            cfg_wr <= 1'b1;
          end
          A_SSC: begin
            depth  <= depth_new;
            half   <= half_clamped;
            freq   <= freq_clamped;
            cfg_wr <= 1'b1;
          end
          A_DLY: dly <= pwdata[2:0];
          default: ;
        endcase
        if (is_trim) trim_tab[word[2:0]*32 +: 32] <= pwdata;
      end
      // STATUS: set by events, cleared by a written 1 (an event in the same cycle wins)
      if (wr && word == A_STATUS) begin
        if (pwdata[1]) drift    <= 1'b0;
        if (pwdata[2]) err      <= 1'b0;
        if (pwdata[3]) rc_err   <= 1'b0;
        if (pwdata[4]) band_err <= 1'b0;
      end
      if (wr && clamp_hit)       err      <= 1'b1;
      if (set_drift)             drift    <= 1'b1;
      if (set_rc_err)            rc_err   <= 1'b1;
      if (set_band_err)          band_err <= 1'b1;
      if (lol_inc && lol_cnt != 8'hff) lol_cnt <= lol_cnt + 8'd1;
    end
  end

  assign en      = ctrl_en;
  assign auto_en = ctrl_auto;
  assign ssc_en  = ctrl_ssc;
  assign manual  = ctrl_man;
  assign mband   = ctrl_mband;
  assign mpos    = ctrl_mpos;
  assign err_any = err || rc_err || band_err;

  always_comb begin
    prdata = 32'd0;
    if (psel && !pwrite) begin
      if (is_trim) begin
        prdata = trim_tab[word[2:0]*32 +: 32];
      end else begin
        case (word)
          A_CTRL:   prdata = {22'd0, ctrl_mpos, ctrl_mband, ctrl_man, ctrl_ssc, ctrl_auto,
                              ctrl_en};
          A_FREQ:   prdata = {7'd0, freq};
          A_SSC:    prdata = {5'd0, half, 6'd0, depth};
          A_DLY:    prdata = {29'd0, dly};
          A_STATUS: prdata = {trim, state, lol_cnt, rcode, band, 3'd0, band_err, rc_err, err,
                              drift, lock};
          default:  prdata = 32'd0;
        endcase
      end
    end
  end

endmodule

`default_nettype wire
