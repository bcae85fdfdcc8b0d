// Checks of a table between its grid points, and the grid's refinement where it misses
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
  // a setup or hold point checked against the bound only: two runs at the table's value plus and
  // minus the bound bracketed the threshold; simulated holds the table's value, not a measurement
  bool checked = false;
};

struct UnseenTable {
  std::string table;              // cell_rise, rise_constraint, ...
  std::string cls;                // delay, slew, setup, hold, min_pulse_width
  double pct = 0, abs_ns = 0;     // bound: max(pct% of the simulated value, abs_ns)
  std::vector<size_t> grid;       // points on each axis
  std::vector<UnseenPoint> points;
  size_t checked = 0;             // points checked against the bound only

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
// grid. A setup or hold table is checked against its bound first (check_points with `check`); a
// point whose bracket does not hold, and every other kind, is searched, a constraint from a bracket
// around the table's own value (its ends are checked, so the bracket moves the search's path and
// its result only within the 1 ps resolution). Each whole entry is stored in `memo` too.
UnseenCheck check_unseen(const Ctx& c, const config::ArcDecl& a, const TableSet& t, PointRule rule,
                         Memo& memo);

// The same at the given points. With `check` (the gate: check_unseen sets it), a setup or hold
// table's point is first checked against the bound (8 ps): runs at the table's value plus and
// minus the bound; where they bracket the threshold the point is within (UnseenPoint::checked) and
// is not searched further; otherwise it is searched to 1 ps from there and has its error. Without
// `check` (verify's random points, a score) every point is searched to 1 ps.
UnseenCheck check_points(const Ctx& c, const config::ArcDecl& a, const TableSet& t,
                         const std::vector<std::pair<double, double>>& points, Memo& memo, bool check = false);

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
