// band_search: the ring's band by counting DIV against REF, clocked by REF.
//
// Runs while `go` is high (seq's SEARCH: VT preset to VMID, modulator held, divide by 16).
// Target: the spread's centre N_c = N (1 - d/2) (N without spreading), as a count of DIV
// edges in 64 REF cycles: 64 N_c / 16 = 4 N_c, kept here in 1/16 counts (tgt16 = 4 N_c x 16).
// The ring's frequency falls as B rises. Successive approximation over B, bit 3 first: a
// trial B | bit is kept when its count is at or above the target. The last kept trial is the
// final B (at or above the target) and the last refused one is B + 1 (below it), both
// measured; when no trial was kept, band 0 is measured as a fifth step. Between B and B + 1
// the search chooses by where each would lock: with d_hi = count(B) - target and
// d_lo = target - count(B + 1), B + 1 when 16 d_lo < SPLIT[B] (d_hi + d_lo), else B. SPLIT[B]
// (4 bits a boundary) is the target's place between the two counts, in 1/16 of the way from
// count(B + 1), below which the slower band locks with more of the ring's gain than the faster
// one: the ring's curve flattens at one end of the VT window by an amount that moves with the
// corner (above 0.6 V at ss_cold; below 0.5 V at ff_hot), and the band that reaches a carrier
// is a measure of the corner; 8 is the nearer band by count (rtl/trim_pkg.sv's SEARCH_SPLIT,
// from rtl/trim_table.py). When band 0 was measured as the fifth step (both counts below the
// target), the nearer of the two. Each step: SETTLE REF cycles for the ring and the divider to follow
// the new band, then one div_meter count (64 REF cycles, +-1 edge, about +-0.85% at /16).
//
// Outputs: band (the chosen one), pos (the target's place in it, from the leftover
// count: target - count(band) in counts, floor, + 2, clamped to 0..3: 0 when the target lies
// under the band's count at VMID by more than one count, 3 when above by one or more), and
// err when the nearer of the two measured bands misses the target by more than target / 32
// (3.1%: more than a reachable target can miss by, half a band step of 1.7% plus the count's
// 0.85%; no band reaches the target).
// A count that times out (DIV stopped) counts as 0.

`timescale 1ns / 1ps
`default_nettype none

module band_search #(
    parameter int SETTLE = 16,               // REF cycles after each band change before counting
    parameter logic [63:0] SPLIT = {16{4'd8}} // by boundary B/B+1 at bits 4B+3..4B (8: nearer)
) (
    input  wire logic        clk,         // REF
    input  wire logic        rst_n,
    input  wire logic        go,          // level: runs while high; low resets it
    input  wire logic [24:0] freq,        // N, 5.20
    input  wire logic [18:0] peak,        // the spread's depth d N, 5.20 (0 when off)
    output logic      [3:0]  trial,       // the band under test (the chosen one when done)
    output logic             meter_start, // pulse to div_meter
    input  wire logic        meter_done,
    input  wire logic [9:0]  meter_count,
    input  wire logic        meter_timeout,
    output logic             done,        // pulse
    output logic             err,         // with done
    output logic      [3:0]  band,        // with done
    output logic      [1:0]  pos          // with done
);

  typedef enum logic [2:0] {IDLE, SETTLE_S, MEAS, DECIDE, HALT} sstate_t;

  sstate_t     st;
  logic [4:0]  t;          // settle timer
  logic [1:0]  bit_i;      // bit under trial
  logic        fifth;      // measuring band 0 as the fifth step
  logic [3:0]  b;          // B so far
  logic [13:0] cnt_hi16;   // count of B (at or above target), 1/16 counts
  logic [13:0] cnt_lo16;   // count of B + 1 (below target)
  logic        have_hi, have_lo;
  logic [24:0] n_c;        // the spread's centre
  logic [13:0] tgt16;      // target in 1/16 counts: 4 N_c x 16 / 2^20 = N_c / 2^14
  logic [13:0] c16;        // this count in 1/16 counts
  logic [13:0] d_hi, d_lo; // distances of B and B + 1 from the target
  logic [3:0]  split_b;    // SPLIT at boundary B/B+1
  logic [17:0] lo16;       // 16 d_lo
  logic [18:0] gap_s;      // SPLIT[B] (d_hi + d_lo)
  logic        above;      // count(B) at or above the target (not band 0 as the fifth step)
  logic        pick_hi;
  logic [13:0] d_near;     // the nearer measured band's distance
  logic signed [15:0] left16;  // target - count(chosen), 1/16 counts
  logic signed [15:0] left_cnt;

  assign n_c   = freq - 25'(peak >> 1);
  assign tgt16 = 14'(n_c >> 14);
  assign c16   = meter_timeout ? 14'd0 : {meter_count, 4'd0};

  // distances (used once both exist; a missing side loses)
  assign d_hi    = (cnt_hi16 >= tgt16) ? cnt_hi16 - tgt16 : tgt16 - cnt_hi16;
  assign d_lo    = (cnt_lo16 >= tgt16) ? cnt_lo16 - tgt16 : tgt16 - cnt_lo16;
  assign split_b = SPLIT[4*b +: 4];
  assign lo16    = {d_lo, 4'd0};
  assign gap_s   = 19'(split_b) * (19'(d_hi) + 19'(d_lo));
  assign above   = cnt_hi16 >= tgt16;
  assign pick_hi = have_hi && (!have_lo || (above ? 19'(lo16) >= gap_s : d_hi <= d_lo));
  assign d_near  = (have_lo && d_lo < d_hi) ? d_lo : d_hi;
  assign left16  = $signed({2'b00, tgt16}) - $signed({2'b00, pick_hi ? cnt_hi16 : cnt_lo16});
  assign left_cnt = left16 >>> 4;  // floor, in counts

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st          <= IDLE;
      t           <= '0;
      bit_i       <= 2'd3;
      fifth       <= 1'b0;
      b           <= 4'd0;
      trial       <= 4'd8;
      cnt_hi16    <= '0;
      cnt_lo16    <= '0;
      have_hi     <= 1'b0;
      have_lo     <= 1'b0;
      meter_start <= 1'b0;
      done        <= 1'b0;
      err         <= 1'b0;
      band        <= 4'd8;
      pos         <= 2'd1;
    end else begin
      meter_start <= 1'b0;
      done        <= 1'b0;
      err         <= 1'b0;
      if (!go) begin
        st <= IDLE;
      end else begin
        case (st)
          IDLE: begin
            st      <= SETTLE_S;
            t       <= '0;
            bit_i   <= 2'd3;
            fifth   <= 1'b0;
            b       <= 4'd0;
            trial   <= 4'b1000;
            have_hi <= 1'b0;
            have_lo <= 1'b0;
          end
          SETTLE_S: begin
            t <= t + 5'd1;
            if (t == 5'(SETTLE - 1)) begin
              meter_start <= 1'b1;
              st          <= MEAS;
            end
          end
          MEAS: if (meter_done) begin
            t <= '0;
            if (fifth) begin
              // band 0: the fastest; at or above the target or not, it is B
              cnt_hi16 <= c16;
              have_hi  <= 1'b1;
              st       <= DECIDE;
            end else begin
              if (c16 >= tgt16) begin
                b        <= trial;
                cnt_hi16 <= c16;
                have_hi  <= 1'b1;
              end else begin
                cnt_lo16 <= c16;
                have_lo  <= 1'b1;
              end
              if (bit_i == 2'd0) begin
                if (c16 >= tgt16 || have_hi) begin
                  st <= DECIDE;
                end else begin
                  fifth <= 1'b1;
                  b     <= 4'd0;
                  trial <= 4'd0;
                  st    <= SETTLE_S;
                end
              end else begin
                bit_i <= bit_i - 2'd1;
                trial <= ((c16 >= tgt16) ? trial : b) | (4'd1 << (bit_i - 2'd1));
                st    <= SETTLE_S;
              end
            end
          end
          DECIDE: begin
            band  <= pick_hi ? b : b + 4'd1;
            trial <= pick_hi ? b : b + 4'd1;
            if (left_cnt < -16'sd2)      pos <= 2'd0;
            else if (left_cnt > 16'sd1)  pos <= 2'd3;
            else                         pos <= 2'(left_cnt + 16'sd2);
            err  <= d_near > (tgt16 >> 5);
            done <= 1'b1;
            st   <= HALT;
          end
          HALT: ;  // stays until go falls
          default: st <= IDLE;
        endcase
      end
    end
  end

endmodule

`default_nettype wire
