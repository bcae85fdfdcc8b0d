#include "search/search.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>
#include <stdexcept>
#include <string>

namespace decor::search {

namespace {

std::string fmt_x(double x) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.6g", x);
  return buf;
}

// Interpolated steps (Request::interpolate)
constexpr double kMinStep = 0.95;    // shortest interpolated step, in resolutions
constexpr int kSpareSteps = 1;       // steps allowed beyond the count of pure bisection
constexpr double kCapShare = 0.999;  // keeps that count bound clear of rounding

// One step of Brent's method (the zeroin step) from margins: b is the bracket end with the smaller
// |margin|, c the other end, a the best end before the last step (a == c: none). d and e are the
// lengths of the last step and of the one before; on acceptance they shift. Returns the point, or
// nothing where Brent's tests take the midpoint: the last step did not improve the best margin, the
// step before last was shorter than tol, or the point would not lie well inside the bracket or
// would not be under half the step before last. A step shorter than tol is lengthened to tol toward
// c: past the estimated root, so that the bracket closes across it.
std::optional<double> brent_step(double a, double fa, double b, double fb, double c, double fc, double tol,
                                 double& d, double& e) {
  if (!(e >= tol) || !(std::fabs(fa) > std::fabs(fb)) || fc == 0.0) return std::nullopt;
  const double xm = 0.5 * (c - b);
  const double s = fb / fa;
  double p = 0, q = 0;
  if (a == c || a == b || fa == fc) {
    // secant through the ends
    p = 2.0 * xm * s;
    q = 1.0 - s;
  } else {
    // inverse quadratic through a, b and c
    const double qa = fa / fc, r = fb / fc;
    p = s * (2.0 * xm * qa * (qa - r) - (b - a) * (r - 1.0));
    q = (qa - 1.0) * (r - 1.0) * (s - 1.0);
  }
  if (p > 0) q = -q;
  p = std::fabs(p);
  if (!(2.0 * p < std::min(3.0 * xm * q - std::fabs(tol * q), std::fabs(e * q)))) return std::nullopt;
  const double step = p / q;
  if (!std::isfinite(step)) return std::nullopt;
  e = d;
  d = std::fabs(step);
  return std::fabs(step) > tol ? b + step : b + std::copysign(tol, xm);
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
  // A margin is refused where it is not finite or lies on the other side of the threshold than
  // the outcome: the search would place its steps on a figure that contradicts the result.
  std::string error;
  auto eval = [&](double x, Outcome& out, std::optional<double>& margin) {
    ++res.simulations;
    const Probe p = f(x);
    if (p.outcome == Outcome::Pass || p.outcome == Outcome::Fail) {
      const bool passed = p.outcome == Outcome::Pass;
      if (p.margin && !std::isfinite(*p.margin)) {
        error = "garbled probe at x=" + fmt_x(x) + ": margin " + fmt_x(*p.margin) + " is not finite";
        return false;
      }
      if (p.margin && (passed ? *p.margin < 0.0 : *p.margin > 0.0)) {
        error = "garbled probe at x=" + fmt_x(x) + ": " + (passed ? "passes" : "fails") + " with margin " +
                fmt_x(*p.margin) + ", on the " + (passed ? "failing" : "passing") + " side of the threshold";
        return false;
      }
      out = p.outcome;
      margin = p.margin;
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
  std::optional<double> m_pass, m_fail;  // the ends' margins
  if (!eval(pass, at_pass, m_pass)) return give_up(error);
  if (!eval(fail, at_fail, m_fail)) return give_up(error);

  // inverted bracket, no bound
  const bool inverted = at_pass == Outcome::Fail && at_fail == Outcome::Pass;
  if (inverted && !req.fail_end_is_bound)
    return give_up("bracket inverted: pass end x=" + fmt_x(pass) + " fails and fail end x=" +
                   fmt_x(fail) + " passes");

  // widening by doubling
  // The last misbehaving position becomes the other end: it lies across the threshold. A fail end
  // that passes on the fail side's window edge, where that edge is a bound, stops there (on_bound).
  const double fail_edge = req.pass_x > req.fail_x ? req.window_lo : req.window_hi;
  bool on_bound = false;
  auto widen = [&](double& end, std::optional<double>& m_end, double& other, std::optional<double>& m_other,
                   Outcome wanted, const char* name) -> bool {
    const double anchor = other;
    Outcome got = wanted == Outcome::Pass ? Outcome::Fail : Outcome::Pass;
    int n = 0;
    while (got != wanted) {
      if (wanted == Outcome::Fail && req.fail_window_is_bound && end == fail_edge) {
        on_bound = true;
        return true;
      }
      const double next = clamp(anchor + 2.0 * (end - anchor));
      if (n >= req.max_widen || next == end) {
        res.unbracketed = true;
        error = std::string(name) + " end " + (wanted == Outcome::Pass ? "fails" : "passes") +
                " after " + std::to_string(n) + " widenings";
        if (next == end && n < req.max_widen) error += " (at the window edge x=" + fmt_x(end) + ")";
        return false;
      }
      other = end;
      m_other = m_end;
      end = next;
      ++n;
      ++res.widenings;
      if (!eval(end, got, m_end)) return false;
    }
    return true;
  };

  // bound passes, pass end fails
  // Widen the pass end as the general rule does, and fail as not monotonic if it then passes: a
  // bound is the value only when both ends pass.
  if (inverted) {
    const double bound = fail, pass_failed = pass;
    if (!widen(pass, m_pass, fail, m_fail, Outcome::Pass, "pass")) return give_up(error);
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

  // a check of a value against a bound: both ends behave, so the threshold lies between them
  if (req.check_only && at_pass == Outcome::Pass && at_fail == Outcome::Fail) {
    res.ok = true;
    res.checked = true;
    res.value = pass;
    res.fail_side = fail;
    return res;
  }

  // misbehaving ends
  if (at_pass == Outcome::Fail && !widen(pass, m_pass, fail, m_fail, Outcome::Pass, "pass"))
    return give_up(error);
  if (at_fail == Outcome::Pass && !widen(fail, m_fail, pass, m_pass, Outcome::Fail, "fail"))
    return give_up(error);
  if (on_bound) {
    res.ok = true;
    res.at_bound = true;
    res.value = fail;
    res.fail_side = fail;
    return res;
  }

  // bisection, or steps placed on the margins
  // The first step is the midpoint: a seeded bracket is centred on the expected value, and its ends
  // lie where the margin is far from straight. A later step is Brent's (brent_step) where both ends
  // have a margin and the bracket has at least halved over the last two steps; else, or where the
  // point would not lie strictly inside, the midpoint. Every point is then kept within a distance
  // of the midpoint that still brings the bracket to the resolution in at most kSpareSteps steps
  // more than halving needs (the projection step of Oliveira and Takahashi's ITP method): a
  // margin that misleads, as a step-like one, costs at most that.
  int n_halving = 0;
  for (double w = std::fabs(pass - fail); w > req.resolution; w *= 0.5) ++n_halving;
  const int n_cap = n_halving + kSpareSteps;
  std::optional<double> prev_x, prev_m;       // the best end before the last step, and its margin
  double step_1 = std::fabs(pass - fail);     // length of the last step
  double step_2 = step_1;                     // and of the one before
  std::optional<double> width_1, width_2;     // bracket width before the last step, before the one before
  while (std::fabs(pass - fail) > req.resolution) {
    if (res.iterations >= req.max_iterations)
      return give_up("iteration limit " + std::to_string(req.max_iterations) + " reached");
    const double width = std::fabs(pass - fail);
    const double mid = 0.5 * (pass + fail);
    double x = mid;
    // the end with the smaller |margin|, where both ends have one
    std::optional<bool> best_is_pass;
    if (req.interpolate && m_pass && m_fail) best_is_pass = std::fabs(*m_pass) <= std::fabs(*m_fail);
    if (req.interpolate) {
      const bool halved = !width_2 || width <= 0.5 * *width_2;
      std::optional<double> at;
      if (res.iterations >= 1 && best_is_pass && halved) {
        const double b = *best_is_pass ? pass : fail, fb = *best_is_pass ? *m_pass : *m_fail;
        const double c = *best_is_pass ? fail : pass, fc = *best_is_pass ? *m_fail : *m_pass;
        const double a = prev_x ? *prev_x : c, fa = prev_x ? *prev_m : fc;
        at = brent_step(a, fa, b, fb, c, fc, kMinStep * req.resolution, step_1, step_2);
        if (at && !(*at > std::min(pass, fail) && *at < std::max(pass, fail))) at.reset();
      }
      if (at) {
        x = *at;
      } else {
        step_1 = step_2 = 0.5 * width;
      }
      const double cap = kCapShare * req.resolution * std::ldexp(1.0, n_cap - res.iterations - 1);
      const double r = std::max(0.0, cap - 0.5 * width);
      if (std::fabs(x - mid) > r) x = mid + std::copysign(r, x - mid);
    }
    Outcome got = Outcome::Error;
    std::optional<double> m;
    if (!eval(x, got, m)) return give_up(error);
    ++res.iterations;
    // the best end before this step; a point on its other side makes the bracket [best end, x]
    prev_x.reset();
    prev_m.reset();
    if (best_is_pass) {
      prev_x = *best_is_pass ? pass : fail;
      prev_m = *best_is_pass ? m_pass : m_fail;
    }
    const bool across = best_is_pass && *best_is_pass != (got == Outcome::Pass);
    if (got == Outcome::Pass) {
      pass = x;
      m_pass = m;
    } else {
      fail = x;
      m_fail = m;
    }
    width_2 = width_1;
    width_1 = width;
    if (across) step_1 = step_2 = std::fabs(pass - fail);
  }

  // monotonicity probe
  const double dir = pass > fail ? 1.0 : -1.0;
  const double x_probe = clamp(pass + dir * req.probe_step);
  Outcome got = Outcome::Error;
  std::optional<double> m_probe;
  if (!eval(x_probe, got, m_probe)) return give_up(error);
  if (got != Outcome::Pass)
    return give_up("not monotonic: fails at x=" + fmt_x(x_probe) + " beyond the passing result");

  res.ok = true;
  res.value = pass;
  res.fail_side = fail;
  return res;
}

}  // namespace decor::search
