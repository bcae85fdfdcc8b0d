// Bisection for constraint values (setup, hold, pulse width). Both ends of the bracket are
// simulated and widened by doubling where they misbehave, then the bracket is narrowed by halving
// or by Brent's interpolation on the probes' margins, and a last probe checks monotonicity.
#pragma once
#include <functional>
#include <optional>
#include <string>

namespace decor::search {

enum class Outcome { Pass, Fail, Error };

struct Probe {
  Outcome outcome = Outcome::Error;
  std::string reason;      // why it failed or erred
  // How far the point lies from the pass/fail threshold: > 0 on the passing side, < 0 on the
  // failing side, one unit within a search (e.g. 1.10 - delay/reference, or 0.1*vdd - excursion in
  // volts); absent where no figure exists (the output never took the data). 0 is taken on either
  // side; a margin that is not finite or has the wrong sign for the outcome fails the search.
  std::optional<double> margin = std::nullopt;
};

// either orientation: pass_x above or below fail_x
struct Request {
  double pass_x = 0;         // initial end expected to pass
  double fail_x = 0;         // initial end expected to fail
  double resolution = 1e-12; // stop when |pass - fail| <= resolution (1 ps)
  double window_lo = -1e-8;  // physical window for every end
  double window_hi = 1e-8;
  // every limit is a count, never a time
  int max_widen = 4;         // doublings per end
  int max_iterations = 40;   // steps inside the bracket
  double probe_step = 5e-12; // monotonicity probe to the passing side
  // Place the steps after the first by Brent's interpolation on the probes' margins where both
  // ends have one, bounded to one step more than halving needs; false: every step at the midpoint
  // (pure bisection).
  bool interpolate = true;
  // Set where nothing lies beyond the fail end (the pulse-width ramp bound: no full-swing pulse is
  // narrower than its ramp). The bound is never widened. It is the value (at_bound) only when it
  // and the pass end both pass; with the pass end failing, that end is widened, and a pass found
  // there fails the search as not monotonic.
  bool fail_end_is_bound = false;
  // Set where the window's edge on the fail side is such a bound and the fail end starts inside
  // the window (a seeded bracket): a fail end widened onto that edge that still passes there
  // makes the edge the value (at_bound), as fail_end_is_bound does for a fail end that starts on it.
  bool fail_window_is_bound = false;
  // A check of an expected value against a bound: pass_x and fail_x are the value plus and minus
  // the bound. Where the pass end passes and the fail end fails, the threshold lies between them
  // and the search stops there (Result::checked), with no step inside and no probe. Otherwise it
  // goes on as any search does (widening, steps, probe), and gives the value to the resolution.
  bool check_only = false;
};

struct Result {
  bool ok = false;
  double value = 0;          // passing end of the final bracket
  double fail_side = 0;      // failing end of the final bracket
  int simulations = 0;       // calls of f
  int widenings = 0;
  int iterations = 0;        // steps inside the bracket, interpolated ones included
  bool at_bound = false;     // value is the fail end's bound
  bool checked = false;      // check_only, and both ends behaved: the threshold lies between
                             // fail_side and value, not searched to the resolution
  bool unbracketed = false;  // an end still misbehaved after max_widen doublings or at the window's
                             // edge: the threshold lies beyond the bracket, not across it
  std::string reason;        // e.g. "pass end fails after 4 widenings", "not monotonic: ..."
};

Result bisect(const std::function<Probe(double)>& f, const Request& req);

}  // namespace decor::search
