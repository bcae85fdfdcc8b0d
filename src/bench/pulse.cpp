#include "bench/pulse.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <stdexcept>

namespace decor::bench {

using measure::Edge;
using nlohmann::json;

namespace {

// high pulse of width w (50% to 50%) on the enable after the data changed while closed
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

}  // namespace

SearchedValue pulse_entry(const Ctx& c, const config::ArcDecl& a, double slew, std::optional<Seed> seed) {
  const double r = rt(c, slew);
  const double wide = r + 2.0 * kNs;   // the reference's pulse
  std::vector<std::function<search::Probe(double)>> cases;
  std::vector<std::string> where;
  for (Edge e : {Edge::Rise, Edge::Fall}) {
    where.push_back(fmt::format("{} data, slew {} ns", measure::edge_name(e), slew / kNs));
    Reference ref = run_reference(c, std::min(slew, c.aux), [&](double tmax) {
      PulsePoint pp = plan_pulse(c, a, e, slew, wide, 1.0 * kNs, 0.5 * kNs, tmax);
      pp.p.bench = "pulse_reference";
      MeasureFn m = take_measure(c, "", a.output, e, pp.t_rise - r / 2, pp.p.t_stop);
      return ReferencePlan{pp.p, m, pp.t_rise};
    });
    if (!ref.ok) return {false, 0, where.back() + ": " + ref.error};
    const double v_new = e == Edge::Rise ? c.vdd : 0.0;
    cases.push_back([&c, &a, e, slew, r, ref, v_new](double w) {
      PulsePoint pp = plan_pulse(c, a, e, slew, w, ref.d, ref.q_slew, ref.tmax);
      auto res = c.R.run(pp.p, take_measure(c, "", a.output, e, pp.t_rise - r / 2, pp.p.t_stop));
      if (!res.ok) return search::Probe{search::Outcome::Error, res.error};
      const json& v = res.values;
      if (v["t_out"].is_null()) return search::Probe{search::Outcome::Fail, "output never took the data"};
      const double d = v["t_out"].get<double>() - pp.t_rise;
      if (d > kPushout * ref.d) return search::Probe{search::Outcome::Fail, "pushout", kPushout - d / ref.d};
      if (v["back"].get<bool>() || std::abs(v["q_end"].get<double>() - v_new) > kGlitch * c.vdd)
        return search::Probe{search::Outcome::Fail, "output did not keep the value"};
      return search::Probe{search::Outcome::Pass, "", kPushout - d / ref.d};
    });
  }
  // no full-swing pulse is narrower than its ramp: that is the fail end's bound, and the value
  // where it passes
  return greatest_pulse(cases, pulse_request(r, wide, seed), pulse_request(r, wide, std::nullopt), where);
}

std::string pulse_table_name(const config::ArcDecl& a) {
  return a.level == "low" ? "fall_constraint" : "rise_constraint";
}

std::string pulse_grid(const Ctx& c, const config::ArcDecl& a, TableSet& t, Memo& memo) {
  return searched_column(c, a, pulse_table_name(a), t, memo, [&](double slew, std::optional<Seed> seed) { return pulse_entry(c, a, slew, seed); });
}

}  // namespace decor::bench
