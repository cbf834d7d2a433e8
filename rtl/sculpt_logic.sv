// sculpt_logic: the PLL's control logic, the top that the flow takes.
//
// Two clocks: REF (100 MHz) and DIV (the divider's output: 16 + P ring periods; near REF when
// locked, up to the ring's top band over 16 during the search). One power-on reset, rst_n,
// asserted asynchronously and released in each domain through rst_sync.
//
//   REF: regs (APB), seq, rc_cal, band_search, lock_det, cp_trim, ssc_calc, div_meter's
//        REF side, the monitors' synchroniser
//   DIV: mash2, tri_gen, div_meter's DIV side, cdc_cfg's DIV side
//
// Crossings (rtl/README.md lists each): the configuration (N, the modulator's on/off, the
// spread's on/off, HALF, q, r) through cdc_cfg's toggle handshake; DIV counts through
// div_meter's handshake; the monitors' flags (rccal TRIP, vtmon HI LO CHI CLO, pmon LATE)
// through two-flop synchronisers into REF (TRIP also through two flops on REF's falling
// edge, for rc_cal's half-cycle timing); each domain's reset release through its own
// rst_sync. No other signal crosses.

`timescale 1ns / 1ps
`default_nettype none

module sculpt_logic (
    input  wire logic        ref_clk,
    input  wire logic        div_clk,
    input  wire logic        rst_n,     // power-on reset, active low
    // APB, clocked by REF
    input  wire logic        psel,
    input  wire logic        penable,
    input  wire logic        pwrite,
    input  wire logic [7:2]  paddr,     // word address (PADDR[1:0] not decoded)
    input  wire logic [31:0] pwdata,
    output logic      [31:0] prdata,
    output logic             pready,
    output logic             pslverr,
    // monitors (asynchronous to REF)
    input  wire logic        rc_trip,   // rccal TRIP
    input  wire logic        vt_hi,     // vtmon HI: VT above 0.83 V
    input  wire logic        vt_lo,     // vtmon LO: VT below 0.37 V
    input  wire logic        vt_chi,    // vtmon CHI: VT above 0.75 V
    input  wire logic        vt_clo,    // vtmon CLO: VT below 0.45 V
    input  wire logic        late,      // pmon LATE
    // to the analog
    output logic      [3:0]  p,         // ratio word, DIV domain (to p_latch)
    output logic      [3:0]  band,      // B
    output logic      [3:0]  trim,      // TRIM
    output logic      [3:0]  rcode,     // RCODE
    output logic      [2:0]  dly,       // DLY
    output logic             preset,    // PRESET
    output logic             en,        // analog enable
    output logic             rc_en,     // rccal EN
    output logic             rc_start,  // rccal START
    // status
    output logic             lock,
    output logic             drift,
    output logic             err,
    output logic      [3:0]  state
);

  // resets
  logic ref_rst_n, div_rst_n;
  rst_sync u_ref_rst (.clk(ref_clk), .rst_n_in(rst_n), .rst_n_out(ref_rst_n));
  rst_sync u_div_rst (.clk(div_clk), .rst_n_in(rst_n), .rst_n_out(div_rst_n));

  // monitors into REF
  logic trip_s, hi_s, lo_s, chi_s, clo_s, late_s;
  sync2 #(.W(6)) u_mon_sync (
      .clk(ref_clk), .rst_n(ref_rst_n),
      .d({rc_trip, vt_hi, vt_lo, vt_chi, vt_clo, late}),
      .q({trip_s, hi_s, lo_s, chi_s, clo_s, late_s})
  );

  // rccal TRIP also on REF's falling edges: rc_cal times the trip to half a REF cycle
  logic trip_nm, trip_ns;
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      trip_nm <= 1'b0;
      trip_ns <= 1'b0;
    end else begin
      trip_nm <= rc_trip;  // first stage: may go metastable, resolved within a clock period
      trip_ns <= trip_nm;
    end
  end

  // configuration
  logic         cfg_en, cfg_auto, cfg_ssc, cfg_manual, cfg_wr;
  logic [3:0]   cfg_mband;
  logic [1:0]   cfg_mpos;
  logic [24:0]  freq;
  logic [9:0]   depth;
  logic [10:0]  half;
  logic [255:0] trim_tab;
  logic         drift_st, err_any;

  // sequencer and helpers
  logic         rc_go, rc_track, rc_done, rc_err;
  logic         srch_go, srch_done, srch_err;
  logic [3:0]   srch_band, srch_trial;
  logic [1:0]   srch_pos, pos;
  logic         ld_en, lol_inc, set_drift, quiet;
  logic         en_a, preset_a, mod_on, spread_on;
  logic [3:0]   seq_band;

  // counts
  logic         srch_mstart, ld_mstart, m_done, m_timeout;
  logic [9:0]   m_count;

  // spread
  logic [18:0]  peak;      // d N = (N x DEPTH) >> 16, 5.20
  logic [18:0]  ssc_q;
  logic [10:0]  ssc_r;
  logic         ssc_valid;

  regs u_regs (
      .clk(ref_clk), .rst_n(ref_rst_n),
      .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
      .prdata(prdata), .pready(pready), .pslverr(pslverr),
      .lock(lock), .state(state), .band(band), .rcode(rcode), .trim(trim),
      .set_drift(set_drift), .set_rc_err(rc_done && rc_err),
      .set_band_err(srch_done && srch_err), .lol_inc(lol_inc),
      .en(cfg_en), .auto_en(cfg_auto), .ssc_en(cfg_ssc), .manual(cfg_manual),
      .mband(cfg_mband), .mpos(cfg_mpos), .freq(freq), .depth(depth), .half(half),
      .dly(dly), .trim_tab(trim_tab), .cfg_wr(cfg_wr), .drift(drift_st), .err_any(err_any)
  );

  assign peak = 19'((35'(freq) * 35'(depth)) >> 16);

  seq u_seq (
      .clk(ref_clk), .rst_n(ref_rst_n),
      .en(cfg_en), .auto_en(cfg_auto), .ssc_en(cfg_ssc), .manual(cfg_manual),
      .mband(cfg_mband), .mpos(cfg_mpos), .cfg_wr(cfg_wr),
      .rc_go(rc_go), .rc_track(rc_track), .rc_done(rc_done),
      .srch_go(srch_go), .srch_done(srch_done), .srch_err(srch_err),
      .srch_band(srch_band), .srch_pos(srch_pos), .srch_trial(srch_trial),
      .lock(lock), .quiet(quiet), .vt_hi(hi_s), .vt_lo(lo_s), .vt_chi(chi_s), .vt_clo(clo_s),
      .state(state), .band(seq_band), .pos(pos), .en_a(en_a), .preset(preset_a),
      .mod_on(mod_on), .spread_on(spread_on), .ld_en(ld_en), .set_drift(set_drift)
  );

  rc_cal u_rc_cal (
      .clk(ref_clk), .rst_n(ref_rst_n), .enable(en_a), .go(rc_go), .track(rc_track),
      .trip(trip_s), .trip_n(trip_ns), .rc_en(rc_en), .rc_start(rc_start), .rcode(rcode),
      .done(rc_done), .err(rc_err)
  );

  band_search #(.SPLIT(trim_pkg::SEARCH_SPLIT)) u_band_search (
      .clk(ref_clk), .rst_n(ref_rst_n), .go(srch_go), .freq(freq),
      .peak(cfg_ssc ? peak : 19'd0), .trial(srch_trial), .meter_start(srch_mstart),
      .meter_done(m_done), .meter_count(m_count), .meter_timeout(m_timeout),
      .done(srch_done), .err(srch_err), .band(srch_band), .pos(srch_pos)
  );

  lock_det u_lock_det (
      .clk(ref_clk), .rst_n(ref_rst_n), .en(ld_en), .late(late_s),
      .meter_start(ld_mstart), .meter_done(m_done), .meter_count(m_count),
      .meter_timeout(m_timeout), .lock(lock), .lol_inc(lol_inc), .quiet(quiet)
  );

  // band_search runs only in SEARCH and lock_det only from WAIT_LOCK on: one owner at a time
  div_meter u_div_meter (
      .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .start(srch_mstart || ld_mstart),
      .done(m_done), .count(m_count), .timeout(m_timeout),
      .div_clk(div_clk), .div_rst_n(div_rst_n)
  );

  cp_trim u_cp_trim (
      .clk(ref_clk), .rst_n(ref_rst_n), .band(seq_band), .pos(pos), .tab(trim_tab),
      .trim(trim)
  );

  ssc_calc u_ssc_calc (
      .clk(ref_clk), .rst_n(ref_rst_n), .peak(peak), .half(half),
      .q(ssc_q), .r(ssc_r), .valid(ssc_valid)
  );

  // outputs to the analog from flops (no decode glitches)
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      band   <= 4'd8;
      en     <= 1'b0;
      preset <= 1'b0;
      drift  <= 1'b0;
      err    <= 1'b0;
    end else begin
      band   <= seq_band;
      en     <= en_a;
      preset <= preset_a;
      drift  <= drift_st;
      err    <= err_any;
    end
  end

  // REF -> DIV: the configuration bundle
  localparam int CW = 25 + 1 + 1 + 11 + 19 + 11;
  logic [CW-1:0] cfg_ref, cfg_div;
  logic          cfg_load;
  logic [24:0]   d_freq;
  logic          d_mod_on, d_run;
  logic [10:0]   d_half;
  logic [18:0]   d_q;
  logic [10:0]   d_r;
  logic [24:0]   spread_off;

  assign cfg_ref = {freq, mod_on, spread_on && ssc_valid, half, ssc_q, ssc_r};

  cdc_cfg #(.W(CW)) u_cdc_cfg (
      .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .d(cfg_ref),
      .div_clk(div_clk), .div_rst_n(div_rst_n), .q(cfg_div), .load(cfg_load)
  );

  assign {d_freq, d_mod_on, d_run, d_half, d_q, d_r} = cfg_div;

  tri_gen u_tri_gen (
      .div(div_clk), .rst_n(div_rst_n), .run(d_run), .load(cfg_load),
      .half(d_half), .q(d_q), .r(d_r), .off(spread_off)
  );

  mash2 u_mash2 (
      .div(div_clk), .rst_n(div_rst_n), .hold(!d_mod_on), .freq(d_freq),
      .spread_off(spread_off), .p(p)
  );

endmodule

`default_nettype wire
