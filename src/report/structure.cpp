#include "report/structure.h"

#include <fmt/format.h>

#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace decor::report {

namespace {

const std::vector<std::string> kTables = {"cell_rise", "cell_fall", "rise_transition",
                                          "fall_transition", "rise_constraint", "fall_constraint"};

// key of a timing group -> its table names
std::map<std::string, std::set<std::string>> timing_groups(const kit::Group& cell) {
  std::map<std::string, std::set<std::string>> out;
  for (const auto* pin : cell.children("pin")) {
    for (const auto* t : pin->children("timing")) {
      std::string key = fmt::format("{}/{}/{}/{}", cell.name(), pin->name(), t->value("related_pin"),
                                    t->value("timing_type", "combinational"));
      const std::string when = t->value("when");
      if (!when.empty()) key += "/" + when;
      auto& tables = out[key];
      for (const auto& name : kTables)
        if (t->child(name)) tables.insert(name);
    }
  }
  return out;
}

}  // namespace

std::set<std::string> pending_keys(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read the pending list " + path);
  std::set<std::string> keys;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream ss(line);
    std::string key;
    if (!(ss >> key) || key[0] == '#') continue;
    keys.insert(key);
  }
  return keys;
}

std::vector<StructureFinding> compare_structure(const kit::Group& written, const kit::Group& shipped,
                                                const std::set<std::string>& pending, const std::string& corner) {
  std::vector<StructureFinding> out;
  for (const auto* cell : written.children("cell")) {
    const kit::Group* kit_cell = shipped.child("cell", cell->name());
    if (!kit_cell) {
      out.push_back({"notbuilt:structure:" + cell->name(),
                     fmt::format("{}: the kit has no cell {} to compare with", cell->where(), cell->name()),
                     true});
      continue;
    }
    auto mine = timing_groups(*cell);
    auto theirs = timing_groups(*kit_cell);
    for (const auto& [key, tables] : theirs) {
      const std::string row = "notbuilt:structure:" + key;
      auto it = mine.find(key);
      if (it == mine.end()) {
        // missed:arc:CELL/CORNER/PIN/RELATED/TYPE
        std::string missed;
        if (!corner.empty()) {
          const auto slash = key.find('/');
          missed = "missed:arc:" + key.substr(0, slash) + "/" + corner + key.substr(slash);
        }
        const bool listed = pending.count(row) != 0 || (!missed.empty() && pending.count(missed) != 0);
        out.push_back({row, fmt::format("timing group {} is missing{}", key,
                                        listed ? " (listed in signoff/pending)" : ""), !listed});
        continue;
      }
      for (const auto& t : tables) {
        if (it->second.count(t)) continue;
        const std::string trow = row + ":" + t;
        const bool listed = pending.count(trow) != 0;
        out.push_back({trow, fmt::format("timing group {} lacks its {} table{}", key, t,
                                         listed ? " (listed in signoff/pending)" : ""), !listed});
      }
    }
    for (const auto& [key, tables] : mine)
      if (!theirs.count(key))
        out.push_back({"", fmt::format("timing group {} is written but the kit's cell has none", key),
                       false});
  }
  return out;
}

}  // namespace decor::report
