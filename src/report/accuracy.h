// reports/accuracy.md and reports/accuracy.png from the error checks of the written tables
#pragma once
#include <array>
#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "kit/liberty.h"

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

// The stages a run comes from: decor char's refinement rounds, which check a table at the points
// its grid is refined on (so they prove nothing), char's held-out points, the gate, and decor
// verify's held-out points of the written library and its random points, a score.
enum class Stage { refinement, held_out, verify, score };

struct AccuracyTable {
  std::string cell, pin, related_pin, timing_type, table;
  ArcClass cls = ArcClass::delay;
  double bound_pct = 0;       // of the simulated value
  double bound_abs_ns = 0;    // the bound is the larger of the two
  double aim = 1;             // the check aims at the bound times this (refinement: 0.75)
  std::vector<int> grid;      // points on each axis of the written table
  std::vector<double> errors_ns;  // table minus simulated, one a point searched to 1 ps
  // points checked by a bracket only: runs at the table value plus and minus aim x bound bracketed
  // the simulated threshold, which was not searched further; one bracket half width a point, ns
  std::vector<double> brackets_ns;
  std::size_t checked = 0;    // brackets_ns.size()
  double worst_ns = 0;        // largest |error| of the points searched
  bool pass = false;          // as the check wrote it
};

struct AccuracyLeftOut {
  std::string cell, arc, reason;
  double worst_ns = 0;
};

struct AccuracyRun {
  std::string corner, run_id, library, stage;
  Stage kind = Stage::verify;
  int round = -1;             // a refinement round's number
  std::vector<AccuracyTable> tables;
  std::vector<AccuracyLeftOut> left_out;
};

// one arc class of one run, or of several (the refinement rounds of a corner together)
struct AccuracyStats {
  std::size_t tables = 0;
  std::size_t points = 0;      // points searched to 1 ps, with an error figure
  std::size_t over = 0;        // tables with pass = false
  std::size_t checked = 0;     // points checked by a bracket only (no error figure)
  double worst_ps = 0;         // largest |error| over the points searched; 0 without them
  double median_ps = 0;        // median |error| over the points searched; 0 without them
  std::array<std::size_t, kErrorBins> bins{};
  // points checked by a bracket, by the bracket's half width in ps: each counts in [0, width]
  std::map<double, std::size_t> bracket_bins;
};

// label of a bracket's bin, "<= 8 ps (bracket)"
std::string bracket_bin_label(double width_ps);

// One corner's JSON from `decor verify` or one stage of `decor char`: for each written table, table
// minus simulated at points between its grid points.
// Throws std::runtime_error naming `origin` and the field for a missing or mistyped field, an
// unknown class or stage, a table without points, or numbers that disagree with each other (error
// against table minus simulated, worst against the points) by more than 1 fs. The aim must lie in
// (0, 1], and be 1 at the held-out points of char and verify. A point with "checked": true carries
// no simulated value or error; it must be within, and its bracket ("bracket_ns") must equal aim x
// the table's absolute bound and never exceed that bound.
AccuracyRun parse_accuracy_run(const nlohmann::json& j, const std::string& origin);
// Throws std::runtime_error naming the file when it cannot be read or is not JSON.
nlohmann::json read_accuracy_json(const std::string& path);

AccuracyStats accuracy_stats(const AccuracyRun& run, ArcClass c);
AccuracyStats accuracy_stats(const std::vector<const AccuracyRun*>& runs, ArcClass c);

// One cell at one corner: the written cell's timing groups against the kit's cell of the same
// name, by PIN/RELATED/TYPE[/WHEN], with the arcs the runs left out. A kit group without a when
// counts every written group (and every arc left out) of its pin, related pin and type, whatever
// their whens; whether they cover each state is `decor structure`'s check.
struct KitGroups {
  std::string corner, cell, library, kit_library;   // the two files' names as given
  bool in_library = true;          // false: the cell is not in the written library
  std::size_t kit = 0, written = 0;                 // timing groups of each
  std::size_t kit_written = 0;                      // kit groups written whole
  std::vector<std::string> kit_in_part;    // kit groups written with an arc of theirs left out
  std::vector<std::string> kit_left_out;   // kit groups whose arcs are all left out
  std::vector<std::string> kit_neither;    // kit groups neither written nor left out
  std::vector<std::string> not_in_kit;     // written groups the kit's cell lacks
  std::vector<std::string> written_and_left_out;   // arcs a run left out that the library holds
  std::vector<std::string> left_out;       // arcs left out, PIN/RELATED/TYPE[/WHEN]
};

// The written library of `corner` against the kit's library of that corner (at a target corner,
// its index corner): a row for every cell of the written library and for every cell that a run of
// the corner left an arc of out. `left_out_runs` are the runs whose left_out is read (those of
// other corners are passed over).
std::vector<KitGroups> kit_groups(const kit::Group& written, const kit::Group& kit, const std::string& corner,
                                  const std::vector<AccuracyRun>& left_out_runs);

// one written library and the kit's library it is compared with, as paths
struct LibraryPair {
  std::string corner, library, kit_library;
};
// kit_groups for each pair, each file read once. Throws std::runtime_error naming the file when a
// library cannot be read or parsed, and naming the cell when the kit's library lacks a cell.
std::vector<KitGroups> kit_groups_of_files(const std::vector<LibraryPair>& pairs,
                                           const std::vector<AccuracyRun>& runs);

// reports/accuracy.md: per corner the refinement rounds together, char's held-out points, verify
// and the random score apart, each per arc class with its counts, worst and median |error|; the
// histograms; the written arcs against the kit's groups (`kit`, a row a cell and corner); png_name
// is the plot's path as the markdown links it.
// Throws for any run that does not parse, a corner and stage given twice, or no table at all.
// The _parsed forms take runs already parsed; a distinct name, since json converts to any type.
std::string accuracy_markdown(const std::vector<nlohmann::json>& runs, const std::string& png_name,
                              const std::vector<KitGroups>& kit = {});
std::string accuracy_markdown_parsed(const std::vector<AccuracyRun>& runs, const std::string& png_name,
                                     const std::vector<KitGroups>& kit = {});

// the stages the plot shows: refinement round 0, char's held-out points and verify
bool plotted_stage(const std::string& stage);

// reports/accuracy.png, the same histograms with the bracket bins: writes accuracy.dat and
// accuracy.gp into work_dir and runs gnuplot from PATH. Throws std::runtime_error when gnuplot is
// missing, fails, or leaves no PNG; png_path is replaced only by a whole PNG.
void accuracy_png(const std::vector<nlohmann::json>& runs, const std::string& png_path,
                  const std::string& work_dir);
void accuracy_png_parsed(const std::vector<AccuracyRun>& runs, const std::string& png_path,
                         const std::string& work_dir);

// both from the corners' JSON files: the plot first, the markdown only when the plot was made; an
// input that cannot be read whole throws, and nothing partial is written
void write_accuracy_report(const std::vector<std::string>& json_paths, const std::string& md_path,
                           const std::string& png_path, const std::string& work_dir);

}  // namespace decor::report
