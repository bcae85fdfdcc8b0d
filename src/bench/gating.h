// Clock gates: the enable's setup and hold, the clock's pulse widths
#pragma once
#include <optional>
#include <string>

#include "bench/common.h"

namespace decor::bench {

// what a gating point shows on the gated clock, seconds and volts
struct GclkSeen {
  std::optional<double> t_clk;   // the clock's 50% rising time that the window watches
  std::optional<double> t_out;   // out's first 50% rise in the window
  bool back = false;             // out falls back through 50% after t_out within the window
  double end = 0;                // out at the window's end
  double excursion = 0;          // largest out above 0 in the window
  std::optional<double> s_out;   // slew of out's rise
};

GclkSeen gclk_seen(const measure::Wave& clk, const measure::Wave& out, double t_from, double t_stop,
                   double vdd, const measure::Thresholds& th);
nlohmann::json gclk_json(const GclkSeen& g);
GclkSeen gclk_from_json(const nlohmann::json& j);

// a whole pulse: rises within kPushout x d_ref of the clock, stays up, ends within 10% of vdd
search::Probe judge_whole_pulse(const GclkSeen& g, double d_ref, double vdd);
// no pulse: never above 10% of the swing
search::Probe judge_no_pulse(const GclkSeen& g, double vdd);

// One setup (x: enable before the clock's rise) or hold (x: enable after it) point of a data edge.
search::Probe gating_probe(const Ctx& c, const config::ArcDecl& a, measure::Edge data_edge,
                           double s_rel, double s_con, double x);

// The constraint of one data edge at related slew s_rel and constrained slew s_con (seconds).
SearchedValue gating_entry(const Ctx& c, const config::ArcDecl& a, measure::Edge data_edge,
                           double s_rel, double s_con, std::optional<Seed> seed);

// The clock's narrowest high (rise_constraint) or low (fall_constraint) pulse at index slew `slew`,
// the greatest over its cases (greatest_pulse), searched from `seed` where given (pulse_request).
SearchedValue gating_pulse_entry(const Ctx& c, const config::ArcDecl& a, bool high, double slew,
                                 std::optional<Seed> seed);

// One table of the set on its grid; entries already in `memo` are reused. Empty on success.
std::string gating_grid(const Ctx& c, const config::ArcDecl& a, const std::string& table, TableSet& t,
                        Memo& memo);

}  // namespace decor::bench
