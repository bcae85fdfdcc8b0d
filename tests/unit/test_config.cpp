// Cell declarations: the clock gate's fields, and declarations that must fail with file:line.
#include <gtest/gtest.h>

#include <regex>
#include <string>

#include "config/cellspec.h"

using namespace decor;

namespace {

std::string src(const std::string& rel) { return std::string(DECOR_SOURCE_DIR) + "/" + rel; }

// the error of reading a declaration, or "" when it reads
std::string error_of(const std::string& rel) {
  try {
    config::read_cell(src(rel));
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

}  // namespace

TEST(CellDecl, TheClockGatesReadWithRolesStatetableAndSideStates) {
  const auto d = config::read_cell(src("config/cells/sky130_fd_sc_hd__sdlclkp_2.toml"));
  EXPECT_EQ(d.kind, "clock_gate");
  EXPECT_EQ(d.clock_gating_integrated_cell, "latch_posedge_precontrol");
  ASSERT_TRUE(d.statetable.has_value());
  EXPECT_EQ(d.statetable->inputs, "CLK GATE SCE");
  EXPECT_EQ(d.statetable->internal, "M0");
  std::map<std::string, std::string> role;
  for (const auto& p : d.pins) role[p.name] = p.clock_gate;
  EXPECT_EQ(role["CLK"], "clock");
  EXPECT_EQ(role["GATE"], "enable");
  EXPECT_EQ(role["SCE"], "test");
  EXPECT_EQ(role["GCLK"], "out");
  const config::ArcDecl* delay = nullptr;
  for (const auto& a : d.arcs)
    if (a.bench == "delay") delay = &a;
  ASSERT_NE(delay, nullptr);
  ASSERT_EQ(delay->side_states.size(), 3u);
  EXPECT_EQ(delay->side, delay->side_states.front());
  EXPECT_EQ(delay->side_states[1].at("GATE"), 1);
  EXPECT_EQ(delay->side_states[1].at("SCE"), 0);
  EXPECT_EQ(error_of("tests/cases/config/gate_ok.toml"), "");
}

TEST(CellDecl, GarbledDeclarationsFailWithFileAndLine) {
  struct Case { const char* file; const char* says; bool line; };
  for (const Case& k : {Case{"kind_unknown.toml", "kind 'nokind'", true},
                        Case{"gate_no_statetable.toml", "[statetable]", false},
                        Case{"side_level_two.toml", "must be 0 or 1", true},
                        Case{"side_and_states.toml", "side and side_states together", true},
                        Case{"side_state_nopin.toml", "no pin 'NOPIN'", true},
                        Case{"role_unknown.toml", "clock_gate must be", true},
                        Case{"side_states_empty.toml", "side_states is empty", true}}) {
    const std::string rel = std::string("tests/cases/config/") + k.file;
    const std::string e = error_of(rel);
    EXPECT_NE(e.find(k.says), std::string::npos) << k.file << ": " << e;
    EXPECT_NE(e.find(k.file), std::string::npos) << k.file << ": " << e;
    if (k.line) {
      EXPECT_TRUE(std::regex_search(e, std::regex(std::string(k.file) + ":[0-9]+"))) << e;
    }
  }
  EXPECT_NE(error_of("tests/cases/config/no_such_file.toml"), "");
}
