// Verilator bench of rtl/mash2.sv. Built and run by bench/rtl.py.
//
// Each check prints one line, "ok   NAME: detail" or "FAIL NAME: detail"; the run ends with
// "checks = N" and "failures = N". The exit code is 0 when the run completes (failures are
// counted, not signalled by the exit code), non-zero if the run itself breaks.
//
// The ratio of a divided period is 16 + P, P read after the DIV edge that starts the period.
// The reference below is the MASH 1-1 written from its equations:
//   e1[k] = (e1[k-1] + F) mod 2^20,  c1[k] = carry
//   e2[k] = (e2[k-1] + e1[k]) mod 2^20,  c2[k] = carry
//   ratio[k] = N_int + c1[k] + c2[k] - c2[k-1]

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include "Vmash2.h"
#include "verilated.h"

namespace {

constexpr uint32_t kFracBits = 20;
constexpr uint32_t kFracMask = (1u << kFracBits) - 1;
constexpr int kCycles = 1 << 16;  // cycles per mean: error <= 1/2^16 + rounding of N

int checks = 0;
int failures = 0;

void check(bool pass, const std::string& name, const std::string& detail) {
  ++checks;
  if (!pass) ++failures;
  std::printf("%s %s: %s\n", pass ? "ok  " : "FAIL", name.c_str(), detail.c_str());
}

std::string fmt(const char* f, double a, double b = 0.0, double c = 0.0) {
  char buf[256];
  std::snprintf(buf, sizeof buf, f, a, b, c);
  return buf;
}

// 5.20 word nearest to n.
uint32_t word_of(double n) { return static_cast<uint32_t>(std::llround(n * (1u << kFracBits))); }
double value_of(uint32_t w) { return static_cast<double>(w) / (1u << kFracBits); }

// MASH 1-1 from its equations (see the header).
struct Reference {
  uint32_t e1 = 0, e2 = 0, c2_prev = 0;
  int step(uint32_t word) {
    const uint32_t f = word & kFracMask;
    const int n_int = static_cast<int>(word >> kFracBits);
    const uint32_t s1 = e1 + f;
    const uint32_t c1 = s1 >> kFracBits;
    e1 = s1 & kFracMask;
    const uint32_t s2 = e2 + e1;
    const uint32_t c2 = s2 >> kFracBits;
    e2 = s2 & kFracMask;
    const int ratio = n_int + static_cast<int>(c1 + c2) - static_cast<int>(c2_prev);
    c2_prev = c2;
    int p = ratio - 16;
    if (p < 0) p = 0;
    if (p > 15) p = 15;
    return p;
  }
};

class Bench {
 public:
  Bench() : ctx_(new VerilatedContext), dut_(new Vmash2(ctx_.get())) {
    dut_->div = 0;
    dut_->rst_n = 1;
    dut_->hold = 0;
    dut_->freq = 0;
    dut_->spread_off = 0;
    dut_->eval();
  }
  ~Bench() { dut_->final(); }

  // Asynchronous reset: low between two edges, P read while it is low, then released
  // between two edges (synchronous to DIV, as mash2 requires).
  int reset() {
    dut_->div = 0;
    dut_->eval();
    dut_->rst_n = 0;
    dut_->eval();
    const int p_in_reset = dut_->p;
    dut_->rst_n = 1;
    dut_->eval();
    return p_in_reset;
  }
  void set(uint32_t freq, uint32_t spread_off, bool hold) {
    dut_->freq = freq;
    dut_->spread_off = spread_off;
    dut_->hold = hold ? 1 : 0;
    dut_->eval();
  }
  // One rising DIV edge; returns P for the period it starts.
  int edge() {
    dut_->div = 0;
    dut_->eval();
    dut_->div = 1;
    dut_->eval();
    return dut_->p;
  }
  int p_now() const { return dut_->p; }

 private:
  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<Vmash2> dut_;
};

// A constant word for kCycles cycles after reset: mean, range, phase error and its sum,
// and the RTL against the reference, edge by edge.
void constant_case(Bench& b, double n) {
  const uint32_t w = word_of(n);
  const double nq = value_of(w);
  const std::string tag = fmt("N=%.6f", n);
  b.set(w, 0, false);
  b.reset();
  Reference ref;
  double sum = 0.0, phase = 0.0, phase_max = 0.0, phase2 = 0.0, phase2_max = 0.0;
  int pmin = 99, pmax = -99, mismatches = 0, first_mismatch = -1;
  for (int k = 0; k < kCycles; ++k) {
    const int p = b.edge();
    const int pr = ref.step(w);
    if (p != pr) {
      if (first_mismatch < 0) first_mismatch = k;
      ++mismatches;
    }
    const int ratio = 16 + p;
    sum += ratio;
    phase += ratio - nq;         // running phase error, in VCO periods
    phase2 += phase;             // its running sum
    phase_max = std::fmax(phase_max, std::fabs(phase));
    phase2_max = std::fmax(phase2_max, std::fabs(phase2));
    if (p < pmin) pmin = p;
    if (p > pmax) pmax = p;
  }
  const double mean = sum / kCycles;
  check(std::fabs(mean - n) <= 1e-4, tag + " mean ratio",
        fmt("%.7f over 65536 cycles, |error| %.2e <= 1e-4", mean, std::fabs(mean - n)));
  check(pmin >= 11 && pmax <= 15, tag + " ratio range",
        fmt("P %.0f..%.0f (ratio 16+P), limit 11..15", pmin, pmax));
  check(phase_max <= 2.0, tag + " phase error bounded",
        fmt("max |sum(ratio - N)| = %.4f VCO periods <= 2", phase_max));
  check(phase2_max <= 2.0, tag + " second order",
        fmt("max |sum(sum(ratio - N))| = %.4f <= 2 (a first-order modulator drifts)",
            phase2_max));
  check(mismatches == 0, tag + " sequence against reference",
        fmt("%.0f mismatching edges of 65536 (first at %.0f)", mismatches, first_mismatch));
}

// Reset: P = 0 while reset is low (no clock edge needed), and the same sequence after
// every reset, whatever ran before.
void reset_case(Bench& b) {
  const uint32_t w = word_of(29.6);
  b.set(w, 0, false);
  const int p0 = b.reset();
  std::vector<int> first(64), again(64);
  for (int k = 0; k < 64; ++k) first[k] = b.edge();
  for (int k = 0; k < 1000; ++k) b.edge();  // move the state somewhere else
  b.set(w, 0, false);
  const int p1 = b.reset();
  for (int k = 0; k < 64; ++k) again[k] = b.edge();
  Reference ref;
  int diff_ref = 0, diff_again = 0;
  for (int k = 0; k < 64; ++k) {
    if (first[k] != ref.step(w)) ++diff_ref;
    if (first[k] != again[k]) ++diff_again;
  }
  check(p0 == 0 && p1 == 0, "reset P = 0",
        fmt("P during reset %.0f and %.0f (divide by 16)", p0, p1));
  check(diff_ref == 0, "reset defined start",
        fmt("%.0f of the first 64 P after reset differ from the reference from zero state",
            diff_ref));
  check(diff_again == 0, "reset repeatable",
        fmt("%.0f of the first 64 P differ between two resets", diff_again));
}

// hold: P = 0 at every edge while held, and the modulator's state frozen: after release
// the sequence goes on as if the held edges had not been there.
void hold_case(Bench& b) {
  const uint32_t w = word_of(28.15);
  b.set(w, 0, false);
  b.reset();
  Reference ref;
  int mismatches = 0;
  for (int k = 0; k < 500; ++k)
    if (b.edge() != ref.step(w)) ++mismatches;
  b.set(w, 0, true);
  int nonzero = 0;
  for (int k = 0; k < 300; ++k)
    if (b.edge() != 0) ++nonzero;
  const int p_held = b.p_now();
  b.set(w, 0, false);
  int after = 0;
  for (int k = 0; k < 500; ++k)
    if (b.edge() != ref.step(w)) ++after;
  check(nonzero == 0 && p_held == 0, "hold P = 0",
        fmt("%.0f of 300 held edges gave P != 0", nonzero));
  check(mismatches == 0 && after == 0, "hold freezes the modulator",
        fmt("%.0f mismatches before hold, %.0f after release (500 edges each)", mismatches,
            after));
}

// Spread: the word is freq - spread_off. A constant offset moves the mean; a triangle
// 0 to -0.5% of N with a half-period of 1587 DIV cycles (31.5 kHz at 100 MHz) keeps the
// phase error against the moving N bounded.
void spread_case(Bench& b) {
  const uint32_t w = word_of(29.6);
  const uint32_t off = word_of(0.148);
  b.set(w, off, false);
  b.reset();
  double sum = 0.0;
  for (int k = 0; k < kCycles; ++k) sum += 16 + b.edge();
  const double mean = sum / kCycles;
  const double want = value_of(w - off);
  check(std::fabs(mean - want) <= 1e-4, "spread offset mean ratio",
        fmt("freq 29.6, offset 0.148: mean %.7f, want %.7f", mean, want));

  const int half = 1587;
  const uint32_t depth = word_of(0.005 * 29.6);
  b.set(w, 0, false);
  b.reset();
  Reference ref;
  double phase = 0.0, phase_max = 0.0;
  int pmin = 99, pmax = -99, mismatches = 0;
  for (int k = 0; k < kCycles; ++k) {
    const int t = k % (2 * half);
    const int up = t < half ? t : 2 * half - t;  // 0..half..0
    const uint32_t o = static_cast<uint32_t>(static_cast<uint64_t>(depth) * up / half);
    b.set(w, o, false);
    const int p = b.edge();
    if (p != ref.step(w - o)) ++mismatches;
    phase += (16 + p) - value_of(w - o);
    phase_max = std::fmax(phase_max, std::fabs(phase));
    if (p < pmin) pmin = p;
    if (p > pmax) pmax = p;
  }
  check(phase_max <= 2.0 && mismatches == 0 && pmin >= 11 && pmax <= 15, "spread triangle",
        fmt("max |sum(ratio - N[k])| = %.4f <= 2, P %.0f..%.0f", phase_max, pmin, pmax) +
            (mismatches ? ", sequence differs from reference" : ", sequence as reference"));
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  Bench b;
  // Over the specification's range N = 28.0 to 29.9: fraction 0, one LSB, the largest
  // fraction, 28.15, 29.5 (a fraction with a short cycle), 29.6 and 29.9.
  const double cases[] = {28.0,  28.0 + 1.0 / (1u << kFracBits), 28.15, 28.0 + 0xFFFFF / 1048576.0,
                          29.5, 29.6, 29.9};
  for (double n : cases) constant_case(b, n);
  reset_case(b);
  hold_case(b);
  spread_case(b);
  std::printf("checks = %d\nfailures = %d\n", checks, failures);
  return 0;
}
