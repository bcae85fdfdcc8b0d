// decor verify: arcs built from the written groups, garbled inputs, the left-out list against the
// pending list, and one table that misses its gate and one that meets it.
#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>

#include "app/verify.h"
#include "decor_run.h"
#include "kit/liberty.h"

namespace fs = std::filesystem;
using decor_test::Outcome;
using decor_test::read;

namespace {

std::string src(const std::string& rel) { return std::string(DECOR_SOURCE_DIR) + "/" + rel; }

// a folder with its own corners, run root, output and cells root for decor verify
class VerifyFolder : public decor_test::Folder {
 public:
  using Folder::Folder;
  Outcome decor(const std::string& args) const { return decor_test::run_decor(args, dir_); }
  std::string verify(const std::string& lib, const std::string& pending) const {
    return "verify '" + lib + "' --corners '" + (dir_ / "corners.toml").string() + "' --run-root '" +
           (dir_ / "run").string() + "' --out '" + (dir_ / "verify").string() + "' --cells-root '" +
           (dir_ / "cells").string() + "' --pending '" + pending + "'";
  }
  void corners() const {
    Outcome r = decor("corners --out '" + (dir_ / "corners.toml").string() + "' --report '" +
                      (dir_ / "corners.md").string() + "'");
    ASSERT_EQ(r.status, 0) << r.err;
  }
  std::string file(const std::string& name, const std::string& text) const {
    std::ofstream(dir_ / name) << text;
    return (dir_ / name).string();
  }

 private:
  const fs::path& dir_ = path();
};


const char* kCell = "sky130_fd_sc_hd__dlxtp_1";

}  // namespace

TEST(WrittenArcs, TheLatchsGroupsGiveItsBenches) {
  auto lib = decor::kit::parse_liberty_file(src("lib/tt_025C_1v80/sky130_fd_sc_hd__dlxtp_1.lib"));
  const auto* cell = lib.child("cell", kCell);
  ASSERT_NE(cell, nullptr);
  const auto arcs = decor::app::written_arcs(*cell);
  ASSERT_EQ(arcs.size(), 5u);
  std::map<std::string, decor::config::ArcDecl> by;
  for (const auto& a : arcs) by[a.pin + "/" + a.related_pin + "/" + a.timing_type] = a;
  const auto& d = by.at("Q/D/combinational");
  EXPECT_EQ(d.bench, "delay");
  EXPECT_EQ(d.timing_sense, "positive_unate");
  EXPECT_EQ(d.side, (std::map<std::string, int>{{"GATE", 1}}));
  const auto& g = by.at("Q/GATE/rising_edge");
  EXPECT_EQ(g.bench, "gate_delay");
  EXPECT_EQ(g.data, "D");
  EXPECT_EQ(by.at("D/GATE/setup_falling").bench, "setup");
  EXPECT_EQ(by.at("D/GATE/setup_falling").output, "Q");
  EXPECT_EQ(by.at("D/GATE/hold_falling").bench, "hold");
  const auto& p = by.at("GATE/GATE/min_pulse_width");
  EXPECT_EQ(p.bench, "pulse_width");
  EXPECT_EQ(p.level, "high");
  EXPECT_EQ(p.output, "Q");
  EXPECT_EQ(p.data, "D");
  // each arc names the written group it came from
  EXPECT_NE(d.origin.find("sky130_fd_sc_hd__dlxtp_1.lib:"), std::string::npos) << d.origin;
}

TEST(WrittenArcs, WhenNamingNoPinFailsWithFileLine) {
  const std::string f = src("tests/cases/verify/when_nopin.lib");
  auto lib = decor::kit::parse_liberty_file(f);
  try {
    decor::app::written_arcs(*lib.child("cell", kCell));
    FAIL() << "no error";
  } catch (const std::exception& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("when_nopin.lib:"), std::string::npos) << m;
    EXPECT_NE(m.find("names no pin 'SCE'"), std::string::npos) << m;
  }
}

TEST(WrittenArcs, TimingTypeWithNoBenchFails) {
  auto lib = decor::kit::parse_liberty_file(src("tests/cases/verify/unknown_type.lib"));
  try {
    decor::app::written_arcs(*lib.child("cell", kCell));
    FAIL() << "no error";
  } catch (const std::exception& e) {
    EXPECT_NE(std::string(e.what()).find("no bench for timing_type removal_rising"), std::string::npos) << e.what();
  }
}

TEST(Verify, GarbledGroupFailsWithFileLine) {
  VerifyFolder f("decor-verify-garbled");
  f.corners();
  const std::string lib = src("tests/cases/verify/garbled_group.lib");
  Outcome r = f.decor(f.verify(lib, src("signoff/pending")));
  EXPECT_NE(r.status, 0);
  EXPECT_TRUE(std::regex_search(r.err, std::regex("garbled_group\\.lib:[0-9]+"))) << r.err;
  EXPECT_FALSE(fs::exists(f.path() / "verify" / "tt_025C_1v80.json"));
}

// an arc left out must stand on the pending list, and a listed arc must not be written
TEST(Verify, LeftOutArcsAndThePendingListAgreeBothWays) {
  VerifyFolder f("decor-verify-leftout");
  f.corners();
  const std::string lib = src("tests/cases/verify/no_timing.lib");
  fs::create_directories(f.path() / "cells" / "tt_025C_1v80");
  const std::string arc = std::string(kCell) + "/tt_025C_1v80/D/GATE/setup_falling";
  const std::string listed = f.file("listed", "missed:arc:" + arc + "  left out: 9.1 ps\n");
  const std::string empty = f.file("empty", "# nothing\n");
  // nothing left out, nothing listed
  Outcome r = f.decor(f.verify(lib, empty));
  EXPECT_EQ(r.status, 0) << r.out << r.err;
  // listed but not left out
  r = f.decor(f.verify(lib, listed));
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.out.find("is on"), std::string::npos) << r.out;
  // left out and listed
  std::ofstream(f.path() / "cells" / "tt_025C_1v80" / (std::string(kCell) + ".left-out"))
      << arc << " rise_constraint worst 9.1 ps: worst unseen error 9.1 ps after 2 rounds of refinement\n";
  r = f.decor(f.verify(lib, listed));
  EXPECT_EQ(r.status, 0) << r.out << r.err;
  // the error of the arc left out reaches the report's input
  const std::string j = read(f.path() / "verify" / "tt_025C_1v80.json");
  EXPECT_NE(j.find("\"arc\": \"D/GATE/setup_falling\""), std::string::npos) << j;
  EXPECT_NE(j.find("\"worst\": 0.0091"), std::string::npos) << j;
  // left out and not listed
  r = f.decor(f.verify(lib, empty));
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.out.find("left out but not on"), std::string::npos) << r.out;
  // a garbled line of the left-out file fails with its file and line
  std::ofstream(f.path() / "cells" / "tt_025C_1v80" / (std::string(kCell) + ".left-out"))
      << arc << " rise_constraint worst 9.1 ps: ok\n" << arc << " rise_constraint 9.1\n";
  r = f.decor(f.verify(lib, listed));
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.err.find(".left-out:2: not"), std::string::npos) << r.err;
}

// a clock gate's roles, statetable and internal pin reach the deck; its arcs meet the pending list
TEST(Verify, AClockGateWithNoTimingGroupRuns) {
  VerifyFolder f("decor-verify-clock-gate");
  f.corners();
  const std::string lib = src("tests/cases/verify/cg_no_timing.lib");
  Outcome r = f.decor(f.verify(lib, f.file("empty", "# nothing\n")));
  EXPECT_EQ(r.status, 0) << r.out << r.err;
  r = f.decor(f.verify(lib, f.file("listed", "missed:arc:sky130_fd_sc_hd__sdlclkp_2/tt_025C_1v80/GATE/CLK/setup_rising"
                                             "  left out: 9.1 ps\n")));
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.out.find("is on"), std::string::npos) << r.out;
}

// One cell of a library by --cell: its run file is named for it; a cell the library lacks fails
// unless the cell was left out at the corner (its .missing file), which gives a run with no tables.
TEST(Verify, OneCellByNameAndACellLeftOutAtTheCorner) {
  VerifyFolder f("decor-verify-cell");
  f.corners();
  const std::string lib = src("tests/cases/verify/cg_no_timing.lib");
  const std::string empty = f.file("empty", "# nothing\n");
  Outcome r = f.decor(f.verify(lib, empty) + " --cell sky130_fd_sc_hd__sdlclkp_2");
  EXPECT_EQ(r.status, 0) << r.out << r.err;
  EXPECT_TRUE(fs::exists(f.path() / "verify" / "sky130_fd_sc_hd__sdlclkp_2.json"));
  EXPECT_TRUE(fs::exists(f.path() / "verify" / "sky130_fd_sc_hd__sdlclkp_2.random.json"));
  r = f.decor(f.verify(lib, empty) + " --cell sky130_fd_sc_hd__dlclkp_1");
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.err.find("no cell sky130_fd_sc_hd__dlclkp_1"), std::string::npos) << r.err;
  fs::create_directories(f.path() / "cells" / "tt_025C_1v80");
  std::ofstream(f.path() / "cells" / "tt_025C_1v80" / "sky130_fd_sc_hd__dlclkp_1.missing") << "GATE/CLK/setup_rising: a reason\n";
  r = f.decor(f.verify(lib, empty) + " --cell sky130_fd_sc_hd__dlclkp_1");
  EXPECT_EQ(r.status, 0) << r.out << r.err;
  EXPECT_NE(r.out.find("left out of this library"), std::string::npos) << r.out;
  EXPECT_EQ(read(f.path() / "verify" / "sky130_fd_sc_hd__dlclkp_1.json").find("\"pin\""), std::string::npos);
}

// The pulse-width table on the kit's three slews misses at 0.255 ns (the ramp bound's knee lies
// inside the first interval); the refined table with the knee meets the 8 ps gate.
TEST(Verify, UnrefinedPulseTableMissesAndTheRefinedOneMeetsTheGate) {
  VerifyFolder f("decor-verify-pulse");
  f.corners();
  Outcome miss = f.decor(f.verify(src("tests/cases/verify/pulse_kit_grid.lib"), src("signoff/pending")));
  EXPECT_NE(miss.status, 0) << miss.out << miss.err;
  EXPECT_NE(miss.out.find("MISS tt_025C_1v80 sky130_fd_sc_hd__dlxtp_1 GATE/GATE/min_pulse_width rise_constraint 3x1"), std::string::npos)
      << miss.out;
  Outcome pass = f.decor(f.verify(src("tests/cases/verify/pulse_refined.lib"), src("signoff/pending")));
  EXPECT_EQ(pass.status, 0) << pass.out << pass.err;
  EXPECT_NE(pass.out.find("pass tt_025C_1v80 sky130_fd_sc_hd__dlxtp_1 GATE/GATE/min_pulse_width rise_constraint 4x1"), std::string::npos)
      << pass.out;
  // the score line names the cell too
  EXPECT_NE(pass.out.find("score tt_025C_1v80 sky130_fd_sc_hd__dlxtp_1 GATE/GATE/min_pulse_width rise_constraint"),
            std::string::npos)
      << pass.out;
  const auto j = read(f.path() / "verify" / "tt_025C_1v80.json");
  EXPECT_NE(j.find("\"stage\": \"verify\""), std::string::npos);
}

// clock gates: roles, statetable and groups of the written cell alone
namespace {

std::map<std::string, decor::config::ArcDecl> clock_gate_arcs(const std::string& cell) {
  auto lib = decor::kit::parse_liberty_file(src("tests/cases/verify/clock_gates.lib"));
  const auto* c = lib.child("cell", cell);
  if (!c) throw std::runtime_error("no cell " + cell);
  std::map<std::string, decor::config::ArcDecl> by;
  for (const auto& a : decor::app::written_arcs(*c)) by[a.pin + "/" + a.related_pin + "/" + a.timing_type] = a;
  return by;
}

using Levels = std::map<std::string, int>;
using States = std::vector<Levels>;

}  // namespace

TEST(WrittenArcs, TheDlclkpGroupsGiveTheClockGateBenches) {
  const auto by = clock_gate_arcs("sky130_fd_sc_hd__dlclkp_1");
  ASSERT_EQ(by.size(), 4u);
  const auto& d = by.at("GCLK/CLK/combinational");
  EXPECT_EQ(d.bench, "delay");
  EXPECT_EQ(d.timing_sense, "positive_unate");
  EXPECT_EQ(d.side_states, (States{{{"GATE", 1}}}));
  EXPECT_EQ(d.side, (Levels{{"GATE", 1}}));
  for (const char* k : {"GATE/CLK/setup_rising", "GATE/CLK/hold_rising"}) {
    const auto& s = by.at(k);
    EXPECT_EQ(s.bench, std::string(k).find("setup") != std::string::npos ? "clock_gate_setup" : "clock_gate_hold");
    EXPECT_EQ(s.output, "GCLK");
    EXPECT_TRUE(s.side.empty());
    EXPECT_TRUE(s.side_states.empty());
  }
  const auto& p = by.at("CLK/CLK/min_pulse_width");
  EXPECT_EQ(p.bench, "clock_gate_pulse");
  EXPECT_EQ(p.output, "GCLK");
  EXPECT_EQ(p.data, "GATE");
  EXPECT_TRUE(p.side.empty());
  EXPECT_EQ(p.level, "");
  EXPECT_TRUE(std::regex_search(p.origin, std::regex("clock_gates\\.lib:[0-9]+$"))) << p.origin;
}

// side states in ascending binary order, the statetable's first input the most significant bit
TEST(WrittenArcs, TheSdlclkpSidesFollowTheStatetable) {
  auto by = clock_gate_arcs("sky130_fd_sc_hd__sdlclkp_2");
  ASSERT_EQ(by.size(), 6u);
  EXPECT_EQ(by.at("GCLK/CLK/combinational").side_states,
            (States{{{"GATE", 0}, {"SCE", 1}}, {{"GATE", 1}, {"SCE", 0}}, {{"GATE", 1}, {"SCE", 1}}}));
  EXPECT_EQ(by.at("GCLK/CLK/combinational").side, (Levels{{"GATE", 0}, {"SCE", 1}}));
  EXPECT_EQ(by.at("GATE/CLK/setup_rising").side, (Levels{{"SCE", 0}}));
  EXPECT_EQ(by.at("GATE/CLK/hold_rising").side, (Levels{{"SCE", 0}}));
  EXPECT_EQ(by.at("SCE/CLK/setup_rising").side, (Levels{{"GATE", 0}}));
  EXPECT_EQ(by.at("SCE/CLK/hold_rising").bench, "clock_gate_hold");
  EXPECT_EQ(by.at("SCE/CLK/hold_rising").output, "GCLK");
  EXPECT_EQ(by.at("CLK/CLK/min_pulse_width").side, (Levels{{"SCE", 0}}));
  EXPECT_EQ(by.at("CLK/CLK/min_pulse_width").data, "GATE");
  // SCE before GATE in the statetable: SCE is the most significant bit
  by = clock_gate_arcs("sky130_fd_sc_hd__sdlclkp_4");
  EXPECT_EQ(by.at("GCLK/CLK/combinational").side_states,
            (States{{{"GATE", 1}, {"SCE", 0}}, {{"GATE", 0}, {"SCE", 1}}, {{"GATE", 1}, {"SCE", 1}}}));
  EXPECT_EQ(by.at("GCLK/CLK/combinational").side, (Levels{{"GATE", 1}, {"SCE", 0}}));
  // GATE AND SCE: each decides only with the other high, the last assignment
  by = clock_gate_arcs("sky130_fd_sc_hd__sdlclkp_1");
  EXPECT_EQ(by.at("GCLK/CLK/combinational").side_states, (States{{{"GATE", 1}, {"SCE", 1}}}));
  EXPECT_EQ(by.at("GATE/CLK/setup_rising").side, (Levels{{"SCE", 1}}));
  EXPECT_EQ(by.at("SCE/CLK/hold_rising").side, (Levels{{"GATE", 1}}));
  EXPECT_EQ(by.at("CLK/CLK/min_pulse_width").side, (Levels{{"SCE", 1}}));
}

TEST(WrittenArcs, ClockGatesThatCannotBeBuiltFailWithFileLine) {
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"cg_pulse_output", "min_pulse_width related_output_pin \"GATE\" is not the clock gate's out pin GCLK"},
      {"cg_no_out", "clock gate with no pin of clock_gate_out_pin"},
      {"cg_garbled_statetable", "statetable row 2 \"L H : H\" has 2 field(s)"},
      {"cg_no_statetable", "with 0 statetable groups, not one"},
      {"cg_when", "a when on a clock gate's combinational group is not built"},
      {"cg_state_function", "state_function \"(GATE*M0)\" of GCLK is not CLK*M0"},
      {"cg_open_high", "only latch_posedge open at clock low is built"},
      {"cg_open_never", "follows the other inputs at 0 clock level(s), not one"},
      {"cg_unknown_group", "no clock gate bench for timing_type combinational from GATE to GCLK"},
      {"cg_negedge", "clock_gating_integrated_cell \"latch_negedge\" with the latch open at CLK=0"},
      {"cg_stuck", "with CLK=0 the node M0 is stuck at 0"},
      {"cg_own_value", "with CLK=0 the node M0 depends on its own value"},
      {"cg_open_both", "follows the other inputs at 2 clock level(s), not one"},
      {"cg_test_never", "SCE decides M0 under no state of the other pins"},
  };
  for (const auto& [name, want] : cases) {
    auto lib = decor::kit::parse_liberty_file(src("tests/cases/verify/" + name + ".lib"));
    try {
      decor::app::written_arcs(*lib.children("cell").at(0));
      ADD_FAILURE() << name << ": no error";
    } catch (const std::exception& e) {
      const std::string m = e.what();
      EXPECT_TRUE(std::regex_search(m, std::regex("^[^ ]*" + name + "\\.lib:[0-9]+: "))) << m;
      EXPECT_NE(m.find(want), std::string::npos) << name << ": " << m;
    }
  }
}

// A merged library's comment: each cell reads its own bench load, whichever comes first.
TEST(VerifyComment, EachCellOfAMergedLibraryReadsItsOwnSection) {
  const std::vector<std::string> merged = {
      "sky130_fd_sc_hd__a:", "  Constraint and pulse-width benches load the watched output with 0.001 pF;",
      "sky130_fd_sc_hd__b, sky130_fd_sc_hd__c:", "  Constraint and pulse-width benches load the watched output with 0.002 pF;",
      "Every cell:", "  edges no table indexes have a slew of 0.05 ns."};
  const std::regex load(R"(with ([0-9.]+) pF)");
  auto load_of = [&](const std::vector<std::string>& lines, const std::string& cell) {
    const std::string c = decor::app::cell_comment(lines, cell);
    std::smatch m;
    EXPECT_TRUE(std::regex_search(c, m, load)) << c;
    EXPECT_NE(c.find("a slew of 0.05 ns"), std::string::npos) << c;
    return m.size() > 1 ? m[1].str() : std::string();
  };
  EXPECT_EQ(load_of(merged, "sky130_fd_sc_hd__a"), "0.001");
  EXPECT_EQ(load_of(merged, "sky130_fd_sc_hd__b"), "0.002");
  EXPECT_EQ(load_of(merged, "sky130_fd_sc_hd__c"), "0.002");
  // the other order of the sections
  const std::vector<std::string> swapped = {merged[2], merged[3], merged[0], merged[1], merged[4], merged[5]};
  EXPECT_EQ(load_of(swapped, "sky130_fd_sc_hd__a"), "0.001");
  EXPECT_EQ(load_of(swapped, "sky130_fd_sc_hd__b"), "0.002");
  // a one-cell file's comment has no sections: every line
  const std::vector<std::string> one = {"Constraint and pulse-width benches load the watched output with 0.003 pF;",
                                        "  edges no table indexes have a slew of 0.05 ns."};
  EXPECT_EQ(load_of(one, "sky130_fd_sc_hd__a"), "0.003");
  // a cell no section names gets the common section alone: no load, and verify fails on it
  EXPECT_EQ(decor::app::cell_comment(merged, "sky130_fd_sc_hd__d").find("pF"), std::string::npos);
}
