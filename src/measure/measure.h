// Measurements on transient vectors: crossings, delay, slew, glitch, charge. A crossing that is
// not found is std::nullopt, never a guess.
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

// first crossing at or after t_from, interpolated
// A rise goes from below the level to at or above it: a wave starting at the level has not risen.
std::optional<double> cross(const Wave& w, double level, Edge edge, double t_from = -1e300);
// last crossing within [t_from, t_to]
std::optional<double> last_cross(const Wave& w, double level, Edge edge, double t_from, double t_to);

// library thresholds, fractions of the swing
struct Thresholds {
  double input_rise = 0.5, input_fall = 0.5;
  double output_rise = 0.5, output_fall = 0.5;
  double slew_lower_rise = 0.2, slew_upper_rise = 0.8;
  double slew_lower_fall = 0.2, slew_upper_fall = 0.8;
  double slew_derate = 1.0;
};

// output edge
struct EdgeTimes {
  double t_mid = 0;        // output delay-threshold crossing
  double slew = 0;         // lower-to-upper slew threshold time times the derate
};
// first full output edge at or after t_from, swing 0..vdd
std::optional<EdgeTimes> output_edge(const Wave& w, Edge edge, double vdd, const Thresholds& th,
                                     double t_from);
// input delay-threshold crossing
std::optional<double> input_mid(const Wave& w, Edge edge, double vdd, const Thresholds& th,
                                double t_from);

// largest |w - level| within [t_from, t_to]
double max_excursion(const Wave& w, double level, double t_from, double t_to);
// no glitch above frac * swing
bool stays_at(const Wave& w, double level, double swing, double frac, double t_from, double t_to);

// interpolated value, clamped at the ends
double value_at(const Wave& w, double t);

// trapezoid integral, ends interpolated
double integral(const Wave& w, double t0, double t1);

}  // namespace decor::measure
