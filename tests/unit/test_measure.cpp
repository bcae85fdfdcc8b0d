// Measurements on hand-made piecewise-linear waves with exact crossings
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
#include <stdexcept>
#include <vector>

#include "measure/measure.h"

namespace test_measure {

using namespace decor::measure;

namespace {

constexpr double ns = 1e-9;
constexpr double VDD = 1.8;
constexpr double EPS = 1e-18;  // time tolerance, far below the sample spacing

// ramp 0 to VDD over 1..2 ns
Wave rise_ramp() { return Wave{{0, 1 * ns, 2 * ns, 3 * ns}, {0, 0, VDD, VDD}}; }
// ramp VDD to 0 over 1..3 ns
Wave fall_ramp() { return Wave{{0, 1 * ns, 3 * ns, 4 * ns}, {VDD, VDD, 0, 0}}; }
// rise 1..2 ns, fall 5..6 ns, slower rise 9..11 ns
Wave two_rises() {
  return Wave{{0, 1 * ns, 2 * ns, 5 * ns, 6 * ns, 9 * ns, 11 * ns, 12 * ns},
              {0, 0, VDD, VDD, 0, 0, VDD, VDD}};
}
// 0 V with a 0.2 ns triangle of signed height h at tc
Wave glitch_at(double tc, double h) {
  return Wave{{0, tc - 0.1 * ns, tc, tc + 0.1 * ns, 10 * ns}, {0, 0, h, 0, 0}};
}

}  // namespace

// ---- cross / last_cross ----

TEST(Cross, RampTimesAreExact) {
  const Wave w = rise_ramp();
  EXPECT_NEAR(*cross(w, 0.5 * VDD, Edge::Rise), 1.5 * ns, EPS);
  EXPECT_NEAR(*cross(w, 0.2 * VDD, Edge::Rise), 1.2 * ns, EPS);
  EXPECT_NEAR(*cross(w, 0.8 * VDD, Edge::Rise), 1.8 * ns, EPS);
  const Wave f = fall_ramp();
  EXPECT_NEAR(*cross(f, 0.5 * VDD, Edge::Fall), 2.0 * ns, EPS);
  EXPECT_NEAR(*cross(f, 0.8 * VDD, Edge::Fall), 1.4 * ns, EPS);
  EXPECT_NEAR(*cross(f, 0.2 * VDD, Edge::Fall), 2.6 * ns, EPS);
}

TEST(Cross, WrongDirectionOrNoCrossingIsNullopt) {
  const Wave w = rise_ramp();
  EXPECT_FALSE(cross(w, 0.5 * VDD, Edge::Fall).has_value());
  EXPECT_FALSE(cross(w, 2.0 * VDD, Edge::Rise).has_value());   // never reached
  EXPECT_FALSE(cross(w, -0.1, Edge::Rise).has_value());        // never below it
  EXPECT_FALSE(cross(w, 0.5 * VDD, Edge::Rise, 1.6 * ns).has_value());  // crossing before t_from
}

TEST(Cross, RiseGoesFromBelowToAtOrAbove) {
  // sample at the level, reached from below
  const Wave at{{0, 1 * ns, 2 * ns}, {0, 0.9, 1.8}};
  EXPECT_DOUBLE_EQ(*cross(at, 0.9, Edge::Rise), 1 * ns);
  // start at the level
  const Wave from_level{{0, 1 * ns}, {0.9, 1.8}};
  EXPECT_FALSE(cross(from_level, 0.9, Edge::Rise).has_value());
  // fall to the level
  const Wave down{{0, 1 * ns, 2 * ns}, {1.8, 0.9, 0}};
  EXPECT_DOUBLE_EQ(*cross(down, 0.9, Edge::Fall), 1 * ns);
}

TEST(Cross, TFromInsideASegmentCountsOnlyLaterCrossing) {
  const Wave w = rise_ramp();
  EXPECT_NEAR(*cross(w, 0.5 * VDD, Edge::Rise, 1.5 * ns), 1.5 * ns, EPS);  // at t_from counts
  EXPECT_NEAR(*cross(w, 0.8 * VDD, Edge::Rise, 1.5 * ns), 1.8 * ns, EPS);
}

TEST(Cross, PicksFirstAfterTFromAndLastInWindow) {
  const Wave w = two_rises();
  EXPECT_NEAR(*cross(w, 0.5 * VDD, Edge::Rise), 1.5 * ns, EPS);
  EXPECT_NEAR(*cross(w, 0.5 * VDD, Edge::Rise, 3 * ns), 10 * ns, EPS);
  EXPECT_NEAR(*last_cross(w, 0.5 * VDD, Edge::Rise, 0, 12 * ns), 10 * ns, EPS);
  EXPECT_NEAR(*last_cross(w, 0.5 * VDD, Edge::Rise, 0, 9.9 * ns), 1.5 * ns, EPS);
  EXPECT_FALSE(last_cross(w, 0.5 * VDD, Edge::Rise, 1.6 * ns, 9.9 * ns).has_value());
  EXPECT_THROW(last_cross(w, 0.5 * VDD, Edge::Rise, 5 * ns, 4 * ns), std::invalid_argument);
}

// ---- output_edge / input_mid ----

TEST(OutputEdge, RiseAndFallSlewOnKnownRamps) {
  const Thresholds th;
  const auto r = output_edge(rise_ramp(), Edge::Rise, VDD, th, 0);
  ASSERT_TRUE(r.has_value());
  EXPECT_NEAR(r->t_mid, 1.5 * ns, EPS);
  EXPECT_NEAR(r->slew, 0.6 * ns, EPS);  // 1.8 - 1.2 ns
  const auto f = output_edge(fall_ramp(), Edge::Fall, VDD, th, 0);
  ASSERT_TRUE(f.has_value());
  EXPECT_NEAR(f->t_mid, 2.0 * ns, EPS);
  EXPECT_NEAR(f->slew, 1.2 * ns, EPS);  // 80% at 1.4 ns, 20% at 2.6 ns
}

TEST(OutputEdge, DerateAndOtherThresholds) {
  Thresholds th;
  th.slew_derate = 0.5;
  th.slew_lower_rise = 0.1;
  th.slew_upper_rise = 0.9;
  const auto r = output_edge(rise_ramp(), Edge::Rise, VDD, th, 0);
  ASSERT_TRUE(r.has_value());
  EXPECT_NEAR(r->slew, 0.4 * ns, EPS);  // (1.9 - 1.1) * 0.5
}

TEST(OutputEdge, PicksTheEdgeAfterTFrom) {
  const Thresholds th;
  const Wave w = two_rises();
  const auto first = output_edge(w, Edge::Rise, VDD, th, 0);
  ASSERT_TRUE(first.has_value());
  EXPECT_NEAR(first->t_mid, 1.5 * ns, EPS);
  EXPECT_NEAR(first->slew, 0.6 * ns, EPS);
  const auto second = output_edge(w, Edge::Rise, VDD, th, 3 * ns);
  ASSERT_TRUE(second.has_value());
  EXPECT_NEAR(second->t_mid, 10 * ns, EPS);
  EXPECT_NEAR(second->slew, 1.2 * ns, EPS);  // 9.4 .. 10.6 ns
  const auto fall = output_edge(w, Edge::Fall, VDD, th, 0);
  ASSERT_TRUE(fall.has_value());
  EXPECT_NEAR(fall->t_mid, 5.5 * ns, EPS);
  EXPECT_NEAR(fall->slew, 0.6 * ns, EPS);
}

TEST(OutputEdge, TFromBetweenLowerCrossingAndMidKeepsTheSameEdge) {
  // 20% point before t_from, a slow input's mid point
  const Thresholds th;
  const Wave w = two_rises();
  const auto r = output_edge(w, Edge::Rise, VDD, th, 1.3 * ns);
  ASSERT_TRUE(r.has_value());
  EXPECT_NEAR(r->t_mid, 1.5 * ns, EPS);
  EXPECT_NEAR(r->slew, 0.6 * ns, EPS);
  const auto f = output_edge(w, Edge::Fall, VDD, th, 5.3 * ns);
  ASSERT_TRUE(f.has_value());
  EXPECT_NEAR(f->t_mid, 5.5 * ns, EPS);
  EXPECT_NEAR(f->slew, 0.6 * ns, EPS);
}

TEST(OutputEdge, IncompleteEdgeIsNullopt) {
  const Thresholds th;
  // no 80% crossing
  const Wave part{{0, 1 * ns, 2 * ns, 3 * ns}, {0, 0, 0.7 * VDD, 0.7 * VDD}};
  EXPECT_FALSE(output_edge(part, Edge::Rise, VDD, th, 0).has_value());
  // no 20% crossing
  const Wave high_start{{0, 1 * ns, 2 * ns}, {0.3 * VDD, 0.3 * VDD, VDD}};
  EXPECT_FALSE(output_edge(high_start, Edge::Rise, VDD, th, 0).has_value());
  // no edge
  EXPECT_FALSE(output_edge(rise_ramp(), Edge::Fall, VDD, th, 0).has_value());
}

TEST(OutputEdge, RuntThatTurnsBackIsSkipped) {
  // runt to 60%, then a full rise 5..6 ns
  const Thresholds th;
  const Wave w{{0, 1 * ns, 2 * ns, 3 * ns, 5 * ns, 6 * ns, 7 * ns},
               {0, 0, 0.6 * VDD, 0, 0, VDD, VDD}};
  const auto r = output_edge(w, Edge::Rise, VDD, th, 0);
  ASSERT_TRUE(r.has_value());
  EXPECT_NEAR(r->t_mid, 5.5 * ns, EPS);
  EXPECT_NEAR(r->slew, 0.6 * ns, EPS);
}

TEST(OutputEdge, GarbledThresholdsThrow) {
  Thresholds th;
  th.slew_lower_rise = 0.8;
  th.slew_upper_rise = 0.2;
  EXPECT_THROW(output_edge(rise_ramp(), Edge::Rise, VDD, th, 0), std::invalid_argument);
  Thresholds zero;
  zero.slew_derate = 0;
  EXPECT_THROW(output_edge(rise_ramp(), Edge::Rise, VDD, zero, 0), std::invalid_argument);
  Thresholds one;
  one.output_rise = 1.0;
  EXPECT_THROW(output_edge(rise_ramp(), Edge::Rise, VDD, one, 0), std::invalid_argument);
  EXPECT_THROW(output_edge(rise_ramp(), Edge::Rise, 0.0, Thresholds{}, 0), std::invalid_argument);
}

TEST(InputMid, MidCrossingAfterTFrom) {
  const Thresholds th;
  const Wave w = two_rises();
  EXPECT_NEAR(*input_mid(w, Edge::Rise, VDD, th, 0), 1.5 * ns, EPS);
  EXPECT_NEAR(*input_mid(w, Edge::Rise, VDD, th, 2 * ns), 10 * ns, EPS);
  EXPECT_NEAR(*input_mid(w, Edge::Fall, VDD, th, 0), 5.5 * ns, EPS);
  EXPECT_FALSE(input_mid(w, Edge::Fall, VDD, th, 6 * ns).has_value());
}

// ---- max_excursion / stays_at ----

TEST(StaysAt, GlitchJustAboveAndJustBelowTheLimit) {
  const double swing = VDD;
  EXPECT_FALSE(stays_at(glitch_at(5 * ns, 0.11 * swing), 0, swing, 0.1, 0, 10 * ns));
  EXPECT_TRUE(stays_at(glitch_at(5 * ns, 0.09 * swing), 0, swing, 0.1, 0, 10 * ns));
  EXPECT_TRUE(stays_at(glitch_at(5 * ns, 0.1 * swing), 0, swing, 0.1, 0, 10 * ns));  // at the limit
  // glitch below the level
  EXPECT_FALSE(stays_at(glitch_at(5 * ns, -0.11 * swing), 0, swing, 0.1, 0, 10 * ns));
  // around a high level
  Wave high = glitch_at(5 * ns, 0);
  for (auto& v : high.v) v = VDD;
  high.v[2] = VDD - 0.11 * swing;
  EXPECT_FALSE(stays_at(high, VDD, swing, 0.1, 0, 10 * ns));
  high.v[2] = VDD - 0.09 * swing;
  EXPECT_TRUE(stays_at(high, VDD, swing, 0.1, 0, 10 * ns));
}

TEST(StaysAt, OnlyTheWindowCounts) {
  const Wave w = glitch_at(5 * ns, 0.5 * VDD);
  EXPECT_TRUE(stays_at(w, 0, VDD, 0.1, 0, 4.8 * ns));
  EXPECT_TRUE(stays_at(w, 0, VDD, 0.1, 5.2 * ns, 10 * ns));
  // window starting on the glitch's falling side
  EXPECT_NEAR(max_excursion(w, 0, 5.05 * ns, 10 * ns), 0.25 * VDD, 1e-12);
  EXPECT_FALSE(stays_at(w, 0, VDD, 0.1, 5.05 * ns, 10 * ns));
  // window outside the simulated time
  EXPECT_THROW(stays_at(w, 0, VDD, 0.1, 0, 11 * ns), std::invalid_argument);
  EXPECT_THROW(stays_at(w, 0, VDD, 0.1, 6 * ns, 5 * ns), std::invalid_argument);
  EXPECT_THROW(stays_at(w, 0, 0.0, 0.1, 0, 10 * ns), std::invalid_argument);
  EXPECT_THROW(stays_at(w, 0, VDD, 0.0, 0, 10 * ns), std::invalid_argument);
}

TEST(MaxExcursion, LargestOfTwoUnequalGlitchesInBothOrders) {
  // bigger first
  const Wave a{{0, 1 * ns, 1.1 * ns, 1.2 * ns, 3 * ns, 3.1 * ns, 3.2 * ns, 5 * ns},
               {0, 0, 0.4, 0, 0, 0.25, 0, 0}};
  EXPECT_DOUBLE_EQ(max_excursion(a, 0, 0, 5 * ns), 0.4);
  // bigger second
  const Wave b{{0, 1 * ns, 1.1 * ns, 1.2 * ns, 3 * ns, 3.1 * ns, 3.2 * ns, 5 * ns},
               {0, 0, 0.25, 0, 0, 0.4, 0, 0}};
  EXPECT_DOUBLE_EQ(max_excursion(b, 0, 0, 5 * ns), 0.4);
  // larger negative excursion, both orders
  const Wave c{{0, 1 * ns, 2 * ns, 3 * ns}, {0, 0.3, -0.5, 0}};
  EXPECT_DOUBLE_EQ(max_excursion(c, 0, 0, 3 * ns), 0.5);
  const Wave d{{0, 1 * ns, 2 * ns, 3 * ns}, {0, -0.5, 0.3, 0}};
  EXPECT_DOUBLE_EQ(max_excursion(d, 0, 0, 3 * ns), 0.5);
}

// ---- value_at / integral ----

TEST(ValueAt, InterpolatesAndClamps) {
  const Wave w = rise_ramp();
  EXPECT_NEAR(value_at(w, 1.25 * ns), 0.25 * VDD, 1e-12);
  EXPECT_DOUBLE_EQ(value_at(w, 2 * ns), VDD);
  EXPECT_DOUBLE_EQ(value_at(w, -1 * ns), 0.0);
  EXPECT_DOUBLE_EQ(value_at(w, 10 * ns), VDD);
  EXPECT_THROW(value_at(w, std::nan("")), std::invalid_argument);
}

TEST(Integral, KnownTriangle) {
  // 1 mA peak, 2 ns wide: 1 pC
  const Wave tri{{0, 1 * ns, 2 * ns}, {0, 1e-3, 0}};
  EXPECT_NEAR(integral(tri, 0, 2 * ns), 1e-12, 1e-24);
  // middle half: 1 pC less two 0.125 pC corners
  EXPECT_NEAR(integral(tri, 0.5 * ns, 1.5 * ns), 0.75e-12, 1e-24);
  // inside one segment: 0.25 pC
  EXPECT_NEAR(integral(tri, 0.25 * ns, 0.75 * ns), 0.25e-12, 1e-24);
  EXPECT_DOUBLE_EQ(integral(tri, 1 * ns, 1 * ns), 0.0);
  EXPECT_THROW(integral(tri, 1.5 * ns, 0.5 * ns), std::invalid_argument);
  EXPECT_THROW(integral(tri, 0, 3 * ns), std::invalid_argument);
  EXPECT_THROW(integral(Wave{}, 0, 1 * ns), std::invalid_argument);
}

// ---- garbled waves ----

TEST(Garbled, EveryFunctionThrows) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const std::vector<Wave> bad = {
      Wave{},                                         // empty
      Wave{{0, 1 * ns, 2 * ns}, {0, 1}},              // sizes differ
      Wave{{0, 1 * ns}, {0, 1, 2}},                   // sizes differ the other way
      Wave{{0, 2 * ns, 1 * ns}, {0, 1, 2}},           // time goes back
      Wave{{0, 1 * ns, 1 * ns}, {0, 1, 2}},           // time repeats
      Wave{{0, 1 * ns, 2 * ns}, {0, nan, 2}},         // a value is not a number
      Wave{{0, nan, 2 * ns}, {0, 1, 2}},              // a time is not a number
  };
  const Thresholds th;
  const std::vector<std::function<void(const Wave&)>> fns = {
      [](const Wave& w) { cross(w, 0.9, Edge::Rise); },
      [](const Wave& w) { last_cross(w, 0.9, Edge::Rise, 0, 2 * ns); },
      [&](const Wave& w) { output_edge(w, Edge::Rise, VDD, th, 0); },
      [&](const Wave& w) { input_mid(w, Edge::Rise, VDD, th, 0); },
      [](const Wave& w) { max_excursion(w, 0, 0, 1 * ns); },
      [](const Wave& w) { stays_at(w, 0, VDD, 0.1, 0, 1 * ns); },
      [](const Wave& w) { value_at(w, 0.5 * ns); },
      [](const Wave& w) { integral(w, 0, 1 * ns); },
  };
  for (std::size_t i = 0; i < bad.size(); ++i)
    for (std::size_t j = 0; j < fns.size(); ++j)
      EXPECT_THROW(fns[j](bad[i]), std::invalid_argument) << "wave " << i << ", function " << j;
}

TEST(Garbled, SingleSampleWaveIsValidButHasNoCrossing) {
  const Wave one{{1 * ns}, {0.5}};
  EXPECT_FALSE(cross(one, 0.2, Edge::Rise).has_value());
  EXPECT_DOUBLE_EQ(value_at(one, 0), 0.5);
  EXPECT_DOUBLE_EQ(integral(one, 1 * ns, 1 * ns), 0.0);
}

}  // namespace test_measure
