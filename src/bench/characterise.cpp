#include "bench/characterise.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

#include "bench/deck.h"
#include "search/search.h"

namespace decor::bench {

using measure::Edge;
using nlohmann::json;

namespace {

constexpr double kNs = 1e-9;
constexpr double kPf = 1e-12;
constexpr double kPs = 1e-12;
// Criteria of architecture section 4.
constexpr double kPushout = 1.10;      // at most 10% pushout of the reference delay
constexpr double kGlitch = 0.10;       // no excursion above 10% of the swing
constexpr int kSettleRetries = 3;      // window doublings when the output has not settled
constexpr int kStepRetries = 3;        // reruns with a finer step when the output was faster
constexpr double kLead = 0.05 * kNs;   // time before the first ramp starts
// The maximum step is at most a fifth of the fastest measured edge (section 2.2). A rerun sets it to
// this share of that bound, so that a slightly faster edge on the finer rerun still meets it.
constexpr double kStepShare = 0.8;
// A constraint search after the first point of a table starts from a bracket of this half width
// around the neighbouring point's value (architecture section 7); an end that does not behave is
// widened by doubling as for any bracket (R3), so a jump between grid points is still followed.
constexpr double kSeedHalfWidth = 100 * kPs;

bool is_supply(const std::string& p) {
  return p == "VPWR" || p == "VPB" || p == "KAPWR" || p == "VPWRIN" || p == "LOWLVPWR";
}
bool is_ground(const std::string& p) { return p == "VGND" || p == "VNB" || p == "VSS"; }

struct Ctx {
  Runner& R;
  const CharSetup& S;
  double vdd;
  measure::Thresholds th;
  double aux;      // seconds
  double cload;    // farads
  std::vector<std::string> inputs, outputs;
  // The fastest output transition measured so far at this corner (seconds; 0: none yet): the first
  // pass's step of a constraint reference starts from it.
  double fastest_out = 0;
};

measure::Wave wave(const spice::Vectors& v, const std::string& net) {
  return measure::Wave{v.at("time"), v.at(net)};
}

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

// Every input constant at its level (0 unless given), every output at the constraint load.
Point base_point(const Ctx& c, const std::string& bench, const std::string& request,
                 const std::map<std::string, int>& levels = {}) {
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

json num_or_null(const std::optional<double>& v) { return v ? json(*v) : json(nullptr); }

// ---------------------------------------------------------------- delay and slew (7x7) benches

struct TwoEdgePlan {
  Point p;
  double t_in1 = 0, t_in2 = 0;      // 50% times of the measured input edges
  double t_from1 = 0, t_from2 = 0;  // where to look for the output edges
  double t_next1 = 0;               // start of the next event after edge 1
};

// Measures the output edges of a two-edge point: first edge, then second, each after its input.
MeasureFn two_edge_measure(const Ctx& c, const std::string& in, const std::string& out,
                           Edge in_first, Edge in_second, Edge out_first, const TwoEdgePlan& plan) {
  const double vdd = c.vdd;
  const auto th = c.th;
  const double t_stop = plan.p.t_stop;
  return [=](const spice::Vectors& v) {
    auto wi = wave(v, lower(in)), wo = wave(v, lower(out));
    json j;
    auto i1 = measure::input_mid(wi, in_first, vdd, th, 0.0);
    auto i2 = measure::input_mid(wi, in_second, vdd, th, plan.t_from2);
    auto o1 = measure::output_edge(wo, out_first, vdd, th, plan.t_from1);
    auto o2 = measure::output_edge(wo, measure::opposite(out_first), vdd, th, plan.t_from2);
    j["t_in1"] = num_or_null(i1);
    j["t_in2"] = num_or_null(i2);
    j["t_out1"] = o1 ? json(o1->t_mid) : json(nullptr);
    j["s_out1"] = o1 ? json(o1->slew) : json(nullptr);
    j["t_out2"] = o2 ? json(o2->t_mid) : json(nullptr);
    j["s_out2"] = o2 ? json(o2->slew) : json(nullptr);
    // Settled: the output is within 2% of its rail before the next event and at the end.
    const double first_rail = out_first == Edge::Rise ? vdd : 0.0;
    const double second_rail = vdd - first_rail;
    j["settled"] = std::abs(measure::value_at(wo, plan.t_next1) - first_rail) <= 0.02 * vdd &&
                   std::abs(measure::value_at(wo, t_stop) - second_rail) <= 0.02 * vdd;
    return j;
  };
}

struct Estimate {
  double settle = 0;   // seconds after the input ramp ends
  double out_slew = 0; // expected output slew, seconds (0: unknown)
};

// Runs a two-edge point with window and step checks: a window doubled while the output has not
// settled, a step made finer while the output edge was faster than five steps (section 2.2).
struct TwoEdgeOutcome {
  bool ok = false;
  std::string error;
  json values;
};

template <class PlanFn>
TwoEdgeOutcome run_two_edge(const Ctx& c, PlanFn make_plan, const std::string& in,
                            const std::string& out, Edge in_first, Edge in_second, Edge out_first,
                            double in_slew, Estimate est) {
  double settle = est.settle;
  double tmax = std::min(in_slew, est.out_slew > 0 ? est.out_slew : in_slew) / 5.0;
  for (int attempt = 0; attempt <= kSettleRetries + kStepRetries; ++attempt) {
    TwoEdgePlan plan = make_plan(settle, tmax);
    auto r = c.R.run(plan.p, two_edge_measure(c, in, out, in_first, in_second, out_first, plan));
    if (!r.ok) return {false, r.error, {}};
    const json& v = r.values;
    for (const char* k : {"t_in1", "t_in2", "t_out1", "s_out1", "t_out2", "s_out2"})
      if (v[k].is_null()) {
        if (!v["settled"].get<bool>()) break;
        return {false, fmt::format("no {} crossing", k), v};
      }
    if (!v["settled"].get<bool>()) {
      settle *= 2;
      continue;
    }
    const double smin = std::min(v["s_out1"].get<double>(), v["s_out2"].get<double>());
    if (tmax > smin / 5.0) {
      tmax = kStepShare * std::min(in_slew, smin) / 5.0;
      continue;
    }
    return {true, "", v};
  }
  return {false, "output did not settle or the step did not converge within the retry count", {}};
}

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

struct Grid {
  std::string template_name;
  std::vector<double> index_1, index_2;   // library units (ns, pF)
};

// The index values of a shipped table (indices only, never values).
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

liberty::Table make_table(const Grid& g, const Eigen::MatrixXd& v) {
  liberty::Table t;
  t.template_name = g.template_name;
  t.index_1 = g.index_1;
  t.index_2 = g.index_2;
  t.values = v;
  return t;
}

std::string arc_name(const config::ArcDecl& a, const std::string& table = "") {
  std::string s = a.pin + "/" + a.related_pin + "/" + (a.timing_type.empty() ? a.bench : a.timing_type);
  if (!table.empty()) s += "/" + table;
  return s;
}

// Delay tables of one arc: which input edge and how the point is laid out depend on the bench.
struct DelayTables {
  Eigen::MatrixXd d_rise, d_fall, s_rise, s_fall;
};

// D->Q style: the related input toggles with the side pins held; the output follows (unate).
TwoEdgePlan plan_delay(const Ctx& c, const config::ArcDecl& a, double slew, double load,
                       double settle, double tmax) {
  TwoEdgePlan plan;
  plan.p = base_point(c, "delay",
                      fmt::format("{} -> {} {} with {}; output edges 50%/20-80%", a.related_pin,
                                  a.pin, a.timing_sense, json(a.side).dump()),
                      a.side);
  const double r = rt(c, slew);
  plan.t_in1 = kLead + r / 2;
  plan.t_next1 = plan.t_in1 + r / 2 + settle;
  plan.t_in2 = plan.t_next1 + r / 2;
  plan.t_from1 = plan.t_in1 - r / 2;
  plan.t_from2 = plan.t_in2 - r / 2;
  Pwl w(0.0);
  w.ramp(plan.t_in1, c.vdd, slew, c.th, c.vdd).ramp(plan.t_in2, 0.0, slew, c.th, c.vdd);
  plan.p.sources.at(a.related_pin) = w;
  plan.p.loads[a.pin] = load;
  plan.p.t_stop = plan.t_in2 + r / 2 + settle;
  plan.p.t_max = tmax;
  return plan;
}

// GATE->Q style: the latch is closed, data changed, then the enable opens (slew indexed).
TwoEdgePlan plan_gate(const Ctx& c, const config::ArcDecl& a, double slew, double load,
                      double settle, double tmax) {
  TwoEdgePlan plan;
  plan.p = base_point(c, "gate_delay",
                      fmt::format("{} opens, {} written while closed; {} edges 50%/20-80%",
                                  a.related_pin, a.data, a.pin),
                      {{a.related_pin, 1}});
  const double r = rt(c, slew), ra = rt(c, c.aux);
  const double gap = 0.15 * kNs;
  Pwl g(c.vdd), d(0.0);
  // write 0 (at t = 0, open), close, set D = 1, open: Q rises.
  double t_close1 = kLead + ra / 2;
  double t_d1 = t_close1 + ra / 2 + gap + ra / 2;
  plan.t_in1 = t_d1 + ra / 2 + gap + r / 2;
  plan.t_from1 = plan.t_in1 - r / 2;
  plan.t_next1 = plan.t_in1 + r / 2 + settle;
  // close, set D = 0, open: Q falls.
  double t_close2 = plan.t_next1 + ra / 2;
  double t_d2 = t_close2 + ra / 2 + gap + ra / 2;
  plan.t_in2 = t_d2 + ra / 2 + gap + r / 2;
  plan.t_from2 = plan.t_in2 - r / 2;
  g.ramp(t_close1, 0.0, c.aux, c.th, c.vdd)
      .ramp(plan.t_in1, c.vdd, slew, c.th, c.vdd)
      .ramp(t_close2, 0.0, c.aux, c.th, c.vdd)
      .ramp(plan.t_in2, c.vdd, slew, c.th, c.vdd);
  d.ramp(t_d1, c.vdd, c.aux, c.th, c.vdd).ramp(t_d2, 0.0, c.aux, c.th, c.vdd);
  plan.p.sources.at(a.related_pin) = g;
  plan.p.sources.at(a.data) = d;
  plan.p.loads[a.pin] = load;
  plan.p.t_stop = plan.t_in2 + r / 2 + settle;
  plan.p.t_max = tmax;
  return plan;
}

// A 7x7 table set. The first edge measured is the related input's rise (both benches); for the
// gate bench the first output edge is a rise (data 1 written first).
bool delay_tables(Ctx& c, const config::ArcDecl& a, liberty::Pin& outpin,
                  std::vector<ArcFailure>& failures) {
  Grid g = shipped_grid(c.S, a, "cell_rise");
  const size_t ni = g.index_1.size(), nj = g.index_2.size();
  DelayTables T{Eigen::MatrixXd(ni, nj), Eigen::MatrixXd(ni, nj), Eigen::MatrixXd(ni, nj),
                Eigen::MatrixXd(ni, nj)};
  const bool gate = a.bench == "gate_delay";
  const Edge out_first = (!gate && a.timing_sense == "negative_unate") ? Edge::Fall : Edge::Rise;
  for (size_t j = 0; j < nj; ++j) {
    for (size_t i = 0; i < ni; ++i) {
      const double slew = g.index_1[i] * kNs, load = g.index_2[j] * kPf;
      // Estimate from the neighbour: the previous slew at this load, else the previous load.
      Estimate est;
      if (i > 0) {
        est.out_slew = std::min(T.s_rise(i - 1, j), T.s_fall(i - 1, j)) * kNs;
        est.settle = 3 * (std::max(T.d_rise(i - 1, j), T.d_fall(i - 1, j)) +
                          std::max(T.s_rise(i - 1, j), T.s_fall(i - 1, j))) * kNs;
      } else if (j > 0) {
        est.out_slew = std::min(T.s_rise(0, j - 1), T.s_fall(0, j - 1)) * kNs;
        const double ratio = g.index_2[j] / g.index_2[j - 1];
        est.settle = 3 * ratio *
                     (std::max(T.d_rise(0, j - 1), T.d_fall(0, j - 1)) +
                      std::max(T.s_rise(0, j - 1), T.s_fall(0, j - 1))) * kNs;
      } else {
        est.settle = 1.0 * kNs;
      }
      est.settle = std::max(est.settle, 0.3 * kNs);
      auto mk = [&](double settle, double tmax) {
        return gate ? plan_gate(c, a, slew, load, settle, tmax)
                    : plan_delay(c, a, slew, load, settle, tmax);
      };
      // The delay bench's related input rises then falls; the gate bench's enable opens twice.
      auto o = run_two_edge(c, mk, a.related_pin, a.pin, Edge::Rise, gate ? Edge::Rise : Edge::Fall,
                            out_first, slew, est);
      if (!o.ok) {
        failures.push_back({arc_name(a), fmt::format("slew {} ns load {} pF: {}", g.index_1[i],
                                                     g.index_2[j], o.error)});
        return false;
      }
      const json& v = o.values;
      const double d1 = (v["t_out1"].get<double>() - v["t_in1"].get<double>()) / kNs;
      const double d2 = (v["t_out2"].get<double>() - v["t_in2"].get<double>()) / kNs;
      const double s1 = v["s_out1"].get<double>() / kNs, s2 = v["s_out2"].get<double>() / kNs;
      const double fastest = std::min(s1, s2) * kNs;
      if (c.fastest_out == 0 || fastest < c.fastest_out) c.fastest_out = fastest;
      if (out_first == Edge::Rise) {
        T.d_rise(i, j) = d1; T.s_rise(i, j) = s1; T.d_fall(i, j) = d2; T.s_fall(i, j) = s2;
      } else {
        T.d_fall(i, j) = d1; T.s_fall(i, j) = s1; T.d_rise(i, j) = d2; T.s_rise(i, j) = s2;
      }
    }
  }
  liberty::TimingGroup tg;
  tg.related_pin = a.related_pin;
  tg.timing_type = a.timing_type;
  tg.timing_sense = a.timing_sense;
  tg.tables = {{"cell_fall", make_table(g, T.d_fall)},
               {"cell_rise", make_table(g, T.d_rise)},
               {"fall_transition", make_table(g, T.s_fall)},
               {"rise_transition", make_table(g, T.s_rise)}};
  outpin.timing.push_back(tg);
  return true;
}

// ---------------------------------------------------------------- constraints

// One constraint bench instance: the enable (related pin) closes at t_c; the data (constrained
// pin) changes by `edge` at t_c - x (setup) or t_c + x (hold).
struct ConstraintCase {
  Edge data_edge;
  double s_rel, s_con;   // seconds
};

struct RefDelay {
  bool ok = false;
  std::string error;
  double d = 0;          // data -> output delay with data far before the closing edge
  double q_slew = 0;
};

// The enable (related pin) closes at t_close; the data (constrained pin) leaves v_old at t_data.
void close_and_change(const Ctx& c, const config::ArcDecl& a, const ConstraintCase& k,
                      double t_close, double t_data, double v_old, Point& p) {
  Pwl g(c.vdd), d(v_old);
  g.ramp(t_close, 0.0, k.s_rel, c.th, c.vdd);
  d.ramp(t_data, c.vdd - v_old, k.s_con, c.th, c.vdd);
  p.sources.at(a.related_pin) = g;
  p.sources.at(a.pin) = d;
}

// Setup-style point: data at offset x before the closing edge (x > 0: before).
// Watched: the output reaches the new value within kPushout * reference and keeps it after close.
struct SetupPoint {
  Point p;
  double t_data = 0, t_close = 0;
};

SetupPoint plan_setup(const Ctx& c, const config::ArcDecl& a, const ConstraintCase& k, double x,
                      double d_ref, double q_slew, double tmax) {
  SetupPoint sp;
  const double rr = rt(c, k.s_rel), rc = rt(c, k.s_con);
  // The data ramp starts kLead after 0 at the earliest.
  sp.t_close = std::max(kLead + rc / 2 + x, kLead + rr / 2) + 0.1 * kNs;
  sp.t_data = sp.t_close - x;
  const double v_old = k.data_edge == Edge::Rise ? 0.0 : c.vdd;
  sp.p = base_point(c, "setup",
                    fmt::format("{} {} before {} closes; {} reaches it within {}x the reference "
                                "delay and keeps it",
                                a.pin, measure::edge_name(k.data_edge), a.related_pin, a.output,
                                kPushout),
                    {{a.related_pin, 1}, {a.pin, v_old > 0 ? 1 : 0}});
  close_and_change(c, a, k, sp.t_close, sp.t_data, v_old, sp.p);
  sp.p.t_stop = std::max(sp.t_data + kPushout * d_ref, sp.t_close + rr / 2) + 0.3 * kNs + 3 * q_slew;
  sp.p.t_max = tmax;
  return sp;
}

MeasureFn setup_measure(const Ctx& c, const config::ArcDecl& a, Edge out_edge, double t_from,
                        double t_stop) {
  const double vdd = c.vdd;
  const auto th = c.th;
  const std::string in = lower(a.pin), out = lower(a.output);
  return [=](const spice::Vectors& v) {
    auto wi = wave(v, in), wo = wave(v, out);
    json j;
    auto ti = measure::input_mid(wi, out_edge, vdd, th, 0.0);
    auto to = measure::cross(wo, vdd * (out_edge == Edge::Rise ? th.output_rise : th.output_fall),
                             out_edge, t_from);
    j["t_data"] = num_or_null(ti);
    j["t_out"] = num_or_null(to);
    j["q_end"] = measure::value_at(wo, t_stop);
    j["back"] = to ? json(measure::cross(wo, vdd * 0.5, measure::opposite(out_edge), *to).has_value())
                   : json(nullptr);
    auto oe = to ? measure::output_edge(wo, out_edge, vdd, th, t_from) : std::nullopt;
    j["s_out"] = oe ? json(oe->slew) : json(nullptr);
    return j;
  };
}

// The reference: data far before the close (mid-way through a long open phase).
RefDelay reference(const Ctx& c, const config::ArcDecl& a, const ConstraintCase& k) {
  RefDelay ref;
  const double far = rt(c, k.s_rel) / 2 + rt(c, k.s_con) / 2 + 2.0 * kNs;
  double tmax = std::min({k.s_rel, k.s_con, c.fastest_out > 0 ? c.fastest_out : c.aux}) / 5.0;
  for (int attempt = 0; attempt <= kStepRetries; ++attempt) {
    SetupPoint sp = plan_setup(c, a, k, far, 1.0 * kNs, 0.5 * kNs, tmax);
    sp.p.bench = "setup_reference";
    auto r = c.R.run(sp.p, setup_measure(c, a, k.data_edge, sp.t_data - rt(c, k.s_con) / 2, sp.p.t_stop));
    if (!r.ok) return {false, "reference: " + r.error};
    const json& v = r.values;
    if (v["t_out"].is_null() || v["t_data"].is_null() || v["s_out"].is_null())
      return {false, "reference: the output never took the data"};
    ref.d = v["t_out"].get<double>() - v["t_data"].get<double>();
    ref.q_slew = v["s_out"].get<double>();
    if (tmax > ref.q_slew / 5.0) {
      tmax = kStepShare * std::min({k.s_rel, k.s_con, ref.q_slew}) / 5.0;
      continue;
    }
    ref.ok = true;
    return ref;
  }
  return {false, "reference: step did not converge within the retry count"};
}

// Hold-style point: data changes at offset y after the closing edge (y > 0: after).
// Watched: the output keeps its old value with no glitch above 10% of the swing.
Point plan_hold(const Ctx& c, const config::ArcDecl& a, const ConstraintCase& k, double y,
                double d_ref, double q_slew, double tmax) {
  const double rr = rt(c, k.s_rel), rc = rt(c, k.s_con);
  const double t_close = std::max(kLead + rr / 2, kLead + rc / 2 - y) + 0.1 * kNs;
  const double t_data = t_close + y;
  const double v_old = k.data_edge == Edge::Rise ? 0.0 : c.vdd;
  Point p = base_point(c, "hold",
                       fmt::format("{} {} after {} closes; {} keeps its value, no glitch above {} "
                                   "of the swing",
                                   a.pin, measure::edge_name(k.data_edge), a.related_pin, a.output,
                                   kGlitch),
                       {{a.related_pin, 1}, {a.pin, v_old > 0 ? 1 : 0}});
  close_and_change(c, a, k, t_close, t_data, v_old, p);
  p.t_stop = std::max(t_data + rc / 2, t_close + rr / 2) + kPushout * d_ref + 0.3 * kNs + 3 * q_slew;
  p.t_max = tmax;
  return p;
}

MeasureFn hold_measure(const Ctx& c, const config::ArcDecl& a, double v_old, double t_stop) {
  const double vdd = c.vdd;
  const std::string out = lower(a.output);
  return [=](const spice::Vectors& v) {
    auto wo = wave(v, out);
    json j;
    j["excursion"] = measure::max_excursion(wo, v_old, wo.t.front(), std::min(t_stop, wo.t.back()));
    j["vdd"] = vdd;
    return j;
  };
}

struct ConstraintTables {
  Eigen::MatrixXd rise, fall;
};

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

// Setup or hold tables (3x3) of one arc.
bool constraint_tables(const Ctx& c, const config::ArcDecl& a, liberty::Pin& pin,
                       std::vector<ArcFailure>& failures) {
  Grid g = shipped_grid(c.S, a, "rise_constraint");
  // vio_3_3_1: variable_1 related_pin_transition, variable_2 constrained_pin_transition.
  const size_t ni = g.index_1.size(), nj = g.index_2.size();
  ConstraintTables T{Eigen::MatrixXd(ni, nj), Eigen::MatrixXd(ni, nj)};
  const bool setup = a.bench == "setup";
  for (Edge e : {Edge::Rise, Edge::Fall}) {
    for (size_t i = 0; i < ni; ++i) {
      for (size_t j = 0; j < nj; ++j) {
        ConstraintCase k{e, g.index_1[i] * kNs, g.index_2[j] * kNs};
        // The neighbour: the previous constrained slew in this row, else the row above's first.
        std::optional<double> seed;
        if (j > 0) seed = (e == Edge::Rise ? T.rise : T.fall)(i, j - 1) * kNs;
        else if (i > 0) seed = (e == Edge::Rise ? T.rise : T.fall)(i - 1, 0) * kNs;
        const std::string where = fmt::format("{} slews {} / {} ns", e == Edge::Rise ? "rise" : "fall",
                                              g.index_1[i], g.index_2[j]);
        RefDelay ref = reference(c, a, k);
        if (!ref.ok) {
          failures.push_back({arc_name(a), where + ": " + ref.error});
          return false;
        }
        const double tmax = std::min({k.s_rel, k.s_con, ref.q_slew}) / 5.0;
        const double rr = rt(c, k.s_rel), rc = rt(c, k.s_con);
        const double far = rr / 2 + rc / 2 + 2.0 * kNs;
        const double v_old = e == Edge::Rise ? 0.0 : c.vdd;
        std::function<search::Probe(double)> f;
        search::Request q;
        if (setup) {
          f = [&](double x) {
            SetupPoint sp = plan_setup(c, a, k, x, ref.d, ref.q_slew, tmax);
            auto r = c.R.run(sp.p, setup_measure(c, a, e, sp.t_data - rc / 2, sp.p.t_stop));
            if (!r.ok) return search::Probe{search::Outcome::Error, r.error};
            const json& v = r.values;
            if (v["t_data"].is_null()) return search::Probe{search::Outcome::Error, "no data crossing"};
            const double v_new = c.vdd - v_old;
            if (v["t_out"].is_null()) return search::Probe{search::Outcome::Fail, "output never took the data"};
            const double d = v["t_out"].get<double>() - v["t_data"].get<double>();
            if (d > kPushout * ref.d)
              return search::Probe{search::Outcome::Fail, fmt::format("pushout {:.3g}", d / ref.d)};
            if (v["back"].get<bool>() || std::abs(v["q_end"].get<double>() - v_new) > kGlitch * c.vdd)
              return search::Probe{search::Outcome::Fail, "output lost the value after the close"};
            return search::Probe{search::Outcome::Pass, ""};
          };
          q = constraint_request(far, -(rr / 2 + rc / 2 + 0.3 * kNs), -4 * far, 4 * far);
        } else {
          f = [&](double y) {
            Point p = plan_hold(c, a, k, y, ref.d, ref.q_slew, tmax);
            auto r = c.R.run(p, hold_measure(c, a, v_old, p.t_stop));
            if (!r.ok) return search::Probe{search::Outcome::Error, r.error};
            const double ex = r.values["excursion"].get<double>();
            if (ex > kGlitch * c.vdd)
              return search::Probe{search::Outcome::Fail, fmt::format("excursion {:.3g} V", ex)};
            return search::Probe{search::Outcome::Pass, ""};
          };
          q = constraint_request(rr / 2 + rc / 2 + 0.3 * kNs, -far, -4 * far, 4 * far);
        }
        // Both pass on the larger offset: the seeded bracket is the same for setup and hold.
        if (seed) q = constraint_request(*seed + kSeedHalfWidth, *seed - kSeedHalfWidth, -4 * far, 4 * far);
        auto res = search::bisect(f, q);
        if (!res.ok) {
          failures.push_back({arc_name(a), where + ": " + res.reason});
          return false;
        }
        (e == Edge::Rise ? T.rise : T.fall)(i, j) = res.value / kNs;
      }
    }
  }
  liberty::TimingGroup tg;
  tg.related_pin = a.related_pin;
  tg.timing_type = a.timing_type;
  tg.tables = {{"fall_constraint", make_table(g, T.fall)}, {"rise_constraint", make_table(g, T.rise)}};
  pin.timing.push_back(tg);
  return true;
}

// ---------------------------------------------------------------- pulse width

// High pulse of width w (50% to 50%) on the enable after the data was changed while closed.
struct PulsePoint {
  Point p;
  double t_rise = 0;
};

PulsePoint plan_pulse(const Ctx& c, const config::ArcDecl& a, Edge data_edge, double slew, double w,
                      double d_ref, double q_slew, double tmax) {
  PulsePoint pp;
  const double r = rt(c, slew), ra = rt(c, c.aux);
  const double gap = 0.15 * kNs;
  const double v_old = data_edge == Edge::Rise ? 0.0 : c.vdd;
  pp.p = base_point(c, "pulse",
                    fmt::format("{} high pulse after {} {} while closed; {} takes it within {}x the "
                                "wide-pulse delay and keeps it",
                                a.pin, a.data, measure::edge_name(data_edge), a.output, kPushout),
                    {{a.pin, 1}, {a.data, v_old > 0 ? 1 : 0}});
  Pwl g(c.vdd), d(v_old);
  const double t_close = kLead + ra / 2;
  const double t_d = t_close + ra / 2 + gap + ra / 2;
  pp.t_rise = t_d + ra / 2 + gap + r / 2;
  g.ramp(t_close, 0.0, c.aux, c.th, c.vdd)
      .ramp(pp.t_rise, c.vdd, slew, c.th, c.vdd)
      .ramp(pp.t_rise + w, 0.0, slew, c.th, c.vdd);
  d.ramp(t_d, c.vdd - v_old, c.aux, c.th, c.vdd);
  pp.p.sources.at(a.pin) = g;
  pp.p.sources.at(a.data) = d;
  pp.p.t_stop = std::max(pp.t_rise + kPushout * d_ref, pp.t_rise + w + r / 2) + 0.3 * kNs + 3 * q_slew;
  pp.p.t_max = tmax;
  return pp;
}

bool pulse_table(const Ctx& c, const config::ArcDecl& a, liberty::Pin& pin,
                 std::vector<ArcFailure>& failures) {
  Grid g = shipped_grid(c.S, a, "rise_constraint");
  Eigen::MatrixXd vals(g.index_1.size(), 1);
  for (size_t i = 0; i < g.index_1.size(); ++i) {
    const double slew = g.index_1[i] * kNs;
    const double r = rt(c, slew);
    std::vector<double> per_edge;
    for (Edge e : {Edge::Rise, Edge::Fall}) {
      const std::string where = fmt::format("{} data, slew {} ns", measure::edge_name(e), g.index_1[i]);
      // Reference: a wide pulse.
      const double wide = r + 2.0 * kNs;
      double tmax = std::min({slew, c.aux, c.fastest_out > 0 ? c.fastest_out : c.aux}) / 5.0;
      double d_ref = 0, q_slew = 0;
      bool ok = false;
      std::string err = "reference: step did not converge within the retry count";
      for (int attempt = 0; attempt <= kStepRetries; ++attempt) {
        PulsePoint pp = plan_pulse(c, a, e, slew, wide, 1.0 * kNs, 0.5 * kNs, tmax);
        pp.p.bench = "pulse_reference";
        config::ArcDecl watch = a;
        watch.pin = a.output;   // only the output's crossing is used; the data edge is not timed
        auto res = c.R.run(pp.p, setup_measure(c, watch, e, pp.t_rise - r / 2, pp.p.t_stop));
        if (!res.ok) { err = "reference: " + res.error; break; }
        const json& v = res.values;
        if (v["t_out"].is_null() || v["s_out"].is_null()) { err = "reference: the output never took the data"; break; }
        d_ref = v["t_out"].get<double>() - pp.t_rise;
        q_slew = v["s_out"].get<double>();
        if (tmax > q_slew / 5.0) { tmax = kStepShare * std::min({slew, c.aux, q_slew}) / 5.0; continue; }
        ok = true;
        break;
      }
      if (!ok) { failures.push_back({arc_name(a), where + ": " + err}); return false; }
      const double v_new = e == Edge::Rise ? c.vdd : 0.0;
      auto f = [&](double w) {
        PulsePoint pp = plan_pulse(c, a, e, slew, w, d_ref, q_slew, tmax);
        config::ArcDecl watch = a;
        watch.pin = a.output;   // only the output's crossing is used; the data edge is not timed
        auto res = c.R.run(pp.p, setup_measure(c, watch, e, pp.t_rise - r / 2, pp.p.t_stop));
        if (!res.ok) return search::Probe{search::Outcome::Error, res.error};
        const json& v = res.values;
        if (v["t_out"].is_null()) return search::Probe{search::Outcome::Fail, "output never took the data"};
        const double d = v["t_out"].get<double>() - pp.t_rise;
        if (d > kPushout * d_ref) return search::Probe{search::Outcome::Fail, "pushout"};
        if (v["back"].get<bool>() || std::abs(v["q_end"].get<double>() - v_new) > kGlitch * c.vdd)
          return search::Probe{search::Outcome::Fail, "output did not keep the value"};
        return search::Probe{search::Outcome::Pass, ""};
      };
      // No full-swing pulse is narrower than its ramp (R3): that is the fail end, and the value
      // where it passes.
      search::Request q = constraint_request(wide, r, r, 4 * wide);
      q.fail_end_is_bound = true;
      auto res = search::bisect(f, q);
      if (!res.ok) { failures.push_back({arc_name(a), where + ": " + res.reason}); return false; }
      per_edge.push_back(res.value);
    }
    vals(i, 0) = pulse_width_value(per_edge) / kNs;
  }
  liberty::TimingGroup tg;
  tg.related_pin = a.related_pin;
  tg.timing_type = a.timing_type;
  tg.related_output_pin = a.output;
  tg.tables = {{a.level == "low" ? "fall_constraint" : "rise_constraint", make_table(g, vals)}};
  pin.timing.push_back(tg);
  return true;
}

// ---------------------------------------------------------------- capacitance

bool capacitance(const Ctx& c, const config::ArcDecl& a, liberty::Pin& pin,
                 std::vector<ArcFailure>& failures) {
  const double slew = c.S.decl.cap_slew_ns * kNs;
  const double r = rt(c, slew), ra = rt(c, c.aux);
  const std::string enable = c.S.decl.storage.count("enable") ? c.S.decl.storage.at("enable") : "";
  const bool is_enable = a.pin == enable;
  const double tail = 0.8 * kNs;
  Point p = base_point(c, "capacitance",
                       fmt::format("charge of {}'s source over a ramp of {} ns, over the swing",
                                   a.pin, c.S.decl.cap_slew_ns),
                       {{enable, 1}});
  double t1, t2;
  Edge first;
  if (is_enable) {
    // Data held low: the enable falls then rises; the stored value does not change.
    first = Edge::Fall;
    t1 = kLead + r / 2;
    t2 = t1 + r / 2 + tail + r / 2;
    Pwl g(c.vdd);
    g.ramp(t1, 0.0, slew, c.th, c.vdd).ramp(t2, c.vdd, slew, c.th, c.vdd);
    p.sources.at(a.pin) = g;
  } else {
    // The latch is closed first, then the pin rises and falls.
    first = Edge::Rise;
    const double t_close = kLead + ra / 2;
    Pwl g(c.vdd), d(0.0);
    g.ramp(t_close, 0.0, c.aux, c.th, c.vdd);
    t1 = t_close + ra / 2 + 0.2 * kNs + r / 2;
    t2 = t1 + r / 2 + tail + r / 2;
    d.ramp(t1, c.vdd, slew, c.th, c.vdd).ramp(t2, 0.0, slew, c.th, c.vdd);
    if (!enable.empty()) p.sources.at(enable) = g;
    p.sources.at(a.pin) = d;
  }
  p.t_stop = t2 + r / 2 + tail;
  p.t_max = slew / 10.0;
  const std::string branch = "v" + lower(a.pin) + "#branch";
  const double vdd = c.vdd;
  auto res = c.R.run(p, [=](const spice::Vectors& v) {
    measure::Wave wi{v.at("time"), v.at(branch)};
    json j;
    // The source's branch current is positive into its + terminal: charge delivered to the pin on
    // a rise is minus its integral. Each edge is integrated over its ramp (architecture section 4).
    j["q1"] = -measure::integral(wi, t1 - r / 2, t1 + r / 2);
    j["q2"] = -measure::integral(wi, t2 - r / 2, t2 + r / 2);
    j["vdd"] = vdd;
    return j;
  });
  if (!res.ok) {
    failures.push_back({arc_name(a), res.error});
    return false;
  }
  const double q1 = res.values["q1"].get<double>(), q2 = res.values["q2"].get<double>();
  // Rise: charge into the pin is +C*V; fall: -C*V.
  const double c_rise = (first == Edge::Rise ? q1 : q2) / vdd / kPf;
  const double c_fall = -(first == Edge::Rise ? q2 : q1) / vdd / kPf;
  if (!(c_rise > 0) || !(c_fall > 0)) {
    failures.push_back({arc_name(a), fmt::format("non-positive capacitance rise {} fall {} pF", c_rise, c_fall)});
    return false;
  }
  pin.rise_capacitance = c_rise;
  pin.fall_capacitance = c_fall;
  pin.capacitance = 0.5 * (c_rise + c_fall);
  return true;
}

}  // namespace

double pulse_width_value(const std::vector<double>& per_data_edge) {
  if (per_data_edge.empty()) throw std::invalid_argument("pulse width: no data edge was searched");
  double worst = per_data_edge.front();
  for (double v : per_data_edge) {
    if (!std::isfinite(v)) throw std::invalid_argument("pulse width: a non-finite value");
    worst = std::max(worst, v);
  }
  return worst;
}

measure::Thresholds thresholds(const kit::HeaderFacts& h) {
  measure::Thresholds t;
  t.input_rise = h.input_threshold_pct_rise / 100;
  t.input_fall = h.input_threshold_pct_fall / 100;
  t.output_rise = h.output_threshold_pct_rise / 100;
  t.output_fall = h.output_threshold_pct_fall / 100;
  t.slew_lower_rise = h.slew_lower_threshold_pct_rise / 100;
  t.slew_upper_rise = h.slew_upper_threshold_pct_rise / 100;
  t.slew_lower_fall = h.slew_lower_threshold_pct_fall / 100;
  t.slew_upper_fall = h.slew_upper_threshold_pct_fall / 100;
  t.slew_derate = h.slew_derate_from_library;
  return t;
}

std::vector<std::string> criteria_text() {
  return {
      "Delay: 50% of the input to 50% of the output; slew: 20% to 80% times slew_derate_from_library.",
      "Inputs are straight rail-to-rail ramps of slew / (0.8 - 0.2), the header's driver waveform.",
      "Setup (latch, against the closing edge): the output takes the new value within 1.10x its",
      "  delay with the data far before the close (10% pushout) and keeps it after the close.",
      "Hold: the output keeps its old value with no glitch above 10% of the swing.",
      "min_pulse_width: the narrowest full-swing pulse after which the cell stores and propagates",
      "  with at most 10% pushout; no full-swing pulse is narrower than its ramp (slew / 0.6), and",
      "  where that bound passes it is the value.",
      "Constraints are searched by bisection to 1 ps, brackets checked at both ends and widened by",
      "  doubling at most 4 times, with a probe 5 ps to the passing side (monotonicity).",
      "Capacitance: charge delivered by the pin's source during its ramp, over the swing; rise and fall.",
  };
}

std::string cell_deck(const std::string& template_text, const config::CellDecl& decl,
                      const std::vector<std::string>& ports, const std::string& corner,
                      const std::string& process, double vdd, double temp,
                      const std::string& option_set) {
  std::string supplies, sources, loads, saves;
  std::set<std::string> declared;
  for (const auto& p : decl.pins) declared.insert(p.name);
  for (const auto& port : ports) {
    if (is_supply(port)) {
      supplies += fmt::format("V{0} {0} 0 {1}\n", port, vdd);
    } else if (is_ground(port)) {
      supplies += fmt::format("V{0} {0} 0 0\n", port);
    } else if (!declared.count(port)) {
      throw std::runtime_error(decl.file + ": the netlist's port " + port + " is not declared");
    }
  }
  for (const auto& p : decl.pins) {
    if (std::find(ports.begin(), ports.end(), p.name) == ports.end())
      throw std::runtime_error(decl.file + ": pin " + p.name + " is not a port of the netlist");
    if (p.direction == "input") {
      sources += fmt::format("V{0} {0} 0 PWL(0 0 1 0)\n", p.name);
      saves += fmt::format(" v({}) i(V{})", p.name, p.name);
    } else {
      loads += fmt::format("C{0} {0} 0 1e-15\n", p.name);
      saves += fmt::format(" v({})", p.name);
    }
  }
  std::string port_list;
  for (const auto& port : ports) port_list += (port_list.empty() ? "" : " ") + port;
  auto trim = [](std::string s) { while (!s.empty() && s.back() == '\n') s.pop_back(); return s; };
  return render(template_text,
                {{"bench_set", "benches"},
                 {"cell", decl.name},
                 {"corner", corner},
                 {"process", process},
                 {"temp", fmt::format("{}", temp)},
                 {"options", option_text(option_set)},
                 {"supplies", trim(supplies)},
                 {"sources", trim(sources)},
                 {"ports", port_list},
                 {"loads", trim(loads)},
                 {"saves", saves}},
                "templates/cell_tran.sp");
}

CharResult characterise(Runner& runner, const CharSetup& s) {
  CharResult out;
  Ctx c{runner, s, s.vdd, s.th, s.decl.aux_slew_ns * kNs, s.decl.constraint_load_pf * kPf, {}, {}};
  for (const auto& p : s.decl.pins) (p.direction == "input" ? c.inputs : c.outputs).push_back(p.name);
  liberty::Cell& cell = out.cell;
  cell.name = s.decl.name;
  cell.area = s.area;
  cell.footprint = s.decl.footprint;
  if (s.shipped_cell)
    for (const auto* pg : s.shipped_cell->children("pg_pin"))
      cell.pg_pins.push_back({pg->name(), pg->value("pg_type"), pg->value("voltage_name"),
                              pg->value("related_bias_pin"), pg->value("physical_connection")});
  if (s.decl.kind == "latch") {
    liberty::Latch l;
    l.data_in = s.decl.storage.at("data_in");
    l.enable = s.decl.storage.at("enable");
    cell.latch = l;
  }
  for (const auto& p : s.decl.pins) {
    liberty::Pin lp;
    lp.name = p.name;
    lp.direction = p.direction;
    lp.clock = p.clock;
    lp.function = p.function;
    cell.pins.push_back(lp);
  }
  auto pin_of = [&](const std::string& n) -> liberty::Pin& {
    for (auto& p : cell.pins)
      if (p.name == n) return p;
    throw std::runtime_error("no pin " + n);
  };
  double max_slew = 0, max_load = 0;
  for (const auto& a : s.decl.arcs) {
    try {
      if (a.bench == "delay" || a.bench == "gate_delay") {
        delay_tables(c, a, pin_of(a.pin), out.failures);
        Grid g = shipped_grid(s, a, "cell_rise");
        max_slew = std::max(max_slew, g.index_1.back());
        max_load = std::max(max_load, g.index_2.back());
      } else if (a.bench == "setup" || a.bench == "hold") {
        constraint_tables(c, a, pin_of(a.pin), out.failures);
      } else if (a.bench == "pulse_width") {
        pulse_table(c, a, pin_of(a.pin), out.failures);
      } else if (a.bench == "capacitance") {
        capacitance(c, a, pin_of(a.pin), out.failures);
      }
    } catch (const RestartNeeded&) {
      throw;
    } catch (const std::exception& e) {
      out.failures.push_back({arc_name(a), e.what()});
    }
  }
  for (auto& p : cell.pins) {
    if (p.direction == "input") p.max_transition = max_slew;
    else p.max_capacitance = max_load;
  }
  out.notes = criteria_text();
  out.notes.push_back(fmt::format("Constraint and pulse-width benches load the watched output with {} pF;",
                                  s.decl.constraint_load_pf));
  out.notes.push_back(fmt::format("  edges no table indexes have a slew of {} ns.", s.decl.aux_slew_ns));
  return out;
}

}  // namespace decor::bench
