// The benches of architecture section 4 for one cell at one corner: delay and slew tables,
// constraint searches with their watched outputs (R1), pulse width with the ramp bound (R3), and pin
// capacitance. Produces the Liberty model of the cell, or the list of arcs that failed.
#pragma once
#include <string>
#include <vector>

#include "bench/runner.h"
#include "config/cellspec.h"
#include "kit/liberty.h"
#include "liberty/model.h"
#include "measure/measure.h"

namespace decor::bench {

struct CharSetup {
  config::CellDecl decl;
  const kit::Group* shipped_cell = nullptr;   // the kit's cell at the index corner: indices only
  measure::Thresholds th;
  double vdd = 0;
  double area = 0;                            // from the kit's LEF
  std::vector<std::string> ports;             // the subcircuit's ports in order
};

struct ArcFailure {
  std::string arc;       // pin/related_pin/timing_type/table
  std::string reason;
};

struct CharResult {
  liberty::Cell cell;
  std::vector<ArcFailure> failures;
  std::vector<std::string> notes;   // what the header comment states (criteria, loads)
};

CharResult characterise(Runner& runner, const CharSetup& setup);

// The session's deck for a cell: sources for every signal input, loads on every output, the
// measured nets saved (inputs, outputs, the inputs' source currents).
std::string cell_deck(const std::string& template_text, const config::CellDecl& decl,
                      const std::vector<std::string>& ports, const std::string& corner,
                      const std::string& process, double vdd, double temp,
                      const std::string& option_set);

// The pulse width written for a pin: the greatest over the data edges searched (rising and falling
// data each need the pulse; the header's min_pulse_width_mode is "max"). Throws on an empty list
// or a non-finite value.
double pulse_width_value(const std::vector<double>& per_data_edge);

// Thresholds from a shipped header.
measure::Thresholds thresholds(const kit::HeaderFacts& h);

// The criteria as written in the Liberty header comment.
std::vector<std::string> criteria_text();

}  // namespace decor::bench
