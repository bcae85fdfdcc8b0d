// NLDM lookup after OpenSTA's liberty/TableModel.cc, and the bounds for comparing it with SPICE.
#include "table/table.h"

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <stdexcept>
#include <string>
#include <utility>

namespace decor::table {

namespace {

void check_index(const std::vector<double>& index, const char* name) {
  if (index.empty()) throw std::invalid_argument(std::string(name) + " is empty");
  for (std::size_t i = 0; i < index.size(); ++i) {
    if (!std::isfinite(index[i]))
      throw std::invalid_argument(std::string(name) + " value " + std::to_string(i) +
                                  " is not finite");
    if (i > 0 && !(index[i] > index[i - 1]))
      throw std::invalid_argument(std::string(name) + " is not strictly increasing at " +
                                  std::to_string(i));
  }
}

void check_finite(double x, const char* what) {
  if (!std::isfinite(x)) throw std::invalid_argument(std::string(what) + " is not finite");
}

// interval and fraction along one axis
struct Place {
  std::size_t lo = 0;
  double dx = 0;       // 0 on a one-point axis
  bool single = true;  // one-point axis: no upper point
};

// As OpenSTA's TableAxis::findAxisIndex: a value at or below the first point takes interval 0, at
// or above the last point the last interval, otherwise the interval whose lower point is the
// largest point <= value. A one-point axis has index 0.
Place place(const std::vector<double>& axis, double x) {
  Place p;
  const std::size_t n = axis.size();
  if (n == 1) return p;
  p.single = false;
  if (x <= axis.front()) {
    p.lo = 0;
  } else if (x >= axis.back()) {
    p.lo = n - 2;
  } else {
    // largest point <= x
    p.lo = static_cast<std::size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin()) - 1;
  }
  const double xl = axis[p.lo], xu = axis[p.lo + 1];
  // not clipped, as in OpenSTA: a point past either end extrapolates with the end interval's slope
  p.dx = (x - xl) / (xu - xl);
  return p;
}

}  // namespace

Table::Table(std::vector<double> i1, std::vector<double> i2, Eigen::MatrixXd v)
    : index_1(std::move(i1)), index_2(std::move(i2)), values(std::move(v)) {
  validate();
}

Table::Table(std::vector<double> i1, const std::vector<double>& v) : index_1(std::move(i1)) {
  values = Eigen::Map<const Eigen::VectorXd>(v.data(), static_cast<Eigen::Index>(v.size()));
  validate();
}

void Table::validate() const {
  check_index(index_1, "index_1");
  if (!index_2.empty()) check_index(index_2, "index_2");
  const auto rows = static_cast<Eigen::Index>(index_1.size());
  const auto cols = static_cast<Eigen::Index>(index_2.empty() ? 1 : index_2.size());
  if (values.rows() != rows || values.cols() != cols)
    throw std::invalid_argument("values are " + std::to_string(values.rows()) + "x" +
                                std::to_string(values.cols()) + ", the indices need " +
                                std::to_string(rows) + "x" + std::to_string(cols));
  if (!values.allFinite()) throw std::invalid_argument("a table value is not finite");
}

// OpenSTA's Table2::findValue, and Table1::findValue in one axis. OpenSTA sums in float and this
// sums in double, a difference far below any bound here.
double lookup(const Table& t, double x1, double x2) {
  t.validate();
  check_finite(x1, "x1");
  const Place p1 = place(t.index_1, x1);
  Place p2;
  if (!t.index_2.empty()) {
    check_finite(x2, "x2");
    p2 = place(t.index_2, x2);
  }
  const auto r0 = static_cast<Eigen::Index>(p1.lo);
  const auto c0 = static_cast<Eigen::Index>(p2.lo);
  // Corners that a one-point axis lacks carry zero weight, so the table is linear in the other
  // axis alone, or constant. OpenSTA's Table1::findValue returns the single value only for
  // 0 <= x < 1, and this returns it for every x, as Table2::findValue does.
  const double y00 = t.values(r0, c0);
  const double y10 = p1.single ? 0.0 : t.values(r0 + 1, c0);
  const double y01 = p2.single ? 0.0 : t.values(r0, c0 + 1);
  const double y11 = (p1.single || p2.single) ? 0.0 : t.values(r0 + 1, c0 + 1);
  const double dx1 = p1.dx, dx2 = p2.dx;
  return (1 - dx1) * (1 - dx2) * y00 + dx1 * (1 - dx2) * y10 + dx1 * dx2 * y11 +
         (1 - dx1) * dx2 * y01;
}

std::vector<double> interval_midpoints(const std::vector<double>& index) {
  check_index(index, "index");
  std::vector<double> mids;
  for (std::size_t i = 0; i + 1 < index.size(); ++i) mids.push_back(0.5 * (index[i] + index[i + 1]));
  return mids;
}

std::vector<double> picked_midpoints(const std::vector<double>& index) {
  const std::vector<double> mids = interval_midpoints(index);
  if (mids.empty()) return {};
  // Central interval m/2 of m: the upper of the two central ones when m is even (index 3 of 6).
  const std::size_t m = mids.size();
  std::vector<std::size_t> picks = {0, m / 2, m - 1};
  picks.erase(std::unique(picks.begin(), picks.end()), picks.end());
  std::vector<double> out;
  for (std::size_t i : picks) out.push_back(mids[i]);
  return out;
}

Points cell_and_edge_midpoints(const std::vector<double>& index_1, const std::vector<double>& index_2) {
  const std::vector<double> m1 = interval_midpoints(index_1);
  Points out;
  if (index_2.empty()) {
    for (double x : m1) out.emplace_back(x, 0.0);
    return out;
  }
  const std::vector<double> m2 = interval_midpoints(index_2);
  for (double x1 : m1)
    for (double x2 : m2) out.emplace_back(x1, x2);
  for (double x1 : m1)
    for (double g2 : index_2) out.emplace_back(x1, g2);
  for (double g1 : index_1)
    for (double x2 : m2) out.emplace_back(g1, x2);
  return out;
}

Points crossed_and_edge_points(const std::vector<double>& mids_1, const std::vector<double>& mids_2,
                               const std::vector<double>& index_1, const std::vector<double>& index_2) {
  check_index(index_1, "index_1");
  check_index(index_2, "index_2");
  Points out;
  for (double x1 : mids_1)
    for (double x2 : mids_2) out.emplace_back(x1, x2);
  for (double x1 : mids_1)
    for (double g2 : {index_2.front(), index_2.back()}) out.emplace_back(x1, g2);
  for (double g1 : {index_1.front(), index_1.back()})
    for (double x2 : mids_2) out.emplace_back(g1, x2);
  // a one-point axis has one grid line
  std::sort(out.begin(), out.end());
  out.erase(std::unique(out.begin(), out.end()), out.end());
  return out;
}

Points held_out_points(const std::vector<double>& index_1, const std::vector<double>& index_2) {
  check_index(index_1, "index_1");
  auto thirds = [](const std::vector<double>& index, double f) {
    std::vector<double> out;
    for (std::size_t i = 0; i + 1 < index.size(); ++i) out.push_back(index[i] + f * (index[i + 1] - index[i]));
    return out;
  };
  const std::vector<double> a1 = thirds(index_1, 1.0 / 3.0);
  Points out;
  if (index_2.empty()) {
    for (double x : a1) out.emplace_back(x, 0.0);
    return out;
  }
  check_index(index_2, "index_2");
  const std::vector<double> a2 = thirds(index_2, 1.0 / 3.0), b2 = thirds(index_2, 2.0 / 3.0);
  for (double x1 : a1)
    for (double g2 : index_2) out.emplace_back(x1, g2);
  for (double g1 : index_1)
    for (double x2 : a2) out.emplace_back(g1, x2);
  for (double x1 : a1)
    for (double x2 : b2) out.emplace_back(x1, x2);
  return out;
}

double worst_error(const std::vector<double>& table_values, const std::vector<double>& simulated) {
  if (table_values.size() != simulated.size())
    throw std::invalid_argument("worst_error: " + std::to_string(table_values.size()) +
                                " table values against " + std::to_string(simulated.size()) +
                                " simulated");
  if (table_values.empty()) throw std::invalid_argument("worst_error: no values");
  double worst = 0;
  for (std::size_t i = 0; i < table_values.size(); ++i) {
    check_finite(table_values[i], "worst_error: table value");
    check_finite(simulated[i], "worst_error: simulated value");
    worst = std::max(worst, std::abs(table_values[i] - simulated[i]));
  }
  return worst;
}

bool within(double table, double simulated, double pct, double abs) {
  check_finite(table, "within: table value");
  check_finite(simulated, "within: simulated value");
  check_finite(pct, "within: pct");
  check_finite(abs, "within: abs");
  if (pct < 0 || abs < 0) throw std::invalid_argument("within: negative bound");
  return std::abs(table - simulated) <= std::max(pct / 100.0 * std::abs(simulated), abs);
}

bool within_abs(double table, double simulated, double abs) {
  check_finite(table, "within_abs: table value");
  check_finite(simulated, "within_abs: simulated value");
  check_finite(abs, "within_abs: abs");
  if (abs < 0) throw std::invalid_argument("within_abs: negative bound");
  return std::abs(table - simulated) <= abs;
}

}  // namespace decor::table
