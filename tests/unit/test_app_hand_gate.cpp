// The clock gate dlclkp_1's constraints against hand-timed decks.
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <string>
#include <vector>

#include "hand_deck.h"

namespace test_app_hand_gate {

using namespace hand_deck;

namespace {

const char* kCell = "sky130_fd_sc_hd__dlclkp_1";

// entries under test: arc@index values, as `decor point` takes them
const std::vector<std::string> kEntries = {
    "GATE/CLK/setup_rising@0.01,0.01",
    "GATE/CLK/hold_rising@0.01,0.01",
    "CLK/CLK/min_pulse_width@0.01",
    "GCLK/CLK/combinational@0.01,0.0033686200",
};
const char* kComb = "GCLK/CLK/combinational@0.01,0.00336862";

const Points& points() {
  static const Points p = make_points(kCell, kEntries, "test_app_hand_gate.points");
  return p;
}

// A whole pulse from .meas lines d_<k> (CLK->GCLK at 50%; missing: no rise), b_<k> (a 50% fall
// after it; missing: none) and e_<k> (GCLK at the end). Empty when whole, else why not.
std::string whole_pulse(const Meas& m, const std::string& k, double d_ref) {
  if (!m.has("d_" + k)) return "no pulse";
  const double d = m.at("d_" + k);
  if (d > kPushout * d_ref) return "pushed out " + num(d / d_ref) + "x";
  if (!m.failed.count("b_" + k)) return "runt: fell back through 50%";
  if (m.at("e_" + k) < (1 - kGlitch) * kVdd) return "ends at " + num(m.at("e_" + k)) + " V";
  return "";
}

std::string delay_text(const Meas& m, const std::string& k, double d_ref) {
  return m.has("d_" + k) ? num(m.at("d_" + k) / kPs) + " ps (" + num(m.at("d_" + k) / d_ref) + "x)"
                         : std::string("no 50% rise");
}

// The reference delay is the GCLK/CLK combinational arc at (0.01 ns, 0.0033686200 pF): cell_rise
// within 3% (cell_fall is 7% off it, so a swapped edge fails, and so does a factor of 2).
void expect_reference(const Points& pts, double d_ref, const std::string& what) {
  const double cr = pts.at(kComb, "cell_rise");
  std::cout << what << ": reference CLK->GCLK " << d_ref / kPs << " ps; cell_rise " << cr * 1e3 << " ps ("
            << (d_ref / kNs / cr - 1) * 100 << "%)\n";
  EXPECT_NEAR(d_ref / kNs, cr, 0.03 * cr) << what;
}

}  // namespace

// the set-up that the other tests read, which ctest runs first
TEST(HandPoints, DecorPointAnswersEveryClockGateEntry) {
  POINTS_OR_FAIL(pts);
  EXPECT_EQ(pts.values.size(), kEntries.size());
}

// setup_rising rise_constraint S: GATE rising S + 10 ps before CLK's rise gives a whole GCLK pulse;
// S - 10 ps does not (no pulse, pushed out beyond 1.10x, or a runt).
TEST(HandGateSetup, RiseGivesAWholePulse) {
  POINTS_OR_FAIL(pts);
  const double s = pts.at("GATE/CLK/setup_rising@0.01,0.01", "rise_constraint");
  const double sf = pts.at("GATE/CLK/setup_rising@0.01,0.01", "fall_constraint");
  std::cout << "setup_rising rise_constraint (0.01, 0.01) = " << s << " ns\n";
  const Meas m = run_deck("gating_setup.sp", {{"SETUP_RISE_NS", num(s)}, {"SETUP_FALL_NS", num(sf)}});
  EXPECT_NEAR(m.at("tk") - m.at("trp"), s * kNs + 10 * kPs, 0.05 * kPs);
  EXPECT_NEAR(m.at("tk") - m.at("trf"), s * kNs - 10 * kPs, 0.05 * kPs);
  const double d_ref = m.at("d_ref");
  const std::string pass = whole_pulse(m, "rp", d_ref), fail = whole_pulse(m, "rf", d_ref);
  std::cout << "S+10 ps: " << delay_text(m, "rp", d_ref) << ", " << (pass.empty() ? "whole" : pass)
            << "; S-10 ps: " << delay_text(m, "rf", d_ref) << ", " << (fail.empty() ? "whole" : fail) << "\n";
  EXPECT_EQ(pass, "") << "GATE " << s * 1e3 + 10 << " ps before CLK";
  EXPECT_NE(fail, "") << "GATE " << s * 1e3 - 10 << " ps before CLK gave a whole pulse";
  expect_reference(pts, d_ref, "setup deck");
  const double rt = pts.at(kComb, "rise_transition");
  std::cout << "rise_transition " << rt << " ns, hand " << m.at("s_ref") / kNs << " ns\n";
  EXPECT_NEAR(m.at("s_ref") / kNs, rt, 0.03 * rt);
}

// setup_rising fall_constraint S: GATE falling S + 10 ps before CLK's rise leaves GCLK under 10%
// of 1.8 V; S - 10 ps lets it above.
TEST(HandGateSetup, FallGivesNoPulse) {
  POINTS_OR_FAIL(pts);
  const double sr = pts.at("GATE/CLK/setup_rising@0.01,0.01", "rise_constraint");
  const double s = pts.at("GATE/CLK/setup_rising@0.01,0.01", "fall_constraint");
  std::cout << "setup_rising fall_constraint (0.01, 0.01) = " << s << " ns\n";
  const Meas m = run_deck("gating_setup.sp", {{"SETUP_RISE_NS", num(sr)}, {"SETUP_FALL_NS", num(s)}});
  EXPECT_NEAR(m.at("tk") - m.at("tfp"), s * kNs + 10 * kPs, 0.05 * kPs);
  EXPECT_NEAR(m.at("tk") - m.at("tff"), s * kNs - 10 * kPs, 0.05 * kPs);
  std::cout << "S+10 ps: highest GCLK " << m.at("m_fp") << " V; S-10 ps: highest GCLK " << m.at("m_ff")
            << " V (limit " << kGlitch * kVdd << " V)\n";
  EXPECT_LE(m.at("m_fp"), kGlitch * kVdd);
  EXPECT_GT(m.at("m_ff"), kGlitch * kVdd);
  expect_reference(pts, m.at("d_ref"), "setup deck");
}

// hold_rising rise_constraint H: GATE rising H + 10 ps after CLK's rise (before it when negative)
// leaves GCLK under 10%; H - 10 ps lets it above.
TEST(HandGateHold, RiseGivesNoPulse) {
  POINTS_OR_FAIL(pts);
  const double h = pts.at("GATE/CLK/hold_rising@0.01,0.01", "rise_constraint");
  const double hf = pts.at("GATE/CLK/hold_rising@0.01,0.01", "fall_constraint");
  std::cout << "hold_rising rise_constraint (0.01, 0.01) = " << h << " ns\n";
  const Meas m = run_deck("gating_hold.sp", {{"HOLD_RISE_NS", num(h)}, {"HOLD_FALL_NS", num(hf)}});
  EXPECT_NEAR(m.at("trp") - m.at("tk"), h * kNs + 10 * kPs, 0.05 * kPs);
  EXPECT_NEAR(m.at("trf") - m.at("tk"), h * kNs - 10 * kPs, 0.05 * kPs);
  std::cout << "H+10 ps: highest GCLK " << m.at("m_rp") << " V; H-10 ps: highest GCLK " << m.at("m_rf")
            << " V (limit " << kGlitch * kVdd << " V)\n";
  EXPECT_LE(m.at("m_rp"), kGlitch * kVdd);
  EXPECT_GT(m.at("m_rf"), kGlitch * kVdd);
  expect_reference(pts, m.at("d_ref"), "hold deck");
}

// hold_rising fall_constraint H: GATE falling H + 10 ps after CLK's rise keeps the whole pulse the
// old GATE chose; H - 10 ps does not.
TEST(HandGateHold, FallKeepsTheWholePulse) {
  POINTS_OR_FAIL(pts);
  const double hr = pts.at("GATE/CLK/hold_rising@0.01,0.01", "rise_constraint");
  const double h = pts.at("GATE/CLK/hold_rising@0.01,0.01", "fall_constraint");
  std::cout << "hold_rising fall_constraint (0.01, 0.01) = " << h << " ns\n";
  const Meas m = run_deck("gating_hold.sp", {{"HOLD_RISE_NS", num(hr)}, {"HOLD_FALL_NS", num(h)}});
  EXPECT_NEAR(m.at("tfp") - m.at("tk"), h * kNs + 10 * kPs, 0.05 * kPs);
  EXPECT_NEAR(m.at("tff") - m.at("tk"), h * kNs - 10 * kPs, 0.05 * kPs);
  const double d_ref = m.at("d_ref");
  const std::string pass = whole_pulse(m, "fp", d_ref), fail = whole_pulse(m, "ff", d_ref);
  std::cout << "H+10 ps: " << delay_text(m, "fp", d_ref) << ", " << (pass.empty() ? "whole" : pass)
            << "; H-10 ps: " << delay_text(m, "ff", d_ref) << ", " << (fail.empty() ? "whole" : fail)
            << ", GCLK at the end " << m.at("e_ff") << " V\n";
  EXPECT_EQ(pass, "") << "GATE falling " << h * 1e3 + 10 << " ps after CLK";
  EXPECT_NE(fail, "") << "GATE falling " << h * 1e3 - 10 << " ps after CLK kept a whole pulse";
  expect_reference(pts, d_ref, "hold deck");
}

// min_pulse_width rise_constraint W, GATE high: a CLK high pulse of W + 10 ps gives GCLK crossing
// 50% within 1.10x the wide-pulse delay, reaching 90% of 1.8 V, low at the end; W - 10 ps does not.
TEST(HandGatePulse, HighPulseOfClk) {
  POINTS_OR_FAIL(pts);
  const double w = pts.at("CLK/CLK/min_pulse_width@0.01", "rise_constraint");
  const double wl = pts.at("CLK/CLK/min_pulse_width@0.01", "fall_constraint");
  std::cout << "min_pulse_width CLK rise_constraint (0.01) = " << w << " ns\n";
  EXPECT_GT(w, 0.01 / 0.6);   // not at its ramp bound
  const Meas m = run_deck("gating_min_pulse_width.sp", {{"W_HIGH_NS", num(w)}, {"W_LOW_NS", num(wl)}});
  EXPECT_NEAR(m.at("whp"), w * kNs + 10 * kPs, 0.05 * kPs);
  EXPECT_NEAR(m.at("whn"), w * kNs - 10 * kPs, 0.05 * kPs);
  const double d_ref = m.at("d_h1");
  auto full = [&](const std::string& k) {
    if (!m.has("d_" + k)) return std::string("no pulse");
    if (m.at("d_" + k) > kPushout * d_ref) return "pushed out " + num(m.at("d_" + k) / d_ref) + "x";
    if (m.at("m_" + k) < (1 - kGlitch) * kVdd) return "runt of " + num(m.at("m_" + k)) + " V";
    if (m.at("e_" + k) > kGlitch * kVdd) return "ends at " + num(m.at("e_" + k)) + " V";
    return std::string();
  };
  const std::string pass = full("hp"), fail = full("hn");
  std::cout << "W+10 ps: " << delay_text(m, "hp", d_ref) << ", highest " << m.at("m_hp") << " V, "
            << (pass.empty() ? "whole" : pass) << "; W-10 ps: " << delay_text(m, "hn", d_ref) << ", highest "
            << m.at("m_hn") << " V, " << (fail.empty() ? "whole" : fail) << "\n";
  EXPECT_EQ(pass, "") << "high pulse " << w * 1e3 + 10 << " ps";
  EXPECT_NE(fail, "") << "high pulse " << w * 1e3 - 10 << " ps gave a whole pulse";
  expect_reference(pts, d_ref, "wide high pulse");
}

// min_pulse_width fall_constraint W: CLK high, GATE changed, a CLK low pulse of W + 10 ps lets the
// latch take the new GATE (new 1: a whole pulse within 1.10x the wide-low-pulse delay; new 0: GCLK
// never back through 10% after CLK falls, low at the end); W - 10 ps fails at least one of the two.
TEST(HandGatePulse, LowPulseOfClk) {
  POINTS_OR_FAIL(pts);
  const double wh = pts.at("CLK/CLK/min_pulse_width@0.01", "rise_constraint");
  const double w = pts.at("CLK/CLK/min_pulse_width@0.01", "fall_constraint");
  std::cout << "min_pulse_width CLK fall_constraint (0.01) = " << w << " ns\n";
  EXPECT_GT(w, 0.01 / 0.6);
  const Meas m = run_deck("gating_min_pulse_width.sp", {{"W_HIGH_NS", num(wh)}, {"W_LOW_NS", num(w)}});
  EXPECT_NEAR(m.at("wlp"), w * kNs + 10 * kPs, 0.05 * kPs);
  EXPECT_NEAR(m.at("wln"), w * kNs - 10 * kPs, 0.05 * kPs);
  EXPECT_NEAR(m.at("tl1") - m.at("fl1"), 1.0 * kNs, 0.05 * kPs);
  const double d_ref = m.at("u_l1") - m.at("tl1");
  // new 1: GCLK's first 50% rise after CLK falls, counted from CLK's rise
  auto takes_one = [&](const std::string& k, const std::string& tk) {
    if (!m.has("u_" + k)) return std::string("no pulse");
    const double d = m.at("u_" + k) - m.at(tk);
    if (d < 0) return "rose " + num(-d / kPs) + " ps before CLK";
    if (d > kPushout * d_ref) return "pushed out " + num(d / d_ref) + "x";
    if (!m.failed.count("b_" + k)) return std::string("runt: fell back through 50%");
    if (m.at("e_" + k) < (1 - kGlitch) * kVdd) return "ends at " + num(m.at("e_" + k)) + " V";
    return std::string();
  };
  auto takes_zero = [&](const std::string& k) {
    if (m.has("u_" + k)) return "rose through 10% at " + num(m.at("u_" + k) / kNs) + " ns";
    if (m.at("e_" + k) > kGlitch * kVdd) return "ends at " + num(m.at("e_" + k)) + " V";
    return std::string();
  };
  auto text = [](const std::string& r) { return r.empty() ? std::string("taken") : r; };
  const std::string pr = takes_one("lpr", "tlp"), pf = takes_zero("lpf");
  const std::string nr = takes_one("lnr", "tln"), nf = takes_zero("lnf");
  auto delay = [&](const std::string& k, const std::string& tk) {
    return m.has("u_" + k) ? num((m.at("u_" + k) - m.at(tk)) / kPs) + " ps" : std::string("none");
  };
  std::cout << "wide low pulse: reference " << d_ref / kPs << " ps; W+10 ps: GATE rising " << delay("lpr", "tlp")
            << " " << text(pr) << ", GATE falling " << text(pf) << "; W-10 ps: GATE rising "
            << delay("lnr", "tln") << " " << text(nr) << ", GATE falling " << text(nf) << "\n";
  EXPECT_EQ(pr, "") << "low pulse " << w * 1e3 + 10 << " ps, GATE rising";
  EXPECT_EQ(pf, "") << "low pulse " << w * 1e3 + 10 << " ps, GATE falling";
  EXPECT_FALSE(nr.empty() && nf.empty()) << "a low pulse 10 ps narrower than W took both GATE edges";
  expect_reference(pts, d_ref, "wide low pulse");
}

}  // namespace test_app_hand_gate
