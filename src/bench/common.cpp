#include "bench/common.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <optional>
#include <stdexcept>

#include "bench/stimulus.h"
#include "table/table.h"

namespace decor::bench {

using measure::Edge;
using nlohmann::json;

Ctx make_ctx(Runner& runner, const CharSetup& s, Progress* progress) {
  Ctx c{runner, s, s.vdd, s.th, s.decl.aux_slew_ns * kNs, s.decl.constraint_load_pf * kPf, {}, {}, progress};
  for (const auto& p : s.decl.pins) {
    if (p.direction == "input") c.inputs.push_back(p.name);
    else if (p.direction == "output") c.outputs.push_back(p.name);
  }
  return c;
}

void count_done(const Ctx& c, const std::string& bench) {
  if (c.progress) ++c.progress->done[bench];
}

EntryMeter::EntryMeter(const Ctx& c) : c_(c), distinct_(c.R.distinct()), requests_(c.R.requests()) {}

void EntryMeter::record(const config::ArcDecl& a, const std::string& table, const std::string& role, double x1,
                        double x2, bool checked) const {
  if (!c_.progress) return;
  EntryCount e;
  e.bench = a.bench;
  e.arc = arc_name(a);
  e.table = table;
  e.role = role;
  e.round = c_.progress->round;
  e.x1 = x1;
  e.x2 = x2;
  e.points = c_.R.distinct() - distinct_;
  e.repeats = (c_.R.requests() - requests_) - e.points;
  e.checked = checked;
  c_.progress->entries.push_back(e);
}

measure::Wave wave(const spice::Vectors& v, const std::string& net) {
  return measure::Wave{v.at("time"), v.at(net)};
}

std::string lower(std::string s) {
  for (auto& ch : s) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
  return s;
}

json num_or_null(const std::optional<double>& v) { return v ? json(*v) : json(nullptr); }

Point base_point(const Ctx& c, const std::string& bench, const std::string& request,
                 const std::map<std::string, int>& levels) {
  Point p;
  p.bench = bench;
  p.request = request;
  for (const auto& in : c.inputs) {
    auto it = levels.find(in);
    p.sources.emplace(in, Pwl(it != levels.end() && it->second ? c.vdd : 0.0));
  }
  for (const auto& out : c.outputs) p.loads[out] = c.cload;
  return p;
}

double rt(const Ctx& c, double slew) { return ramp_time(slew, c.th, Edge::Rise); }

namespace {
const kit::Group* shipped_timing(const CharSetup& s, const std::string& pin,
                                 const std::string& related, const std::string& type) {
  if (!s.shipped_cell) return nullptr;
  for (const auto* p : s.shipped_cell->children("pin")) {
    if (p->name() != pin) continue;
    for (const auto* t : p->children("timing"))
      if (t->value("related_pin") == related && t->value("timing_type") == type) return t;
  }
  return nullptr;
}
}  // namespace

Grid shipped_grid(const CharSetup& s, const config::ArcDecl& a, const std::string& table) {
  const kit::Group* t = shipped_timing(s, a.pin, a.related_pin, a.timing_type);
  if (!t) throw std::runtime_error(fmt::format("{}: the kit's cell has no timing group {}/{}/{}",
                                               a.origin, a.pin, a.related_pin, a.timing_type));
  const kit::Group* g = t->child(table);
  if (!g) throw std::runtime_error(fmt::format("{}: the kit's group has no {}", t->where(), table));
  Grid grid;
  grid.template_name = g->name();
  if (auto* i1 = g->attr("index_1")) grid.index_1 = kit::numbers(*i1, g->where());
  if (auto* i2 = g->attr("index_2")) grid.index_2 = kit::numbers(*i2, g->where());
  return grid;
}

liberty::Table make_table(const TableSet& t, const std::string& name) {
  liberty::Table out;
  out.template_name = t.template_name;
  out.index_1 = t.index_1;
  out.index_2 = t.index_2;
  out.values = t.tables.at(name);
  return out;
}

std::optional<Seed> grid_seed(const Eigen::MatrixXd& T, const std::vector<double>& index_1,
                              const std::vector<double>& index_2, size_t i, size_t j) {
  // value at x on the line through (x0, v0) and (x1, v1)
  auto line = [](double x0, double v0, double x1, double v1, double x) { return v1 + (v1 - v0) * (x - x1) / (x1 - x0); };
  const auto I = [](size_t k) { return static_cast<Eigen::Index>(k); };
  if (i >= 1 && j >= 1)
    return Seed{(T(I(i), I(j - 1)) + T(I(i - 1), I(j)) - T(I(i - 1), I(j - 1))) * kNs, kPlaneSeedHalfWidth};
  double centre = 0;
  if (j >= 2) centre = line(index_2[j - 2], T(I(i), I(j - 2)), index_2[j - 1], T(I(i), I(j - 1)), index_2[j]);
  else if (j == 1) centre = T(I(i), 0);
  else if (i >= 2) centre = line(index_1[i - 2], T(I(i - 2), 0), index_1[i - 1], T(I(i - 1), 0), index_1[i]);
  else if (i == 1) centre = T(0, 0);
  else return std::nullopt;
  return Seed{centre * kNs, kGridSeedHalfWidth};
}

Seed refined_seed(const TableSet& t, const std::string& name, const Eigen::MatrixXd& T, size_t i, size_t j) {
  const Eigen::MatrixXd& P = t.prev_tables.at(name);
  const bool column = t.index_2.empty();
  const table::Table before = column ? table::Table(t.prev_index_1, std::vector<double>(P.data(), P.data() + P.rows()))
                                     : table::Table(t.prev_index_1, t.prev_index_2, P);
  const auto I = [](size_t k) { return static_cast<Eigen::Index>(k); };
  auto interp = [&](size_t a, size_t b) { return table::lookup(before, t.index_1[a], column ? 0.0 : t.index_2[b]); };
  auto residual = [&](size_t a, size_t b) { return T(I(a), I(b)) - interp(a, b); };
  double centre = interp(i, j);
  if (i >= 1 && j >= 1) centre += residual(i, j - 1) + residual(i - 1, j) - residual(i - 1, j - 1);
  else if (j >= 1) centre += residual(i, j - 1);
  else if (i >= 1) centre += residual(i - 1, j);
  return Seed{centre * kNs, kRefinedSeedHalfWidth};
}

std::string searched_grid(const Ctx& c, const config::ArcDecl& a, const std::string& name, TableSet& t,
                          Memo& memo, const SearchedEntry& entry) {
  const size_t ni = t.index_1.size(), nj = t.index_2.size();
  Eigen::MatrixXd& T = t.tables[name] = Eigen::MatrixXd(ni, nj);
  const bool refined = t.prev_tables.count(name) > 0;
  for (size_t i = 0; i < ni; ++i) {
    for (size_t j = 0; j < nj; ++j) {
      const auto at = std::make_pair(t.index_1[i], t.index_2[j]);
      if (!memo.count(at)) {
        const EntryMeter meter(c);
        const std::optional<Seed> seed =
            refined ? std::optional<Seed>(refined_seed(t, name, T, i, j)) : grid_seed(T, t.index_1, t.index_2, i, j);
        auto res = entry(t.index_1[i] * kNs, t.index_2[j] * kNs, seed);
        if (!res.ok) return fmt::format("{} slews {} / {} ns: {}", name, t.index_1[i], t.index_2[j], res.reason);
        memo[at] = {{name, res.value / kNs}};
        meter.record(a, name, refined ? "refined" : "grid", t.index_1[i], t.index_2[j]);
        count_done(c, a.bench);
      }
      T(static_cast<Eigen::Index>(i), static_cast<Eigen::Index>(j)) = memo.at(at).at(name);
    }
  }
  return "";
}

std::string arc_name(const config::ArcDecl& a) {
  const std::string name = a.pin + "/" + a.related_pin + "/" + (a.timing_type.empty() ? a.bench : a.timing_type);
  // groups of one pin, related pin and type that differ by their when (SCE/CLK/setup_rising/D&!SCD)
  return a.when.empty() ? name : name + "/" + a.when;
}

MeasureFn take_measure(const Ctx& c, const std::string& in, const std::string& out,
                       Edge out_edge, double t_from, double t_stop) {
  const double vdd = c.vdd;
  const auto th = c.th;
  const std::string in_net = lower(in), out_net = lower(out);
  return [=](const spice::Vectors& v) {
    auto wo = wave(v, out_net);
    json j;
    if (!in_net.empty()) j["t_data"] = num_or_null(measure::input_mid(wave(v, in_net), out_edge, vdd, th, 0.0));
    auto to = measure::cross(wo, vdd * (out_edge == Edge::Rise ? th.output_rise : th.output_fall),
                             out_edge, t_from);
    j["t_out"] = num_or_null(to);
    j["q_end"] = measure::value_at(wo, t_stop);
    j["back"] = to ? json(measure::cross(wo, vdd * 0.5, measure::opposite(out_edge), *to).has_value())
                   : json(nullptr);
    auto oe = to ? measure::output_edge(wo, out_edge, vdd, th, t_from) : std::nullopt;
    j["s_out"] = oe ? json(oe->slew) : json(nullptr);
    return j;
  };
}

search::Request seeded_request(const Seed& seed, double far) {
  search::Request q = constraint_request(seed.centre + seed.half_width, seed.centre - seed.half_width, -4 * far, 4 * far);
  q.check_only = seed.check_only;
  return q;
}

search::Result seeded_bisect(const std::function<search::Probe(double)>& f, const search::Request& seeded,
                             const search::Request& whole) {
  search::Result r = search::bisect(f, seeded);
  if (r.ok || !r.unbracketed) return r;
  const int before = r.simulations;
  r = search::bisect(f, whole);
  r.simulations += before;
  return r;
}

search::Request pulse_request(double r, double wide, const std::optional<Seed>& seed) {
  search::Request q = constraint_request(wide, r, r, 4 * wide);
  q.fail_end_is_bound = true;
  if (!seed) return q;
  const double h = seed->half_width;
  if (seed->centre - h <= r) {
    // the bracket would reach below the bound: its fail end is the bound
    q.pass_x = std::min(std::max(seed->centre + h, r + 2 * h), 4 * wide);
    q.fail_x = r;
  } else {
    q.pass_x = std::min(seed->centre + h, 4 * wide);
    q.fail_x = seed->centre - h;
    q.fail_end_is_bound = false;
    q.fail_window_is_bound = true;
  }
  return q;
}

SearchedValue greatest_pulse(const std::vector<std::function<search::Probe(double)>>& cases,
                             const search::Request& q, const search::Request& whole,
                             const std::vector<std::string>& where) {
  if (cases.empty() || where.size() != cases.size())
    throw std::invalid_argument("greatest_pulse: one name a case, and at least one case");
  auto first = seeded_bisect(cases[0], q, whole);
  if (!first.ok) return {false, 0, where[0] + ": " + first.reason};
  double value = first.value;
  for (size_t k = 1; k < cases.size(); ++k) {
    const search::Probe at = cases[k](value);
    if (at.outcome == search::Outcome::Error) return {false, 0, where[k] + ": " + at.reason};
    if (at.outcome == search::Outcome::Pass) {
      const double beyond = value + q.probe_step;
      const search::Probe probe = cases[k](beyond);
      if (probe.outcome == search::Outcome::Error) return {false, 0, where[k] + ": " + probe.reason};
      if (probe.outcome != search::Outcome::Pass)
        return {false, 0, fmt::format("{}: not monotonic: passes at x={:.6g} and fails at x={:.6g}", where[k],
                                      value, beyond)};
      continue;
    }
    // fails at the value: its own narrowest pulse is greater; the value is its fail end, the pass
    // end a line seed's bracket beyond (widened by doubling where it fails), else the wide pulse
    search::Request qk = q;
    qk.fail_x = value;
    qk.pass_x = std::min(value + 2 * kGridSeedHalfWidth, q.window_hi);
    qk.fail_end_is_bound = false;
    qk.fail_window_is_bound = false;
    search::Request qw = qk;
    qw.pass_x = std::max(whole.pass_x, qk.pass_x);
    auto res = seeded_bisect(cases[k], qk, qw);
    if (!res.ok) return {false, 0, where[k] + ": " + res.reason};
    value = res.value;
  }
  return {true, value, ""};
}

Knee search_knee(const SearchedColumnEntry& entry, double ramp_per_slew, double lo, double w_lo, double hi,
                 int max_entries) {
  const double k = ramp_per_slew;
  if (!(k > 0) || !(hi > lo) || !(w_lo > k * lo))
    throw std::invalid_argument(fmt::format("knee search: slews {} to {} s, width {} s at the lower one, ramp {} a "
                                            "unit of slew: no knee between them",
                                            lo, hi, w_lo, k));
  // an entry is on its bound when the search returned the bound itself
  constexpr double kOnBound = 1e-15;
  Knee out;
  double a = lo, wa = w_lo, b = hi;
  std::optional<std::pair<double, double>> before;   // the entry above the bound before a
  bool halve = false;                                 // the last step left over half the excess
  for (int n = 0;; ++n) {
    if (wa - k * a <= kKneeTolerance) {
      out.ok = true;
      out.slew = a;
      out.width = wa;
      return out;
    }
    if (k * b - k * a <= kKneeTolerance) {
      out.ok = true;
      out.slew = b;
      out.width = k * b;
      return out;
    }
    if (n == max_entries)
      return {false, 0, 0,
              fmt::format("no knee within {} entries: {} ns is {:.2f} ps above its bound, {} ns on it", max_entries,
                          a / kNs, (wa - k * a) / kPs, b / kNs),
              out.entries};
    // aimed at half the tolerance above the bound: a step aimed at the bound itself lands on it
    // and leaves the bracket to halving
    const double aim = 0.5 * kKneeTolerance;
    double s = (wa - aim) / k;
    if (before) {
      const double g0 = before->second - k * before->first, g1 = wa - k * a;
      if (g0 > g1) s = a + (g1 - aim) * (a - before->first) / (g0 - g1);
    }
    if (halve || !(s > a && s < b)) s = 0.5 * (a + b);
    const SearchedValue r = entry(s, Seed{std::max(wa, k * s), kTableSeedHalfWidth});
    if (!r.ok) return {false, 0, 0, fmt::format("knee entry at {} ns: {}", s / kNs, r.reason), out.entries};
    out.entries.emplace_back(s, r.value);
    if (r.value - k * s <= kOnBound) {
      b = s;
    } else {
      halve = r.value - k * s > 0.5 * (wa - k * a);
      before = std::make_pair(a, wa);
      a = s;
      wa = r.value;
    }
  }
}

namespace {

// The knees of a measured pulse-width column (searched_column), as new indices with their entries.
std::string add_knees(const Ctx& c, const config::ArcDecl& a, const std::string& name, TableSet& t, Memo& memo,
                      const SearchedColumnEntry& entry) {
  const double k = rt(c, kNs) / kNs;
  const auto width = [&](double x) { return memo.at({x, 0.0}).at(name); };
  // an entry is on its bound when the search returned the bound itself
  const auto on_bound = [&](double x) { return std::abs(width(x) - k * x) < 1e-9; };
  const double tol = kKneeTolerance / kNs;
  bool added = false;
  for (size_t i = 0; i + 1 < t.index_1.size() && t.index_1.size() < t.max_points; ++i) {
    const double lo = t.index_1[i], hi = t.index_1[i + 1];
    if (!(width(lo) - k * lo > tol) || !on_bound(hi) || !(k * (hi - lo) > tol)) continue;
    const EntryMeter meter(c);
    const Knee knee = search_knee(entry, k, lo * kNs, width(lo) * kNs, hi * kNs);
    if (!knee.ok) return fmt::format("{} knee between {} and {} ns: {}", name, lo, hi, knee.reason);
    // the knee, and where the search ended on the bound, the greatest entry above it
    std::vector<std::pair<double, double>> adds;
    if (knee.width - k * knee.slew > 1e-15) {
      adds.emplace_back(knee.slew / kNs, knee.width / kNs);
    } else {
      std::optional<std::pair<double, double>> above;
      for (const auto& [slew, w] : knee.entries)
        if (w - k * slew > 1e-15 && (!above || slew > above->first)) above = std::make_pair(slew, w);
      if (above) adds.emplace_back(above->first / kNs, above->second / kNs);
      if (knee.slew / kNs < hi) adds.emplace_back(knee.slew / kNs, knee.width / kNs);
    }
    for (const auto& [x, w] : adds) {
      if (t.index_1.size() >= t.max_points) break;
      t.index_1.insert(std::upper_bound(t.index_1.begin(), t.index_1.end(), x), x);
      memo[{x, 0.0}] = {{name, w}};
      meter.record(a, name, t.prev_tables.count(name) ? "refined" : "grid", x, 0.0);
      count_done(c, a.bench);
      added = true;
    }
  }
  if (added) {
    Eigen::MatrixXd& vals = t.tables[name] = Eigen::MatrixXd(t.index_1.size(), 1);
    for (size_t i = 0; i < t.index_1.size(); ++i) vals(static_cast<Eigen::Index>(i), 0) = width(t.index_1[i]);
  }
  return "";
}

}  // namespace

std::string searched_column(const Ctx& c, const config::ArcDecl& a, const std::string& name, TableSet& t,
                            Memo& memo, const SearchedColumnEntry& entry) {
  const bool refined = t.prev_tables.count(name) > 0;
  Eigen::MatrixXd& vals = t.tables[name] = Eigen::MatrixXd(t.index_1.size(), 1);
  for (size_t i = 0; i < t.index_1.size(); ++i) {
    const auto at = std::make_pair(t.index_1[i], 0.0);
    if (!memo.count(at)) {
      const EntryMeter meter(c);
      std::optional<Seed> seed;
      if (refined) {
        seed = refined_seed(t, name, vals, i, 0);
        // between an entry off the ramp bound and one on it (a knee): the table bends onto the
        // bound there, so the greater of the entry below and this slew's own bound
        const auto I = [](size_t k) { return static_cast<Eigen::Index>(k); };
        const auto on_bound = [&](size_t k) {
          return std::abs(vals(I(k), 0) - rt(c, t.index_1[k] * kNs) / kNs) < 1e-9;
        };
        if (i >= 1 && i + 1 < t.index_1.size() && memo.count({t.index_1[i + 1], 0.0})) {
          vals(I(i + 1), 0) = memo.at({t.index_1[i + 1], 0.0}).at(name);
          if (on_bound(i + 1) && !on_bound(i - 1))
            seed = Seed{std::max(vals(I(i - 1), 0) * kNs, rt(c, t.index_1[i] * kNs)), kTableSeedHalfWidth};
        }
      } else if (i >= 2) {
        const double x0 = t.index_1[i - 2], x1 = t.index_1[i - 1];
        const double v0 = vals(static_cast<Eigen::Index>(i - 2), 0), v1 = vals(static_cast<Eigen::Index>(i - 1), 0);
        seed = Seed{(v1 + (v1 - v0) * (t.index_1[i] - x1) / (x1 - x0)) * kNs, kGridSeedHalfWidth};
      } else if (i == 1) {
        seed = Seed{vals(0, 0) * kNs, kGridSeedHalfWidth};
      }
      auto res = entry(t.index_1[i] * kNs, seed);
      if (!res.ok) return res.reason;
      memo[at] = {{name, res.value / kNs}};
      meter.record(a, name, refined ? "refined" : "grid", t.index_1[i], 0.0);
      count_done(c, a.bench);
    }
    vals(static_cast<Eigen::Index>(i), 0) = memo.at(at).at(name);
  }
  return add_knees(c, a, name, t, memo, entry);
}

search::Request constraint_request(double pass_x, double fail_x, double window_lo, double window_hi) {
  search::Request q;
  q.pass_x = pass_x;
  q.fail_x = fail_x;
  q.resolution = 1 * kPs;
  q.window_lo = window_lo;
  q.window_hi = window_hi;
  q.max_widen = 4;
  q.max_iterations = 40;
  q.probe_step = 5 * kPs;
  return q;
}

}  // namespace decor::bench
