// Input waveforms: straight ramps from rail to rail, as the header's normalized_driver_waveform
// ("ramp") says: an input of index slew s (the 20-80% time, times the derate) takes s / (0.8 - 0.2)
// from rail to rail, and is placed by its 50% time.
#pragma once
#include <string>
#include <vector>

#include "measure/measure.h"

namespace decor::bench {

// Full rail-to-rail ramp time of an input of index slew s (thresholds as fractions).
double ramp_time(double slew, const measure::Thresholds& th, measure::Edge e);

class Pwl {
 public:
  explicit Pwl(double v0) : v0_(v0) {}
  // A ramp to `level` whose delay-threshold (50%) crossing is at t_mid; ramps must not overlap
  // (std::invalid_argument otherwise).
  Pwl& ramp(double t_mid, double level, double slew, const measure::Thresholds& th, double vdd);
  // "[ 0 v0 t1 v1 ... ]" for alter @v[pwl]; times in seconds, %.6e.
  std::string vector_text() const;
  double start_level() const { return v0_; }
  double end_time() const { return pts_.empty() ? 0 : pts_.back().first; }

 private:
  double v0_;
  std::vector<std::pair<double, double>> pts_;
};

}  // namespace decor::bench
