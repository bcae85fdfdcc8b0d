// decor verify: the written Liberty against fresh ngspice runs at points between its grid points.
// Each bench is built from the written group (related_pin, timing_type, when, the latch group; for a
// clock gate the clock_gate_*_pin roles, the statetable and the out pin's state_function), never
// from the cell declarations.
#pragma once
#include <string>
#include <vector>

#include "config/cellspec.h"
#include "kit/liberty.h"

namespace decor::app {

// The arcs a written cell's timing groups describe, in the benches' terms; origin is the group's
// FILE:LINE. Throws naming the group for one that cannot be built (an unknown timing_type, a
// `when` that names no pin, a side state the cell does not tell; on a clock gate a missing role
// pin, a garbled statetable, an out pin that is not clock AND node, a `when`).
std::vector<config::ArcDecl> written_arcs(const kit::Group& cell);

// The header comment's lines for `cell`, newline-joined: in a merged library its own section
// ("CELL:" or a heading that lists it) and the common one ("Every cell:"); else every line.
std::string cell_comment(const std::vector<std::string>& lines, const std::string& cell);

struct VerifyArgs {
  std::vector<std::string> libs;
  std::string cell;   // only this cell (one ngspice circuit a process); empty: every cell
  std::string corners_file = "build/corners.toml", config_dir = "config", run_root = "build/verify-run",
              out_dir = "build/verify", cells_root = "build/cells", pending = "signoff/pending";
};

// 0 when every written table meets its bound and every arc left out stands on the pending list
// with its error (and no listed arc was written); 1 otherwise. Writes OUT_DIR/<corner>.json, or
// with a cell OUT_DIR/<cell>.json (a cell left out at the corner, with its .missing file, gives a run
// with no tables), and the random points' score beside it (.random.json).
int cmd_verify(const VerifyArgs& a);

// reports/accuracy.md and its plot from the refinement checks and the verify runs
int cmd_accuracy(const std::vector<std::string>& inputs, const std::string& md, const std::string& png);

}  // namespace decor::app
