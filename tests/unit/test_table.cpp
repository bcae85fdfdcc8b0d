// Table lookup against hand arithmetic, the midpoint picks, the error bounds and garbled tables.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <vector>

#include "table/table.h"

namespace test_table {

using decor::table::interval_midpoints;
using decor::table::lookup;
using decor::table::picked_midpoints;
using decor::table::Table;
using decor::table::within;
using decor::table::within_abs;
using decor::table::worst_error;

namespace {

constexpr double kTol = 1e-12;
const double kNaN = std::numeric_limits<double>::quiet_NaN();
const double kInf = std::numeric_limits<double>::infinity();

// 3x3, nine unequal values
//              x2=0.01  0.02  0.05
//   x1=0.1        1      2     4
//   x1=0.3        3      5     8
//   x1=0.7        6      9    15
Table grid3() {
  Eigen::MatrixXd v(3, 3);
  v << 1, 2, 4,
       3, 5, 8,
       6, 9, 15;
  return Table({0.1, 0.3, 0.7}, {0.01, 0.02, 0.05}, v);
}

}  // namespace

// grid points
TEST(TableLookup, GridPointsReturnGridValues) {
  const Table t = grid3();
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 3; ++j)
      EXPECT_DOUBLE_EQ(lookup(t, t.index_1[i], t.index_2[j]), t.values(i, j)) << i << "," << j;
}

// first cell
TEST(TableLookup, InsideFirstCell) {
  // x1=0.15: dx1 = (0.15-0.1)/0.2 = 0.25; x2=0.0125: dx2 = (0.0125-0.01)/0.01 = 0.25
  // y00=1 y10=3 y01=2 y11=5
  // 0.75*0.75*1 + 0.25*0.75*3 + 0.25*0.25*5 + 0.75*0.25*2
  //   = 0.5625 + 0.5625 + 0.3125 + 0.375 = 1.8125
  EXPECT_NEAR(lookup(grid3(), 0.15, 0.0125), 1.8125, kTol);
}

// last cell
TEST(TableLookup, InsideLastCell) {
  // x1=0.6: dx1 = (0.6-0.3)/0.4 = 0.75; x2=0.04: dx2 = (0.04-0.02)/0.03 = 2/3
  // y00=5 y10=9 y01=8 y11=15
  // 0.25*(1/3)*5 + 0.75*(1/3)*9 + 0.75*(2/3)*15 + 0.25*(2/3)*8
  //   = 5/12 + 2.25 + 7.5 + 16/12 = 11.5
  EXPECT_NEAR(lookup(grid3(), 0.6, 0.04), 11.5, kTol);
}

// mixed cell: last interval of x1, first of x2
TEST(TableLookup, LastIntervalOfOneAxis) {
  // x1=0.5: dx1 = 0.2/0.4 = 0.5; x2=0.015: dx2 = 0.005/0.01 = 0.5
  // y00=3 y10=6 y01=5 y11=9: (3+6+5+9)/4 = 5.75
  EXPECT_NEAR(lookup(grid3(), 0.5, 0.015), 5.75, kTol);
}

// on grid in x1, between points in x2
TEST(TableLookup, OnGridOneAxis) {
  // x1=0.3 is row 1; x2=0.035: dx2 = 0.015/0.03 = 0.5 between 5 and 8: 6.5
  EXPECT_NEAR(lookup(grid3(), 0.3, 0.035), 6.5, kTol);
  // x2=0.02 is column 1; x1=0.2: dx1 = 0.5 between 2 and 5: 3.5
  EXPECT_NEAR(lookup(grid3(), 0.2, 0.02), 3.5, kTol);
}

// extrapolation, one axis at a time
TEST(TableLookup, ExtrapolatesBeyondLastAxis1) {
  // x1=0.9 in the last interval [0.3,0.7]: dx1 = 0.6/0.4 = 1.5; column x2=0.02: 5, 9
  // (1-1.5)*5 + 1.5*9 = -2.5 + 13.5 = 11
  EXPECT_NEAR(lookup(grid3(), 0.9, 0.02), 11.0, kTol);
}

TEST(TableLookup, ExtrapolatesBeforeFirstAxis1) {
  // x1=0.0 in [0.1,0.3]: dx1 = -0.1/0.2 = -0.5; column x2=0.02: 2, 5
  // 1.5*2 - 0.5*5 = 3 - 2.5 = 0.5
  EXPECT_NEAR(lookup(grid3(), 0.0, 0.02), 0.5, kTol);
}

TEST(TableLookup, ExtrapolatesBeyondLastAxis2) {
  // x2=0.08 in [0.02,0.05]: dx2 = 0.06/0.03 = 2; row x1=0.1: 2, 4
  // (1-2)*2 + 2*4 = -2 + 8 = 6
  EXPECT_NEAR(lookup(grid3(), 0.1, 0.08), 6.0, kTol);
}

TEST(TableLookup, ExtrapolatesBeforeFirstAxis2) {
  // x2=0.005 in [0.01,0.02]: dx2 = -0.005/0.01 = -0.5; row x1=0.7: 6, 9
  // 1.5*6 - 0.5*9 = 9 - 4.5 = 4.5
  EXPECT_NEAR(lookup(grid3(), 0.7, 0.005), 4.5, kTol);
}

// extrapolation in both axes at once
TEST(TableLookup, ExtrapolatesBothAxes) {
  // x1=0.9: dx1 = 1.5; x2=0.08: dx2 = 2; last cell y00=5 y10=9 y01=8 y11=15
  // (-0.5)(-1)*5 + 1.5*(-1)*9 + 1.5*2*15 + (-0.5)*2*8 = 2.5 - 13.5 + 45 - 8 = 26
  EXPECT_NEAR(lookup(grid3(), 0.9, 0.08), 26.0, kTol);
  // x1=0.0: dx1 = -0.5; x2=0.005: dx2 = -0.5; first cell y00=1 y10=3 y01=2 y11=5
  // 1.5*1.5*1 + (-0.5)*1.5*3 + 0.25*5 + 1.5*(-0.5)*2 = 2.25 - 2.25 + 1.25 - 1.5 = -0.25
  // not clipped: OpenSTA clips only a driver slew, outside the table
  EXPECT_NEAR(lookup(grid3(), 0.0, 0.005), -0.25, kTol);
}

// 1-D
TEST(TableLookup, OneDimensional) {
  // x = 0.1 0.3 0.7; y = 1 4 6
  const Table t({0.1, 0.3, 0.7}, std::vector<double>{1, 4, 6});
  EXPECT_TRUE(t.index_2.empty());
  EXPECT_EQ(t.values.cols(), 1);
  EXPECT_DOUBLE_EQ(lookup(t, 0.1), 1.0);
  EXPECT_DOUBLE_EQ(lookup(t, 0.3), 4.0);
  EXPECT_DOUBLE_EQ(lookup(t, 0.7), 6.0);
  // 0.2: dx = 0.5: (1+4)/2 = 2.5
  EXPECT_NEAR(lookup(t, 0.2), 2.5, kTol);
  // 0.5: dx = 0.5: (4+6)/2 = 5
  EXPECT_NEAR(lookup(t, 0.5), 5.0, kTol);
  // 0.9: dx = 1.5: -0.5*4 + 1.5*6 = 7
  EXPECT_NEAR(lookup(t, 0.9), 7.0, kTol);
  // 0.0: dx = -0.5: 1.5*1 - 0.5*4 = -0.5
  EXPECT_NEAR(lookup(t, 0.0), -0.5, kTol);
  // x2 ignored, even a NaN
  EXPECT_NEAR(lookup(t, 0.2, 99.0), 2.5, kTol);
  EXPECT_NEAR(lookup(t, 0.2, kNaN), 2.5, kTol);
}

// one-point axes
TEST(TableLookup, OnePointAxisIsConstant) {
  const Table one({0.2}, std::vector<double>{3.5});
  EXPECT_DOUBLE_EQ(lookup(one, 0.2), 3.5);
  EXPECT_DOUBLE_EQ(lookup(one, 0.5), 3.5);
  EXPECT_DOUBLE_EQ(lookup(one, 7.0), 3.5);  // OpenSTA's Table1 would index past its one value here
  EXPECT_DOUBLE_EQ(lookup(one, -1.0), 3.5);

  // index_1 one point, index_2 0.01 0.03 with 2 6
  Eigen::MatrixXd row(1, 2);
  row << 2, 6;
  const Table t1({0.2}, {0.01, 0.03}, row);
  // x2=0.02: dx2 = 0.5: 4, whatever x1
  EXPECT_NEAR(lookup(t1, 5.0, 0.02), 4.0, kTol);
  EXPECT_NEAR(lookup(t1, -1.0, 0.02), 4.0, kTol);
  // x2=0.04: dx2 = 1.5: -0.5*2 + 1.5*6 = 8
  EXPECT_NEAR(lookup(t1, 0.2, 0.04), 8.0, kTol);

  // index_1 0.1 0.5 with 1 5, index_2 one point
  Eigen::MatrixXd col(2, 1);
  col << 1, 5;
  const Table t2({0.1, 0.5}, {0.01}, col);
  // x1=0.2: dx1 = 0.25: 0.75*1 + 0.25*5 = 2, whatever x2
  EXPECT_NEAR(lookup(t2, 0.2, 123.0), 2.0, kTol);
  EXPECT_NEAR(lookup(t2, 0.2, 0.01), 2.0, kTol);

  // 1x1
  Eigen::MatrixXd c(1, 1);
  c << 0.042;
  const Table t3({0.2}, {0.01}, c);
  EXPECT_DOUBLE_EQ(lookup(t3, 9.0, -9.0), 0.042);
}

TEST(TableLookup, NonFiniteQueryFails) {
  const Table t = grid3();
  EXPECT_THROW(lookup(t, kNaN, 0.02), std::invalid_argument);
  EXPECT_THROW(lookup(t, 0.2, kInf), std::invalid_argument);
}

// midpoints
TEST(TableMidpoints, EveryInterval) {
  const std::vector<double> m = interval_midpoints({0.1, 0.3, 0.7, 1.5});
  ASSERT_EQ(m.size(), 3u);
  EXPECT_NEAR(m[0], 0.2, kTol);
  EXPECT_NEAR(m[1], 0.5, kTol);
  EXPECT_NEAR(m[2], 1.1, kTol);
  EXPECT_TRUE(interval_midpoints({0.4}).empty());
}

TEST(TableMidpoints, PickedSevenPoints) {
  // 6 intervals: first (0), central 6/2 = 3 (the 4th), last (5)
  const std::vector<double> idx = {0, 1, 2, 4, 8, 16, 32};
  const std::vector<double> p = picked_midpoints(idx);
  ASSERT_EQ(p.size(), 3u);
  EXPECT_NEAR(p[0], 0.5, kTol);   // (0+1)/2
  EXPECT_NEAR(p[1], 6.0, kTol);   // (4+8)/2
  EXPECT_NEAR(p[2], 24.0, kTol);  // (16+32)/2
}

TEST(TableMidpoints, PickedFewIntervals) {
  // 5 intervals: 0, 2, 4
  const std::vector<double> p5 = picked_midpoints({0, 1, 2, 3, 4, 5});
  ASSERT_EQ(p5.size(), 3u);
  EXPECT_NEAR(p5[1], 2.5, kTol);
  // 3 intervals: 0, 1, 2
  const std::vector<double> p3 = picked_midpoints({0, 2, 6, 14});
  ASSERT_EQ(p3.size(), 3u);
  EXPECT_NEAR(p3[0], 1.0, kTol);
  EXPECT_NEAR(p3[1], 4.0, kTol);
  EXPECT_NEAR(p3[2], 10.0, kTol);
  // 2 intervals: central is the last, no duplicate
  const std::vector<double> p2 = picked_midpoints({0, 2, 6});
  ASSERT_EQ(p2.size(), 2u);
  EXPECT_NEAR(p2[0], 1.0, kTol);
  EXPECT_NEAR(p2[1], 4.0, kTol);
  // 1 interval
  const std::vector<double> p1 = picked_midpoints({0.1, 0.3});
  ASSERT_EQ(p1.size(), 1u);
  EXPECT_NEAR(p1[0], 0.2, kTol);
  // one point
  EXPECT_TRUE(picked_midpoints({0.3}).empty());
}

TEST(TableMidpoints, GarbledAxisFails) {
  EXPECT_THROW(interval_midpoints({}), std::invalid_argument);
  EXPECT_THROW(interval_midpoints({0.1, 0.1}), std::invalid_argument);
  EXPECT_THROW(picked_midpoints({0.3, 0.1}), std::invalid_argument);
  EXPECT_THROW(picked_midpoints({0.1, kNaN}), std::invalid_argument);
}

// check points between grid points (architecture sections 4 and 6), on unequal intervals
TEST(TableCheckPoints, CellCentresAndEdgeMiddles) {
  using decor::table::cell_and_edge_midpoints;
  const auto p = cell_and_edge_midpoints({0.0, 1.0, 3.0}, {0.0, 2.0, 6.0});
  // (n1-1)(n2-1) centres, (n1-1) n2 and n1 (n2-1) edge middles: 4 + 6 + 6
  ASSERT_EQ(p.size(), 16u);
  auto has = [&](double x1, double x2) { return std::count(p.begin(), p.end(), std::make_pair(x1, x2)) == 1; };
  EXPECT_TRUE(has(0.5, 1.0));   // a centre
  EXPECT_TRUE(has(2.0, 4.0));   // the last cell's centre
  EXPECT_TRUE(has(2.0, 6.0));   // the middle of an edge on the last grid line of index_2
  EXPECT_TRUE(has(1.0, 4.0));   // the middle of an edge on an inner grid line of index_1
  EXPECT_TRUE(has(0.0, 1.0));
  EXPECT_FALSE(has(1.0, 2.0));  // a grid point is none
  // one axis: the middle of every interval
  const auto q = cell_and_edge_midpoints({0.0, 1.0, 3.0}, {});
  ASSERT_EQ(q.size(), 2u);
  EXPECT_EQ(q[1], std::make_pair(2.0, 0.0));
  EXPECT_THROW(cell_and_edge_midpoints({0.0, 1.0}, {2.0, 1.0}), std::invalid_argument);
}

TEST(TableCheckPoints, DelayMiddlesCrossedAndOnTheOuterGridLines) {
  using decor::table::crossed_and_edge_points;
  const std::vector<double> i1 = {0, 1, 2, 4, 8, 16, 32}, i2 = {0, 3, 5, 9, 17, 33, 65};
  const auto p = crossed_and_edge_points(picked_midpoints(i1), picked_midpoints(i2), i1, i2);
  // 3x3 crossed, 3 on each of the two outer lines of each axis
  ASSERT_EQ(p.size(), 21u);
  auto has = [&](double x1, double x2) { return std::count(p.begin(), p.end(), std::make_pair(x1, x2)) == 1; };
  EXPECT_TRUE(has(24.0, 49.0));  // last intervals crossed
  EXPECT_TRUE(has(6.0, 0.0));    // first grid line of index_2
  EXPECT_TRUE(has(32.0, 13.0));  // last grid line of index_1
  EXPECT_TRUE(has(0.5, 65.0));
  EXPECT_FALSE(has(6.0, 3.0));   // an inner grid line is not checked
  EXPECT_THROW(crossed_and_edge_points({0.5}, {0.5}, {}, {0.0, 1.0}), std::invalid_argument);
}

TEST(TableCheckPoints, HeldOutThirds) {
  using decor::table::held_out_points;
  const auto p = held_out_points({0.0, 3.0, 9.0}, {0.0, 6.0});
  // a third of each interval on every grid line of the other axis, and (1/3, 2/3) in each cell:
  // 2 x 2 + 3 x 1 + 2 x 1
  ASSERT_EQ(p.size(), 9u);
  auto has = [&](double x1, double x2) {
    return std::count_if(p.begin(), p.end(), [&](const auto& q) {
             return std::abs(q.first - x1) < kTol && std::abs(q.second - x2) < kTol;
           }) == 1;
  };
  EXPECT_TRUE(has(1.0, 0.0));
  EXPECT_TRUE(has(5.0, 6.0));   // the last interval, on the last grid line
  EXPECT_TRUE(has(9.0, 2.0));
  EXPECT_TRUE(has(1.0, 4.0));   // (1/3, 2/3) of the first cell
  EXPECT_TRUE(has(5.0, 4.0));
  EXPECT_FALSE(has(4.0, 2.0));  // (2/3, 1/3) is not one
  const auto q = held_out_points({0.0, 3.0, 9.0}, {});
  ASSERT_EQ(q.size(), 2u);
  EXPECT_NEAR(q[1].first, 5.0, kTol);
  EXPECT_THROW(held_out_points({1.0, 1.0}, {}), std::invalid_argument);
  EXPECT_THROW(held_out_points({0.0, 1.0}, {kNaN, 1.0}), std::invalid_argument);
}

// error bounds
TEST(TableError, WorstErrorEitherEnd) {
  // differences 0.004, 0.001, 0.002: largest first
  EXPECT_NEAR(worst_error({0.104, 0.201, 0.302}, {0.100, 0.200, 0.300}), 0.004, kTol);
  // differences 0.001, 0.002, 0.004 (negative sign): largest last
  EXPECT_NEAR(worst_error({0.101, 0.198, 0.296}, {0.100, 0.200, 0.300}), 0.004, kTol);
  EXPECT_NEAR(worst_error({1.0}, {1.5}), 0.5, kTol);
}

TEST(TableError, WithinSmallValueTwoPsDominates) {
  // simulated 0.010 ns: 5% is 0.0005, 2 ps = 0.002 governs
  EXPECT_TRUE(within(0.0119, 0.010, 5, 0.002));
  EXPECT_FALSE(within(0.0121, 0.010, 5, 0.002));
  EXPECT_TRUE(within(0.0081, 0.010, 5, 0.002));
  EXPECT_FALSE(within(0.0079, 0.010, 5, 0.002));
}

TEST(TableError, WithinLargeValueFivePctDominates) {
  // simulated 1.0 ns: 5% is 0.05, above 2 ps
  EXPECT_TRUE(within(1.049, 1.0, 5, 0.002));
  EXPECT_FALSE(within(1.051, 1.0, 5, 0.002));
  EXPECT_TRUE(within(0.951, 1.0, 5, 0.002));
  EXPECT_FALSE(within(0.949, 1.0, 5, 0.002));
  // percent of |simulated| for a negative value (a hold constraint)
  EXPECT_TRUE(within(-1.049, -1.0, 5, 0.002));
  EXPECT_FALSE(within(-1.051, -1.0, 5, 0.002));
}

TEST(TableError, WithinAbsEightPs) {
  EXPECT_TRUE(within_abs(0.5079, 0.5, 0.008));
  EXPECT_FALSE(within_abs(0.5081, 0.5, 0.008));
  EXPECT_TRUE(within_abs(0.4921, 0.5, 0.008));
  EXPECT_FALSE(within_abs(0.4919, 0.5, 0.008));
}

TEST(TableError, GarbledInputsFail) {
  EXPECT_THROW(worst_error({}, {}), std::invalid_argument);
  EXPECT_THROW(worst_error({0.1, 0.2}, {0.1}), std::invalid_argument);
  EXPECT_THROW(worst_error({0.1, kNaN}, {0.1, 0.2}), std::invalid_argument);
  EXPECT_THROW(worst_error({0.1, 0.2}, {kInf, 0.2}), std::invalid_argument);
  EXPECT_THROW(within(kNaN, 0.1, 5, 0.002), std::invalid_argument);
  EXPECT_THROW(within(0.1, kInf, 5, 0.002), std::invalid_argument);
  EXPECT_THROW(within(0.1, 0.1, kNaN, 0.002), std::invalid_argument);
  EXPECT_THROW(within_abs(0.1, kNaN, 0.008), std::invalid_argument);
  EXPECT_THROW(within_abs(0.1, 0.1, kInf), std::invalid_argument);
}

// garbled tables
TEST(TableValidate, NonIncreasingIndexFails) {
  Eigen::MatrixXd v = Eigen::MatrixXd::Ones(3, 2);
  EXPECT_THROW(Table({0.1, 0.3, 0.3}, {0.01, 0.02}, v), std::invalid_argument);
  EXPECT_THROW(Table({0.1, 0.3, 0.2}, {0.01, 0.02}, v), std::invalid_argument);
  EXPECT_THROW(Table({0.1, 0.2, 0.3}, {0.02, 0.01}, v), std::invalid_argument);
  EXPECT_THROW(Table({0.3, 0.2}, std::vector<double>{1, 2}), std::invalid_argument);
}

TEST(TableValidate, NonFiniteFails) {
  Eigen::MatrixXd v = Eigen::MatrixXd::Ones(2, 2);
  v(1, 0) = kNaN;
  EXPECT_THROW(Table({0.1, 0.2}, {0.01, 0.02}, v), std::invalid_argument);
  EXPECT_THROW(Table({0.1, 0.2}, std::vector<double>{1, kInf}), std::invalid_argument);
  EXPECT_THROW(Table({0.1, kNaN}, std::vector<double>{1, 2}), std::invalid_argument);
  EXPECT_THROW(Table({0.1, 0.2}, {0.01, kInf}, Eigen::MatrixXd::Ones(2, 2)),
               std::invalid_argument);
}

TEST(TableValidate, WrongShapeFails) {
  // rows follow index_1: a transposed 2x3 for a 3x2 table
  EXPECT_THROW(Table({0.1, 0.2, 0.3}, {0.01, 0.02}, Eigen::MatrixXd::Ones(2, 3)),
               std::invalid_argument);
  EXPECT_THROW(Table({0.1, 0.2}, {0.01, 0.02}, Eigen::MatrixXd::Ones(2, 1)),
               std::invalid_argument);
  // 1-D: one column only
  EXPECT_THROW(Table({0.1, 0.2}, {}, Eigen::MatrixXd::Ones(2, 2)), std::invalid_argument);
  EXPECT_THROW(Table({0.1, 0.2}, std::vector<double>{1, 2, 3}), std::invalid_argument);
}

TEST(TableValidate, EmptyIndexFails) {
  EXPECT_THROW(Table({}, std::vector<double>{}), std::invalid_argument);
  EXPECT_THROW(Table({}, {0.01}, Eigen::MatrixXd::Ones(0, 1)), std::invalid_argument);
  // a default table has no index, and lookup validates it
  EXPECT_THROW(lookup(Table{}, 0.1), std::invalid_argument);
}

TEST(TableValidate, EditedTableFailsAtLookup) {
  Table t = grid3();
  t.values(2, 2) = kNaN;
  EXPECT_THROW(lookup(t, 0.2, 0.02), std::invalid_argument);
  t = grid3();
  t.index_2.push_back(0.1);
  EXPECT_THROW(lookup(t, 0.2, 0.02), std::invalid_argument);
}

}  // namespace test_table
