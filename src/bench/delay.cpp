#include "bench/delay.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>

namespace decor::bench {

using measure::Edge;
using nlohmann::json;

namespace {

constexpr int kSettleRetries = 3;   // window doublings while the output has not settled

struct TwoEdgePlan {
  Point p;
  double t_in1 = 0, t_in2 = 0;      // 50% times of the measured input edges
  double t_from1 = 0, t_from2 = 0;  // where to look for the output edges
  double t_next1 = 0;               // start of the next event after edge 1
};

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
    // settled: within 2% of the rail before the next event and at the end
    const double first_rail = out_first == Edge::Rise ? vdd : 0.0;
    const double second_rail = vdd - first_rail;
    j["settled"] = std::abs(measure::value_at(wo, plan.t_next1) - first_rail) <= 0.02 * vdd &&
                   std::abs(measure::value_at(wo, t_stop) - second_rail) <= 0.02 * vdd;
    return j;
  };
}

// delay: the related input rises then falls with the side pins held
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

// gate_delay: write 0 open, close, D = 1, open (Q rises); close, D = 0, open (Q falls)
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
  double t_close1 = kLead + ra / 2;
  double t_d1 = t_close1 + ra / 2 + gap + ra / 2;
  plan.t_in1 = t_d1 + ra / 2 + gap + r / 2;
  plan.t_from1 = plan.t_in1 - r / 2;
  plan.t_next1 = plan.t_in1 + r / 2 + settle;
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

std::string one_state_entry(const Ctx& c, const config::ArcDecl& a, double slew, double load,
                            const DelayHint& hint, DelayEntry& out) {
  const bool gate = a.bench == "gate_delay";
  // first output edge: a rise, except a negative-unate delay arc
  const Edge out_first = (!gate && a.timing_sense == "negative_unate") ? Edge::Fall : Edge::Rise;
  const Edge in_second = gate ? Edge::Rise : Edge::Fall;
  double settle = std::max(hint.settle, 0.3 * kNs);
  double tmax = std::min(slew, hint.out_slew > 0 ? hint.out_slew : slew) / 5.0;
  // window doubled while the output has not settled; step made finer while an output edge was
  // faster than five steps
  for (int attempt = 0; attempt <= kSettleRetries + kStepRetries; ++attempt) {
    TwoEdgePlan plan = gate ? plan_gate(c, a, slew, load, settle, tmax)
                            : plan_delay(c, a, slew, load, settle, tmax);
    auto r = c.R.run(plan.p, two_edge_measure(c, a.related_pin, a.pin, Edge::Rise, in_second,
                                              out_first, plan));
    if (!r.ok) return r.error;
    const json& v = r.values;
    bool missing = false;
    for (const char* k : {"t_in1", "t_in2", "t_out1", "s_out1", "t_out2", "s_out2"})
      if (v[k].is_null()) {
        if (v["settled"].get<bool>()) return fmt::format("no {} crossing", k);
        missing = true;
        break;
      }
    if (missing || !v["settled"].get<bool>()) {
      settle *= 2;
      continue;
    }
    const double smin = std::min(v["s_out1"].get<double>(), v["s_out2"].get<double>());
    if (tmax > smin / 5.0) {
      tmax = kStepShare * std::min(slew, smin) / 5.0;
      continue;
    }
    const double d1 = v["t_out1"].get<double>() - v["t_in1"].get<double>();
    const double d2 = v["t_out2"].get<double>() - v["t_in2"].get<double>();
    const double s1 = v["s_out1"].get<double>(), s2 = v["s_out2"].get<double>();
    if (out_first == Edge::Rise) out = {d1, d2, s1, s2};
    else out = {d2, d1, s2, s1};
    return "";
  }
  return "output did not settle or the step did not converge within the retry count";
}

}  // namespace

std::string delay_entry(const Ctx& c, const config::ArcDecl& a, double slew, double load,
                        const DelayHint& hint, DelayEntry& out) {
  if (a.side_states.empty()) return one_state_entry(c, a, slew, load, hint, out);
  // each table's entry: the slowest of the side states
  bool first = true;
  for (const auto& state : a.side_states) {
    config::ArcDecl one = a;
    one.side = state;
    DelayEntry e;
    const std::string err = one_state_entry(c, one, slew, load, hint, e);
    if (!err.empty()) return fmt::format("side state {}: {}", json(state).dump(), err);
    out = first ? e : slowest(out, e);
    first = false;
  }
  return "";
}

DelayEntry slowest(const DelayEntry& a, const DelayEntry& b) {
  return {std::max(a.d_rise, b.d_rise), std::max(a.d_fall, b.d_fall), std::max(a.s_rise, b.s_rise),
          std::max(a.s_fall, b.s_fall)};
}

std::map<std::string, double> delay_values(const DelayEntry& e) {
  return {{"cell_rise", e.d_rise / kNs}, {"cell_fall", e.d_fall / kNs},
          {"rise_transition", e.s_rise / kNs}, {"fall_transition", e.s_fall / kNs}};
}

std::string delay_grid(const Ctx& c, const config::ArcDecl& a, TableSet& t, Memo& memo) {
  const size_t ni = t.index_1.size(), nj = t.index_2.size();
  for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
    t.tables[name] = Eigen::MatrixXd(ni, nj);
  auto& d_rise = t.tables["cell_rise"];
  auto& d_fall = t.tables["cell_fall"];
  auto& s_rise = t.tables["rise_transition"];
  auto& s_fall = t.tables["fall_transition"];
  for (size_t j = 0; j < nj; ++j) {
    for (size_t i = 0; i < ni; ++i) {
      const auto at = std::make_pair(t.index_1[i], t.index_2[j]);
      if (!memo.count(at)) {
        const double slew = t.index_1[i] * kNs, load = t.index_2[j] * kPf;
        // hint from the previous slew at this load, else the previous load
        DelayHint hint;
        if (i > 0) {
          hint.out_slew = std::min(s_rise(i - 1, j), s_fall(i - 1, j)) * kNs;
          hint.settle = 3 * (std::max(d_rise(i - 1, j), d_fall(i - 1, j)) +
                             std::max(s_rise(i - 1, j), s_fall(i - 1, j))) * kNs;
        } else if (j > 0) {
          hint.out_slew = std::min(s_rise(0, j - 1), s_fall(0, j - 1)) * kNs;
          const double ratio = t.index_2[j] / t.index_2[j - 1];
          hint.settle = 3 * ratio *
                        (std::max(d_rise(0, j - 1), d_fall(0, j - 1)) +
                         std::max(s_rise(0, j - 1), s_fall(0, j - 1))) * kNs;
        }
        DelayEntry e;
        const std::string err = delay_entry(c, a, slew, load, hint, e);
        if (!err.empty()) return fmt::format("slew {} ns load {} pF: {}", t.index_1[i], t.index_2[j], err);
        memo[at] = delay_values(e);
        count_done(c, a.bench);
      }
      const auto& v = memo.at(at);
      d_rise(i, j) = v.at("cell_rise");
      d_fall(i, j) = v.at("cell_fall");
      s_rise(i, j) = v.at("rise_transition");
      s_fall(i, j) = v.at("fall_transition");
    }
  }
  return "";
}

}  // namespace decor::bench
