// The seeded searches give, on the kit's grid, the values of unseeded searches within the 1 ps
// resolution: one arc of each searched bench kind at tt_025C_1v80 (tests/cases/search/values.json).
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "decor_run.h"

#include <nlohmann/json.hpp>
#include "kit/liberty.h"

namespace test_app_search_values {

namespace fs = std::filesystem;
using decor_test::Folder;
using decor_test::Outcome;
using decor_test::run_decor;

namespace {

const char* kCorner = "tt_025C_1v80";
constexpr double kResolutionNs = 0.001;   // the searches' 1 ps bracket
constexpr double kPrintNs = 1e-10;        // the Liberty writer's ten decimals

struct Table {
  std::vector<double> i1, i2;
  std::vector<std::vector<double>> v;   // rows on index_1 (one row for a 1-D table)
};

std::vector<double> numbers(const std::string& s) {
  std::vector<double> out;
  size_t at = 0;
  while (at < s.size()) {
    size_t end = s.find(',', at);
    if (end == std::string::npos) end = s.size();
    out.push_back(std::stod(s.substr(at, end - at)));
    at = end + 1;
  }
  return out;
}

// the tables of a written (partial) cell, by PIN/RELATED/TYPE[/WHEN] and table name
std::map<std::string, Table> written(const fs::path& lib, const std::string& cell) {
  std::map<std::string, Table> out;
  const auto l = decor::kit::parse_liberty_file(lib.string());
  const auto* c = l.child("cell", cell);
  if (!c) return out;
  for (const auto* p : c->children("pin"))
    for (const auto* t : p->children("timing")) {
      std::string arc = p->name() + "/" + t->value("related_pin") + "/" + t->value("timing_type");
      if (!t->value("when").empty()) arc += "/" + t->value("when");
      for (const auto& g : t->groups) {
        if (g.type != "rise_constraint" && g.type != "fall_constraint") continue;
        Table tb;
        if (const auto* a = g.attr("index_1")) tb.i1 = numbers(a->values.at(0));
        if (const auto* a = g.attr("index_2")) tb.i2 = numbers(a->values.at(0));
        if (const auto* a = g.attr("values"))
          for (const auto& row : a->values) tb.v.push_back(numbers(row));
        out[arc + " " + g.type] = tb;
      }
    }
  return out;
}

size_t index_of(const std::vector<double>& xs, double x) {
  for (size_t k = 0; k < xs.size(); ++k)
    if (std::abs(xs[k] - x) < 1e-9) return k;
  return xs.size();
}

// Runs the cell's arcs on the kit's grid and compares every entry with the fixture's table at the
// same index values, except a pulse width's knee; returns the entries compared.
int compare_cell(const std::string& cell, const std::string& tag) {
  std::ifstream in(std::string(DECOR_SOURCE_DIR) + "/tests/cases/search/values.json");
  const auto fixture = nlohmann::json::parse(in);
  const auto& groups = fixture.at("cells").at(cell);
  std::map<std::string, Table> before;
  std::string arcs;
  for (const auto& g : groups) {
    std::string arc = g.at("pin").get<std::string>() + "/" + g.at("related_pin").get<std::string>() + "/" +
                      g.at("timing_type").get<std::string>();
    if (!g.at("when").get<std::string>().empty()) arc += "/" + g.at("when").get<std::string>();
    Table t;
    t.i1 = g.at("index_1").get<std::vector<double>>();
    t.i2 = g.at("index_2").get<std::vector<double>>();
    t.v = g.at("values").get<std::vector<std::vector<double>>>();
    before[arc + " " + g.at("table").get<std::string>()] = t;
    // quoted: a when holds & and !
    if (arcs.find("'" + arc + "'") == std::string::npos) arcs += " --arc '" + arc + "'";
  }
  Folder f("decor-search-values-" + tag);
  const std::string corners = (f.path() / "corners.toml").string();
  Outcome c = run_decor("corners --out '" + corners + "' --report '" + (f.path() / "corners.md").string() + "'",
                        f.path(), "corners");
  EXPECT_EQ(c.status, 0) << c.err;
  Outcome r = run_decor("char --cell " + cell + " --corner " + kCorner + " --corners '" + corners +
                            "' --progress-every 0 --no-refine --run-root '" + (f.path() / "run").string() +
                            "' --out-root '" + (f.path() / "cells").string() + "'" + arcs,
                        f.path(), "char");
  EXPECT_EQ(r.status, 0) << r.err;
  const auto now = written(f.path() / "cells" / kCorner / (cell + ".partial.lib"), cell);
  EXPECT_EQ(now.size(), before.size());
  int compared = 0;
  for (const auto& [name, t] : now) {
    auto it = before.find(name);
    if (it == before.end()) {
      ADD_FAILURE() << name << ": not in the fixture";
      continue;
    }
    const Table& b = it->second;
    for (size_t i = 0; i < t.i1.size(); ++i) {
      const size_t bi = index_of(b.i1, t.i1[i]);
      // a pulse width's knee, an index of the column's own, within 1 ps above its ramp bound
      const bool pulse = name.find("min_pulse_width") != std::string::npos && t.i2.empty();
      const double excess = pulse ? t.v.at(0).at(i) - t.i1[i] / 0.6 : -1;
      if (bi == b.i1.size() && excess >= -kPrintNs && excess <= kResolutionNs + kPrintNs) {
        std::cout << name << ": knee at " << t.i1[i] << " ns, " << excess * 1e3 << " ps above its bound\n";
        continue;
      }
      if (bi == b.i1.size()) {
        ADD_FAILURE() << name << ": index_1 " << t.i1[i] << " not in the fixture";
        continue;
      }
      for (size_t j = 0; j < std::max<size_t>(1, t.i2.size()); ++j) {
        const size_t bj = t.i2.empty() ? 0 : index_of(b.i2, t.i2[j]);
        if (!t.i2.empty() && bj == b.i2.size()) {
          ADD_FAILURE() << name << ": index_2 " << t.i2[j] << " not in the fixture";
          continue;
        }
        const double now_v = t.i2.empty() ? t.v.at(0).at(i) : t.v.at(i).at(j);
        const double before_v = b.i2.empty() ? b.v.at(0).at(bi) : b.v.at(bi).at(bj);
        EXPECT_LE(std::abs(now_v - before_v), kResolutionNs + kPrintNs)
            << name << " at " << t.i1[i] << (t.i2.empty() ? "" : " / " + std::to_string(t.i2[j])) << ": " << now_v
            << " ns now, " << before_v << " ns before";
        ++compared;
      }
    }
  }
  return compared;
}

}  // namespace

// latch setup and hold (3x3, both data edges) and the enable's pulse width (3 entries)
TEST(SearchValues, LatchKindsWithinTheResolutionOfTheSearchesBefore) {
  EXPECT_EQ(compare_cell("sky130_fd_sc_hd__dlxtp_1", "latch"), 2 * 18 + 3);
}

// clock gate setup and hold, and CLK's high and low pulse widths
TEST(SearchValues, ClockGateKindsWithinTheResolutionOfTheSearchesBefore) {
  EXPECT_EQ(compare_cell("sky130_fd_sc_hd__dlclkp_1", "gate"), 2 * 18 + 2 * 3);
}

// flop setup (DE under !D&Q) and hold (D under DE), and CLK's high and low pulse widths
TEST(SearchValues, FlopKindsWithinTheResolutionOfTheSearchesBefore) {
  EXPECT_EQ(compare_cell("sky130_fd_sc_hd__edfxtp_1", "flop"), 2 * 18 + 2 * 3);
}

}  // namespace test_app_search_values
