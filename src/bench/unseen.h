// Unseen points: each table of a set is checked at points between its grid points against fresh
// entries, and a table that misses gains index points in its failing intervals. Delay and slew
// must agree within 5% or 2 ps, whichever is larger; constraints and pulse widths within 8 ps.
#pragma once
#include <map>
#include <random>
#include <string>
#include <vector>

#include "bench/common.h"

namespace decor::bench {

enum class PointRule {
  Picked,          // middles of the first, central and last intervals of each axis, crossed
  EveryInterval,   // middle of every interval of each axis, crossed
};

struct UnseenPoint {
  double x1 = 0, x2 = 0;          // library units
  double table = 0, simulated = 0;
  bool within = false;
};

struct UnseenTable {
  std::string table;              // cell_rise, rise_constraint, ...
  std::string cls;                // delay, slew, setup, hold, min_pulse_width
  double pct = 0, abs_ns = 0;     // bound: max(pct% of the simulated value, abs_ns)
  std::vector<size_t> grid;       // points on each axis
  std::vector<UnseenPoint> points;
  double worst = 0;               // largest |table - simulated|, ns
  bool pass = true;
};

struct UnseenCheck {
  std::string error;              // a point that could not be measured: the check did not run
  std::vector<UnseenTable> tables;
  bool pass() const;
};

// the arc class of one of an arc's tables
std::string table_class(const config::ArcDecl& a, const std::string& table);

// Every table of the set at each unseen point of the rule, from fresh entries: no hint from the
// grid, and a constraint search bracketed around the table's own value (its ends are checked, so
// the bracket moves the search's path and its result only within the 1 ps resolution). Each entry
// is stored in `memo` too.
UnseenCheck check_unseen(const Ctx& c, const config::ArcDecl& a, const TableSet& t, PointRule rule,
                         Memo& memo);

// the same at the given points
UnseenCheck check_points(const Ctx& c, const config::ArcDecl& a, const TableSet& t,
                         const std::vector<std::pair<double, double>>& points, Memo& memo);

// n points drawn uniformly inside the table's index range (a score, never a gate)
std::vector<std::pair<double, double>> random_points(const TableSet& t, int n, std::mt19937& rng);

// The grid with index points added where `check` missed: the middle of the failing point's
// interval on each axis; a pulse width's interval that ends on the ramp bound gains the bound's
// knee instead. No axis grows past `max_points`. Returns false when nothing could be added.
bool refine_grid(const Ctx& c, const config::ArcDecl& a, const TableSet& t, const UnseenCheck& check,
                 size_t max_points, TableSet& refined);

// one table's check in the accuracy report's form
nlohmann::json unseen_json(const UnseenTable& u, const std::string& cell, const std::string& pin,
                           const std::string& related_pin, const std::string& timing_type);

}  // namespace decor::bench
