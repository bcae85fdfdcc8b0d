// NLDM table lookup as OpenSTA reads a Liberty table, and the error bounds that compare it with
// a fresh ngspice value. Units are the caller's (Liberty ns and pF); nothing here converts.
#pragma once
#include <vector>

#include <Eigen/Dense>

namespace decor::table {

// rows follow index_1, columns index_2; a 1-D table has index_2 empty and one column
struct Table {
  std::vector<double> index_1, index_2;
  Eigen::MatrixXd values;

  Table() = default;
  // 2-D table; throws std::invalid_argument as validate()
  Table(std::vector<double> index_1, std::vector<double> index_2, Eigen::MatrixXd values);
  // 1-D table
  Table(std::vector<double> index_1, const std::vector<double>& values);

  // Throws std::invalid_argument for an empty index_1, an index not strictly increasing, a
  // non-finite index or value, or a values shape that does not match the indices.
  void validate() const;
};

// Bilinear in the index values, linear extrapolation past either end with the end interval's
// slope, constant along a one-point axis. x2 is ignored for a 1-D table. Validates t first.
double lookup(const Table& t, double x1, double x2 = 0);

// middle of every interval, in index value; empty for a one-point axis
std::vector<double> interval_midpoints(const std::vector<double>& index);
// middles of the first, central and last intervals, no duplicates; empty for a one-point axis
std::vector<double> picked_midpoints(const std::vector<double>& index);

// largest |table - simulated|
double worst_error(const std::vector<double>& table_values, const std::vector<double>& simulated);
// |table - simulated| <= max(pct/100 * |simulated|, abs)
bool within(double table, double simulated, double pct, double abs);
// |table - simulated| <= abs
bool within_abs(double table, double simulated, double abs);

}  // namespace decor::table
