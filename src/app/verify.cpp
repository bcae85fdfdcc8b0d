#include "app/verify.h"

#include <fmt/format.h>
#include <fmt/ranges.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <random>
#include <nlohmann/json.hpp>
#include <regex>
#include <set>
#include <sstream>

#include "app/env.h"
#include "bench/characterise.h"
#include "bench/deck.h"
#include "bench/unseen.h"
#include "kit/function.h"
#include "kit/statetable.h"
#include "liberty/printer.h"
#include "liberty/writer.h"
#include "report/accuracy.h"
#include "report/structure.h"
#include "spice/session.h"

namespace fs = std::filesystem;

namespace decor::app {

namespace {

constexpr unsigned kScoreSeed = 1;
constexpr int kScorePoints = 2;   // a table

struct WrittenArc {
  config::ArcDecl arc;
  const kit::Group* timing = nullptr;
};

// side levels of a `when` of literals joined by '&' ("D&!SCE"); a literal must name a pin
std::map<std::string, int> when_levels(const std::string& when, const std::set<std::string>& pins,
                                       const std::string& where) {
  std::map<std::string, int> out;
  std::stringstream ss(when);
  for (std::string lit; std::getline(ss, lit, '&');) {
    lit.erase(std::remove_if(lit.begin(), lit.end(), [](unsigned char ch) { return std::isspace(ch); }), lit.end());
    const bool neg = !lit.empty() && lit[0] == '!';
    const std::string pin = neg ? lit.substr(1) : lit;
    if (pin.empty() || !pins.count(pin))
      throw std::runtime_error(fmt::format("{}: when \"{}\" names no pin '{}'", where, when, pin));
    out[pin] = neg ? 0 : 1;
  }
  return out;
}

// Clock-gating integrated cell: the pins' clock_gate_*_pin roles and the statetable tell every bench.
// Assignments of the enable and test pins run in ascending binary order with the statetable's
// first such input as the most significant bit: "CLK GATE SCE" gives {GATE=0,SCE=0},
// {GATE=0,SCE=1}, {GATE=1,SCE=0}, {GATE=1,SCE=1}.
struct ClockGate {
  std::string clock, enable, out, node_pin;
  std::vector<std::string> tests;
  std::vector<std::string> others;   // enable and test pins in the statetable's order
  kit::Statetable st;
  int open = 0;                      // the clock level at which the node follows the others
};

std::string clock_gate_role(const kit::Group& pin) {
  std::string role;
  for (const char* r : {"clock", "enable", "test", "out", "obs"}) {
    const std::string n = fmt::format("clock_gate_{}_pin", r);
    const kit::Attr* a = pin.attr(n);
    if (!a) continue;
    const std::string v = pin.value(n);
    const int line = a->line;
    if (v == "false") continue;
    if (v != "true")
      throw std::runtime_error(fmt::format("{}:{}: {} : \"{}\" is neither true nor false", pin.file, line, n, v));
    if (!role.empty())
      throw std::runtime_error(fmt::format("{}: pin {} is both the clock gate's {} and {} pin", pin.where(), pin.name(),
                                           role, r));
    role = r;
  }
  if (role == "obs")
    throw std::runtime_error(fmt::format("{}: an observability pin (clock_gate_obs_pin) is not built", pin.where()));
  return role;
}

// levels of `names` for the k-th assignment, the first name the most significant bit
std::map<std::string, int> assignment(const std::vector<std::string>& names, unsigned k) {
  std::map<std::string, int> out;
  for (size_t i = 0; i < names.size(); ++i) out[names[i]] = static_cast<int>((k >> (names.size() - 1 - i)) & 1u);
  return out;
}

// the node's next value with the clock at `clk`, the others at `levels`
int gate_next(const ClockGate& g, int clk, std::map<std::string, int> levels, int current) {
  levels[g.clock] = clk;
  return g.st.next_named(levels, current);
}

// the first assignment of the enable and test pins other than `pin` under which `pin` decides
// the node at the open clock level
std::map<std::string, int> deciding_side(const ClockGate& g, const std::string& pin, const std::string& where) {
  std::vector<std::string> rest;
  for (const auto& o : g.others)
    if (o != pin) rest.push_back(o);
  for (unsigned k = 0; k < (1u << rest.size()); ++k) {
    auto side = assignment(rest, k);
    auto lo = side, hi = side;
    lo[pin] = 0;
    hi[pin] = 1;
    if (gate_next(g, g.open, lo, 0) != gate_next(g, g.open, hi, 0)) return side;
  }
  throw std::runtime_error(fmt::format("{}: {} decides {} under no state of the other pins ({})", where, pin,
                                       g.st.node, g.st.where));
}

ClockGate clock_gate_of(const kit::Group& cell) {
  const std::string kind = cell.value("clock_gating_integrated_cell");
  const auto tables = cell.children("statetable");
  if (tables.size() != 1)
    throw std::runtime_error(fmt::format("{}: clock_gating_integrated_cell \"{}\" with {} statetable groups, not one",
                                         cell.where(), kind, tables.size()));
  if (cell.child("latch") || cell.child("ff"))
    throw std::runtime_error(fmt::format("{}: a clock gate with a latch or ff group besides its statetable",
                                         cell.where()));
  ClockGate g;
  g.st = kit::parse_statetable(*tables.front());
  std::map<std::string, const kit::Group*> by_name;
  for (const auto* p : cell.children("pin")) {
    by_name[p->name()] = p;
    const std::string role = clock_gate_role(*p);
    auto one = [&](std::string& slot) {
      if (!slot.empty())
        throw std::runtime_error(fmt::format("{}: a second clock_gate_{}_pin: {} besides {}", p->where(), role,
                                             p->name(), slot));
      slot = p->name();
    };
    if (role == "clock") one(g.clock);
    else if (role == "enable") one(g.enable);
    else if (role == "out") one(g.out);
    else if (role == "test") g.tests.push_back(p->name());
    if (p->value("direction") == "internal" && p->value("internal_node") == g.st.node) g.node_pin = p->name();
  }
  for (const auto& [slot, role] : {std::pair{g.clock, "clock"}, {g.enable, "enable"}, {g.out, "out"}})
    if (slot.empty())
      throw std::runtime_error(fmt::format("{}: clock gate with no pin of clock_gate_{}_pin : \"true\"",
                                           cell.where(), role));
  if (g.node_pin.empty())
    throw std::runtime_error(fmt::format("{}: no internal pin holds the statetable's node {}", cell.where(),
                                         g.st.node));
  // the statetable's inputs are exactly the clock, enable and test pins
  std::set<std::string> roles(g.tests.begin(), g.tests.end());
  roles.insert(g.clock);
  roles.insert(g.enable);
  const std::set<std::string> inputs(g.st.inputs.begin(), g.st.inputs.end());
  if (inputs != roles)
    throw std::runtime_error(fmt::format("{}: statetable inputs \"{}\" are not the clock, enable and test pins",
                                         g.st.where, tables.front()->names.front()));
  for (const auto& n : g.st.inputs)
    if (n != g.clock) g.others.push_back(n);
  // The bench takes GCLK = CLK AND node (the node high passes the clock): only that form is built.
  const kit::Group& outp = *by_name.at(g.out);
  const std::string sf = outp.value("state_function");
  std::string bare;
  for (char ch : sf)
    if (!std::isspace(static_cast<unsigned char>(ch)) && ch != '(' && ch != ')') bare += ch;
  std::set<std::string> ands;
  for (const char* op : {"*", "&"})
    for (const auto& [a, b] : {std::pair{g.clock, g.node_pin}, {g.node_pin, g.clock}}) ands.insert(a + op + b);
  if (!ands.count(bare))
    throw std::runtime_error(fmt::format("{}: state_function \"{}\" of {} is not {}*{} (the clock pin and the node)",
                                         outp.where(), sf, g.out, g.clock, g.node_pin));
  // open level: the node follows the others there, whatever its current value; shut: it keeps it
  std::vector<int> open_levels;
  for (int clk = 0; clk <= 1; ++clk) {
    std::set<int> seen;
    bool keeps = true;
    for (unsigned k = 0; k < (1u << g.others.size()); ++k)
      for (int cur = 0; cur <= 1; ++cur) {
        const int v = gate_next(g, clk, assignment(g.others, k), cur);
        seen.insert(v);
        keeps = keeps && v == cur;
      }
    if (keeps) continue;
    if (seen.size() < 2)
      throw std::runtime_error(fmt::format("{}: with {}={} the node {} is stuck at {}", g.st.where, g.clock, clk,
                                           g.st.node, *seen.begin()));
    for (unsigned k = 0; k < (1u << g.others.size()); ++k)
      if (gate_next(g, clk, assignment(g.others, k), 0) != gate_next(g, clk, assignment(g.others, k), 1))
        throw std::runtime_error(fmt::format("{}: with {}={} the node {} depends on its own value", g.st.where,
                                             g.clock, clk, g.st.node));
    open_levels.push_back(clk);
  }
  if (open_levels.size() != 1)
    throw std::runtime_error(fmt::format("{}: the node {} follows the other inputs at {} clock level(s), not one",
                                         g.st.where, g.st.node, open_levels.size()));
  g.open = open_levels.front();
  // an AND gate passes the clock high, so its latch must be open while the clock is low
  if (kind.rfind("latch_posedge", 0) != 0 || g.open != 0)
    throw std::runtime_error(fmt::format("{}: clock_gating_integrated_cell \"{}\" with the latch open at {}={}: only "
                                         "latch_posedge open at clock low is built",
                                         cell.where(), kind, g.clock, g.open));
  return g;
}

// a timing group's pin, related pin, type, sense and place; the related pin must be a pin
WrittenArc group_arc(const kit::Group& cell, const kit::Group& pin, const kit::Group& t,
                     const std::set<std::string>& pins) {
  WrittenArc w;
  w.timing = &t;
  config::ArcDecl& a = w.arc;
  a.pin = pin.name();
  a.related_pin = t.value("related_pin");
  a.timing_type = t.value("timing_type", "combinational");
  a.timing_sense = t.value("timing_sense");
  a.origin = t.where();
  if (!pins.count(a.related_pin))
    throw std::runtime_error(fmt::format("{}: related_pin '{}' is no pin of {}", a.origin, a.related_pin, cell.name()));
  return w;
}

std::vector<WrittenArc> clock_gate_arcs(const kit::Group& cell) {
  const ClockGate g = clock_gate_of(cell);
  std::set<std::string> pins;
  for (const auto* p : cell.children("pin")) pins.insert(p->name());
  const std::set<std::string> others(g.others.begin(), g.others.end());
  const std::string closing = g.open == 0 ? "rising" : "falling";
  std::vector<WrittenArc> out;
  for (const auto* p : cell.children("pin")) {
    for (const auto* t : p->children("timing")) {
      WrittenArc w = group_arc(cell, *p, *t, pins);
      config::ArcDecl& a = w.arc;
      if (t->attr("when"))
        throw std::runtime_error(fmt::format("{}: a when on a clock gate's {} group is not built", a.origin,
                                             a.timing_type));
      if (a.timing_type == "combinational" && a.pin == g.out && a.related_pin == g.clock) {
        a.bench = "delay";
        for (unsigned k = 0; k < (1u << g.others.size()); ++k) {
          const auto s = assignment(g.others, k);
          if (gate_next(g, g.open, s, 0) == 1) a.side_states.push_back(s);
        }
        if (a.side_states.empty())
          throw std::runtime_error(fmt::format("{}: no state of {} passes the clock ({})", a.origin,
                                               fmt::join(g.others, ", "), g.st.where));
        a.side = a.side_states.front();
      } else if ((a.timing_type == "setup_" + closing || a.timing_type == "hold_" + closing) && others.count(a.pin) &&
                 a.related_pin == g.clock) {
        a.bench = a.timing_type.rfind("setup", 0) == 0 ? "clock_gate_setup" : "clock_gate_hold";
        a.output = g.out;
        a.side = deciding_side(g, a.pin, a.origin);
      } else if (a.timing_type == "min_pulse_width" && a.pin == g.clock && a.related_pin == g.clock) {
        a.bench = "clock_gate_pulse";
        a.output = t->value("related_output_pin");
        if (a.output != g.out)
          throw std::runtime_error(fmt::format("{}: min_pulse_width related_output_pin \"{}\" is not the clock gate's "
                                               "out pin {}", a.origin, a.output, g.out));
        a.data = g.enable;
        a.side = deciding_side(g, g.enable, a.origin);
      } else {
        throw std::runtime_error(fmt::format("{}: no clock gate bench for timing_type {} from {} to {}", a.origin,
                                             a.timing_type, a.related_pin, a.pin));
      }
      out.push_back(w);
    }
  }
  return out;
}

// Flip-flop: the ff group ("IQ","IQ_N") { clocked_on; next_state } and the pins' functions tell
// every bench. Only a rising-edge flop with no clear or preset is built.
struct Flop {
  std::string iq, iq_n, clock, next_text;
  kit::Function next;
  std::string stored_out;             // the output whose function is iq
  std::vector<std::string> inputs;    // the non-clock inputs in the cell's pin order
  std::set<std::string> pins;         // inputs and outputs, for a when
  std::map<std::string, std::string> function;   // an output's function
};

Flop flop_of(const kit::Group& cell) {
  const kit::Group& ff = *cell.child("ff");
  if (cell.child("latch") || cell.child("statetable"))
    throw std::runtime_error(fmt::format("{}: an ff group besides a latch or statetable", cell.where()));
  if (cell.children("ff").size() != 1)
    throw std::runtime_error(fmt::format("{}: {} ff groups, not one", cell.where(), cell.children("ff").size()));
  Flop f;
  if (ff.names.size() != 2 || ff.names[0].empty() || ff.names[1].empty())
    throw std::runtime_error(fmt::format("{}: ff group with {} name(s), not the two (\"IQ\",\"IQ_N\")", ff.where(),
                                         ff.names.size()));
  f.iq = ff.names[0];
  f.iq_n = ff.names[1];
  for (const char* n : {"clear", "preset", "clear_preset_var1", "clear_preset_var2"})
    if (ff.attr(n))
      throw std::runtime_error(fmt::format("{}: an ff group with {} is not built", ff.where(), n));
  f.clock = ff.value("clocked_on");
  f.next_text = ff.value("next_state");
  if (f.clock.empty() || f.next_text.empty())
    throw std::runtime_error(fmt::format("{}: ff group without {}", ff.where(),
                                         f.clock.empty() ? "clocked_on" : "next_state"));
  std::set<std::string> inputs;
  for (const auto* p : cell.children("pin")) {
    const std::string dir = p->value("direction");
    if (dir == "input") {
      inputs.insert(p->name());
      if (p->name() != f.clock) f.inputs.push_back(p->name());
    } else if (dir == "output") {
      const std::string fn = p->value("function");
      f.function[p->name()] = fn;
      if (fn == f.iq) {
        if (!f.stored_out.empty())
          throw std::runtime_error(fmt::format("{}: a second output with function \"{}\": {} besides {}", p->where(),
                                               fn, p->name(), f.stored_out));
        f.stored_out = p->name();
      }
    } else {
      throw std::runtime_error(fmt::format("{}: pin {} of direction \"{}\" on a flip-flop is not built", p->where(),
                                           p->name(), dir));
    }
    f.pins.insert(p->name());
  }
  if (!inputs.count(f.clock))
    throw std::runtime_error(fmt::format("{}: clocked_on \"{}\" is not one input pin (only a flop clocked on the "
                                         "rising edge of a pin is built)", ff.where(), f.clock));
  f.next = kit::Function::parse(f.next_text, ff.where() + ": next_state");
  for (const auto& n : f.next.names())
    if (n == f.clock || (n != f.iq && !inputs.count(n)))
      throw std::runtime_error(fmt::format("{}: next_state \"{}\" names {}, {}", ff.where(), f.next_text, n,
                                           n == f.clock ? "the clock" : "neither a data input nor " + f.iq));
  if (f.stored_out.empty())
    throw std::runtime_error(fmt::format("{}: no output pin has function \"{}\"", cell.where(), f.iq));
  return f;
}

// A side state of the flop: the levels of every non-clock input but `pin`, under which `pin`
// decides next_state whatever IQ holds.
struct FlopState {
  std::string pin;
  std::map<std::string, int> levels;
};

// For each non-clock input P in pin order, each assignment of the others in binary order (the first
// in pin order the most significant bit) under which P decides next_state whatever IQ holds.
std::vector<FlopState> deciding_states(const Flop& f) {
  std::vector<FlopState> out;
  for (const auto& pin : f.inputs) {
    std::vector<std::string> rest;
    for (const auto& o : f.inputs)
      if (o != pin) rest.push_back(o);
    for (unsigned k = 0; k < (1u << rest.size()); ++k) {
      auto s = assignment(rest, k);
      if (kit::decides(f.next, pin, s)) out.push_back({pin, s});
    }
  }
  return out;
}

std::vector<WrittenArc> flop_arcs(const kit::Group& cell) {
  const Flop f = flop_of(cell);
  const auto states = deciding_states(f);
  std::set<std::string> pins;
  for (const auto* p : cell.children("pin")) pins.insert(p->name());
  std::vector<WrittenArc> out;
  for (const auto* p : cell.children("pin")) {
    for (const auto* t : p->children("timing")) {
      WrittenArc w = group_arc(cell, *p, *t, pins);
      config::ArcDecl& a = w.arc;
      const bool has_when = t->attr("when") != nullptr;
      const std::string when = t->value("when");
      const bool from_clock = a.related_pin == f.clock;
      const bool data_pin = std::find(f.inputs.begin(), f.inputs.end(), a.pin) != f.inputs.end();
      auto no_when = [&] {
        if (has_when)
          throw std::runtime_error(fmt::format("{}: a when on a flip-flop's {} group is not built", a.origin,
                                               a.timing_type));
      };
      auto first_state = [&]() -> const FlopState& {
        if (states.empty())
          throw std::runtime_error(fmt::format("{}: no input decides next_state \"{}\" whatever {} holds", a.origin,
                                               f.next_text, f.iq));
        return states.front();
      };
      if (a.timing_type == "falling_edge" && from_clock) {
        throw std::runtime_error(fmt::format("{}: falling_edge from {} to {}: a flop clocked on the falling edge "
                                             "is not built", a.origin, a.related_pin, a.pin));
      } else if (a.timing_type == "rising_edge" && from_clock && a.pin == f.stored_out) {
        no_when();
        a.bench = "flop_delay";
        first_state();
        for (const auto& s : states) a.side_states.push_back(s.levels);
        a.side = a.side_states.front();
      } else if ((a.timing_type == "setup_rising" || a.timing_type == "hold_rising") && from_clock && data_pin) {
        a.bench = a.timing_type == "setup_rising" ? "flop_setup" : "flop_hold";
        a.output = f.stored_out;
        if (has_when) {
          a.when = when;
          a.side = kit::when_levels(when, f.pins, a.origin);
        }
        // the when in next_state's names: an output's level read through its function as IQ
        std::map<std::string, int> levels;
        for (const auto& [n, v] : a.side) {
          if (n == f.clock || n == a.pin)
            throw std::runtime_error(fmt::format("{}: when \"{}\" names {}, the {}", a.origin, when, n,
                                                 n == f.clock ? "clock" : "constrained pin"));
          auto fn = f.function.find(n);
          if (fn == f.function.end()) {
            levels[n] = v;
          } else if (fn->second == f.iq || fn->second == f.iq_n) {
            const int iq = fn->second == f.iq ? v : 1 - v;
            if (levels.count(f.iq) && levels.at(f.iq) != iq)
              throw std::runtime_error(fmt::format("{}: when \"{}\" gives {} both levels", a.origin, when, f.iq));
            levels[f.iq] = iq;
          } else {
            throw std::runtime_error(fmt::format("{}: when \"{}\" names output {}, whose function \"{}\" is neither "
                                                 "{} nor {}", a.origin, when, n, fn->second, f.iq, f.iq_n));
          }
        }
        if (!kit::decides(f.next, a.pin, levels))
          throw std::runtime_error(fmt::format("{}: {} does not decide next_state \"{}\" under {}", a.origin, a.pin,
                                               f.next_text,
                                               has_when ? fmt::format("when \"{}\"", when)
                                                        : std::string("every state of the other inputs (no when)")));
      } else if (a.timing_type == "min_pulse_width" && a.pin == f.clock && from_clock) {
        no_when();
        a.bench = "flop_pulse";
        a.output = f.stored_out;
        if (t->attr("related_output_pin") && t->value("related_output_pin") != f.stored_out)
          throw std::runtime_error(fmt::format("{}: min_pulse_width related_output_pin \"{}\" is not {}, the output "
                                               "of {}", a.origin, t->value("related_output_pin"), f.stored_out,
                                               f.iq));
        const FlopState& s = first_state();
        a.data = s.pin;
        a.side = s.levels;
      } else {
        throw std::runtime_error(fmt::format("{}: no flop bench for timing_type {} from {} to {}", a.origin,
                                             a.timing_type, a.related_pin, a.pin));
      }
      out.push_back(w);
    }
  }
  return out;
}

std::vector<WrittenArc> arcs_of(const kit::Group& cell) {
  if (cell.attr("clock_gating_integrated_cell")) return clock_gate_arcs(cell);
  if (cell.child("ff")) return flop_arcs(cell);
  std::set<std::string> pins;
  std::map<std::string, std::string> function;
  for (const auto* p : cell.children("pin")) {
    pins.insert(p->name());
    function[p->name()] = p->value("function");
  }
  // latch: data_in, enable and its active level, the output that shows the stored value
  const kit::Group* latch = cell.child("latch");
  std::string data_in, enable, stored_out;
  int enable_level = 1;
  if (latch) {
    data_in = latch->value("data_in");
    enable = latch->value("enable");
    if (!enable.empty() && enable[0] == '!') {
      enable = enable.substr(1);
      enable_level = 0;
    }
    for (const auto& [pin, f] : function)
      if (!latch->names.empty() && f == latch->names.front()) stored_out = pin;
  }
  std::vector<WrittenArc> out;
  for (const auto* p : cell.children("pin")) {
    for (const auto* t : p->children("timing")) {
      WrittenArc w = group_arc(cell, *p, *t, pins);
      config::ArcDecl& a = w.arc;
      const std::string when = t->value("when");
      if (!when.empty()) a.side = when_levels(when, pins, a.origin);
      const bool from_enable = latch && a.related_pin == enable;
      const std::string closing = enable_level ? "falling" : "rising";
      const std::string opening = enable_level ? "rising" : "falling";
      if (a.timing_type == "combinational") {
        a.bench = "delay";
        if (latch && a.related_pin == data_in) a.side[enable] = enable_level;
        else if (when.empty() && pins.size() > 2)
          throw std::runtime_error(fmt::format("{}: no when and no latch to tell the side state of {}", a.origin,
                                               a.related_pin));
      } else if (from_enable && a.timing_type == opening + "_edge") {
        a.bench = "gate_delay";
        a.data = data_in;
      } else if (from_enable && (a.timing_type == "setup_" + closing || a.timing_type == "hold_" + closing)) {
        a.bench = a.timing_type.rfind("setup", 0) == 0 ? "setup" : "hold";
        a.output = stored_out;
        if (a.output.empty())
          throw std::runtime_error(fmt::format("{}: no output pin shows the latch's stored value", a.origin));
      } else if (a.timing_type == "min_pulse_width" && latch && a.pin == enable) {
        a.bench = "pulse_width";
        a.data = data_in;
        a.output = t->value("related_output_pin");
        a.level = t->child("rise_constraint") ? "high" : "low";
        if (a.output.empty())
          throw std::runtime_error(fmt::format("{}: min_pulse_width without related_output_pin", a.origin));
      } else {
        throw std::runtime_error(fmt::format("{}: no bench for timing_type {} from {} to {}", a.origin,
                                             a.timing_type, a.related_pin, a.pin));
      }
      if (!when.empty() && a.bench != "delay")
        throw std::runtime_error(fmt::format("{}: a when on {} is not built yet", a.origin, a.timing_type));
      out.push_back(w);
    }
  }
  return out;
}

// The cell as its written groups tell it: pins (internal ones, a statetable's node, are no ports
// of the netlist), kind and storage group, the arcs of arcs_of. The benches' loads and slews come
// from the header comment, not from here.
config::CellDecl decl_of(const kit::Group& cell, const std::vector<WrittenArc>& arcs, const std::string& file) {
  config::CellDecl decl;
  decl.name = cell.name();
  decl.file = file;
  for (const auto* p : cell.children("pin")) {
    if (p->value("direction") == "internal") continue;
    config::PinDecl pd;
    pd.name = p->name();
    pd.direction = p->value("direction");
    pd.clock = p->value("clock") == "true";
    pd.clock_gate = clock_gate_role(*p);
    pd.state_function = p->value("state_function");
    pd.function = p->value("function");
    decl.pins.push_back(pd);
  }
  if (const auto* ff = cell.child("ff")) {
    // arcs_of has read the group: two names, clocked_on and next_state
    decl.kind = "ff";
    decl.storage = {{"iq", ff->names.at(0)},
                    {"iq_n", ff->names.at(1)},
                    {"clocked_on", ff->value("clocked_on")},
                    {"next_state", ff->value("next_state")}};
  }
  if (cell.attr("clock_gating_integrated_cell")) {
    const auto* st = cell.child("statetable");
    decl.kind = "clock_gate";
    decl.clock_gating_integrated_cell = cell.value("clock_gating_integrated_cell");
    decl.statetable = config::StatetableDecl{st->names.at(0), st->names.at(1), st->value("table")};
  }
  for (const auto& w : arcs) decl.arcs.push_back(w.arc);
  return decl;
}

// one written table as a set of its own
bench::TableSet table_set(const kit::Group& timing, const std::vector<std::string>& names) {
  bench::TableSet t;
  for (const auto& n : names) {
    const kit::Group* g = timing.child(n);
    if (!g) throw std::runtime_error(fmt::format("{}: no {} table", timing.where(), n));
    std::vector<double> i1, i2;
    if (const auto* a = g->attr("index_1")) i1 = kit::numbers(*a, g->where());
    if (const auto* a = g->attr("index_2")) i2 = kit::numbers(*a, g->where());
    const kit::Attr* va = g->attr("values");
    if (!va || i1.empty()) throw std::runtime_error(fmt::format("{}: {} has no index_1 or values", g->where(), n));
    const auto v = kit::numbers(*va, g->where());
    const size_t cols = i2.empty() ? 1 : i2.size();
    if (v.size() != i1.size() * cols)
      throw std::runtime_error(fmt::format("{}: {} values for a {}x{} table", g->where(), v.size(), i1.size(), cols));
    if (t.tables.empty()) {
      t.template_name = g->name();
      t.index_1 = i1;
      t.index_2 = i2;
    } else if (i1 != t.index_1 || i2 != t.index_2) {
      throw std::runtime_error(fmt::format("{}: {} has another grid than the group's other tables", g->where(), n));
    }
    Eigen::MatrixXd m(static_cast<Eigen::Index>(i1.size()), static_cast<Eigen::Index>(cols));
    for (size_t r = 0; r < i1.size(); ++r)
      for (size_t k = 0; k < cols; ++k) m(static_cast<Eigen::Index>(r), static_cast<Eigen::Index>(k)) = v[r * cols + k];
    t.tables[n] = m;
  }
  return t;
}

double comment_number(const std::string& comment, const std::string& pattern, const std::string& file) {
  std::smatch m;
  if (!std::regex_search(comment, m, std::regex(pattern)))
    throw std::runtime_error(fmt::format("{}: the header comment does not state \"{}\"", file, pattern));
  return std::stod(m[1]);
}

}  // namespace

std::string cell_comment(const std::vector<std::string>& lines, const std::string& cell) {
  auto heading = [](const std::string& l) { return !l.empty() && l[0] != ' ' && l.back() == ':'; };
  auto names = [&](const std::string& l) {
    std::set<std::string> out;
    std::stringstream ss(l.substr(0, l.size() - 1));
    for (std::string n; std::getline(ss, n, ',');) {
      while (!n.empty() && n.front() == ' ') n.erase(n.begin());
      out.insert(n);
    }
    return out;
  };
  bool sections = false;
  for (const auto& l : lines) sections = sections || (heading(l) && (l == "Every cell:" || names(l).count(cell)));
  std::string out;
  if (!sections) {
    for (const auto& l : lines) out += l + "\n";
    return out;
  }
  bool in = false;
  for (const auto& l : lines) {
    if (heading(l)) {
      in = l == "Every cell:" || names(l).count(cell);
      continue;
    }
    if (in) out += l + "\n";
  }
  return out;
}

std::vector<config::ArcDecl> written_arcs(const kit::Group& cell) {
  std::vector<config::ArcDecl> out;
  for (const auto& w : arcs_of(cell)) out.push_back(w.arc);
  return out;
}

config::CellDecl written_cell(const kit::Group& cell, const std::string& file) {
  return decl_of(cell, arcs_of(cell), file);
}

int cmd_verify(const VerifyArgs& a) {
  if (a.libs.empty()) throw std::runtime_error("decor verify: no library given");
  if (!a.arcs.empty() && a.cell.empty()) throw std::runtime_error("decor verify: --arc needs --cell");
  auto ccfg = config::read_corner_config(a.config_dir + "/corners.toml");
  const auto pending = report::pending_keys(a.pending);
  const std::string tmpl = bench::read_text("templates/cell_tran.sp");
  const std::string libref = fmt::format("{}/{}/libs.ref/{}", pdk_root(), ccfg.pdk, ccfg.library);
  int misses = 0;
  int simulated = 0, from_own = 0, from_char = 0;
  for (const auto& path : a.libs) {
    const std::string text = bench::read_text(path);
    kit::Group lib = kit::parse_liberty_text(text, path);
    const auto hdr = kit::read_header(lib);
    const std::string corner = hdr.operating_conditions;
    const CornerRow cr = find_corner(a.corners_file, corner);
    const auto comment_lines = liberty::read_header_comment(text);
    nlohmann::json run;
    run["corner"] = corner;
    run["run_id"] = run_id();
    run["library"] = path;
    run["stage"] = "verify";
    run["tables"] = nlohmann::json::array();
    run["left_out"] = nlohmann::json::array();
    // random points: a score beside the gate, from a fixed seed
    nlohmann::json score = run;
    score["stage"] = fmt::format("random points, a score (seed {})", kScoreSeed);
    std::mt19937 rng(kScoreSeed);
    bool found = a.cell.empty();
    std::set<std::string> found_arcs;   // selected arcs written or left out
    for (const auto* cell : lib.children("cell")) {
      if (!a.cell.empty() && cell->name() != a.cell) continue;
      found = true;
      const auto arcs = arcs_of(*cell);
      config::CellDecl decl = decl_of(*cell, arcs, path);
      // the cell's own section of a merged library's comment, with the common one
      const std::string comment = cell_comment(comment_lines, cell->name());
      decl.constraint_load_pf =
          comment_number(comment, R"(load the watched output with ([-+0-9.eE]+) pF)", path + " (" + cell->name() + ")");
      decl.aux_slew_ns = comment_number(comment, R"(a slew of ([-+0-9.eE]+) ns)", path + " (" + cell->name() + ")");
      const auto ports = bench::subckt_ports(libref + "/spice/" + ccfg.library + ".spice", decl.name);
      bench::RunnerSetup rs;
      rs.cell = decl.name;
      rs.corner = corner;
      rs.process = cr.process;
      rs.vdd = hdr.voltage;
      rs.temp = hdr.temperature;
      rs.pdk_root = pdk_root();
      rs.deck_text = bench::cell_deck(tmpl, ccfg.pdk, ccfg.library, decl, ports, corner, cr.process,
                                      hdr.voltage, hdr.temperature, "fast");
      rs.kit_record = kit_record(ccfg.pdk, ccfg.library);
      rs.run_id = run["run_id"];
      const std::string run_dir = fmt::format("{}/{}/{}", a.run_root, corner, decl.name);
      fs::create_directories(run_dir);
      rs.db_path = run_dir + "/results.sqlite";
      if (!a.char_run_root.empty())
        rs.read_only_db = fmt::format("{}/{}/{}/results.sqlite", a.char_run_root, corner, decl.name);
      bench::Runner runner(rs);
      bench::CharSetup cs;
      cs.decl = decl;
      cs.th = bench::thresholds(hdr);
      cs.vdd = hdr.voltage;
      cs.ports = ports;
      const bench::Ctx c = bench::make_ctx(runner, cs);
      auto selected = [&](const std::string& arc) {
        return a.arcs.empty() || std::find(a.arcs.begin(), a.arcs.end(), arc) != a.arcs.end();
      };
      std::set<std::string> written;
      for (const auto& w : arcs) {
        if (!selected(bench::arc_name(w.arc))) continue;
        written.insert(bench::arc_name(w.arc));
        std::vector<bench::TableSet> sets;
        if (w.arc.bench == "delay" || w.arc.bench == "gate_delay" || w.arc.bench == "flop_delay") {
          sets.push_back(table_set(*w.timing, {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}));
        } else {
          for (const char* n : {"rise_constraint", "fall_constraint"})
            if (w.timing->child(n)) sets.push_back(table_set(*w.timing, {n}));
          if (sets.empty()) throw std::runtime_error(w.arc.origin + ": no constraint table");
        }
        for (const auto& t : sets) {
          bench::Memo memo;
          // the gate's held-out points of the written grid, at the whole bound
          const auto chk = bench::check_points(c, w.arc, t, bench::held_out_points(t), memo, true, 1.0);
          if (!chk.error.empty())
            throw std::runtime_error(fmt::format("{}: {}: {}", w.arc.origin, bench::arc_name(w.arc), chk.error));
          for (const auto& u : chk.tables) {
            run["tables"].push_back(bench::unseen_json(u, decl.name, w.arc.pin, w.arc.related_pin, w.arc.timing_type));
            // points checked against the bound only have no error: the worst is over the searched ones
            std::cout << fmt::format("{} {} {} {} {} {}x{}: worst {:.2f} ps over {} points{}, bound {}{}\n",
                                     u.pass ? "pass" : "MISS", corner, decl.name, bench::arc_name(w.arc), u.table,
                                     t.index_1.size(), std::max<size_t>(1, t.index_2.size()), u.worst * 1e3,
                                     u.points.size() - u.checked,
                                     u.checked ? fmt::format(" and {} more within it by a bracket at the bound", u.checked)
                                               : std::string(),
                                     u.pct > 0 ? fmt::format("{}% or {} ps", u.pct, u.abs_ns * 1e3)
                                               : fmt::format("{} ps", u.abs_ns * 1e3),
                                     u.pass ? "" : " (the gate is missed)");
            misses += !u.pass;
          }
          const auto sc = bench::check_points(c, w.arc, t, bench::random_points(t, kScorePoints, rng), memo);
          if (!sc.error.empty())
            throw std::runtime_error(fmt::format("{}: {}: {}", w.arc.origin, bench::arc_name(w.arc), sc.error));
          for (const auto& u : sc.tables) {
            score["tables"].push_back(bench::unseen_json(u, decl.name, w.arc.pin, w.arc.related_pin, w.arc.timing_type));
            std::cout << fmt::format("score {} {} {} {}: worst {:.2f} ps at {} random points{}\n", corner,
                                     decl.name, bench::arc_name(w.arc), u.table, u.worst * 1e3, u.points.size(),
                                     u.pass ? "" : " (over the bound; a score, not a gate)");
          }
        }
      }
      // arcs left out by refinement: each listed with its error, nothing listed that was written
      const std::string lo_path = fmt::format("{}/{}/{}.left-out", a.cells_root, corner, decl.name);
      std::set<std::string> left;
      if (fs::exists(lo_path)) {
        std::istringstream ss(bench::read_text(lo_path));
        // CELL/CORNER/PIN/RELATED/TYPE TABLE worst X ps: REASON, as decor char writes it
        const std::regex form(R"(^(\S+) (\S+) worst ([-+0-9.eE]+) ps: (.*)$)");
        const std::string own = fmt::format("{}/{}/", decl.name, corner);
        int n = 0;
        for (std::string line; std::getline(ss, line);) {
          ++n;
          std::smatch m;
          if (!std::regex_match(line, m, form) || m[1].str().rfind(own, 0) != 0)
            throw std::runtime_error(fmt::format("{}:{}: not \"{}PIN/RELATED/TYPE TABLE worst X ps: REASON\"",
                                                 lo_path, n, own));
          const std::string arc = m[1];
          if (!selected(arc.substr(own.size()))) continue;
          left.insert(arc);
          const std::string key = "missed:arc:" + arc;
          if (!pending.count(key)) {
            std::cout << fmt::format("FAIL {}: left out but not on {}: {}\n", corner, a.pending, line);
            ++misses;
          }
          run["left_out"].push_back({{"cell", decl.name}, {"arc", arc.substr(own.size())},
                                     {"worst", std::stod(m[3]) / 1e3}, {"reason", m[4].str()}});
        }
      }
      found_arcs.insert(written.begin(), written.end());
      for (const auto& arc : left) found_arcs.insert(arc.substr(fmt::format("{}/{}/", decl.name, corner).size()));
      simulated += runner.simulated();
      from_own += runner.cached() - runner.read_only_hits();
      from_char += runner.read_only_hits();
      std::cout << fmt::format("points {} {}: {} simulated, {} from this run folder, {} from the characterisation's "
                               "results{}\n", corner, decl.name, runner.simulated(),
                               runner.cached() - runner.read_only_hits(), runner.read_only_hits(),
                               rs.read_only_db.empty() ? " (none read)" : " (" + rs.read_only_db + ")");
      const std::string prefix = fmt::format("missed:arc:{}/{}/", decl.name, corner);
      for (const auto& key : pending)
        if (key.rfind(prefix, 0) == 0 && selected(key.substr(prefix.size())) && !left.count(key.substr(11))) {
          std::cout << fmt::format("FAIL {}: {} is on {} but was not left out\n", corner, key, a.pending);
          ++misses;
        }
    }
    // every selected arc written or left out
    for (const auto& arc : a.arcs)
      if (found_arcs.count(arc) == 0) {
        std::cout << fmt::format("FAIL {}: {} {} is neither written in {} nor left out\n", corner, a.cell, arc, path);
        ++misses;
      }
    if (!found) {
      // a cell left out at this corner has its .missing file instead of a Liberty cell
      const std::string missing = fmt::format("{}/{}/{}.missing", a.cells_root, corner, a.cell);
      if (!fs::exists(missing))
        throw std::runtime_error(fmt::format("{}: no cell {}, and no {}", path, a.cell, missing));
      std::cout << fmt::format("note {}: {} is left out of this library ({})\n", corner, a.cell, missing);
    }
    fs::create_directories(a.out_dir);
    const std::string stem = a.cell.empty() ? corner : a.cell;
    liberty::write_file_atomic(fmt::format("{}/{}.json", a.out_dir, stem), run.dump(1) + "\n");
    liberty::write_file_atomic(fmt::format("{}/{}.random.json", a.out_dir, stem), score.dump(1) + "\n");
  }
  std::cout << fmt::format("verify: {} miss(es) in {} librar{}; points: {} simulated, {} from this run folder, {} "
                           "from the characterisation's results{}\n",
                           misses, a.libs.size(), a.libs.size() == 1 ? "y" : "ies", simulated, from_own, from_char,
                           a.char_run_root.empty() ? " (none read)" : " (" + a.char_run_root + ")");
  return misses ? 1 : 0;
}

int cmd_accuracy(const AccuracyArgs& a) {
  if (a.inputs.empty()) throw std::runtime_error("decor accuracy: no input");
  // runs of one corner and stage merged across cells, with every run id they came from
  std::map<std::pair<std::string, std::string>, nlohmann::json> merged;
  std::vector<std::pair<std::string, std::string>> order;
  std::map<std::pair<std::pair<std::string, std::string>, std::string>, std::vector<std::string>> named;
  auto add = [&](const nlohmann::json& r, const std::string& from) {
    // each run whole before it is merged, so that an error names its file
    report::parse_accuracy_run(r, from);
    const auto k = std::make_pair(r.at("corner").get<std::string>(), r.at("stage").get<std::string>());
    auto it = merged.find(k);
    if (it == merged.end()) {
      merged[k] = r;
      order.push_back(k);
      return;
    }
    for (const char* f : {"run_id", "library"}) {
      auto& seen = named[{k, f}];
      if (seen.empty()) seen.push_back(it->second.at(f).get<std::string>());
      const std::string v = r.at(f).get<std::string>();
      if (std::find(seen.begin(), seen.end(), v) == seen.end()) seen.push_back(v);
      it->second[f] = fmt::format("{}", fmt::join(seen, ", "));
    }
    for (const auto& t : r.at("tables")) it->second["tables"].push_back(t);
    for (const auto& l : r.at("left_out")) it->second["left_out"].push_back(l);
  };
  for (const auto& path : a.inputs) {
    nlohmann::json j;
    try {
      j = nlohmann::json::parse(bench::read_text(path));
    } catch (const nlohmann::json::exception& e) {
      throw std::runtime_error(path + ": " + e.what());
    }
    if (j.is_array())
      for (const auto& r : j) add(r, path);
    else
      add(j, path);
  }
  std::sort(order.begin(), order.end());
  std::vector<report::AccuracyRun> runs;
  for (const auto& k : order)
    runs.push_back(report::parse_accuracy_run(merged.at(k), fmt::format("{}, {}", k.first, k.second)));

  // each corner's written library and the kit's library of its index corner
  auto ccfg = config::read_corner_config(a.config_dir + "/corners.toml");
  std::vector<report::LibraryPair> pairs;
  for (const auto& lib : a.libs) {
    std::string corner;
    try {
      corner = kit::read_header(kit::parse_liberty_header(lib)).operating_conditions;
    } catch (const std::exception& e) {
      throw std::runtime_error(fmt::format("decor accuracy: the written library {} cannot be read: {}", lib, e.what()));
    }
    const std::string index = find_corner(a.corners_file, corner).index_corner;
    pairs.push_back({corner, lib, fmt::format("{}/{}__{}.lib", lib_dir(ccfg.pdk, ccfg.library), ccfg.library, index)});
  }
  for (const auto& r : runs) {
    bool given = false;
    for (const auto& p : pairs) given = given || p.corner == r.corner;
    if (!given)
      throw std::runtime_error(fmt::format("decor accuracy: corner {} has runs but no written library (--lib)", r.corner));
  }
  const auto kit = report::kit_groups_of_files(pairs, runs);

  const fs::path work = fs::path("build") / "accuracy";
  fs::create_directories(work);
  // the plot: refinement round 0, char's held-out points and verify, per corner
  std::vector<report::AccuracyRun> plotted;
  for (const auto& r : runs)
    if (report::plotted_stage(r.stage)) plotted.push_back(r);
  report::accuracy_png_parsed(plotted.empty() ? runs : plotted, a.png, work.string());
  std::string text = report::accuracy_markdown_parsed(runs, fs::path(a.png).filename().string(), kit);
  text = "<!-- Written by `decor accuracy` (make accuracy) from build/cells/*/*.refine.json, "
         "build/verify/*/*.json and build/lib/*.lib; not edited. -->\n" + text;
  liberty::write_file_atomic(a.md, text);
  std::cout << "wrote " << a.md << " and " << a.png << "\n";
  return 0;
}

}  // namespace decor::app
