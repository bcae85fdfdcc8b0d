// Shared by the bench kinds, whose files never use each other
#pragma once
#include <Eigen/Dense>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "bench/runner.h"
#include "config/cellspec.h"
#include "kit/liberty.h"
#include "liberty/model.h"
#include "measure/measure.h"
#include "search/search.h"

namespace decor::bench {

constexpr double kNs = 1e-9;
constexpr double kPf = 1e-12;
constexpr double kPs = 1e-12;
constexpr double kPushout = 1.10;      // output edge at most 10% later than the reference
constexpr double kGlitch = 0.10;       // no excursion above 10% of the swing
constexpr double kLead = 0.05 * kNs;   // before the first ramp starts
constexpr int kStepRetries = 3;
// A rerun sets the step to this share of a fifth of the fastest edge, so that a slightly faster
// edge on the finer rerun still meets the bound.
constexpr double kStepShare = 0.8;

struct CharSetup {
  config::CellDecl decl;
  const kit::Group* shipped_cell = nullptr;   // the kit's cell at the index corner: indices only
  measure::Thresholds th;
  double vdd = 0;
  double area = 0;                            // from the kit's LEF
  std::vector<std::string> ports;             // the subcircuit's ports in order
};

struct ArcFailure {
  std::string arc;       // pin/related_pin/timing_type/table
  std::string reason;
};

// The points one searched entry or one checked point asked the runner for: those new to the worker
// (a fresh run simulates exactly these) and repeats of points asked for before (shared references).
struct EntryCount {
  std::string bench, arc, table;
  std::string role;        // grid (the kit's grid), refined (a point a refinement round added), check
  int round = 0;           // refinement round (0: the kit's grid)
  double x1 = 0, x2 = 0;   // index values, ns or pF
  int points = 0, repeats = 0;
  bool checked = false;    // a check whose bracket at the bound held: no search to the resolution
};

// Entries done against those planned, per bench kind, for the progress line; and each searched
// entry's and checked point's count of points (EntryCount), in the order they ended.
struct Progress {
  std::map<std::string, int> planned, done;
  int round = 0;           // the refinement round being measured
  std::vector<EntryCount> entries;
};

struct Ctx {
  Runner& R;
  const CharSetup& S;
  double vdd;
  measure::Thresholds th;
  double aux;      // slew of edges that no table indexes, seconds
  double cload;    // load on watched outputs, farads
  std::vector<std::string> inputs, outputs;
  Progress* progress = nullptr;
};

Ctx make_ctx(Runner& runner, const CharSetup& s, Progress* progress = nullptr);
void count_done(const Ctx& c, const std::string& bench);

// Counts the points asked for from its construction to record(), which appends them to the
// progress's entries (nothing without a progress).
class EntryMeter {
 public:
  explicit EntryMeter(const Ctx& c);
  void record(const config::ArcDecl& a, const std::string& table, const std::string& role, double x1, double x2,
              bool checked = false) const;

 private:
  const Ctx& c_;
  int distinct_ = 0, requests_ = 0;
};

measure::Wave wave(const spice::Vectors& v, const std::string& net);
std::string lower(std::string s);
nlohmann::json num_or_null(const std::optional<double>& v);

// Every input constant at its level (0 unless given), every output at the constraint load.
Point base_point(const Ctx& c, const std::string& bench, const std::string& request,
                 const std::map<std::string, int>& levels = {});

// Rail-to-rail time of an input of index slew s.
double rt(const Ctx& c, double slew);

struct Grid {
  std::string template_name;
  std::vector<double> index_1, index_2;   // library units (ns, pF)
};

// The index values of a shipped table (indices only, never values).
Grid shipped_grid(const CharSetup& s, const config::ArcDecl& a, const std::string& table);
// PIN/RELATED/TYPE, and /WHEN for a group with a when
std::string arc_name(const config::ArcDecl& a);

// The watched output's first `out_edge` crossing at or after t_from (t_out, its slew s_out), whether
// it crosses back (back), and its value at t_stop (q_end). With `in` given, that input's 50% time
// of the same edge (t_data).
MeasureFn take_measure(const Ctx& c, const std::string& in, const std::string& out,
                       measure::Edge out_edge, double t_from, double t_stop);

// The output's delay with the data far from the event, and its slew, both in seconds.
struct Reference {
  bool ok = false;
  std::string error;
  double d = 0;
  double q_slew = 0;
  double tmax = 0;       // the step the reference settled on
};

// A reference point laid out for a maximum step: the point, its measurement, and the time its
// delay counts from (nullopt: the measured t_data).
struct ReferencePlan {
  Point p;
  MeasureFn measure;
  std::optional<double> t_from;
};

// Runs a reference with the step first at a fifth of the point's fastest input edge, capped at a
// fifth of the auxiliary slew (the output's slew is not known yet), then made finer until it is at
// most a fifth of the output's own slew. Nothing measured at another point enters.
template <class PlanFn>
Reference run_reference(const Ctx& c, double fastest_input, PlanFn plan) {
  double tmax = std::min(fastest_input, c.aux) / 5.0;
  for (int attempt = 0; attempt <= kStepRetries; ++attempt) {
    ReferencePlan rp = plan(tmax);
    auto r = c.R.run(rp.p, rp.measure);
    if (!r.ok) return {false, "reference: " + r.error};
    const nlohmann::json& v = r.values;
    if (v["t_out"].is_null() || v["s_out"].is_null() || (!rp.t_from && v["t_data"].is_null()))
      return {false, "reference: the output never took the data"};
    Reference ref;
    ref.d = v["t_out"].get<double>() - (rp.t_from ? *rp.t_from : v["t_data"].get<double>());
    ref.q_slew = v["s_out"].get<double>();
    if (tmax > ref.q_slew / 5.0) {
      tmax = kStepShare * std::min(fastest_input, ref.q_slew) / 5.0;
      continue;
    }
    ref.ok = true;
    ref.tmax = tmax;
    return ref;
  }
  return {false, "reference: step did not converge within the retry count"};
}

// The first bracket of a search: its centre and half width, seconds. An end that does not behave
// is widened by doubling like any other, so a jump between grid points is still followed.
struct Seed {
  double centre = 0, half_width = 0;
  // the gate's check at an unseen point: the ends are the table's value plus and minus the bound;
  // where they bracket the threshold the search stops there (search::Request::check_only)
  bool check_only = false;
};
// Half widths by the seed's source (the study behind them: reports/benchmark.md, section on runs
// an entry). A line along the first row or column of the kit's grid, from the entries before it:
constexpr double kGridSeedHalfWidth = 50 * kPs;
// the plane through the three neighbours before it on the kit's grid:
constexpr double kPlaneSeedHalfWidth = 2 * kPs;
// a refined entry: the table before the round, interpolated, plus its neighbours' residuals:
constexpr double kRefinedSeedHalfWidth = 1 * kPs;
// centre at the table's own value between its grid points (an unseen-point search, not a check)
constexpr double kTableSeedHalfWidth = 25 * kPs;

// one searched entry, in seconds, or the reason it has none
struct SearchedValue {
  bool ok = false;
  double value = 0;
  std::string reason;
  bool checked = false;   // a check_only seed's ends bracketed the threshold: no value to 1 ps
};

// The tables one kind measures together on one grid, in library units (ns, pF); index_2 empty
// for a one-dimensional table.
struct TableSet {
  std::string template_name;
  std::vector<double> index_1, index_2;
  std::map<std::string, Eigen::MatrixXd> tables;
  // the tables before the last refinement round, on their grid (empty on the kit's grid): the
  // seeds of the entries the round adds
  std::vector<double> prev_index_1, prev_index_2;
  std::map<std::string, Eigen::MatrixXd> prev_tables;
  // no axis grows past this many points (refinement and a pulse width's knee)
  size_t max_points = 9;
};

// entries measured so far, by index values: each table's value
using Memo = std::map<std::pair<double, double>, std::map<std::string, double>>;

liberty::Table make_table(const TableSet& t, const std::string& name);

// A searched 2-D table `name` (index_1 related slew, index_2 constrained slew, ns) on t's grid,
// entry by entry through `entry(s_rel, s_con, seed)` in seconds, row by row. An entry's seed: on a
// refined grid, refined_seed; on the kit's grid, grid_seed. Entries already in `memo` are reused.
// Empty on success, else the reason.
using SearchedEntry = std::function<SearchedValue(double, double, std::optional<Seed>)>;
// From the entries before (i, j) on the kit's grid: the plane through (i, j-1), (i-1, j) and
// (i-1, j-1) (kPlaneSeedHalfWidth); in the first row or column the line through the two entries
// before it, or the one entry before it (kGridSeedHalfWidth); none for the first entry.
std::optional<Seed> grid_seed(const Eigen::MatrixXd& T, const std::vector<double>& index_1,
                              const std::vector<double>& index_2, size_t i, size_t j);
// An entry a refinement round added, at (i, j) of t's grid (index_2 empty: a column): the table
// before the round (t.prev_*), interpolated at the entry, plus the residuals (entry minus that
// interpolation) of its neighbours before it: (i, j-1) + (i-1, j) - (i-1, j-1), or the one
// neighbour in the first row or column (kRefinedSeedHalfWidth). T holds the entries before (i, j).
Seed refined_seed(const TableSet& t, const std::string& name, const Eigen::MatrixXd& T, size_t i, size_t j);
std::string searched_grid(const Ctx& c, const config::ArcDecl& a, const std::string& name, TableSet& t,
                          Memo& memo, const SearchedEntry& entry);

// Bisection to 1 ps with 4 doublings at most and a 5 ps probe.
search::Request constraint_request(double pass_x, double fail_x, double window_lo, double window_hi);

// The request of a seeded search: the seed's centre plus and minus its half width, within -4 far
// to 4 far (both kinds pass on the larger offset); a check_only seed makes a check against the
// bound (search::Request::check_only).
search::Request seeded_request(const Seed& seed, double far);

// A seeded search (`seeded`) whose ends still misbehave after their doublings starts again from
// the unseeded request `whole` (the whole window, as a table's first entry): a seed is a guess,
// never a limit. The simulations of both count in the result.
search::Result seeded_bisect(const std::function<search::Probe(double)>& f, const search::Request& seeded,
                             const search::Request& whole);

// The request of a pulse-width search at ramp bound r (no full-swing pulse is narrower than its
// ramp) with the wide pulse `wide`: unseeded, from wide down to the bound; seeded, the seed's
// bracket, its fail end on the bound where it would lie below it, else inside the window [r,
// 4 wide] whose lower edge is the bound (search::Request::fail_window_is_bound).
search::Request pulse_request(double r, double wide, const std::optional<Seed>& seed);

// The greatest of the narrowest pulses of an entry's cases (its data edges): the first case
// searched by `q` (seeded_bisect, `whole` the unseeded request); each later case first tried at
// the greatest value so far and at the probe step beyond it. Where both pass, that case's own value
// is not greater (as every search, it takes the pass region to be monotonic) and it is not
// searched; else it is searched with the value as its fail end. where[k] names case k in a reason.
SearchedValue greatest_pulse(const std::vector<std::function<search::Probe(double)>>& cases,
                             const search::Request& q, const search::Request& whole,
                             const std::vector<std::string>& where);

// A searched 1-D table `name` (index_1 the slew, ns) on t's grid, entry by entry through
// `entry(slew, seed)` in seconds: on a refined grid refined_seed, else the line through the two
// entries before it or the one entry before it (kGridSeedHalfWidth), none for the first. Entries
// already in `memo` are reused. Empty on success, else the reason.
using SearchedColumnEntry = std::function<SearchedValue(double, std::optional<Seed>)>;

// A pulse-width knee between slews lo and hi, seconds: lo's width w_lo lies above its ramp bound
// (ramp_per_slew times the slew) and hi's width is its own bound. The knee is the slew at which the
// searched width meets its own bound, to kKneeTolerance of width: an entry within it above its
// bound, or a slew on the bound within it of the greatest slew seen above. Each entry is measured
// where the secant of width less bound through the last two entries above it, or else the last
// width above taken as flat, reaches half the tolerance; mid-bracket where that falls outside the
// bracket or the last step did not halve the width's excess. At most max_entries entries.
constexpr double kKneeTolerance = 1 * kPs;
constexpr int kKneeEntries = 16;
struct Knee {
  bool ok = false;
  double slew = 0, width = 0;
  std::string reason;
  std::vector<std::pair<double, double>> entries;   // (slew, width) of every entry measured
};
Knee search_knee(const SearchedColumnEntry& entry, double ramp_per_slew, double lo, double w_lo, double hi,
                 int max_entries = kKneeEntries);

// A pulse-width column's knee: after its entries, each interval from an entry more than
// kKneeTolerance above its ramp bound to one on it gains the searched knee (search_knee) as an
// index while the column has fewer than t.max_points. Where the search ends on the bound next to
// an entry above it (a jump), both become indices.
std::string searched_column(const Ctx& c, const config::ArcDecl& a, const std::string& name, TableSet& t,
                            Memo& memo, const SearchedColumnEntry& entry);

}  // namespace decor::bench
