// Checks of a table between its grid points, and the grid's refinement where it misses
#pragma once
#include <map>
#include <random>
#include <string>
#include <vector>

#include "bench/common.h"
#include "table/table.h"

namespace decor::bench {

// Refinement may aim inside the bound at its own points (architecture section 4): a table there
// within kRefineAim times its bound is done; the held-out points judge it at the whole bound. The
// whole bound: dlclkp_1 at tt_025C_1v80 took 3670 runs aiming at 0.75 and 2717 at 1, and passed
// every held-out point either way (decor char runs 2026-12-21T21:48:54Z-e49cb96cbeb2-8cores and
// 2026-12-21T21:57:16Z-de25629a901c-8cores, from a working tree of this change).
constexpr double kRefineAim = 1.0;

struct UnseenPoint {
  double x1 = 0, x2 = 0;          // library units
  double table = 0, simulated = 0;
  bool within = false;           // within the bound
  bool within_aim = false;       // within the check's aim (the bound times its aim factor)
  // a setup or hold point checked against the aim only: two runs at the table's value plus and
  // minus the aim bracketed the threshold; simulated holds the table's value, not a measurement
  bool checked = false;
};

struct UnseenTable {
  std::string table;              // cell_rise, rise_constraint, ...
  std::string cls;                // delay, slew, setup, hold, min_pulse_width
  double pct = 0, abs_ns = 0;     // bound: max(pct% of the simulated value, abs_ns)
  double aim = 1;                 // the check aims at the bound times this (a bracket's half width)
  std::vector<size_t> grid;       // points on each axis
  std::vector<UnseenPoint> points;
  size_t checked = 0;             // points checked against the bound only

  double worst = 0;               // largest |table - simulated|, ns
  bool pass = true;               // every point within the bound
  bool pass_aim = true;           // every point within the aim
};

struct UnseenCheck {
  std::string error;              // a point that could not be measured: the check did not run
  std::vector<UnseenTable> tables;
  bool pass() const;
  bool pass_aim() const;
};

// the arc class of one of an arc's tables
std::string table_class(const config::ArcDecl& a, const std::string& table);

// The points where refinement checks a table (architecture section 4); the table is fitted to
// them, so they prove nothing. Setup, hold, recovery and removal: the centre of every grid cell and
// the middle of every cell edge; a pulse width: the middle of every interval. Delay and slew: the
// middles of the first, central and last intervals of each axis on the kit's grid (every interval
// on a grown one), crossed, and each on the first and last grid line of the other axis.
table::Points refinement_points(const config::ArcDecl& a, const TableSet& t, bool kit_grid);

// The gate's held-out points (architecture section 6), which refinement never uses: a third of
// each interval on every grid line and (a third, two thirds) inside every grid cell; a one-axis
// table: a third of each interval.
table::Points held_out_points(const TableSet& t);

// Every table of the set at the given points, from fresh entries: no hint from the grid; a
// constraint search starts from a bracket around the table's own value (its ends are checked, so
// the bracket moves the search's path and its result only within the 1 ps resolution). With
// `check` (refinement and the held-out gate), a setup or hold table's point is first checked
// against its aim: runs at the table's value plus and minus `aim` times the bound (8 ps); where
// they bracket the threshold the point is within both (UnseenPoint::checked) and is not searched
// further; otherwise it is searched to 1 ps from there and has its error, which is outside the
// aim, and outside the bound where the aim is the bound. Without `check` (verify's random points,
// a score) every point is searched to 1 ps. Each whole entry is stored in `memo`.
UnseenCheck check_points(const Ctx& c, const config::ArcDecl& a, const TableSet& t, const table::Points& points,
                         Memo& memo, bool check = false, double aim = 1.0);

// n points drawn uniformly inside the table's index range (a score, never a gate)
std::vector<std::pair<double, double>> random_points(const TableSet& t, int n, std::mt19937& rng);

// The grid with index points added where `check` missed its aim (architecture section 4): a point
// on a grid line (a cell edge's middle) adds its interval's middle on its own axis, a point inside
// a cell (a centre) adds the middles on both. The worst misses go first; no axis grows past
// `max_points`.
// Returns false when nothing could be added.
bool refine_grid(const Ctx& c, const config::ArcDecl& a, const TableSet& t, const UnseenCheck& check,
                 size_t max_points, TableSet& refined);

// One point judged: the table's value against the simulated one, within the aim (the bound times
// `aim`) and within the bound, where the bound is max(pct% of the simulated value, abs_ns). A point
// whose bracket at the aim failed (bracket_missed) is outside the aim whatever its value, and
// outside the bound too where the aim is the whole bound (the value can round onto the bound).
UnseenPoint judge_point(double x1, double x2, double table, double simulated, double pct, double abs_ns,
                        double aim, bool bracket_missed);

// What refinement does after a round's check at the refinement points: Done when every point is
// within the aim, or nothing can grow and every point is within the bound; Grow with `refined` the
// grown grid (refine_grid); LeftOut when nothing can grow and a point misses the bound itself.
enum class RoundOutcome { Done, Grow, LeftOut };
RoundOutcome round_outcome(const Ctx& c, const config::ArcDecl& a, const TableSet& t, const UnseenCheck& check,
                           size_t max_points, TableSet& refined);

// one table's check in the accuracy report's form
nlohmann::json unseen_json(const UnseenTable& u, const std::string& cell, const std::string& pin,
                           const std::string& related_pin, const std::string& timing_type);

}  // namespace decor::bench
