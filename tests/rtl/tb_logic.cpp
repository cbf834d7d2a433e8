// Verilator bench of the whole logic, rtl/sculpt_logic.sv, closed around a behavioural model
// of the analog at tt. Built and run by bench/rtl.py.
//
// Each check prints one line, "ok   NAME: detail" or "FAIL NAME: detail"; the run ends with
// "checks = N" and "failures = N". The exit code is 0 when the run completes (failures are
// counted, not signalled by the exit code), non-zero if the run itself breaks.
//
// The model (struct Analog), time-stepped at 50 ps with every edge placed at its own time:
//   ring     f(B, VT) = s (fc(B) + Kv(B) (VT - 0.6 V)), fc and Kv geometric in B between
//            band 0 (3.720 GHz, 684 MHz/V) and band 15 (2.210 GHz, 250 MHz/V): bench osc's
//            tt schematic figures (notes/ring-status.md); s = 1 unless a case drifts it.
//            VT is held within the pump's 0.25..0.95 V. The ring runs only with EN.
//   divider  16 + P ring periods a DIV period, P read after the DIV edge that starts it.
//   detector ideal three-state PFD (REF sets UP, DIV sets DN, both reset); pump
//            Icp = 125 uA x 2^((TRIM - 7.5) / 15) (cp_core); PRESET holds VT and C1 at 0.6 V.
//   filter   R1 9 kOhm in series with C1 = (9 + 2 RCODE) x 1.2 pF x c_scale, C2 1 pF (lpf).
//   pmon     LATE = the detector pulse that started last was still high 1.5 ns after its
//            start; updated 1.5 ns after each pulse starts.
//   vtmon    HI, LO, CHI, CLO = VT above 0.83, below 0.37, above 0.75, below 0.45 V,
//            clocked by REF.
//   rccal    TRIP rises 275.68 ns x rc_scale after START (the drawn replica at code 1000 at
//            tt, bench monitors, schematic: 1.0211 x the filter's R1 C1 of 270 ns; rc_scale
//            is R C against nominal), falls with START.
// A case can override any monitor, drift the ring, stop it, or drive DIV from a fixed
// frequency instead of the ring.
// The search's split by band boundary (rtl/trim_pkg.sv's SEARCH_SPLIT, which the logic is
// built with) comes from the environment, SEARCH_SPLIT (16 hex digits; bench/rtl.py reads it
// from the package): the cases' expected bands follow band_search's rule with it.

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "Vsculpt_logic.h"
#include "verilated.h"

namespace {

constexpr double T_TRIP = 275.68e-9;  // rccal's trip at code 1000, tt (drawn cell)

int checks = 0;
int failures = 0;

void check(bool pass, const std::string& name, const std::string& detail) {
  ++checks;
  if (!pass) ++failures;
  std::printf("%s %s: %s\n", pass ? "ok  " : "FAIL", name.c_str(), detail.c_str());
  std::fflush(stdout);
}

std::string fmt(const char* f, double a = 0, double b = 0, double c = 0, double d = 0) {
  char buf[512];
  std::snprintf(buf, sizeof buf, f, a, b, c, d);
  return buf;
}

// register map (rtl/regs.sv), word addresses
constexpr uint32_t A_CTRL = 0x0, A_FREQ = 0x1, A_SSC = 0x2, A_DLY = 0x3, A_STATUS = 0x4;
constexpr uint32_t A_TRIM0 = 0x8;
constexpr uint32_t CTRL_EN = 1, CTRL_AUTO = 2, CTRL_SSC = 4, CTRL_MANUAL = 8;
// states (rtl/seq.sv)
enum { S_OFF, S_BIAS, S_RC_CAL, S_SEARCH, S_CLOSE, S_RECENTRE, S_WAIT_LOCK, S_LOCKED,
       S_FAULT };
const char* kStateName[] = {"OFF", "BIAS", "RC_CAL", "SEARCH", "CLOSE", "RECENTRE",
                            "WAIT_LOCK", "LOCKED", "FAULT"};

constexpr uint32_t N_MIN = 28u << 20;     // 28.0
constexpr uint32_t N_MAX = 31352422u;     // floor(29.9 x 2^20)
constexpr uint32_t DEPTH = 328;           // 0.5005%

uint32_t word_of(double n) { return static_cast<uint32_t>(std::llround(n * (1u << 20))); }

constexpr double T_REF = 10e-9;
constexpr double DT = 50e-12;
constexpr double INF = 1e30;

struct Ring {
  static constexpr double fc0 = 3.720e9, fc15 = 2.210e9, kv0 = 0.684e9, kv15 = 0.250e9;
  double scale = 1.0;
  double fc_[16], kv_[16];  // by band
  Ring() {
    for (int b = 0; b < 16; ++b) {
      fc_[b] = fc0 * std::pow(fc15 / fc0, b / 15.0);
      kv_[b] = kv0 * std::pow(kv15 / kv0, b / 15.0);
    }
  }
  double f(int b, double vt) const { return scale * (fc_[b] + kv_[b] * (vt - 0.6)); }
};

// pump current by TRIM (cp_core): 125 uA x 2^((TRIM - 7.5) / 15)
struct Pump {
  double icp[16];
  Pump() { for (int t = 0; t < 16; ++t) icp[t] = 125e-6 * std::pow(2.0, (t - 7.5) / 15.0); }
};
const Pump kPump;

// override of a monitor flag: -1 follows the model, 0 or 1 forces it
struct Force {
  int late = -1, hi = -1, lo = -1, chi = -1, clo = -1, trip = -1;
};

struct Bench {
  std::unique_ptr<VerilatedContext> ctx;
  std::unique_ptr<Vsculpt_logic> m;
  Ring ring;
  Force force;
  double t = 0;
  // analog state
  double vt = 0.6, vc1 = 0.6;
  double phi = 0;             // ring phase, cycles
  double phi_div = 16;        // ring phase of the next DIV edge
  bool up = false, dn = false;
  int pulse_id = 0;
  double t_pmon = INF;        // pmon decision time for pulse pmon_id
  int pmon_id = -1;
  bool late = false;
  double t_ref = T_REF;       // next REF rising edge
  double t_ref_fall = INF;
  double t_div_fall = INF;
  double t_trip = INF;
  bool trip = false;
  bool rc_start_prev = false;
  double rc_scale = 1.0, c_scale = 1.0;
  bool rc_never = false;
  bool ring_dead = false;
  double div_fixed_hz = 0;    // > 0: DIV from a fixed source, not the ring
  double t_div_fixed = INF;
  // APB driver
  struct Op { bool wr; uint32_t addr, data; uint32_t rdata = 0; bool err = false; int phase = 0; };
  Op* op = nullptr;
  // records
  int last_state = -1;
  std::vector<std::pair<double, int>> states;   // (time, state) on each change
  std::vector<double> div_times;                // when recording
  bool rec_div = false;
  std::vector<int> p_seq;                       // P at each DIV edge, when recording
  double ring_f_sum = 0, ring_f_time = 0;       // for the mean ring frequency

  Bench() : ctx(new VerilatedContext), m(new Vsculpt_logic{ctx.get()}) {
    m->ref_clk = 0; m->div_clk = 0; m->rst_n = 0;
    m->psel = 0; m->penable = 0; m->pwrite = 0; m->paddr = 0; m->pwdata = 0;
    m->rc_trip = 0; m->vt_hi = 0; m->vt_lo = 0; m->vt_chi = 0; m->vt_clo = 0; m->late = 0;
    m->eval();
  }

  double icp() const { return kPump.icp[m->trim & 15]; }
  double c1() const { return (9 + 2 * m->rcode) * 1.2e-12 * c_scale; }
  double fring() const { return ring.f(m->band, vt); }

  // the analog over h seconds with the present pump state
  void integrate(double h) {
    if (h <= 0) return;
    const bool running = m->en && !ring_dead;
    const double f = fring();  // the ring runs at the start's frequency over h (as step() placed
                               // the next DIV edge)
    if (m->preset || !m->en) {
      vt = 0.6; vc1 = 0.6;
    } else {
      const double i = icp() * ((up ? 1 : 0) - (dn ? 1 : 0));
      const double r1 = 9e3, c2 = 1e-12, cc1 = c1();
      const int n = std::max(1, static_cast<int>(std::ceil(h / 25e-12)));
      const double hh = h / n;
      for (int k = 0; k < n; ++k) {
        const double ir = (vt - vc1) / r1;
        vc1 += hh * ir / cc1;
        vt += hh * (i - ir) / c2;
      }
      vt = std::min(0.95, std::max(0.25, vt));
    }
    if (running) {
      phi += f * h;
      ring_f_sum += f * h;
      ring_f_time += h;
    }
  }

  void set_inputs() {
    ctx->time(static_cast<uint64_t>(t * 1e12));  // ps
    m->late = force.late >= 0 ? force.late : late;
    m->rc_trip = force.trip >= 0 ? force.trip : trip;
  }

  void ref_rise() {
    // vtmon is clocked by REF: its flags change just after the edge
    m->ref_clk = 1;
    set_inputs();
    m->eval();
    m->vt_hi = force.hi >= 0 ? force.hi : vt > 0.83;
    m->vt_lo = force.lo >= 0 ? force.lo : vt < 0.37;
    m->vt_chi = force.chi >= 0 ? force.chi : vt > 0.75;
    m->vt_clo = force.clo >= 0 ? force.clo : vt < 0.45;
    // detector
    if (m->en) {
      if (dn) { dn = false; } else { up = true; start_pulse(); }
    }
    // rccal replica
    if (m->rc_start && !rc_start_prev) t_trip = rc_never ? INF : t + T_TRIP * rc_scale;
    if (!m->rc_start || !m->rc_en) { trip = false; if (!m->rc_start) t_trip = INF; }
    rc_start_prev = m->rc_start;
    if (m->state != last_state) { states.push_back({t, m->state}); last_state = m->state; }
    t_ref_fall = t + T_REF / 2;
  }

  void start_pulse() { ++pulse_id; pmon_id = pulse_id; t_pmon = t + 1.5e-9; }

  void ref_fall() {
    m->ref_clk = 0;
    apb_step();
    set_inputs();
    m->eval();
    if (op && op->phase == 2) {  // access phase: PSLVERR and PRDATA are valid now
      op->err = m->pslverr;
      op->rdata = m->prdata;
    }
  }

  void div_rise() {
    m->div_clk = 1;
    set_inputs();
    m->eval();
    if (rec_div) { div_times.push_back(t); p_seq.push_back(m->p); }
    if (div_fixed_hz <= 0) phi_div += 16 + m->p;
    if (m->en) {
      if (up) { up = false; } else { dn = true; start_pulse(); }
    }
    t_div_fall = t + 1.5e-9;
  }

  void div_fall() { m->div_clk = 0; set_inputs(); m->eval(); }

  // one time step: the events in (t, t + DT] in time order
  void step() {
    const double t_end = t + DT;
    while (true) {
      // the next event
      double te = t_end;
      int ev = 0;
      auto cand = [&](double tc, int e) { if (tc <= te && tc > t - 1e-18 && (ev == 0 || tc < te)) { te = tc; ev = e; } };
      cand(t_ref, 1);
      cand(t_ref_fall, 2);
      cand(t_div_fall, 4);
      cand(t_pmon, 5);
      cand(t_trip, 6);
      const bool running = m->en && !ring_dead;
      if (div_fixed_hz > 0) {
        if (m->en) cand(t_div_fixed, 3);
      } else if (running) {
        const double f = fring();
        const double tdiv = t + std::max(0.0, phi_div - phi) / f;
        cand(tdiv, 3);
      }
      integrate(te - t);
      t = te;
      if (ev == 0) break;
      switch (ev) {
        case 1: t_ref += T_REF; ref_rise(); break;
        case 2: t_ref_fall = INF; ref_fall(); break;
        case 3:
          if (div_fixed_hz > 0) t_div_fixed += 1.0 / div_fixed_hz;
          else phi = phi_div;  // exact crossing
          div_rise();
          break;
        case 4: t_div_fall = INF; div_fall(); break;
        case 5: late = (pmon_id == pulse_id) && (up || dn); t_pmon = INF; break;
        case 6: trip = true; t_trip = INF; break;
      }
      if (t >= t_end) break;
    }
  }

  // APB master, moved at each falling REF edge
  void apb_step() {
    if (!op) return;
    switch (op->phase) {
      case 0:
        m->psel = 1; m->penable = 0; m->pwrite = op->wr; m->paddr = op->addr;
        m->pwdata = op->data; op->phase = 1; break;
      case 1: m->penable = 1; op->phase = 2; break;
      case 2: m->psel = 0; m->penable = 0; m->pwrite = 0; op->phase = 3; break;
      default: break;
    }
  }

  void run(double s) { const double te = t + s; while (t < te) step(); }

  // runs until pred() holds at a REF edge or max_s passes; returns the time taken or -1
  double run_until(const std::function<bool()>& pred, double max_s) {
    const double t0 = t;
    double seen = t_ref;
    while (t - t0 < max_s) {
      step();
      if (t_ref != seen) { seen = t_ref; if (pred()) return t - t0; }
    }
    return -1;
  }

  Op apb(bool wr, uint32_t addr, uint32_t data) {
    Op o{wr, addr, data};
    op = &o;
    while (o.phase != 3) step();
    op = nullptr;
    return o;
  }
  bool write(uint32_t addr, uint32_t data) { return apb(true, addr, data).err; }
  uint32_t read(uint32_t addr) { return apb(false, addr, 0).rdata; }

  void reset() {
    m->rst_n = 0;
    run(50e-9);
    m->rst_n = 1;
    run(50e-9);
    states.clear();
    last_state = -1;
  }

  // first time at or after t0 that the state was s (-1 if never)
  double entered(int s, double t0 = 0) const {
    for (auto& e : states) if (e.second == s && e.first >= t0) return e.first;
    return -1;
  }
  bool visited(int s, double t0, double t1) const {
    for (auto& e : states) if (e.second == s && e.first >= t0 && e.first <= t1) return true;
    return false;
  }
  // mean ring frequency over the next s seconds
  double mean_f(double s) {
    ring_f_sum = 0; ring_f_time = 0;
    run(s);
    return ring_f_time > 0 ? ring_f_sum / ring_f_time : 0;
  }
};

bool is_locked(Bench& b) { return b.m->lock && b.m->state == S_LOCKED; }

uint64_t kSplit = 0;  // SEARCH_SPLIT (main)

// band_search's rule on counts c[16] and a target t (counts): B the slowest band at or above
// t (band 0 when none is), then B + 1 when t lies under SPLIT[B] / 16 of the way from
// count(B + 1) up to count(B); band 0 below t: the nearer of bands 0 and 1
int search_rule(const double* c, double t) {
  int B = -1;
  for (int b = 0; b < 16; ++b)
    if (c[b] >= t) B = b;
  if (B < 0) return (t - c[0] <= t - c[1]) ? 0 : 1;
  if (B == 15) return 15;
  const double s = double((kSplit >> (4 * B)) & 0xf) / 16.0;
  return (t - c[B + 1]) < s * (c[B] - c[B + 1]) ? B + 1 : B;
}

// the bands the search can take for a target N_c (Hz x N_c / N): the rule on the counts at
// VT 0.6 V (PRESET), 4 f(b) / REF in 64 REF cycles at /16, each count moved by -1, 0 or +1
// edge (the count is within one edge) in the three bands around the target
std::vector<int> search_bands(const Ring& r, double fc) {
  double c[16];
  for (int b = 0; b < 16; ++b) c[b] = 4 * r.f(b, 0.6) / 100e6;
  const double t = 4 * fc / 100e6;
  const int b0 = search_rule(c, t);
  std::vector<int> out;
  for (int e = 0; e < 27; ++e) {
    double v[16];
    for (int b = 0; b < 16; ++b) v[b] = c[b];
    const int d[3] = {e % 3 - 1, (e / 3) % 3 - 1, e / 9 - 1};
    for (int k = 0; k < 3; ++k)
      if (b0 - 1 + k >= 0 && b0 - 1 + k < 16) v[b0 - 1 + k] += d[k];
    const int got = search_rule(v, t);
    if (std::find(out.begin(), out.end(), got) == out.end()) out.push_back(got);
  }
  std::sort(out.begin(), out.end());
  return out;
}

// the VT at which band b reaches f, and the band after seq's RECENTRE (one band toward the
// centre when that VT is above CHI, 0.75 V, or below CLO, 0.45 V)
double vt_of(const Ring& r, int b, double f) {
  return 0.6 + (f - r.f(b, 0.6)) / (r.scale * r.kv_[b]);
}
int recentred(const Ring& r, int b, double f) {
  const double v = vt_of(r, b, f);
  return (v > 0.75 && b > 0) ? b - 1 : (v < 0.45 && b < 15) ? b + 1 : b;
}

std::string band_list(const std::vector<int>& bs) {
  std::string s;
  for (int b : bs) s += (s.empty() ? "" : " or ") + fmt("%.0f", b);
  return s;
}

// a band that reaches fc at VT 0.6 V most nearly (MANUAL's case)
int nearest_band(const Ring& r, double fc) {
  int best = 0;
  for (int k = 1; k < 16; ++k)
    if (std::fabs(r.f(k, 0.6) - fc) < std::fabs(r.f(best, 0.6) - fc)) best = k;
  return best;
}

// ---------------------------------------------------------------------------------------
// Cases

// Cold lock at a carrier: FREQ, CTRL = EN | AUTO | SSC_EN; lock within 15 us, the search's
// band, VT at lock, the mean frequency, then the spread's depth and period from P.
void case_cold_lock(double f_ghz) {
  const std::string tag = fmt("cold lock %.3f GHz", f_ghz);
  Bench b;
  b.reset();
  const uint32_t w = word_of(f_ghz * 10.0);
  b.write(A_FREQ, w);
  const double n = w / double(1u << 20);
  const double t0 = b.t;
  b.write(A_CTRL, CTRL_EN | CTRL_AUTO | CTRL_SSC);
  const double tl = b.run_until([&] { return is_locked(b); }, 30e-6);
  const double tlock = tl > 0 ? b.t - t0 : -1;
  check(tl > 0 && tlock <= 15e-6, tag + ", lock time",
        fmt("%.2f us from the CTRL write (limit 15 us)", tlock * 1e6));
  const double nc = n * (1 - DEPTH / 65536.0 / 2);
  std::vector<int> want;
  for (int s : search_bands(b.ring, nc * 100e6)) {
    const int x = recentred(b.ring, s, n * 100e6);
    if (std::find(want.begin(), want.end(), x) == want.end()) want.push_back(x);
  }
  check(std::find(want.begin(), want.end(), int(b.m->band)) != want.end(), tag + ", band",
        fmt("band %.0f; the search's rule for the spread's centre %.4f GHz, then RECENTRE: ",
            b.m->band, nc * 0.1) + band_list(want));
  // the search may take the band that locks nearer CLO (its split), and the spread starts at
  // LOCKED: VT inside vtmon's LO..HI, where no drift flag is raised
  check(b.vt > 0.37 && b.vt < 0.83, tag + ", VT at lock", fmt("%.3f V (0.37..0.83)", b.vt));
  // spread: the ratio's 64-cycle means over one period of the triangle
  b.rec_div = true;
  b.div_times.clear(); b.p_seq.clear();
  b.run(70e-6);
  b.rec_div = false;
  std::vector<double> means;
  constexpr size_t W = 128;  // the mean's modulator error is within 2 / W
  for (size_t i = 0; i + W <= b.p_seq.size(); i += W) {
    double s = 0;
    for (size_t k = i; k < i + W; ++k) s += 16 + b.p_seq[k];
    means.push_back(s / W);
  }
  double mx = 0, mn = 1e9;
  size_t imx = 0, imn = 0;
  for (size_t i = 0; i < means.size(); ++i) {
    if (means[i] > mx) { mx = means[i]; imx = i; }
    if (means[i] < mn) { mn = means[i]; imn = i; }
  }
  const double depth = (mx - mn) / mx * 100;
  check(depth >= 0.45 && depth <= 0.55, tag + ", spread depth",
        fmt("%.3f%% from the 128-cycle means of 16 + P (0.45..0.55)", depth));
  check(std::fabs(mn - n * (1 - DEPTH / 65536.0)) < 0.02 && std::fabs(mx - n) < 0.02,
        tag + ", spread ends", fmt("mean ratio %.4f..%.4f, N %.4f, N (1 - d) %.4f", mn, mx, n,
                                   n * (1 - DEPTH / 65536.0)));
  // half a period between the lowest and the highest mean: 1587 DIV cycles
  // the extremes may lie in different periods (2 x 1587 cycles): fold their distance
  const double dist = std::fmod(std::fabs(double(imx) - double(imn)) * W, 2 * 1587.0);
  const double half = std::min(dist, 2 * 1587.0 - dist);
  check(std::fabs(half - 1587) <= 2 * W, tag + ", spread half-period",
        fmt("%.0f DIV cycles between the extremes (1587 +- 2 windows of 128)", half));
  int pmin = 99, pmax = -1;
  for (int p : b.p_seq) { pmin = std::min(pmin, p); pmax = std::max(pmax, p); }
  check(pmin >= 11 && pmax <= 15, tag + ", ratio range",
        fmt("16 + P in %.0f..%.0f (27..31)", 16 + pmin, 16 + pmax));
  check(is_locked(b) && !b.visited(S_SEARCH, b.t - 70e-6, b.t), tag + ", lock held with spread",
        fmt("LOCK %.0f, state ", b.m->lock) + kStateName[b.m->state]);
  const double fm = b.mean_f(2 * 15.87e-6);
  const double fexp = n * (1 - DEPTH / 65536.0 / 2) * 100e6;
  check(std::fabs(fm / fexp - 1) < 5e-4, tag + ", mean frequency",
        fmt("%.5f GHz over one triangle, N (1 - d/2) x 100 MHz = %.5f GHz", fm / 1e9,
            fexp / 1e9));
}

// Targets across a band boundary, spreading off: the search picks one of the two bands,
// the loop locks with VT inside HI/LO; where the target is over 2 counts nearer one band,
// that band.
void case_boundary(int b0) {
  Ring r;
  const double fmid = 0.5 * (r.f(b0, 0.6) + r.f(b0 + 1, 0.6));
  int ok_band = 0, ok_lock = 0, runs = 0;
  std::string worst;
  for (int k = -3; k <= 3; ++k) {
    const double ft = fmid * (1 + k * 0.001);
    Bench b;
    b.reset();
    b.write(A_FREQ, word_of(ft / 100e6));
    b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
    const double tl = b.run_until([&] { return is_locked(b); }, 30e-6);
    ++runs;
    const int band = b.m->band;
    const bool band_ok = band == b0 || band == b0 + 1;
    ok_band += band_ok;
    const bool lock_ok = tl > 0 && tl < 15e-6 && b.vt > 0.37 && b.vt < 0.83;
    ok_lock += lock_ok;
    if (!band_ok || !lock_ok)
      worst += fmt(" [%+.1f%%: band %.0f, lock %.2f us, VT %.3f]", k * 0.1, band, tl * 1e6, b.vt);
  }
  check(ok_band == runs, fmt("band boundary %.0f/%.0f, band", b0, b0 + 1),
        fmt("%.0f of %.0f targets (boundary +-0.3%% in 0.1%% steps) in band %.0f or %.0f", ok_band,
            runs, b0, b0 + 1) + worst);
  check(ok_lock == runs, fmt("band boundary %.0f/%.0f, lock", b0, b0 + 1),
        fmt("%.0f of %.0f locked within 15 us with VT in 0.37..0.83 V", ok_lock, runs) + worst);
}

// The search alone over the carrier range in 0.5% steps: the band that band_search's rule
// takes (with the counts each within one edge).
void case_search_sweep() {
  Ring r;
  int runs = 0, good = 0;
  std::string bad;
  for (double f = 2.80e9; f <= 2.991e9; f *= 1.005) {
    Bench b;
    b.reset();
    b.write(A_FREQ, word_of(f / 100e6));
    b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
    b.run_until([&] { return b.m->state == S_CLOSE || b.m->state == S_FAULT; }, 20e-6);
    b.run(50e-9);  // the band pins follow the state by a REF cycle
    const std::vector<int> want = search_bands(r, f);
    ++runs;
    const bool ok = b.m->state == S_CLOSE &&
                    std::find(want.begin(), want.end(), int(b.m->band)) != want.end();
    good += ok;
    if (!ok) bad += fmt(" [%.4f GHz: band %.0f, state %.0f, want ", f / 1e9, b.m->band,
                        b.m->state) + band_list(want) + "]";
  }
  check(good == runs, "search sweep 2.80..2.99 GHz",
        fmt("%.0f of %.0f targets (0.5%% steps) in the band of the search's rule", good, runs) + bad);
}

// Drift while locked: a drift faster that moves VT at the spread's bottom half way from
// where the loop locked to LO keeps VT inside HI/LO (no search); a drift slower that would
// need VT 0.90 V at the spread's top (above HI) raises DRIFT, and after over 2 us a new
// search, and lock again.
void case_drift() {
  Bench b;
  b.reset();
  b.write(A_CTRL, CTRL_EN | CTRL_AUTO | CTRL_SSC);
  b.run_until([&] { return is_locked(b); }, 30e-6);
  const double t1 = b.t;
  const int band = b.m->band;
  const double f_bot = 29.6e8 * (1 - DEPTH / 65536.0);
  const double ds = 0.5 * (vt_of(b.ring, band, f_bot) - 0.37) * b.ring.kv_[band] / f_bot;
  b.ring.scale = 1 + ds;
  b.run(20e-6);
  check(is_locked(b) && !b.visited(S_SEARCH, t1, b.t) && !b.m->drift, "drift inside HI/LO",
        fmt("+%.2f%% in band %.0f: LOCK %.0f, ", 100 * ds, band, b.m->lock) +
            fmt("DRIFT %.0f, VT %.3f V, no search", b.m->drift, b.vt));
  const double t2 = b.t;
  const double slow = 29.6e8 / (b.ring.fc_[band] + 0.3 * b.ring.kv_[band]);
  b.ring.scale = slow;
  const double tl = b.run_until([&] { return b.m->state == S_SEARCH; }, 20e-6);
  b.run(50e-9);  // STATUS.DRIFT reaches its pin two REF cycles later
  check(tl > 2e-6 && b.m->drift, "drift above HI, search after over 2 us",
        fmt("%.2f%%: SEARCH %.2f us after the drift, ", 100 * (slow - 1), tl * 1e6) +
            fmt("DRIFT %.0f", b.m->drift));
  const double tr = b.run_until([&] { return is_locked(b); }, 30e-6);
  check(tr > 0 && tr < 15e-6 && b.vt > 0.37 && b.vt < 0.83, "drift above HI, relock",
        fmt("locked %.2f us after the search started, band %.0f, VT %.3f V", tr * 1e6, b.m->band,
            b.vt));
  (void)t2;
}

// Phase step of 0.9 REF period while locked (spread off): no search; lock again.
void case_phase_step(double sign) {
  const std::string tag = fmt("phase step %+.1f period", 0.9 * sign);
  Bench b;
  b.reset();
  b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
  b.run_until([&] { return is_locked(b); }, 30e-6);
  b.run(2e-6);
  b.run_until([] { return true; }, 1e-6);  // just after a REF edge
  const double t1 = b.t;
  b.t_ref += sign * 0.9 * T_REF;
  bool lost = false;
  const double tl = b.run_until([&] { lost |= !b.m->lock; return lost && is_locked(b); }, 10e-6);
  b.run(5e-6);
  const bool searched = b.visited(S_SEARCH, t1, b.t);
  check(!searched && is_locked(b), tag + ", no search",
        fmt("LOCK lost %.0f, back after %.2f us; SEARCH within 15 us: %.0f", lost, tl * 1e6,
            searched));
}

// A loss (pmon LATE forced high) of 1.5 us keeps the state; one held on gives a search only
// after more than 2 us; LATE flags that come and go (200 cycles on, 100 off: a slipping loop)
// also give a search.
void case_loss_persistence() {
  Bench b;
  b.reset();
  b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
  b.run_until([&] { return is_locked(b); }, 30e-6);
  b.run(1e-6);
  const double t1 = b.t;
  b.force.late = 1;
  b.run(1.5e-6);
  b.force.late = -1;
  b.run(5e-6);
  const bool searched = b.visited(S_SEARCH, t1, b.t);
  check(!searched && is_locked(b), "loss of 1.5 us, no search",
        fmt("SEARCH seen %.0f; 5 us after: LOCK %.0f, state ", searched, b.m->lock) +
            kStateName[b.m->state]);
  const uint32_t lol = (b.read(A_STATUS) >> 16) & 0xff;
  check(lol == 1, "loss of 1.5 us, LOL count", fmt("%.0f (1)", lol));
  const double t2 = b.t;
  b.force.late = 1;
  const double ts = b.run_until([&] { return b.m->state == S_SEARCH; }, 5e-6);
  b.force.late = -1;
  check(ts > 2e-6 && ts < 3e-6, "loss held, search after 2 us",
        fmt("SEARCH %.2f us after LATE was held high (over 2, T_LOSS 2.56 us)", ts * 1e6));
  const double tr = b.run_until([&] { return is_locked(b); }, 30e-6);
  check(tr > 0 && tr < 15e-6, "loss held, relock", fmt("%.2f us", tr * 1e6));
  (void)t2;
  b.run(2e-6);
  int k = 0;
  const double tb = b.run_until([&] {
    b.force.late = (k++ % 300) < 200 ? 1 : 0;
    return b.m->state == S_SEARCH;
  }, 20e-6);
  b.force.late = -1;
  check(tb > 2e-6 && tb < 10e-6, "intermittent loss, search",
        fmt("SEARCH %.2f us after LATE began to come and go (2 us on, 1 us off)", tb * 1e6));
}

// lock_det's thresholds: 3 LATE flags in 16 cycles keep lock, 4 drop it.
void case_late_count() {
  for (int n : {3, 4}) {
    Bench b;
    b.reset();
    b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
    b.run_until([&] { return is_locked(b); }, 30e-6);
    b.run(1e-6);
    for (int i = 0; i < n; ++i) {       // one LATE a 3 REF cycles: n within 16
      b.force.late = 1; b.run(T_REF); b.force.late = 0; b.run(2 * T_REF);
    }
    b.force.late = -1;
    b.run(20 * T_REF);
    const uint32_t lol = (b.read(A_STATUS) >> 16) & 0xff;
    check((n == 3) == (lol == 0), fmt("%.0f LATE in 16 cycles", n),
          fmt("loss count %.0f (want ", lol) + (n == 3 ? "0: lock kept)" : "1: loss)"));
  }
}

// DIV from a fixed 100.3 MHz source (0.3% off) from WAIT_LOCK on: never locks. The same
// at 100.0 MHz locks (the detector is alive).
void case_div_offset() {
  for (double fd : {100.3e6, 100.0e6}) {
    Bench b;
    b.reset();
    b.write(A_CTRL, CTRL_EN);   // no AUTO: the state stays put after a time-out
    b.run_until([&] { return b.m->state == S_WAIT_LOCK; }, 30e-6);
    b.div_fixed_hz = fd;
    b.t_div_fixed = b.t_ref - 0.2e-9;  // just before REF
    bool ever = false;
    b.run_until([&] { ever |= b.m->lock; return false; }, 20e-6);
    if (fd > 100.1e6)
      check(!ever, "DIV at 100.3 MHz never locks", fmt("LOCK seen %.0f in 20 us", ever));
    else
      check(ever, "DIV at 100.0 MHz locks", fmt("LOCK seen %.0f in 20 us", ever));
  }
}

// A FREQ write (2.960 -> 2.990 GHz) in each state: from SEARCH on (AUTO) the search starts
// again; in every case the loop ends locked at the new carrier.
void case_writes() {
  const uint32_t w_new = word_of(29.9);
  for (int s = S_OFF; s <= S_FAULT; ++s) {
    Bench b;
    b.reset();
    std::string how;
    if (s == S_OFF) {
      // written before EN
    } else {
      if (s == S_RECENTRE) b.force.chi = 1;     // forces one band step after CLOSE
      if (s == S_FAULT) b.ring.scale = 0.55;    // no band reaches the target
      b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
      const double tw = b.run_until([&] { return b.m->state == s; }, 30e-6);
      if (tw < 0) { check(false, std::string("write in ") + kStateName[s], "state never reached"); continue; }
      if (s == S_RECENTRE) b.force.chi = -1;
      if (s == S_FAULT) b.ring.scale = 1.0;
      if (s == S_SEARCH) b.run(2.5e-6);          // mid-search: over half of it done
    }
    const double t1 = b.t;
    const bool err = b.write(A_FREQ, w_new);
    if (s == S_OFF) b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
    b.run(50e-9);
    bool restarted = s < S_SEARCH || b.visited(S_SEARCH, t1, b.t);
    if (s == S_SEARCH) {
      // a whole new search takes at least 4 x 0.86 us; what was left of the old one, < 2 us
      const double tc = b.run_until([&] { return b.m->state != S_SEARCH; }, 10e-6);
      restarted = tc > 3.2e-6 - 50e-9;
    }
    const double tl = b.run_until([&] { return is_locked(b); }, 40e-6);
    const double fm = tl > 0 ? b.mean_f(2e-6) : 0;
    const double fexp = 29.9 * 100e6;
    check(!err && restarted && tl > 0 && std::fabs(fm / fexp - 1) < 5e-4,
          std::string("write in ") + kStateName[s],
          fmt("search restarted %.0f, locked %.2f us after, f %.5f GHz (2.99)", restarted,
              tl * 1e6, fm / 1e9));
  }
  // WAIT_LOCK's time-out: LATE held high, AUTO: back to SEARCH; no AUTO: FAULT
  for (int autoen : {1, 0}) {
    Bench b;
    b.reset();
    b.force.late = 1;
    b.write(A_CTRL, CTRL_EN | (autoen ? CTRL_AUTO : 0));
    b.run_until([&] { return b.m->state == S_WAIT_LOCK; }, 30e-6);
    const double t1 = b.t;
    const double tt = b.run_until([&] { return b.m->state != S_WAIT_LOCK; }, 20e-6);
    const int want = autoen ? S_SEARCH : S_FAULT;
    check(tt > 5e-6 && tt < 7e-6 && b.m->state == want,
          fmt("WAIT_LOCK time-out, AUTO %.0f", autoen),
          fmt("left after %.2f us for ", tt * 1e6) + kStateName[b.m->state]);
    (void)t1;
  }
  // EN low from LOCKED: OFF at once, then a cold start again locks
  {
    Bench b;
    b.reset();
    b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
    b.run_until([&] { return is_locked(b); }, 30e-6);
    b.write(A_CTRL, 0);
    b.run(50e-9);
    const bool off = b.m->state == S_OFF && !b.m->en && !b.m->lock;
    b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
    const double tl = b.run_until([&] { return is_locked(b); }, 30e-6);
    check(off && tl > 0, "EN low while locked", fmt("OFF %.0f, relocked %.2f us after EN", off,
                                                     tl * 1e6));
  }
  // an SSC write while locked (AUTO) restarts the search
  {
    Bench b;
    b.reset();
    b.write(A_CTRL, CTRL_EN | CTRL_AUTO | CTRL_SSC);
    b.run_until([&] { return is_locked(b); }, 30e-6);
    const double t1 = b.t;
    b.write(A_SSC, (1587u << 16) | 300u);
    b.run(50e-9);
    const bool restarted = b.visited(S_SEARCH, t1, b.t);
    const double tl = b.run_until([&] { return is_locked(b); }, 30e-6);
    check(restarted && tl > 0, "SSC write while locked",
          fmt("search restarted %.0f, locked %.2f us after", restarted, tl * 1e6));
  }
}

// FREQ clamp (R8): at, inside and beyond both bounds, with and without spreading.
void case_clamp() {
  Bench b;
  b.reset();
  auto status_err = [&] { return (b.read(A_STATUS) >> 2) & 1; };
  auto clear_err = [&] { b.write(A_STATUS, 1u << 2); };
  struct W { const char* name; uint32_t ctrl, w, want; bool err; };
  // the lower bound with spreading, as regs computes it
  const uint64_t d = DEPTH;
  const uint32_t lo = N_MIN + 448 * DEPTH + uint32_t((448 * d * d + 0xffff) >> 16) +
                      uint32_t((448 * d * d * d + 0xffffffffull) >> 32) + 1;
  const W ws[] = {
      {"28.0, no spread", 0, N_MIN, N_MIN, false},
      {"28.0 - 1 LSB, no spread", 0, N_MIN - 1, N_MIN, true},
      {"27.0, no spread", 0, 27u << 20, N_MIN, true},
      {"29.6, no spread", 0, word_of(29.6), word_of(29.6), false},
      {"29.9, no spread", 0, N_MAX, N_MAX, false},
      {"29.9 + 1 LSB, no spread", 0, N_MAX + 1, N_MAX, true},
      {"31.0, no spread", 0, 31u << 20, N_MAX, true},
      {"28.0, spread", CTRL_SSC, N_MIN, lo, true},
      {"lower bound, spread", CTRL_SSC, lo, lo, false},
      {"lower bound - 1 LSB, spread", CTRL_SSC, lo - 1, lo, true},
      {"29.6, spread", CTRL_SSC, word_of(29.6), word_of(29.6), false},
      {"29.9, spread", CTRL_SSC, N_MAX, N_MAX, false},
      {"29.9 + 1 LSB, spread", CTRL_SSC, N_MAX + 1, N_MAX, true},
  };
  for (const W& x : ws) {
    b.write(A_CTRL, x.ctrl);
    clear_err();
    const bool perr = b.write(A_FREQ, x.w);
    const uint32_t got = b.read(A_FREQ);
    const bool serr = status_err();
    check(got == x.want && perr == x.err && serr == x.err, std::string("clamp ") + x.name,
          fmt("FREQ %.7f (want %.7f), PSLVERR %.0f, ERR %.0f", got / 1048576.0,
              x.want / 1048576.0, perr, serr));
  }
  // with spreading, N (1 - d) >= 28.0 at the bound for any depth, within 4 LSB of it
  {
    int bad = 0;
    std::string worst;
    for (uint32_t d : {0u, 1u, 50u, 328u, 500u, 800u, 1023u}) {
      b.write(A_CTRL, 0);
      b.write(A_SSC, (1587u << 16) | d);
      b.write(A_FREQ, N_MIN);
      const bool perr = b.write(A_CTRL, CTRL_SSC);   // spreading on: FREQ moves up
      const uint32_t f = b.read(A_FREQ);
      const int64_t low = int64_t(f) - int64_t((uint64_t(f) * d) >> 16);
      const bool ok = low >= N_MIN && low - N_MIN < 4 && perr == (d != 0);
      if (!ok) { ++bad; worst += fmt(" [d %.0f: N(1-d) - 28 = %.0f LSB, PSLVERR %.0f]", d, double(low - N_MIN), perr); }
    }
    check(bad == 0, "clamp bound for every depth",
          "SSC_EN turned on with FREQ 28.0: N - (N d >> 16) at 28.0 + 0..3 LSB, d 0..1023" + worst);
  }
  // HALF below 16, an unmapped address
  b.write(A_STATUS, 0x1e);
  const bool perr = b.write(A_SSC, (8u << 16) | DEPTH);
  const uint32_t ssc = b.read(A_SSC);
  check(perr && (ssc >> 16) == 16, "clamp HALF", fmt("HALF 8 -> %.0f, PSLVERR %.0f", ssc >> 16, perr));
  const bool uerr = b.write(0x5, 1);
  check(uerr, "unmapped address", fmt("PSLVERR %.0f", uerr));
  // run at the lower bound with spreading: the ratio stays within 27..31
  {
    Bench c;
    c.reset();
    c.write(A_FREQ, lo);
    c.write(A_CTRL, CTRL_EN | CTRL_AUTO | CTRL_SSC);
    c.run_until([&] { return is_locked(c); }, 30e-6);
    c.rec_div = true;
    c.run(35e-6);
    int pmin = 99, pmax = -1;
    for (int p : c.p_seq) { pmin = std::min(pmin, p); pmax = std::max(pmax, p); }
    check(is_locked(c) && pmin >= 11 && pmax <= 15, "clamp, run at the lower bound with spread",
          fmt("locked %.0f, 16 + P in %.0f..%.0f over a triangle", is_locked(c), 16 + pmin, 16 + pmax));
  }
  // registers read back
  b.write(A_DLY, 5);
  b.write(A_TRIM0 + 3, 0x12345678);
  check(b.read(A_DLY) == 5 && b.m->dly == 5 && b.read(A_TRIM0 + 3) == 0x12345678,
        "registers read back", "PFD_DLY 5 (and the DLY pins), TRIM word 3");
}

// RC calibration at R C from 0.61 to 1.64 x: the code brings (9 + 2 code)/25 x R C within
// +-5% of 1 (where a code can); tracking while locked moves one code per re-timing.
void case_rc_cal() {
  int good = 0, runs = 0;
  std::string detail;
  for (double s : {0.61, 0.75, 0.9, 1.0, 1.1, 1.3, 1.49, 1.64}) {
    Bench b;
    b.rc_scale = s;
    b.c_scale = 1.0;
    b.reset();
    b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
    b.run_until([&] { return b.m->state == S_SEARCH; }, 10e-6);
    const double rel = (9 + 2 * b.m->rcode) / 25.0 * s;
    const bool ok = std::fabs(rel - 1) <= 0.05;
    ++runs; good += ok;
    detail += fmt(" [%.2f: %.0f, %.3f]", s, b.m->rcode, rel);
  }
  check(good == runs, "RC calibration", fmt("%.0f of %.0f within +-5%% (R C: code, R1 C1 x):", good, runs) + detail);
  // the timing's resolution: R C in 1% steps. From 0.62 to 1.22 x the bank's half step is
  // within 4% (codes 6 to 15), so R1 C1 must land within +-5%; over the whole 0.61 to 1.64 x
  // the code must be the bank's nearest code for an R C within the timing's resolution of
  // the true one: a quarter REF cycle of the trip time (0.25 x 10 ns / (275.68 ns x s)), plus
  // the 0.25% by which this model's trip (275.68 ns, tt) exceeds rc_cal's nominal (275.0 ns).
  {
    auto nearest_code = [](double s) {
      int best = 0;
      for (int k = 1; k < 16; ++k)
        if (std::fabs((9 + 2 * k) / 25.0 * s - 1) < std::fabs((9 + 2 * best) / 25.0 * s - 1)) best = k;
      return best;
    };
    int in5 = 0, n5 = 0, nearest = 0, nn = 0;
    double worst5 = 0, worst_s = 0;
    std::string miss;
    for (int i = 61; i <= 164; ++i) {
      const double s = i / 100.0;
      Bench b;
      b.rc_scale = s;
      b.reset();
      b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
      b.run_until([&] { return b.m->state == S_SEARCH; }, 10e-6);
      const double rel = (9 + 2 * b.m->rcode) / 25.0 * s;
      const double e = 0.25 * 10e-9 / (T_TRIP * s) + 0.0025;
      ++nn;
      if (b.m->rcode >= nearest_code(s * (1 + e)) && b.m->rcode <= nearest_code(s * (1 - e))) ++nearest;
      else miss += fmt(" [%.2f: %.0f, %.3f]", s, b.m->rcode, rel);
      if (i >= 62 && i <= 122) {
        ++n5;
        in5 += std::fabs(rel - 1) <= 0.05;
        if (std::fabs(rel - 1) > worst5) { worst5 = std::fabs(rel - 1); worst_s = s; }
      }
    }
    check(in5 == n5, "RC calibration, 1% steps",
          fmt("%.0f of %.0f within +-5%% over 0.62 to 1.22 x (worst %.1f%% at %.2f x)", in5, n5,
              100 * worst5, worst_s));
    check(nearest == nn, "RC calibration, nearest code",
          fmt("%.0f of %.0f at the bank's nearest code (within the timing's resolution) over 0.61 "
              "to 1.64 x", nearest, nn) + miss);
  }
  // tracking: calibrated at 1.0 (code 8), then R C at 0.8: one code per 328 us re-timing
  {
    Bench b;
    b.reset();
    b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
    b.run_until([&] { return is_locked(b); }, 30e-6);
    const int c0 = b.m->rcode;
    b.rc_scale = 0.8;
    std::vector<int> codes{c0};
    double t_last = b.t;
    bool one_step = true;
    const double t1 = b.t;
    b.run_until([&] {
      if (b.m->rcode != codes.back()) {
        one_step &= std::abs(int(b.m->rcode) - codes.back()) == 1;
        codes.push_back(b.m->rcode);
        t_last = b.t;
      }
      return false;
    }, 1.05e-3);
    const double want = std::round((25 / 0.8 - 9) / 2);
    check(one_step && codes.back() == want && codes.size() >= 3 && is_locked(b) &&
              !b.visited(S_SEARCH, t1, b.t),
          "RC re-timing while locked",
          fmt("codes %.0f -> %.0f in %.0f steps of one (want %.0f), lock kept", c0, codes.back(),
              codes.size() - 1, want));
    (void)t_last;
  }
}

// Calibrations that cannot succeed: flagged, no hang.
void case_cannot() {
  {
    Bench b;
    b.rc_never = true;
    b.reset();
    b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
    const double tl = b.run_until([&] { return is_locked(b); }, 30e-6);
    const uint32_t st = b.read(A_STATUS);
    check(((st >> 3) & 1) && b.m->rcode == 8 && b.m->err && tl > 0, "replica never trips",
          fmt("RC_ERR %.0f, RCODE %.0f (1000 kept), ERR pin %.0f, locked %.2f us after EN",
              (st >> 3) & 1, b.m->rcode, b.m->err, tl * 1e6));
  }
  {
    Bench b;
    b.force.trip = 1;
    b.reset();
    b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
    b.run_until([&] { return b.m->state == S_SEARCH; }, 10e-6);
    const uint32_t st = b.read(A_STATUS);
    check(((st >> 3) & 1) && b.m->rcode == 8, "replica stuck tripped",
          fmt("RC_ERR %.0f, RCODE %.0f, state ", (st >> 3) & 1, b.m->rcode) + kStateName[b.m->state]);
  }
  for (double sc : {0.55, 1.6}) {
    Bench b;
    b.ring.scale = sc;
    b.reset();
    b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
    const double tf = b.run_until([&] { return b.m->state == S_FAULT; }, 15e-6);
    const uint32_t st = b.read(A_STATUS);
    check(tf > 0 && ((st >> 4) & 1) && b.m->err,
          fmt("no band reaches the target (ring x %.2f)", sc),
          fmt("FAULT after %.2f us, BAND_ERR %.0f, band %.0f", tf * 1e6, (st >> 4) & 1, b.m->band));
  }
  {
    Bench b;
    b.ring_dead = true;
    b.reset();
    b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
    const double tf = b.run_until([&] { return b.m->state == S_FAULT; }, 15e-6);
    const uint32_t st = b.read(A_STATUS);
    check(tf > 0 && ((st >> 4) & 1), "ring stopped (no DIV)",
          fmt("FAULT after %.2f us, BAND_ERR %.0f", tf * 1e6, (st >> 4) & 1));
  }
}

// MANUAL: band and position from CTRL, no search; a new MBAND written closes on it.
void case_manual() {
  Bench b;
  b.reset();
  const int want = nearest_band(b.ring, 29.6 * 100e6);
  b.write(A_CTRL, CTRL_EN | CTRL_MANUAL | (uint32_t(want) << 4) | (1u << 8));
  const double tl = b.run_until([&] { return is_locked(b); }, 30e-6);
  check(tl > 0 && b.m->band == want && !b.visited(S_SEARCH, 0, b.t), "manual band",
        fmt("band %.0f (MBAND %.0f), locked %.2f us, no search", b.m->band, want, tl * 1e6));
  const uint32_t trim_want = (b.read(A_TRIM0 + want / 2) >> (16 * (want % 2) + 4)) & 0xf;
  check(b.m->trim == trim_want, "trim from the table", fmt("TRIM %.0f, table[%.0f][1] %.0f",
                                                           b.m->trim, want, trim_want));
}

// RECENTRE: with vtmon's CHI (or CLO) forced high through CLOSE, one band step toward the
// faster (slower) band, then lock there with VT inside HI/LO; with VT centred, no step. Each
// carrier (2.80 to 2.99 GHz, 1 MHz steps, the first that serves) is one where the search can
// take only one band b0, which locks inside CLO..CHI, and band b0 + dir reaches the carrier
// with VT inside 0.40..0.80 V.
void case_recentre() {
  Ring r;
  for (int dir : {-1, 0, +1}) {
    double fc = 0;
    int b0 = -1;
    for (double f = 2.80e9; f <= 2.99e9 && b0 < 0; f += 1e6) {
      const double nc = f * (1 - DEPTH / 65536.0 / 2);
      const std::vector<int> bs = search_bands(r, nc);
      if (bs.size() != 1 || recentred(r, bs[0], f) != bs[0]) continue;
      const double v = vt_of(r, bs[0] + dir, f);
      if (bs[0] + dir < 0 || bs[0] + dir > 15 || v < 0.40 || v > 0.80) continue;
      fc = f;
      b0 = bs[0];
    }
    const std::string tag = std::string("recentre ") + (dir < 0 ? "CHI" : dir > 0 ? "CLO" : "none");
    if (b0 < 0) {
      check(false, tag, "no carrier of 2.80 to 2.99 GHz serves the case on the bench's ring");
      continue;
    }
    Bench b;
    b.reset();
    b.write(A_FREQ, word_of(fc / 100e6));
    b.write(A_CTRL, CTRL_EN | CTRL_AUTO);
    b.run_until([&] { return b.m->state == S_CLOSE; }, 20e-6);
    b.run(50e-9);
    const int bs = b.m->band;
    if (dir < 0) b.force.chi = 1;
    if (dir > 0) b.force.clo = 1;
    b.run_until([&] { return b.m->state != S_CLOSE; }, 5e-6);
    const int next = b.m->state;
    b.force.chi = -1; b.force.clo = -1;
    const double tl = b.run_until([&] { return is_locked(b); }, 20e-6);
    const bool ok = bs == b0 && b.m->band == b0 + dir && tl > 0 && b.vt > 0.37 &&
                    b.vt < 0.83 && next == (dir ? S_RECENTRE : S_WAIT_LOCK);
    check(ok, tag, fmt("%.3f GHz: band %.0f (the rule's %.0f) -> %.0f, ", fc / 1e9, bs, b0,
                       b.m->band) + fmt("locked %.2f us later, ", tl * 1e6) +
                   fmt("VT %.3f V, after CLOSE: ", b.vt) + kStateName[next]);
  }
}

}  // namespace

// Runs every case, or with an argument only the cases whose name starts with it (by hand).
int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  const char* sp = std::getenv("SEARCH_SPLIT");
  char* end = nullptr;
  if (!sp || std::strlen(sp) != 16 || (kSplit = std::strtoull(sp, &end, 16), *end != '\0')) {
    std::fprintf(stderr, "SEARCH_SPLIT (16 hex digits, rtl/trim_pkg.sv's) is not set\n");
    return 2;
  }
  const std::string only = argc > 1 ? argv[1] : "";
  const std::vector<std::pair<std::string, std::function<void()>>> cases = {
      {"cold", [] { for (double f : {2.815, 2.960, 2.990}) case_cold_lock(f); }},
      {"boundary", [] { case_boundary(6); case_boundary(7); }},
      {"sweep", case_search_sweep},
      {"drift", case_drift},
      {"step", [] { case_phase_step(+1); case_phase_step(-1); }},
      {"loss", case_loss_persistence},
      {"late", case_late_count},
      {"divoffset", case_div_offset},
      {"writes", case_writes},
      {"clamp", case_clamp},
      {"rc", case_rc_cal},
      {"cannot", case_cannot},
      {"manual", case_manual},
      {"recentre", case_recentre},
  };
  for (auto& c : cases)
    if (only.empty() || c.first.rfind(only, 0) == 0) c.second();
  std::printf("checks = %d\nfailures = %d\n", checks, failures);
  return 0;
}
