#include "bench/capacitance.h"

#include <fmt/format.h>

namespace decor::bench {

using measure::Edge;
using nlohmann::json;

std::string capacitance_entry(const Ctx& c, const config::ArcDecl& a, double& c_rise, double& c_fall) {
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
    // data held low: the enable falls then rises, the stored value does not change
    first = Edge::Fall;
    t1 = kLead + r / 2;
    t2 = t1 + r / 2 + tail + r / 2;
    Pwl g(c.vdd);
    g.ramp(t1, 0.0, slew, c.th, c.vdd).ramp(t2, c.vdd, slew, c.th, c.vdd);
    p.sources.at(a.pin) = g;
  } else {
    // latch closed first, then the pin rises and falls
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
    // branch current is positive into the source's + terminal: the charge into the pin is minus
    // its integral, each edge over its own ramp
    j["q1"] = -measure::integral(wi, t1 - r / 2, t1 + r / 2);
    j["q2"] = -measure::integral(wi, t2 - r / 2, t2 + r / 2);
    j["vdd"] = vdd;
    return j;
  });
  if (!res.ok) return res.error;
  const double q1 = res.values["q1"].get<double>(), q2 = res.values["q2"].get<double>();
  // rise: +C*V into the pin; fall: -C*V
  c_rise = (first == Edge::Rise ? q1 : q2) / vdd;
  c_fall = -(first == Edge::Rise ? q2 : q1) / vdd;
  if (!(c_rise > 0) || !(c_fall > 0))
    return fmt::format("non-positive capacitance rise {} fall {} pF", c_rise / kPf, c_fall / kPf);
  return "";
}

bool capacitance(const Ctx& c, const config::ArcDecl& a, liberty::Pin& pin,
                 std::vector<ArcFailure>& failures) {
  double c_rise = 0, c_fall = 0;
  const std::string err = capacitance_entry(c, a, c_rise, c_fall);
  if (!err.empty()) {
    failures.push_back({arc_name(a), err});
    return false;
  }
  pin.rise_capacitance = c_rise / kPf;
  pin.fall_capacitance = c_fall / kPf;
  pin.capacitance = 0.5 * (c_rise / kPf + c_fall / kPf);
  count_done(c, a.bench);
  return true;
}

}  // namespace decor::bench
