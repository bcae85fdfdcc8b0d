// Bisection for constraint values against synthetic predicates (no simulator).
#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>
#include <string>

#include "search/search.h"

using namespace decor::search;

namespace {

constexpr double ps = 1e-12;

Probe pass() { return Probe{Outcome::Pass, ""}; }
Probe fail() { return Probe{Outcome::Fail, "pushout"}; }

// Passes at and above `thr` (as a setup time does).
auto above(double thr, int* calls = nullptr) {
  return [thr, calls](double x) {
    if (calls) ++*calls;
    return x >= thr ? pass() : fail();
  };
}
// Passes at and below `thr` (as a hold time measured the other way does).
auto below(double thr) {
  return [thr](double x) { return x <= thr ? pass() : fail(); };
}

Request req(double pass_x, double fail_x) {
  Request r;
  r.pass_x = pass_x;
  r.fail_x = fail_x;
  r.resolution = 1 * ps;
  r.window_lo = -10000 * ps;
  r.window_hi = 10000 * ps;
  r.max_widen = 4;
  r.max_iterations = 40;
  r.probe_step = 5 * ps;
  return r;
}

bool starts_with(const std::string& s, const std::string& p) { return s.rfind(p, 0) == 0; }

}  // namespace

TEST(Bisect, FindsThresholdPassAboveFail) {
  const double thr = 123.4 * ps;
  int calls = 0;
  const Result r = bisect(above(thr, &calls), req(500 * ps, 0));
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_GE(r.value, thr);
  EXPECT_LT(r.fail_side, thr);
  EXPECT_LE(r.value - r.fail_side, 1 * ps);
  EXPECT_LE(r.value - thr, 1 * ps);
  EXPECT_EQ(r.widenings, 0);
  EXPECT_EQ(r.iterations, 9);           // 500 ps / 2^9 < 1 ps
  EXPECT_EQ(r.simulations, 2 + 9 + 1);  // ends, steps, probe
  EXPECT_EQ(r.simulations, calls);
  EXPECT_FALSE(r.at_bound);
}

TEST(Bisect, FindsThresholdPassBelowFail) {
  const double thr = -77.7 * ps;
  const Result r = bisect(below(thr), req(-400 * ps, 100 * ps));
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_LE(r.value, thr);
  EXPECT_GT(r.fail_side, thr);
  EXPECT_LE(r.fail_side - r.value, 1 * ps);
  EXPECT_LE(thr - r.value, 1 * ps);
}

TEST(Bisect, PassEndNeedingTwoWideningsIsFound) {
  // Fail end 0, pass end 10 ps: 20 ps fails, 40 ps passes.
  const Result r = bisect(above(35 * ps), req(10 * ps, 0));
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_EQ(r.widenings, 2);
  EXPECT_GE(r.value, 35 * ps);
  EXPECT_LE(r.value - 35 * ps, 1 * ps);
}

TEST(Bisect, PassEndNeedingFiveWideningsFailsAfterFour) {
  // 20, 40, 80, 160 ps fail; 320 ps would pass but is a fifth widening.
  const Result r = bisect(above(300 * ps), req(10 * ps, 0));
  EXPECT_FALSE(r.ok);
  EXPECT_EQ(r.widenings, 4);
  EXPECT_TRUE(starts_with(r.reason, "pass end fails after 4 widenings")) << r.reason;
  EXPECT_EQ(r.simulations, 2 + 4);
  // Four widenings suffice when the threshold is at 160 ps.
  const Result ok = bisect(above(160 * ps), req(10 * ps, 0));
  ASSERT_TRUE(ok.ok) << ok.reason;
  EXPECT_EQ(ok.widenings, 4);
}

TEST(Bisect, FailEndNeedingWideningIsFound) {
  // Pass end 100 ps, fail end 90 ps, threshold 65 ps: 80 passes, 60 fails.
  const Result r = bisect(above(65 * ps), req(100 * ps, 90 * ps));
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_EQ(r.widenings, 2);
  EXPECT_GE(r.value, 65 * ps);
  EXPECT_LE(r.value - 65 * ps, 1 * ps);
  // The same, pass side below.
  const Result s = bisect(below(-65 * ps), req(-100 * ps, -90 * ps));
  ASSERT_TRUE(s.ok) << s.reason;
  EXPECT_EQ(s.widenings, 2);
  EXPECT_LE(-65 * ps - s.value, 1 * ps);
}

TEST(Bisect, FailEndPassingAfterAllWideningsFails) {
  const Result r = bisect(above(-1000 * ps), req(100 * ps, 90 * ps));
  EXPECT_FALSE(r.ok);
  EXPECT_TRUE(starts_with(r.reason, "fail end passes after 4 widenings")) << r.reason;
}

TEST(Bisect, WideningClampsAtTheWindow) {
  // Window ends at 30 ps: 10 fails, 20 fails, 40 is clamped to 30, which passes.
  Request q = req(10 * ps, 0);
  q.window_lo = 0;
  q.window_hi = 30 * ps;
  const Result r = bisect(above(25 * ps), q);
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_EQ(r.widenings, 2);
  EXPECT_LE(r.value, 30 * ps);
  EXPECT_LE(r.value - 25 * ps, 1 * ps);
  // Threshold beyond the window: 30 ps fails, the edge is reached, the search stops early.
  const Result s = bisect(above(35 * ps), q);
  EXPECT_FALSE(s.ok);
  EXPECT_EQ(s.widenings, 2);
  EXPECT_TRUE(starts_with(s.reason, "pass end fails after 2 widenings")) << s.reason;
  EXPECT_EQ(s.simulations, 2 + 2);
}

TEST(Bisect, FailEndIsBoundPassingIsTheValue) {
  // Pulse width: pass end 2 ns, fail end the ramp bound 1 ns, and every width passes.
  Request q = req(2000 * ps, 1000 * ps);
  q.fail_end_is_bound = true;
  const Result r = bisect(above(0), q);
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_TRUE(r.at_bound);
  EXPECT_DOUBLE_EQ(r.value, 1000 * ps);
  EXPECT_EQ(r.widenings, 0);
  EXPECT_EQ(r.iterations, 0);
  EXPECT_EQ(r.simulations, 2);
  // The bound fails: an ordinary search, not at the bound.
  const Result s = bisect(above(1500 * ps), q);
  ASSERT_TRUE(s.ok) << s.reason;
  EXPECT_FALSE(s.at_bound);
  EXPECT_LE(s.value - 1500 * ps, 1 * ps);
}

TEST(Bisect, InvertedBracketFails) {
  // Pass end fails and fail end passes: nothing is widened, not even for a bound.
  Request q = req(0, 500 * ps);
  const Result r = bisect(above(100 * ps), q);
  EXPECT_FALSE(r.ok);
  EXPECT_TRUE(starts_with(r.reason, "bracket inverted")) << r.reason;
  q.fail_end_is_bound = true;
  const Result s = bisect(above(100 * ps), q);
  EXPECT_FALSE(s.ok);
  EXPECT_FALSE(s.at_bound);
}

TEST(Bisect, NonMonotonicProbeFails) {
  // Passes above 100 ps except a failing band 103..108 ps just above it; the bisection converges
  // to 100 ps and the probe 5 ps beyond lands in the band.
  auto f = [](double x) {
    if (x < 100 * ps) return fail();
    if (x > 103 * ps && x < 108 * ps) return fail();
    return pass();
  };
  const Result r = bisect(f, req(500 * ps, 0));
  EXPECT_FALSE(r.ok);
  EXPECT_TRUE(starts_with(r.reason, "not monotonic: fails at x=")) << r.reason;
  EXPECT_NE(r.reason.find("beyond the passing result"), std::string::npos);
  EXPECT_GE(r.value, 100 * ps);
  EXPECT_LE(r.value, 101 * ps);
}

TEST(Bisect, IterationLimitJustPast) {
  // 500 ps down to 1 ps needs 9 steps.
  Request q = req(500 * ps, 0);
  q.max_iterations = 9;
  const Result r = bisect(above(123.4 * ps), q);
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_EQ(r.iterations, 9);
  q.max_iterations = 8;
  const Result s = bisect(above(123.4 * ps), q);
  EXPECT_FALSE(s.ok);
  EXPECT_EQ(s.reason, "iteration limit 8 reached");
  EXPECT_EQ(s.iterations, 8);
}

TEST(Bisect, ErrorFromF) {
  // At an end.
  auto err_at_fail = [](double x) {
    return x == 0 ? Probe{Outcome::Error, "timestep too small"} : pass();
  };
  const Result a = bisect(err_at_fail, req(500 * ps, 0));
  EXPECT_FALSE(a.ok);
  EXPECT_EQ(a.reason, "simulation error at x=0: timestep too small");
  // During bisection.
  auto err_mid = [](double x) {
    if (x >= 200 * ps && x < 300 * ps) return Probe{Outcome::Error, "no convergence"};
    return x >= 100 * ps ? pass() : fail();
  };
  const Result b = bisect(err_mid, req(500 * ps, 0));
  EXPECT_FALSE(b.ok);
  EXPECT_TRUE(starts_with(b.reason, "simulation error at x=2.5e-10: no convergence")) << b.reason;
  // During widening.
  auto err_widen = [](double x) {
    if (x > 15 * ps) return Probe{Outcome::Error, "singular matrix"};
    return fail();
  };
  const Result c = bisect(err_widen, req(10 * ps, 0));
  EXPECT_FALSE(c.ok);
  EXPECT_EQ(c.reason, "simulation error at x=2e-11: singular matrix");
  // At the probe.
  auto err_probe = [](double x) {
    if (x > 102 * ps && x < 110 * ps) return Probe{Outcome::Error, "aborted"};
    return x >= 100 * ps ? pass() : fail();
  };
  const Result d = bisect(err_probe, req(500 * ps, 0));
  EXPECT_FALSE(d.ok);
  EXPECT_TRUE(starts_with(d.reason, "simulation error at x=")) << d.reason;
}

TEST(Bisect, GarbledRequestThrows) {
  EXPECT_THROW(bisect(above(0), req(0, 0)), std::invalid_argument);
  Request q = req(100 * ps, 0);
  q.resolution = 0;
  EXPECT_THROW(bisect(above(0), q), std::invalid_argument);
  q = req(100 * ps, 0);
  q.window_hi = 50 * ps;
  EXPECT_THROW(bisect(above(0), q), std::invalid_argument);
  q = req(100 * ps, 0);
  q.probe_step = 0;
  EXPECT_THROW(bisect(above(0), q), std::invalid_argument);
  q = req(std::nan(""), 0);
  EXPECT_THROW(bisect(above(0), q), std::invalid_argument);
  EXPECT_THROW(bisect(std::function<Probe(double)>{}, req(100 * ps, 0)), std::invalid_argument);
}
