// Rising-edge flip-flops (kind ff): CLK->Q, setup_rising and hold_rising per `when` and data edge,
// and CLK's narrowest high and low pulses, with Q watched. Every point first stores a known start
// value with an init edge of CLK, then moves the inputs to its own levels before the measured edge.
#include "bench/flop.h"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <stdexcept>

namespace decor::bench {

using measure::Edge;
using nlohmann::json;

namespace {

constexpr double kGap = 0.15 * kNs;        // between events that no table indexes
constexpr double kInitHigh = kFlopInitHigh;
constexpr double kDataLead = kFlopDataLead;
constexpr double kOldHold = kFlopOldHold;
constexpr double kSettled = 0.02;          // CLK->Q points: Q within 2% of the rail
constexpr int kSettleRetries = 3;          // window doublings while Q has not settled

double level_v(const Ctx& c, int level) { return level ? c.vdd : 0.0; }

search::Probe verdict(search::Outcome o, std::string reason, std::optional<double> margin = std::nullopt) {
  search::Probe p;
  p.outcome = o;
  p.reason = std::move(reason);
  p.margin = margin;
  return p;
}

std::string text_of(const std::map<std::string, int>& levels, const FlopLogic& f) {
  return kit::when_text(levels, f.data_inputs);
}

// file:line and the arc's name (its when included)
std::string arc_label(const config::ArcDecl& a) { return a.origin + ": " + arc_name(a); }

bool is_data_input(const FlopLogic& f, const std::string& n) {
  return std::find(f.data_inputs.begin(), f.data_inputs.end(), n) != f.data_inputs.end();
}

// the arc's side levels on the inputs (free inputs low), and the stored value an output literal
// names
struct SideLevels {
  std::map<std::string, int> inputs;
  std::optional<int> q;
};

SideLevels side_levels(const FlopLogic& f, const config::ArcDecl& a, const std::string& moving) {
  SideLevels s;
  for (const auto& [n, v] : a.side) {
    if (n == moving) throw std::runtime_error(arc_label(a) + ": its levels hold its own pin " + n);
    if (n == f.clock) throw std::runtime_error(arc_label(a) + ": its levels hold the clock " + n);
    auto inv = f.inverted.find(n);
    if (inv != f.inverted.end()) {
      const int q = inv->second ? 1 - v : v;
      if (s.q && *s.q != q) throw std::runtime_error(arc_label(a) + ": its outputs disagree on " + f.iq);
      s.q = q;
      continue;
    }
    if (!is_data_input(f, n))
      throw std::runtime_error(arc_label(a) + ": its levels name " + n + ", which is no input or output of the flop");
    s.inputs[n] = v;
  }
  for (const auto& n : f.data_inputs)
    if (n != moving && !s.inputs.count(n)) s.inputs[n] = 0;
  return s;
}

// ---- the init edge

struct Prefix {
  Pwl clk{0.0};
  double t_init = 0, t_move = 0, t_base = 0;
};

// The DC point leaves the slave holding whatever it settled to, so CLK first rises with inputs
// that store the wanted value. The point's inputs start at `init` (base_point); CLK rises at
// t_init, and with clk_falls falls kInitHigh later; the inputs then move to `own` at t_move.
// t_base: the earliest start of the point's own ramps.
Prefix init_edge(const Ctx& c, const std::map<std::string, int>& init, const std::map<std::string, int>& own,
                 bool clk_falls, Point& p) {
  Prefix x;
  const double ra = rt(c, c.aux);
  x.t_init = kLead + ra / 2;
  x.clk.ramp(x.t_init, c.vdd, c.aux, c.th, c.vdd);
  if (clk_falls) {
    x.clk.ramp(x.t_init + kInitHigh, 0.0, c.aux, c.th, c.vdd);
    x.t_move = x.t_init + kInitHigh + ra / 2 + kGap + ra / 2;
  } else {
    x.t_move = x.t_init + kInitHigh;
  }
  for (const auto& [n, v] : own)
    if (init.at(n) != v) p.sources.at(n).ramp(x.t_move, level_v(c, v), c.aux, c.th, c.vdd);
  x.t_base = x.t_move + ra / 2 + kGap;
  return x;
}

MeasureFn q_measure(const Ctx& c, const std::string& clk, const std::string& out, int q0, double t_from,
                    double t_stop) {
  const double vdd = c.vdd;
  const auto th = c.th;
  const std::string k = lower(clk), o = lower(out);
  return [=](const spice::Vectors& v) { return q_json(q_seen(wave(v, k), wave(v, o), q0, t_from, t_stop, vdd, th)); };
}

std::string rule_text(const config::ArcDecl& a, const FlopCase& k) {
  return k.rule == FlopRule::Pushout
             ? fmt::format("{} takes {} within {}x the reference CLK->{} and keeps it", a.output, k.sampled, kPushout,
                           a.output)
             : fmt::format("{} stays {}, no excursion above {} of the swing", a.output, k.q0, kGlitch);
}

}  // namespace

// ---- logic

FlopLogic flop_logic(const config::CellDecl& d) {
  if (d.kind != "ff") throw std::runtime_error(d.file + ": kind '" + d.kind + "' is no flip-flop");
  auto key = [&](const char* k) {
    auto it = d.storage.find(k);
    if (it == d.storage.end() || it->second.empty())
      throw std::runtime_error(d.file + ": storage of a flop lacks '" + k + "'");
    return it->second;
  };
  FlopLogic f;
  f.iq = key("iq");
  f.iq_n = key("iq_n");
  f.clock = key("clocked_on");
  f.next_state = kit::Function::parse(key("next_state"), d.file + ": next_state");
  bool clock_found = false;
  for (const auto& p : d.pins) {
    if (p.direction == "input") {
      if (p.name == f.clock) clock_found = true;
      else f.data_inputs.push_back(p.name);
    } else if (p.direction == "output") {
      if (p.function == f.iq) f.inverted[p.name] = false;
      else if (p.function == f.iq_n) f.inverted[p.name] = true;
      else
        throw std::runtime_error(fmt::format("{}: output {}'s function '{}' is neither {} nor {}", d.file, p.name,
                                             p.function, f.iq, f.iq_n));
    }
  }
  if (!clock_found) throw std::runtime_error(d.file + ": clocked_on '" + f.clock + "' is no input pin");
  if (f.data_inputs.empty()) throw std::runtime_error(d.file + ": a flop with no input but its clock");
  return f;
}

int stored_value(const FlopLogic& f, const std::map<std::string, int>& levels, int iq) {
  auto l = levels;
  l[f.iq] = iq;
  return f.next_state.eval(l);
}

std::map<std::string, int> init_levels(const FlopLogic& f, const std::map<std::string, int>& own, int q0) {
  for (const auto& n : f.data_inputs)
    if (!own.count(n)) throw std::runtime_error("init levels: the point's levels lack the input " + n);
  auto stores = [&](const std::map<std::string, int>& l) {
    return stored_value(f, l, 0) == q0 && stored_value(f, l, 1) == q0;
  };
  if (stores(own)) return own;
  const size_t n = f.data_inputs.size();
  if (n > 20) throw std::runtime_error("init levels: too many inputs to search");
  std::map<std::string, int> best;
  size_t best_d = n + 1;
  for (unsigned long k = 0; k < (1ul << n); ++k) {
    std::map<std::string, int> cand;
    size_t d = 0;
    for (size_t i = 0; i < n; ++i) {
      const int bit = static_cast<int>((k >> (n - 1 - i)) & 1ul);
      cand[f.data_inputs[i]] = bit;
      if (own.at(f.data_inputs[i]) != bit) ++d;
    }
    // strictly fewer changes only: among equals the first in binary order stays
    if (d < best_d && stores(cand)) {
      best = cand;
      best_d = d;
    }
  }
  if (best_d > n) throw std::runtime_error(fmt::format("init levels: no input levels store {} whatever {} holds", q0, f.iq));
  return best;
}

const char* rule_name(FlopRule r) { return r == FlopRule::Pushout ? "pushout" : "still"; }

FlopCase flop_case(const FlopLogic& f, const config::ArcDecl& a, Edge e, bool hold) {
  if (a.related_pin != f.clock)
    throw std::runtime_error(arc_label(a) + ": related_pin is not clocked_on " + f.clock);
  if (!is_data_input(f, a.pin)) throw std::runtime_error(arc_label(a) + ": " + a.pin + " is no non-clock input");
  if (!f.inverted.count(a.output)) throw std::runtime_error(arc_label(a) + ": watched output '" + a.output + "' is no output");
  const SideLevels s = side_levels(f, a, a.pin);
  FlopCase k;
  k.pin = a.pin;
  k.old_levels = k.new_levels = s.inputs;
  k.old_levels[a.pin] = e == Edge::Rise ? 0 : 1;
  k.new_levels[a.pin] = 1 - k.old_levels[a.pin];
  if (s.q) {
    k.q0 = *s.q;
  } else {
    // Q starts at the value that the levels the check does not sample store: a setup starts from
    // what the old levels store, a hold from what the new ones store, so that Q must take the
    // sampled value in both (a hold that started at the old value would only have to stay, which
    // holds up to some ps longer)
    const auto& start = hold ? k.new_levels : k.old_levels;
    const int q_a = stored_value(f, start, 0), q_b = stored_value(f, start, 1);
    if (q_a != q_b)
      throw std::runtime_error(fmt::format("{}: the {} levels {} do not fix the stored value: the when must name {}",
                                           arc_label(a), hold ? "new" : "old", text_of(start, f), a.output));
    k.q0 = q_a;
  }
  const int n_old = stored_value(f, k.old_levels, k.q0), n_new = stored_value(f, k.new_levels, k.q0);
  if (n_old == n_new)
    throw std::runtime_error(fmt::format("{}: {} does not decide next_state '{}' under {} with {} = {}", arc_label(a),
                                         a.pin, f.next_state.text(), text_of(s.inputs, f), f.iq, k.q0));
  k.sampled = hold ? n_old : n_new;
  k.rule = k.sampled != k.q0 ? FlopRule::Pushout : FlopRule::Still;
  k.init = init_levels(f, k.old_levels, k.q0);
  return k;
}

FlopCase pulse_case(const FlopLogic& f, const config::ArcDecl& a, Edge e) {
  if (a.pin != f.clock || a.related_pin != f.clock)
    throw std::runtime_error(arc_label(a) + ": a pulse width of a pin other than clocked_on " + f.clock);
  if (!is_data_input(f, a.data)) throw std::runtime_error(arc_label(a) + ": data '" + a.data + "' is no non-clock input");
  if (!f.inverted.count(a.output)) throw std::runtime_error(arc_label(a) + ": watched output '" + a.output + "' is no output");
  const SideLevels s = side_levels(f, a, a.data);
  if (s.q) throw std::runtime_error(arc_label(a) + ": a pulse width holds no output level");
  FlopCase k;
  k.pin = a.data;
  k.old_levels = k.new_levels = s.inputs;
  k.old_levels[a.data] = e == Edge::Rise ? 0 : 1;
  k.new_levels[a.data] = 1 - k.old_levels[a.data];
  const int o0 = stored_value(f, k.old_levels, 0), o1 = stored_value(f, k.old_levels, 1);
  const int n0 = stored_value(f, k.new_levels, 0), n1 = stored_value(f, k.new_levels, 1);
  if (o0 != o1 || n0 != n1 || o0 == n0)
    throw std::runtime_error(fmt::format("{}: data {} does not decide next_state '{}' under {} whatever {} holds",
                                         arc_label(a), a.data, f.next_state.text(), text_of(s.inputs, f), f.iq));
  k.q0 = o0;
  k.sampled = n0;
  k.rule = FlopRule::Pushout;
  k.init = init_levels(f, k.old_levels, k.q0);
  return k;
}

DelayState delay_state(const FlopLogic& f, const config::ArcDecl& a, const std::map<std::string, int>& side) {
  DelayState st;
  st.side = side;
  for (const auto& [n, v] : side)
    if (!is_data_input(f, n))
      throw std::runtime_error(fmt::format("{}: side state {} names {}, which is no non-clock input", arc_label(a),
                                           text_of(side, f), n));
  std::vector<std::string> free;
  for (const auto& n : f.data_inputs)
    if (!side.count(n)) free.push_back(n);
  if (free.size() != 1)
    throw std::runtime_error(fmt::format("{}: side state {} leaves {} non-clock inputs free; one decides", arc_label(a),
                                         text_of(side, f), free.size()));
  st.data = free.front();
  auto l = side;
  l[st.data] = 0;
  const int a0 = stored_value(f, l, 0), b0 = stored_value(f, l, 1);
  l[st.data] = 1;
  const int a1 = stored_value(f, l, 0), b1 = stored_value(f, l, 1);
  if (a0 != b0 || a1 != b1 || a0 == a1)
    throw std::runtime_error(fmt::format("{}: in side state {}, {} does not decide next_state '{}' whatever {} holds",
                                         arc_label(a), text_of(side, f), st.data, f.next_state.text(), f.iq));
  st.store_0 = a0 == 0 ? 0 : 1;
  return st;
}

// ---- what Q shows

QSeen q_seen(const measure::Wave& clk, const measure::Wave& q, int q0, double t_from, double t_stop, double vdd,
             const measure::Thresholds& th) {
  QSeen g;
  // the stop time as the simulator reached it
  if (!q.t.empty()) t_stop = std::min(t_stop, q.t.back());
  const Edge away = q0 ? Edge::Fall : Edge::Rise;
  g.t_clk = measure::input_mid(clk, Edge::Rise, vdd, th, t_from);
  if (g.t_clk && *g.t_clk > t_stop) g.t_clk.reset();
  g.q_start = measure::value_at(q, t_from);
  g.t_out = measure::cross(q, vdd * (away == Edge::Rise ? th.output_rise : th.output_fall), away, t_from);
  if (g.t_out && *g.t_out > t_stop) g.t_out.reset();
  if (g.t_out) {
    const Edge toward = measure::opposite(away);
    auto back = measure::cross(q, vdd * (toward == Edge::Rise ? th.output_rise : th.output_fall), toward, *g.t_out);
    g.back = back && *back <= t_stop;
    auto oe = measure::output_edge(q, away, vdd, th, t_from);
    if (oe && oe->t_mid <= t_stop) g.s_out = oe->slew;
  }
  g.end = measure::value_at(q, t_stop);
  g.excursion = measure::max_excursion(q, q0 ? vdd : 0.0, t_from, t_stop);
  return g;
}

json q_json(const QSeen& g) {
  return {{"t_clk", num_or_null(g.t_clk)}, {"q_start", g.q_start}, {"t_out", num_or_null(g.t_out)},
          {"back", g.back},               {"end", g.end},         {"excursion", g.excursion},
          {"s_out", num_or_null(g.s_out)}};
}

QSeen q_from_json(const json& j) {
  auto opt = [&](const char* k) {
    return j.at(k).is_null() ? std::nullopt : std::optional<double>(j.at(k).get<double>());
  };
  QSeen g;
  g.t_clk = opt("t_clk");
  g.q_start = j.at("q_start").get<double>();
  g.t_out = opt("t_out");
  g.back = j.at("back").get<bool>();
  g.end = j.at("end").get<double>();
  g.excursion = j.at("excursion").get<double>();
  g.s_out = opt("s_out");
  return g;
}

namespace {

// an error when the window has no CLK edge or Q did not start at q0
std::optional<search::Probe> window_error(const QSeen& g, int q0, double vdd) {
  if (!g.t_clk) return verdict(search::Outcome::Error, "no CLK rise in the window");
  if (std::abs(g.q_start - (q0 ? vdd : 0.0)) > kGlitch * vdd)
    return verdict(search::Outcome::Error,
                   fmt::format("Q at {:.3g} V as the window opened: the init edge did not store {}", g.q_start, q0));
  return std::nullopt;
}

}  // namespace

search::Probe judge_pushout(const QSeen& g, int q0, double d_ref, double vdd) {
  using search::Outcome;
  if (auto err = window_error(g, q0, vdd)) return *err;
  if (!(d_ref > 0)) return verdict(Outcome::Error, "reference CLK->Q is not positive");
  if (!g.t_out) return verdict(Outcome::Fail, fmt::format("Q never took {}", 1 - q0));
  const double d = *g.t_out - *g.t_clk;
  const double margin = kPushout - d / d_ref;
  if (margin < 0) return verdict(Outcome::Fail, fmt::format("pushout {:.3g}", d / d_ref), margin);
  if (g.back) return verdict(Outcome::Fail, "Q crossed back through 50%");
  const double target = q0 ? 0.0 : vdd;
  if (std::abs(g.end - target) > kGlitch * vdd) return verdict(Outcome::Fail, fmt::format("Q ends at {:.3g} V", g.end));
  return verdict(Outcome::Pass, "", margin);
}

search::Probe judge_still(const QSeen& g, int q0, double vdd) {
  using search::Outcome;
  if (auto err = window_error(g, q0, vdd)) return *err;
  const double margin = kGlitch * vdd - g.excursion;
  if (margin < 0) return verdict(Outcome::Fail, fmt::format("Q moved {:.3g} V from {}", g.excursion, q0), margin);
  return verdict(Outcome::Pass, "", margin);
}

// ---- rendered points

FlopPlan flop_constraint_plan(const Ctx& c, const config::ArcDecl& a, const FlopCase& k, Edge e, bool hold,
                              double s_rel, double s_con, double x, double d_ref, double q_slew, double tmax) {
  FlopPlan fp;
  const double rr = rt(c, s_rel), rc = rt(c, s_con);
  const double before = hold ? -x : x;   // the pin's 50% before CLK's
  auto side = k.old_levels;
  side.erase(k.pin);
  std::vector<std::string> order;
  for (const auto& [n, v] : k.old_levels) order.push_back(n);
  fp.p = base_point(c, hold ? "flop_hold" : "flop_setup",
                    fmt::format("{} {} {} {} rises, side {}, Q0 = {} stored by the init edge ({}); {}", k.pin,
                                measure::edge_name(e), hold ? "after" : "before", a.related_pin,
                                side.empty() ? "none" : kit::when_text(side, order), k.q0,
                                kit::when_text(k.init, order), rule_text(a, k)),
                    k.init);
  Prefix pre = init_edge(c, k.init, k.old_levels, true, fp.p);
  fp.t_init = pre.t_init;
  // the old levels stand kOldHold before the earlier of the two measured ramps
  const double t_first = pre.t_move + rt(c, c.aux) / 2 + kOldHold;
  fp.t_clk = std::max(t_first + rc / 2 + before, t_first + rr / 2);
  fp.t_data = fp.t_clk - before;
  pre.clk.ramp(fp.t_clk, c.vdd, s_rel, c.th, c.vdd);
  fp.p.sources.at(a.related_pin) = pre.clk;
  fp.p.sources.at(k.pin).ramp(fp.t_data, level_v(c, k.new_levels.at(k.pin)), s_con, c.th, c.vdd);
  fp.t_from = std::min(fp.t_clk - rr / 2, fp.t_data - rc / 2);
  fp.p.t_stop = std::max(fp.t_clk + rr / 2, fp.t_data + rc / 2) + kPushout * d_ref + 0.3 * kNs + 3 * q_slew;
  fp.p.t_max = tmax;
  return fp;
}

FlopPlan flop_pulse_plan(const Ctx& c, const config::ArcDecl& a, const FlopCase& k, Edge e, bool high, double slew,
                         double w, double d_ref, double q_slew, double tmax) {
  FlopPlan fp;
  const double r = rt(c, slew), ra = rt(c, c.aux);
  std::vector<std::string> order;
  for (const auto& [n, v] : k.old_levels) order.push_back(n);
  const std::string rule = fmt::format("{} takes {} within {}x the wide-pulse CLK->{} and keeps it", a.output, k.sampled,
                                       kPushout, a.output);
  if (high) {
    // the init edge stores Q0 from levels near the new ones; the inputs then move to the new levels
    const FlopLogic f = flop_logic(c.S.decl);
    const auto init = init_levels(f, k.new_levels, k.q0);
    fp.p = base_point(c, "flop_pulse",
                      fmt::format("{} high pulse, {} {} set before it ({}), Q0 = {} stored by the init edge ({}); {}",
                                  a.pin, k.pin, measure::edge_name(e), kit::when_text(k.new_levels, order), k.q0,
                                  kit::when_text(init, order), rule),
                      init);
    Prefix pre = init_edge(c, init, k.new_levels, true, fp.p);
    fp.t_init = pre.t_init;
    fp.t_data = pre.t_move;
    fp.t_clk = pre.t_move + ra / 2 + kOldHold + r / 2;
    pre.clk.ramp(fp.t_clk, c.vdd, slew, c.th, c.vdd).ramp(fp.t_clk + w, 0.0, slew, c.th, c.vdd);
    fp.p.sources.at(a.pin) = pre.clk;
    fp.t_from = fp.t_clk - r / 2;
    fp.p.t_stop = std::max(fp.t_clk + kPushout * d_ref, fp.t_clk + w + r / 2) + 0.3 * kNs + 3 * q_slew;
  } else {
    // the init edge stores Q0 and CLK stays high; the data changes, then the low pulse
    fp.p = base_point(c, "flop_pulse",
                      fmt::format("{} low pulse after {} {} while {} is high ({} before), Q0 = {} stored by the init "
                                  "edge ({}); {}",
                                  a.pin, k.pin, measure::edge_name(e), a.pin, kit::when_text(k.old_levels, order), k.q0,
                                  kit::when_text(k.init, order), rule),
                      k.init);
    Prefix pre = init_edge(c, k.init, k.old_levels, false, fp.p);
    fp.t_init = pre.t_init;
    fp.t_data = pre.t_move + ra / 2 + kOldHold + ra / 2;
    fp.p.sources.at(k.pin).ramp(fp.t_data, level_v(c, k.new_levels.at(k.pin)), c.aux, c.th, c.vdd);
    const double t_down = fp.t_data + ra / 2 + kGap + r / 2;
    fp.t_clk = t_down + w;
    pre.clk.ramp(t_down, 0.0, slew, c.th, c.vdd).ramp(fp.t_clk, c.vdd, slew, c.th, c.vdd);
    fp.p.sources.at(a.pin) = pre.clk;
    fp.t_from = t_down - r / 2;
    fp.p.t_stop = fp.t_clk + r / 2 + kPushout * d_ref + 0.3 * kNs + 3 * q_slew;
  }
  fp.p.t_max = tmax;
  return fp;
}

// ---- setup and hold

namespace {

// The reference of the arc's data edge e: the first of (e far on the check's side of CLK, the
// other edge there, e far on the other side, the other edge there) that changes Q. The data edge,
// 2 ns away from CLK's ramp, ramps at the auxiliary slew whatever the entry's constrained slew:
// CLK->Q with the data settled does not depend on it, so the reference is one a CLK slew and data
// edge.
Reference flop_reference(const Ctx& c, const FlopLogic& f, const config::ArcDecl& a, Edge e, double s_rel) {
  const double s_con = c.aux;
  const double far = rt(c, s_rel) / 2 + rt(c, s_con) / 2 + 2.0 * kNs;
  const Edge other = measure::opposite(e);
  // a hold's reference from the hold side, so that Q moves the way the check watches it
  const bool side = a.bench == "flop_hold";
  const std::vector<std::pair<Edge, bool>> candidates = {{e, side}, {other, side}, {e, !side}, {other, !side}};
  for (const auto& [edge, hold] : candidates) {
    const FlopCase k = flop_case(f, a, edge, hold);
    if (k.sampled == k.q0) continue;
    return run_reference(c, std::min(s_rel, s_con), [&, edge = edge, hold = hold](double tmax) {
      FlopPlan fp = flop_constraint_plan(c, a, k, edge, hold, s_rel, s_con, far, 1.0 * kNs, 0.5 * kNs, tmax);
      fp.p.bench = "flop_reference";
      return ReferencePlan{fp.p, take_measure(c, "", a.output, k.q0 ? Edge::Fall : Edge::Rise, fp.t_from, fp.p.t_stop),
                           fp.t_clk};
    });
  }
  return {false, "reference: no data edge of " + arc_name(a) + " changes " + a.output, 0, 0, 0};
}

struct Prepared {
  FlopCase k;
  Reference ref;
  double tmax = 0;
};

Prepared prepare(const Ctx& c, const config::ArcDecl& a, Edge e, double s_rel, double s_con) {
  const FlopLogic f = flop_logic(c.S.decl);
  Prepared pr;
  pr.k = flop_case(f, a, e, a.bench == "flop_hold");
  pr.ref = flop_reference(c, f, a, e, s_rel);
  if (pr.ref.ok) pr.tmax = std::min({s_rel, s_con, pr.ref.q_slew}) / 5.0;
  return pr;
}

search::Probe probe_at(const Ctx& c, const config::ArcDecl& a, Edge e, double s_rel, double s_con, double x,
                       const Prepared& pr) {
  const bool hold = a.bench == "flop_hold";
  FlopPlan fp = flop_constraint_plan(c, a, pr.k, e, hold, s_rel, s_con, x, pr.ref.d, pr.ref.q_slew, pr.tmax);
  auto r = c.R.run(fp.p, q_measure(c, a.related_pin, a.output, pr.k.q0, fp.t_from, fp.p.t_stop));
  if (!r.ok) return verdict(search::Outcome::Error, r.error);
  const QSeen g = q_from_json(r.values);
  return pr.k.rule == FlopRule::Pushout ? judge_pushout(g, pr.k.q0, pr.ref.d, c.vdd) : judge_still(g, pr.k.q0, c.vdd);
}

void check_constraint_arc(const config::ArcDecl& a) {
  if (a.bench != "flop_setup" && a.bench != "flop_hold")
    throw std::runtime_error(a.origin + ": bench " + a.bench + " is no flop setup or hold");
}

}  // namespace

search::Probe flop_probe(const Ctx& c, const config::ArcDecl& a, Edge e, double s_rel, double s_con, double x) {
  check_constraint_arc(a);
  const Prepared pr = prepare(c, a, e, s_rel, s_con);
  if (!pr.ref.ok) return verdict(search::Outcome::Error, pr.ref.error);
  return probe_at(c, a, e, s_rel, s_con, x, pr);
}

SearchedValue flop_constraint_entry(const Ctx& c, const config::ArcDecl& a, Edge e, double s_rel, double s_con,
                                    std::optional<Seed> seed) {
  check_constraint_arc(a);
  const Prepared pr = prepare(c, a, e, s_rel, s_con);
  if (!pr.ref.ok) return {false, 0, pr.ref.error};
  const double rr = rt(c, s_rel), rc = rt(c, s_con);
  const double far = rr / 2 + rc / 2 + 2.0 * kNs;
  auto f = [&](double x) { return probe_at(c, a, e, s_rel, s_con, x, pr); };
  // both pass on the larger offset: setup with the pin early, hold with it late
  search::Request q = a.bench == "flop_hold" ? constraint_request(rr / 2 + rc / 2 + 0.3 * kNs, -far, -4 * far, 4 * far)
                                             : constraint_request(far, -(rr / 2 + rc / 2 + 0.3 * kNs), -4 * far, 4 * far);
  // a seeded search starts again from q where its ends still misbehave after their doublings
  auto res = seed ? seeded_bisect(f, seeded_request(*seed, far), q) : search::bisect(f, q);
  if (!res.ok) return {false, 0, res.reason};
  return {true, res.value, "", res.checked};
}

// ---- pulse width

SearchedValue flop_pulse_entry(const Ctx& c, const config::ArcDecl& a, bool high, double slew,
                               std::optional<Seed> seed) {
  if (a.bench != "flop_pulse") throw std::runtime_error(a.origin + ": bench " + a.bench + " is no flop pulse width");
  const FlopLogic f = flop_logic(c.S.decl);
  const double r = rt(c, slew);
  const double wide = r + 2.0 * kNs;
  const std::string which = high ? "high" : "low";
  std::vector<std::function<search::Probe(double)>> cases;
  std::vector<std::string> where;
  for (Edge e : {Edge::Rise, Edge::Fall}) {
    const FlopCase k = pulse_case(f, a, e);
    where.push_back(fmt::format("{} pulse, {} {}, slew {} ns", which, a.data, measure::edge_name(e), slew / kNs));
    const Edge q_edge = k.q0 ? Edge::Fall : Edge::Rise;
    Reference ref = run_reference(c, std::min(slew, c.aux), [&](double tmax) {
      FlopPlan fp = flop_pulse_plan(c, a, k, e, high, slew, wide, 1.0 * kNs, 0.5 * kNs, tmax);
      fp.p.bench = "flop_pulse_reference";
      return ReferencePlan{fp.p, take_measure(c, "", a.output, q_edge, fp.t_from, fp.p.t_stop), fp.t_clk};
    });
    if (!ref.ok) return {false, 0, where.back() + ": " + ref.error};
    cases.push_back([&c, &a, k, e, high, slew, ref](double w) {
      FlopPlan fp = flop_pulse_plan(c, a, k, e, high, slew, w, ref.d, ref.q_slew, ref.tmax);
      auto res = c.R.run(fp.p, q_measure(c, a.pin, a.output, k.q0, fp.t_from, fp.p.t_stop));
      if (!res.ok) return verdict(search::Outcome::Error, res.error);
      return judge_pushout(q_from_json(res.values), k.q0, ref.d, c.vdd);
    });
  }
  // no full-swing pulse is narrower than its ramp: the fail end's bound, and the value where it passes
  return greatest_pulse(cases, pulse_request(r, wide, seed), pulse_request(r, wide, std::nullopt), where);
}

// ---- CLK->Q

namespace {

struct DelayPlan {
  Point p;
  double t_from1 = 0, t_from2 = 0;   // where each measured CLK ramp starts
  double t_next1 = 0;                // the end of the first edge's settling time
};

// init_wait: time added after the init edge before the data moves, for a Q that the init edge
// drives slowly into a large load
DelayPlan plan_delay(const Ctx& c, const FlopLogic& f, const config::ArcDecl& a, const DelayState& st, double slew,
                     double load, double settle, double tmax, double init_wait) {
  DelayPlan dp;
  const double r = rt(c, slew), ra = rt(c, c.aux);
  auto own = st.side;
  own[st.data] = st.store_0;
  const auto init = init_levels(f, own, 0);
  dp.p = base_point(c, "flop_delay",
                    fmt::format("{} -> {} {} with {}: {} stores 1 then 0, init ({}) stores 0; {} edges 50%/20-80%",
                                a.related_pin, a.pin, a.timing_sense, text_of(st.side, f), st.data, text_of(init, f),
                                a.pin),
                    init);
  dp.p.loads[a.pin] = load;
  Prefix pre = init_edge(c, init, own, true, dp.p);
  const double v1 = level_v(c, 1 - st.store_0), v0 = level_v(c, st.store_0);
  const double t_d1 = pre.t_base + ra / 2 + init_wait;
  const double t_in1 = t_d1 + ra / 2 + kDataLead + r / 2;
  dp.t_next1 = t_in1 + r / 2 + settle;
  const double t_fall = dp.t_next1 + ra / 2;
  const double t_d2 = t_fall + ra / 2 + kGap + ra / 2;
  const double t_in2 = t_d2 + ra / 2 + kDataLead + r / 2;
  dp.t_from1 = t_in1 - r / 2;
  dp.t_from2 = t_in2 - r / 2;
  pre.clk.ramp(t_in1, c.vdd, slew, c.th, c.vdd)
      .ramp(t_fall, 0.0, c.aux, c.th, c.vdd)
      .ramp(t_in2, c.vdd, slew, c.th, c.vdd);
  dp.p.sources.at(a.related_pin) = pre.clk;
  dp.p.sources.at(st.data).ramp(t_d1, v1, c.aux, c.th, c.vdd).ramp(t_d2, v0, c.aux, c.th, c.vdd);
  dp.p.t_stop = t_in2 + r / 2 + settle;
  dp.p.t_max = tmax;
  return dp;
}

MeasureFn delay_measure(const Ctx& c, const config::ArcDecl& a, const DelayPlan& dp) {
  const double vdd = c.vdd;
  const auto th = c.th;
  const std::string k = lower(a.related_pin), o = lower(a.pin);
  const double t_from1 = dp.t_from1, t_from2 = dp.t_from2, t_next1 = dp.t_next1, t_stop = dp.p.t_stop;
  return [=](const spice::Vectors& v) {
    auto wk = wave(v, k), wq = wave(v, o);
    json j;
    auto i1 = measure::input_mid(wk, Edge::Rise, vdd, th, t_from1);
    auto i2 = measure::input_mid(wk, Edge::Rise, vdd, th, t_from2);
    auto o1 = measure::output_edge(wq, Edge::Rise, vdd, th, t_from1);
    auto o2 = measure::output_edge(wq, Edge::Fall, vdd, th, t_from2);
    j["q_start"] = measure::value_at(wq, t_from1);
    j["t_in1"] = num_or_null(i1);
    j["t_in2"] = num_or_null(i2);
    j["t_out1"] = o1 ? json(o1->t_mid) : json(nullptr);
    j["s_out1"] = o1 ? json(o1->slew) : json(nullptr);
    j["t_out2"] = o2 ? json(o2->t_mid) : json(nullptr);
    j["s_out2"] = o2 ? json(o2->slew) : json(nullptr);
    j["settled"] = std::abs(measure::value_at(wq, t_next1) - vdd) <= kSettled * vdd &&
                   std::abs(measure::value_at(wq, t_stop)) <= kSettled * vdd;
    return j;
  };
}

std::string one_state(const Ctx& c, const FlopLogic& f, const config::ArcDecl& a, const DelayState& st, double slew,
                      double load, const FlopDelayHint& hint, FlopDelay& out) {
  double settle = std::max(hint.settle, 0.3 * kNs);
  double tmax = std::min(slew, hint.out_slew > 0 ? hint.out_slew : slew) / 5.0;
  double init_wait = 0;
  // window doubled while Q has not settled, after the init edge too (a large load); step made
  // finer while an output edge was faster than five steps
  const int attempts = kSettleRetries + kStepRetries;
  for (int attempt = 0; attempt <= attempts; ++attempt) {
    DelayPlan dp = plan_delay(c, f, a, st, slew, load, settle, tmax, init_wait);
    auto r = c.R.run(dp.p, delay_measure(c, a, dp));
    if (!r.ok) return r.error;
    const json& v = r.values;
    // the measured rise starts from the rail: a Q still on its way down from the init edge into a
    // large load (within 10% of the swing but not 2%) shortened cell_rise by up to 0.23 ns
    if (std::abs(v["q_start"].get<double>()) > kSettled * c.vdd) {
      if (attempt < attempts) {
        init_wait = init_wait > 0 ? 2 * init_wait : settle;
        continue;
      }
      return fmt::format("{} at {:.3g} V before the first measured edge: the init edge did not settle at 0", a.pin,
                         v["q_start"].get<double>());
    }
    bool missing = false;
    for (const char* key : {"t_in1", "t_in2", "t_out1", "s_out1", "t_out2", "s_out2"})
      if (v[key].is_null()) {
        if (v["settled"].get<bool>()) return fmt::format("no {} crossing", key);
        missing = true;
        break;
      }
    if (missing || !v["settled"].get<bool>()) {
      settle *= 2;
      continue;
    }
    const double smin = std::min(v["s_out1"].get<double>(), v["s_out2"].get<double>());
    if (tmax > smin / 5.0) {
      tmax = kStepShare * std::min(slew, smin) / 5.0;
      continue;
    }
    out.d_rise = v["t_out1"].get<double>() - v["t_in1"].get<double>();
    out.d_fall = v["t_out2"].get<double>() - v["t_in2"].get<double>();
    out.s_rise = v["s_out1"].get<double>();
    out.s_fall = v["s_out2"].get<double>();
    return "";
  }
  return "output did not settle or the step did not converge within the retry count";
}

}  // namespace

FlopDelay flop_slowest(const FlopDelay& a, const FlopDelay& b) {
  return {std::max(a.d_rise, b.d_rise), std::max(a.d_fall, b.d_fall), std::max(a.s_rise, b.s_rise),
          std::max(a.s_fall, b.s_fall)};
}

std::map<std::string, double> flop_delay_values(const FlopDelay& e) {
  return {{"cell_rise", e.d_rise / kNs}, {"cell_fall", e.d_fall / kNs},
          {"rise_transition", e.s_rise / kNs}, {"fall_transition", e.s_fall / kNs}};
}

std::string flop_delay_entry(const Ctx& c, const config::ArcDecl& a, double slew, double load,
                             const FlopDelayHint& hint, FlopDelay& out) {
  if (a.bench != "flop_delay") throw std::runtime_error(a.origin + ": bench " + a.bench + " is no flop CLK->Q");
  const FlopLogic f = flop_logic(c.S.decl);
  if (a.related_pin != f.clock) throw std::runtime_error(arc_label(a) + ": related_pin is not clocked_on " + f.clock);
  const std::vector<std::map<std::string, int>> states =
      a.side_states.empty() ? std::vector<std::map<std::string, int>>{a.side} : a.side_states;
  bool first = true;
  for (const auto& s : states) {
    const DelayState st = delay_state(f, a, s);
    FlopDelay e;
    const std::string err = one_state(c, f, a, st, slew, load, hint, e);
    if (!err.empty()) return fmt::format("side state {}: {}", text_of(s, f), err);
    out = first ? e : flop_slowest(out, e);
    first = false;
  }
  return "";
}

std::string flop_delay_grid(const Ctx& c, const config::ArcDecl& a, TableSet& t, Memo& memo) {
  const size_t ni = t.index_1.size(), nj = t.index_2.size();
  for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
    t.tables[name] = Eigen::MatrixXd(ni, nj);
  auto& d_rise = t.tables["cell_rise"];
  auto& d_fall = t.tables["cell_fall"];
  auto& s_rise = t.tables["rise_transition"];
  auto& s_fall = t.tables["fall_transition"];
  const auto I = [](size_t k) { return static_cast<Eigen::Index>(k); };
  for (size_t j = 0; j < nj; ++j) {
    for (size_t i = 0; i < ni; ++i) {
      const auto at = std::make_pair(t.index_1[i], t.index_2[j]);
      if (!memo.count(at)) {
        // hint from the previous slew at this load, else the previous load
        FlopDelayHint hint;
        if (i > 0) {
          hint.out_slew = std::min(s_rise(I(i - 1), I(j)), s_fall(I(i - 1), I(j))) * kNs;
          hint.settle = 3 * (std::max(d_rise(I(i - 1), I(j)), d_fall(I(i - 1), I(j))) +
                             std::max(s_rise(I(i - 1), I(j)), s_fall(I(i - 1), I(j)))) * kNs;
        } else if (j > 0) {
          hint.out_slew = std::min(s_rise(0, I(j - 1)), s_fall(0, I(j - 1))) * kNs;
          const double ratio = t.index_2[j] / t.index_2[j - 1];
          hint.settle = 3 * ratio *
                        (std::max(d_rise(0, I(j - 1)), d_fall(0, I(j - 1))) +
                         std::max(s_rise(0, I(j - 1)), s_fall(0, I(j - 1)))) * kNs;
        }
        FlopDelay e;
        const std::string err = flop_delay_entry(c, a, t.index_1[i] * kNs, t.index_2[j] * kPf, hint, e);
        if (!err.empty()) return fmt::format("slew {} ns load {} pF: {}", t.index_1[i], t.index_2[j], err);
        memo[at] = flop_delay_values(e);
        count_done(c, a.bench);
      }
      const auto& v = memo.at(at);
      d_rise(I(i), I(j)) = v.at("cell_rise");
      d_fall(I(i), I(j)) = v.at("cell_fall");
      s_rise(I(i), I(j)) = v.at("rise_transition");
      s_fall(I(i), I(j)) = v.at("fall_transition");
    }
  }
  return "";
}

std::string flop_constraint_grid(const Ctx& c, const config::ArcDecl& a, const std::string& table, TableSet& t,
                                 Memo& memo) {
  if (table != "rise_constraint" && table != "fall_constraint")
    throw std::runtime_error(a.origin + ": no flop constraint table " + table);
  if (a.bench == "flop_pulse") {
    const bool high = table == "rise_constraint";
    return searched_column(c, a, table, t, memo, [&](double slew, std::optional<Seed> seed) {
      return flop_pulse_entry(c, a, high, slew, seed);
    });
  }
  const Edge e = table == "rise_constraint" ? Edge::Rise : Edge::Fall;
  return searched_grid(c, a, table, t, memo, [&](double s_rel, double s_con, std::optional<Seed> seed) {
    return flop_constraint_entry(c, a, e, s_rel, s_con, seed);
  });
}

}  // namespace decor::bench
