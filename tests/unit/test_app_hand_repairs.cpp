// Written constraints of the committed samples at ss_125C_1v60 against plain decks.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <Eigen/Dense>

#include "hand_deck.h"
#include "kit/liberty.h"
#include "table/table.h"

namespace test_app_hand_repairs {

using namespace hand_deck;
namespace kit = decor::kit;
namespace table = decor::table;

namespace {

// the decks' corner: the kit's model section, temperature and supply
struct DeckCorner {
  std::string name, process;
  double temp_c, vdd;
};
const DeckCorner kSlow{"ss_125C_1v60", "ss", 125, 1.60};

constexpr double kBound = 8 * kPs;              // setup, hold and min_pulse_width
constexpr double kAuxRamp = 0.05 * kNs / 0.6;   // edges that no table indexes
constexpr double kOldHeld = 4 * kNs;            // old levels before the first measured ramp

// the decks' sweep copies, ps from the written value
const std::vector<int> kConstraintSweep = {-64, -56, -48, -40, -32, -24, -16, -8, 0, 8, 16, 24, 32, 40, 48, 56, 64};
const std::vector<int> kPulseSweep = {-32, -24, -16, -8, 0, 8, 16, 24, 32, 40, 48, 56};

std::string copy_name(int k) {
  char b[16];
  std::snprintf(b, sizeof b, "%c%02d", k < 0 ? 'm' : 'p', std::abs(k));
  return b;
}

// "V + 8 ps"
std::string offset_text(int k) { return (k < 0 ? "V - " : "V + ") + std::to_string(std::abs(k)) + " ps"; }

std::string ps(double t) {
  char b[32];
  std::snprintf(b, sizeof b, "%.1f ps", t / kPs);
  return b;
}

std::string volts(double x) {
  char b[32];
  std::snprintf(b, sizeof b, "%.3g V", x);
  return b;
}

std::string ratio(double x) {
  char b[32];
  std::snprintf(b, sizeof b, "%.3fx", x);
  return b;
}

std::string verdict(const std::string& why) { return why.empty() ? "pass" : "fail (" + why + ")"; }

// ---- the committed sample

struct Sample {
  std::string path, cell;
  kit::Group lib;
  double load_pf = 0;   // the constraint load of its header comment
};

Sample read_sample(const DeckCorner& c, const std::string& cell) {
  Sample s;
  s.path = std::string(DECOR_SOURCE_DIR) + "/lib/" + c.name + "/" + cell + ".lib";
  s.cell = cell;
  s.lib = kit::parse_liberty_file(s.path);
  if (!s.lib.child("cell", cell)) throw std::runtime_error(s.path + ": no cell " + cell);
  const kit::HeaderFacts h = kit::read_header(s.lib);
  if (std::abs(h.voltage - c.vdd) > 1e-9 || std::abs(h.temperature - c.temp_c) > 1e-9)
    throw std::runtime_error(s.path + ": operating conditions are not " + c.name);
  std::smatch m;
  const std::string text = hand_deck::read(s.path);
  if (!std::regex_search(text, m, std::regex(R"(load the watched output with ([0-9.eE+-]+) pF)")))
    throw std::runtime_error(s.path + ": the header comment names no constraint load");
  s.load_pf = std::stod(m[1]);
  return s;
}

// the group of pin, related_pin, timing_type and when (empty: none), or null where not written
const kit::Group* timing_group(const Sample& s, const std::string& pin, const std::string& related,
                               const std::string& type, const std::string& when) {
  const kit::Group* p = s.lib.child("cell", s.cell)->child("pin", pin);
  if (!p) return nullptr;
  for (const kit::Group* t : p->children("timing"))
    if (t->value("related_pin") == related && t->value("timing_type") == type && t->value("when") == when) return t;
  return nullptr;
}

table::Table read_table(const kit::Group& timing, const std::string& name) {
  const kit::Group* g = timing.child(name);
  if (!g || !g->attr("index_1") || !g->attr("values")) throw std::runtime_error(timing.where() + ": no " + name);
  const auto i1 = kit::numbers(*g->attr("index_1"), g->where());
  const auto values = kit::numbers(*g->attr("values"), g->where());
  if (!g->attr("index_2")) return table::Table(i1, values);
  const auto i2 = kit::numbers(*g->attr("index_2"), g->where());
  if (values.size() != i1.size() * i2.size()) throw std::runtime_error(g->where() + ": values do not fit the indices");
  Eigen::MatrixXd v(i1.size(), i2.size());
  for (size_t r = 0; r < i1.size(); ++r)
    for (size_t c = 0; c < i2.size(); ++c) v(r, c) = values[r * i2.size() + c];
  return table::Table(i1, i2, v);
}

// An arc that the sample leaves out must stand on signoff/pending.
void expect_pending(const DeckCorner& c, const std::string& cell, const std::string& arc) {
  const std::string row = "missed:arc:" + cell + "/" + c.name + "/" + arc;
  std::istringstream in(hand_deck::read(std::string(DECOR_SOURCE_DIR) + "/signoff/pending"));
  bool found = false;
  for (std::string line, first; std::getline(in, line);) {
    std::istringstream words(line);
    if (words >> first && first == row) found = true;
  }
  std::cout << arc << " is not written in " << c.name << "/" << cell << ".lib; signoff/pending "
            << (found ? "holds " : "lacks ") << row << "\n";
  EXPECT_TRUE(found) << row << " is not on signoff/pending";
}

std::map<std::string, std::string> with_corner(const DeckCorner& c, std::map<std::string, std::string> fields) {
  fields["PROCESS"] = c.process;
  fields["TEMP_C"] = num(c.temp_c);
  fields["VDD"] = num(c.vdd);
  return fields;
}

// a .meas line that ngspice either answered or reported as failed
bool measured(const Meas& m, const std::string& k) {
  if (m.has(k)) return true;
  if (m.failed.count(k)) return false;
  throw std::runtime_error("the deck has no measurement " + k);
}

// Pushout rule from .meas d_<c> (CLK->Q at 50%; failed: no crossing), b_<c> (a crossing back
// through 50%; failed: none) and e_<c> (the output at the end). Empty when it passes.
std::string pushout(const Meas& m, const std::string& c, double d, double d_ref, double v_new, double vdd) {
  if (d < 0) return "moved " + ps(-d) + " before CLK";
  if (d > kPushout * d_ref) return "pushed out " + ratio(d / d_ref);
  if (measured(m, "b_" + c)) return "crossed back through 50%";
  if (std::abs(m.at("e_" + c) - v_new) > kGlitch * vdd) return "ends at " + volts(m.at("e_" + c));
  return "";
}

// a sweep's verdicts by offset from the written value (ps), empty where the copy passes
using Sweep = std::vector<std::pair<int, std::string>>;

const std::string& at_offset(const Sweep& sweep, int k) {
  const auto it = std::find_if(sweep.begin(), sweep.end(), [k](const auto& x) { return x.first == k; });
  if (it == sweep.end()) throw std::runtime_error("no copy at " + offset_text(k));
  return it->second;
}

// the first offset from which every copy passes
std::string first_pass(const Sweep& sweep) {
  std::string at = "none";
  for (auto it = sweep.rbegin(); it != sweep.rend() && it->second.empty(); ++it)
    at = offset_text(it->first);
  return at;
}

// The check of a written setup or hold V: V + 8 ps must pass and V - 8 ps fail.
void check_constraint(double v, const Sweep& sweep, const std::string& edge) {
  std::cout << "first passing offset " << first_pass(sweep) << "\n";
  EXPECT_EQ(at_offset(sweep, 8), "") << edge << " at V + 8 ps = " << ps(v + kBound);
  EXPECT_NE(at_offset(sweep, -8), "") << edge << " at V - 8 ps = " << ps(v - kBound) << " passes";
}

// One copy of a pulse deck by name and width: true when every data case passes. It prints what
// each case did and ends the line.
using PulseJudge = std::function<bool(const std::string& copy, double width)>;

// The check of a written pulse width V with its ramp bound b: where the bound passes it is the
// needed value, and V must lie within 8 ps of it; otherwise V + 8 ps must pass and V - 8 ps fail,
// a width below the bound failing. The sweep's copies are printed too.
void check_pulse(double v, double b, const PulseJudge& judge) {
  std::cout << "ramp bound " << ps(b) << ":";
  const bool bound_passes = judge("bnd", b);
  Sweep sweep;
  for (int k : kPulseSweep) {
    const double w = v + k * kPs;
    std::cout << offset_text(k) << ", " << ps(w) << ":";
    if (w < b) std::cout << " below the ramp bound, fail\n";
    sweep.emplace_back(k, w >= b && judge(copy_name(k), w) ? "" : "fail");
  }
  std::cout << "first passing width " << (bound_passes ? "the ramp bound" : first_pass(sweep)) << "\n";
  if (bound_passes) {
    std::cout << "the ramp bound passes, so it is the needed value: |V - bound| = " << ps(std::abs(v - b)) << "\n";
    EXPECT_LE(std::abs(v - b), kBound) << "written " << ps(v) << ", needed the bound " << ps(b);
    return;
  }
  EXPECT_EQ(at_offset(sweep, 8), "") << "V + 8 ps = " << ps(v + kBound);
  if (v - kBound >= b) {
    EXPECT_NE(at_offset(sweep, -8), "") << "V - 8 ps = " << ps(v - kBound) << " passes";
  }
}

}  // namespace

// DE setup_rising under !D&Q, fall_constraint at (0.01, 0.01) ns. Q0 = 1 and D low: a DE falling
// early enough keeps Q at 1 (glitch rule, the sampled value being Q0); a DE still high stores D.
TEST(HandSamples, EnableSetupUnderNotDAndQKeepsQ) {
  const std::string cell = "sky130_fd_sc_hd__edfxtp_1";
  const Sample s = read_sample(kSlow, cell);
  const kit::Group* t = timing_group(s, "DE", "CLK", "setup_rising", "!D&Q");
  if (!t) return expect_pending(kSlow, cell, "DE/CLK/setup_rising/!D&Q");
  const double v = table::lookup(read_table(*t, "fall_constraint"), 0.01, 0.01) * kNs;
  const double vdd = kSlow.vdd, rk = 0.01 * kNs / 0.6, re = 0.01 * kNs / 0.6;
  std::cout << kSlow.name << " " << cell << " DE setup_rising !D&Q fall_constraint (0.01, 0.01): " << ps(v)
            << "; load " << s.load_pf << " pF\n";
  const Meas m = run_deck("flop_de_setup_sweep.sp",
                          with_corner(kSlow, {{"CLK_SLEW_NS", "0.01"}, {"DE_SLEW_NS", "0.01"},
                                              {"LOAD_PF", num(s.load_pf)}, {"V_NS", num(v / kNs)}}));

  // edges as simulated, the old levels' time, the reference and the window
  EXPECT_NEAR(m.at("tk") - m.at("te_p08"), v + kBound, 0.05 * kPs);
  EXPECT_NEAR(m.at("tk") - m.at("te_m08"), v - kBound, 0.05 * kPs);
  const double first = std::min({m.at("te_ref") - kAuxRamp / 2, m.at("te_p64") - re / 2, m.at("tk") - rk / 2});
  EXPECT_GE(first - (m.at("tdf") + kAuxRamp / 2), kOldHeld);
  ASSERT_GE(m.at("z_ref"), (1 - kGlitch) * vdd) << "the reference's init edge did not store 1";
  ASSERT_TRUE(measured(m, "d_ref")) << "the reference's Q never fell";
  const double d_ref = m.at("d_ref"), s_ref = m.at("s_ref");
  EXPECT_GE(m.at("tend") - (m.at("tk") + rk / 2), kPushout * d_ref + 0.3 * kNs + 3 * s_ref);
  std::cout << "reference CLK->Q " << ps(d_ref) << ", Q slew " << ps(s_ref) << "\n";

  Sweep sweep;
  for (int k : kConstraintSweep) {
    const std::string c = copy_name(k);
    ASSERT_GE(m.at("z_" + c), (1 - kGlitch) * vdd) << "copy " << c << ": the init edge did not store 1";
    const double low = m.at("lo_" + c);
    sweep.emplace_back(k, vdd - low > kGlitch * vdd ? "Q left 1" : "");
    std::cout << "DE " << ps(v + k * kPs) << " before CLK (" << offset_text(k) << "): lowest Q " << volts(low)
              << ", " << verdict(sweep.back().second) << "\n";
  }
  check_constraint(v, sweep, "DE falling before CLK");
}

// D hold_rising under DE, rise_constraint at (0.01, 0.01) ns. Q0 = 1, what the new levels store:
// CLK samples D low, so Q must fall within 1.10x the CLK->Q with D rising 2 ns after CLK.
TEST(HandSamples, DataHoldUnderEnableStoresTheOldZero) {
  const std::string cell = "sky130_fd_sc_hd__edfxtp_1";
  const Sample s = read_sample(kSlow, cell);
  const kit::Group* t = timing_group(s, "D", "CLK", "hold_rising", "DE");
  if (!t) return expect_pending(kSlow, cell, "D/CLK/hold_rising/DE");
  const double v = table::lookup(read_table(*t, "rise_constraint"), 0.01, 0.01) * kNs;
  const double vdd = kSlow.vdd, rk = 0.01 * kNs / 0.6, rd = 0.01 * kNs / 0.6;
  std::cout << kSlow.name << " " << cell << " D hold_rising DE rise_constraint (0.01, 0.01): " << ps(v) << "; load "
            << s.load_pf << " pF\n";
  const Meas m = run_deck("flop_d_hold_sweep.sp",
                          with_corner(kSlow, {{"CLK_SLEW_NS", "0.01"}, {"D_SLEW_NS", "0.01"},
                                              {"LOAD_PF", num(s.load_pf)}, {"V_NS", num(v / kNs)}}));

  // edges as simulated, the old levels' time, the reference and the window
  EXPECT_NEAR(m.at("td_p08") - m.at("tk"), v + kBound, 0.05 * kPs);
  EXPECT_NEAR(m.at("td_m08") - m.at("tk"), v - kBound, 0.05 * kPs);
  const double first = std::min(m.at("td_m64") - rd / 2, m.at("tk") - rk / 2);
  EXPECT_GE(first - (m.at("tdf") + kAuxRamp / 2), kOldHeld);
  ASSERT_GE(m.at("z_ref"), (1 - kGlitch) * vdd) << "the reference's init edge did not store 1";
  ASSERT_TRUE(measured(m, "d_ref")) << "the reference's Q never fell";
  const double d_ref = m.at("d_ref"), s_ref = m.at("s_ref");
  const double last = std::max(m.at("tk") + rk / 2, m.at("td_p64") + rd / 2);
  EXPECT_GE(m.at("tend") - last, kPushout * d_ref + 0.3 * kNs + 3 * s_ref);
  std::cout << "reference CLK->Q " << ps(d_ref) << ", Q slew " << ps(s_ref) << "\n";

  Sweep sweep;
  for (int k : kConstraintSweep) {
    const std::string c = copy_name(k);
    ASSERT_GE(m.at("z_" + c), (1 - kGlitch) * vdd) << "copy " << c << ": the init edge did not store 1";
    const bool fell = measured(m, "d_" + c);
    sweep.emplace_back(k, fell ? pushout(m, c, m.at("d_" + c), d_ref, 0, vdd) : "Q never fell");
    std::cout << "D rising " << ps(v + k * kPs) << " after CLK (" << offset_text(k) << "): CLK->Q "
              << (fell ? ps(m.at("d_" + c)) + " (" + ratio(m.at("d_" + c) / d_ref) + ")" : "none") << ", "
              << verdict(sweep.back().second) << "\n";
  }
  check_constraint(v, sweep, "D rising after CLK");
}

namespace {

// sdlclkp_2's CLK low pulse (min_pulse_width fall_constraint) at CLK slew `slew_ns`, SCE low:
// GATE rising while CLK is high must give a whole GCLK pulse after CLK rises, within 1.10x the
// delay after a low pulse 2 ns wider than its ramp; GATE falling must leave GCLK below 10% of the
// swing from the end of CLK's rising ramp on. The width is the greater of the two.
void check_gate_low_pulse(double slew_ns) {
  const std::string cell = "sky130_fd_sc_hd__sdlclkp_2";
  const Sample s = read_sample(kSlow, cell);
  const kit::Group* t = timing_group(s, "CLK", "CLK", "min_pulse_width", "");
  if (!t) return expect_pending(kSlow, cell, "CLK/CLK/min_pulse_width");
  const table::Table tab = read_table(*t, "fall_constraint");
  // an index value given to four places is the entry itself
  for (double x : tab.index_1)
    if (std::abs(x - slew_ns) < 1e-4) slew_ns = x;
  const double v = table::lookup(tab, slew_ns) * kNs;
  const double vdd = kSlow.vdd, r = slew_ns * kNs / 0.6, wide = r + 2 * kNs;
  std::cout << kSlow.name << " " << cell << " CLK min_pulse_width fall_constraint (" << num(slew_ns) << "): " << ps(v)
            << ", ramp bound " << ps(r) << "; load " << s.load_pf << " pF\n";
  auto deck = [&](int gate_old) {
    return run_deck("gating_low_pulse_sweep.sp",
                    with_corner(kSlow, {{"CLK_SLEW_NS", num(slew_ns)}, {"LOAD_PF", num(s.load_pf)},
                                        {"V_NS", num(v / kNs)}, {"GATE_OLD", std::to_string(gate_old)}}));
  };
  const Meas up = deck(0), down = deck(1);

  // widths as simulated, the reference and the window
  for (const Meas* m : {&up, &down}) {
    EXPECT_NEAR(m->at("pw_p08"), std::max(v + kBound, r), 0.05 * kPs);
    EXPECT_NEAR(m->at("pw_m08"), std::max(v - kBound, r), 0.05 * kPs);
    EXPECT_NEAR(m->at("pw_bnd"), r, 0.05 * kPs);
  }
  const double tf = up.at("tf");
  ASSERT_TRUE(measured(up, "u_ref")) << "the wide low pulse gave no GCLK pulse with GATE rising";
  EXPECT_LE(down.at("h_ref"), kGlitch * vdd) << "the wide low pulse let GCLK up with GATE falling";
  const double d_ref = up.at("u_ref") - (tf + wide), s_ref = up.at("s_ref");
  EXPECT_GE(up.at("tend") - (tf + wide + r / 2), kPushout * d_ref + 0.3 * kNs + 3 * s_ref);
  std::cout << "reference CLK->GCLK " << ps(d_ref) << ", GCLK slew " << ps(s_ref) << "\n";

  // GATE rising: a whole pulse; GATE falling: GCLK low from the end of CLK's rise
  auto judge = [&](const std::string& c, double w) {
    std::string rise = "no pulse";
    if (measured(up, "u_" + c)) rise = pushout(up, c, up.at("u_" + c) - (tf + w), d_ref, vdd, vdd);
    const double high = down.at("h_" + c);
    const std::string fall = high > kGlitch * vdd ? "above 10% of the swing" : "";
    std::cout << " GATE rising "
              << (measured(up, "u_" + c) ? ps(up.at("u_" + c) - (tf + w)) + " " : std::string()) << verdict(rise)
              << "; GATE falling, highest GCLK after CLK's rise " << volts(high) << ", " << verdict(fall) << "\n";
    return rise.empty() && fall.empty();
  };
  check_pulse(v, r, judge);
}

}  // namespace

// the entry at CLK slew 0.1245 ns
TEST(HandSamples, ClockGateLowPulseAtItsEntry) { check_gate_low_pulse(0.1245); }

// between the entries at 0.1245 and 0.5 ns
TEST(HandSamples, ClockGateLowPulseBetweenEntries) { check_gate_low_pulse(0.1308); }

// sdfxtp_1's CLK low pulse (min_pulse_width fall_constraint) at CLK slew 0.163 ns, data D with SCD
// and SCE low, per data edge: Q takes the new D within 1.10x the CLK->Q after a low pulse 2 ns
// wider than its ramp, counted from the rise that ends the pulse. The width is the greater.
TEST(HandSamples, ScanFlopLowPulseNearItsRampBound) {
  const std::string cell = "sky130_fd_sc_hd__sdfxtp_1";
  const Sample s = read_sample(kSlow, cell);
  const kit::Group* t = timing_group(s, "CLK", "CLK", "min_pulse_width", "");
  if (!t) return expect_pending(kSlow, cell, "CLK/CLK/min_pulse_width");
  const double slew_ns = 0.163;
  const double v = table::lookup(read_table(*t, "fall_constraint"), slew_ns) * kNs;
  const double vdd = kSlow.vdd, r = slew_ns * kNs / 0.6, wide = r + 2 * kNs;
  std::cout << kSlow.name << " " << cell << " CLK min_pulse_width fall_constraint (" << num(slew_ns) << "): " << ps(v)
            << ", ramp bound " << ps(r) << "; load " << s.load_pf << " pF\n";
  auto deck = [&](int d_old) {
    return run_deck("flop_low_pulse_sweep.sp",
                    with_corner(kSlow, {{"CLK_SLEW_NS", num(slew_ns)}, {"LOAD_PF", num(s.load_pf)},
                                        {"V_NS", num(v / kNs)}, {"D_OLD", std::to_string(d_old)},
                                        {"TOWARD", d_old ? "FALL" : "RISE"}, {"BACK", d_old ? "RISE" : "FALL"}}));
  };
  const std::vector<Meas> runs = {deck(0), deck(1)};
  const char* edge[] = {"D rising", "D falling"};

  // edges as simulated, the old levels' time, each edge's reference and window
  std::vector<double> d_ref(2);
  for (int e = 0; e < 2; ++e) {
    const Meas& m = runs[e];
    EXPECT_NEAR(m.at("pw_p08"), std::max(v + kBound, r), 0.05 * kPs);
    EXPECT_NEAR(m.at("pw_m08"), std::max(v - kBound, r), 0.05 * kPs);
    EXPECT_NEAR(m.at("pw_bnd"), r, 0.05 * kPs);
    EXPECT_GE(m.at("tdm") - kAuxRamp / 2 - (m.at("ti") + kAuxRamp / 2), kOldHeld);
    ASSERT_NEAR(m.at("z_ref"), e * vdd, kGlitch * vdd) << edge[e] << ": the init edge did not store " << e;
    ASSERT_TRUE(measured(m, "d_ref")) << edge[e] << ": Q did not move after the wide low pulse";
    d_ref[e] = m.at("d_ref");
    const double s_ref = std::abs(m.at("t80_ref") - m.at("t20_ref"));
    EXPECT_GE(m.at("tend") - (m.at("tf") + wide + r / 2), kPushout * d_ref[e] + 0.3 * kNs + 3 * s_ref);
    std::cout << edge[e] << ": reference CLK->Q " << ps(d_ref[e]) << ", Q slew " << ps(s_ref) << "\n";
  }

  auto judge = [&](const std::string& c, double) {
    bool pass = true;
    for (int e = 0; e < 2; ++e) {
      const Meas& m = runs[e];
      EXPECT_NEAR(m.at("z_" + c), e * vdd, kGlitch * vdd) << edge[e] << ", copy " << c << ": no Q0 as the window opens";
      const bool moved = measured(m, "d_" + c);
      const std::string why = moved ? pushout(m, c, m.at("d_" + c), d_ref[e], (1 - e) * vdd, vdd) : "Q never moved";
      std::cout << (e ? "; " : " ") << edge[e] << " " << (moved ? ps(m.at("d_" + c)) + " " : std::string())
                << verdict(why);
      pass = pass && why.empty();
    }
    std::cout << "\n";
    return pass;
  };
  check_pulse(v, r, judge);
}

}  // namespace test_app_hand_repairs
