// The flops sdfxtp_1 and edfxtp_1 against hand-timed decks.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "decor_run.h"
#include "hand_deck.h"

namespace test_app_hand_flop {

using namespace hand_deck;

namespace {

const char* kCell = "sky130_fd_sc_hd__sdfxtp_1";
const char* kSetup = "D/CLK/setup_rising/!SCE@0.5,0.5";
const char* kHold = "D/CLK/hold_rising/!SCE@0.5,0.5";
const char* kClkQ = "Q/CLK/rising_edge@0.122474,0.00344101";

const std::vector<std::string> kEntries = {kSetup, kHold, "Q/CLK/rising_edge@0.1224740,0.0034410100"};

const Points& points() {
  static const Points p = make_points(kCell, kEntries, "test_app_hand_flop.points");
  return p;
}

const char* kEnableCell = "sky130_fd_sc_hd__edfxtp_1";
const char* kDeHold = "DE/CLK/hold_rising/D&!Q@0.5,0.5";

const Points& enable_points() {
  static const Points p = make_points(kEnableCell, {kDeHold}, "test_app_hand_flop_de.points");
  return p;
}

// A constraint value V is checked at V + 3 ps (must pass) and V - 3 ps (must fail), so a value off
// by more than 3 ps either way fails: a factor of 2 or the other data edge's value (which differ
// from V by more than 3 ps here, as each test first shows). One more run at the factor of 2 on the
// failing side (half a positive value, twice a negative one) must fail too.
constexpr double kOffset = 3 * kPs;
constexpr double kMinGap = 6 * kPs;   // a value this far from V fails the bracket around V

// Q took 1 after CLK: .meas d_<k> (CLK->Q at 50%; missing: no rise), b_<k> (a 50% fall after it;
// missing: none), e_<k> (Q at the end). Empty when taken, else why not.
std::string takes_one(const Meas& m, const std::string& k, double d_ref) {
  if (m.at("z_" + k) > kGlitch * kVdd) return "Q high before CLK: " + num(m.at("z_" + k)) + " V";
  if (!m.has("d_" + k)) return "Q never rose";
  const double d = m.at("d_" + k);
  if (d > kPushout * d_ref) return "pushed out " + num(d / d_ref) + "x";
  if (!m.failed.count("b_" + k)) return "fell back through 50%";
  if (m.at("e_" + k) < (1 - kGlitch) * kVdd) return "ends at " + num(m.at("e_" + k)) + " V";
  return "";
}

std::string delay_text(const Meas& m, const std::string& k, double d_ref) {
  return m.has("d_" + k) ? num(m.at("d_" + k) / kPs) + " ps (" + num(m.at("d_" + k) / d_ref) + "x)"
                         : std::string("no 50% rise");
}

// the run at the factor of 2 on the failing side: half a positive value, twice a negative one
double factor_two(double v) { return v > 0 ? v / 2 : 2 * v; }

}  // namespace

// the set-ups that the other tests read, which ctest runs first
TEST(HandPoints, DecorPointAnswersEveryScanFlopEntry) {
  POINTS_OR_FAIL(pts);
  EXPECT_EQ(pts.values.size(), kEntries.size());
}

TEST(HandPoints, DecorPointAnswersTheEnableFlopEntry) {
  const Points& pts = enable_points();
  ASSERT_TRUE(pts.error.empty()) << pts.error;
  EXPECT_EQ(pts.values.size(), 1u);
}

// setup_rising rise_constraint S: D rising S + 3 ps before CLK's rise is stored (Q within 1.10x
// the CLK->Q with D 4 ns early, high to the end); S - 3 ps and S/2 are not.
TEST(HandFlopSetup, DRiseAgainstClockRise) {
  POINTS_OR_FAIL(pts);
  const double s = pts.at(kSetup, "rise_constraint") * kNs;
  const double sf = pts.at(kSetup, "fall_constraint") * kNs;
  std::cout << "setup_rising D !SCE (0.5, 0.5): rise_constraint " << s / kPs << " ps, fall_constraint " << sf / kPs
            << " ps\n";
  // the bracket tells the other edge's value and a factor of 2 apart
  EXPECT_GT(std::abs(sf - s), kMinGap);
  EXPECT_GT(std::abs(s - factor_two(s)), kMinGap);
  const Meas m = run_deck("flop_setup.sp", {{"X_PASS_NS", num((s + kOffset) / kNs)},
                                            {"X_FAIL_NS", num((s - kOffset) / kNs)},
                                            {"X_HALF_NS", num(factor_two(s) / kNs)}});
  EXPECT_NEAR(m.at("tk") - m.at("tp"), s + kOffset, 0.05 * kPs);
  EXPECT_NEAR(m.at("tk") - m.at("tf"), s - kOffset, 0.05 * kPs);
  EXPECT_NEAR(m.at("tk") - m.at("th"), factor_two(s), 0.05 * kPs);
  EXPECT_LE(m.at("z_r"), kGlitch * kVdd);
  const double d_ref = m.at("d_r");
  const std::string pass = takes_one(m, "p", d_ref), fail = takes_one(m, "f", d_ref), half = takes_one(m, "h", d_ref);
  std::cout << "reference CLK->Q " << d_ref / kPs << " ps; S+3 ps: " << delay_text(m, "p", d_ref) << ", "
            << (pass.empty() ? "stored" : pass) << "; S-3 ps: " << delay_text(m, "f", d_ref) << ", "
            << (fail.empty() ? "stored" : fail) << "; factor 2: " << delay_text(m, "h", d_ref) << ", "
            << (half.empty() ? "stored" : half) << "\n";
  EXPECT_EQ(pass, "") << "D " << (s + kOffset) / kPs << " ps before CLK";
  EXPECT_NE(fail, "") << "D " << (s - kOffset) / kPs << " ps before CLK was stored in time";
  EXPECT_NE(half, "") << "D " << factor_two(s) / kPs << " ps before CLK was stored in time";
}

// hold_rising fall_constraint H, from a stored 0 (what the new level of D stores): D falling H +
// 3 ps after CLK's rise (before it when negative) lets Q rise to the 1 that D held, within 1.10x
// the CLK->Q with D falling 2 ns after CLK, high to the end; H - 3 ps and 2H (H negative) do not.
TEST(HandFlopHold, DFallStoresTheOldOne) {
  POINTS_OR_FAIL(pts);
  const double h = pts.at(kHold, "fall_constraint") * kNs;
  const double hr = pts.at(kHold, "rise_constraint") * kNs;
  std::cout << "hold_rising D !SCE (0.5, 0.5): fall_constraint " << h / kPs << " ps, rise_constraint " << hr / kPs
            << " ps\n";
  EXPECT_GT(std::abs(hr - h), kMinGap);
  EXPECT_GT(std::abs(h - factor_two(h)), kMinGap);
  const Meas m = run_deck("flop_hold.sp", {{"Y_PASS_NS", num((h + kOffset) / kNs)},
                                           {"Y_FAIL_NS", num((h - kOffset) / kNs)},
                                           {"Y_TWICE_NS", num(factor_two(h) / kNs)}});
  EXPECT_NEAR(m.at("tp") - m.at("tk"), h + kOffset, 0.05 * kPs);
  EXPECT_NEAR(m.at("tf") - m.at("tk"), h - kOffset, 0.05 * kPs);
  EXPECT_NEAR(m.at("tt") - m.at("tk"), factor_two(h), 0.05 * kPs);
  EXPECT_LE(m.at("z_r"), kGlitch * kVdd);
  const double d_ref = m.at("d_r");
  const std::string pass = takes_one(m, "p", d_ref), fail = takes_one(m, "f", d_ref), twice = takes_one(m, "t", d_ref);
  std::cout << "reference CLK->Q " << d_ref / kPs << " ps; H+3 ps: " << delay_text(m, "p", d_ref) << ", "
            << (pass.empty() ? "stored" : pass) << "; H-3 ps: " << delay_text(m, "f", d_ref) << ", "
            << (fail.empty() ? "stored" : fail) << "; factor 2: " << delay_text(m, "t", d_ref) << ", "
            << (twice.empty() ? "stored" : twice) << "\n";
  EXPECT_EQ(pass, "") << "D falling " << (h + kOffset) / kPs << " ps after CLK";
  EXPECT_NE(fail, "") << "D falling " << (h - kOffset) / kPs << " ps after CLK still let Q rise in time";
  EXPECT_NE(twice, "") << "D falling " << factor_two(h) / kPs << " ps after CLK still let Q rise in time";
}

// CLK->Q at CLK slew 0.1224740 ns and load 0.0034410100 pF, the slowest of the six side states:
// cell_rise and cell_fall within 2% of the hand deck's slowest copy; transitions printed.
TEST(HandFlopDelay, ClockToQSlowestSideState) {
  POINTS_OR_FAIL(pts);
  const Meas m = run_deck("flop_clk_q.sp", {});
  double dr = 0, df = 0, sr = 0, sf = 0;
  for (int k = 1; k <= 6; ++k) {
    const std::string i = std::to_string(k);
    EXPECT_LE(std::abs(m.at("z" + i)), kGlitch * kVdd) << "copy " << k << " did not store 0 first";
    dr = std::max(dr, m.at("dr" + i));
    df = std::max(df, m.at("df" + i));
    sr = std::max(sr, m.at("sr" + i));
    sf = std::max(sf, m.at("sf" + i));
  }
  const double cr = pts.at(kClkQ, "cell_rise") * kNs, cf = pts.at(kClkQ, "cell_fall") * kNs;
  const double rt = pts.at(kClkQ, "rise_transition") * kNs, ft = pts.at(kClkQ, "fall_transition") * kNs;
  std::cout << "cell_rise " << cr / kPs << " ps, hand " << dr / kPs << " ps; cell_fall " << cf / kPs << " ps, hand "
            << df / kPs << " ps; rise_transition " << rt / kPs << " ps, hand " << sr / kPs << " ps; fall_transition "
            << ft / kPs << " ps, hand " << sf / kPs << " ps\n";
  EXPECT_NEAR(cr, dr, 0.02 * dr);
  EXPECT_NEAR(cf, df, 0.02 * df);
}

// hold_rising fall_constraint H of DE under D&!Q (edfxtp_1): CLK samples DE high with D high over
// a stored 0, so Q must rise although DE falls just after CLK. DE falling H + 3 ps after CLK's
// rise lets Q rise within 1.10x the CLK->Q with DE held high, high to the end; H - 3 ps and 2H
// (H negative) leave the flop holding 0, or push Q out.
TEST(HandFlopHold, EnableFallingJustAfterClockLetsQRise) {
  const Points& pts = enable_points();
  ASSERT_TRUE(pts.error.empty()) << pts.error;
  const double h = pts.at(kDeHold, "fall_constraint") * kNs;
  const double hr = pts.at(kDeHold, "rise_constraint") * kNs;
  std::cout << "hold_rising DE D&!Q (0.5, 0.5): fall_constraint " << h / kPs << " ps, rise_constraint " << hr / kPs
            << " ps\n";
  EXPECT_GT(std::abs(hr - h), kMinGap);
  EXPECT_GT(std::abs(h - factor_two(h)), kMinGap);
  const Meas m = run_deck("flop_de_hold.sp", {{"Y_PASS_NS", num((h + kOffset) / kNs)},
                                              {"Y_FAIL_NS", num((h - kOffset) / kNs)},
                                              {"Y_TWICE_NS", num(factor_two(h) / kNs)}});
  EXPECT_NEAR(m.at("tp") - m.at("tk"), h + kOffset, 0.05 * kPs);
  EXPECT_NEAR(m.at("tf") - m.at("tk"), h - kOffset, 0.05 * kPs);
  EXPECT_NEAR(m.at("tt") - m.at("tk"), factor_two(h), 0.05 * kPs);
  EXPECT_LE(m.at("z_r"), kGlitch * kVdd);
  const double d_ref = m.at("d_r");
  const std::string pass = takes_one(m, "p", d_ref), fail = takes_one(m, "f", d_ref), twice = takes_one(m, "t", d_ref);
  std::cout << "reference CLK->Q " << d_ref / kPs << " ps; H+3 ps: " << delay_text(m, "p", d_ref) << ", "
            << (pass.empty() ? "stored" : pass) << "; H-3 ps: " << delay_text(m, "f", d_ref) << ", "
            << (fail.empty() ? "stored" : fail) << "; factor 2: " << delay_text(m, "t", d_ref) << ", "
            << (twice.empty() ? "stored" : twice) << "\n";
  EXPECT_EQ(pass, "") << "DE falling " << (h + kOffset) / kPs << " ps after CLK";
  EXPECT_NE(fail, "") << "DE falling " << (h - kOffset) / kPs << " ps after CLK still let Q rise in time";
  EXPECT_NE(twice, "") << "DE falling " << factor_two(h) / kPs << " ps after CLK still let Q rise in time";
}

// CLK->Q rise of edfxtp_1 at ss_125C_1v60 (slew 0.01 ns) against load, across the held-out point
// that found the bench's bug: nearly straight in the load, each step of 8.88 fF within 10 ps of
// the one before. The bench once took Q as started when it was within 10% of the rail after a slow
// init edge into the load; its steps were 47, 35 and 231 ps here (decor point, commit d41a5bf).
TEST(FlopDelayLoad, CellRiseAtLargeLoadsStartsFromTheRail) {
  decor_test::Folder f("decor-flop-delay-load");
  const auto corners = decor_test::run_decor("corners --out '" + (f.path() / "corners.toml").string() + "' --report '" +
                                             (f.path() / "corners.md").string() + "'", f.path(), "corners");
  ASSERT_EQ(corners.status, 0) << corners.err;
  const std::vector<double> loads = {0.1179723, 0.12684845, 0.1357246, 0.14460075};
  std::string args = "point --cell sky130_fd_sc_hd__edfxtp_1 --corner ss_125C_1v60 --run-root '" + f.path().string() +
                     "' --corners '" + (f.path() / "corners.toml").string() + "'";
  for (double l : loads) args += " --entry 'Q/CLK/rising_edge@0.01," + num(l) + "'";
  const auto r = decor_test::run_decor(args, f.path());
  ASSERT_EQ(r.status, 0) << r.err;
  std::vector<double> rise;
  std::istringstream ss(r.out);
  for (std::string line; std::getline(ss, line);)
    if (!line.empty() && line[0] == '{') rise.push_back(nlohmann::json::parse(line).at("values").at("cell_rise"));
  ASSERT_EQ(rise.size(), loads.size()) << r.out;
  std::cout << "cell_rise (ns) at loads 0.118 to 0.1446 pF:";
  for (double v : rise) std::cout << " " << v;
  std::cout << "\n";
  for (size_t i = 2; i < rise.size(); ++i) {
    const double step = rise[i] - rise[i - 1], before = rise[i - 1] - rise[i - 2];
    EXPECT_GT(step, 0);
    EXPECT_NEAR(step, before, 0.010) << "load " << loads[i];
  }
}

}  // namespace test_app_hand_flop
