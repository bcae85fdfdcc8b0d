// Grid refinement: where a table gains index points after its unseen-point check missed.
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <map>
#include <optional>
#include <string>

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
  for (const auto& p : pts) u.pass = u.pass && p.within;
  c.tables.push_back(u);
  return c;
}

bench::UnseenPoint pt(double x1, double x2, bool within) {
  bench::UnseenPoint p;
  p.x1 = x1;
  p.x2 = x2;
  p.within = within;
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

// An interval whose upper end sits on the ramp bound (slew / 0.6) and whose lower end lies above
// its own bound gains the knee, where the bound reaches the lower value: 0.12 * 0.6 = 0.072 ns.
TEST(RefineGrid, PulseIntervalEndingOnTheRampBoundGainsTheKnee) {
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
  EXPECT_NEAR(r.index_1[1], 0.072, 1e-12);
  EXPECT_TRUE(r.index_2.empty());
  // both ends on the bound, or neither: the middle
  m << 0.01 / 0.6, 0.5 / 0.6, 1.5 / 0.6;
  t.tables["rise_constraint"] = m;
  ASSERT_TRUE(bench::refine_grid(*f.c, a, t, check_with({pt(0.255, 0, false)}), 9, r));
  EXPECT_DOUBLE_EQ(r.index_1[1], 0.255);
  m << 0.12, 0.9, 2.6;
  t.tables["rise_constraint"] = m;
  ASSERT_TRUE(bench::refine_grid(*f.c, a, t, check_with({pt(0.255, 0, false)}), 9, r));
  EXPECT_DOUBLE_EQ(r.index_1[1], 0.255);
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
