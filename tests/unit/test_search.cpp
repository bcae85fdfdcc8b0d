// Bisection against synthetic predicates, no simulator
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <stdexcept>
#include <string>

#include "search/search.h"

using namespace decor::search;

namespace {

constexpr double ps = 1e-12;

Probe pass() { return Probe{Outcome::Pass, ""}; }
Probe fail() { return Probe{Outcome::Fail, "pushout"}; }

// passes at and above thr, as setup
auto above(double thr, int* calls = nullptr) {
  return [thr, calls](double x) {
    if (calls) ++*calls;
    return x >= thr ? pass() : fail();
  };
}
// passes at and below thr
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
  // 20 ps fails, 40 ps passes
  const Result r = bisect(above(35 * ps), req(10 * ps, 0));
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_EQ(r.widenings, 2);
  EXPECT_GE(r.value, 35 * ps);
  EXPECT_LE(r.value - 35 * ps, 1 * ps);
}

TEST(Bisect, PassEndNeedingFiveWideningsFailsAfterFour) {
  // 20 to 160 ps fail; 320 ps is a fifth widening
  const Result r = bisect(above(300 * ps), req(10 * ps, 0));
  EXPECT_FALSE(r.ok);
  EXPECT_EQ(r.widenings, 4);
  EXPECT_TRUE(starts_with(r.reason, "pass end fails after 4 widenings")) << r.reason;
  EXPECT_EQ(r.simulations, 2 + 4);
  // threshold at 160 ps: four widenings
  const Result ok = bisect(above(160 * ps), req(10 * ps, 0));
  ASSERT_TRUE(ok.ok) << ok.reason;
  EXPECT_EQ(ok.widenings, 4);
}

TEST(Bisect, FailEndNeedingWideningIsFound) {
  // threshold 65 ps: 80 passes, 60 fails
  const Result r = bisect(above(65 * ps), req(100 * ps, 90 * ps));
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_EQ(r.widenings, 2);
  EXPECT_GE(r.value, 65 * ps);
  EXPECT_LE(r.value - 65 * ps, 1 * ps);
  // pass side below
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
  // 40 ps clamped to the 30 ps edge
  Request q = req(10 * ps, 0);
  q.window_lo = 0;
  q.window_hi = 30 * ps;
  const Result r = bisect(above(25 * ps), q);
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_EQ(r.widenings, 2);
  EXPECT_LE(r.value, 30 * ps);
  EXPECT_LE(r.value - 25 * ps, 1 * ps);
  // threshold beyond the window edge
  const Result s = bisect(above(35 * ps), q);
  EXPECT_FALSE(s.ok);
  EXPECT_EQ(s.widenings, 2);
  EXPECT_TRUE(starts_with(s.reason, "pass end fails after 2 widenings")) << s.reason;
  EXPECT_EQ(s.simulations, 2 + 2);
}

TEST(Bisect, FailEndIsBoundPassingIsTheValue) {
  // ramp bound 1 ns, every width passes
  Request q = req(2000 * ps, 1000 * ps);
  q.fail_end_is_bound = true;
  const Result r = bisect(above(0), q);
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_TRUE(r.at_bound);
  EXPECT_DOUBLE_EQ(r.value, 1000 * ps);
  EXPECT_EQ(r.widenings, 0);
  EXPECT_EQ(r.iterations, 0);
  EXPECT_EQ(r.simulations, 2);
  // bound fails: ordinary search
  const Result s = bisect(above(1500 * ps), q);
  ASSERT_TRUE(s.ok) << s.reason;
  EXPECT_FALSE(s.at_bound);
  EXPECT_LE(s.value - 1500 * ps, 1 * ps);
}

TEST(Bisect, InvertedBracketFails) {
  // no bound: error, nothing widened
  Request q = req(0, 500 * ps);
  const Result r = bisect(above(100 * ps), q);
  EXPECT_FALSE(r.ok);
  EXPECT_TRUE(starts_with(r.reason, "bracket inverted")) << r.reason;
  EXPECT_EQ(r.widenings, 0);
  EXPECT_EQ(r.simulations, 2);
  // as a bound: pass end never passes
  q.fail_end_is_bound = true;
  const Result s = bisect(above(100 * ps), q);
  EXPECT_FALSE(s.ok);
  EXPECT_FALSE(s.at_bound);
  EXPECT_TRUE(starts_with(s.reason, "pass end fails after 4 widenings")) << s.reason;
}

TEST(Bisect, InvertedBracketWithoutBoundFailsInBothOrientations) {
  // pass_x > fail_x
  const Result a = bisect(below(100 * ps), req(500 * ps, 0));
  EXPECT_FALSE(a.ok);
  EXPECT_EQ(a.reason, "bracket inverted: pass end x=5e-10 fails and fail end x=0 passes");
  EXPECT_EQ(a.widenings, 0);
  // pass_x < fail_x
  const Result b = bisect(above(100 * ps), req(0, 500 * ps));
  EXPECT_FALSE(b.ok);
  EXPECT_EQ(b.reason, "bracket inverted: pass end x=0 fails and fail end x=5e-10 passes");
  EXPECT_EQ(b.widenings, 0);
}

namespace {

// passes at the bound and from far on; up: pass side above
auto bound_and_beyond(double bound, double far, bool up, int* calls = nullptr) {
  return [=](double x) {
    if (calls) ++*calls;
    const bool at_bound_side = up ? x <= bound : x >= bound;
    const bool beyond = up ? x >= far : x <= far;
    return at_bound_side || beyond ? pass() : fail();
  };
}

// bound 1 ns, pass end 2 ns, unclamped window
Request bound_req(bool up) {
  Request q = up ? req(2000 * ps, 1000 * ps) : req(-2000 * ps, -1000 * ps);
  q.window_lo = -100000 * ps;
  q.window_hi = 100000 * ps;
  q.fail_end_is_bound = true;
  return q;
}

}  // namespace

TEST(Bisect, BoundPassesPassEndNeverPasses) {
  // widenings to 3, 5, 9, 17 ns fail
  for (const bool up : {true, false}) {
    const double s = up ? 1.0 : -1.0;
    int calls = 0;
    const Result r =
        bisect(bound_and_beyond(s * 1000 * ps, s * 1e6 * ps, up, &calls), bound_req(up));
    EXPECT_FALSE(r.ok) << "up " << up;
    EXPECT_FALSE(r.at_bound) << "up " << up;
    EXPECT_EQ(r.reason, "pass end fails after 4 widenings") << "up " << up;
    EXPECT_EQ(r.widenings, 4) << "up " << up;
    EXPECT_EQ(r.simulations, 2 + 4) << "up " << up;
    EXPECT_EQ(r.simulations, calls) << "up " << up;
  }
}

TEST(Bisect, BoundPassesPassEndPassesAfterOneWidening) {
  // 1 ns passes, 2 ns fails, 3 ns passes
  for (const bool up : {true, false}) {
    const double s = up ? 1.0 : -1.0;
    const Result r = bisect(bound_and_beyond(s * 1000 * ps, s * 3000 * ps, up), bound_req(up));
    EXPECT_FALSE(r.ok) << "up " << up;
    EXPECT_FALSE(r.at_bound) << "up " << up;
    EXPECT_EQ(r.widenings, 1) << "up " << up;
    EXPECT_EQ(r.simulations, 3) << "up " << up;
    EXPECT_TRUE(starts_with(r.reason, "not monotonic: ")) << r.reason;
    const std::string m = up ? "" : "-";
    EXPECT_NE(r.reason.find("bound x=" + m + "1e-09 passes"), std::string::npos) << r.reason;
    EXPECT_NE(r.reason.find("pass end x=" + m + "2e-09 fails"), std::string::npos) << r.reason;
    EXPECT_NE(r.reason.find("passes at x=" + m + "3e-09"), std::string::npos) << r.reason;
  }
}

TEST(Bisect, BoundPassesPassEndPassingAtWideningLimitAndJustPast) {
  for (const bool up : {true, false}) {
    const double s = up ? 1.0 : -1.0;
    // fourth widening to 17 ns passes
    const Result at = bisect(bound_and_beyond(s * 1000 * ps, s * 17000 * ps, up), bound_req(up));
    EXPECT_FALSE(at.ok) << "up " << up;
    EXPECT_EQ(at.widenings, 4) << "up " << up;
    EXPECT_TRUE(starts_with(at.reason, "not monotonic: ")) << at.reason;
    // fifth widening to 33 ns
    const Result past = bisect(bound_and_beyond(s * 1000 * ps, s * 33000 * ps, up), bound_req(up));
    EXPECT_FALSE(past.ok) << "up " << up;
    EXPECT_EQ(past.widenings, 4) << "up " << up;
    EXPECT_EQ(past.reason, "pass end fails after 4 widenings") << "up " << up;
    // one allowed, two needed
    Request q = bound_req(up);
    q.max_widen = 1;
    const Result one = bisect(bound_and_beyond(s * 1000 * ps, s * 5000 * ps, up), q);
    EXPECT_FALSE(one.ok) << "up " << up;
    EXPECT_EQ(one.widenings, 1) << "up " << up;
    EXPECT_EQ(one.reason, "pass end fails after 1 widenings") << "up " << up;
    // none allowed
    q.max_widen = 0;
    const Result none = bisect(bound_and_beyond(s * 1000 * ps, s * 3000 * ps, up), q);
    EXPECT_FALSE(none.ok) << "up " << up;
    EXPECT_EQ(none.widenings, 0) << "up " << up;
    EXPECT_EQ(none.simulations, 2) << "up " << up;
    EXPECT_EQ(none.reason, "pass end fails after 0 widenings") << "up " << up;
  }
}

TEST(Bisect, BoundPassesPassEndStopsAtTheWindowEdge) {
  // 5 ns clamped to the 4 ns edge
  Request q = bound_req(true);
  q.window_hi = 4000 * ps;
  const Result r = bisect(bound_and_beyond(1000 * ps, 1e6 * ps, true), q);
  EXPECT_FALSE(r.ok);
  EXPECT_EQ(r.widenings, 2);
  EXPECT_TRUE(starts_with(r.reason, "pass end fails after 2 widenings (at the window edge"))
      << r.reason;
}

TEST(Bisect, BoundAndPassEndPassingIsTheBoundInBothOrientations) {
  for (const bool up : {true, false}) {
    const double s = up ? 1.0 : -1.0;
    // every x passes
    const Result r = bisect(up ? std::function<Probe(double)>(above(-1e6 * ps)) : below(1e6 * ps),
                            bound_req(up));
    ASSERT_TRUE(r.ok) << r.reason;
    EXPECT_TRUE(r.at_bound);
    EXPECT_DOUBLE_EQ(r.value, s * 1000 * ps);
    EXPECT_EQ(r.widenings, 0);
    EXPECT_EQ(r.simulations, 2);
    // the bound fails: an ordinary search
    const Result b = bisect(up ? std::function<Probe(double)>(above(1500 * ps)) : below(-1500 * ps),
                            bound_req(up));
    ASSERT_TRUE(b.ok) << b.reason;
    EXPECT_FALSE(b.at_bound);
    EXPECT_LE(std::fabs(b.value - s * 1500 * ps), 1 * ps);
  }
}

TEST(Bisect, BoundPassesAndWideningErrs) {
  auto f = [](double x) {
    if (x <= 1000 * ps) return pass();
    if (x > 2500 * ps) return Probe{Outcome::Error, "timestep too small"};
    return fail();
  };
  const Result r = bisect(f, bound_req(true));
  EXPECT_FALSE(r.ok);
  EXPECT_EQ(r.reason, "simulation error at x=3e-09: timestep too small");
}

TEST(Bisect, BoundOutsideTheWindowThrows) {
  Request q = bound_req(true);
  q.window_lo = 1500 * ps;
  EXPECT_THROW(bisect(above(0), q), std::invalid_argument);
}

TEST(Bisect, NonMonotonicProbeFails) {
  // failing band 103 to 108 ps, hit by the probe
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
  // 500 ps to 1 ps in 9 steps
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
  // at an end
  auto err_at_fail = [](double x) {
    return x == 0 ? Probe{Outcome::Error, "timestep too small"} : pass();
  };
  const Result a = bisect(err_at_fail, req(500 * ps, 0));
  EXPECT_FALSE(a.ok);
  EXPECT_EQ(a.reason, "simulation error at x=0: timestep too small");
  // during bisection
  auto err_mid = [](double x) {
    if (x >= 200 * ps && x < 300 * ps) return Probe{Outcome::Error, "no convergence"};
    return x >= 100 * ps ? pass() : fail();
  };
  const Result b = bisect(err_mid, req(500 * ps, 0));
  EXPECT_FALSE(b.ok);
  EXPECT_TRUE(starts_with(b.reason, "simulation error at x=2.5e-10: no convergence")) << b.reason;
  // during widening
  auto err_widen = [](double x) {
    if (x > 15 * ps) return Probe{Outcome::Error, "singular matrix"};
    return fail();
  };
  const Result c = bisect(err_widen, req(10 * ps, 0));
  EXPECT_FALSE(c.ok);
  EXPECT_EQ(c.reason, "simulation error at x=2e-11: singular matrix");
  // at the probe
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
