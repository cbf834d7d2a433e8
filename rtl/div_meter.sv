// div_meter: counts DIV edges over 64 REF cycles, for band_search and lock_det.
//
// DIV side: a free-running 10-bit counter of DIV edges. A snapshot of it crosses to REF by
// a toggle handshake: REF toggles `req`; the DIV side sees the toggle through a two-flop
// synchroniser, copies the counter into `snap` and echoes the toggle; REF sees the echo
// (`ack`) through a two-flop synchroniser and then reads `snap`, which stays unchanged until
// REF's next toggle. REF takes snapshot A, toggles again exactly WIN REF cycles after A's
// toggle, takes snapshot B, and gives count = B - A (mod 1024). Both snapshots see the same
// synchroniser latency, so the count is the number of DIV edges in WIN REF periods, to one
// edge.
//
// `start` (re)starts a measurement from any state: an unfinished one is dropped. A snapshot
// that is not back within TO REF cycles ends the measurement with `timeout` (count 0): DIV
// stopped or too slow. A snapshot still pending from an earlier measurement is waited for
// first (within the same TO), so a late echo is never read as a new one.

`timescale 1ns / 1ps
`default_nettype none

module div_meter #(
    parameter int WIN = 64,  // REF cycles a count (the plan's 64: +-0.85% at the search's /16)
    parameter int TO  = 32   // REF cycles a snapshot may take (about 6 in normal running)
) (
    input  wire logic       ref_clk,
    input  wire logic       ref_rst_n,
    input  wire logic       start,      // pulse, REF domain
    output logic            done,       // pulse: count (or timeout) valid this cycle
    output logic      [9:0] count,      // DIV edges in WIN REF cycles
    output logic            timeout,    // with done: a snapshot did not come back
    input  wire logic       div_clk,
    input  wire logic       div_rst_n
);

  typedef enum logic [1:0] {IDLE, A_WAIT, WINDOW, B_WAIT} mstate_t;

  // REF side
  mstate_t     st;
  logic        req;       // snapshot request toggle
  logic        ack_s;     // echo, synchronised to REF
  logic        pending;   // a snapshot is on its way
  logic        issued;    // A has been requested in this measurement
  logic [6:0]  t;         // REF cycles since A's request (or since start while waiting)
  logic [9:0]  snap_a;

  // DIV side
  logic [9:0]  cnt;       // DIV edges, free running
  logic        req_s;
  logic        seen;      // last request acted on: its value is the echo
  logic [9:0]  snap;      // counter at the request; stable while REF reads it

  assign pending = req ^ ack_s;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      st      <= IDLE;
      req     <= 1'b0;
      issued  <= 1'b0;
      t       <= '0;
      snap_a  <= '0;
      done    <= 1'b0;
      count   <= '0;
      timeout <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        st      <= A_WAIT;
        issued  <= 1'b0;
        t       <= '0;
        timeout <= 1'b0;
      end else begin
        case (st)
          IDLE: ;
          A_WAIT: begin
            if (!issued) begin
              // wait out an echo owed to an earlier measurement, then request A
              if (!pending) begin
                req    <= ~req;
                issued <= 1'b1;
                t      <= 7'd1;
              end else if (t == 7'(TO - 1)) begin
                st      <= IDLE;
                done    <= 1'b1;
                count   <= '0;
                timeout <= 1'b1;
              end else begin
                t <= t + 7'd1;
              end
            end else begin
              t <= t + 7'd1;
              if (!pending) begin
                snap_a <= snap;
                st     <= WINDOW;
              end else if (t == 7'(TO)) begin
                st      <= IDLE;
                done    <= 1'b1;
                count   <= '0;
                timeout <= 1'b1;
              end
            end
          end
          WINDOW: begin
            // A was requested when t went to 1; B is requested WIN cycles later
            if (t == 7'(WIN)) begin
              req <= ~req;
              t   <= '0;
              st  <= B_WAIT;
            end else begin
              t <= t + 7'd1;
            end
          end
          B_WAIT: begin
            t <= t + 7'd1;
            if (!pending) begin
              st    <= IDLE;
              done  <= 1'b1;
              count <= snap - snap_a;
            end else if (t == 7'(TO)) begin
              st      <= IDLE;
              done    <= 1'b1;
              count   <= '0;
              timeout <= 1'b1;
            end
          end
          default: st <= IDLE;
        endcase
      end
    end
  end

  sync2 #(.W(1)) u_ack_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(seen), .q(ack_s));
  sync2 #(.W(1)) u_req_sync (.clk(div_clk), .rst_n(div_rst_n), .d(req), .q(req_s));

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      cnt  <= '0;
      seen <= 1'b0;
      snap <= '0;
    end else begin
      cnt <= cnt + 10'd1;
      if (req_s != seen) begin
        snap <= cnt;
        seen <= req_s;
      end
    end
  end

endmodule

`default_nettype wire
