#include "bench/gating.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <functional>

namespace decor::bench {

using measure::Edge;
using nlohmann::json;

namespace {

constexpr double kGap = 0.15 * kNs;   // between events that no table indexes

// The reference: the enable held high from the start (the node holds 1), the clock rising at
// s_rel. Its state depends on s_rel alone.
struct RefPlan {
  Point p;
  double t_clk = 0;
};

RefPlan plan_reference(const Ctx& c, const config::ArcDecl& a, double s_rel, double tmax) {
  RefPlan rp;
  const double rr = rt(c, s_rel);
  auto levels = a.side;
  levels[a.pin] = 1;
  rp.p = base_point(c, "gating_reference",
                    fmt::format("{} held high, {} rises; {} rises (whole pulse reference)", a.pin, a.related_pin,
                                a.output),
                    levels);
  rp.t_clk = kLead + rr / 2 + 0.1 * kNs;
  Pwl k(0.0);
  k.ramp(rp.t_clk, c.vdd, s_rel, c.th, c.vdd);
  rp.p.sources.at(a.related_pin) = k;
  rp.p.t_stop = rp.t_clk + rr / 2 + 1.5 * kNs;
  rp.p.t_max = tmax;
  return rp;
}

Reference gating_reference(const Ctx& c, const config::ArcDecl& a, double s_rel) {
  const double rr = rt(c, s_rel);
  return run_reference(c, s_rel, [&](double tmax) {
    RefPlan rp = plan_reference(c, a, s_rel, tmax);
    return ReferencePlan{rp.p, take_measure(c, "", a.output, Edge::Rise, rp.t_clk - rr / 2, rp.p.t_stop),
                         rp.t_clk};
  });
}

// Setup (hold = false: x > 0 is the enable's 50% before the clock's) or hold (x > 0: after).
struct GatingPoint {
  Point p;
  double t_clk = 0, t_data = 0;
};

GatingPoint plan_gating(const Ctx& c, const config::ArcDecl& a, Edge e, bool hold, double s_rel, double s_con,
                        double x, const Reference& ref, double tmax) {
  GatingPoint gp;
  const double rr = rt(c, s_rel), rc = rt(c, s_con);
  const double v_old = e == Edge::Rise ? 0.0 : c.vdd;
  const double before = hold ? -x : x;   // enable's 50% before the clock's
  gp.t_clk = std::max(kLead + rc / 2 + before, kLead + rr / 2) + 0.1 * kNs;
  gp.t_data = gp.t_clk - before;
  auto levels = a.side;
  levels[a.pin] = v_old > 0 ? 1 : 0;
  const bool whole = hold ? e == Edge::Fall : e == Edge::Rise;
  const std::string rule = whole ? fmt::format("{} a whole pulse within {}x the reference", a.output, kPushout)
                                 : fmt::format("{} no pulse above {} of the swing", a.output, kGlitch);
  gp.p = base_point(c, hold ? "gating_hold" : "gating_setup",
                    fmt::format("{} {} {} {} rises; {}", a.pin, measure::edge_name(e), hold ? "after" : "before",
                                a.related_pin, rule),
                    levels);
  Pwl k(0.0), d(v_old);
  k.ramp(gp.t_clk, c.vdd, s_rel, c.th, c.vdd);
  d.ramp(gp.t_data, c.vdd - v_old, s_con, c.th, c.vdd);
  gp.p.sources.at(a.related_pin) = k;
  gp.p.sources.at(a.pin) = d;
  gp.p.t_stop = std::max(gp.t_clk + rr / 2, gp.t_data + rc / 2) + kPushout * ref.d + 0.3 * kNs + 3 * ref.q_slew;
  gp.p.t_max = tmax;
  return gp;
}

MeasureFn gclk_measure(const Ctx& c, const config::ArcDecl& a, double t_from, double t_stop) {
  const double vdd = c.vdd;
  const auto th = c.th;
  const std::string clk = lower(a.related_pin), out = lower(a.output);
  return [=](const spice::Vectors& v) {
    return gclk_json(gclk_seen(wave(v, clk), wave(v, out), t_from, t_stop, vdd, th));
  };
}

}  // namespace

GclkSeen gclk_seen(const measure::Wave& clk, const measure::Wave& out, double t_from, double t_stop,
                   double vdd, const measure::Thresholds& th) {
  GclkSeen g;
  // the stop time as the simulator reached it
  if (!out.t.empty()) t_stop = std::min(t_stop, out.t.back());
  g.t_clk = measure::input_mid(clk, Edge::Rise, vdd, th, t_from);
  g.t_out = measure::cross(out, vdd * th.output_rise, Edge::Rise, t_from);
  if (g.t_out && *g.t_out > t_stop) g.t_out.reset();
  if (g.t_out) {
    auto back = measure::cross(out, vdd * th.output_fall, Edge::Fall, *g.t_out);
    g.back = back && *back <= t_stop;
    auto oe = measure::output_edge(out, Edge::Rise, vdd, th, t_from);
    if (oe) g.s_out = oe->slew;
  }
  g.end = measure::value_at(out, t_stop);
  g.excursion = measure::max_excursion(out, 0.0, t_from, t_stop);
  return g;
}

json gclk_json(const GclkSeen& g) {
  return {{"t_clk", num_or_null(g.t_clk)}, {"t_out", num_or_null(g.t_out)}, {"back", g.back},
          {"end", g.end},                 {"excursion", g.excursion},      {"s_out", num_or_null(g.s_out)}};
}

GclkSeen gclk_from_json(const json& j) {
  auto opt = [&](const char* k) { return j.at(k).is_null() ? std::nullopt : std::optional<double>(j.at(k).get<double>()); };
  GclkSeen g;
  g.t_clk = opt("t_clk");
  g.t_out = opt("t_out");
  g.back = j.at("back").get<bool>();
  g.end = j.at("end").get<double>();
  g.excursion = j.at("excursion").get<double>();
  g.s_out = opt("s_out");
  return g;
}

search::Probe judge_whole_pulse(const GclkSeen& g, double d_ref, double vdd) {
  using search::Outcome;
  if (!g.t_clk) return {Outcome::Error, "no clock edge in the window"};
  if (!g.t_out) return {Outcome::Fail, "no pulse"};
  const double d = *g.t_out - *g.t_clk;
  if (d > kPushout * d_ref) return {Outcome::Fail, fmt::format("pushout {:.3g}", d / d_ref), kPushout - d / d_ref};
  if (g.back) return {Outcome::Fail, "runt: fell back through 50%"};
  if (g.end < (1 - kGlitch) * vdd) return {Outcome::Fail, fmt::format("ends at {:.3g} V", g.end)};
  return {Outcome::Pass, "", kPushout - d / d_ref};
}

search::Probe judge_no_pulse(const GclkSeen& g, double vdd) {
  using search::Outcome;
  if (g.excursion > kGlitch * vdd)
    return {Outcome::Fail, fmt::format("pulse or runt of {:.3g} V", g.excursion), kGlitch * vdd - g.excursion};
  return {Outcome::Pass, "", kGlitch * vdd - g.excursion};
}

namespace {

struct Prepared {
  Reference ref;
  double tmax = 0;
};

Prepared prepare(const Ctx& c, const config::ArcDecl& a, double s_rel, double s_con) {
  Prepared pr;
  pr.ref = gating_reference(c, a, s_rel);
  pr.tmax = std::min({s_rel, s_con, pr.ref.q_slew}) / 5.0;
  return pr;
}

search::Probe probe_at(const Ctx& c, const config::ArcDecl& a, Edge e, bool hold, double s_rel, double s_con,
                       double x, const Prepared& pr) {
  const double rr = rt(c, s_rel);
  GatingPoint gp = plan_gating(c, a, e, hold, s_rel, s_con, x, pr.ref, pr.tmax);
  auto r = c.R.run(gp.p, gclk_measure(c, a, gp.t_clk - rr / 2, gp.p.t_stop));
  if (!r.ok) return {search::Outcome::Error, r.error};
  const GclkSeen g = gclk_from_json(r.values);
  // setup: a rising enable gives the pulse; hold: the old enable (high before a fall) keeps it
  const bool whole = hold ? e == Edge::Fall : e == Edge::Rise;
  return whole ? judge_whole_pulse(g, pr.ref.d, c.vdd) : judge_no_pulse(g, c.vdd);
}

}  // namespace

search::Probe gating_probe(const Ctx& c, const config::ArcDecl& a, Edge e, double s_rel, double s_con, double x) {
  const Prepared pr = prepare(c, a, s_rel, s_con);
  if (!pr.ref.ok) return {search::Outcome::Error, pr.ref.error};
  return probe_at(c, a, e, a.bench == "clock_gate_hold", s_rel, s_con, x, pr);
}

SearchedValue gating_entry(const Ctx& c, const config::ArcDecl& a, Edge e, double s_rel, double s_con,
                           std::optional<Seed> seed) {
  const bool hold = a.bench == "clock_gate_hold";
  const Prepared pr = prepare(c, a, s_rel, s_con);
  if (!pr.ref.ok) return {false, 0, pr.ref.error};
  const double rr = rt(c, s_rel), rc = rt(c, s_con);
  const double far = rr / 2 + rc / 2 + 2.0 * kNs;
  // both pass on the larger offset: setup with the enable early, hold with it late
  auto f = [&](double x) { return probe_at(c, a, e, hold, s_rel, s_con, x, pr); };
  search::Request q = constraint_request(far, -(rr / 2 + rc / 2 + 0.3 * kNs), -4 * far, 4 * far);
  // a seeded search starts again from q where its ends still misbehave after their doublings
  auto res = seed ? seeded_bisect(f, seeded_request(*seed, far), q) : search::bisect(f, q);
  if (!res.ok) return {false, 0, res.reason};
  return {true, res.value, "", res.checked};
}

namespace {

// Narrowest clock pulses. High: the enable held high, a high clock pulse of width w must give a
// whole out pulse that ends low. Low: the clock high with the node holding the old enable, the
// enable changed, a low clock pulse of width w; the node must take the new enable: out rises as
// a whole pulse after the clock's rise (new 1) or stays low (new 0).
struct PulsePlan {
  Point p;
  double t_from = 0;    // where the watched window starts
  double t_rise = 0;    // the clock's 50% rising time that ends a low pulse or starts a high one
};

PulsePlan plan_clock_pulse(const Ctx& c, const config::ArcDecl& a, bool high, Edge data_edge, double slew,
                           double w, double d_ref, double q_slew, double tmax) {
  PulsePlan pp;
  const double r = rt(c, slew), ra = rt(c, c.aux);
  Pwl k(0.0);
  auto levels = a.side;
  if (high) {
    levels[a.data] = 1;
    pp.p = base_point(c, "gating_pulse",
                      fmt::format("{} high pulse with {} high; {} a whole pulse within {}x the wide-pulse delay, "
                                  "low after",
                                  a.pin, a.data, a.output, kPushout),
                      levels);
    pp.t_rise = kLead + r / 2 + 0.1 * kNs;
    k.ramp(pp.t_rise, c.vdd, slew, c.th, c.vdd).ramp(pp.t_rise + w, 0.0, slew, c.th, c.vdd);
    pp.t_from = pp.t_rise - r / 2;
    pp.p.t_stop = std::max(pp.t_rise + kPushout * d_ref, pp.t_rise + w + r / 2) + 0.3 * kNs + 3 * q_slew;
  } else {
    const double v_old = data_edge == Edge::Rise ? 0.0 : c.vdd;
    levels[a.data] = v_old > 0 ? 1 : 0;
    pp.p = base_point(c, "gating_pulse",
                      fmt::format("{} low pulse after {} {} while {} is high; {} {}", a.pin, a.data,
                                  measure::edge_name(data_edge), a.pin, a.output,
                                  data_edge == Edge::Rise
                                      ? fmt::format("a whole pulse within {}x the wide-pulse delay", kPushout)
                                      : fmt::format("below {0} of the swing by the end of {1}'s rise, no rise "
                                                    "through {0} after {1} falls, low at the end",
                                                    kGlitch, a.pin)),
                      levels);
    Pwl d(v_old);
    const double t_up = kLead + ra / 2;                       // clock rises: the node holds the old enable
    const double t_d = t_up + ra / 2 + kGap + ra / 2;         // the enable changes while the clock is high
    const double t_down = t_d + ra / 2 + kGap + r / 2;        // the low pulse
    pp.t_rise = t_down + w;
    k.ramp(t_up, c.vdd, c.aux, c.th, c.vdd)
        .ramp(t_down, 0.0, slew, c.th, c.vdd)
        .ramp(pp.t_rise, c.vdd, slew, c.th, c.vdd);
    d.ramp(t_d, c.vdd - v_old, c.aux, c.th, c.vdd);
    pp.p.sources.at(a.data) = d;
    pp.t_from = t_down;
    pp.p.t_stop = pp.t_rise + r / 2 + kPushout * d_ref + 0.3 * kNs + 3 * q_slew;
  }
  pp.p.sources.at(a.pin) = k;
  pp.p.t_max = tmax;
  return pp;
}

// out after a low pulse that writes 0: no rise through 10% of the swing after the clock falls, out
// at the end of the clock's rising ramp (t_ramp_end), and low at the end
MeasureFn low_zero_measure(const Ctx& c, const config::ArcDecl& a, double t_from, double t_ramp_end, double t_stop) {
  const double vdd = c.vdd;
  const std::string out = lower(a.output);
  return [=](const spice::Vectors& v) {
    auto wo = wave(v, out);
    json j;
    const auto up = measure::cross(wo, kGlitch * vdd, Edge::Rise, t_from);
    j["rise_10"] = num_or_null(up && *up <= t_stop ? up : std::nullopt);
    j["at_ramp_end"] = measure::value_at(wo, t_ramp_end);
    j["end"] = measure::value_at(wo, t_stop);
    return j;
  };
}

}  // namespace

SearchedValue gating_pulse_entry(const Ctx& c, const config::ArcDecl& a, bool high, double slew,
                                 std::optional<Seed> seed) {
  const double r = rt(c, slew);
  const double wide = r + 2.0 * kNs;
  const std::vector<Edge> cases = high ? std::vector<Edge>{Edge::Rise} : std::vector<Edge>{Edge::Rise, Edge::Fall};
  // reference: a wide pulse that gives a whole out pulse (a rising enable for the low pulse)
  Reference ref = run_reference(c, std::min(slew, c.aux), [&](double tmax) {
    PulsePlan pp = plan_clock_pulse(c, a, high, Edge::Rise, slew, wide, 1.0 * kNs, 0.5 * kNs, tmax);
    pp.p.bench = "gating_pulse_reference";
    const double t_from = high ? pp.t_from : pp.t_rise - r / 2;
    return ReferencePlan{pp.p, take_measure(c, "", a.output, Edge::Rise, t_from, pp.p.t_stop), pp.t_rise};
  });
  const std::string which = high ? "high" : "low";
  if (!ref.ok) return {false, 0, fmt::format("{} pulse, slew {} ns: {}", which, slew / kNs, ref.error)};
  std::vector<std::function<search::Probe(double)>> probes;
  std::vector<std::string> where;
  for (Edge e : cases) {
    where.push_back(fmt::format("{} pulse, {} {}, slew {} ns", which, a.data, measure::edge_name(e), slew / kNs));
    probes.push_back([&c, &a, high, e, slew, r, ref](double w) {
      PulsePlan pp = plan_clock_pulse(c, a, high, e, slew, w, ref.d, ref.q_slew, ref.tmax);
      if (!high && e == Edge::Fall) {
        auto res = c.R.run(pp.p, low_zero_measure(c, a, pp.t_from, pp.t_rise + r / 2, pp.p.t_stop));
        if (!res.ok) return search::Probe{search::Outcome::Error, res.error};
        if (!res.values["rise_10"].is_null()) return search::Probe{search::Outcome::Fail, "out rose again"};
        // near the knee out is still falling from the high phase when the clock rises again, and
        // can climb back without a rising crossing of 10%
        if (res.values["at_ramp_end"].get<double>() >= kGlitch * c.vdd)
          return search::Probe{search::Outcome::Fail, "out not below 10% of the swing as the clock's rise ends"};
        if (res.values["end"].get<double>() > kGlitch * c.vdd)
          return search::Probe{search::Outcome::Fail, "out did not end low"};
        return search::Probe{search::Outcome::Pass, ""};
      }
      const double t_from = high ? pp.t_from : pp.t_rise - r / 2;
      auto res = c.R.run(pp.p, gclk_measure(c, a, t_from, pp.p.t_stop));
      if (!res.ok) return search::Probe{search::Outcome::Error, res.error};
      GclkSeen g = gclk_from_json(res.values);
      if (high) {
        // the pulse ends inside the window: out must reach the rail, then end low
        if (!g.t_clk) return search::Probe{search::Outcome::Error, "no clock edge in the window"};
        if (!g.t_out) return search::Probe{search::Outcome::Fail, "no pulse"};
        if (*g.t_out - *g.t_clk > kPushout * ref.d)
          return search::Probe{search::Outcome::Fail, "pushout", kPushout - (*g.t_out - *g.t_clk) / ref.d};
        if (g.excursion < (1 - kGlitch) * c.vdd) return search::Probe{search::Outcome::Fail, "runt"};
        if (g.end > kGlitch * c.vdd) return search::Probe{search::Outcome::Fail, "out did not end low"};
        return search::Probe{search::Outcome::Pass, "", kPushout - (*g.t_out - *g.t_clk) / ref.d};
      }
      return judge_whole_pulse(g, ref.d, c.vdd);
    });
  }
  // no full-swing pulse is narrower than its ramp: the fail end's bound, and the value where it passes
  return greatest_pulse(probes, pulse_request(r, wide, seed), pulse_request(r, wide, std::nullopt), where);
}


std::string gating_grid(const Ctx& c, const config::ArcDecl& a, const std::string& table, TableSet& t, Memo& memo) {
  if (a.bench == "clock_gate_pulse") {
    const bool high = table == "rise_constraint";
    return searched_column(c, a, table, t, memo, [&](double slew, std::optional<Seed> seed) { return gating_pulse_entry(c, a, high, slew, seed); });
  }
  const Edge e = table == "rise_constraint" ? Edge::Rise : Edge::Fall;
  return searched_grid(c, a, table, t, memo, [&](double s_rel, double s_con, std::optional<Seed> seed) {
    return gating_entry(c, a, e, s_rel, s_con, seed);
  });
}

}  // namespace decor::bench
