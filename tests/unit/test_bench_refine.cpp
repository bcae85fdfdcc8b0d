// Grid refinement: where a table gains index points after its unseen-point check missed.
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <string>
#include <tuple>
#include <iostream>
#include <functional>

#include <nlohmann/json.hpp>

#include "bench/unseen.h"
#include "resultdb/resultdb.h"

namespace test_bench_refine {

namespace fs = std::filesystem;
using namespace decor;

namespace {

// a runner is needed only to build a context; nothing is simulated here
struct Fixture {
  fs::path db = fs::temp_directory_path() / ("decor-refine-" + std::to_string(::getpid()) + ".sqlite");
  bench::RunnerSetup rs;
  std::unique_ptr<bench::Runner> runner;
  bench::CharSetup cs;
  std::unique_ptr<bench::Ctx> c;
  Fixture() {
    rs.cell = "c";
    rs.corner = "tt_025C_1v80";
    rs.db_path = db.string();
    runner = std::make_unique<bench::Runner>(rs);
    cs.vdd = 1.8;   // thresholds 20/80%, derate 1: the ramp bound is slew / 0.6
    c = std::make_unique<bench::Ctx>(bench::make_ctx(*runner, cs));
  }
  ~Fixture() {
    std::error_code ec;
    for (const char* tail : {"", "-wal", "-shm"}) fs::remove(db.string() + tail, ec);
  }
};

bench::TableSet grid2(std::vector<double> i1, std::vector<double> i2) {
  bench::TableSet t;
  t.template_name = "vio_3_3_1";
  t.index_1 = i1;
  t.index_2 = i2;
  Eigen::MatrixXd m(static_cast<Eigen::Index>(i1.size()), static_cast<Eigen::Index>(i2.size()));
  for (Eigen::Index r = 0; r < m.rows(); ++r)
    for (Eigen::Index k = 0; k < m.cols(); ++k) m(r, k) = 0.1 * r + 0.01 * k * k;
  t.tables["rise_constraint"] = m;
  return t;
}

bench::UnseenCheck check_with(std::vector<bench::UnseenPoint> pts, const std::string& table = "rise_constraint") {
  bench::UnseenCheck c;
  bench::UnseenTable u;
  u.table = table;
  u.cls = "setup";
  u.abs_ns = 0.008;
  u.points = pts;
  for (const auto& p : pts) {
    u.pass = u.pass && p.within;
    u.pass_aim = u.pass_aim && p.within_aim;
  }
  c.tables.push_back(u);
  return c;
}

bench::UnseenPoint pt(double x1, double x2, bool within) {
  bench::UnseenPoint p;
  p.x1 = x1;
  p.x2 = x2;
  p.within = within;
  p.within_aim = within;
  return p;
}

config::ArcDecl arc(const std::string& bench) {
  config::ArcDecl a;
  a.bench = bench;
  a.pin = "D";
  a.related_pin = "GATE";
  return a;
}

}  // namespace

TEST(RefineGrid, FailingPointSplitsItsIntervalOnBothAxes) {
  Fixture f;
  const auto t = grid2({0.01, 0.5, 1.5}, {0.01, 0.5, 1.5});
  bench::TableSet r;
  ASSERT_TRUE(bench::refine_grid(*f.c, arc("setup"), t, check_with({pt(0.255, 1.0, false), pt(1.0, 0.255, true)}), 9, r));
  EXPECT_EQ(r.index_1, (std::vector<double>{0.01, 0.255, 0.5, 1.5}));
  EXPECT_EQ(r.index_2, (std::vector<double>{0.01, 0.5, 1.0, 1.5}));
  EXPECT_TRUE(r.tables.empty());
  EXPECT_EQ(r.template_name, "vio_3_3_1");
}

TEST(RefineGrid, TwoMissesInOneIntervalAddOnePoint) {
  Fixture f;
  const auto t = grid2({0.01, 0.5, 1.5}, {0.01, 0.5, 1.5});
  bench::TableSet r;
  ASSERT_TRUE(bench::refine_grid(*f.c, arc("hold"), t, check_with({pt(0.255, 0.255, false), pt(0.255, 1.0, false)}), 9, r));
  EXPECT_EQ(r.index_1, (std::vector<double>{0.01, 0.255, 0.5, 1.5}));
  EXPECT_EQ(r.index_2, (std::vector<double>{0.01, 0.255, 0.5, 1.0, 1.5}));
}

TEST(RefineGrid, NothingAddedWhenEveryPointPasses) {
  Fixture f;
  const auto t = grid2({0.01, 0.5, 1.5}, {0.01, 0.5, 1.5});
  bench::TableSet r;
  EXPECT_FALSE(bench::refine_grid(*f.c, arc("setup"), t, check_with({pt(0.255, 1.0, true)}), 9, r));
  EXPECT_EQ(r.index_1, t.index_1);
  EXPECT_EQ(r.index_2, t.index_2);
}

// 8 points: one more fits, the second does not; 9 points: nothing is added
TEST(RefineGrid, AnAxisStopsAtNinePoints) {
  Fixture f;
  const std::vector<double> eight = {0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0};
  auto t = grid2(eight, {0.01, 0.5});
  bench::TableSet r;
  ASSERT_TRUE(bench::refine_grid(*f.c, arc("setup"), t, check_with({pt(0.5, 0.255, false), pt(6.5, 0.255, false)}), 9, r));
  EXPECT_EQ(r.index_1.size(), 9u);
  EXPECT_EQ(r.index_1[1], 0.5);
  EXPECT_EQ(r.index_2, (std::vector<double>{0.01, 0.255, 0.5}));
  const auto nine = grid2({0, 1, 2, 3, 4, 5, 6, 7, 8}, {0, 1, 2, 3, 4, 5, 6, 7, 8});
  EXPECT_FALSE(bench::refine_grid(*f.c, arc("setup"), nine, check_with({pt(0.5, 0.5, false)}), 9, r));
}

// A miss at the middle of a cell edge adds the middle of that edge's interval on its own axis only;
// a miss at a centre adds both (architecture section 4).
TEST(RefineGrid, EdgeMissGrowsItsOwnAxisOnly) {
  Fixture f;
  const auto t = grid2({0.01, 0.5, 1.5}, {0.01, 0.5, 1.5});
  bench::TableSet r;
  // on the grid line index_1 = 0.5: the edge runs along index_2
  ASSERT_TRUE(bench::refine_grid(*f.c, arc("setup"), t, check_with({pt(0.5, 0.255, false)}), 9, r));
  EXPECT_EQ(r.index_1, t.index_1);
  EXPECT_EQ(r.index_2, (std::vector<double>{0.01, 0.255, 0.5, 1.5}));
  // on the last grid line of index_2: the edge runs along index_1
  ASSERT_TRUE(bench::refine_grid(*f.c, arc("hold"), t, check_with({pt(1.0, 1.5, false)}), 9, r));
  EXPECT_EQ(r.index_1, (std::vector<double>{0.01, 0.5, 1.0, 1.5}));
  EXPECT_EQ(r.index_2, t.index_2);
  // a centre: both
  ASSERT_TRUE(bench::refine_grid(*f.c, arc("setup"), t, check_with({pt(1.0, 0.255, false)}), 9, r));
  EXPECT_EQ(r.index_1, (std::vector<double>{0.01, 0.5, 1.0, 1.5}));
  EXPECT_EQ(r.index_2, (std::vector<double>{0.01, 0.255, 0.5, 1.5}));
  // within the bound but outside the aim: it grows as a miss does
  bench::UnseenPoint p = pt(0.5, 1.0, true);
  p.within_aim = false;
  ASSERT_TRUE(bench::refine_grid(*f.c, arc("setup"), t, check_with({p}), 9, r));
  EXPECT_EQ(r.index_2, (std::vector<double>{0.01, 0.5, 1.0, 1.5}));
}

// An axis with room for one more point takes the worse miss's, whichever comes first.
TEST(RefineGrid, WorseMissFirstAtTheCap) {
  Fixture f;
  const std::vector<double> eight = {0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0};
  const auto t = grid2(eight, {0.01, 0.5});
  auto miss = [](double x1, double err_ps) {
    bench::UnseenPoint p = pt(x1, 0.01, false);
    p.table = 0.1;
    p.simulated = 0.1 - err_ps * 1e-3;
    return p;
  };
  bench::TableSet r;
  ASSERT_TRUE(bench::refine_grid(*f.c, arc("setup"), t, check_with({miss(0.5, 9.0), miss(6.5, 12.0)}), 9, r));
  EXPECT_EQ(r.index_1.size(), 9u);
  EXPECT_EQ(r.index_1[7], 6.5);
  ASSERT_TRUE(bench::refine_grid(*f.c, arc("setup"), t, check_with({miss(0.5, 12.0), miss(6.5, 9.0)}), 9, r));
  EXPECT_EQ(r.index_1[1], 0.5);
  EXPECT_EQ(r.index_1.back(), 7.0);
}

// After a round: done within the aim; grow while an axis can; at the cap, left out only for a miss
// of the bound itself (a table at 9 points that still misses), done for a miss of the aim alone.
TEST(RoundOutcome, GrowUntilTheCapThenLeftOutOnlyForAMissOfTheBound) {
  Fixture f;
  bench::TableSet r;
  const auto t = grid2({0.01, 0.5, 1.5}, {0.01, 0.5, 1.5});
  EXPECT_EQ(bench::round_outcome(*f.c, arc("setup"), t, check_with({pt(1.0, 0.255, true)}), 9, r),
            bench::RoundOutcome::Done);
  EXPECT_EQ(bench::round_outcome(*f.c, arc("setup"), t, check_with({pt(1.0, 0.255, false)}), 9, r),
            bench::RoundOutcome::Grow);
  const auto nine = grid2({0, 1, 2, 3, 4, 5, 6, 7, 8}, {0, 1, 2, 3, 4, 5, 6, 7, 8});
  auto missed = check_with({pt(0.5, 0.5, false)});
  EXPECT_EQ(bench::round_outcome(*f.c, arc("setup"), nine, missed, 9, r), bench::RoundOutcome::LeftOut);
  // the same miss with room left on one axis: an edge middle along it grows
  const auto eight_nine = grid2({0, 1, 2, 3, 4, 5, 6, 7}, {0, 1, 2, 3, 4, 5, 6, 7, 8});
  EXPECT_EQ(bench::round_outcome(*f.c, arc("setup"), eight_nine, check_with({pt(0.5, 3.0, false)}), 9, r),
            bench::RoundOutcome::Grow);
  EXPECT_EQ(bench::round_outcome(*f.c, arc("setup"), eight_nine, check_with({pt(3.0, 0.5, false)}), 9, r),
            bench::RoundOutcome::LeftOut);
  bench::UnseenPoint aim_only = pt(0.5, 0.5, true);
  aim_only.within_aim = false;
  auto c2 = check_with({aim_only});
  EXPECT_EQ(bench::round_outcome(*f.c, arc("setup"), nine, c2, 9, r), bench::RoundOutcome::Done);
}

// A point against its bound (8 ps for a constraint; a delay: 5% or 2 ps), just inside and just
// past it, either sign; with an aim of 0.75 a point can be within the bound and not the aim; a
// point whose bracket failed is outside the aim, and outside the bound where the aim is it.
TEST(JudgePoint, JustInsideAndJustPastTheBound) {
  const double ns = 1e-3;   // 1 ps in ns
  for (double sign : {1.0, -1.0}) {
    EXPECT_TRUE(bench::judge_point(0, 0, 0.2 + sign * 7.99 * ns, 0.2, 0, 0.008, 1.0, false).within);
    EXPECT_FALSE(bench::judge_point(0, 0, 0.2 + sign * 8.01 * ns, 0.2, 0, 0.008, 1.0, false).within);
    const auto p = bench::judge_point(0, 0, 0.2 + sign * 6.01 * ns, 0.2, 0, 0.008, 0.75, false);
    EXPECT_TRUE(p.within);
    EXPECT_FALSE(p.within_aim);
    EXPECT_TRUE(bench::judge_point(0, 0, 0.2 + sign * 5.99 * ns, 0.2, 0, 0.008, 0.75, false).within_aim);
    // a delay of 1 ns: 5% is 50 ps
    EXPECT_TRUE(bench::judge_point(0, 0, 1.0 + sign * 49.9 * ns, 1.0, 5, 0.002, 1.0, false).within);
    EXPECT_FALSE(bench::judge_point(0, 0, 1.0 + sign * 50.1 * ns, 1.0, 5, 0.002, 1.0, false).within);
  }
  EXPECT_FALSE(bench::judge_point(0, 0, 0.2, 0.2 + 7.99 * ns, 0, 0.008, 1.0, true).within);
  const auto m = bench::judge_point(0, 0, 0.2, 0.2 + 7.0 * ns, 0, 0.008, 0.75, true);
  EXPECT_TRUE(m.within);
  EXPECT_FALSE(m.within_aim);
}

// On a table refined from the kit's grid by halving, no held-out point is a grid point or a
// refinement point of this round or of any round before.
TEST(HeldOutPoints, DisjointFromGridAndRefinementPoints) {
  Fixture f;
  auto t = grid2({0.01, 0.5, 1.5}, {0.01, 0.5, 1.5});
  std::vector<std::pair<double, double>> used;
  auto note = [&](const bench::TableSet& s, bool kit) {
    for (const auto& p : bench::refinement_points(arc("setup"), s, kit)) used.push_back(p);
    for (double x1 : s.index_1)
      for (double x2 : s.index_2) used.emplace_back(x1, x2);
  };
  note(t, true);
  // three rounds: a centre, an edge middle on each axis
  for (const auto& miss : {pt(1.0, 0.255, false), pt(0.255, 1.5, false), pt(0.5, 0.3775, false)}) {
    bench::TableSet r;
    ASSERT_TRUE(bench::refine_grid(*f.c, arc("setup"), t, check_with({miss}), 9, r));
    r.tables["rise_constraint"] = Eigen::MatrixXd::Zero(static_cast<Eigen::Index>(r.index_1.size()),
                                                        static_cast<Eigen::Index>(r.index_2.size()));
    t = r;
    note(t, false);
  }
  ASSERT_EQ(t.index_1, (std::vector<double>{0.01, 0.255, 0.5, 1.0, 1.5}));
  ASSERT_EQ(t.index_2, (std::vector<double>{0.01, 0.255, 0.3775, 0.5, 1.5}));
  const auto held = bench::held_out_points(t);
  EXPECT_EQ(held.size(), 4u * 5 * 2 + 16u);
  for (const auto& h : held)
    for (const auto& u : used)
      EXPECT_FALSE(std::abs(h.first - u.first) < 1e-9 && std::abs(h.second - u.second) < 1e-9)
          << h.first << "," << h.second;
}

// The case of the second review (G1): dlxtp_1's D/GATE/setup_falling fall_constraint at
// tt_085C_1v50 as commit 9440e96 wrote it on the kit's 3x3 grid, against decor point's values
// (tests/cases/refine/, with its generator). The old check's points, the cell centres, all pass it
// (worst 5.1 ps); the new refinement points catch it on the grid lines (16.8 ps at GATE 0.5 ns, D
// 0.255 ns) and grow both axes by their middles.
TEST(RefineCase, GridLinePointsCatchWhatTheCentresPass) {
  std::ifstream in(std::string(DECOR_SOURCE_DIR) + "/tests/cases/refine/dlxtp_1_setup_falling.json");
  ASSERT_TRUE(in.good());
  const auto j = nlohmann::json::parse(in);
  bench::TableSet t;
  t.index_1 = j.at("index_1").get<std::vector<double>>();
  t.index_2 = j.at("index_2").get<std::vector<double>>();
  const auto rows = j.at("values").get<std::vector<std::vector<double>>>();
  Eigen::MatrixXd m(3, 3);
  for (Eigen::Index r = 0; r < 3; ++r)
    for (Eigen::Index k = 0; k < 3; ++k) m(r, k) = rows.at(static_cast<size_t>(r)).at(static_cast<size_t>(k));
  t.tables["fall_constraint"] = m;
  const table::Table tab(t.index_1, t.index_2, m);
  std::map<std::pair<double, double>, double> sim;
  for (const auto& p : j.at("simulated")) sim[{p.at("x1").get<double>(), p.at("x2").get<double>()}] = p.at("value");
  auto judged = [&](const table::Points& points, double aim) {
    bench::UnseenCheck c;
    bench::UnseenTable u;
    u.table = "fall_constraint";
    u.abs_ns = 0.008;
    u.aim = aim;
    for (const auto& [x1, x2] : points) {
      const auto p = bench::judge_point(x1, x2, table::lookup(tab, x1, x2), sim.at({x1, x2}), 0, 0.008, aim, false);
      u.pass = u.pass && p.within;
      u.pass_aim = u.pass_aim && p.within_aim;
      u.worst = std::max(u.worst, std::abs(p.table - p.simulated));
      u.points.push_back(p);
    }
    c.tables.push_back(u);
    return c;
  };
  // the centres (the old rule on a refined grid: the middle of every interval, crossed)
  table::Points centres;
  for (double x1 : table::interval_midpoints(t.index_1))
    for (double x2 : table::interval_midpoints(t.index_2)) centres.emplace_back(x1, x2);
  const auto old_check = judged(centres, 1.0);
  EXPECT_TRUE(old_check.pass());
  EXPECT_NEAR(old_check.tables[0].worst, 0.0051, 0.0002);
  // the refinement points: 4 centres, 12 edge middles
  const auto points = bench::refinement_points(arc("setup"), t, true);
  ASSERT_EQ(points.size(), 16u);
  const auto new_check = judged(points, bench::kRefineAim);
  EXPECT_FALSE(new_check.pass());
  EXPECT_NEAR(new_check.tables[0].worst, 0.0168, 0.0002);
  int misses = 0;
  for (const auto& p : new_check.tables[0].points) misses += !p.within;
  EXPECT_EQ(misses, 12);
  Fixture f;
  bench::TableSet r;
  ASSERT_EQ(bench::round_outcome(*f.c, arc("setup"), t, new_check, 9, r), bench::RoundOutcome::Grow);
  EXPECT_EQ(r.index_1, (std::vector<double>{0.01, 0.255, 0.5, 1.0, 1.5}));
  EXPECT_EQ(r.index_2, (std::vector<double>{0.01, 0.255, 0.5, 1.0, 1.5}));
  // the centres alone would have grown nothing: every one is within the aim too
  EXPECT_EQ(bench::round_outcome(*f.c, arc("setup"), t, judged(centres, bench::kRefineAim), 9, r),
            bench::RoundOutcome::Done);
  // the two other points of the case on the grid line GATE = 0.5 ns, quarter points of D
  EXPECT_GT(std::abs(table::lookup(tab, 0.5, 0.1325) - sim.at({0.5, 0.1325})), 0.008);
  EXPECT_GT(std::abs(table::lookup(tab, 0.5, 0.3775) - sim.at({0.5, 0.3775})), 0.008);
}

// A pulse-width interval that misses gains its middle, also where its upper end sits on the ramp
// bound (slew / 0.6) and its lower end above its own: the knee there is the column's own index.
TEST(RefineGrid, PulseIntervalGainsItsMiddle) {
  Fixture f;
  bench::TableSet t;
  t.index_1 = {0.01, 0.5, 1.5};
  Eigen::MatrixXd m(3, 1);
  m << 0.12, 0.5 / 0.6, 1.5 / 0.6;
  t.tables["rise_constraint"] = m;
  bench::TableSet r;
  auto a = arc("pulse_width");
  ASSERT_TRUE(bench::refine_grid(*f.c, a, t, check_with({pt(0.255, 0, false)}), 9, r));
  ASSERT_EQ(r.index_1.size(), 4u);
  EXPECT_DOUBLE_EQ(r.index_1[1], 0.255);
  EXPECT_TRUE(r.index_2.empty());
  // the last interval
  ASSERT_TRUE(bench::refine_grid(*f.c, a, t, check_with({pt(1.2, 0, false)}), 9, r));
  ASSERT_EQ(r.index_1.size(), 4u);
  EXPECT_DOUBLE_EQ(r.index_1[2], 1.0);
}

namespace {

// A pulse width as its search returns it: the cell's own width below the knee, else the ramp
// bound itself; seconds.
struct PulseCurve {
  double w0, slope;                       // width at 0.1 ns and its slope
  std::vector<double> asked;
  double width(double s) const { return std::max(w0 + slope * (s - 0.1e-9), s / 0.6); }
  bench::SearchedValue operator()(double s, std::optional<bench::Seed>) {
    asked.push_back(s);
    return {true, width(s), ""};
  }
};

}  // namespace

// The knee between 0.1 ns (above its bound) and 0.5 ns (on it) where the width rises with slew
// (0.2 ns + 0.5 (s - 0.1 ns): the knee at 0.15 / (1/0.6 - 0.5) = 0.128571 ns) and where it falls
// (0.3 ns - 0.2 (s - 0.1 ns): at 0.32 / (1/0.6 + 0.2) = 0.171429 ns). Each ends within 1 ps of
// width above its bound, within 1 ps of the true knee's bound, in a few entries; the estimate
// from the lower width alone (flat) would sit 47 ps and 9 ps of bound away.
TEST(KneeSearch, WidthMeetsItsOwnBoundWithinOnePs) {
  const double ns = 1e-9, ps = 1e-12;
  for (const auto& [w0, slope, knee] : std::vector<std::tuple<double, double, double>>{
           {0.2e-9, 0.5, 0.15e-9 / (1 / 0.6 - 0.5)}, {0.3e-9, -0.2, 0.32e-9 / (1 / 0.6 + 0.2)}}) {
    PulseCurve w{w0, slope, {}};
    const bench::Knee k = bench::search_knee(std::ref(w), 1 / 0.6, 0.1 * ns, w.width(0.1 * ns), 0.5 * ns);
    ASSERT_TRUE(k.ok) << k.reason;
    std::cout << "knee " << k.slew / ns << " ns (true " << knee / ns << "), width " << k.width / ps << " ps, "
              << w.asked.size() << " entries\n";
    EXPECT_DOUBLE_EQ(k.width, w.width(k.slew));
    EXPECT_LE(k.width - k.slew / 0.6, 1 * ps);
    EXPECT_NEAR(k.slew / 0.6, knee / 0.6, 1 * ps);
    EXPECT_LE(w.asked.size(), 4u);
    EXPECT_EQ(k.entries.size(), w.asked.size());
  }
}

// A width that jumps onto the bound (20 ps above it up to 0.3 ns, on it from there): halving finds
// the jump, the greatest slew above within 1 ps of bound of the least slew on it.
TEST(KneeSearch, JumpOntoTheBoundIsFoundByHalving) {
  const double ns = 1e-9, ps = 1e-12;
  std::vector<double> asked;
  auto entry = [&](double s, std::optional<bench::Seed>) {
    asked.push_back(s);
    return bench::SearchedValue{true, s < 0.3 * ns ? s / 0.6 + 20 * ps : s / 0.6, ""};
  };
  const bench::Knee k = bench::search_knee(entry, 1 / 0.6, 0.1 * ns, 0.1 * ns / 0.6 + 20 * ps, 0.5 * ns);
  ASSERT_TRUE(k.ok) << k.reason;
  EXPECT_GE(k.slew, 0.3 * ns);
  EXPECT_LE((k.slew - 0.3 * ns) / 0.6, 1 * ps);
  EXPECT_DOUBLE_EQ(k.width, k.slew / 0.6);
  EXPECT_LE(asked.size(), static_cast<size_t>(bench::kKneeEntries));
}

// Past the count of entries, a failed entry, and a lower width already on its bound: no knee.
TEST(KneeSearch, CountFailedEntryAndGarbledBracketFail) {
  const double ns = 1e-9;
  PulseCurve w{0.2e-9, 0.5, {}};
  const bench::Knee one = bench::search_knee(std::ref(w), 1 / 0.6, 0.1 * ns, w.width(0.1 * ns), 0.5 * ns, 1);
  EXPECT_FALSE(one.ok);
  EXPECT_NE(one.reason.find("no knee within 1 entries"), std::string::npos) << one.reason;
  auto fails = [](double, std::optional<bench::Seed>) { return bench::SearchedValue{false, 0, "no convergence"}; };
  const bench::Knee failed = bench::search_knee(fails, 1 / 0.6, 0.1 * ns, 0.3 * ns, 0.5 * ns);
  EXPECT_FALSE(failed.ok);
  EXPECT_NE(failed.reason.find("no convergence"), std::string::npos) << failed.reason;
  EXPECT_THROW(bench::search_knee(std::ref(w), 1 / 0.6, 0.1 * ns, 0.1 * ns / 0.6, 0.5 * ns), std::invalid_argument);
  EXPECT_THROW(bench::search_knee(std::ref(w), 1 / 0.6, 0.5 * ns, 0.9 * ns, 0.1 * ns), std::invalid_argument);
  EXPECT_THROW(bench::search_knee(std::ref(w), 0, 0.1 * ns, 0.3 * ns, 0.5 * ns), std::invalid_argument);
}

// A pulse-width column gains its knee as an index between the entry above its bound (0.1 ns) and
// the one on it (0.5 ns): within 1 ps of its own bound and of the true knee (0.128571 ns), the
// other entries as measured. At the cap of points it gains none.
TEST(KneeSearch, ColumnGainsTheSearchedKnee) {
  Fixture f;
  const double ns = 1e-9, ps = 1e-12;
  PulseCurve w{0.2e-9, 0.5, {}};
  const auto a = arc("pulse_width");
  auto entry = [&](double s, std::optional<bench::Seed> seed) { return w(s, seed); };
  bench::TableSet t;
  t.index_1 = {0.01, 0.1, 0.5, 1.5};
  bench::Memo memo;
  ASSERT_EQ(bench::searched_column(*f.c, a, "rise_constraint", t, memo, entry), "");
  ASSERT_EQ(t.index_1.size(), 5u);
  const double knee = t.index_1[2] * ns;
  EXPECT_GT(knee, 0.1 * ns);
  EXPECT_LT(knee, 0.5 * ns);
  EXPECT_NEAR(knee / 0.6, 0.15e-9 / (1 / 0.6 - 0.5) / 0.6, 1 * ps);
  const Eigen::MatrixXd& v = t.tables.at("rise_constraint");
  ASSERT_EQ(v.rows(), 5);
  EXPECT_LE(v(2, 0) * ns - knee / 0.6, 1 * ps);
  EXPECT_GE(v(2, 0) * ns - knee / 0.6, 0.0);
  EXPECT_DOUBLE_EQ(v(1, 0) * ns, w.width(0.1 * ns));
  EXPECT_DOUBLE_EQ(v(3, 0), 0.5 / 0.6);
  EXPECT_DOUBLE_EQ(v(4, 0), 1.5 / 0.6);
  EXPECT_TRUE(memo.count({t.index_1[2], 0.0}));
  // measured again from the memo: nothing added, nothing asked
  w.asked.clear();
  ASSERT_EQ(bench::searched_column(*f.c, a, "rise_constraint", t, memo, entry), "");
  EXPECT_EQ(t.index_1.size(), 5u);
  EXPECT_TRUE(w.asked.empty());
  // at the cap
  bench::TableSet capped;
  capped.index_1 = {0.01, 0.1, 0.5, 1.5};
  capped.max_points = 4;
  bench::Memo memo2;
  ASSERT_EQ(bench::searched_column(*f.c, a, "rise_constraint", capped, memo2, entry), "");
  EXPECT_EQ(capped.index_1.size(), 4u);
}

// A width that jumps onto the bound at 0.3 ns: the greatest slew seen above it and the least on it
// both become indices, within 1 ps of ramp of each other.
TEST(KneeSearch, ColumnWithAJumpGainsBothSides) {
  Fixture f;
  const double ns = 1e-9, ps = 1e-12;
  const auto a = arc("pulse_width");
  auto entry = [&](double s, std::optional<bench::Seed>) {
    return bench::SearchedValue{true, s < 0.3 * ns ? s / 0.6 + 20 * ps : s / 0.6, ""};
  };
  bench::TableSet t;
  t.index_1 = {0.1, 0.5, 1.5};
  bench::Memo memo;
  ASSERT_EQ(bench::searched_column(*f.c, a, "rise_constraint", t, memo, entry), "");
  ASSERT_EQ(t.index_1.size(), 5u);
  const Eigen::MatrixXd& v = t.tables.at("rise_constraint");
  EXPECT_LT(t.index_1[1], 0.3);
  EXPECT_GE(t.index_1[2], 0.3);
  EXPECT_LE((t.index_1[2] - t.index_1[1]) * ns / 0.6, 1 * ps);
  EXPECT_NEAR(v(1, 0) * ns - t.index_1[1] * ns / 0.6, 20 * ps, 1e-6 * ps);
  EXPECT_DOUBLE_EQ(v(2, 0), t.index_1[2] / 0.6);
}

// Seeds on the kit's grid from the entries before: the plane through the three neighbours where
// there are three (half width kPlaneSeedHalfWidth), else the line along the first row or column
// through the two entries before, or the one entry before (kGridSeedHalfWidth); none for the first
// entry. A table whose entries all differ; unequal index steps; the last interval of each axis.
TEST(GridSeed, PlaneOfNeighboursElseLineAlongTheFirstRowOrColumn) {
  const std::vector<double> i1 = {0.01, 0.5, 1.5}, i2 = {0.01, 0.2, 1.0};
  Eigen::MatrixXd T(3, 3);
  T << 0.10, 0.13, 0.30,
       0.20, 0.26, 0.61,
       0.50, 0.57, 0.90;
  EXPECT_FALSE(bench::grid_seed(T, i1, i2, 0, 0).has_value());
  const double ns = 1e-9;
  // row 0, column 1: the entry before it
  EXPECT_NEAR(bench::grid_seed(T, i1, i2, 0, 1)->centre, 0.10 * ns, 1e-15);
  EXPECT_DOUBLE_EQ(bench::grid_seed(T, i1, i2, 0, 1)->half_width, bench::kGridSeedHalfWidth);
  // row 0, column 2 (the last interval): the line through (0.01, 0.10) and (0.2, 0.13) at 1.0
  EXPECT_NEAR(bench::grid_seed(T, i1, i2, 0, 2)->centre, (0.13 + 0.03 * 0.8 / 0.19) * ns, 1e-15);
  // row 1, column 0: the entry above
  EXPECT_NEAR(bench::grid_seed(T, i1, i2, 1, 0)->centre, 0.10 * ns, 1e-15);
  // row 2, column 0 (the last interval): the line through (0.01, 0.10) and (0.5, 0.20) at 1.5
  EXPECT_NEAR(bench::grid_seed(T, i1, i2, 2, 0)->centre, (0.20 + 0.10 * 1.0 / 0.49) * ns, 1e-15);
  EXPECT_DOUBLE_EQ(bench::grid_seed(T, i1, i2, 2, 0)->half_width, bench::kGridSeedHalfWidth);
  // interior and last entries: left + above - diagonal
  EXPECT_NEAR(bench::grid_seed(T, i1, i2, 1, 1)->centre, (0.20 + 0.13 - 0.10) * ns, 1e-15);
  EXPECT_NEAR(bench::grid_seed(T, i1, i2, 2, 1)->centre, (0.50 + 0.26 - 0.20) * ns, 1e-15);
  EXPECT_NEAR(bench::grid_seed(T, i1, i2, 1, 2)->centre, (0.26 + 0.30 - 0.13) * ns, 1e-15);
  EXPECT_NEAR(bench::grid_seed(T, i1, i2, 2, 2)->centre, (0.57 + 0.61 - 0.26) * ns, 1e-15);
  EXPECT_DOUBLE_EQ(bench::grid_seed(T, i1, i2, 2, 2)->half_width, bench::kPlaneSeedHalfWidth);
}

// A refined entry's seed: the table before the round, interpolated (bilinear, as the table is
// read), plus the residuals of the neighbours before it. The table before: 2x2 whose corners all
// differ; the grown grid adds 0.3 on index_1 and 0.6 on index_2 (off the grid in both axes; the
// entries at 1.0 lie in the last interval).
TEST(RefinedSeed, InterpolationPlusTheNeighboursResiduals) {
  bench::TableSet t;
  t.prev_index_1 = {0.1, 1.0};
  t.prev_index_2 = {0.2, 1.0};
  Eigen::MatrixXd P(2, 2);
  P << 0.10, 0.30,
       0.50, 0.95;
  t.prev_tables["rise_constraint"] = P;
  t.index_1 = {0.1, 0.3, 1.0};
  t.index_2 = {0.2, 0.6, 1.0};
  // interpolation of P at (x1, x2)
  auto bil = [&](double x1, double x2) {
    const double u = (x1 - 0.1) / 0.9, v = (x2 - 0.2) / 0.8;
    return (1 - u) * (1 - v) * 0.10 + (1 - u) * v * 0.30 + u * (1 - v) * 0.50 + u * v * 0.95;
  };
  Eigen::MatrixXd T = Eigen::MatrixXd::Zero(3, 3);
  // measured so far: row 0, and (1, 0); each off its interpolation by a residual of its own
  T(0, 0) = 0.10;
  T(0, 1) = bil(0.1, 0.6) + 0.004;
  T(0, 2) = 0.30;
  T(1, 0) = bil(0.3, 0.2) - 0.003;
  const double ns = 1e-9;
  // (0, 1): first row, the residual of (0, 0) (zero: a point of the table before)
  EXPECT_NEAR(bench::refined_seed(t, "rise_constraint", T, 0, 1).centre, bil(0.1, 0.6) * ns, 1e-16);
  // (1, 0): first column, the residual of (0, 0)
  EXPECT_NEAR(bench::refined_seed(t, "rise_constraint", T, 1, 0).centre, bil(0.3, 0.2) * ns, 1e-16);
  // (1, 1): residuals of (1, 0), (0, 1) and (0, 0): -0.003 + 0.004 - 0
  EXPECT_NEAR(bench::refined_seed(t, "rise_constraint", T, 1, 1).centre, (bil(0.3, 0.6) + 0.001) * ns, 1e-16);
  EXPECT_DOUBLE_EQ(bench::refined_seed(t, "rise_constraint", T, 1, 1).half_width, bench::kRefinedSeedHalfWidth);
  // (1, 2), the last interval: residuals of (1, 1), (0, 2), (0, 1)
  T(1, 1) = bil(0.3, 0.6) + 0.002;
  EXPECT_NEAR(bench::refined_seed(t, "rise_constraint", T, 1, 2).centre, (bil(0.3, 1.0) + 0.002 + 0 - 0.004) * ns,
              1e-16);
  // a column: the residual of the entry before
  bench::TableSet col;
  col.prev_index_1 = {0.1, 1.0};
  Eigen::MatrixXd C(2, 1);
  C << 0.2, 0.8;
  col.prev_tables["fall_constraint"] = C;
  col.index_1 = {0.1, 0.4, 1.0};
  Eigen::MatrixXd V(3, 1);
  V << 0.2, 0.0, 0.0;
  EXPECT_NEAR(bench::refined_seed(col, "fall_constraint", V, 1, 0).centre, (0.2 + 0.6 * 0.3 / 0.9) * ns, 1e-16);
  V(1, 0) = 0.45;
  EXPECT_NEAR(bench::refined_seed(col, "fall_constraint", V, 2, 0).centre, (0.8 + 0.45 - 0.4) * ns, 1e-16);
  // no table before: refused
  EXPECT_THROW(bench::refined_seed(col, "rise_constraint", V, 1, 0), std::out_of_range);
}

// Each entry's points: those new to the worker and those asked for again (a shared reference). The
// points are stored beforehand under the runner's own keys, so nothing is simulated.
TEST(EntryMeter, CountsNewPointsAndRepeatsOfEachEntry) {
  Fixture f;
  bench::Progress progress;
  bench::Ctx c = bench::make_ctx(*f.runner, f.cs, &progress);
  auto point = [&](double t_stop) {
    bench::Point p = bench::base_point(c, "setup", "a stored point");
    p.t_stop = t_stop;
    p.t_max = 1e-12;
    return p;
  };
  resultdb::ResultDb db(f.rs.db_path);
  for (double t : {1e-9, 2e-9, 3e-9, 4e-9}) {
    resultdb::Row r;
    r.key = f.runner->key_of(point(t));
    r.cell = "c";
    r.corner = "tt_025C_1v80";
    r.bench = "setup";
    r.point = "{}";
    r.values = "{}";
    r.converged = true;
    db.put(r);
  }
  bench::TableSet t;
  t.index_1 = {0.1, 0.2};
  t.index_2 = {0.3};
  t.tables["rise_constraint"];
  bench::Memo memo;
  int calls = 0;
  const auto a = arc("setup");
  // every entry asks for the reference (1 ns) and one point of its own; the second asks for it twice
  auto entry = [&](double, double, std::optional<bench::Seed>) {
    ++calls;
    const auto noop = [](const spice::Vectors&) { return nlohmann::json::object(); };
    f.runner->run(point(1e-9), noop);
    f.runner->run(point(1e-9 + calls * 1e-9), noop);
    if (calls == 2) f.runner->run(point(1e-9 + calls * 1e-9), noop);
    return bench::SearchedValue{true, 1e-11, ""};
  };
  ASSERT_EQ(bench::searched_grid(c, a, "rise_constraint", t, memo, entry), "");
  ASSERT_EQ(progress.entries.size(), 2u);
  EXPECT_EQ(progress.entries[0].points, 2);
  EXPECT_EQ(progress.entries[0].repeats, 0);
  EXPECT_EQ(progress.entries[1].points, 1);
  EXPECT_EQ(progress.entries[1].repeats, 2);
  EXPECT_EQ(progress.entries[1].role, "grid");
  EXPECT_DOUBLE_EQ(progress.entries[1].x1, 0.2);
  EXPECT_EQ(f.runner->simulated(), 0);
  // a refinement round's new entry is named so; one already in the memo is not counted again
  progress.round = 1;
  t.prev_index_1 = t.index_1;
  t.prev_index_2 = t.index_2;
  t.prev_tables = t.tables;
  t.index_1 = {0.1, 0.15, 0.2};
  ASSERT_EQ(bench::searched_grid(c, a, "rise_constraint", t, memo, entry), "");
  ASSERT_EQ(progress.entries.size(), 3u);
  EXPECT_EQ(progress.entries[2].role, "refined");
  EXPECT_DOUBLE_EQ(progress.entries[2].x1, 0.15);
  EXPECT_EQ(progress.entries[2].points, 1);
  EXPECT_EQ(progress.entries[2].repeats, 1);
}

// A pulse-width column's seeds, recorded by an entry that simulates nothing: on the kit's grid the
// entry before it (second) and the line through the two before it (third, the last interval); on a
// refined grid the refined seed, except between an entry off the ramp bound and one on it (a
// knee), where the greater of the entry below and the slew's own bound.
TEST(ColumnSeed, NeighboursOnTheGridAndTheKneeOnARefinedOne) {
  Fixture f;
  bench::TableSet t;
  t.index_1 = {0.01, 0.2, 0.5};
  t.tables["rise_constraint"];
  bench::Memo memo;
  const auto a = arc("pulse_width");
  const double ns = 1e-9;
  const double bound_05 = bench::rt(*f.c, 0.5 * ns);   // 0.5 ns / 0.6
  std::vector<std::optional<bench::Seed>> seeds;
  std::map<double, double> value = {{0.01, 0.14 * ns}, {0.2, 0.19 * ns}, {0.5, bound_05}};
  auto entry = [&](double slew, std::optional<bench::Seed> seed) {
    seeds.push_back(seed);
    return bench::SearchedValue{true, value.at(std::round(slew / ns * 1000) / 1000), ""};
  };
  ASSERT_EQ(bench::searched_column(*f.c, a, "rise_constraint", t, memo, entry), "");
  ASSERT_EQ(seeds.size(), 3u);
  EXPECT_FALSE(seeds[0].has_value());
  EXPECT_NEAR(seeds[1]->centre, 0.14 * ns, 1e-18);
  EXPECT_NEAR(seeds[2]->centre, (0.19 + 0.05 * 0.3 / 0.19) * ns, 1e-18);
  EXPECT_DOUBLE_EQ(seeds[2]->half_width, bench::kGridSeedHalfWidth);
  // refined: 0.1 (between two entries off the bound) and 0.3 (below 0.5, which is on its bound)
  t.prev_index_1 = t.index_1;
  t.prev_tables = t.tables;
  t.index_1 = {0.01, 0.1, 0.2, 0.3, 0.5};
  t.max_points = 5;   // no knee: this entry measures only the listed slews
  value[0.1] = 0.16 * ns;
  value[0.3] = 0.52 * ns;
  seeds.clear();
  ASSERT_EQ(bench::searched_column(*f.c, a, "rise_constraint", t, memo, entry), "");
  ASSERT_EQ(seeds.size(), 2u);
  // 0.1: interpolation of the column before (0.14 + 0.05 * 0.09 / 0.19) plus the residual of 0.01 (0)
  EXPECT_NEAR(seeds[0]->centre, (0.14 + 0.05 * 0.09 / 0.19) * ns, 1e-18);
  EXPECT_DOUBLE_EQ(seeds[0]->half_width, bench::kRefinedSeedHalfWidth);
  // 0.3: the knee rule: max(0.19 ns, 0.3 ns / 0.6)
  EXPECT_NEAR(seeds[1]->centre, std::max(0.19 * ns, bench::rt(*f.c, 0.3 * ns)), 1e-18);
  EXPECT_DOUBLE_EQ(seeds[1]->half_width, bench::kTableSeedHalfWidth);
}

}  // namespace test_bench_refine
