// decor verify: the written Liberty against fresh ngspice runs between its grid points
#pragma once
#include <string>
#include <vector>

#include "config/cellspec.h"
#include "kit/liberty.h"

namespace decor::app {

// The arcs a written cell's timing groups describe, in the benches' terms; origin is the group's
// FILE:LINE. Each bench is built from the written group (related_pin, timing_type, when, the latch
// group; for a clock gate the clock_gate_*_pin roles, the statetable and the out pin's
// state_function), never from the cell declarations. Throws naming the group for one that cannot
// be built (an unknown timing_type, a `when` that names no pin, a side state the cell does not
// tell; on a clock gate a missing role pin, a garbled statetable, an out pin that is not clock AND
// node, a `when`).
std::vector<config::ArcDecl> written_arcs(const kit::Group& cell);

// The cell as decor verify builds its benches from the written groups: pins with their direction,
// clock and function (no internal pin), kind, storage (a flip-flop's iq, iq_n, clocked_on,
// next_state) or statetable, and written_arcs. The benches' load and slew are not set here.
config::CellDecl written_cell(const kit::Group& cell, const std::string& file);

// The header comment's lines for `cell`, newline-joined: in a merged library its own section
// ("CELL:" or a heading that lists it) and the common one ("Every cell:"); else every line.
std::string cell_comment(const std::vector<std::string>& lines, const std::string& cell);

struct VerifyArgs {
  std::vector<std::string> libs;
  std::string cell;   // only this cell (one ngspice circuit a process); empty: every cell
  // only these arcs of the cell (PIN/RELATED/TYPE[/WHEN]), each of which must be written or left
  // out; the pending rows of other arcs are not compared. Empty: every arc.
  std::vector<std::string> arcs;
  std::string corners_file = "build/corners.toml", config_dir = "config", run_root = "build/verify-run",
              out_dir = "build/verify", cells_root = "build/cells", pending = "signoff/pending";
  // decor char's run folders: each (corner, cell)'s CHAR_RUN_ROOT/<corner>/<cell>/results.sqlite is
  // read, never written, and a point stored there under the same key is taken from it instead of
  // simulated (a missing file is an error). Empty: every point is simulated.
  std::string char_run_root;
};

// 0 when every written table meets its bound and every arc left out stands on the pending list
// with its error (and no listed arc was written); 1 otherwise. Writes OUT_DIR/<corner>.json, or
// with a cell OUT_DIR/<cell>.json (a cell left out at the corner, with its .missing file, gives a run
// with no tables), and the random points' score beside it (.random.json). The last line counts the
// points simulated, read from the own run folder and read from decor char's results.
int cmd_verify(const VerifyArgs& a);

struct AccuracyArgs {
  std::vector<std::string> inputs;   // refine.json and verify's JSON
  // written libraries, one a corner; every corner of the inputs needs one. Each is compared with
  // the kit's library of its corner's index corner in CORNERS_FILE.
  std::vector<std::string> libs;
  std::string corners_file = "build/corners.toml", config_dir = "config";
  std::string md = "reports/accuracy.md", png = "reports/accuracy.png";
};

// reports/accuracy.md and its plot from the refinement checks, the held-out checks and the verify
// runs, with the written libraries' arcs against the kit's groups
int cmd_accuracy(const AccuracyArgs& a);

}  // namespace decor::app
