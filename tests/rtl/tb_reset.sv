// Icarus bench of rtl/sculpt_logic.sv's reset. Run by bench/rtl.py (iverilog -g2012, vvp).
//
// Fails on any X or Z at any output from the moment the power-on reset is asserted: every
// flop that drives an output, directly or through logic, must take a value from rst_n
// alone (asynchronously, before any clock edge). Phases:
//   1. rst_n falls at 1 ns, before the first clock edge: outputs checked at 2 ns, and their
//      reset values (EN, PRESET, LOCK, P, state 0; RCODE 1000);
//   2. REF (100 MHz) and DIV (185 MHz, the search's /16 rate) running in reset: checked at
//      every falling REF edge;
//   3. released, an APB write of CTRL = EN | AUTO | SSC_EN, the monitors' inputs from an
//      LFSR, 12 us: checked at every falling REF edge;
//   4. rst_n falls again between clock edges: outputs and reset values 1 ns later.
// Prints one line a check ("ok   NAME: detail" or "FAIL NAME: detail"), then
// "checks = N" and "failures = N".

`timescale 1ns / 1ps

module tb_reset;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:2]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic        rc_trip = 1'b0, vt_hi = 1'b0, vt_lo = 1'b0, vt_chi = 1'b0, vt_clo = 1'b0;
  logic        late = 1'b0;

  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  p, band, trim, rcode, state;
  logic [2:0]  dly;
  logic        preset, en, rc_en, rc_start, lock, drift, err;

  sculpt_logic dut (
      .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n),
      .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
      .prdata(prdata), .pready(pready), .pslverr(pslverr),
      .rc_trip(rc_trip), .vt_hi(vt_hi), .vt_lo(vt_lo), .vt_chi(vt_chi), .vt_clo(vt_clo),
      .late(late),
      .p(p), .band(band), .trim(trim), .rcode(rcode), .dly(dly), .preset(preset), .en(en),
      .rc_en(rc_en), .rc_start(rc_start), .lock(lock), .drift(drift), .err(err),
      .state(state)
  );

  wire [70:0] outs = {prdata, pready, pslverr, p, band, trim, rcode, dly, preset, en, rc_en,
                      rc_start, lock, drift, err, state};

  int checks = 0;
  int failures = 0;
  int bad_edges = 0;
  int edges = 0;
  logic [70:0] first_bad;

  task automatic report(input bit pass, input string name, input string detail);
    checks++;
    if (!pass) failures++;
    $display("%s %s: %s", pass ? "ok  " : "FAIL", name, detail);
  endtask

  task automatic reset_values(input string name);
    report(!$isunknown(outs) && !en && !preset && !lock && p == 4'd0 && state == 4'd0
           && rcode == 4'd8 && !rc_en && !rc_start,
           name, $sformatf("outputs %b", outs));
  endtask

  // counts X or Z at the outputs at each falling REF edge while `watch` is set
  bit watch = 1'b0;
  always @(negedge ref_clk) begin
    if (watch) begin
      edges++;
      if ($isunknown(outs)) begin
        if (bad_edges == 0) first_bad = outs;
        bad_edges++;
      end
    end
  end

  task automatic watch_report(input string name);
    string detail;
    if (bad_edges == 0) detail = $sformatf("%0d falling REF edges, no X or Z", edges);
    else detail = $sformatf("%0d of %0d edges with X or Z, first %b", bad_edges, edges,
                            first_bad);
    report(bad_edges == 0 && edges > 0, name, detail);
    bad_edges = 0;
    edges = 0;
  endtask

  always #5 ref_clk = ~ref_clk;
  always #2.7 div_clk = ~div_clk;

  // monitors' inputs from a 16-bit LFSR, changed between clock edges
  logic [15:0] lfsr = 16'hace1;
  bit stir = 1'b0;
  always #3.1 if (stir) begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    {rc_trip, vt_hi, vt_lo, vt_chi, vt_clo, late} = lfsr[5:0];
  end

  task automatic apb_write(input logic [7:2] a, input logic [31:0] d);
    @(negedge ref_clk);
    psel = 1'b1; pwrite = 1'b1; paddr = a; pwdata = d; penable = 1'b0;
    @(negedge ref_clk);
    penable = 1'b1;
    @(negedge ref_clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 reset_values("reset before any clock edge");
    watch = 1'b1;
    #200;
    watch_report("clocks running in reset");
    @(negedge ref_clk) rst_n = 1'b1;
    #2000;
    watch_report("released, idle");
    apb_write(6'h00, 32'h7);
    stir = 1'b1;
    #12000;
    watch_report("running, monitors stirred");
    report(state != 4'd0 && en, "running after the write",
           $sformatf("state %0d, EN %b", state, en));
    stir = 1'b0;
    watch = 1'b0;
    #0.4 rst_n = 1'b0;
    #1 reset_values("reset asserted between edges");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
