// Grid refinement: where a table gains index points after its unseen-point check missed.
#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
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

// The first bracket of a grid entry: extrapolated along its row from the two entries before it,
// along the row above's slope for the second column, down the first column from the two rows
// above; none for the first entry. A table whose entries all differ; unequal index steps.
TEST(GridSeed, ExtrapolatesFromTheEntriesBeforeIt) {
  const std::vector<double> i1 = {0.01, 0.5, 1.5}, i2 = {0.01, 0.2, 1.0};
  Eigen::MatrixXd T(3, 3);
  T << 0.10, 0.13, 0.30,
       0.20, 0.26, 0.61,
       0.50, 0.57, 0.90;
  EXPECT_FALSE(bench::grid_seed(T, i1, i2, 0, 0).has_value());
  const double ns = 1e-9;
  // row 0, column 1: no row above: the entry before it
  EXPECT_NEAR(bench::grid_seed(T, i1, i2, 0, 1)->centre, 0.10 * ns, 1e-15);
  // row 0, column 2: the line through (0.01, 0.10) and (0.2, 0.13) at 1.0
  EXPECT_NEAR(bench::grid_seed(T, i1, i2, 0, 2)->centre, (0.13 + 0.03 * 0.8 / 0.19) * ns, 1e-15);
  // row 1, column 0: the entry above
  EXPECT_NEAR(bench::grid_seed(T, i1, i2, 1, 0)->centre, 0.10 * ns, 1e-15);
  // row 2, column 0: the line through (0.01, 0.10) and (0.5, 0.20) at 1.5
  EXPECT_NEAR(bench::grid_seed(T, i1, i2, 2, 0)->centre, (0.20 + 0.10 * 1.0 / 0.49) * ns, 1e-15);
  // row 2, column 1: its first entry plus the row above's step
  EXPECT_NEAR(bench::grid_seed(T, i1, i2, 2, 1)->centre, (0.50 + 0.06) * ns, 1e-15);
  // the last interval of the row: (0.2, 0.57) and ... from (0.01, 0.50), (0.2, 0.57) at 1.0
  EXPECT_NEAR(bench::grid_seed(T, i1, i2, 2, 2)->centre, (0.57 + 0.07 * 0.8 / 0.19) * ns, 1e-15);
  EXPECT_DOUBLE_EQ(bench::grid_seed(T, i1, i2, 2, 2)->half_width, bench::kGridSeedHalfWidth);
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
  t.index_1 = {0.1, 0.15, 0.2};
  ASSERT_EQ(bench::searched_grid(c, a, "rise_constraint", t, memo, entry), "");
  ASSERT_EQ(progress.entries.size(), 3u);
  EXPECT_EQ(progress.entries[2].role, "refined");
  EXPECT_DOUBLE_EQ(progress.entries[2].x1, 0.15);
  EXPECT_EQ(progress.entries[2].points, 1);
  EXPECT_EQ(progress.entries[2].repeats, 1);
}

}  // namespace test_bench_refine
