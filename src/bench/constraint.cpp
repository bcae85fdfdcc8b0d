#include "bench/constraint.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <functional>

namespace decor::bench {

using measure::Edge;
using nlohmann::json;

namespace {

struct ConstraintCase {
  Edge data_edge;
  double s_rel, s_con;   // seconds
};

// enable (related pin) closes at t_close; data (constrained pin) leaves v_old at t_data
void close_and_change(const Ctx& c, const config::ArcDecl& a, const ConstraintCase& k,
                      double t_close, double t_data, double v_old, Point& p) {
  Pwl g(c.vdd), d(v_old);
  g.ramp(t_close, 0.0, k.s_rel, c.th, c.vdd);
  d.ramp(t_data, c.vdd - v_old, k.s_con, c.th, c.vdd);
  p.sources.at(a.related_pin) = g;
  p.sources.at(a.pin) = d;
}

// setup point: data x before the closing edge (x > 0: before)
struct SetupPoint {
  Point p;
  double t_data = 0, t_close = 0;
};

SetupPoint plan_setup(const Ctx& c, const config::ArcDecl& a, const ConstraintCase& k, double x,
                      double d_ref, double q_slew, double tmax) {
  SetupPoint sp;
  const double rr = rt(c, k.s_rel), rc = rt(c, k.s_con);
  // data ramp starts kLead after 0 at the earliest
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

// reference: data far before the close, mid-way through a long open phase
Reference setup_reference(const Ctx& c, const config::ArcDecl& a, const ConstraintCase& k) {
  const double rc = rt(c, k.s_con);
  const double far = rt(c, k.s_rel) / 2 + rc / 2 + 2.0 * kNs;
  return run_reference(c, std::min(k.s_rel, k.s_con), [&](double tmax) {
    SetupPoint sp = plan_setup(c, a, k, far, 1.0 * kNs, 0.5 * kNs, tmax);
    sp.p.bench = "setup_reference";
    MeasureFn m = take_measure(c, a.pin, a.output, k.data_edge, sp.t_data - rc / 2, sp.p.t_stop);
    return ReferencePlan{sp.p, m, std::nullopt};
  });
}

// hold point: data y after the closing edge (y > 0: after)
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

}  // namespace

SearchedValue constraint_entry(const Ctx& c, const config::ArcDecl& a, Edge e, double s_rel,
                                 double s_con, std::optional<Seed> seed) {
  const ConstraintCase k{e, s_rel, s_con};
  const bool setup = a.bench == "setup";
  Reference ref = setup_reference(c, a, k);
  if (!ref.ok) return {false, 0, ref.error};
  const double tmax = std::min({k.s_rel, k.s_con, ref.q_slew}) / 5.0;
  const double rr = rt(c, k.s_rel), rc = rt(c, k.s_con);
  const double far = rr / 2 + rc / 2 + 2.0 * kNs;
  const double v_old = e == Edge::Rise ? 0.0 : c.vdd;
  std::function<search::Probe(double)> f;
  search::Request q;
  if (setup) {
    f = [&](double x) {
      SetupPoint sp = plan_setup(c, a, k, x, ref.d, ref.q_slew, tmax);
      auto r = c.R.run(sp.p, take_measure(c, a.pin, a.output, e, sp.t_data - rc / 2, sp.p.t_stop));
      if (!r.ok) return search::Probe{search::Outcome::Error, r.error};
      const json& v = r.values;
      if (v["t_data"].is_null()) return search::Probe{search::Outcome::Error, "no data crossing"};
      const double v_new = c.vdd - v_old;
      if (v["t_out"].is_null()) return search::Probe{search::Outcome::Fail, "output never took the data"};
      const double d = v["t_out"].get<double>() - v["t_data"].get<double>();
      if (d > kPushout * ref.d)
        return search::Probe{search::Outcome::Fail, fmt::format("pushout {:.3g}", d / ref.d), kPushout - d / ref.d};
      if (v["back"].get<bool>() || std::abs(v["q_end"].get<double>() - v_new) > kGlitch * c.vdd)
        return search::Probe{search::Outcome::Fail, "output lost the value after the close"};
      return search::Probe{search::Outcome::Pass, "", kPushout - d / ref.d};
    };
    q = constraint_request(far, -(rr / 2 + rc / 2 + 0.3 * kNs), -4 * far, 4 * far);
  } else {
    f = [&](double y) {
      Point p = plan_hold(c, a, k, y, ref.d, ref.q_slew, tmax);
      auto r = c.R.run(p, hold_measure(c, a, v_old, p.t_stop));
      if (!r.ok) return search::Probe{search::Outcome::Error, r.error};
      const double ex = r.values["excursion"].get<double>();
      if (ex > kGlitch * c.vdd)
        return search::Probe{search::Outcome::Fail, fmt::format("excursion {:.3g} V", ex), kGlitch * c.vdd - ex};
      return search::Probe{search::Outcome::Pass, "", kGlitch * c.vdd - ex};
    };
    q = constraint_request(rr / 2 + rc / 2 + 0.3 * kNs, -far, -4 * far, 4 * far);
  }
  // setup and hold both pass on the larger offset, so one seeded bracket serves both
  // a seeded search starts again from q where its ends still misbehave after their doublings
  auto res = seed ? seeded_bisect(f, seeded_request(*seed, far), q) : search::bisect(f, q);
  if (!res.ok) return {false, 0, res.reason};
  return {true, res.value, "", res.checked};
}

std::string constraint_table_name(Edge e) { return std::string(measure::edge_name(e)) + "_constraint"; }

std::string constraint_grid(const Ctx& c, const config::ArcDecl& a, Edge e, TableSet& t, Memo& memo) {
  return searched_grid(c, a, constraint_table_name(e), t, memo, [&](double s_rel, double s_con, std::optional<Seed> seed) {
    return constraint_entry(c, a, e, s_rel, s_con, seed);
  });
}

}  // namespace decor::bench
