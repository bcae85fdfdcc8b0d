#include "config/cellspec.h"

#include <fmt/format.h>

#include <algorithm>
#include <set>
#include <stdexcept>
#include <toml++/toml.hpp>

#include "kit/function.h"

namespace decor::config {

namespace {

toml::table parse(const std::string& path) {
  try {
    return toml::parse_file(path);
  } catch (const toml::parse_error& e) {
    throw std::runtime_error(fmt::format("{}:{}: {}", path, e.source().begin.line, e.description()));
  }
}

std::string where(const std::string& path, const toml::node& n) {
  return fmt::format("{}:{}", path, n.source().begin.line);
}

std::string req_str(const std::string& path, const toml::table& t, const char* key) {
  auto v = t[key].value<std::string>();
  if (!v) throw std::runtime_error(fmt::format("{}: missing or non-text '{}'", where(path, t), key));
  return *v;
}

double req_num(const std::string& path, const toml::table& t, const char* key) {
  auto v = t[key].value<double>();
  if (!v) throw std::runtime_error(fmt::format("{}: missing or non-numeric '{}'", where(path, t), key));
  return *v;
}

const PinDecl* find_pin(const CellDecl& c, const std::string& name) {
  for (const auto& p : c.pins)
    if (p.name == name) return &p;
  return nullptr;
}

// levels as a when text, for messages: {D:1, SCD:0} -> "D&!SCD", in the cell's pin order
std::string levels_text(const CellDecl& c, const std::map<std::string, int>& levels) {
  std::vector<std::string> order;
  for (const auto& p : c.pins) order.push_back(p.name);
  return kit::when_text(levels, order);
}

// A flop's storage: iq, iq_n, clocked_on and next_state present; clocked_on an input pin with
// clock = true; next_state parsed, naming only input pins and iq; each output's function iq or iq_n.
kit::Function check_flop_storage(const std::string& path, const toml::table& t, const CellDecl& c) {
  const toml::table* st = t["storage"].as_table();
  if (!st)
    throw std::runtime_error(where(path, *t.get("kind")) +
                             ": kind ff needs [storage] with iq, iq_n, clocked_on and next_state");
  for (const char* key : {"iq", "iq_n", "clocked_on", "next_state"})
    if (!c.storage.count(key))
      throw std::runtime_error(fmt::format("{}: storage of a flop lacks '{}'", where(path, *st), key));
  const std::string& iq = c.storage.at("iq");
  const std::string& iq_n = c.storage.at("iq_n");
  const std::string& clock = c.storage.at("clocked_on");
  const PinDecl* cp = find_pin(c, clock);
  if (!cp || cp->direction != "input" || !cp->clock)
    throw std::runtime_error(fmt::format("{}: clocked_on '{}' names no input pin with clock = true",
                                         where(path, *st->get("clocked_on")), clock));
  const std::string ns_where = where(path, *st->get("next_state"));
  auto f = kit::Function::parse(c.storage.at("next_state"), ns_where);
  for (const auto& n : f.names()) {
    const PinDecl* p = find_pin(c, n);
    if (n != iq && !(p && p->direction == "input"))
      throw std::runtime_error(fmt::format("{}: next_state names '{}', which is neither an input pin nor iq '{}'",
                                           ns_where, n, iq));
  }
  if (auto* pins = t["pin"].as_array())
    for (auto& n : *pins) {
      auto* pt = n.as_table();
      const std::string name = (*pt)["name"].value_or(std::string());
      const PinDecl* p = find_pin(c, name);
      if (p && p->direction == "output" && !p->function.empty() && p->function != iq && p->function != iq_n)
        throw std::runtime_error(fmt::format("{}: output {}'s function '{}' is neither iq '{}' nor iq_n '{}'",
                                             where(path, *pt), name, p->function, iq, iq_n));
    }
  return f;
}

// A flop arc's levels as next_state reads them: input pins as held, an output's level through its
// function (iq: IQ = level, iq_n: IQ = !level). The clock, an internal pin, an output without iq or
// iq_n and two outputs at odds over IQ are errors.
std::map<std::string, int> flop_levels(const CellDecl& c, const ArcDecl& a, const std::map<std::string, int>& side) {
  const std::string& iq = c.storage.at("iq");
  const std::string& iq_n = c.storage.at("iq_n");
  std::map<std::string, int> out;
  for (const auto& [k, v] : side) {
    const PinDecl* p = find_pin(c, k);
    if (k == c.storage.at("clocked_on"))
      throw std::runtime_error(fmt::format("{}: {}: holds the clock {}", a.origin, a.bench, k));
    if (p->direction == "input") {
      out[k] = v;
      continue;
    }
    int q = -1;
    if (p->direction == "output" && p->function == iq) q = v;
    if (p->direction == "output" && p->function == iq_n) q = 1 - v;
    if (q < 0)
      throw std::runtime_error(fmt::format("{}: {}: holds {}, which is neither an input nor an output of function iq or iq_n",
                                           a.origin, a.bench, k));
    if (out.count(iq) && out[iq] != q)
      throw std::runtime_error(fmt::format("{}: {}: holds outputs that disagree on {}", a.origin, a.bench, iq));
    out[iq] = q;
  }
  return out;
}

// The checks of a flop arc against next_state (each error names the arc's file:line and the reason).
void check_flop_arc(const CellDecl& c, const ArcDecl& a, const kit::Function& next_state) {
  const std::string& clock = c.storage.at("clocked_on");
  const std::string& ns = c.storage.at("next_state");
  auto is_output = [&](const std::string& n) {
    const PinDecl* p = find_pin(c, n);
    return p && p->direction == "output";
  };
  auto fail = [&](const std::string& why) { throw std::runtime_error(a.origin + ": " + a.bench + ": " + why); };
  if (a.bench == "flop_delay") {
    if (a.related_pin != clock) fail(fmt::format("related_pin '{}' is not clocked_on '{}'", a.related_pin, clock));
    if (!is_output(a.pin)) fail(fmt::format("pin '{}' is not an output", a.pin));
    if (a.side_states.empty()) fail("needs side_states, each leaving out the one input that decides next_state");
    std::vector<std::string> data;   // the non-clock inputs
    for (const auto& p : c.pins)
      if (p.direction == "input" && p.name != clock) data.push_back(p.name);
    for (size_t i = 0; i < a.side_states.size(); ++i) {
      const auto& s = a.side_states[i];
      const std::string text = levels_text(c, s);
      for (const auto& [k, v] : s)
        if (std::find(data.begin(), data.end(), k) == data.end())
          fail(fmt::format("side state {} ({}) names '{}', which is not a non-clock input", i + 1, text, k));
      std::vector<std::string> free;
      for (const auto& d : data)
        if (!s.count(d)) free.push_back(d);
      if (free.size() != 1)
        fail(fmt::format("side state {} ({}) leaves out {} non-clock inputs; it must leave out exactly one",
                         i + 1, text, free.size()));
      if (!kit::decides(next_state, free.front(), s))
        fail(fmt::format("side state {} ({}): {} does not decide next_state '{}' whatever {} holds", i + 1, text,
                         free.front(), ns, c.storage.at("iq")));
    }
    return;
  }
  if (a.bench == "flop_setup" || a.bench == "flop_hold") {
    if (a.related_pin != clock) fail(fmt::format("related_pin '{}' is not clocked_on '{}'", a.related_pin, clock));
    if (a.output.empty()) fail("needs the watched output");
    if (!is_output(a.output)) fail(fmt::format("output '{}' is not an output pin", a.output));
    if (a.side.count(a.pin)) fail(fmt::format("the arc's levels hold its own pin {}", a.pin));
    const auto levels = flop_levels(c, a, a.side);
    if (!kit::decides(next_state, a.pin, levels))
      fail(fmt::format("{} does not decide next_state '{}' under '{}'", a.pin, ns,
                       a.when.empty() ? levels_text(c, a.side) : a.when));
    return;
  }
  if (a.bench == "flop_pulse") {
    if (a.pin != clock) fail(fmt::format("pin '{}' is not clocked_on '{}'", a.pin, clock));
    if (a.related_pin != clock) fail(fmt::format("related_pin '{}' is not clocked_on '{}'", a.related_pin, clock));
    if (a.data.empty()) fail("needs the data pin it writes through");
    if (a.output.empty() || !is_output(a.output)) fail(fmt::format("output '{}' is not an output pin", a.output));
    if (a.side.count(a.data)) fail(fmt::format("side holds its data pin {}", a.data));
    const auto levels = flop_levels(c, a, a.side);
    if (!kit::decides(next_state, a.data, levels))
      fail(fmt::format("data {} does not decide next_state '{}' under '{}'", a.data, ns,
                       a.when.empty() ? levels_text(c, a.side) : a.when));
  }
}

}  // namespace

CellDecl read_cell(const std::string& path) {
  auto t = parse(path);
  CellDecl c;
  c.file = path;
  c.name = req_str(path, t, "cell");
  c.footprint = req_str(path, t, "footprint");
  c.kind = req_str(path, t, "kind");
  c.constraint_load_pf = req_num(path, t, "constraint_load_pf");
  c.aux_slew_ns = req_num(path, t, "aux_slew_ns");
  c.cap_slew_ns = req_num(path, t, "cap_slew_ns");
  if (c.kind != "latch" && c.kind != "ff" && c.kind != "comb" && c.kind != "clock_gate")
    throw std::runtime_error(fmt::format("{}: kind '{}' is none of latch, ff, comb, clock_gate",
                                         where(path, *t.get("kind")), c.kind));
  if (c.kind == "clock_gate") {
    c.clock_gating_integrated_cell = req_str(path, t, "clock_gating_integrated_cell");
    auto* st = t["statetable"].as_table();
    if (!st) throw std::runtime_error(path + ": a clock_gate needs its [statetable]");
    c.statetable = StatetableDecl{req_str(path, *st, "inputs"), req_str(path, *st, "internal"),
                                  req_str(path, *st, "table")};
  }
  if (auto st = t["storage"].as_table())
    for (auto& [k, v] : *st) {
      auto s = v.value<std::string>();
      if (!s) throw std::runtime_error(fmt::format("{}: storage.{} must be text", where(path, v), k.str()));
      c.storage[std::string(k.str())] = *s;
    }
  auto pins = t["pin"].as_array();
  if (!pins || pins->empty()) throw std::runtime_error(path + ": no [[pin]]");
  for (auto& n : *pins) {
    auto* pt = n.as_table();
    if (!pt) throw std::runtime_error(where(path, n) + ": [[pin]] must be a table");
    PinDecl p;
    p.name = req_str(path, *pt, "name");
    p.direction = req_str(path, *pt, "direction");
    if (p.direction != "input" && p.direction != "output" && p.direction != "internal")
      throw std::runtime_error(where(path, *pt) + ": direction must be input, output or internal");
    p.function = (*pt)["function"].value_or(std::string());
    p.clock = (*pt)["clock"].value_or(false);
    p.clock_gate = (*pt)["clock_gate"].value_or(std::string());
    if (!p.clock_gate.empty() && p.clock_gate != "clock" && p.clock_gate != "enable" &&
        p.clock_gate != "test" && p.clock_gate != "out")
      throw std::runtime_error(where(path, *pt) + ": clock_gate must be clock, enable, test or out");
    p.state_function = (*pt)["state_function"].value_or(std::string());
    p.internal_node = (*pt)["internal_node"].value_or(std::string());
    c.pins.push_back(p);
  }
  std::optional<kit::Function> next_state;
  if (c.kind == "ff") next_state = check_flop_storage(path, t, c);
  auto has_pin = [&](const std::string& n) {
    for (auto& p : c.pins)
      if (p.name == n) return true;
    return false;
  };
  auto arcs = t["arc"].as_array();
  if (!arcs) throw std::runtime_error(path + ": no [[arc]]");
  static const std::vector<std::string> kBenches = {
      "delay", "gate_delay", "setup", "hold", "pulse_width", "capacitance",
      "clock_gate_setup", "clock_gate_hold", "clock_gate_pulse",
      "flop_delay", "flop_setup", "flop_hold", "flop_pulse"};
  for (auto& n : *arcs) {
    auto* at = n.as_table();
    if (!at) throw std::runtime_error(where(path, n) + ": [[arc]] must be a table");
    ArcDecl a;
    a.origin = where(path, *at);
    a.bench = req_str(path, *at, "bench");
    if (std::find(kBenches.begin(), kBenches.end(), a.bench) == kBenches.end())
      throw std::runtime_error(a.origin + ": unknown bench '" + a.bench + "'");
    a.pin = req_str(path, *at, "pin");
    a.related_pin = (*at)["related_pin"].value_or(std::string());
    a.timing_type = (*at)["timing_type"].value_or(std::string());
    a.timing_sense = (*at)["timing_sense"].value_or(std::string());
    a.output = (*at)["output"].value_or(std::string());
    a.data = (*at)["data"].value_or(std::string());
    a.level = (*at)["level"].value_or(std::string());
    auto levels = [&](const toml::table& tb) {
      std::map<std::string, int> m;
      for (auto& [k, v] : tb) {
        auto x = v.value<int64_t>();
        if (!x || (*x != 0 && *x != 1))
          throw std::runtime_error(where(path, v) + ": level of " + std::string(k.str()) + " must be 0 or 1");
        if (!has_pin(std::string(k.str())))
          throw std::runtime_error(a.origin + ": side names no pin '" + std::string(k.str()) + "'");
        m[std::string(k.str())] = static_cast<int>(*x);
      }
      return m;
    };
    if (auto side = (*at)["side"].as_table()) a.side = levels(*side);
    if (auto states = (*at)["side_states"].as_array()) {
      for (auto& n2 : *states) {
        auto* tb = n2.as_table();
        if (!tb) throw std::runtime_error(where(path, n2) + ": side_states holds tables of levels");
        a.side_states.push_back(levels(*tb));
      }
      if (a.side_states.empty()) throw std::runtime_error(a.origin + ": side_states is empty");
      if (!a.side.empty()) throw std::runtime_error(a.origin + ": side and side_states together");
      a.side = a.side_states.front();
    }
    if (auto w = (*at)["when"]) {
      auto text = w.value<std::string>();
      if (!text) throw std::runtime_error(a.origin + ": when must be text");
      if ((*at)["side"] || (*at)["side_states"])
        throw std::runtime_error(a.origin + ": when together with side or side_states");
      if (text->find_first_not_of(" \t") == std::string::npos)
        throw std::runtime_error(a.origin + ": when is empty");
      std::set<std::string> pins;   // a when names inputs, and outputs for the stored state
      for (const auto& p : c.pins)
        if (p.direction == "input" || p.direction == "output") pins.insert(p.name);
      a.when = *text;
      a.side = kit::when_levels(a.when, pins, a.origin);
    }
    for (const auto* name : {&a.pin, &a.related_pin, &a.output, &a.data})
      if (!name->empty() && !has_pin(*name))
        throw std::runtime_error(a.origin + ": arc names no pin '" + *name + "'");
    for (auto& [k, v] : a.side)
      if (!has_pin(k)) throw std::runtime_error(a.origin + ": side names no pin '" + k + "'");
    if (a.bench.rfind("flop_", 0) == 0) {
      if (!next_state) throw std::runtime_error(a.origin + ": bench " + a.bench + " needs kind ff");
      check_flop_arc(c, a, *next_state);
    }
    c.arcs.push_back(a);
  }
  return c;
}

std::vector<std::string> read_cell_list(const std::string& path) {
  auto t = parse(path);
  auto arr = t["cells"].as_array();
  if (!arr || arr->empty()) throw std::runtime_error(path + ": no 'cells' list");
  std::vector<std::string> out;
  for (auto& n : *arr) {
    auto s = n.value<std::string>();
    if (!s) throw std::runtime_error(where(path, n) + ": a cell name must be text");
    out.push_back(*s);
  }
  return out;
}

CornerConfig read_corner_config(const std::string& path) {
  auto t = parse(path);
  CornerConfig c;
  c.pdk = req_str(path, t, "pdk");
  c.library = req_str(path, t, "library");
  c.pdk_origin = where(path, *t.get("pdk"));
  c.library_origin = where(path, *t.get("library"));
  if (auto arr = t["correlation"].as_array())
    for (auto& n : *arr) c.correlation.push_back(n.value_or(std::string()));
  if (auto arr = t["target"].as_array())
    for (auto& n : *arr) {
      auto* tt = n.as_table();
      if (!tt) throw std::runtime_error(where(path, n) + ": [[target]] must be a table");
      CornerConfig::T x;
      x.process = req_str(path, *tt, "process");
      x.vdd = req_num(path, *tt, "vdd");
      x.temp = req_num(path, *tt, "temp");
      x.origin = where(path, *tt);
      c.targets.push_back(x);
    }
  return c;
}

}  // namespace decor::config
