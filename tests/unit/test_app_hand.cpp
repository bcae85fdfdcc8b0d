// Constraint definitions and pin capacitance of dlxtp_1 against second simulations timed by hand.
// The values under test come from `decor point` at tt_025C_1v80 (only the entries checked, one
// session); the hand decks in tests/cases/hand/ are plain `ngspice -b` runs that share no code
// with src/bench.
#include <fcntl.h>
#include <gtest/gtest.h>
#include <sys/file.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <nlohmann/json.hpp>
#include <optional>
#include <random>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>

namespace fs = std::filesystem;

namespace {

constexpr double kVdd = 1.8;
constexpr double kNs = 1e-9;
constexpr double kPs = 1e-12;
constexpr double kPushout = 1.10;    // criteria of the library header
constexpr double kGlitch = 0.10;
const char* kCell = "sky130_fd_sc_hd__dlxtp_1";
const char* kCorner = "tt_025C_1v80";

// entries under test: arc@index values, as `decor point` takes them
const char* kEntries[] = {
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

std::string pdk_root() {
  const char* r = std::getenv("PDK_ROOT");
  return (r && *r) ? r : throw std::runtime_error("PDK_ROOT is not set: the folder that holds the sky130A kit");
}

std::string read(const fs::path& p) {
  std::ifstream in(p);
  if (!in) throw std::runtime_error("cannot read " + p.string());
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

std::string quote(const std::string& s) { return "'" + s + "'"; }

int shell(const std::string& cmd) {
  const int rc = std::system(cmd.c_str());
  return WIFEXITED(rc) ? WEXITSTATUS(rc) : -1;
}

// ---- the values under test

struct Points {
  std::map<std::string, std::map<std::string, double>> values;   // entry -> table -> value
  std::string error;
  double at(const std::string& entry, const std::string& table) const {
    auto e = values.find(entry);
    if (e == values.end()) throw std::runtime_error("decor point gave no entry " + entry);
    auto t = e->second.find(table);
    if (t == e->second.end()) throw std::runtime_error("decor point gave no " + table + " for " + entry);
    return t->second;
  }
};

// One folder next to the decor binary, under a file lock: ctest runs each test in its own process;
// the first simulates, the others read every point from its result file.
Points make_points() {
  Points out;
  const fs::path t = fs::path(DECOR_BINARY).parent_path() / "test_app_hand.points";
  fs::create_directories(t);
  const int fd = ::open((t / "lock").c_str(), O_CREAT | O_RDWR, 0644);
  if (fd < 0 || ::flock(fd, LOCK_EX) != 0) {
    out.error = "cannot lock " + (t / "lock").string();
    return out;
  }
  const std::string cd = "cd " + quote(DECOR_SOURCE_DIR) + " && ";
  const std::string decor = quote(DECOR_BINARY);
  int rc = shell(cd + decor + " corners --out " + quote((t / "corners.toml").string()) + " --report " +
                 quote((t / "corners.md").string()) + " >" + quote((t / "corners.log").string()) + " 2>&1");
  if (rc != 0) {
    out.error = "decor corners failed: " + read(t / "corners.log");
  } else {
    std::string entries;
    for (const char* e : kEntries) entries += " --entry " + quote(e);
    rc = shell(cd + decor + " point --cell " + kCell + " --corner " + kCorner + " --run-root " +
               quote((t / "run").string()) + " --corners " + quote((t / "corners.toml").string()) +
               entries + " >" + quote((t / "point.json").string()) + " 2>" +
               quote((t / "point.log").string()));
    if (rc != 0) {
      out.error = "decor point failed (" + std::to_string(rc) + "): " + read(t / "point.log");
    } else {
      try {
        std::istringstream ss(read(t / "point.json"));
        for (std::string line; std::getline(ss, line);) {
          const auto j = nlohmann::json::parse(line);
          std::string at;
          for (const auto& x : j.at("at")) {
            char b[32];
            std::snprintf(b, sizeof b, "%.10g", x.get<double>());
            at += (at.empty() ? "" : ",") + std::string(b);
          }
          auto& v = out.values[j.at("arc").get<std::string>() + "@" + at];
          for (const auto& [k, x] : j.at("values").items()) v[k] = x.get<double>();
        }
        std::cout << "decor point: " << read(t / "point.log");
      } catch (const std::exception& e) {
        out.error = std::string("decor point output: ") + e.what();
      }
    }
  }
  ::flock(fd, LOCK_UN);
  ::close(fd);
  return out;
}

const Points& points() {
  static const Points p = make_points();
  return p;
}

// ---- the hand decks

struct Meas {
  std::map<std::string, double> v;   // .meas name -> value
  std::set<std::string> failed;      // .meas lines ngspice reports as failed (no such crossing)
  std::string output;
  bool has(const std::string& k) const { return v.count(k) != 0; }
  double at(const std::string& k) const {
    auto it = v.find(k);
    if (it == v.end()) throw std::runtime_error("no measurement " + k + " in:\n" + output);
    return it->second;
  }
};

std::string num(double x) {
  char b[64];
  std::snprintf(b, sizeof b, "%.10g", x);
  return b;
}

class TempDir {
 public:
  TempDir() {
    std::random_device rd;
    const auto t = std::chrono::steady_clock::now().time_since_epoch().count();
    dir_ = fs::temp_directory_path() / ("decor-test-hand-" + std::to_string(::getpid()) + "-" +
                                        std::to_string(t) + "-" + std::to_string(rd()));
    fs::create_directories(dir_);
  }
  ~TempDir() {
    std::error_code ec;
    fs::remove_all(dir_, ec);
  }
  const fs::path& path() const { return dir_; }

 private:
  fs::path dir_;
};

// Fills the deck's fields ($PDK_ROOT, @NAME@), runs `ngspice -b` on one thread in a temporary
// folder and reads the .meas results. Throws when ngspice fails or prints another error.
Meas run_deck(const std::string& name, const std::map<std::string, std::string>& fields) {
  std::string deck = read(std::string(DECOR_SOURCE_DIR) + "/tests/cases/hand/" + name);
  for (size_t at; (at = deck.find("$PDK_ROOT")) != std::string::npos;) deck.replace(at, 9, pdk_root());
  for (const auto& [k, val] : fields) {
    const std::string token = "@" + k + "@";
    if (deck.find(token) == std::string::npos) throw std::runtime_error(name + ": no field " + token);
    for (size_t at; (at = deck.find(token)) != std::string::npos;) deck.replace(at, token.size(), val);
  }
  if (std::regex_search(deck, std::regex("@[A-Z0-9_]+@")))
    throw std::runtime_error(name + ": a field was left unfilled");
  TempDir tmp;
  {
    std::ofstream(tmp.path() / "deck.sp") << deck;
    // One simulator thread (ngspice's own default for its device loops is more).
    std::ofstream(tmp.path() / ".spiceinit") << "set num_threads=1\n";
  }
  const int rc = shell("cd " + quote(tmp.path().string()) + " && ngspice -b deck.sp > deck.out 2>&1");
  Meas m;
  m.output = read(tmp.path() / "deck.out");
  if (rc != 0) throw std::runtime_error("ngspice -b " + name + " returned " + std::to_string(rc) + ":\n" + m.output);
  const size_t start = m.output.find("Measurements for Transient Analysis");
  if (start == std::string::npos) throw std::runtime_error(name + ": no measurements printed:\n" + m.output);
  std::istringstream ss(m.output);
  const std::regex value(R"(^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+))");
  const std::regex failed(R"(^\s*\.meas\s+tran\s+([a-z0-9_]+)\s.*failed!)");
  bool in_meas = false;
  for (std::string l; std::getline(ss, l);) {
    if (l.find("Measurements for Transient Analysis") != std::string::npos) in_meas = true;
    std::smatch mm;
    if (std::regex_search(l, mm, failed)) {
      m.failed.insert(mm[1]);
      continue;
    }
    if (in_meas && std::regex_search(l, mm, value)) m.v[mm[1]] = std::stod(mm[2]);
    // Any error other than a failed measurement voids the run.
    if (l.find("rror") != std::string::npos && l.find("Error: measure") == std::string::npos)
      throw std::runtime_error(name + ": ngspice: " + l + "\n" + m.output);
  }
  return m;
}

#define POINTS_OR_FAIL(pts)              \
  const Points& pts = points();          \
  ASSERT_TRUE(pts.error.empty()) << pts.error

}  // namespace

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
