#include "bench/unseen.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <random>
#include <set>

#include "bench/constraint.h"
#include "bench/delay.h"
#include "bench/flop.h"
#include "bench/gating.h"
#include "bench/pulse.h"
#include "table/table.h"

namespace decor::bench {

using measure::Edge;

namespace {

constexpr double kDelayPct = 5.0;
constexpr double kDelayAbsNs = 0.002;
constexpr double kConstraintAbsNs = 0.008;

bool is_delay(const config::ArcDecl& a) { return a.bench == "delay" || a.bench == "gate_delay"; }
bool is_pulse(const config::ArcDecl& a) {
  return a.bench == "pulse_width" || a.bench == "clock_gate_pulse" || a.bench == "flop_pulse";
}

table::Table as_table(const TableSet& t, const std::string& name) {
  const Eigen::MatrixXd& m = t.tables.at(name);
  if (t.index_2.empty()) {
    std::vector<double> v(static_cast<size_t>(m.rows()));
    for (Eigen::Index i = 0; i < m.rows(); ++i) v[static_cast<size_t>(i)] = m(i, 0);
    return table::Table(t.index_1, v);
  }
  return table::Table(t.index_1, t.index_2, m);
}

// entry at (x1, x2) for every table of the set: no hint from the grid; a constraint search
// starts from the table's value. With `check`, a setup or hold table is first checked against its
// aim: runs at the table's value plus and minus the aim; where they bracket the threshold the
// table's name goes to `checked` and its value is not searched further; where they do not, the
// threshold lies outside the aim, and the name goes to `missed`: the value searched from there
// can come back on the aim itself (within the 1 ps resolution), where rounding would decide.
std::string fresh_entry(const Ctx& c, const config::ArcDecl& a, const TableSet& t, double x1, double x2,
                        bool check, double aim, std::map<std::string, double>& out, std::set<std::string>& checked,
                        std::set<std::string>& missed) {
  auto seed_of = [&](const std::string& name) {
    const double v = table::lookup(as_table(t, name), x1, x2) * kNs;
    return check ? Seed{v, aim * kConstraintAbsNs * kNs, true} : Seed{v, kTableSeedHalfWidth};
  };
  // a pulse width is searched, from a bracket around the table's value
  auto pulse_seed = [&](const std::string& name) {
    return Seed{table::lookup(as_table(t, name), x1, x2) * kNs, kTableSeedHalfWidth};
  };
  if (a.bench == "flop_delay") {
    FlopDelay e;
    const std::string err = flop_delay_entry(c, a, x1 * kNs, x2 * kPf, FlopDelayHint{}, e);
    if (err.empty()) out = flop_delay_values(e);
    return err;
  }
  if (a.bench == "flop_setup" || a.bench == "flop_hold") {
    for (const auto& [name, m] : t.tables) {
      const Edge e = name == constraint_table_name(Edge::Rise) ? Edge::Rise : Edge::Fall;
      // bracket centred on the table's own value; its ends are checked like any other
      auto r = flop_constraint_entry(c, a, e, x1 * kNs, x2 * kNs, seed_of(name));
      if (!r.ok) return r.reason;
      if (r.checked) {
        checked.insert(name);
      } else {
        out[name] = r.value / kNs;
        if (check) missed.insert(name);
      }
    }
    return "";
  }
  if (a.bench == "flop_pulse") {
    for (const auto& [name, m] : t.tables) {
      auto r = flop_pulse_entry(c, a, name == "rise_constraint", x1 * kNs, pulse_seed(name));
      if (!r.ok) return r.reason;
      out[name] = r.value / kNs;
    }
    return "";
  }
  if (is_delay(a)) {
    DelayEntry e;
    const std::string err = delay_entry(c, a, x1 * kNs, x2 * kPf, DelayHint{}, e);
    if (err.empty()) out = delay_values(e);
    return err;
  }
  const bool latch = a.bench == "setup" || a.bench == "hold";
  if (latch || a.bench == "clock_gate_setup" || a.bench == "clock_gate_hold") {
    for (const auto& [name, m] : t.tables) {
      const Edge e = name == constraint_table_name(Edge::Rise) ? Edge::Rise : Edge::Fall;
      // bracket centred on the table's own value; its ends are checked like any other
      auto r = latch ? constraint_entry(c, a, e, x1 * kNs, x2 * kNs, seed_of(name))
                     : gating_entry(c, a, e, x1 * kNs, x2 * kNs, seed_of(name));
      if (!r.ok) return r.reason;
      if (r.checked) {
        checked.insert(name);
      } else {
        out[name] = r.value / kNs;
        if (check) missed.insert(name);
      }
    }
    return "";
  }
  if (a.bench == "clock_gate_pulse") {
    for (const auto& [name, m] : t.tables) {
      auto r = gating_pulse_entry(c, a, name == "rise_constraint", x1 * kNs, pulse_seed(name));
      if (!r.ok) return r.reason;
      out[name] = r.value / kNs;
    }
    return "";
  }
  if (a.bench == "pulse_width") {
    auto r = pulse_entry(c, a, x1 * kNs, pulse_seed(pulse_table_name(a)));
    if (!r.ok) return r.reason;
    out[pulse_table_name(a)] = r.value / kNs;
    return "";
  }
  return "no unseen-point check for bench " + a.bench;
}


// interval of `index` holding x (x strictly inside the grid)
size_t interval_of(const std::vector<double>& index, double x) {
  size_t i = 0;
  while (i + 2 < index.size() && x >= index[i + 1]) ++i;
  return i;
}

}  // namespace

bool UnseenCheck::pass() const {
  if (!error.empty()) return false;
  for (const auto& t : tables)
    if (!t.pass) return false;
  return true;
}

bool UnseenCheck::pass_aim() const {
  if (!error.empty()) return false;
  for (const auto& t : tables)
    if (!t.pass_aim) return false;
  return true;
}

std::string table_class(const config::ArcDecl& a, const std::string& table) {
  if (table == "cell_rise" || table == "cell_fall") return "delay";
  if (table == "rise_transition" || table == "fall_transition") return "slew";
  if (is_pulse(a)) return "min_pulse_width";
  if (a.bench == "clock_gate_setup" || a.bench == "flop_setup") return "setup";
  if (a.bench == "clock_gate_hold" || a.bench == "flop_hold") return "hold";
  if (a.bench == "setup") return a.timing_type.rfind("recovery", 0) == 0 ? "recovery" : "setup";
  if (a.bench == "hold") return a.timing_type.rfind("removal", 0) == 0 ? "removal" : "hold";
  return a.bench;
}

table::Points refinement_points(const config::ArcDecl& a, const TableSet& t, bool kit_grid) {
  if (t.index_2.empty() || !(is_delay(a) || a.bench == "flop_delay"))
    return table::cell_and_edge_midpoints(t.index_1, t.index_2);
  auto mids = [&](const std::vector<double>& index) {
    return kit_grid ? table::picked_midpoints(index) : table::interval_midpoints(index);
  };
  return table::crossed_and_edge_points(mids(t.index_1), mids(t.index_2), t.index_1, t.index_2);
}

table::Points held_out_points(const TableSet& t) { return table::held_out_points(t.index_1, t.index_2); }

std::vector<std::pair<double, double>> random_points(const TableSet& t, int n, std::mt19937& rng) {
  std::vector<std::pair<double, double>> out;
  std::uniform_real_distribution<double> u1(t.index_1.front(), t.index_1.back());
  for (int k = 0; k < n; ++k) {
    const double x1 = u1(rng);
    double x2 = 0;
    if (!t.index_2.empty()) x2 = std::uniform_real_distribution<double>(t.index_2.front(), t.index_2.back())(rng);
    out.emplace_back(x1, x2);
  }
  return out;
}

UnseenCheck check_points(const Ctx& c, const config::ArcDecl& a, const TableSet& t, const table::Points& points,
                         Memo& memo, bool check, double aim) {
  UnseenCheck out;
  for (const auto& [name, m] : t.tables) {
    UnseenTable u;
    u.table = name;
    u.cls = table_class(a, name);
    u.pct = (u.cls == "delay" || u.cls == "slew") ? kDelayPct : 0.0;
    u.abs_ns = (u.cls == "delay" || u.cls == "slew") ? kDelayAbsNs : kConstraintAbsNs;
    u.aim = aim;
    u.grid.push_back(t.index_1.size());
    if (!t.index_2.empty()) u.grid.push_back(t.index_2.size());
    out.tables.push_back(u);
  }
  for (const auto& [x1, x2] : points) {
    const auto at = std::make_pair(x1, x2);
    std::set<std::string> checked, missed;
    std::map<std::string, double> fresh;
    if (!memo.count(at)) {
      const EntryMeter meter(c);
      const std::string err = fresh_entry(c, a, t, x1, x2, check, aim, fresh, checked, missed);
      if (!err.empty()) {
        out.error = fmt::format("unseen point {} / {}: {}", x1, x2, err);
        return out;
      }
      std::string names;
      for (const auto& [name, m] : t.tables) names += (names.empty() ? "" : ",") + name;
      meter.record(a, names, "check", x1, x2, !checked.empty());
      // only whole entries serve as grid entries later
      if (checked.empty()) memo[at] = fresh;
    }
    const auto& v = memo.count(at) ? memo.at(at) : fresh;
    for (auto& u : out.tables) {
      UnseenPoint p;
      p.x1 = x1;
      p.x2 = t.index_2.empty() ? 0.0 : x2;
      p.table = table::lookup(as_table(t, u.table), x1, x2);
      if (checked.count(u.table)) {
        // within the aim by the bracket; no simulated value to report
        p.checked = true;
        p.simulated = p.table;
        p.within = true;
        p.within_aim = true;
        ++u.checked;
        u.points.push_back(p);
        continue;
      }
      p = judge_point(x1, p.x2, p.table, v.at(u.table), u.pct, u.abs_ns, aim, missed.count(u.table) > 0);
      u.worst = std::max(u.worst, std::abs(p.table - p.simulated));
      u.pass = u.pass && p.within;
      u.pass_aim = u.pass_aim && p.within_aim;
      u.points.push_back(p);
    }
  }
  return out;
}

UnseenPoint judge_point(double x1, double x2, double table, double simulated, double pct, double abs_ns,
                        double aim, bool bracket_missed) {
  UnseenPoint p;
  p.x1 = x1;
  p.x2 = x2;
  p.table = table;
  p.simulated = simulated;
  auto inside = [&](double f) {
    return pct > 0 ? table::within(table, simulated, f * pct, f * abs_ns)
                   : table::within_abs(table, simulated, f * abs_ns);
  };
  p.within_aim = !bracket_missed && inside(aim);
  p.within = aim >= 1.0 ? p.within_aim : inside(1.0);
  return p;
}

RoundOutcome round_outcome(const Ctx& c, const config::ArcDecl& a, const TableSet& t, const UnseenCheck& check,
                           size_t max_points, TableSet& refined) {
  if (check.pass_aim()) return RoundOutcome::Done;
  if (refine_grid(c, a, t, check, max_points, refined)) return RoundOutcome::Grow;
  return check.pass() ? RoundOutcome::Done : RoundOutcome::LeftOut;
}

bool refine_grid(const Ctx& c, const config::ArcDecl& a, const TableSet& t, const UnseenCheck& check,
                 size_t max_points, TableSet& refined) {
  // candidate index points with the error of the miss that asks for them, worst first
  struct Add {
    double error;
    int axis;
    double x;
  };
  std::vector<Add> adds;
  auto on_grid = [](const std::vector<double>& index, double x) {
    return std::find(index.begin(), index.end(), x) != index.end();
  };
  for (const auto& u : check.tables) {
    for (const auto& p : u.points) {
      if (p.within_aim) continue;
      const double err = std::max(std::abs(p.table - p.simulated), u.aim * u.abs_ns);
      const size_t i = interval_of(t.index_1, p.x1);
      if (t.index_2.empty()) {
        const double lo = t.index_1[i], hi = t.index_1[i + 1];
        adds.push_back({err, 1, 0.5 * (lo + hi)});
        continue;
      }
      // a point on a grid line of one axis is the middle of an edge along the other
      const bool line_1 = on_grid(t.index_1, p.x1), line_2 = on_grid(t.index_2, p.x2);
      if (!line_1) adds.push_back({err, 1, 0.5 * (t.index_1[i] + t.index_1[i + 1])});
      if (!line_2) {
        const size_t j = interval_of(t.index_2, p.x2);
        adds.push_back({err, 2, 0.5 * (t.index_2[j] + t.index_2[j + 1])});
      }
    }
  }
  std::stable_sort(adds.begin(), adds.end(), [](const Add& x, const Add& y) { return x.error > y.error; });
  refined = t;
  for (const auto& add : adds) {
    std::vector<double>& index = add.axis == 1 ? refined.index_1 : refined.index_2;
    if (index.size() >= max_points || on_grid(index, add.x)) continue;
    index.insert(std::upper_bound(index.begin(), index.end(), add.x), add.x);
  }
  refined.tables.clear();
  return refined.index_1.size() != t.index_1.size() || refined.index_2.size() != t.index_2.size();
}

nlohmann::json unseen_json(const UnseenTable& u, const std::string& cell, const std::string& pin,
                           const std::string& related_pin, const std::string& timing_type) {
  nlohmann::json j;
  j["cell"] = cell;
  j["pin"] = pin;
  j["related_pin"] = related_pin;
  j["timing_type"] = timing_type;
  j["table"] = u.table;
  j["class"] = u.cls;
  j["bound"] = {{"pct", u.pct}, {"abs_ns", u.abs_ns}};
  j["aim"] = u.aim;
  j["grid"] = u.grid;
  j["points"] = nlohmann::json::array();
  for (const auto& p : u.points) {
    if (p.checked)
      j["points"].push_back({{"x1", p.x1}, {"x2", p.x2}, {"table", p.table}, {"checked", true},
                             {"bracket_ns", u.aim * u.abs_ns}, {"within", p.within}});
    else
      j["points"].push_back({{"x1", p.x1}, {"x2", p.x2}, {"table", p.table}, {"simulated", p.simulated},
                             {"error", p.table - p.simulated}, {"within", p.within}});
  }
  j["worst"] = u.worst;
  j["pass"] = u.pass;
  return j;
}

}  // namespace decor::bench
