// dlxtp_1's constraints and pin capacitance against hand-timed decks.
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <string>
#include <vector>

#include "hand_deck.h"

namespace test_app_hand {

using namespace hand_deck;

namespace {

const char* kCell = "sky130_fd_sc_hd__dlxtp_1";

// entries under test: arc@index values, as `decor point` takes them
const std::vector<std::string> kEntries = {
    "D/GATE/setup_falling@0.01,0.01",
    "D/GATE/hold_falling@0.01,0.01",
    "Q/D/combinational@0.01,0.0034215700",
    "Q/D/combinational@0.2,0.02",
    "Q/GATE/rising_edge@0.01,0.0034215700",
    "GATE/GATE/min_pulse_width@0.01",
    "GATE/GATE/min_pulse_width@1.5",
    "D//capacitance@0",
    "GATE//capacitance@0",
};

const Points& points() {
  static const Points p = make_points(kCell, kEntries, "test_app_hand.points");
  return p;
}

}  // namespace

// the set-up that the other tests read, which ctest runs first
TEST(HandPoints, DecorPointAnswersEveryLatchEntry) {
  POINTS_OR_FAIL(pts);
  EXPECT_EQ(pts.values.size(), kEntries.size());
}

// setup_falling rise_constraint S at GATE slew 0.01 ns, D slew 0.01 ns: D rising S + 10 ps before
// GATE's closing 50% point is stored (Q within 1.10x the reference D->Q delay, kept after the close);
// S - 10 ps is not. A setup measured against the opening edge, or off by a factor of 2, fails here.
TEST(HandSetup, SetupFallingRiseAgainstTheClosingEdge) {
  POINTS_OR_FAIL(pts);
  const double s = pts.at("D/GATE/setup_falling@0.01,0.01", "rise_constraint");
  std::cout << "setup_falling rise_constraint (0.01, 0.01) = " << s << " ns\n";
  const Meas m = run_deck("setup_falling.sp", {{"SETUP_NS", num(s)}});
  const double d_ref = m.at("d_ref");
  // pass side
  ASSERT_TRUE(m.has("d_pass")) << "Q never rose with D " << s * 1e3 + 10 << " ps before the close";
  const double d_pass = m.at("d_pass");
  std::cout << "reference D->Q " << d_ref / kPs << " ps; S+10 ps: D->Q " << d_pass / kPs
            << " ps = " << d_pass / d_ref << "x; lowest Q after the close " << m.at("qp_min") << " V\n";
  EXPECT_LE(d_pass, kPushout * d_ref);
  EXPECT_GE(m.at("qp_min"), (1 - kGlitch) * kVdd);
  EXPECT_GE(m.at("qp_end"), (1 - kGlitch) * kVdd);
  EXPECT_TRUE(m.failed.count("qp_back")) << "Q fell back after taking D";
  // Fail side: Q misses, is pushed out more than 10%, or does not keep the value.
  const bool f_rose = m.has("d_fail");
  const bool f_in_time = f_rose && m.at("d_fail") <= kPushout * d_ref;
  const bool f_kept = m.failed.count("qf_back") && m.at("qf_end") >= (1 - kGlitch) * kVdd;
  std::cout << "S-10 ps: " << (f_rose ? "Q rose after " + num(m.at("d_fail") / kPs) + " ps" : "Q never rose")
            << ", Q at the end " << m.at("qf_end") << " V\n";
  EXPECT_FALSE(f_in_time && f_kept) << "D " << s * 1e3 - 10 << " ps before the close was stored in time";
  // The reference is the D->Q arc of the delay bench at the same slew and load: cell_rise and
  // rise_transition of Q/D at (0.01 ns, 0.0034215700 pF), within 3% (a swapped edge is 50% off).
  const double cr = pts.at("Q/D/combinational@0.01,0.00342157", "cell_rise");
  const double rt = pts.at("Q/D/combinational@0.01,0.00342157", "rise_transition");
  std::cout << "cell_rise Q/D " << cr << " ns, hand " << d_ref / kNs << " ns; rise_transition " << rt
            << " ns, hand " << m.at("s_ref") / kNs << " ns\n";
  EXPECT_NEAR(d_ref / kNs, cr, 0.03 * cr);
  EXPECT_NEAR(m.at("s_ref") / kNs, rt, 0.03 * rt);
}

// hold_falling rise_constraint H at slews 0.01/0.01: D rising H + 10 ps after the closing edge
// leaves Q low (no excursion above 10% of 1.8 V); at H - 10 ps Q moves above 10%.
TEST(HandHold, HoldFallingRiseKeepsTheOldValue) {
  POINTS_OR_FAIL(pts);
  const double h = pts.at("D/GATE/hold_falling@0.01,0.01", "rise_constraint");
  std::cout << "hold_falling rise_constraint (0.01, 0.01) = " << h << " ns\n";
  const Meas m = run_deck("hold_falling.sp", {{"HOLD_NS", num(h)}});
  // The deck placed D where the value says (50% to 50%).
  EXPECT_NEAR(m.at("tdp") - m.at("tg"), h * kNs + 10 * kPs, 0.05 * kPs);
  EXPECT_NEAR(m.at("tdf") - m.at("tg"), h * kNs - 10 * kPs, 0.05 * kPs);
  std::cout << "H+10 ps: highest Q " << m.at("qp_max") << " V; H-10 ps: highest Q " << m.at("qf_max")
            << " V (limit " << kGlitch * kVdd << " V)\n";
  EXPECT_LE(m.at("qp_max"), kGlitch * kVdd);
  EXPECT_GT(m.at("qf_max"), kGlitch * kVdd);
}

// min_pulse_width of GATE: at slew 0.01 ns a W + 10 ps high pulse stores the new D (either edge of
// D) within 1.10x the wide-pulse GATE->Q delay and keeps it; W - 10 ps does not for at least one D
// edge. At slew 1.5 ns the value is the ramp bound 1.5 / 0.6 = 2.5 ns, and that pulse stores.
TEST(HandPulse, MinPulseWidthOfGate) {
  POINTS_OR_FAIL(pts);
  const double w1 = pts.at("GATE/GATE/min_pulse_width@0.01", "rise_constraint");
  const double w3 = pts.at("GATE/GATE/min_pulse_width@1.5", "rise_constraint");
  std::cout << "min_pulse_width GATE: " << w1 << " ns at slew 0.01, " << w3 << " ns at slew 1.5\n";
  EXPECT_NEAR(w3, 1.5 / 0.6, 1e-9);
  EXPECT_GT(w1, 0.01 / 0.6);   // not at its own ramp bound
  const Meas m = run_deck("min_pulse_width.sp", {{"W1_NS", num(w1)}});
  EXPECT_NEAR(m.at("wp"), w1 * kNs + 10 * kPs, 0.05 * kPs);
  EXPECT_NEAR(m.at("wn"), w1 * kNs - 10 * kPs, 0.05 * kPs);
  EXPECT_NEAR(m.at("wb"), 2.5 * kNs, 0.05 * kPs);
  // reference GATE->Q delays after a wide pulse
  const double r1r = m.at("tq1r") - m.at("tg1"), r1f = m.at("tq1f") - m.at("tg1");
  const double r2r = m.at("tq2r") - m.at("tg2"), r2f = m.at("tq2f") - m.at("tg2");
  // "Stores and propagates": Q crosses 50% the new way within 1.10x the reference, never crosses
  // back, and ends within 10% of the new value.
  auto stores = [&](const std::string& k, const std::string& tg, double ref, bool rise) {
    const std::string tq = "tq" + k;
    if (!m.has(tq)) return std::string("Q never took D");
    const double d = m.at(tq) - m.at(tg);
    if (d > kPushout * ref) return "pushed out " + num(d / ref) + "x";
    if (!m.failed.count("b" + k)) return std::string("Q went back");
    const double end = m.at("e" + k);
    if (std::abs(end - (rise ? kVdd : 0.0)) > kGlitch * kVdd) return "Q ends at " + num(end) + " V";
    return std::string();
  };
  auto delay = [&](const std::string& k, const std::string& tg) {
    return m.has("tq" + k) ? num((m.at("tq" + k) - m.at(tg)) / kPs) + " ps" : std::string("none");
  };
  std::cout << "slew 0.01: reference GATE->Q rise " << r1r / kPs << " ps, fall " << r1f / kPs
            << " ps; W+10 ps: " << delay("pr", "tgp") << " / " << delay("pf", "tgp") << "; W-10 ps: "
            << delay("nr", "tgn") << " / " << delay("nf", "tgn") << "\n";
  std::cout << "slew 1.5: reference rise " << r2r / kPs << " ps, fall " << r2f / kPs
            << " ps; at 2.5 ns: " << delay("br", "tgb") << " / " << delay("bf", "tgb") << "\n";
  EXPECT_EQ(stores("pr", "tgp", r1r, true), "") << "W + 10 ps, D rising";
  EXPECT_EQ(stores("pf", "tgp", r1f, false), "") << "W + 10 ps, D falling";
  const std::string nr = stores("nr", "tgn", r1r, true), nf = stores("nf", "tgn", r1f, false);
  std::cout << "W-10 ps: D rising: " << (nr.empty() ? "stored" : nr) << "; D falling: "
            << (nf.empty() ? "stored" : nf) << "\n";
  EXPECT_FALSE(nr.empty() && nf.empty()) << "a pulse 10 ps narrower than W stored both edges";
  EXPECT_EQ(stores("br", "tgb", r2r, true), "") << "2.5 ns at slew 1.5, D rising";
  EXPECT_EQ(stores("bf", "tgb", r2f, false), "") << "2.5 ns at slew 1.5, D falling";
  // The wide-pulse delays are the GATE->Q rising_edge arc at (0.01 ns, 0.0034215700 pF): within 3%.
  const double cr = pts.at("Q/GATE/rising_edge@0.01,0.00342157", "cell_rise");
  const double cf = pts.at("Q/GATE/rising_edge@0.01,0.00342157", "cell_fall");
  std::cout << "GATE->Q cell_rise " << cr << " ns (hand " << r1r / kNs << "), cell_fall " << cf
            << " ns (hand " << r1f / kNs << ")\n";
  EXPECT_NEAR(r1r / kNs, cr, 0.03 * cr);
  EXPECT_NEAR(r1f / kNs, cf, 0.03 * cf);
}

// Pin capacitance: charge that D's source delivers over its rise ramp (slew 0.1224745 ns), over
// the 1.8 V swing, with the latch closed; within 3% of rise_capacitance (a factor of 2 is 50% off).
TEST(HandCapacitance, DRiseChargeOverTheRamp) {
  POINTS_OR_FAIL(pts);
  const double c_lib = pts.at("D//capacitance@0", "rise_capacitance");
  const Meas m = run_deck("capacitance.sp", {});
  const double c_hand = -m.at("qd_rise") / kVdd / 1e-12;
  const double c_tail = -m.at("qd_rise_tail") / kVdd / 1e-12;
  std::cout << "D rise_capacitance " << c_lib << " pF; hand, over the ramp " << c_hand
            << " pF (" << (c_hand / c_lib - 1) * 100 << "%), over the ramp and 0.8 ns " << c_tail << " pF\n";
  EXPECT_LT(m.at("q1_max"), kGlitch * kVdd) << "the latch was not closed";
  EXPECT_NEAR(c_hand, c_lib, 0.03 * c_lib);
}

// The other capacitance figures by the same definition (charge over the ramp alone): D fall,
// GATE rise, GATE fall, each within 3%.
TEST(HandCapacitance, FallAndGateChargeOverTheRamp) {
  POINTS_OR_FAIL(pts);
  const Meas m = run_deck("capacitance.sp", {});
  struct Case { const char* pin; const char* attr; const char* q; double sign; };
  for (const Case& k : {Case{"D", "fall_capacitance", "qd_fall", 1.0},
                        Case{"GATE", "rise_capacitance", "qg_rise", -1.0},
                        Case{"GATE", "fall_capacitance", "qg_fall", 1.0}}) {
    const double c_lib = pts.at(std::string(k.pin) + "//capacitance@0", k.attr);
    const double c_hand = k.sign * m.at(k.q) / kVdd / 1e-12;
    const double c_tail = k.sign * m.at(std::string(k.q) + "_tail") / kVdd / 1e-12;
    std::cout << k.pin << " " << k.attr << " " << c_lib << " pF; hand, over the ramp " << c_hand
              << " pF (" << (c_hand / c_lib - 1) * 100 << "%), over the ramp and 0.8 ns " << c_tail
              << " pF (" << (c_tail / c_lib - 1) * 100 << "%)\n";
    EXPECT_NEAR(c_hand, c_lib, 0.03 * c_lib) << k.pin << " " << k.attr;
  }
}

// D->Q at an unseen point (D slew 0.2 ns, Q load 0.02 pF): every delay and transition within 2% of
// a plain deck's. Rise and fall differ by far more than 2% here, so a swapped edge fails, and so
// does a factor of 2.
TEST(HandDelay, UnseenPointAgainstAPlainDeck) {
  POINTS_OR_FAIL(pts);
  const Meas m = run_deck("delay_unseen.sp", {});
  struct Case { const char* table; const char* meas; };
  for (const Case& k : {Case{"cell_rise", "d_rise"}, Case{"cell_fall", "d_fall"},
                        Case{"rise_transition", "s_rise"}, Case{"fall_transition", "s_fall"}}) {
    const double v = pts.at("Q/D/combinational@0.2,0.02", k.table);
    const double hand = m.at(k.meas) / kNs;
    std::cout << k.table << ": decor point " << v << " ns, plain deck " << hand << " ns ("
              << (v / hand - 1) * 100 << "%)\n";
    EXPECT_NEAR(v, hand, 0.02 * hand) << k.table;
  }
  EXPECT_GT(std::abs(m.at("d_rise") / m.at("d_fall") - 1), 0.1) << "rise and fall too close to tell a swap";
}

}  // namespace test_app_hand
