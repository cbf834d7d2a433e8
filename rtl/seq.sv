// seq: the start-up and lock sequencer, clocked by REF.
//
//   OFF -> BIAS (T_BIAS) -> RC_CAL (rc_cal's cold timing) -> SEARCH (band_search; MANUAL:
//   skipped, band MBAND) -> CLOSE (T_CLOSE: loop closed, modulator on) -> RECENTRE (only if
//   vtmon's CHI or CLO says VT is outside 0.45..0.75 V: one band toward the centre, then
//   T_RECENTRE) -> WAIT_LOCK (until lock_det's LOCK; time-out T_WAIT) -> LOCKED (spread on).
//   FAULT: the search found no band within reach of the target, or WAIT_LOCK timed out
//   without AUTO; the loop stays closed on the best band until a write.
//
// From LOCKED, with AUTO, back to SEARCH (spread off) only when a loss or a drift flag has
// lasted T_LOSS REF cycles, longer than 2 us. A loss is counted from LOCK's fall over the
// cycles in which lock_det is not `quiet` (a LATE flag or a bad count within the last 16
// cycles); the cycles of re-qualification (the clean run towards lock_det's 128) are not
// counted, and LOCK's return clears the count. So a disturbance (a 0.9-period phase step, a
// burst of LATE flags) shorter than T_LOSS is ridden out, while a loss whose LATE flags come
// and go (a small frequency error: clean runs shorter than 128 cycles between slips) still
// adds up to T_LOSS. A drift flag (vtmon HI or LO) must last T_LOSS cycles without a break.
// When a loss or a drift flag has lasted T_LOSS with HI or LO present, STATUS.DRIFT is set
// (with or without AUTO).
// A write to FREQ or SSC, or a CTRL write that changes SSC_EN, MANUAL, MBAND or MPOS
// (regs' cfg_wr), in any state from SEARCH on restarts the search (AUTO),
// or closes the loop on the new MBAND (MANUAL); without AUTO the new word is simply used.
// WAIT_LOCK's time-out returns to SEARCH with AUTO, to FAULT without.
// EN low: OFF from any state.
// While LOCKED, every T_RECAL REF cycles, rc_cal times the replica again and moves RCODE by
// one code toward the new best code.
//
// Cold-lock budget at these values (REF 10 ns): BIAS 0.4 us, RC_CAL about 0.6 us, SEARCH
// 5 x about 0.9 us, CLOSE 1.5 us, RECENTRE 1.5 us when needed, lock detection 1.3 us or more.

`timescale 1ns / 1ps
`default_nettype none

module seq #(
    parameter int T_BIAS     = 40,     // bias and VMID settle; the pump's reference loop
                                       // settles in 0.19 to 0.73 us over the corners (bench
                                       // detpump's pump_start_ns), before CLOSE first uses it
    parameter int T_CLOSE    = 150,    // acquisition after closing: ~3 loop time constants
    parameter int T_RECENTRE = 150,    // reacquisition after one band step
    parameter int T_WAIT     = 600,    // WAIT_LOCK time-out: 6 us (lock detection is 1.3 us)
    parameter int T_LOSS     = 256,    // 2.56 us: a loss or drift must last longer than 2 us
    parameter int T_RECAL    = 32768   // RC re-timing period while locked: 328 us
) (
    input  wire logic       clk,          // REF
    input  wire logic       rst_n,
    // configuration
    input  wire logic       en,
    input  wire logic       auto_en,
    input  wire logic       ssc_en,
    input  wire logic       manual,
    input  wire logic [3:0] mband,
    input  wire logic [1:0] mpos,
    input  wire logic       cfg_wr,
    // RC calibration
    output logic            rc_go,        // pulse: start a timing
    output logic            rc_track,     // with rc_go: 1 = one-code step, 0 = cold
    input  wire logic       rc_done,
    // band search
    output logic            srch_go,      // level: search runs while high
    input  wire logic       srch_done,
    input  wire logic       srch_err,
    input  wire logic [3:0] srch_band,
    input  wire logic [1:0] srch_pos,
    input  wire logic [3:0] srch_trial,   // the band under test
    // lock and monitors (synchronised to REF)
    input  wire logic       lock,
    input  wire logic       quiet,        // lock_det: no LATE or bad count for 16 cycles
    input  wire logic       vt_hi,
    input  wire logic       vt_lo,
    input  wire logic       vt_chi,
    input  wire logic       vt_clo,
    // to the analog and the DIV domain
    output logic [3:0]      state,
    output logic [3:0]      band,
    output logic [1:0]      pos,
    output logic            en_a,         // analog enable
    output logic            preset,       // VT held at VMID
    output logic            mod_on,       // modulator running (else P = 0, divide by 16)
    output logic            spread_on,
    output logic            ld_en,        // lock detection running
    output logic            set_drift     // pulse
);

  localparam logic [3:0] S_OFF = 4'd0, S_BIAS = 4'd1, S_RC_CAL = 4'd2, S_SEARCH = 4'd3,
                         S_CLOSE = 4'd4, S_RECENTRE = 4'd5, S_WAIT_LOCK = 4'd6,
                         S_LOCKED = 4'd7, S_FAULT = 4'd8;

  logic [9:0]  tmr;        // REF cycles in the state
  logic [8:0]  loss_cnt;   // cycles without LOCK and not quiet, since LOCK was last high
  logic [8:0]  drift_cnt;  // consecutive cycles with HI or LO, in LOCKED
  logic [14:0] recal_cnt;  // cycles to the next RC re-timing
  logic        restart;    // one cycle with srch_go low, to restart a running search
  logic        searching;
  logic        drifting;
  logic        persist;    // a loss or a drift flag has lasted T_LOSS cycles

  assign searching = (state == S_SEARCH);
  assign drifting  = vt_hi || vt_lo;
  assign srch_go   = searching && !restart;
  assign persist   = (loss_cnt == 9'(T_LOSS - 1) && !lock && !quiet)
                     || (drift_cnt == 9'(T_LOSS - 1) && drifting);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_OFF;
      tmr       <= '0;
      band      <= 4'd8;
      pos       <= 2'd1;
      loss_cnt  <= '0;
      drift_cnt <= '0;
      recal_cnt <= '0;
      restart   <= 1'b0;
      rc_go     <= 1'b0;
      rc_track  <= 1'b0;
      set_drift <= 1'b0;
    end else begin
      rc_go     <= 1'b0;
      set_drift <= 1'b0;
      restart   <= 1'b0;
      tmr       <= (tmr == 10'h3ff) ? tmr : tmr + 10'd1;
      if (!en) begin
        state <= S_OFF;
        tmr   <= '0;
      end else if (cfg_wr && state >= S_SEARCH && manual) begin
        state <= S_CLOSE;
        band  <= mband;
        pos   <= mpos;
        tmr   <= '0;
      end else if (cfg_wr && state >= S_SEARCH && auto_en) begin
        state   <= S_SEARCH;
        restart <= 1'b1;
        tmr     <= '0;
      end else begin
        case (state)
          S_OFF: begin
            state <= S_BIAS;
            tmr   <= '0;
          end
          S_BIAS: if (tmr == 10'(T_BIAS - 1)) begin
            state    <= S_RC_CAL;
            rc_go    <= 1'b1;
            rc_track <= 1'b0;
            tmr      <= '0;
          end
          S_RC_CAL: if (rc_done) begin
            tmr <= '0;
            if (manual) begin
              state <= S_CLOSE;
              band  <= mband;
              pos   <= mpos;
            end else begin
              state <= S_SEARCH;
            end
          end
          S_SEARCH: begin
            band <= srch_trial;
            if (srch_done) begin
              band  <= srch_band;
              pos   <= srch_pos;
              tmr   <= '0;
              state <= srch_err ? S_FAULT : S_CLOSE;
            end
          end
          S_CLOSE: if (tmr == 10'(T_CLOSE - 1)) begin
            tmr <= '0;
            if (!manual && vt_chi && !vt_clo && band != 4'd0) begin
              band  <= band - 4'd1;  // VT high: the target is above the band, go faster
              pos   <= 2'd0;         // the target now sits low in the faster band
              state <= S_RECENTRE;
            end else if (!manual && vt_clo && !vt_chi && band != 4'd15) begin
              band  <= band + 4'd1;  // VT low: go slower
              pos   <= 2'd3;
              state <= S_RECENTRE;
            end else begin
              state <= S_WAIT_LOCK;
            end
          end
          S_RECENTRE: if (tmr == 10'(T_RECENTRE - 1)) begin
            tmr   <= '0;
            state <= S_WAIT_LOCK;
          end
          S_WAIT_LOCK: begin
            if (lock) begin
              state     <= S_LOCKED;
              loss_cnt  <= '0;
              drift_cnt <= '0;
              recal_cnt <= '0;
            end else if (tmr == 10'(T_WAIT - 1)) begin
              tmr   <= '0;
              state <= auto_en ? S_SEARCH : S_FAULT;
            end
          end
          S_LOCKED: begin
            if (lock)                           loss_cnt <= '0;
            else if (!quiet && loss_cnt != 9'h1ff) loss_cnt <= loss_cnt + 9'd1;
            drift_cnt <= !drifting ? '0 : (drift_cnt == 9'h1ff ? drift_cnt : drift_cnt + 9'd1);
            recal_cnt <= recal_cnt + 15'd1;
            if (recal_cnt == 15'(T_RECAL - 1)) begin
              rc_go    <= 1'b1;
              rc_track <= 1'b1;
            end
            if (persist && drifting) set_drift <= 1'b1;
            if (persist && auto_en) begin
              state <= S_SEARCH;
              tmr   <= '0;
            end
          end
          S_FAULT: ;
          default: state <= S_OFF;
        endcase
      end
    end
  end

  assign en_a      = (state != S_OFF);
  assign preset    = (state == S_BIAS || state == S_RC_CAL || state == S_SEARCH);
  assign mod_on    = (state >= S_CLOSE);
  assign spread_on = (state == S_LOCKED) && ssc_en;
  assign ld_en     = (state == S_WAIT_LOCK || state == S_LOCKED || state == S_FAULT);

endmodule

`default_nettype wire
