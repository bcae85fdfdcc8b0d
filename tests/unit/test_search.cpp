// Bisection against synthetic predicates, no simulator
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "search/search.h"

namespace test_search {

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
  Request q = req(500 * ps, 0);
  q.interpolate = false;
  const Result r = bisect(above(thr, &calls), q);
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
  EXPECT_TRUE(s.unbracketed);
  EXPECT_FALSE(r.unbracketed);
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

// A seeded bracket above the ramp bound (the window's lower edge): a fail end that widens onto the
// bound and passes there makes the bound the value; a threshold just above the bound is searched.
TEST(Bisect, FailEndWidenedOntoTheBoundThatPassesIsTheValue) {
  Request q = req(1030 * ps, 1010 * ps);
  q.window_lo = 1000 * ps;
  q.window_hi = 8000 * ps;
  q.max_widen = 8;
  q.fail_window_is_bound = true;
  // every width passes: 1010 passes, widened to 990 -> clamped onto 1000, which passes
  const Result r = bisect(above(0), q);
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_TRUE(r.at_bound);
  EXPECT_DOUBLE_EQ(r.value, 1000 * ps);
  EXPECT_EQ(r.simulations, 3);
  // threshold 1.5 ps above the bound: the bound fails there, and the search goes on to 1 ps
  const Result s = bisect(above(1001.5 * ps), q);
  ASSERT_TRUE(s.ok) << s.reason;
  EXPECT_FALSE(s.at_bound);
  EXPECT_GE(s.value, 1001.5 * ps);
  EXPECT_LE(s.value - 1001.5 * ps, 1 * ps);
  // without the flag the window edge is no value: the widening stops there as an error
  q.fail_window_is_bound = false;
  const Result t = bisect(above(0), q);
  EXPECT_FALSE(t.ok);
  EXPECT_NE(t.reason.find("at the window edge"), std::string::npos) << t.reason;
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
  q.interpolate = false;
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

// Steps placed on the probes' margins (Request::interpolate)

namespace {

// outcome from the sign of a margin curve: passes where m(x) >= 0
std::function<Probe(double)> on_margin(std::function<double(double)> m, int* calls = nullptr) {
  return [m, calls](double x) {
    if (calls) ++*calls;
    const double v = m(x);
    return v >= 0 ? Probe{Outcome::Pass, "", v} : Probe{Outcome::Fail, "pushout", v};
  };
}

// setup-like pushout: delay/reference = 1 + 0.1 exp(-(x - thr) / tau), margin 1.10 - that;
// passes at and above thr
std::function<double(double)> pushout(double thr, double tau) {
  return [thr, tau](double x) { return 0.1 - 0.1 * std::exp(std::min(50.0, -(x - thr) / tau)); };
}

// a step: +hi at and above thr, -lo below (sign only, nothing about the distance)
std::function<double(double)> step(double thr, double hi, double lo) {
  return [thr, hi, lo](double x) { return x >= thr ? hi : -lo; };
}

// halvings from |pass - fail| to 1 ps
int halvings(double w) {
  int n = 0;
  for (; w > 1 * ps; w *= 0.5) ++n;
  return n;
}

Request no_interpolation(Request q) {
  q.interpolate = false;
  return q;
}

}  // namespace

TEST(Interpolate, WithoutMarginsIsBisection) {
  // the twin of FindsThresholdPassAboveFail: no probe carries a margin
  int calls = 0;
  const Result r = bisect(above(123.4 * ps, &calls), req(500 * ps, 0));
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_EQ(r.iterations, 9);
  EXPECT_EQ(r.simulations, 2 + 9 + 1);
  EXPECT_EQ(r.simulations, calls);
  const Result b = bisect(above(123.4 * ps), no_interpolation(req(500 * ps, 0)));
  EXPECT_DOUBLE_EQ(r.value, b.value);
  EXPECT_DOUBLE_EQ(r.fail_side, b.fail_side);
}

TEST(Interpolate, SmoothPushoutTakesFewerSimulationsThanBisection) {
  // a seeded 100 ps bracket, the threshold 7.3 ps off its centre, pushout rising over 20 ps
  const double thr = 57.3 * ps;
  int calls = 0;
  const Result r = bisect(on_margin(pushout(thr, 20 * ps), &calls), req(100 * ps, 0));
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_GE(r.value, thr);
  EXPECT_LT(r.fail_side, thr);
  EXPECT_LE(r.value - r.fail_side, 1 * ps);
  EXPECT_EQ(r.simulations, calls);
  const Result b = bisect(on_margin(pushout(thr, 20 * ps)), no_interpolation(req(100 * ps, 0)));
  ASSERT_TRUE(b.ok) << b.reason;
  EXPECT_EQ(b.iterations, 7);
  EXPECT_EQ(r.iterations, 5);
  EXPECT_EQ(r.simulations, 2 + 5 + 1);
  EXPECT_LT(r.simulations, b.simulations);
}

TEST(Interpolate, SmoothCurvesConvergeInBothOrientations) {
  // pass side above (setup) and below (hold), slow and fast rises: never more steps than bisection
  for (const bool up : {true, false}) {
    for (const double tau : {5 * ps, 20 * ps, 50 * ps}) {
      for (const double off : {-31.7 * ps, 7.3 * ps, 22.9 * ps}) {
        const double s = up ? 1.0 : -1.0;
        const double thr = s * (50 * ps + off);
        const auto m = [=](double x) { return pushout(s * thr, tau)(s * x); };
        const Request q = up ? req(100 * ps, 0) : req(-100 * ps, 0);
        const Result r = bisect(on_margin(m), q);
        const Result b = bisect(on_margin(m), no_interpolation(q));
        ASSERT_TRUE(r.ok) << r.reason;
        ASSERT_TRUE(b.ok) << b.reason;
        EXPECT_LE(std::fabs(r.value - r.fail_side), 1 * ps);
        EXPECT_GE(s * r.value, s * thr) << "up " << up << " tau " << tau << " off " << off;
        EXPECT_LT(s * r.fail_side, s * thr) << "up " << up << " tau " << tau << " off " << off;
        EXPECT_LE(r.iterations, b.iterations) << "up " << up << " tau " << tau << " off " << off;
      }
    }
  }
}

TEST(Interpolate, StepMarginStaysWithinOneStepOfBisection) {
  // sign only with a huge jump either way: the margins say nothing about the distance
  for (const double w : {127 * ps, 500 * ps}) {
    for (const auto& hl : {std::pair{1.0, 1e6}, std::pair{1e6, 1.0}, std::pair{1.0, 1.0}}) {
      for (int i = 1; i < 100; ++i) {
        const double thr = i * w / 100 + 0.37 * ps;
        const auto f = on_margin(step(thr, hl.first, hl.second));
        const Result r = bisect(f, req(w, 0));
        const Result b = bisect(f, no_interpolation(req(w, 0)));
        ASSERT_TRUE(r.ok) << r.reason;
        EXPECT_GE(r.value, thr);
        EXPECT_LT(r.fail_side, thr);
        EXPECT_LE(r.value - r.fail_side, 1 * ps);
        EXPECT_EQ(b.iterations, halvings(w));
        EXPECT_LE(r.iterations, b.iterations + 1) << "thr " << thr;
      }
    }
  }
}

TEST(Interpolate, MisleadingMarginCostsAtMostOneStep) {
  // margins of unlike shapes on the two sides, (x - thr)^0.1 passing and -(thr - x) failing, in ps
  int beyond = 0;
  for (const double w : {127 * ps, 500 * ps}) {
    for (int i = 1; i < 200; ++i) {
      const double thr = w * i / 200 + 0.0137 * ps;
      const auto f = on_margin([thr](double x) {
        const double u = (x - thr) / ps;
        return u >= 0 ? std::pow(u, 0.1) : u;
      });
      const Result r = bisect(f, req(w, 0));
      const Result b = bisect(f, no_interpolation(req(w, 0)));
      ASSERT_TRUE(r.ok) << r.reason;
      EXPECT_GE(r.value, thr);
      EXPECT_LT(r.fail_side, thr);
      EXPECT_LE(r.value - r.fail_side, 1 * ps);
      EXPECT_LE(r.iterations, b.iterations + 1) << "thr " << thr;
      if (r.iterations == b.iterations + 1) ++beyond;
    }
  }
  EXPECT_GT(beyond, 0);  // the bound is reached
}

TEST(Interpolate, IterationLimitJustPast) {
  // the misleading margin at a threshold where it takes 8 steps, one more than bisection's 7
  const double thr = 17.1587 * ps;
  const auto f = on_margin([thr](double x) {
    const double u = (x - thr) / ps;
    return u >= 0 ? std::pow(u, 0.1) : u;
  });
  Request q = req(127 * ps, 0);
  const Result r = bisect(f, q);
  ASSERT_TRUE(r.ok) << r.reason;
  ASSERT_EQ(r.iterations, 8);
  q.max_iterations = 8;
  EXPECT_TRUE(bisect(f, q).ok);
  q.max_iterations = 7;
  const Result s = bisect(f, q);
  EXPECT_FALSE(s.ok);
  EXPECT_EQ(s.reason, "iteration limit 7 reached");
  EXPECT_EQ(s.iterations, 7);
  EXPECT_TRUE(bisect(f, no_interpolation(q)).ok);
}

TEST(Interpolate, MissingMarginOnOneEndIsBisection) {
  const double thr = 123.4 * ps;
  const auto m = pushout(thr, 20 * ps);
  // failing points without a figure (the output never took the data)
  auto no_fail_margin = [&](double x) {
    return x >= thr ? Probe{Outcome::Pass, "", m(x)} : Probe{Outcome::Fail, "output never took the data"};
  };
  // passing points without one
  auto no_pass_margin = [&](double x) { return x >= thr ? Probe{Outcome::Pass, ""} : Probe{Outcome::Fail, "", m(x)}; };
  const Result b = bisect(above(thr), no_interpolation(req(500 * ps, 0)));
  for (const auto& f : {std::function<Probe(double)>(no_fail_margin), std::function<Probe(double)>(no_pass_margin)}) {
    const Result r = bisect(f, req(500 * ps, 0));
    ASSERT_TRUE(r.ok) << r.reason;
    EXPECT_EQ(r.iterations, b.iterations);
    EXPECT_EQ(r.simulations, b.simulations);
    EXPECT_DOUBLE_EQ(r.value, b.value);
    EXPECT_DOUBLE_EQ(r.fail_side, b.fail_side);
  }
}

TEST(Interpolate, MarginOnTheWrongSideIsRefused) {
  // a pass end passing with a negative margin
  auto pass_negative = [](double x) {
    return x >= 100 * ps ? Probe{Outcome::Pass, "", -0.01} : Probe{Outcome::Fail, "", -0.02};
  };
  const Result a = bisect(pass_negative, req(500 * ps, 0));
  EXPECT_FALSE(a.ok);
  EXPECT_EQ(a.reason,
            "garbled probe at x=5e-10: passes with margin -0.01, on the failing side of the threshold");
  EXPECT_EQ(a.simulations, 1);
  // a failing step inside the bracket with a positive margin
  auto fail_positive = [](double x) {
    if (x >= 100 * ps) return Probe{Outcome::Pass, "", 0.01};
    return x > 0 ? Probe{Outcome::Fail, "", 0.02} : Probe{Outcome::Fail, "", -0.02};
  };
  const Result b = bisect(fail_positive, req(500 * ps, 0));
  EXPECT_FALSE(b.ok);
  EXPECT_TRUE(starts_with(b.reason, "garbled probe at x=")) << b.reason;
  EXPECT_NE(b.reason.find("fails with margin 0.02, on the passing side"), std::string::npos) << b.reason;
  // refused with pure bisection too: the probe contradicts itself
  EXPECT_FALSE(bisect(pass_negative, no_interpolation(req(500 * ps, 0))).ok);
}

TEST(Interpolate, MarginAtZeroIsTakenAndJustPastIsRefused) {
  // 0 on either side is the threshold itself
  auto zero = [](double x) { return x >= 100 * ps ? Probe{Outcome::Pass, "", 0.0} : Probe{Outcome::Fail, "", -0.0}; };
  const Result r = bisect(zero, req(500 * ps, 0));
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_GE(r.value, 100 * ps);
  EXPECT_LE(r.value - r.fail_side, 1 * ps);
  auto fail_zero = [](double x) { return x >= 100 * ps ? Probe{Outcome::Pass, "", 0.1} : Probe{Outcome::Fail, "", 0.0}; };
  EXPECT_TRUE(bisect(fail_zero, req(500 * ps, 0)).ok);
  // the smallest step past 0
  auto pass_below = [](double x) {
    return x >= 100 * ps ? Probe{Outcome::Pass, "", -1e-300} : Probe{Outcome::Fail, "", -0.1};
  };
  const Result s = bisect(pass_below, req(500 * ps, 0));
  EXPECT_FALSE(s.ok);
  EXPECT_TRUE(starts_with(s.reason, "garbled probe at x=5e-10: passes with margin -1e-300")) << s.reason;
  auto fail_above = [](double x) {
    return x >= 100 * ps ? Probe{Outcome::Pass, "", 0.1} : Probe{Outcome::Fail, "", 1e-300};
  };
  const Result t = bisect(fail_above, req(500 * ps, 0));
  EXPECT_FALSE(t.ok);
  EXPECT_TRUE(starts_with(t.reason, "garbled probe at x=0: fails with margin 1e-300")) << t.reason;
}

TEST(Interpolate, NonFiniteMarginIsRefused) {
  for (const double bad : {std::nan(""), HUGE_VAL, -HUGE_VAL}) {
    auto f = [bad](double x) {
      if (x >= 100 * ps) return Probe{Outcome::Pass, "", 0.1};
      return x > 0 ? Probe{Outcome::Fail, "", bad} : Probe{Outcome::Fail, "", -0.1};
    };
    const Result r = bisect(f, req(500 * ps, 0));
    EXPECT_FALSE(r.ok) << bad;
    EXPECT_TRUE(starts_with(r.reason, "garbled probe at x=")) << r.reason;
    EXPECT_NE(r.reason.find("is not finite"), std::string::npos) << r.reason;
  }
}

TEST(Interpolate, ErrorNonMonotonicAndBoundKeepTheirRules) {
  // an error at an interpolated point is reported as before
  auto err = [](double x) {
    if (x > 120 * ps && x < 400 * ps) return Probe{Outcome::Error, "no convergence"};
    return on_margin(pushout(100 * ps, 20 * ps))(x);
  };
  const Result a = bisect(err, req(500 * ps, 0));
  EXPECT_FALSE(a.ok);
  EXPECT_TRUE(starts_with(a.reason, "simulation error at x=")) << a.reason;
  EXPECT_NE(a.reason.find(": no convergence"), std::string::npos) << a.reason;
  // a failing band 4.5 to 5.5 ps beyond the result, touched by no step, hit by the 5 ps probe
  std::vector<double> seen;
  auto smooth = [&](double x) {
    seen.push_back(x);
    return on_margin(pushout(100 * ps, 20 * ps))(x);
  };
  const Result v = bisect(smooth, req(500 * ps, 0));
  ASSERT_TRUE(v.ok) << v.reason;
  const double lo = v.value + 4.5 * ps, hi = v.value + 5.5 * ps;
  for (size_t i = 0; i + 1 < seen.size(); ++i) ASSERT_FALSE(seen[i] > lo && seen[i] < hi);
  auto band = [&](double x) {
    if (x > lo && x < hi) return Probe{Outcome::Fail, "lost the value"};
    return on_margin(pushout(100 * ps, 20 * ps))(x);
  };
  const Result b = bisect(band, req(500 * ps, 0));
  EXPECT_FALSE(b.ok);
  EXPECT_TRUE(starts_with(b.reason, "not monotonic: fails at x=")) << b.reason;
  EXPECT_DOUBLE_EQ(b.value, v.value);
  // a ramp bound that fails: an ordinary search on the margins
  Request q = req(2000 * ps, 1000 * ps);
  q.fail_end_is_bound = true;
  const Result c = bisect(on_margin(pushout(1500 * ps, 50 * ps)), q);
  ASSERT_TRUE(c.ok) << c.reason;
  EXPECT_FALSE(c.at_bound);
  EXPECT_GE(c.value, 1500 * ps);
  EXPECT_LE(c.value - c.fail_side, 1 * ps);
  const Result d = bisect(on_margin(pushout(1500 * ps, 50 * ps)), no_interpolation(q));
  EXPECT_LT(c.simulations, d.simulations);
  // a ramp bound that passes is the value, as before
  const Result e = bisect(on_margin(pushout(500 * ps, 50 * ps)), q);
  ASSERT_TRUE(e.ok) << e.reason;
  EXPECT_TRUE(e.at_bound);
  EXPECT_EQ(e.simulations, 2);
}

// A check of an expected value against a bound: the ends are the value plus and minus the bound.
TEST(CheckOnly, ThresholdBetweenTheEndsStopsAfterTwoSimulations) {
  for (const bool above_side : {true, false}) {
    // setup-like: passes above; or pulse-like orientation reversed: passes below
    const double value = 100 * ps, bound = 8 * ps, thr = above_side ? 103 * ps : 97 * ps;
    Request r = above_side ? req(value + bound, value - bound) : req(value - bound, value + bound);
    r.check_only = true;
    int calls = 0;
    auto f = [&](double x) {
      ++calls;
      return (above_side ? x >= thr : x <= thr) ? pass() : fail();
    };
    const Result res = bisect(f, r);
    ASSERT_TRUE(res.ok) << res.reason;
    EXPECT_TRUE(res.checked);
    EXPECT_EQ(res.simulations, 2);
    EXPECT_EQ(calls, 2);
    EXPECT_EQ(res.value, r.pass_x);
    EXPECT_EQ(res.fail_side, r.fail_x);
  }
}

TEST(CheckOnly, ThresholdJustPastThePassEndIsSearchedToTheResolution) {
  const double value = 100 * ps, bound = 8 * ps, thr = value + bound + 0.5 * ps;
  Request r = req(value + bound, value - bound);
  r.check_only = true;
  const Result res = bisect(above(thr), r);
  ASSERT_TRUE(res.ok) << res.reason;
  EXPECT_FALSE(res.checked);
  EXPECT_EQ(res.widenings, 1);
  EXPECT_GE(res.value, thr);
  EXPECT_LE(res.value - res.fail_side, 1 * ps);
  EXPECT_LE(res.value - thr, 1 * ps);
}

TEST(CheckOnly, ThresholdJustPastTheFailEndIsSearchedToTheResolution) {
  const double value = 100 * ps, bound = 8 * ps, thr = value - bound - 0.5 * ps;
  Request r = req(value + bound, value - bound);
  r.check_only = true;
  const Result res = bisect(above(thr), r);
  ASSERT_TRUE(res.ok) << res.reason;
  EXPECT_FALSE(res.checked);
  EXPECT_EQ(res.widenings, 1);
  EXPECT_GE(res.value, thr);
  EXPECT_LE(res.value - thr, 1 * ps);
}

TEST(CheckOnly, AnErrorAtAnEndIsNoCheck) {
  Request r = req(108 * ps, 92 * ps);
  r.check_only = true;
  const Result res = bisect([](double x) { return x < 100 * ps ? Probe{Outcome::Error, "no crossing"} : pass(); }, r);
  EXPECT_FALSE(res.ok);
  EXPECT_FALSE(res.checked);
  EXPECT_NE(res.reason.find("no crossing"), std::string::npos) << res.reason;
}

TEST(CheckOnly, WithoutTheFlagTheSameBracketIsSearched) {
  Request r = req(108 * ps, 92 * ps);
  const Result res = bisect(above(103 * ps), r);
  ASSERT_TRUE(res.ok) << res.reason;
  EXPECT_FALSE(res.checked);
  EXPECT_GT(res.simulations, 2);
  EXPECT_LE(res.value - 103 * ps, 1 * ps);
}

}  // namespace test_search
