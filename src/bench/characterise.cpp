#include "bench/characterise.h"

#include <fmt/format.h>

#include <algorithm>
#include <set>
#include <stdexcept>

#include "bench/capacitance.h"
#include "bench/constraint.h"
#include "bench/deck.h"
#include "bench/delay.h"
#include "bench/flop.h"
#include "bench/gating.h"
#include "bench/pulse.h"
#include "kit/function.h"

namespace decor::bench {

using measure::Edge;

namespace {

bool is_supply(const std::string& p) {
  return p == "VPWR" || p == "VPB" || p == "KAPWR" || p == "VPWRIN" || p == "LOWLVPWR";
}
bool is_ground(const std::string& p) { return p == "VGND" || p == "VNB" || p == "VSS"; }

// delay tables: the latch's and gates' delay kinds and the flop's CLK->Q
bool is_delay(const config::ArcDecl& a) {
  return a.bench == "delay" || a.bench == "gate_delay" || a.bench == "flop_delay";
}
bool is_constraint(const config::ArcDecl& a) { return a.bench == "setup" || a.bench == "hold"; }
bool is_flop_constraint(const config::ArcDecl& a) {
  return a.bench == "flop_setup" || a.bench == "flop_hold" || a.bench == "flop_pulse";
}
// kinds with a rise_constraint and a fall_constraint set of their own: the clock gates' and the flop's
bool is_gating(const config::ArcDecl& a) {
  return a.bench == "clock_gate_setup" || a.bench == "clock_gate_hold" || a.bench == "clock_gate_pulse" ||
         is_flop_constraint(a);
}
// the kit's clock gates carry only the low pulse's table; both take its indices (the kit's flop
// pulse group has both, rise_constraint first)
std::string first_table(const config::ArcDecl& a) {
  if (is_delay(a)) return "cell_rise";
  return a.bench == "clock_gate_pulse" ? "fall_constraint" : "rise_constraint";
}

// entries a table set holds: one a grid point and data edge
int planned_entries(const CharSetup& s, const config::ArcDecl& a) {
  if (is_delay(a)) {
    Grid g = shipped_grid(s, a, "cell_rise");
    return static_cast<int>(g.index_1.size() * g.index_2.size());
  }
  if (is_constraint(a) || is_gating(a)) {
    Grid g = shipped_grid(s, a, first_table(a));
    return static_cast<int>(2 * g.index_1.size() * std::max<size_t>(1, g.index_2.size()));
  }
  if (a.bench == "pulse_width") return static_cast<int>(shipped_grid(s, a, "rise_constraint").index_1.size());
  return 1;
}

}  // namespace

measure::Thresholds thresholds(const kit::HeaderFacts& h) {
  measure::Thresholds t;
  t.input_rise = h.input_threshold_pct_rise / 100;
  t.input_fall = h.input_threshold_pct_fall / 100;
  t.output_rise = h.output_threshold_pct_rise / 100;
  t.output_fall = h.output_threshold_pct_fall / 100;
  t.slew_lower_rise = h.slew_lower_threshold_pct_rise / 100;
  t.slew_upper_rise = h.slew_upper_threshold_pct_rise / 100;
  t.slew_lower_fall = h.slew_lower_threshold_pct_fall / 100;
  t.slew_upper_fall = h.slew_upper_threshold_pct_fall / 100;
  t.slew_derate = h.slew_derate_from_library;
  return t;
}

std::vector<std::string> criteria_text(const config::CellDecl& decl) {
  std::vector<std::string> out = {
      "Delay: 50% of the input to 50% of the output; slew: 20% to 80% times slew_derate_from_library.",
      "Inputs are straight rail-to-rail ramps of slew / (0.8 - 0.2), the header's driver waveform.",
  };
  bool states = false;
  for (const auto& a : decl.arcs) states = states || a.side_states.size() > 1;
  if (states)
    out.push_back("A delay arc with several side states takes, in each entry of each table, the slowest of them.");
  const std::vector<std::string> pulse_bound = {
      "  with at most 10% pushout; no full-swing pulse is narrower than its ramp (slew / 0.6), and",
      "  where that bound passes it is the value."};
  if (decl.kind == "clock_gate") {
    out.insert(out.end(), {
        "Clock gate, against CLK's rising edge (which closes its latch), per data edge: an enable",
        "  rising before the edge must give a whole GCLK pulse (GCLK 50% within 1.10x the CLK->GCLK",
        "  delay with the enable held high, not back through 50%, within 10% of the rail at the end);",
        "  falling, no GCLK above 10% of the swing. Hold keeps the pulse the old enable chose.",
        "min_pulse_width of CLK: high, the enable high, a whole GCLK pulse that ends low; low, the",
        "  enable changed while CLK is high, the latch takes it (a whole GCLK pulse after CLK rises, or",
        "  GCLK below 10% of the swing by the end of CLK's rise and no rise through 10% after CLK",
        "  falls); both with the ramp bound below.",
        "  No full-swing pulse is narrower than its ramp (slew / 0.6); where that bound passes it is",
        "  the value."});
  } else if (decl.kind == "ff") {
    out.insert(out.end(), {
        "Flip-flop, against CLK's rising edge. Every point starts with CLK low and an init edge: CLK",
        "  rises with the inputs at levels that store the start value Q0 whatever IQ held (the point's",
        fmt::format("  own levels when they do, else the nearest levels that do), stays high {:g} ns and falls;",
                    kFlopInitHigh / kNs),
        "  the inputs then move to the point's levels. Inputs a when leaves free are held low.",
        fmt::format("  A setup, hold or pulse-width point holds those levels {:g} ns before its first measured",
                    kFlopOldHold / kNs),
        "  ramp.",
        "CLK->Q (rising_edge, non_unate): the input a side state leaves free starts at the level that",
        fmt::format("  stores 0 and moves to store 1 (its ramp ending {0:g} ns before CLK's starts; Q rises), then",
                    kFlopDataLead / kNs),
        "  back before the next rise (Q falls); each entry of each table the slowest of the side states:"});
    for (const auto& a : decl.arcs) {
      if (a.bench != "flop_delay") continue;
      std::vector<std::string> order;
      for (const auto& p : decl.pins) order.push_back(p.name);
      std::string states;
      for (const auto& st : a.side_states.empty() ? std::vector<std::map<std::string, int>>{a.side} : a.side_states) {
        std::string free;
        for (const auto& p : decl.pins)
          if (p.direction == "input" && p.name != a.related_pin && !st.count(p.name)) free = p.name;
        const std::string item = fmt::format("{} ({} toggles)", kit::when_text(st, order), free);
        if (states.size() + item.size() > 80) {
          out.push_back("    " + states);
          states.clear();
        }
        states += (states.empty() ? "" : ", ") + item;
      }
      if (!states.empty()) out.push_back("    " + states + ".");
    }
    out.insert(out.end(), {
        "Setup and hold (setup_rising, hold_rising), per data edge, the side pins at the when's levels,",
        "  Q0 the when's Q, else what the old levels (setup) or the new levels (hold) store. The",
        "  sampled value is what the new levels (setup) or the old levels (hold) store with IQ = Q0.",
        "  When it differs from Q0, Q must take it with CLK->Q at most 1.10x the reference, not back",
        "  through 50%, within 10% of the rail at the end; when it equals Q0, Q stays with",
        "  no excursion above 10% of the swing. Reference: the pin's edge 2 ns beyond the ramps",
        "  on the check's side of CLK (before for setup, after for hold), else the arc's other edge so,",
        "  else either edge on the other side, the first that changes Q; it ramps at the slew below.",
        "min_pulse_width of CLK, the data written under the arc's side, per data edge, the greater:",
        fmt::format("  high, the data set {:g} ns before CLK rises, Q takes it within 1.10x the wide-pulse CLK->Q",
                    kFlopOldHold / kNs),
        "  and keeps it after CLK falls; low, the data changed while CLK is high, Q takes it within 1.10x",
        "  the wide-low-pulse CLK->Q after CLK rises and keeps it.",
        "  No full-swing pulse is narrower than its ramp (slew / 0.6); where that bound passes it is",
        "  the value."});
  } else {
    out.insert(out.end(), {
        "Setup (latch, against the closing edge): the output takes the new value within 1.10x its",
        "  delay with the data far before the close (10% pushout) and keeps it after the close.",
        "Hold: the output keeps its old value with no glitch above 10% of the swing.",
        "min_pulse_width: the narrowest full-swing pulse after which the cell stores and propagates"});
    out.insert(out.end(), pulse_bound.begin(), pulse_bound.end());
  }
  out.insert(out.end(), {
      "Constraints are searched to a bracket of 1 ps, each entry from a seed: a table's first entry",
      "  from the whole window; on the kit's grid the plane through the three neighbours before it",
      "  (+-2 ps), in its first row or column the line through the entries before it (+-50 ps); on a",
      "  refined grid the table before the round, interpolated, plus its neighbours' residuals",
      "  (+-1 ps). Both ends are checked first and widened by doubling, a bounded number of times, then",
      "  halving, or Brent's method on the measured margin (pushout or excursion against its limit)",
      "  where both ends have one, with at most one step more than halving; then a probe 5 ps to the",
      "  passing side (monotonicity). A pulse width's later data edge is tried at the value so far and",
      "  5 ps beyond, and searched only where it fails there.",
      "Between grid points, a setup or hold table is checked against its 8 ps bound by two runs at its",
      "  value plus and minus 8 ps; where they do not bracket the threshold, the point is searched to",
      "  1 ps and has its error. Refinement points (the centre of every grid cell and the middle of",
      "  every cell edge; delay and slew: the middles of picked intervals, crossed and on the outer grid",
      "  lines) grow the grid; held-out points (a third of each interval on every grid line, (1/3, 2/3)",
      "  in each cell) then judge the finished table once. A pulse width's knee, where its width meets",
      "  the ramp bound, is an index searched until its entry lies within 1 ps of its own bound.",
      "Capacitance: charge delivered by the pin's source during its ramp, over the swing; rise and fall."});
  return out;
}

std::string cell_deck(const std::string& template_text, const std::string& pdk,
                      const std::string& library, const config::CellDecl& decl,
                      const std::vector<std::string>& ports, const std::string& corner,
                      const std::string& process, double vdd, double temp,
                      const std::string& option_set) {
  std::string supplies, sources, loads, saves;
  std::set<std::string> declared;
  for (const auto& p : decl.pins)
    if (p.direction != "internal") declared.insert(p.name);
  for (const auto& port : ports) {
    if (is_supply(port)) {
      supplies += fmt::format("V{0} {0} 0 {1}\n", port, vdd);
    } else if (is_ground(port)) {
      supplies += fmt::format("V{0} {0} 0 0\n", port);
    } else if (!declared.count(port)) {
      throw std::runtime_error(decl.file + ": the netlist's port " + port + " is not declared");
    }
  }
  for (const auto& p : decl.pins) {
    if (p.direction == "internal") continue;
    if (std::find(ports.begin(), ports.end(), p.name) == ports.end())
      throw std::runtime_error(decl.file + ": pin " + p.name + " is not a port of the netlist");
    if (p.direction == "input") {
      sources += fmt::format("V{0} {0} 0 PWL(0 0 1 0)\n", p.name);
      saves += fmt::format(" v({}) i(V{})", p.name, p.name);
    } else {
      loads += fmt::format("C{0} {0} 0 1e-15\n", p.name);
      saves += fmt::format(" v({})", p.name);
    }
  }
  std::string port_list;
  for (const auto& port : ports) port_list += (port_list.empty() ? "" : " ") + port;
  auto trim = [](std::string s) { while (!s.empty() && s.back() == '\n') s.pop_back(); return s; };
  return render(template_text,
                {{"bench_set", "benches"},
                 {"pdk", pdk},
                 {"library", library},
                 {"cell", decl.name},
                 {"corner", corner},
                 {"process", process},
                 {"temp", fmt::format("{}", temp)},
                 {"options", option_text(option_set)},
                 {"supplies", trim(supplies)},
                 {"sources", trim(sources)},
                 {"ports", port_list},
                 {"loads", trim(loads)},
                 {"saves", saves}},
                "templates/cell_tran.sp");
}

namespace {

// The tables of one set on its grid, by the arc's bench kind.
std::string measure_set(const Ctx& c, const config::ArcDecl& a, TableSet& t, Memo& memo) {
  if (a.bench == "flop_delay") return flop_delay_grid(c, a, t, memo);
  if (is_flop_constraint(a)) return flop_constraint_grid(c, a, t.tables.begin()->first, t, memo);
  if (is_delay(a)) return delay_grid(c, a, t, memo);
  if (is_constraint(a)) {
    const std::string name = t.tables.begin()->first;
    return constraint_grid(c, a, name == constraint_table_name(Edge::Rise) ? Edge::Rise : Edge::Fall, t, memo);
  }
  if (a.bench == "pulse_width") return pulse_grid(c, a, t, memo);
  if (is_gating(a)) return gating_grid(c, a, t.tables.begin()->first, t, memo);
  return "no tables for bench " + a.bench;
}

// One table set through its refinement rounds, then its held-out check. Empty on success (t holds
// the final tables; pass says whether they are written, else worst, worst_table and reason say
// why not), else why a table could not be measured.
std::string refine_set(const Ctx& c, const config::ArcDecl& a, TableSet& t, const CharOptions& o,
                       std::vector<CheckRecord>& log, bool& pass, double& worst, std::string& worst_table,
                       std::string& reason) {
  Memo memo;
  t.max_points = o.max_points;
  pass = true;
  auto record = [&](const UnseenCheck& chk, int round, bool held_out) {
    worst = 0;
    for (auto u : chk.tables) {
      // a check that could not run at a point fails its tables
      if (!chk.error.empty()) u.pass = false;
      log.push_back({round, held_out, a.pin, a.related_pin, a.timing_type, u});
      if (!u.pass && u.worst >= worst) {
        worst = u.worst;
        worst_table = u.table;
      }
    }
  };
  auto grid_text = [&] {
    return t.index_2.empty() ? fmt::format("{} points", t.index_1.size())
                             : fmt::format("{}x{} points", t.index_1.size(), t.index_2.size());
  };
  // A point of the check that could not be measured (a bracket that stays inverted, a run that
  // does not converge) leaves the arc out with the reason; the figure is over the points before it.
  auto unchecked = [&](const UnseenCheck& chk, const char* kind) {
    size_t before = 0;
    for (const auto& u : chk.tables) before = std::max(before, u.points.size());
    pass = false;
    reason = fmt::format("a {} point could not be checked at {} ({}); the worst error is over the {} points "
                         "before it", kind, grid_text(), chk.error, before);
  };
  int round = 0;
  for (;; ++round) {
    if (c.progress) c.progress->round = round;
    const std::string err = measure_set(c, a, t, memo);
    if (!err.empty()) return err;
    if (!o.refine) return "";
    const UnseenCheck chk = check_points(c, a, t, refinement_points(a, t, round == 0), memo, true, kRefineAim);
    record(chk, round, false);
    if (!chk.error.empty()) {
      unchecked(chk, "refinement");
      return "";
    }
    TableSet refined;
    const RoundOutcome next = round_outcome(c, a, t, chk, o.max_points, refined);
    if (next == RoundOutcome::Done) break;
    if (next == RoundOutcome::LeftOut) {
      // every axis that could grow is at its cap, and a point misses the bound itself
      pass = false;
      reason = fmt::format("misses its refinement points by {:.1f} ps at {}, the cap of {} an axis", worst * 1e3,
                           grid_text(), o.max_points);
      return "";
    }
    // entries the refined grid adds
    if (c.progress) {
      const size_t before = t.index_1.size() * std::max<size_t>(1, t.index_2.size());
      const size_t after = refined.index_1.size() * std::max<size_t>(1, refined.index_2.size());
      c.progress->planned[a.bench] += static_cast<int>(after - before);
    }
    for (const auto& [name, m] : t.tables) refined.tables[name];
    // the tables before the round seed the entries it adds
    refined.prev_index_1 = t.index_1;
    refined.prev_index_2 = t.index_2;
    refined.prev_tables = t.tables;
    t = refined;
  }
  // the gate: the finished table once at its held-out points, at the whole bound; never grown here
  const UnseenCheck held = check_points(c, a, t, held_out_points(t), memo, true, 1.0);
  record(held, round, true);
  if (!held.error.empty()) {
    unchecked(held, "held-out");
    return "";
  }
  pass = held.pass();
  if (!pass) reason = fmt::format("misses a held-out point by {:.1f} ps at {}", worst * 1e3, grid_text());
  return "";
}

}  // namespace

CharResult characterise(Runner& runner, const CharSetup& s, Progress* progress, const CharOptions& o) {
  CharResult out;
  Ctx c = make_ctx(runner, s, progress);
  liberty::Cell& cell = out.cell;
  cell.name = s.decl.name;
  cell.area = s.area;
  cell.footprint = s.decl.footprint;
  if (s.shipped_cell)
    for (const auto* pg : s.shipped_cell->children("pg_pin"))
      cell.pg_pins.push_back({pg->name(), pg->value("pg_type"), pg->value("voltage_name"),
                              pg->value("related_bias_pin"), pg->value("physical_connection")});
  if (s.decl.kind == "latch") {
    liberty::Latch l;
    l.data_in = s.decl.storage.at("data_in");
    l.enable = s.decl.storage.at("enable");
    cell.latch = l;
  }
  if (s.decl.kind == "ff") {
    liberty::Ff ff;
    ff.iq = s.decl.storage.at("iq");
    ff.iqn = s.decl.storage.at("iq_n");
    ff.next_state = s.decl.storage.at("next_state");
    ff.clocked_on = s.decl.storage.at("clocked_on");
    cell.ff = ff;
  }
  if (s.decl.kind == "clock_gate") {
    cell.clock_gating_integrated_cell = s.decl.clock_gating_integrated_cell;
    const auto& st = s.decl.statetable.value();
    cell.statetable = liberty::Statetable{st.inputs, st.internal, st.table};
  }
  for (const auto& p : s.decl.pins) {
    liberty::Pin lp;
    lp.name = p.name;
    lp.direction = p.direction;
    lp.clock = p.clock;
    lp.function = p.function;
    lp.clock_gate_role = p.clock_gate;
    lp.state_function = p.state_function;
    lp.internal_node = p.internal_node;
    cell.pins.push_back(lp);
  }
  auto pin_of = [&](const std::string& n) -> liberty::Pin& {
    for (auto& p : cell.pins)
      if (p.name == n) return p;
    throw std::runtime_error("no pin " + n);
  };
  if (progress)
    for (const auto& a : s.decl.arcs) {
      try {
        progress->planned[a.bench] += planned_entries(s, a);
      } catch (const std::exception&) {
        // reported when the arc runs
      }
    }
  double max_slew = 0, max_load = 0;
  for (const auto& a : s.decl.arcs) {
    try {
      if (a.bench == "capacitance") {
        capacitance(c, a, pin_of(a.pin), out.failures);
        continue;
      }
      // table sets: the four delay tables together; each constraint edge alone; the pulse table
      Grid g = shipped_grid(s, a, first_table(a));
      std::vector<TableSet> sets;
      auto set_of = [&](std::vector<std::string> names) {
        TableSet t;
        t.template_name = g.template_name;
        t.index_1 = g.index_1;
        t.index_2 = g.index_2;
        for (const auto& n : names) t.tables[n];
        sets.push_back(t);
      };
      if (is_delay(a)) {
        set_of({"cell_rise", "cell_fall", "rise_transition", "fall_transition"});
        max_slew = std::max(max_slew, g.index_1.back());
        max_load = std::max(max_load, g.index_2.back());
      } else if (is_constraint(a) || is_gating(a)) {
        set_of({constraint_table_name(Edge::Rise)});
        set_of({constraint_table_name(Edge::Fall)});
      } else if (a.bench == "pulse_width") {
        set_of({pulse_table_name(a)});
      } else {
        throw std::runtime_error(a.origin + ": unknown bench " + a.bench);
      }
      liberty::TimingGroup tg;
      tg.related_pin = a.related_pin;
      tg.timing_type = a.timing_type;
      tg.when = a.when;
      if (is_delay(a)) tg.timing_sense = a.timing_sense;
      if (a.bench == "pulse_width" || a.bench == "clock_gate_pulse" || a.bench == "flop_pulse")
        tg.related_output_pin = a.output;
      bool failed = false, missed = false;
      for (auto& t : sets) {
        bool pass = true;
        double worst = 0;
        std::string worst_table, reason;
        const std::string err = refine_set(c, a, t, o, out.checks, pass, worst, worst_table, reason);
        if (!err.empty()) {
          out.failures.push_back({arc_name(a), err});
          failed = true;
          break;
        }
        if (!pass) {
          out.left_out.push_back({arc_name(a), worst_table, worst, reason});
          missed = true;
        }
        for (const auto& [name, m] : t.tables) tg.tables.push_back({name, make_table(t, name)});
      }
      if (failed || missed) continue;
      // Liberty's order: fall tables before rise, cell before transition
      std::sort(tg.tables.begin(), tg.tables.end(),
                [](const liberty::NamedTable& x, const liberty::NamedTable& y) { return x.name < y.name; });
      pin_of(a.pin).timing.push_back(tg);
    } catch (const RestartNeeded&) {
      throw;
    } catch (const spice::LoadFailed&) {
      throw;
    } catch (const std::exception& e) {
      out.failures.push_back({arc_name(a), e.what()});
    }
  }
  for (auto& p : cell.pins) {
    if (p.direction == "input") {
      if (max_slew > 0) p.max_transition = max_slew;
    } else if (p.direction == "output" && max_load > 0) {
      p.max_capacitance = max_load;
    }
  }
  out.notes = criteria_text(s.decl);
  out.notes.push_back(fmt::format("Constraint and pulse-width benches load the watched output with {} pF;",
                                  s.decl.constraint_load_pf));
  out.notes.push_back(fmt::format("  edges no table indexes have a slew of {} ns.", s.decl.aux_slew_ns));
  if (o.refine) {
    out.notes.push_back(kRefineAim < 1 ? fmt::format("Tables gain index points where they miss {:g} of their bound at "
                                                     "their refinement points", kRefineAim)
                                       : std::string("Tables gain index points where they miss their bound at their "
                                                     "refinement points"));
    out.notes.push_back(fmt::format("  (up to {} points an axis, no round limit below that), then are checked once "
                                    "at held-out points", o.max_points));
    out.notes.push_back("  at the whole bound; an arc that misses there is not written.");
  }
  return out;
}

PointOutcome characterise_point(Runner& runner, const CharSetup& s, const config::ArcDecl& a,
                                double x1, double x2) {
  PointOutcome out;
  const Ctx c = make_ctx(runner, s);
  try {
    if (a.bench == "flop_delay") {
      FlopDelay e;
      out.error = flop_delay_entry(c, a, x1 * kNs, x2 * kPf, FlopDelayHint{}, e);
      out.values = flop_delay_values(e);
    } else if (a.bench == "flop_setup" || a.bench == "flop_hold") {
      for (Edge e : {Edge::Rise, Edge::Fall}) {
        auto r = flop_constraint_entry(c, a, e, x1 * kNs, x2 * kNs, std::nullopt);
        if (!r.ok) {
          out.error = fmt::format("{}: {}", measure::edge_name(e), r.reason);
          break;
        }
        out.values[constraint_table_name(e)] = r.value / kNs;
      }
    } else if (a.bench == "flop_pulse") {
      for (bool high : {true, false}) {
        auto r = flop_pulse_entry(c, a, high, x1 * kNs, std::nullopt);
        if (!r.ok) {
          out.error = r.reason;
          break;
        }
        out.values[high ? "rise_constraint" : "fall_constraint"] = r.value / kNs;
      }
    } else if (is_delay(a)) {
      DelayEntry e;
      out.error = delay_entry(c, a, x1 * kNs, x2 * kPf, DelayHint{}, e);
      out.values = {{"cell_rise", e.d_rise / kNs}, {"cell_fall", e.d_fall / kNs},
                    {"rise_transition", e.s_rise / kNs}, {"fall_transition", e.s_fall / kNs}};
    } else if (is_constraint(a)) {
      for (Edge e : {Edge::Rise, Edge::Fall}) {
        auto r = constraint_entry(c, a, e, x1 * kNs, x2 * kNs, std::nullopt);
        if (!r.ok) {
          out.error = fmt::format("{}: {}", measure::edge_name(e), r.reason);
          break;
        }
        out.values[std::string(measure::edge_name(e)) + "_constraint"] = r.value / kNs;
      }
    } else if (a.bench == "clock_gate_setup" || a.bench == "clock_gate_hold") {
      for (Edge e : {Edge::Rise, Edge::Fall}) {
        auto r = gating_entry(c, a, e, x1 * kNs, x2 * kNs, std::nullopt);
        if (!r.ok) {
          out.error = fmt::format("{}: {}", measure::edge_name(e), r.reason);
          break;
        }
        out.values[constraint_table_name(e)] = r.value / kNs;
      }
    } else if (a.bench == "clock_gate_pulse") {
      for (bool high : {true, false}) {
        auto r = gating_pulse_entry(c, a, high, x1 * kNs, std::nullopt);
        if (!r.ok) {
          out.error = r.reason;
          break;
        }
        out.values[high ? "rise_constraint" : "fall_constraint"] = r.value / kNs;
      }
    } else if (a.bench == "pulse_width") {
      auto r = pulse_entry(c, a, x1 * kNs, std::nullopt);
      out.error = r.reason;
      out.values = {{a.level == "low" ? "fall_constraint" : "rise_constraint", r.value / kNs}};
    } else if (a.bench == "capacitance") {
      double cr = 0, cf = 0;
      out.error = capacitance_entry(c, a, cr, cf);
      out.values = {{"rise_capacitance", cr / kPf}, {"fall_capacitance", cf / kPf}};
    } else {
      out.error = "unknown bench " + a.bench;
    }
  } catch (const RestartNeeded&) {
    throw;
  } catch (const spice::LoadFailed&) {
    throw;
  } catch (const std::exception& e) {
    out.error = e.what();
  }
  out.ok = out.error.empty();
  if (!out.ok) out.values.clear();
  return out;
}

}  // namespace decor::bench
