// Bisection for constraint values (setup, hold, pulse width). Both bracket ends are simulated; an
// end that misbehaves is widened outward by doubling, a bounded number of times within a window.
// The bracket is then bisected to a resolution, and a probe a fixed step to the passing side
// checks monotonicity. Every limit is a count, never a time.
#pragma once
#include <functional>
#include <string>

namespace decor::search {

enum class Outcome { Pass, Fail, Error };

struct Probe {
  Outcome outcome = Outcome::Error;
  std::string reason;      // why it failed or erred
};

// either orientation: pass_x above or below fail_x
struct Request {
  double pass_x = 0;         // initial end expected to pass
  double fail_x = 0;         // initial end expected to fail
  double resolution = 1e-12; // stop when |pass - fail| <= resolution (1 ps)
  double window_lo = -1e-8;  // physical window for every end
  double window_hi = 1e-8;
  int max_widen = 4;         // doublings per end
  int max_iterations = 40;   // bisection steps
  double probe_step = 5e-12; // monotonicity probe to the passing side
  // Set where nothing lies beyond the fail end (the pulse-width ramp bound: no full-swing pulse is
  // narrower than its ramp). The bound is never widened. It is the value (at_bound) only when it
  // and the pass end both pass; with the pass end failing, that end is widened, and a pass found
  // there fails the search as not monotonic.
  bool fail_end_is_bound = false;
};

struct Result {
  bool ok = false;
  double value = 0;          // passing end of the final bracket
  double fail_side = 0;      // failing end of the final bracket
  int simulations = 0;       // calls of f
  int widenings = 0;
  int iterations = 0;
  bool at_bound = false;     // value is the fail end's bound
  std::string reason;        // e.g. "pass end fails after 4 widenings", "not monotonic: ..."
};

Result bisect(const std::function<Probe(double)>& f, const Request& req);

}  // namespace decor::search
