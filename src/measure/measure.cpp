#include "measure/measure.h"

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <stdexcept>
#include <string>

namespace decor::measure {

namespace {

// non-empty, equal sizes, finite, time increasing
void check_wave(const Wave& w, const char* who) {
  const std::string fn(who);
  if (w.t.empty() || w.v.empty()) throw std::invalid_argument(fn + ": empty wave");
  if (w.t.size() != w.v.size())
    throw std::invalid_argument(fn + ": wave has " + std::to_string(w.t.size()) + " times and " +
                                std::to_string(w.v.size()) + " values");
  for (std::size_t i = 0; i < w.t.size(); ++i) {
    if (!std::isfinite(w.t[i]) || !std::isfinite(w.v[i]))
      throw std::invalid_argument(fn + ": non-finite sample at index " + std::to_string(i));
    if (i > 0 && !(w.t[i] > w.t[i - 1]))
      throw std::invalid_argument(fn + ": time not strictly increasing at index " +
                                  std::to_string(i));
  }
}

void check_finite(double x, const char* who, const char* what) {
  if (std::isnan(x))
    throw std::invalid_argument(std::string(who) + ": " + what + " is not a number");
}

// interval inside the simulated span
// Throw rather than clamp: time that was not simulated decides nothing.
void check_span(const Wave& w, double t0, double t1, const char* who) {
  if (!std::isfinite(t0) || !std::isfinite(t1))
    throw std::invalid_argument(std::string(who) + ": interval end is not finite");
  if (t0 > t1) throw std::invalid_argument(std::string(who) + ": interval start after its end");
  if (t0 < w.t.front() || t1 > w.t.back())
    throw std::invalid_argument(std::string(who) + ": interval outside the simulated time");
}

// interpolation inside segment i
double interp(const Wave& w, std::size_t i, double t) {
  const double t0 = w.t[i], t1 = w.t[i + 1];
  return w.v[i] + (w.v[i + 1] - w.v[i]) * (t - t0) / (t1 - t0);
}

// crossing inside segment i
std::optional<double> segment_cross(const Wave& w, std::size_t i, double level, Edge edge) {
  const double a = w.v[i], b = w.v[i + 1];
  const bool crosses = edge == Edge::Rise ? (a < level && b >= level) : (a > level && b <= level);
  if (!crosses) return std::nullopt;
  if (b == level) return w.t[i + 1];
  return w.t[i] + (level - a) / (b - a) * (w.t[i + 1] - w.t[i]);
}

// crossings in time order, until visit returns false
template <class Visit>
void each_cross(const Wave& w, double level, Edge edge, double t_from, double t_to, Visit visit) {
  for (std::size_t i = 0; i + 1 < w.t.size(); ++i) {
    if (w.t[i + 1] < t_from) continue;
    if (w.t[i] > t_to) break;
    const auto tc = segment_cross(w, i, level, edge);
    if (!tc || *tc < t_from || *tc > t_to) continue;
    if (!visit(*tc)) return;
  }
}

// threshold level, frac in (0, 1)
double level_of(double frac, double vdd, const char* what) {
  if (!(frac > 0.0 && frac < 1.0))
    throw std::invalid_argument(std::string("threshold ") + what + " must lie in (0, 1)");
  return frac * vdd;
}

}  // namespace

std::optional<double> cross(const Wave& w, double level, Edge edge, double t_from) {
  check_wave(w, "cross");
  check_finite(level, "cross", "level");
  check_finite(t_from, "cross", "t_from");
  std::optional<double> found;
  each_cross(w, level, edge, t_from, w.t.back(), [&](double tc) {
    found = tc;
    return false;
  });
  return found;
}

std::optional<double> last_cross(const Wave& w, double level, Edge edge, double t_from,
                                 double t_to) {
  check_wave(w, "last_cross");
  check_finite(level, "last_cross", "level");
  check_finite(t_from, "last_cross", "t_from");
  check_finite(t_to, "last_cross", "t_to");
  if (t_from > t_to) throw std::invalid_argument("last_cross: t_from after t_to");
  std::optional<double> found;
  each_cross(w, level, edge, t_from, t_to, [&](double tc) {
    found = tc;
    return true;
  });
  return found;
}

std::optional<EdgeTimes> output_edge(const Wave& w, Edge edge, double vdd, const Thresholds& th,
                                     double t_from) {
  check_wave(w, "output_edge");
  check_finite(t_from, "output_edge", "t_from");
  if (!(vdd > 0.0) || !std::isfinite(vdd)) throw std::invalid_argument("output_edge: vdd <= 0");
  if (!(th.slew_derate > 0.0) || !std::isfinite(th.slew_derate))
    throw std::invalid_argument("output_edge: slew_derate must be positive");
  const bool rise = edge == Edge::Rise;
  const double mid = level_of(rise ? th.output_rise : th.output_fall, vdd, "output");
  const double lower = level_of(rise ? th.slew_lower_rise : th.slew_lower_fall, vdd, "slew_lower");
  const double upper = level_of(rise ? th.slew_upper_rise : th.slew_upper_fall, vdd, "slew_upper");
  if (!(lower < upper)) throw std::invalid_argument("output_edge: slew_lower not below slew_upper");

  // slew thresholds on the same edge
  // Search a threshold the edge passes before t_mid backwards from t_mid: t_from may lie after the
  // output's lower crossing (a slow input's mid point).
  auto before_mid = [&](double level) { return rise ? level <= mid : level >= mid; };
  auto find_on_edge = [&](double level, double t_mid) -> std::optional<double> {
    if (before_mid(level)) return last_cross(w, level, edge, w.t.front(), t_mid);
    return cross(w, level, edge, t_mid);
  };

  // edge by its delay-threshold crossing
  double from = t_from;
  while (true) {
    const auto t_mid = cross(w, mid, edge, from);
    if (!t_mid) return std::nullopt;
    const auto t_lower = find_on_edge(lower, *t_mid);
    const auto t_upper = find_on_edge(upper, *t_mid);
    if (!t_lower || !t_upper) {
      // incomplete: next edge after a turn back
      const auto back = cross(w, mid, opposite(edge), *t_mid);
      if (!back) return std::nullopt;
      from = *back;
      continue;
    }
    // runt turning back before the far threshold
    const double t_far = std::max(*t_lower, *t_upper);
    const auto back = cross(w, mid, opposite(edge), *t_mid);
    if (back && *back < t_far) {
      from = *back;
      continue;
    }
    const double t_first = rise ? *t_lower : *t_upper;
    const double t_second = rise ? *t_upper : *t_lower;
    EdgeTimes e;
    e.t_mid = *t_mid;
    e.slew = (t_second - t_first) * th.slew_derate;
    return e;
  }
}

std::optional<double> input_mid(const Wave& w, Edge edge, double vdd, const Thresholds& th,
                                double t_from) {
  check_wave(w, "input_mid");
  check_finite(t_from, "input_mid", "t_from");
  if (!(vdd > 0.0) || !std::isfinite(vdd)) throw std::invalid_argument("input_mid: vdd <= 0");
  const double level =
      level_of(edge == Edge::Rise ? th.input_rise : th.input_fall, vdd, "input");
  return cross(w, level, edge, t_from);
}

double max_excursion(const Wave& w, double level, double t_from, double t_to) {
  check_wave(w, "max_excursion");
  check_finite(level, "max_excursion", "level");
  check_span(w, t_from, t_to, "max_excursion");
  // extremes at samples or interval ends
  double worst = std::max(std::fabs(value_at(w, t_from) - level), std::fabs(value_at(w, t_to) - level));
  for (std::size_t i = 0; i < w.t.size(); ++i) {
    if (w.t[i] <= t_from) continue;
    if (w.t[i] >= t_to) break;
    worst = std::max(worst, std::fabs(w.v[i] - level));
  }
  return worst;
}

bool stays_at(const Wave& w, double level, double swing, double frac, double t_from, double t_to) {
  if (!(swing > 0.0) || !std::isfinite(swing))
    throw std::invalid_argument("stays_at: swing must be positive");
  if (!(frac > 0.0) || !std::isfinite(frac))
    throw std::invalid_argument("stays_at: frac must be positive");
  return max_excursion(w, level, t_from, t_to) <= frac * swing;
}

double value_at(const Wave& w, double t) {
  check_wave(w, "value_at");
  check_finite(t, "value_at", "t");
  if (t <= w.t.front()) return w.v.front();
  if (t >= w.t.back()) return w.v.back();
  // segment ending at the first sample after t
  const auto it = std::upper_bound(w.t.begin(), w.t.end(), t);
  const std::size_t i = static_cast<std::size_t>(it - w.t.begin()) - 1;
  if (w.t[i] == t) return w.v[i];
  return interp(w, i, t);
}

double integral(const Wave& w, double t0, double t1) {
  check_wave(w, "integral");
  check_span(w, t0, t1, "integral");
  if (t0 == t1) return 0.0;
  double sum = 0.0;
  double ta = t0, va = value_at(w, t0);
  for (std::size_t i = 0; i < w.t.size(); ++i) {
    if (w.t[i] <= t0) continue;
    if (w.t[i] >= t1) break;
    sum += 0.5 * (va + w.v[i]) * (w.t[i] - ta);
    ta = w.t[i];
    va = w.v[i];
  }
  sum += 0.5 * (va + value_at(w, t1)) * (t1 - ta);
  return sum;
}

}  // namespace decor::measure
