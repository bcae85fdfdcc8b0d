// Measurements on the vectors that a transient returned: crossings, delay, slew, glitch, charge.
// Every function that needs a crossing it cannot find says so (std::nullopt); it never guesses.
#pragma once
#include <optional>
#include <string>
#include <vector>

namespace decor::measure {

struct Wave {
  std::vector<double> t;   // seconds, strictly increasing
  std::vector<double> v;   // volts (or amperes for a branch current)
};

enum class Edge { Rise, Fall };
inline Edge opposite(Edge e) { return e == Edge::Rise ? Edge::Fall : Edge::Rise; }
inline const char* edge_name(Edge e) { return e == Edge::Rise ? "rise" : "fall"; }

// Time of the first crossing of `level` in the direction `edge` at or after t_from, by linear
// interpolation between samples. A rise crossing goes from below level to at or above it.
std::optional<double> cross(const Wave& w, double level, Edge edge, double t_from = -1e300);
// Time of the last such crossing within [t_from, t_to].
std::optional<double> last_cross(const Wave& w, double level, Edge edge, double t_from, double t_to);

// The library's thresholds, as fractions of the swing (0.5, 0.2, 0.8) and the slew derate.
struct Thresholds {
  double input_rise = 0.5, input_fall = 0.5;
  double output_rise = 0.5, output_fall = 0.5;
  double slew_lower_rise = 0.2, slew_upper_rise = 0.8;
  double slew_lower_fall = 0.2, slew_upper_fall = 0.8;
  double slew_derate = 1.0;
};

// An output edge: its delay-threshold time and its slew (lower-to-upper time times the derate).
struct EdgeTimes {
  double t_mid = 0;        // crossing of the output delay threshold
  double slew = 0;         // (t_upper - t_lower) * derate, for rise; (t_lower... ) for fall
};
// The first output edge of direction `edge` at or after t_from, rail to rail 0..vdd.
std::optional<EdgeTimes> output_edge(const Wave& w, Edge edge, double vdd, const Thresholds& th,
                                     double t_from);
// Input delay-threshold crossing of an input edge.
std::optional<double> input_mid(const Wave& w, Edge edge, double vdd, const Thresholds& th,
                                double t_from);

// Largest excursion of w away from `level` within [t_from, t_to], in volts (absolute).
double max_excursion(const Wave& w, double level, double t_from, double t_to);
// True when w stays within frac * swing of `level` over [t_from, t_to] (no glitch above it).
bool stays_at(const Wave& w, double level, double swing, double frac, double t_from, double t_to);

// Value of w at time t (linear interpolation; clamps to the ends).
double value_at(const Wave& w, double t);

// Integral of w over [t0, t1] (trapezoid, with the ends interpolated).
double integral(const Wave& w, double t0, double t1);

}  // namespace decor::measure
