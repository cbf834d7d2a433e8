// lock_det: lock and loss of lock, clocked by REF.
//
// Runs while `en` is high (seq's WAIT_LOCK, LOCKED, FAULT); low clears it. It keeps div_meter
// counting back to back (64 REF cycles a window; locked, DIV runs at REF, so 64 edges).
//   LOCK rises after N_CLEAN REF cycles in a row with no LATE flag (pmon: UP or DN still high
//   1.5 ns after its edge) and with every window finished in them, at least one, within
//   64 +- 1.
//   LOCK falls (and lol_inc pulses) on 4 LATE flags within the last 16 REF cycles, or on a
//   window off by 2 or more (or timed out).
// A loss only clears LOCK: whether it sends the sequencer back to SEARCH is seq's decision
// (only after it has lasted T_LOSS). `quiet` says the clean run has reached Q_QUIET cycles:
// the loop is re-qualifying rather than still disturbed; seq does not count those cycles
// as loss.

`timescale 1ns / 1ps
`default_nettype none

module lock_det #(
    parameter int N_CLEAN = 128,  // REF cycles with no LATE to declare lock
    parameter int N_LATE  = 4,    // LATE flags in 16 cycles that declare loss
    parameter int WIN     = 64,   // expected count of a window (div_meter's WIN)
    parameter int Q_QUIET = 16    // cycles of the clean run that make `quiet`
) (
    input  wire logic       clk,        // REF
    input  wire logic       rst_n,
    input  wire logic       en,
    input  wire logic       late,       // pmon LATE, synchronised to REF
    output logic            meter_start,
    input  wire logic       meter_done,
    input  wire logic [9:0] meter_count,
    input  wire logic       meter_timeout,
    output logic            lock,
    output logic            lol_inc,    // pulse on a loss
    output logic            quiet       // no LATE and no bad window in the last Q_QUIET cycles
);

  logic        running;     // a window is being counted for us
  logic [14:0] hist;        // LATE of the previous 15 cycles, newest in bit 0
  logic [4:0]  n_late;      // LATE flags among them
  logic [7:0]  clean;       // cycles in a row with no LATE and no bad window (saturating)
  logic        win_seen;    // a good window finished within the clean run
  logic        win_bad;     // a window finishing now, off by 2 or more
  logic [15:0] hist_next;
  logic        mdone;       // a window of ours finished

  assign mdone   = meter_done && running;
  assign win_bad = mdone && (meter_timeout || meter_count > 10'(WIN + 1)
                                  || meter_count < 10'(WIN - 1));
  assign hist_next = {hist, late};   // the last 16 cycles, this one included

  always_comb begin
    n_late = '0;
    for (int i = 0; i < 16; i++) n_late = n_late + {4'd0, hist_next[i]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running     <= 1'b0;
      meter_start <= 1'b0;
      hist        <= '0;
      clean       <= '0;
      win_seen    <= 1'b0;
      lock        <= 1'b0;
      lol_inc     <= 1'b0;
    end else begin
      meter_start <= 1'b0;
      lol_inc     <= 1'b0;
      if (!en) begin
        running  <= 1'b0;
        hist     <= '0;
        clean    <= '0;
        win_seen <= 1'b0;
        lock     <= 1'b0;
      end else begin
        hist <= hist_next[14:0];
        // windows back to back
        if (!running || mdone) begin
          meter_start <= 1'b1;
          running     <= 1'b1;
        end
        // the clean run
        if (late || win_bad) begin
          clean    <= '0;
          win_seen <= 1'b0;
        end else begin
          clean <= (clean == 8'hff) ? clean : clean + 8'd1;
          if (mdone) win_seen <= 1'b1;
        end
        // lock and loss
        if (!lock) begin
          if (!late && !win_bad && clean >= 8'(N_CLEAN - 1) && (win_seen || mdone)) begin
            lock <= 1'b1;
          end
        end else if (n_late >= 5'(N_LATE) || win_bad) begin
          lock    <= 1'b0;
          lol_inc <= 1'b1;
        end
      end
    end
  end

  assign quiet = en && clean >= 8'(Q_QUIET);

endmodule

`default_nettype wire
