#include "bench/characterise.h"

#include <fmt/format.h>

#include <algorithm>
#include <set>
#include <stdexcept>

#include "bench/capacitance.h"
#include "bench/constraint.h"
#include "bench/deck.h"
#include "bench/delay.h"
#include "bench/pulse.h"

namespace decor::bench {

using measure::Edge;

namespace {

bool is_supply(const std::string& p) {
  return p == "VPWR" || p == "VPB" || p == "KAPWR" || p == "VPWRIN" || p == "LOWLVPWR";
}
bool is_ground(const std::string& p) { return p == "VGND" || p == "VNB" || p == "VSS"; }

bool is_delay(const config::ArcDecl& a) { return a.bench == "delay" || a.bench == "gate_delay"; }
bool is_constraint(const config::ArcDecl& a) { return a.bench == "setup" || a.bench == "hold"; }

// entries a table set holds: one a grid point and data edge
int planned_entries(const CharSetup& s, const config::ArcDecl& a) {
  if (is_delay(a)) {
    Grid g = shipped_grid(s, a, "cell_rise");
    return static_cast<int>(g.index_1.size() * g.index_2.size());
  }
  if (is_constraint(a)) {
    Grid g = shipped_grid(s, a, "rise_constraint");
    return static_cast<int>(2 * g.index_1.size() * g.index_2.size());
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

std::vector<std::string> criteria_text() {
  return {
      "Delay: 50% of the input to 50% of the output; slew: 20% to 80% times slew_derate_from_library.",
      "Inputs are straight rail-to-rail ramps of slew / (0.8 - 0.2), the header's driver waveform.",
      "Setup (latch, against the closing edge): the output takes the new value within 1.10x its",
      "  delay with the data far before the close (10% pushout) and keeps it after the close.",
      "Hold: the output keeps its old value with no glitch above 10% of the swing.",
      "min_pulse_width: the narrowest full-swing pulse after which the cell stores and propagates",
      "  with at most 10% pushout; no full-swing pulse is narrower than its ramp (slew / 0.6), and",
      "  where that bound passes it is the value.",
      "Constraints are searched by bisection to 1 ps, brackets checked at both ends and widened by",
      "  doubling at most 4 times, with a probe 5 ps to the passing side (monotonicity).",
      "Capacitance: charge delivered by the pin's source during its ramp, over the swing; rise and fall.",
  };
}

std::string cell_deck(const std::string& template_text, const std::string& pdk,
                      const std::string& library, const config::CellDecl& decl,
                      const std::vector<std::string>& ports, const std::string& corner,
                      const std::string& process, double vdd, double temp,
                      const std::string& option_set) {
  std::string supplies, sources, loads, saves;
  std::set<std::string> declared;
  for (const auto& p : decl.pins) declared.insert(p.name);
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

CharResult characterise(Runner& runner, const CharSetup& s, Progress* progress) {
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
  for (const auto& p : s.decl.pins) {
    liberty::Pin lp;
    lp.name = p.name;
    lp.direction = p.direction;
    lp.clock = p.clock;
    lp.function = p.function;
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
      if (is_delay(a)) {
        delay_tables(c, a, pin_of(a.pin), out.failures);
        Grid g = shipped_grid(s, a, "cell_rise");
        max_slew = std::max(max_slew, g.index_1.back());
        max_load = std::max(max_load, g.index_2.back());
      } else if (is_constraint(a)) {
        constraint_tables(c, a, pin_of(a.pin), out.failures);
      } else if (a.bench == "pulse_width") {
        pulse_table(c, a, pin_of(a.pin), out.failures);
      } else if (a.bench == "capacitance") {
        capacitance(c, a, pin_of(a.pin), out.failures);
      }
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
    } else if (max_load > 0) {
      p.max_capacitance = max_load;
    }
  }
  out.notes = criteria_text();
  out.notes.push_back(fmt::format("Constraint and pulse-width benches load the watched output with {} pF;",
                                  s.decl.constraint_load_pf));
  out.notes.push_back(fmt::format("  edges no table indexes have a slew of {} ns.", s.decl.aux_slew_ns));
  return out;
}

PointOutcome characterise_point(Runner& runner, const CharSetup& s, const config::ArcDecl& a,
                                double x1, double x2) {
  PointOutcome out;
  const Ctx c = make_ctx(runner, s);
  try {
    if (is_delay(a)) {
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
    } else if (a.bench == "pulse_width") {
      auto r = pulse_entry(c, a, x1 * kNs);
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
