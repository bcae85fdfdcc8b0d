// reports/accuracy.md and reports/accuracy.png from the error checks of the written tables
#pragma once
#include <array>
#include <cstddef>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace decor::report {

enum class ArcClass { delay, slew, setup, hold, min_pulse_width };
inline constexpr std::array<ArcClass, 5> kArcClasses = {ArcClass::delay, ArcClass::slew, ArcClass::setup,
                                                         ArcClass::hold, ArcClass::min_pulse_width};
const char* arc_class_name(ArcClass c);

// |error| bins in ps: [0,1) [1,2) [2,4) [4,8) [8,16) [16,inf)
inline constexpr std::size_t kErrorBins = 6;
const char* error_bin_label(std::size_t bin);
// bin of an |error| given in ns; a value exactly on an edge goes to the upper bin
std::size_t error_bin(double abs_error_ns);
// mean of the two middle values for an even count; throws std::invalid_argument when empty
double median(std::vector<double> values);

struct AccuracyTable {
  std::string cell, pin, related_pin, timing_type, table;
  ArcClass cls = ArcClass::delay;
  double bound_pct = 0;       // of the simulated value
  double bound_abs_ns = 0;    // the bound is the larger of the two
  std::vector<int> grid;      // points on each axis of the written table
  std::vector<double> errors_ns;  // table minus simulated, one a point searched to 1 ps
  // points checked against the bound only: the table value plus and minus the bound bracketed the
  // simulated threshold, which was not searched further (a constraint within its bound)
  std::size_t checked = 0;
  double worst_ns = 0;        // largest |error|
  bool pass = false;          // as the check wrote it
};

struct AccuracyLeftOut {
  std::string cell, arc, reason;
  double worst_ns = 0;
};

struct AccuracyRun {
  std::string corner, run_id, library, stage;
  std::vector<AccuracyTable> tables;
  std::vector<AccuracyLeftOut> left_out;
};

// one arc class of one run
struct AccuracyStats {
  std::size_t tables = 0, points = 0;
  std::size_t over = 0;        // tables with pass = false
  std::size_t checked = 0;     // points checked against the bound only (no error figure)
  double worst_ps = 0;         // largest |error| over all points; 0 without points
  double median_ps = 0;        // median |error| over all points; 0 without points
  std::array<std::size_t, kErrorBins> bins{};
};

// One corner's JSON from `decor verify` or a refinement round of `decor char`: for each written
// table, table minus simulated at points between its grid points.
// Throws std::runtime_error naming `origin` and the field for a missing or mistyped field, an
// unknown class, a table without points, or numbers that disagree with each other (error against
// table minus simulated, worst against the points) by more than 1 fs. A point with "checked": true
// carries no simulated value or error; it must be within, and its bracket ("bracket_ns") must not
// exceed the table's absolute bound.
AccuracyRun parse_accuracy_run(const nlohmann::json& j, const std::string& origin);
// Throws std::runtime_error naming the file when it cannot be read or is not JSON.
nlohmann::json read_accuracy_json(const std::string& path);

AccuracyStats accuracy_stats(const AccuracyRun& run, ArcClass c);

// reports/accuracy.md: per arc class the counts, worst and median |error| and a text histogram;
// png_name is the plot's path as the markdown links it.
// Throws for any run that does not parse, a corner and stage given twice, or no table at all.
// The _parsed forms take runs already parsed; a distinct name, since json converts to any type.
std::string accuracy_markdown(const std::vector<nlohmann::json>& runs, const std::string& png_name);
std::string accuracy_markdown_parsed(const std::vector<AccuracyRun>& runs, const std::string& png_name);

// reports/accuracy.png, the same histograms: writes accuracy.dat and accuracy.gp into work_dir
// and runs gnuplot from PATH. Throws std::runtime_error when gnuplot is missing, fails, or leaves
// no PNG; png_path is replaced only by a whole PNG.
void accuracy_png(const std::vector<nlohmann::json>& runs, const std::string& png_path,
                  const std::string& work_dir);
void accuracy_png_parsed(const std::vector<AccuracyRun>& runs, const std::string& png_path,
                         const std::string& work_dir);

// both from the corners' JSON files: the plot first, the markdown only when the plot was made; an
// input that cannot be read whole throws, and nothing partial is written
void write_accuracy_report(const std::vector<std::string>& json_paths, const std::string& md_path,
                           const std::string& png_path, const std::string& work_dir);

}  // namespace decor::report
