#include "bench/stimulus.h"

#include <fmt/format.h>

#include <stdexcept>

namespace decor::bench {

double ramp_time(double slew, const measure::Thresholds& th, measure::Edge e) {
  const double span = e == measure::Edge::Rise ? th.slew_upper_rise - th.slew_lower_rise
                                               : th.slew_upper_fall - th.slew_lower_fall;
  if (!(span > 0) || !(slew > 0)) throw std::invalid_argument("ramp_time: bad slew or thresholds");
  return slew / th.slew_derate / span;
}

Pwl& Pwl::ramp(double t_mid, double level, double slew, const measure::Thresholds& th, double vdd) {
  const double from = pts_.empty() ? v0_ : pts_.back().second;
  if (level == from) throw std::invalid_argument("Pwl::ramp: no change of level");
  const auto e = level > from ? measure::Edge::Rise : measure::Edge::Fall;
  const double r = ramp_time(slew, th, e);
  // The 50% (delay threshold) point of a straight ramp from `from` to `level`.
  const double frac = e == measure::Edge::Rise ? th.input_rise : th.input_fall;
  const double t0 = t_mid - r * frac;
  const double t1 = t0 + r;
  const double last = pts_.empty() ? 0.0 : pts_.back().first;
  // A ramp may start exactly where the previous one ended: a pulse at its ramp bound.
  const double eps = 1e-16;
  if (t0 < last - eps || t0 <= 0) throw std::invalid_argument(fmt::format(
      "Pwl::ramp: ramp starting at {:.4g} s overlaps the previous point at {:.4g} s", t0, last));
  if (pts_.empty() || t0 > last + eps) pts_.emplace_back(t0, from);
  pts_.emplace_back(t1, level);
  (void)vdd;
  return *this;
}

std::string Pwl::vector_text() const {
  std::string s = fmt::format("[ 0 {:.6g}", v0_);
  for (const auto& [t, v] : pts_) s += fmt::format(" {:.6e} {:.6g}", t, v);
  s += " ]";
  return s;
}

}  // namespace decor::bench
