#include "config/cellspec.h"

#include <fmt/format.h>

#include <algorithm>
#include <stdexcept>
#include <toml++/toml.hpp>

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
  auto has_pin = [&](const std::string& n) {
    for (auto& p : c.pins)
      if (p.name == n) return true;
    return false;
  };
  auto arcs = t["arc"].as_array();
  if (!arcs) throw std::runtime_error(path + ": no [[arc]]");
  static const std::vector<std::string> kBenches = {
      "delay", "gate_delay", "setup", "hold", "pulse_width", "capacitance",
      "clock_gate_setup", "clock_gate_hold", "clock_gate_pulse"};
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
    for (const auto* name : {&a.pin, &a.related_pin, &a.output, &a.data})
      if (!name->empty() && !has_pin(*name))
        throw std::runtime_error(a.origin + ": arc names no pin '" + *name + "'");
    for (auto& [k, v] : a.side)
      if (!has_pin(k)) throw std::runtime_error(a.origin + ": side names no pin '" + k + "'");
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
