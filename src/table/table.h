// NLDM table lookup as OpenSTA reads a Liberty table, and the error bounds that compare it with
// a fresh ngspice value. Units are the caller's (Liberty ns and pF); nothing here converts.
#pragma once
#include <utility>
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

// Points of a table's checks between its grid points, (x1, x2) in index values; x2 is 0 for a
// one-axis table (index_2 empty). Each throws std::invalid_argument as validate() for a bad index.
using Points = std::vector<std::pair<double, double>>;
// The centre of every grid cell and the middle of every cell edge (the middle of every interval of
// one axis on every grid line of the other); one axis: the middle of every interval.
Points cell_and_edge_midpoints(const std::vector<double>& index_1, const std::vector<double>& index_2);
// The given middles of each axis crossed, and each of them on the first and last grid line of the
// other axis.
Points crossed_and_edge_points(const std::vector<double>& mids_1, const std::vector<double>& mids_2,
                               const std::vector<double>& index_1, const std::vector<double>& index_2);
// A third of each interval of one axis on every grid line of the other, and (a third, two thirds)
// of every grid cell; one axis: a third of each interval. None is a grid point or the middle of a
// grid cell or edge of a grid built by halving intervals.
Points held_out_points(const std::vector<double>& index_1, const std::vector<double>& index_2);

// largest |table - simulated|
double worst_error(const std::vector<double>& table_values, const std::vector<double>& simulated);
// |table - simulated| <= max(pct/100 * |simulated|, abs)
bool within(double table, double simulated, double pct, double abs);
// |table - simulated| <= abs
bool within_abs(double table, double simulated, double abs);

}  // namespace decor::table
