// Bisection for constraint values (setup, hold, pulse width): bracket checked at both ends, a
// failing end widened outward by doubling a bounded number of times within a physical window,
// bisection to a resolution, then a probe a fixed step to the passing side (monotonicity, R3).
// Every count is a count, never a time.
#pragma once
#include <functional>
#include <string>

namespace decor::search {

enum class Outcome { Pass, Fail, Error };

struct Probe {
  Outcome outcome = Outcome::Error;
  std::string reason;      // why it failed or erred, for the report
};

// The quantity x is searched between a passing and a failing value. The pass side may lie above
// or below the fail side (pass_x > fail_x or pass_x < fail_x); the search keeps that orientation.
struct Request {
  double pass_x = 0;         // initial end expected to pass
  double fail_x = 0;         // initial end expected to fail
  double resolution = 1e-12; // stop when |pass - fail| <= resolution (1 ps)
  double window_lo = -1e-8;  // the physical window: no end is moved outside it
  double window_hi = 1e-8;
  int max_widen = 4;         // doublings of an end that does not behave, per end
  int max_iterations = 40;   // bisection steps after the bracket holds
  double probe_step = 5e-12; // monotonicity probe to the passing side of the result
  // Where no value beyond the fail end exists (the ramp bound of a pulse width: no full-swing
  // pulse is narrower than its ramp), the fail end is a hard bound: if it passes, it is the value
  // (at_bound) and nothing is bisected; it is never widened.
  bool fail_end_is_bound = false;
};

struct Result {
  bool ok = false;
  double value = 0;          // the passing end of the final bracket
  double fail_side = 0;      // the failing end of the final bracket
  int simulations = 0;       // how many times f was called
  int widenings = 0;
  int iterations = 0;
  bool at_bound = false;     // the value is the fail end's bound, which passed (fail_end_is_bound)
  std::string reason;        // why it failed: "pass end fails after 4 widenings", "not monotonic: ...",
                             // "iteration limit 40 reached", "simulation error: ..."
};

Result bisect(const std::function<Probe(double)>& f, const Request& req);

}  // namespace decor::search
