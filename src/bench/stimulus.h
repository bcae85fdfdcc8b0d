// Input waveforms: straight rail-to-rail ramps, the header's driver waveform. An input of index
// slew s takes s / (0.8 - 0.2) from rail to rail and is placed by its 50% time.
#pragma once
#include <string>
#include <vector>

#include "measure/measure.h"

namespace decor::bench {

// rail-to-rail time of an input of index slew s
double ramp_time(double slew, const measure::Thresholds& th, measure::Edge e);

class Pwl {
 public:
  explicit Pwl(double v0) : v0_(v0) {}
  // ramp to `level` with its 50% crossing at t_mid; throws std::invalid_argument on an overlap
  Pwl& ramp(double t_mid, double level, double slew, const measure::Thresholds& th, double vdd);
  // "[ 0 v0 t1 v1 ... ]" for alter @v[pwl]
  std::string vector_text() const;
  double start_level() const { return v0_; }
  double end_time() const { return pts_.empty() ? 0 : pts_.back().first; }

 private:
  double v0_;
  std::vector<std::pair<double, double>> pts_;
};

}  // namespace decor::bench
