// Flop benches: stored-value logic, the rules on Q, rendered points and simulated probes.
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <string>

#include "bench/characterise.h"
#include "bench/deck.h"
#include "bench/flop.h"
#include "bench/unseen.h"

namespace test_bench_flop {

namespace fs = std::filesystem;
using namespace decor;
using measure::Edge;
using search::Outcome;

namespace {

constexpr double kVdd = 1.8;
constexpr double kNs = 1e-9;
constexpr double kPs = 1e-12;
const char* kScan = "sky130_fd_sc_hd__sdfxtp_1";
const char* kEnable = "sky130_fd_sc_hd__edfxtp_1";

std::string src(const std::string& rel) { return std::string(DECOR_SOURCE_DIR) + "/" + rel; }

config::CellDecl decl_of(const std::string& cell) { return config::read_cell(src("config/cells/") + cell + ".toml"); }

bench::FlopLogic logic_of(const std::string& cell) { return bench::flop_logic(decl_of(cell)); }

using Levels = std::map<std::string, int>;

// the declared arc of `bench` on `pin` with `when`
config::ArcDecl arc_of(const config::CellDecl& d, const std::string& bench, const std::string& pin,
                       const std::string& when = "") {
  for (const auto& a : d.arcs)
    if (a.bench == bench && a.pin == pin && a.when == when) return a;
  throw std::runtime_error("no arc " + bench + " " + pin + " when " + when);
}

}  // namespace

// ---- logic

TEST(FlopLogic, ReadsTheDeclaration) {
  const auto f = logic_of(kScan);
  EXPECT_EQ(f.clock, "CLK");
  EXPECT_EQ(f.iq, "IQ");
  EXPECT_EQ(f.data_inputs, (std::vector<std::string>{"D", "SCD", "SCE"}));
  EXPECT_FALSE(f.inverted.at("Q"));
  auto d = decl_of(kScan);
  d.storage.erase("clocked_on");
  EXPECT_THROW(bench::flop_logic(d), std::runtime_error);
  d = decl_of(kScan);
  d.kind = "latch";
  EXPECT_THROW(bench::flop_logic(d), std::runtime_error);
  d = decl_of(kScan);
  d.storage["next_state"] = "(D&!SCE";   // garbled
  EXPECT_THROW(bench::flop_logic(d), std::exception);
}

TEST(FlopInit, OwnLevelsWhenTheyStoreQ0) {
  const auto f = logic_of(kScan);
  const Levels own{{"D", 1}, {"SCD", 0}, {"SCE", 0}};
  EXPECT_EQ(bench::init_levels(f, own, 1), own);
}

// Ties among equally near levels go to the first in binary order (D the most significant bit),
// and a nearer assignment wins over an earlier but farther one.
TEST(FlopInit, NearestLevelsThenBinaryOrder) {
  const auto f = logic_of(kScan);
  // D=1 SCD=0 SCE=0 stores 1; both D=0 (000) and SCE=1 (101) store 0 at one change: 000 first
  EXPECT_EQ(bench::init_levels(f, {{"D", 1}, {"SCD", 0}, {"SCE", 0}}, 0),
            (Levels{{"D", 0}, {"SCD", 0}, {"SCE", 0}}));
  // D=0 SCD=1 SCE=1 stores 1; SCD=0 (001) and SCE=0 (010) store 0 at one change: 001 first
  EXPECT_EQ(bench::init_levels(f, {{"D", 0}, {"SCD", 1}, {"SCE", 1}}, 0),
            (Levels{{"D", 0}, {"SCD", 0}, {"SCE", 1}}));
  // D=1 SCD=1 SCE=0 stores 1; 000 stores 0 but at two changes, 010 at one: 010
  EXPECT_EQ(bench::init_levels(f, {{"D", 1}, {"SCD", 1}, {"SCE", 0}}, 0),
            (Levels{{"D", 0}, {"SCD", 1}, {"SCE", 0}}));
  // the same with the one-change candidate later in binary order than a two-change one: from
  // D=0 SCD=0 SCE=1 (stores 0), storing 1 takes SCD=1 (011) at one change, before 100 or 110
  EXPECT_EQ(bench::init_levels(f, {{"D", 0}, {"SCD", 0}, {"SCE", 1}}, 1),
            (Levels{{"D", 0}, {"SCD", 1}, {"SCE", 1}}));
}

TEST(FlopInit, EnableFlopStoresWhateverIqHeld) {
  const auto f = logic_of(kEnable);
  // DE low keeps IQ: no level of D alone fixes the value; DE must rise
  EXPECT_EQ(bench::init_levels(f, {{"D", 1}, {"DE", 0}}, 0), (Levels{{"D", 0}, {"DE", 1}}));
  EXPECT_EQ(bench::init_levels(f, {{"D", 1}, {"DE", 0}}, 1), (Levels{{"D", 1}, {"DE", 1}}));
  EXPECT_EQ(bench::init_levels(f, {{"D", 0}, {"DE", 1}}, 0), (Levels{{"D", 0}, {"DE", 1}}));
}

TEST(FlopInit, NoLevelsStoringTheValueOrMissingLevelsFail) {
  auto f = logic_of(kEnable);
  f.next_state = kit::Function::parse("IQ", "test");   // holds forever
  EXPECT_THROW(bench::init_levels(f, {{"D", 0}, {"DE", 0}}, 1), std::runtime_error);
  const auto g = logic_of(kEnable);
  EXPECT_THROW(bench::init_levels(g, {{"D", 0}}, 1), std::runtime_error);
}

namespace {

struct Expect {
  const char* bench;
  const char* pin;
  const char* when;
  Edge e;
  int q0, sampled;
  bench::FlopRule rule;
};

using R = bench::FlopRule;

// every constraint arc of both cells, both data edges
const std::vector<Expect> kScanCases = {
    {"flop_setup", "D", "!SCE", Edge::Rise, 0, 1, R::Pushout}, {"flop_setup", "D", "!SCE", Edge::Fall, 1, 0, R::Pushout},
    // a hold starts from what the new levels store: Q must take the old value
    {"flop_hold", "D", "!SCE", Edge::Rise, 1, 0, R::Pushout},  {"flop_hold", "D", "!SCE", Edge::Fall, 0, 1, R::Pushout},
    {"flop_setup", "SCD", "SCE", Edge::Rise, 0, 1, R::Pushout}, {"flop_setup", "SCD", "SCE", Edge::Fall, 1, 0, R::Pushout},
    {"flop_hold", "SCD", "SCE", Edge::Rise, 1, 0, R::Pushout},  {"flop_hold", "SCD", "SCE", Edge::Fall, 0, 1, R::Pushout},
    // SCE with D high, SCD low: rising SCE selects SCD = 0
    {"flop_setup", "SCE", "D&!SCD", Edge::Rise, 1, 0, R::Pushout},
    {"flop_setup", "SCE", "D&!SCD", Edge::Fall, 0, 1, R::Pushout},
    {"flop_hold", "SCE", "D&!SCD", Edge::Rise, 0, 1, R::Pushout},
    {"flop_hold", "SCE", "D&!SCD", Edge::Fall, 1, 0, R::Pushout},
    {"flop_setup", "SCE", "!D&SCD", Edge::Rise, 0, 1, R::Pushout},
    {"flop_setup", "SCE", "!D&SCD", Edge::Fall, 1, 0, R::Pushout},
    {"flop_hold", "SCE", "!D&SCD", Edge::Rise, 1, 0, R::Pushout},
    {"flop_hold", "SCE", "!D&SCD", Edge::Fall, 0, 1, R::Pushout},
};
const std::vector<Expect> kEnableCases = {
    {"flop_setup", "D", "DE", Edge::Rise, 0, 1, R::Pushout}, {"flop_setup", "D", "DE", Edge::Fall, 1, 0, R::Pushout},
    {"flop_hold", "D", "DE", Edge::Rise, 1, 0, R::Pushout},  {"flop_hold", "D", "DE", Edge::Fall, 0, 1, R::Pushout},
    // Q0 from the when's Q; DE falling just after CLK samples DE = 1: Q must change
    {"flop_setup", "DE", "D&!Q", Edge::Rise, 0, 1, R::Pushout},
    {"flop_setup", "DE", "D&!Q", Edge::Fall, 0, 0, R::Still},
    {"flop_hold", "DE", "D&!Q", Edge::Rise, 0, 0, R::Still},
    {"flop_hold", "DE", "D&!Q", Edge::Fall, 0, 1, R::Pushout},
    {"flop_setup", "DE", "!D&Q", Edge::Rise, 1, 0, R::Pushout},
    {"flop_setup", "DE", "!D&Q", Edge::Fall, 1, 1, R::Still},
    {"flop_hold", "DE", "!D&Q", Edge::Rise, 1, 1, R::Still},
    {"flop_hold", "DE", "!D&Q", Edge::Fall, 1, 0, R::Pushout},
};

void expect_cases(const std::string& cell, const std::vector<Expect>& cases) {
  const auto d = decl_of(cell);
  const auto f = bench::flop_logic(d);
  for (const auto& x : cases) {
    const auto a = arc_of(d, x.bench, x.pin, x.when);
    const auto k = bench::flop_case(f, a, x.e, std::string(x.bench) == "flop_hold");
    const std::string what = std::string(x.bench) + " " + x.pin + " when " + x.when + " " + measure::edge_name(x.e);
    EXPECT_EQ(k.q0, x.q0) << what;
    EXPECT_EQ(k.sampled, x.sampled) << what;
    EXPECT_EQ(k.rule, x.rule) << what;
    EXPECT_EQ(k.old_levels.at(x.pin), x.e == Edge::Rise ? 0 : 1) << what;
    EXPECT_EQ(k.new_levels.at(x.pin), x.e == Edge::Rise ? 1 : 0) << what;
    // the init levels store q0 whatever IQ held
    EXPECT_EQ(bench::stored_value(f, k.init, 0), x.q0) << what;
    EXPECT_EQ(bench::stored_value(f, k.init, 1), x.q0) << what;
  }
}

}  // namespace

TEST(FlopCase, ScanFlopEveryArcBothEdges) { expect_cases(kScan, kScanCases); }
TEST(FlopCase, EnableFlopEveryArcBothEdges) { expect_cases(kEnable, kEnableCases); }

TEST(FlopCase, ArcWhosePinDoesNotDecideIsRefused) {
  const auto d = decl_of(kScan);
  const auto f = bench::flop_logic(d);
  auto a = arc_of(d, "flop_setup", "D", "!SCE");
  a.when = "SCE";
  a.side = {{"SCE", 1}};   // SCD is stored: D decides nothing
  for (Edge e : {Edge::Rise, Edge::Fall}) {
    try {
      bench::flop_case(f, a, e, false);
      ADD_FAILURE() << "a D arc under SCE was accepted";
    } catch (const std::runtime_error& ex) {
      EXPECT_NE(std::string(ex.what()).find("does not decide"), std::string::npos) << ex.what();
      EXPECT_NE(std::string(ex.what()).find(a.origin), std::string::npos) << ex.what();
      EXPECT_NE(std::string(ex.what()).find("D/CLK/setup_rising"), std::string::npos) << ex.what();
    }
  }
  // DE under D&Q: DE low keeps 1, DE high stores 1
  const auto de = decl_of(kEnable);
  auto b = arc_of(de, "flop_hold", "DE", "D&!Q");
  b.when = "D&Q";
  b.side = {{"D", 1}, {"Q", 1}};
  EXPECT_THROW(bench::flop_case(bench::flop_logic(de), b, Edge::Fall, true), std::runtime_error);
  // without Q in the when, the old levels (DE low) do not fix the stored value
  b.when = "D";
  b.side = {{"D", 1}};
  EXPECT_THROW(bench::flop_case(bench::flop_logic(de), b, Edge::Rise, true), std::runtime_error);
  // levels naming the arc's own pin, the clock or an unknown pin
  b.side = {{"DE", 1}};
  EXPECT_THROW(bench::flop_case(bench::flop_logic(de), b, Edge::Rise, true), std::runtime_error);
  b.side = {{"CLK", 1}, {"D", 1}, {"Q", 0}};
  EXPECT_THROW(bench::flop_case(bench::flop_logic(de), b, Edge::Rise, true), std::runtime_error);
  b.side = {{"nokit", 1}, {"D", 1}, {"Q", 0}};
  EXPECT_THROW(bench::flop_case(bench::flop_logic(de), b, Edge::Rise, true), std::runtime_error);
}

TEST(FlopCase, PulseWritesTheDataBothEdges) {
  for (const char* cell : {kScan, kEnable}) {
    const auto d = decl_of(cell);
    const auto f = bench::flop_logic(d);
    const auto a = arc_of(d, "flop_pulse", "CLK");
    const auto r = bench::pulse_case(f, a, Edge::Rise);
    EXPECT_EQ(r.q0, 0);
    EXPECT_EQ(r.sampled, 1);
    const auto fl = bench::pulse_case(f, a, Edge::Fall);
    EXPECT_EQ(fl.q0, 1);
    EXPECT_EQ(fl.sampled, 0);
    auto bad = a;
    bad.side = {};   // sdfxtp: SCE low by default still writes D; edfxtp: DE low keeps IQ
    if (std::string(cell) == kEnable) {
      EXPECT_THROW(bench::pulse_case(f, bad, Edge::Rise), std::runtime_error);
    } else {
      EXPECT_EQ(bench::pulse_case(f, bad, Edge::Rise).sampled, 1);
    }
    bad.side = {{"Q", 1}};
    EXPECT_THROW(bench::pulse_case(f, bad, Edge::Rise), std::runtime_error);
  }
}

TEST(FlopDelayStates, DataPinAndTheLevelThatStoresZero) {
  const auto d = decl_of(kScan);
  const auto f = bench::flop_logic(d);
  const auto a = arc_of(d, "flop_delay", "Q");
  const std::vector<std::pair<std::string, int>> want = {{"D", 0},   {"D", 0},   {"SCD", 0},
                                                         {"SCD", 0}, {"SCE", 0}, {"SCE", 1}};
  ASSERT_EQ(a.side_states.size(), want.size());
  for (size_t i = 0; i < want.size(); ++i) {
    const auto st = bench::delay_state(f, a, a.side_states[i]);
    EXPECT_EQ(st.data, want[i].first) << i;
    EXPECT_EQ(st.store_0, want[i].second) << i;
  }
  // two inputs free; none free; SCE toggling with D like SCD decides nothing
  EXPECT_THROW(bench::delay_state(f, a, {{"SCE", 0}}), std::runtime_error);
  EXPECT_THROW(bench::delay_state(f, a, {{"D", 0}, {"SCD", 0}, {"SCE", 0}}), std::runtime_error);
  EXPECT_THROW(bench::delay_state(f, a, {{"D", 0}, {"SCD", 0}}), std::runtime_error);
  EXPECT_THROW(bench::delay_state(f, a, {{"CLK", 0}, {"SCD", 0}}), std::runtime_error);
  const auto de = decl_of(kEnable);
  const auto g = bench::flop_logic(de);
  const auto b = arc_of(de, "flop_delay", "Q");
  EXPECT_EQ(bench::delay_state(g, b, {{"DE", 1}}).data, "D");
  // D toggling with DE low keeps IQ: refused
  EXPECT_THROW(bench::delay_state(g, b, {{"DE", 0}}), std::runtime_error);
}

TEST(FlopDelayStates, SlowestTakesEachFigureFromEitherOrder) {
  const bench::FlopDelay a{0.10, 0.20, 0.05, 0.07};
  const bench::FlopDelay b{0.12, 0.18, 0.04, 0.09};
  for (const auto& s : {bench::flop_slowest(a, b), bench::flop_slowest(b, a)}) {
    EXPECT_DOUBLE_EQ(s.d_rise, 0.12);
    EXPECT_DOUBLE_EQ(s.d_fall, 0.20);
    EXPECT_DOUBLE_EQ(s.s_rise, 0.05);
    EXPECT_DOUBLE_EQ(s.s_fall, 0.09);
  }
}

// The header's criteria name the flop's rules and CLK->Q's side states; the unseen-point check
// files each flop table under its class.
TEST(FlopWiring, CriteriaAndTableClasses) {
  const auto d = decl_of(kScan);
  std::string text;
  for (const auto& l : bench::criteria_text(d)) text += l + "\n";
  for (const char* want : {"Flip-flop", "init edge", "!SCD&!SCE (D toggles)", "D&!SCD (SCE toggles)",
                           "1.10x the reference", "no excursion above 10%", "min_pulse_width of CLK",
                           "slowest of the side states"})
    EXPECT_NE(text.find(want), std::string::npos) << want << " in\n" << text;
  EXPECT_EQ(bench::table_class(arc_of(d, "flop_setup", "D", "!SCE"), "rise_constraint"), "setup");
  EXPECT_EQ(bench::table_class(arc_of(d, "flop_hold", "D", "!SCE"), "fall_constraint"), "hold");
  EXPECT_EQ(bench::table_class(arc_of(d, "flop_pulse", "CLK"), "rise_constraint"), "min_pulse_width");
  EXPECT_EQ(bench::table_class(arc_of(d, "flop_delay", "Q"), "cell_fall"), "delay");
  EXPECT_EQ(bench::table_class(arc_of(d, "flop_delay", "Q"), "rise_transition"), "slew");
}

// ---- rules on Q, synthetic waves

namespace {

// piecewise-linear wave through (t, v) corners, sampled every 1 ps
measure::Wave pwl(std::vector<std::pair<double, double>> pts) {
  measure::Wave w;
  for (double t = 0; t <= pts.back().first + 1e-15; t += 1 * kPs) {
    double v = pts.front().second;
    for (size_t i = 1; i < pts.size(); ++i)
      if (t <= pts[i].first) {
        const auto [t0, v0] = pts[i - 1];
        const auto [t1, v1] = pts[i];
        v = t1 > t0 ? v0 + (v1 - v0) * (t - t0) / (t1 - t0) : v1;
        break;
      } else {
        v = pts[i].second;
      }
    w.t.push_back(t);
    w.v.push_back(v);
  }
  return w;
}

measure::Wave clk() { return pwl({{0, 0}, {0.99 * kNs, 0}, {1.01 * kNs, kVdd}, {3 * kNs, kVdd}}); }

// Q rising from 0 through 50% at 1 ns + d to `top`, then from 1.6 ns to `back_to`
measure::Wave q_rise(double d, double top, double back_to) {
  const double t50 = 1 * kNs + d, rise = 0.04 * kNs;
  const double t0 = t50 - rise * (kVdd / 2) / top;
  return pwl({{0, 0}, {t0, 0}, {t0 + rise, top}, {1.6 * kNs, top}, {1.64 * kNs, back_to}, {3 * kNs, back_to}});
}

// Q falling from vdd by `dip` volts at 1.2 ns and back
measure::Wave q_dip(double dip) {
  return pwl({{0, kVdd}, {1.2 * kNs, kVdd}, {1.25 * kNs, kVdd - dip}, {1.3 * kNs, kVdd}, {3 * kNs, kVdd}});
}

bench::QSeen seen(const measure::Wave& q, int q0) {
  return bench::q_seen(clk(), q, q0, 0.9 * kNs, 2.9 * kNs, kVdd, measure::Thresholds{});
}

constexpr double kRef = 0.1 * kNs;

}  // namespace

TEST(FlopRule, PushoutJustInsideAndJustPast) {
  const auto in = bench::judge_pushout(seen(q_rise(0.109 * kNs, kVdd, kVdd), 0), 0, kRef, kVdd);
  EXPECT_EQ(in.outcome, Outcome::Pass) << in.reason;
  ASSERT_TRUE(in.margin.has_value());
  EXPECT_GT(*in.margin, 0);
  const auto out = bench::judge_pushout(seen(q_rise(0.111 * kNs, kVdd, kVdd), 0), 0, kRef, kVdd);
  EXPECT_EQ(out.outcome, Outcome::Fail);
  ASSERT_TRUE(out.margin.has_value());
  EXPECT_LT(*out.margin, 0);
  // back through 50%, or short of the rail at the end (89% and 91% of the swing)
  EXPECT_EQ(bench::judge_pushout(seen(q_rise(0.09 * kNs, kVdd, 0.0), 0), 0, kRef, kVdd).outcome, Outcome::Fail);
  EXPECT_EQ(bench::judge_pushout(seen(q_rise(0.09 * kNs, 0.89 * kVdd, 0.89 * kVdd), 0), 0, kRef, kVdd).outcome,
            Outcome::Fail);
  EXPECT_EQ(bench::judge_pushout(seen(q_rise(0.09 * kNs, 0.91 * kVdd, 0.91 * kVdd), 0), 0, kRef, kVdd).outcome,
            Outcome::Pass);
  // never reaches 50%: no figure
  const auto none = bench::judge_pushout(seen(q_rise(0.09 * kNs, 0.3 * kVdd, 0.3 * kVdd), 0), 0, kRef, kVdd);
  EXPECT_EQ(none.outcome, Outcome::Fail);
  EXPECT_FALSE(none.margin.has_value());
}

TEST(FlopRule, StillJustInsideAndJustPastTenPercent) {
  const auto in = bench::judge_still(seen(q_dip(0.099 * kVdd), 1), 1, kVdd);
  EXPECT_EQ(in.outcome, Outcome::Pass);
  EXPECT_GT(*in.margin, 0);
  const auto out = bench::judge_still(seen(q_dip(0.101 * kVdd), 1), 1, kVdd);
  EXPECT_EQ(out.outcome, Outcome::Fail);
  EXPECT_LT(*out.margin, 0);
}

TEST(FlopRule, WrongStartMissingClockOrGarbledValuesFail) {
  // Q high where the init edge should have left 0: an error for both rules
  const auto high = seen(q_dip(0.0), 0);
  EXPECT_EQ(bench::judge_still(high, 0, kVdd).outcome, Outcome::Error);
  EXPECT_EQ(bench::judge_pushout(high, 0, kRef, kVdd).outcome, Outcome::Error);
  const auto flat = pwl({{0, 0}, {3 * kNs, 0}});
  const auto g = bench::q_seen(flat, q_rise(0.09 * kNs, kVdd, kVdd), 0, 0.9 * kNs, 2.9 * kNs, kVdd, {});
  EXPECT_EQ(bench::judge_pushout(g, 0, kRef, kVdd).outcome, Outcome::Error);
  EXPECT_THROW(bench::q_from_json(nlohmann::json{{"t_clk", 1e-9}}), std::exception);
  EXPECT_THROW(bench::q_from_json(nlohmann::json::parse(R"({"t_clk":"x","q_start":0,"t_out":null,"back":false,
      "end":0,"excursion":0,"s_out":null})")), std::exception);
  const auto s = seen(q_rise(0.09 * kNs, kVdd, kVdd), 0);
  const auto r = bench::q_from_json(bench::q_json(s));
  EXPECT_EQ(r.t_out, s.t_out);
  EXPECT_EQ(r.t_clk, s.t_clk);
  EXPECT_DOUBLE_EQ(r.excursion, s.excursion);
}

// ---- rendered points

namespace {

std::string pdk_root() {
  const char* r = std::getenv("PDK_ROOT");
  if (!r || !*r) throw std::runtime_error("PDK_ROOT is not set");
  return r;
}

bench::RunnerSetup setup_of(const bench::CharSetup& cs, const fs::path& db) {
  bench::RunnerSetup s;
  s.cell = cs.decl.name;
  s.corner = "tt_025C_1v80";
  s.process = "tt";
  s.vdd = kVdd;
  s.temp = 25;
  s.pdk_root = pdk_root();
  s.deck_text = bench::cell_deck(bench::read_text(src("templates/cell_tran.sp")), "sky130A", "sky130_fd_sc_hd",
                                 cs.decl, cs.ports, "tt_025C_1v80", "tt", kVdd, 25, "fast");
  s.kit_record = "sky130A/sky130_fd_sc_hd/test-record";
  s.run_id = "test_bench_flop";
  s.db_path = db.string();
  return s;
}

struct Flop {
  fs::path db;
  bench::CharSetup cs;
  std::unique_ptr<bench::Runner> runner;
  std::unique_ptr<bench::Ctx> c;
  explicit Flop(const std::string& cell)
      : db(fs::temp_directory_path() / ("decor-flop-" + std::to_string(::getpid()) + "-" + cell + ".sqlite")) {
    cs.decl = decl_of(cell);
    cs.ports = bench::subckt_ports(pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", cell);
    cs.vdd = kVdd;
    runner = std::make_unique<bench::Runner>(setup_of(cs, db));
    c = std::make_unique<bench::Ctx>(bench::make_ctx(*runner, cs));
  }
  ~Flop() {
    std::error_code ec;
    for (const char* tail : {"", "-wal", "-shm"}) fs::remove(db.string() + tail, ec);
  }
};

// a source's level at t, from its PWL vector "[ 0 v0 t1 v1 ... ]"
double level_at(const bench::Pwl& w, double t) {
  std::string text = w.vector_text();
  for (char& ch : text)
    if (ch == '[' || ch == ']') ch = ' ';
  std::istringstream ss(text);
  std::vector<std::pair<double, double>> pts;
  for (double a, b; ss >> a >> b;) pts.emplace_back(a, b);
  if (pts.empty()) throw std::runtime_error("empty PWL");
  if (t <= pts.front().first) return pts.front().second;
  for (size_t i = 1; i < pts.size(); ++i)
    if (t <= pts[i].first) {
      const auto [t0, v0] = pts[i - 1];
      const auto [t1, v1] = pts[i];
      return t1 > t0 ? v0 + (v1 - v0) * (t - t0) / (t1 - t0) : v1;
    }
  return pts.back().second;
}

// 0 or 1 within 1% of the rail (the PWL's times are printed to 7 digits)
int logic_at(const bench::Pwl& w, double t) {
  const double v = level_at(w, t);
  if (std::abs(v) <= 0.01 * kVdd) return 0;
  if (std::abs(v - kVdd) <= 0.01 * kVdd) return 1;
  throw std::runtime_error("source mid-ramp at " + std::to_string(t) + " s: " + std::to_string(v) + " V");
}

constexpr double kMidTol = 1e-3;   // volts at a 50% time, for the printed times

void expect_rendered(const std::string& cell, const std::vector<Expect>& cases) {
  Flop fl(cell);
  const auto& d = fl.cs.decl;
  const auto f = bench::flop_logic(d);
  const double s_rel = 0.5 * kNs, s_con = 0.5 * kNs;
  for (const auto& x : cases) {
    const auto a = arc_of(d, x.bench, x.pin, x.when);
    const bool hold = std::string(x.bench) == "flop_hold";
    const auto k = bench::flop_case(f, a, x.e, hold);
    const std::string what = std::string(x.bench) + " " + x.pin + " when " + x.when + " " + measure::edge_name(x.e);
    for (double off : {0.2 * kNs, -0.2 * kNs}) {
      const auto fp = bench::flop_constraint_plan(*fl.c, a, k, x.e, hold, s_rel, s_con, off, 0.3 * kNs, 0.05 * kNs, 1 * kPs);
      const auto& src = fp.p.sources;
      // the init edge: CLK rising through 50% with levels that store Q0 whatever IQ held
      EXPECT_NEAR(level_at(src.at("CLK"), fp.t_init), kVdd / 2, kMidTol) << what;
      EXPECT_LT(level_at(src.at("CLK"), fp.t_init - 0.05 * kNs), kVdd / 2) << what;
      Levels init;
      for (const auto& n : f.data_inputs) init[n] = logic_at(src.at(n), fp.t_init);
      EXPECT_EQ(bench::stored_value(f, init, 0), x.q0) << what;
      EXPECT_EQ(bench::stored_value(f, init, 1), x.q0) << what;
      // the measured CLK edge: rising through 50% at t_clk, side pins at the when's levels
      EXPECT_NEAR(level_at(src.at("CLK"), fp.t_clk), kVdd / 2, kMidTol) << what;
      EXPECT_GT(level_at(src.at("CLK"), fp.t_clk + 0.1 * kNs), kVdd / 2) << what;
      EXPECT_EQ(logic_at(src.at("CLK"), fp.t_from), 0) << what;
      for (const auto& [n, v] : a.side) {
        if (!src.count(n)) continue;   // Q: the stored value, checked through the init edge
        EXPECT_EQ(logic_at(src.at(n), fp.t_clk), v) << what << " side " << n;
        EXPECT_EQ(logic_at(src.at(n), fp.t_from), v) << what << " side " << n;
      }
      for (const auto& n : f.data_inputs) {
        if (n != x.pin && !a.side.count(n)) {
          EXPECT_EQ(logic_at(src.at(n), fp.t_clk), 0) << what << " free " << n;
        }
      }
      // the constrained pin: old level as the window opens, new level at its end, 50% at t_data
      EXPECT_EQ(logic_at(src.at(x.pin), fp.t_from), x.e == Edge::Rise ? 0 : 1) << what;
      EXPECT_EQ(logic_at(src.at(x.pin), fp.p.t_stop), x.e == Edge::Rise ? 1 : 0) << what;
      EXPECT_NEAR(level_at(src.at(x.pin), fp.t_data), kVdd / 2, kMidTol) << what;
      EXPECT_NEAR(hold ? fp.t_data - fp.t_clk : fp.t_clk - fp.t_data, off, 1e-15) << what;
      // the rule's words in the request
      EXPECT_NE(fp.p.request.find(k.rule == bench::FlopRule::Pushout ? "within" : "stays"), std::string::npos)
          << fp.p.request;
      EXPECT_EQ(fp.p.bench, hold ? "flop_hold" : "flop_setup");
      EXPECT_LE(fp.p.t_stop, std::max(fp.t_clk + 0.5 * kNs / 0.6 / 2, fp.t_data + 0.5 * kNs / 0.6 / 2) +
                                 1.1 * 0.3 * kNs + 0.3 * kNs + 3 * 0.05 * kNs + 1e-15);
    }
  }
}

}  // namespace

TEST(FlopPoint, ScanFlopSourcesHoldEachWhen) { expect_rendered(kScan, kScanCases); }
TEST(FlopPoint, EnableFlopSourcesHoldEachWhen) { expect_rendered(kEnable, kEnableCases); }

TEST(FlopPoint, PulseSourcesHighAndLow) {
  Flop fl(kEnable);
  const auto& d = fl.cs.decl;
  const auto f = bench::flop_logic(d);
  const auto a = arc_of(d, "flop_pulse", "CLK");
  for (Edge e : {Edge::Rise, Edge::Fall}) {
    const auto k = bench::pulse_case(f, a, e);
    const double w = 0.4 * kNs, slew = 0.1 * kNs;
    // high: the data at its new level from 1 ns before CLK's ramp, CLK high for w
    const auto hi = bench::flop_pulse_plan(*fl.c, a, k, e, true, slew, w, 0.3 * kNs, 0.05 * kNs, 1 * kPs);
    Levels init;
    for (const auto& n : f.data_inputs) init[n] = logic_at(hi.p.sources.at(n), hi.t_init);
    EXPECT_EQ(bench::stored_value(f, init, 0), k.q0);
    EXPECT_EQ(bench::stored_value(f, init, 1), k.q0);
    const double r = slew / 0.6;
    EXPECT_EQ(logic_at(hi.p.sources.at("D"), hi.t_clk - r / 2 - 0.99 * kNs), k.new_levels.at("D"));
    EXPECT_EQ(logic_at(hi.p.sources.at("DE"), hi.t_clk), 1);
    EXPECT_NEAR(level_at(hi.p.sources.at("CLK"), hi.t_clk), kVdd / 2, kMidTol);
    EXPECT_NEAR(level_at(hi.p.sources.at("CLK"), hi.t_clk + w), kVdd / 2, kMidTol);
    EXPECT_EQ(logic_at(hi.p.sources.at("CLK"), hi.t_clk + w / 2), 1);
    EXPECT_EQ(logic_at(hi.p.sources.at("CLK"), hi.p.t_stop), 0);
    // low: CLK high from the init edge on, the data changes while it is high, CLK low for w
    const auto lo = bench::flop_pulse_plan(*fl.c, a, k, e, false, slew, w, 0.3 * kNs, 0.05 * kNs, 1 * kPs);
    EXPECT_EQ(logic_at(lo.p.sources.at("CLK"), lo.t_data), 1);
    EXPECT_EQ(logic_at(lo.p.sources.at("CLK"), 0.5 * (lo.t_init + lo.t_data)), 1);
    EXPECT_NEAR(level_at(lo.p.sources.at("D"), lo.t_data), kVdd / 2, kMidTol);
    EXPECT_EQ(logic_at(lo.p.sources.at("D"), lo.t_from), k.new_levels.at("D"));
    EXPECT_NEAR(level_at(lo.p.sources.at("CLK"), lo.t_clk), kVdd / 2, kMidTol);
    EXPECT_NEAR(level_at(lo.p.sources.at("CLK"), lo.t_clk - w), kVdd / 2, kMidTol);
    EXPECT_EQ(logic_at(lo.p.sources.at("CLK"), lo.t_clk - w / 2), 0);
  }
}

// ---- simulated probes: edfxtp_1 DE under D&!Q (Q0 = 0, D = 1), slews 0.01 ns, tt_025C_1v80

// DE falling 0.3 ns after CLK's rise: CLK sampled DE = 1 and D = 1, so Q must rise (pushout):
// passes. DE falling 0.5 ns before CLK leaves the flop holding 0: Q never rises, a fail.
TEST(FlopProbe, EnableFallingJustAfterClockMustStillLetQChange) {
  Flop fl(kEnable);
  const auto a = arc_of(fl.cs.decl, "flop_hold", "DE", "D&!Q");
  const auto late = bench::flop_probe(*fl.c, a, Edge::Fall, 0.01 * kNs, 0.01 * kNs, 0.3 * kNs);
  EXPECT_EQ(late.outcome, Outcome::Pass) << late.reason;
  ASSERT_TRUE(late.margin.has_value());
  EXPECT_GT(*late.margin, 0);
  const auto early = bench::flop_probe(*fl.c, a, Edge::Fall, 0.01 * kNs, 0.01 * kNs, -0.5 * kNs);
  EXPECT_EQ(early.outcome, Outcome::Fail) << early.reason;
  EXPECT_NE(early.reason.find("never took"), std::string::npos) << early.reason;
}

// DE rising after CLK (hold, still): 0.3 ns after, Q stays 0; 0.5 ns before, CLK stores D = 1.
TEST(FlopProbe, EnableRisingAfterClockKeepsQ) {
  Flop fl(kEnable);
  const auto a = arc_of(fl.cs.decl, "flop_hold", "DE", "D&!Q");
  const auto late = bench::flop_probe(*fl.c, a, Edge::Rise, 0.01 * kNs, 0.01 * kNs, 0.3 * kNs);
  EXPECT_EQ(late.outcome, Outcome::Pass) << late.reason;
  const auto early = bench::flop_probe(*fl.c, a, Edge::Rise, 0.01 * kNs, 0.01 * kNs, -0.5 * kNs);
  EXPECT_EQ(early.outcome, Outcome::Fail) << early.reason;
  ASSERT_TRUE(early.margin.has_value());
  EXPECT_LT(*early.margin, 0);
}

}  // namespace test_bench_flop
