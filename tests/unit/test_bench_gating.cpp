// Clock-gate rules on synthetic gated clocks, and simulated points of dlclkp_1.
#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <string>

#include "bench/characterise.h"
#include "bench/deck.h"
#include "bench/delay.h"
#include "bench/gating.h"
#include "spice/session.h"

namespace test_bench_gating {

namespace fs = std::filesystem;
using namespace decor;
using measure::Edge;
using search::Outcome;

namespace {

constexpr double kVdd = 1.8;
constexpr double kNs = 1e-9;
constexpr double kPs = 1e-12;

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

// clock rising through 50% at 1 ns
measure::Wave clock() { return pwl({{0, 0}, {0.99 * kNs, 0}, {1.01 * kNs, kVdd}, {3 * kNs, kVdd}}); }

// out rising through 50% at 1 ns + d, to `top`, falling back to `back_to` from 1.6 ns
measure::Wave out(double d, double top, double back_to) {
  const double t50 = 1 * kNs + d;
  const double rise = 0.04 * kNs;   // 0 to top
  const double t0 = t50 - rise * (kVdd / 2) / top;
  return pwl({{0, 0}, {t0, 0}, {t0 + rise, top}, {1.6 * kNs, top}, {1.64 * kNs, back_to}, {3 * kNs, back_to}});
}

bench::GclkSeen seen(const measure::Wave& o) {
  return bench::gclk_seen(clock(), o, 0.9 * kNs, 2.9 * kNs, kVdd, measure::Thresholds{});
}

constexpr double kRef = 0.1 * kNs;

}  // namespace

TEST(GatingRule, WholePulseWithinPushoutPassesAndJustPastItFails) {
  EXPECT_EQ(bench::judge_whole_pulse(seen(out(0.109 * kNs, kVdd, kVdd)), kRef, kVdd).outcome, Outcome::Pass);
  const auto p = bench::judge_whole_pulse(seen(out(0.111 * kNs, kVdd, kVdd)), kRef, kVdd);
  EXPECT_EQ(p.outcome, Outcome::Fail);
  EXPECT_NE(p.reason.find("pushout"), std::string::npos) << p.reason;
}

TEST(GatingRule, RuntCountsAsAFailure) {
  // crosses 50% in time, then falls back to 0 while the clock is high
  const auto back = bench::judge_whole_pulse(seen(out(0.09 * kNs, 0.7 * kVdd, 0.0)), kRef, kVdd);
  EXPECT_EQ(back.outcome, Outcome::Fail);
  EXPECT_NE(back.reason.find("runt"), std::string::npos) << back.reason;
  // never reaches 50%: no pulse for the whole-pulse rule, a runt for the no-pulse rule
  const auto low = seen(out(0.09 * kNs, 0.3 * kVdd, 0.0));
  EXPECT_EQ(bench::judge_whole_pulse(low, kRef, kVdd).outcome, Outcome::Fail);
  EXPECT_EQ(bench::judge_no_pulse(low, kVdd).outcome, Outcome::Fail);
  // stays up but short of the rail at the end of the window (89% of the swing)
  EXPECT_EQ(bench::judge_whole_pulse(seen(out(0.09 * kNs, 0.89 * kVdd, 0.89 * kVdd)), kRef, kVdd).outcome,
            Outcome::Fail);
  EXPECT_EQ(bench::judge_whole_pulse(seen(out(0.09 * kNs, 0.91 * kVdd, 0.91 * kVdd)), kRef, kVdd).outcome,
            Outcome::Pass);
}

TEST(GatingRule, NoPulseJustInsideAndJustPastTenPercent) {
  EXPECT_EQ(bench::judge_no_pulse(seen(out(0.09 * kNs, 0.099 * kVdd, 0.0)), kVdd).outcome, Outcome::Pass);
  EXPECT_EQ(bench::judge_no_pulse(seen(out(0.09 * kNs, 0.101 * kVdd, 0.0)), kVdd).outcome, Outcome::Fail);
}

TEST(GatingRule, MissingClockEdgeOrGarbledValuesFail) {
  const auto flat = pwl({{0, 0}, {3 * kNs, 0}});
  const auto g = bench::gclk_seen(flat, out(0.09 * kNs, kVdd, kVdd), 0.9 * kNs, 2.9 * kNs, kVdd, {});
  EXPECT_EQ(bench::judge_whole_pulse(g, kRef, kVdd).outcome, Outcome::Error);
  EXPECT_THROW(bench::gclk_from_json(nlohmann::json{{"t_clk", 1e-9}}), std::exception);
  EXPECT_THROW(bench::gclk_from_json(nlohmann::json::parse(R"({"t_clk":"x","t_out":null,"back":false,
      "end":0,"excursion":0,"s_out":null})")), std::exception);
  // round trip
  const auto s = seen(out(0.09 * kNs, kVdd, kVdd));
  const auto r = bench::gclk_from_json(bench::gclk_json(s));
  EXPECT_EQ(r.t_out, s.t_out);
  EXPECT_EQ(r.back, s.back);
  EXPECT_DOUBLE_EQ(r.excursion, s.excursion);
}

// ---- simulated points of dlclkp_1 at tt_025C_1v80

namespace {

const char* kCell = "sky130_fd_sc_hd__dlclkp_1";

std::string src(const std::string& rel) { return std::string(DECOR_SOURCE_DIR) + "/" + rel; }

std::string pdk_root() {
  const char* r = std::getenv("PDK_ROOT");
  if (!r || !*r) throw std::runtime_error("PDK_ROOT is not set");
  return r;
}

// the runner of a cell's session at tt_025C_1v80, as decor char renders its deck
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
  s.run_id = "test_bench_gating";
  s.db_path = db.string();
  return s;
}

struct Gate {
  fs::path db = fs::temp_directory_path() / ("decor-gating-" + std::to_string(::getpid()) + ".sqlite");
  bench::CharSetup cs;
  std::unique_ptr<bench::Runner> runner;
  std::unique_ptr<bench::Ctx> c;
  Gate() {
    cs.decl = config::read_cell(src("config/cells/") + kCell + ".toml");
    cs.ports = bench::subckt_ports(pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", kCell);
    cs.vdd = kVdd;
    runner = std::make_unique<bench::Runner>(setup_of(cs, db));
    c = std::make_unique<bench::Ctx>(bench::make_ctx(*runner, cs));
  }
  ~Gate() {
    std::error_code ec;
    for (const char* tail : {"", "-wal", "-shm"}) fs::remove(db.string() + tail, ec);
  }
  config::ArcDecl arc(const std::string& bench) const {
    for (const auto& a : cs.decl.arcs)
      if (a.bench == bench) return a;
    throw std::runtime_error("no arc " + bench);
  }
};

}  // namespace

// GATE rising 0.2 ns after CLK rises (while CLK is high) comes too late for this edge: no pulse,
// a fail, though a later clock edge would take it. 0.5 ns before CLK passes.
TEST(GatingPoint, EnableChangingWhileClockIsHighIsNoSetup) {
  Gate g;
  const auto a = g.arc("clock_gate_setup");
  const auto late = bench::gating_probe(*g.c, a, Edge::Rise, 0.01 * kNs, 0.01 * kNs, -0.2 * kNs);
  EXPECT_EQ(late.outcome, Outcome::Fail) << late.reason;
  const auto early = bench::gating_probe(*g.c, a, Edge::Rise, 0.01 * kNs, 0.01 * kNs, 0.5 * kNs);
  EXPECT_EQ(early.outcome, Outcome::Pass) << early.reason;
  // GATE falling while CLK is high leaves the whole pulse: no setup for the fall either
  const auto late_fall = bench::gating_probe(*g.c, a, Edge::Fall, 0.01 * kNs, 0.01 * kNs, -0.2 * kNs);
  EXPECT_EQ(late_fall.outcome, Outcome::Fail) << late_fall.reason;
  const auto early_fall = bench::gating_probe(*g.c, a, Edge::Fall, 0.01 * kNs, 0.01 * kNs, 0.5 * kNs);
  EXPECT_EQ(early_fall.outcome, Outcome::Pass) << early_fall.reason;
}

// Hold: GATE changing 0.3 ns before CLK rises is taken by the latch (fail); 0.3 ns after is not.
TEST(GatingPoint, EnableChangingBeforeTheClockIsNoHold) {
  Gate g;
  const auto a = g.arc("clock_gate_hold");
  for (Edge e : {Edge::Rise, Edge::Fall}) {
    const auto before = bench::gating_probe(*g.c, a, e, 0.01 * kNs, 0.01 * kNs, -0.3 * kNs);
    EXPECT_EQ(before.outcome, Outcome::Fail) << measure::edge_name(e) << ": " << before.reason;
    const auto after = bench::gating_probe(*g.c, a, e, 0.01 * kNs, 0.01 * kNs, 0.3 * kNs);
    EXPECT_EQ(after.outcome, Outcome::Pass) << measure::edge_name(e) << ": " << after.reason;
  }
}

// CLK->GCLK over several side states: each figure the larger, whichever state comes first.
TEST(SideStates, SlowestTakesEachFigureFromEitherOrder) {
  const bench::DelayEntry a{0.10, 0.20, 0.05, 0.07};
  const bench::DelayEntry b{0.12, 0.18, 0.04, 0.09};
  for (const auto& s : {bench::slowest(a, b), bench::slowest(b, a)}) {
    EXPECT_DOUBLE_EQ(s.d_rise, 0.12);
    EXPECT_DOUBLE_EQ(s.d_fall, 0.20);
    EXPECT_DOUBLE_EQ(s.s_rise, 0.05);
    EXPECT_DOUBLE_EQ(s.s_fall, 0.09);
  }
}

// Two cells in one process: the gate's runner after the latch's loads the gate's circuit (with the
// latch's still loaded, its CLK source would be missing and the point would fail).
TEST(RunnerCells, EachRunnerLoadsItsOwnCircuit) {
  const char* latch = "sky130_fd_sc_hd__dlxtp_1";
  bench::CharSetup ls;
  ls.decl = config::read_cell(src("config/cells/") + latch + ".toml");
  ls.ports = bench::subckt_ports(pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", latch);
  ls.vdd = kVdd;
  const fs::path db = fs::temp_directory_path() / ("decor-cells-" + std::to_string(::getpid()) + ".sqlite");
  {
    bench::Runner r(setup_of(ls, db));
    const bench::Ctx c = bench::make_ctx(r, ls);
    config::ArcDecl a;
    for (const auto& x : ls.decl.arcs)
      if (x.bench == "delay") a = x;
    bench::DelayEntry e;
    EXPECT_EQ(bench::delay_entry(c, a, 0.05 * kNs, 0.0034215700e-12, bench::DelayHint{}, e), "");
    EXPECT_GT(r.simulated(), 0);
    EXPECT_NE(spice::Session::get().loaded_deck().find(" sky130_fd_sc_hd__dlxtp_1"), std::string::npos);
  }
  {
    Gate g;
    bench::DelayEntry e;
    EXPECT_EQ(bench::delay_entry(*g.c, g.arc("delay"), 0.05 * kNs, 0.0033686200e-12, bench::DelayHint{}, e), "");
    EXPECT_GT(e.d_rise, 0);
    const std::string& deck = spice::Session::get().loaded_deck();
    EXPECT_NE(deck.find(" sky130_fd_sc_hd__dlclkp_1"), std::string::npos);
    EXPECT_EQ(deck.find(" sky130_fd_sc_hd__dlxtp_1"), std::string::npos);
  }
  std::error_code ec;
  for (const char* tail : {"", "-wal", "-shm"}) fs::remove(db.string() + tail, ec);
}

}  // namespace test_bench_gating
