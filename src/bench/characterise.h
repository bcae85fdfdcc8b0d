// One cell at one corner: every declared arc through its bench kind, giving the Liberty model of
// the cell or the arcs that failed.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "bench/common.h"
#include "bench/unseen.h"
#include "kit/liberty.h"
#include "liberty/model.h"

namespace decor::bench {

// one table's check at its refinement points in one round (round 0: the kit's grid), or at its
// held-out points once it is finished (held_out)
struct CheckRecord {
  int round = 0;
  bool held_out = false;
  std::string pin, related_pin, timing_type;
  UnseenTable table;
};

// an arc not written: a table missed a held-out point, or still missed its refinement points with
// every axis that could grow at its cap
struct LeftOut {
  std::string arc;        // pin/related_pin/timing_type
  std::string table;
  double worst = 0;       // ns
  std::string reason;
};

struct CharResult {
  liberty::Cell cell;
  std::vector<ArcFailure> failures;
  std::vector<std::string> notes;   // the header comment's criteria and loads
  std::vector<CheckRecord> checks;
  std::vector<LeftOut> left_out;
};

struct CharOptions {
  bool refine = true;      // refinement and the held-out check of every table
  size_t max_points = 9;   // points an axis; refinement has no round limit below it
};

// `progress`, when given, gets the entries planned per bench kind before the first point and one
// more done as each entry ends.
CharResult characterise(Runner& runner, const CharSetup& setup, Progress* progress = nullptr,
                        const CharOptions& options = {});

// One entry of an arc at index values x1 (input or related slew, ns) and x2 (load in pF or
// constrained slew in ns; unused by pulse width and capacitance), which need not be grid values.
// values: the entry of each table, by Liberty's table or attribute name, in ns or pF.
struct PointOutcome {
  bool ok = false;
  std::string error;
  std::map<std::string, double> values;
};
PointOutcome characterise_point(Runner& runner, const CharSetup& setup, const config::ArcDecl& arc,
                                double x1, double x2);

// The session's deck for a cell: sources for every signal input, loads on every output, the
// measured nets saved (inputs, outputs, the inputs' source currents).
std::string cell_deck(const std::string& template_text, const std::string& pdk,
                      const std::string& library, const config::CellDecl& decl,
                      const std::vector<std::string>& ports, const std::string& corner,
                      const std::string& process, double vdd, double temp,
                      const std::string& option_set);

measure::Thresholds thresholds(const kit::HeaderFacts& h);

// The criteria of the cell's kind as written in the Liberty header comment.
std::vector<std::string> criteria_text(const config::CellDecl& decl);

}  // namespace decor::bench
