#include "search/search.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace decor::search {

namespace {

std::string fmt_x(double x) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.6g", x);
  return buf;
}

void check_request(const std::function<Probe(double)>& f, const Request& r) {
  auto bad = [](const char* what) { throw std::invalid_argument(std::string("bisect: ") + what); };
  if (!f) bad("no predicate");
  if (!std::isfinite(r.pass_x) || !std::isfinite(r.fail_x)) bad("bracket end not finite");
  if (r.pass_x == r.fail_x) bad("pass end equals fail end");
  if (!(r.resolution > 0.0) || !std::isfinite(r.resolution)) bad("resolution must be positive");
  if (!std::isfinite(r.window_lo) || !std::isfinite(r.window_hi) || !(r.window_lo < r.window_hi))
    bad("window must be an ordered finite interval");
  if (r.pass_x < r.window_lo || r.pass_x > r.window_hi) bad("pass end outside the window");
  if (r.fail_x < r.window_lo || r.fail_x > r.window_hi) bad("fail end outside the window");
  if (r.max_widen < 0) bad("max_widen negative");
  if (r.max_iterations < 0) bad("max_iterations negative");
  if (!(r.probe_step > 0.0) || !std::isfinite(r.probe_step)) bad("probe_step must be positive");
}

}  // namespace

Result bisect(const std::function<Probe(double)>& f, const Request& req) {
  check_request(f, req);
  Result res;
  double pass = req.pass_x, fail = req.fail_x;
  res.value = pass;
  res.fail_side = fail;

  // one simulation
  std::string error;
  auto eval = [&](double x, Outcome& out) {
    ++res.simulations;
    const Probe p = f(x);
    if (p.outcome == Outcome::Pass || p.outcome == Outcome::Fail) {
      out = p.outcome;
      return true;
    }
    error = "simulation error at x=" + fmt_x(x) + ": " + p.reason;
    return false;
  };
  auto give_up = [&](const std::string& why) {
    res.ok = false;
    res.value = pass;
    res.fail_side = fail;
    res.reason = why;
    return res;
  };
  auto clamp = [&](double x) { return std::min(std::max(x, req.window_lo), req.window_hi); };

  // bracket ends
  Outcome at_pass = Outcome::Error, at_fail = Outcome::Error;
  if (!eval(pass, at_pass)) return give_up(error);
  if (!eval(fail, at_fail)) return give_up(error);

  // inverted bracket, no bound
  const bool inverted = at_pass == Outcome::Fail && at_fail == Outcome::Pass;
  if (inverted && !req.fail_end_is_bound)
    return give_up("bracket inverted: pass end x=" + fmt_x(pass) + " fails and fail end x=" +
                   fmt_x(fail) + " passes");

  // widening by doubling
  // The last misbehaving position becomes the other end: it lies across the threshold.
  auto widen = [&](double& end, double& other, Outcome wanted, const char* name) -> bool {
    const double anchor = other;
    Outcome got = wanted == Outcome::Pass ? Outcome::Fail : Outcome::Pass;
    int n = 0;
    while (got != wanted) {
      const double next = clamp(anchor + 2.0 * (end - anchor));
      if (n >= req.max_widen || next == end) {
        error = std::string(name) + " end " + (wanted == Outcome::Pass ? "fails" : "passes") +
                " after " + std::to_string(n) + " widenings";
        if (next == end && n < req.max_widen) error += " (at the window edge x=" + fmt_x(end) + ")";
        return false;
      }
      other = end;
      end = next;
      ++n;
      ++res.widenings;
      if (!eval(end, got)) return false;
    }
    return true;
  };

  // bound passes, pass end fails
  // Widen the pass end as the general rule does, and fail as not monotonic if it then passes: a
  // bound is the value only when both ends pass.
  if (inverted) {
    const double bound = fail, pass_failed = pass;
    if (!widen(pass, fail, Outcome::Pass, "pass")) return give_up(error);
    return give_up("not monotonic: fail end bound x=" + fmt_x(bound) + " passes and pass end x=" +
                   fmt_x(pass_failed) + " fails (passes at x=" + fmt_x(pass) + " after " +
                   std::to_string(res.widenings) + " widenings)");
  }

  // bound passes, pass end passes
  if (req.fail_end_is_bound && at_fail == Outcome::Pass) {
    res.ok = true;
    res.at_bound = true;
    res.value = fail;
    res.fail_side = fail;
    return res;
  }

  // misbehaving ends
  if (at_pass == Outcome::Fail && !widen(pass, fail, Outcome::Pass, "pass"))
    return give_up(error);
  if (at_fail == Outcome::Pass && !widen(fail, pass, Outcome::Fail, "fail"))
    return give_up(error);

  // bisection
  while (std::fabs(pass - fail) > req.resolution) {
    if (res.iterations >= req.max_iterations)
      return give_up("iteration limit " + std::to_string(req.max_iterations) + " reached");
    const double mid = 0.5 * (pass + fail);
    Outcome got = Outcome::Error;
    if (!eval(mid, got)) return give_up(error);
    ++res.iterations;
    (got == Outcome::Pass ? pass : fail) = mid;
  }

  // monotonicity probe
  const double dir = pass > fail ? 1.0 : -1.0;
  const double x_probe = clamp(pass + dir * req.probe_step);
  Outcome got = Outcome::Error;
  if (!eval(x_probe, got)) return give_up(error);
  if (got != Outcome::Pass)
    return give_up("not monotonic: fails at x=" + fmt_x(x_probe) + " beyond the passing result");

  res.ok = true;
  res.value = pass;
  res.fail_side = fail;
  return res;
}

}  // namespace decor::search
