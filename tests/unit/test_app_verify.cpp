// decor verify: benches from written groups, bad inputs, pending list, its gate, char's results.
#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>

#include <nlohmann/json.hpp>

#include "app/verify.h"
#include "bench/characterise.h"
#include "bench/deck.h"
#include "bench/runner.h"
#include "config/cellspec.h"
#include "decor_run.h"
#include "kit/liberty.h"
#include "measure/measure.h"
#include "resultdb/resultdb.h"

namespace test_app_verify {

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
  // the committed sample at tt_085C_1v50, where every arc of the latch is written
  auto lib = decor::kit::parse_liberty_file(src("lib/tt_085C_1v50/sky130_fd_sc_hd__dlxtp_1.lib"));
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

// --arc: only the named arcs, each written or left out, and only their pending rows compared
TEST(Verify, SelectedArcsAloneMeetThePendingList) {
  VerifyFolder f("decor-verify-arcs");
  f.corners();
  const std::string lib = src("tests/cases/verify/no_timing.lib");
  const std::string cells = (f.path() / "cells" / "tt_025C_1v80").string();
  fs::create_directories(cells);
  const std::string own = std::string(kCell) + "/tt_025C_1v80/";
  const std::string setup = "D/GATE/setup_falling", hold = "D/GATE/hold_falling";
  const std::string hold_listed = f.file("hold", "missed:arc:" + own + hold + "  left out: 9.1 ps\n");
  const std::string both_listed =
      f.file("both", "missed:arc:" + own + hold + "  left out: 9.1 ps\nmissed:arc:" + own + setup + "  left out: 9.3 ps\n");
  const std::string cell = std::string(" --cell ") + kCell;
  // --arc needs --cell
  Outcome r = f.decor(f.verify(lib, hold_listed) + " --arc=" + setup);
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.err.find("--arc needs --cell"), std::string::npos) << r.err;
  // the setup selected, neither written nor left out
  r = f.decor(f.verify(lib, hold_listed) + cell + " --arc=" + setup);
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.out.find("FAIL tt_025C_1v80: " + std::string(kCell) + " " + setup + " is neither written"), std::string::npos)
      << r.out;
  // the setup left out and listed; the hold listed but not selected, so not compared
  std::ofstream(fs::path(cells) / (std::string(kCell) + ".left-out"))
      << own << setup << " rise_constraint worst 9.3 ps: worst unseen error 9.3 ps after 2 rounds of refinement\n";
  r = f.decor(f.verify(lib, both_listed) + cell + " --arc=" + setup);
  EXPECT_EQ(r.status, 0) << r.out << r.err;
  // without --arc the hold row stands on the list but was not left out
  r = f.decor(f.verify(lib, both_listed) + cell);
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.out.find("missed:arc:" + own + hold + " is on"), std::string::npos) << r.out;
  // a left-out arc outside the selection is not compared either; selected, it must be listed
  std::ofstream(fs::path(cells) / (std::string(kCell) + ".left-out"), std::ios::app)
      << own << hold << " fall_constraint worst 8.5 ps: worst unseen error 8.5 ps after 2 rounds of refinement\n";
  const std::string setup_listed = f.file("setup", "missed:arc:" + own + setup + "  left out: 9.3 ps\n");
  r = f.decor(f.verify(lib, setup_listed) + cell + " --arc=" + setup);
  EXPECT_EQ(r.status, 0) << r.out << r.err;
  r = f.decor(f.verify(lib, setup_listed) + cell + " --arc=" + setup + " --arc=" + hold);
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.out.find("left out but not on"), std::string::npos) << r.out;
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
  Outcome miss = f.decor(f.verify(src("tests/cases/verify/pulse_kit_grid.lib"), src("tests/cases/verify/pending_none")));
  EXPECT_NE(miss.status, 0) << miss.out << miss.err;
  EXPECT_NE(miss.out.find("MISS tt_025C_1v80 sky130_fd_sc_hd__dlxtp_1 GATE/GATE/min_pulse_width rise_constraint 3x1"), std::string::npos)
      << miss.out;
  Outcome pass = f.decor(f.verify(src("tests/cases/verify/pulse_refined.lib"), src("tests/cases/verify/pending_none")));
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

// ---- flip-flops: the ff group, the pins' functions and the written groups alone

namespace {

using decor::config::ArcDecl;

std::string arc_key(const ArcDecl& a) {
  return a.pin + "/" + a.related_pin + "/" + a.timing_type + (a.when.empty() ? "" : " when " + a.when);
}

std::map<std::string, ArcDecl> flop_arcs(const std::string& file, const std::string& cell) {
  auto lib = decor::kit::parse_liberty_file(src("tests/cases/verify/" + file));
  const auto* c = lib.child("cell", cell);
  if (!c) throw std::runtime_error("no cell " + cell);
  std::map<std::string, ArcDecl> by;
  for (const auto& a : decor::app::written_arcs(*c)) {
    if (by.count(arc_key(a))) throw std::runtime_error("two arcs " + arc_key(a));
    by[arc_key(a)] = a;
  }
  return by;
}

// every flop arc of the declaration has its written arc with the same bench, output, data, side,
// side states and when; the written cell has no other arc
void expect_flop_arcs_as_declared(const std::string& cell) {
  const auto decl = decor::config::read_cell(src("config/cells/" + cell + ".toml"));
  const auto by = flop_arcs("flops.lib", cell);
  size_t n = 0;
  for (const auto& d : decl.arcs) {
    if (d.bench.rfind("flop_", 0) != 0) continue;
    ++n;
    auto it = by.find(arc_key(d));
    if (it == by.end()) {
      ADD_FAILURE() << cell << ": no written arc " << arc_key(d);
      continue;
    }
    const ArcDecl& w = it->second;
    EXPECT_EQ(w.bench, d.bench) << arc_key(d);
    EXPECT_EQ(w.output, d.output) << arc_key(d);
    EXPECT_EQ(w.data, d.data) << arc_key(d);
    EXPECT_EQ(w.level, d.level) << arc_key(d);
    EXPECT_EQ(w.side, d.side) << arc_key(d);
    EXPECT_EQ(w.side_states, d.side_states) << arc_key(d);
    EXPECT_EQ(w.when, d.when) << arc_key(d);
    EXPECT_EQ(w.timing_sense, d.timing_sense) << arc_key(d);
  }
  EXPECT_EQ(by.size(), n) << cell << ": written arcs that the declaration does not hold";
}

}  // namespace

TEST(WrittenArcs, TheScanFlopsGroupsGiveTheBenchesOfItsDeclaration) {
  expect_flop_arcs_as_declared("sky130_fd_sc_hd__sdfxtp_1");
  // the list spelled out: D with SCE low, SCD with SCE high, SCE with D unlike SCD
  const auto by = flop_arcs("flops.lib", "sky130_fd_sc_hd__sdfxtp_1");
  EXPECT_EQ(by.at("Q/CLK/rising_edge").side_states,
            (States{{{"SCD", 0}, {"SCE", 0}}, {{"SCD", 1}, {"SCE", 0}}, {{"D", 0}, {"SCE", 1}}, {{"D", 1}, {"SCE", 1}},
                    {{"D", 0}, {"SCD", 1}}, {{"D", 1}, {"SCD", 0}}}));
  EXPECT_EQ(by.at("Q/CLK/rising_edge").bench, "flop_delay");
  EXPECT_EQ(by.at("SCE/CLK/setup_rising when D&!SCD").side, (Levels{{"D", 1}, {"SCD", 0}}));
  EXPECT_EQ(by.at("SCE/CLK/hold_rising when !D&SCD").side, (Levels{{"D", 0}, {"SCD", 1}}));
  const auto& p = by.at("CLK/CLK/min_pulse_width");
  EXPECT_EQ(p.data, "D");
  EXPECT_EQ(p.side, (Levels{{"SCD", 0}, {"SCE", 0}}));
  EXPECT_TRUE(std::regex_search(p.origin, std::regex("flops\\.lib:[0-9]+$"))) << p.origin;
}

TEST(WrittenArcs, TheEnableFlopsGroupsGiveTheBenchesOfItsDeclaration) {
  expect_flop_arcs_as_declared("sky130_fd_sc_hd__edfxtp_1");
  const auto by = flop_arcs("flops.lib", "sky130_fd_sc_hd__edfxtp_1");
  EXPECT_EQ(by.at("Q/CLK/rising_edge").side_states, (States{{{"DE", 1}}}));
  // the output's literal is held too: the stored state
  EXPECT_EQ(by.at("DE/CLK/setup_rising when D&!Q").side, (Levels{{"D", 1}, {"Q", 0}}));
  EXPECT_EQ(by.at("DE/CLK/hold_rising when !D&Q").side, (Levels{{"D", 0}, {"Q", 1}}));
  EXPECT_EQ(by.at("DE/CLK/hold_rising when !D&Q").output, "Q");
  EXPECT_EQ(by.at("CLK/CLK/min_pulse_width").data, "D");
  EXPECT_EQ(by.at("CLK/CLK/min_pulse_width").side, (Levels{{"DE", 1}}));
}

// the cell's pin order sets the order of the side states and so the pulse width's state
TEST(WrittenArcs, TheFlopsPinOrderOrdersItsSideStates) {
  const auto by = flop_arcs("flops_order.lib", "sky130_fd_sc_hd__sdfxtp_1");
  EXPECT_EQ(by.at("Q/CLK/rising_edge").side_states,
            (States{{{"SCD", 0}, {"D", 1}}, {{"SCD", 1}, {"D", 0}}, {{"SCE", 1}, {"D", 0}}, {{"SCE", 1}, {"D", 1}},
                    {{"SCE", 0}, {"SCD", 0}}, {{"SCE", 0}, {"SCD", 1}}}));
  EXPECT_EQ(by.at("CLK/CLK/min_pulse_width").data, "SCE");
  EXPECT_EQ(by.at("CLK/CLK/min_pulse_width").side, (Levels{{"D", 1}, {"SCD", 0}}));
}

// an output of IQ_N in a when is the stored state inverted: Q_N high is IQ low
TEST(WrittenArcs, AWhenOnAnOutputOfIqNHoldsTheStoredStateInverted) {
  const auto by = flop_arcs("ff_when_q_n.lib", "sky130_fd_sc_hd__edfxtp_1");
  EXPECT_EQ(by.at("DE/CLK/setup_rising when D&Q_N").side, (Levels{{"D", 1}, {"Q_N", 1}}));
  EXPECT_EQ(by.at("DE/CLK/setup_rising when D&Q_N").output, "Q");
  EXPECT_EQ(by.at("DE/CLK/setup_rising when !D&!Q_N").side, (Levels{{"D", 0}, {"Q_N", 0}}));
}

TEST(WrittenArcs, FlopsThatCannotBeBuiltFailWithFileLine) {
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"ff_falling_edge", "falling_edge from CLK to Q: a flop clocked on the falling edge is not built"},
      {"ff_unknown_type", "no flop bench for timing_type removal_rising from CLK to D"},
      {"ff_when_nopin", "when \"!SE\": 'SE' is no pin of the cell"},
      {"ff_when_garbled", "when \"!SCE|SCD\": '|' in literal"},
      {"ff_when_not_deciding", "D does not decide next_state \"(D&!SCE) | (SCD&SCE)\" under when \"SCE\""},
      {"ff_when_clock", "when \"!SCE&CLK\" names CLK, the clock"},
      {"ff_when_own_pin", "when \"D&!SCE\" names D, the constrained pin"},
      {"ff_no_when", "D does not decide next_state \"(D&!SCE) | (SCD&SCE)\" under every state of the other inputs"},
      {"ff_pulse_output", "min_pulse_width related_output_pin \"D\" is not Q, the output of IQ"},
      {"ff_clear", "an ff group with clear is not built"},
      {"ff_clock_inverted", "clocked_on \"!CLK\" is not one input pin"},
      {"ff_next_unknown", "next_state \"(D&!SCE) | (SI&SCE)\" names SI, neither a data input nor IQ"},
      {"ff_next_clock", "next_state \"(D&!SCE) | (SCD&CLK)\" names CLK, the clock"},
      {"ff_next_garbled", "function \"(D&!SCE) | (SCD&SCE\""},
      {"ff_no_stored_out", "no output pin has function \"IQ\""},
      {"ff_edge_when", "a when on a flip-flop's rising_edge group is not built"},
      {"ff_setup_from_data", "no flop bench for timing_type setup_rising from D to SCE"},
      {"ff_no_deciding", "no input decides next_state \"IQ\" whatever IQ holds"},
      {"ff_two_names", "ff group with 1 name(s), not the two"},
      {"ff_when_iq_twice", "when \"D&Q_N&Q\" gives IQ both levels"},
      {"ff_when_q_n_not_deciding", "DE does not decide next_state \"(D&DE) | (IQ&!DE)\" under when \"D&!Q_N\""},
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

// ---- verify reads the characterisation's results: a second result file, read only

namespace {

// an RC deck standing in for a cell: its source V1 and capacitor C1 are the point's pin "1"
decor::bench::Point rc_point(double load) {
  decor::bench::Point p;
  p.bench = "delay";
  p.request = "rc step";
  const decor::measure::Thresholds th;
  decor::bench::Pwl w(0.0);
  w.ramp(0.1e-9, 1.0, 0.01e-9, th, 1.0);
  p.sources.emplace("1", w);
  p.loads["1"] = load;
  p.t_stop = 3e-9;
  p.t_max = 1e-11;
  return p;
}

nlohmann::json rc_measure(const decor::spice::Vectors& v) {
  const auto& out = v.at("out");
  return nlohmann::json{{"v_end", out.back()}, {"samples", out.size()}};
}

decor::bench::RunnerSetup rc_setup(const std::string& deck, const std::string& db, const std::string& read_only = "") {
  decor::bench::RunnerSetup s;
  s.cell = "rc";
  s.corner = "tt_025C_1v80";
  s.process = "tt";
  s.vdd = 1.0;
  s.temp = 25;
  s.pdk_root = "unused";
  s.deck_text = deck;
  s.kit_record = "nokit/test-record";
  s.run_id = "test_app_verify";
  s.db_path = db;
  s.read_only_db = read_only;
  return s;
}

size_t rows_of(const std::string& db) {
  decor::resultdb::ResultDb r(db, decor::resultdb::ResultDb::Access::ReadOnly);
  return r.all().size();
}

}  // namespace

// Point A stands in the other run's file: read from it (cached, equal values) and copied into the
// own file; point B (another load, another key) is simulated. The other file keeps its rows and
// bytes.
TEST(RunnerReadOnly, AnotherRunsFileAnswersItsPointAndIsNeverWritten) {
  decor_test::Folder f("decor-verify-runner-ro");
  const std::string deck = decor::bench::read_text(src("tests/cases/spice/rc_saved.sp"));
  const std::string chr = (f.path() / "char.sqlite").string(), own = (f.path() / "verify.sqlite").string();
  const auto a = rc_point(1e-12), b = rc_point(2e-12);
  nlohmann::json va;
  {
    decor::bench::Runner r(rc_setup(deck, chr));
    const auto ra = r.run(a, rc_measure);
    ASSERT_TRUE(ra.ok) << ra.error;
    EXPECT_EQ(r.simulated(), 1);
    va = ra.values;
  }
  const std::string before = read(chr);
  ASSERT_EQ(rows_of(chr), 1u);
  decor::bench::Runner r(rc_setup(deck, own, chr));
  EXPECT_NE(r.key_of(a), r.key_of(b));
  const auto ra = r.run(a, rc_measure);
  ASSERT_TRUE(ra.ok) << ra.error;
  EXPECT_TRUE(ra.cached);
  EXPECT_EQ(ra.values, va);
  EXPECT_EQ(r.simulated(), 0);
  EXPECT_EQ(r.read_only_hits(), 1);
  const auto rb = r.run(b, rc_measure);
  ASSERT_TRUE(rb.ok) << rb.error;
  EXPECT_FALSE(rb.cached);
  EXPECT_NE(rb.values, va);
  EXPECT_EQ(r.simulated(), 1);
  EXPECT_EQ(r.cached(), 1);
  EXPECT_EQ(r.read_only_hits(), 1);
  // A again: now from the own file, where it was copied
  EXPECT_TRUE(r.run(a, rc_measure).cached);
  EXPECT_EQ(r.read_only_hits(), 1);
  EXPECT_EQ(r.cached(), 2);
  EXPECT_EQ(rows_of(own), 2u);
  EXPECT_EQ(rows_of(chr), 1u);
  EXPECT_EQ(read(chr), before);
  // the copied row is the other run's row as it stands
  decor::resultdb::ResultDb od(own);
  const auto copied = od.get(r.key_of(a));
  ASSERT_TRUE(copied.has_value());
  EXPECT_EQ(nlohmann::json::parse(copied->values), va);
}

TEST(RunnerReadOnly, AMissingFileTheOwnFileOrAPutFails) {
  decor_test::Folder f("decor-verify-runner-ro-refused");
  const std::string deck = decor::bench::read_text(src("tests/cases/spice/rc_saved.sp"));
  const std::string own = (f.path() / "verify.sqlite").string(), missing = (f.path() / "nosuch.sqlite").string();
  try {
    decor::bench::Runner r(rc_setup(deck, own, missing));
    ADD_FAILURE() << "no error for a missing read-only file";
  } catch (const std::exception& e) {
    EXPECT_NE(std::string(e.what()).find(missing + ": no such file"), std::string::npos) << e.what();
  }
  EXPECT_FALSE(fs::exists(missing));
  try {
    decor::bench::Runner r(rc_setup(deck, own, own));
    ADD_FAILURE() << "no error for the own file as the read-only one";
  } catch (const std::exception& e) {
    EXPECT_NE(std::string(e.what()).find("is the runner's own file"), std::string::npos) << e.what();
  }
  decor::resultdb::ResultDb ro(own, decor::resultdb::ResultDb::Access::ReadOnly);
  decor::resultdb::Row row;
  row.key = std::string(32, 'a');
  row.point = row.values = "{}";
  try {
    ro.put(row);
    ADD_FAILURE() << "a put into a read-only file";
  } catch (const std::exception& e) {
    EXPECT_NE(std::string(e.what()).find("opened read-only"), std::string::npos) << e.what();
  }
  EXPECT_EQ(rows_of(own), 0u);
}

namespace {

// cmd_verify in this process, its standard output kept; an exception ends the capture and passes on
int verify_here(const decor::app::VerifyArgs& a, std::string& out) {
  testing::internal::CaptureStdout();
  try {
    const int rc = decor::app::cmd_verify(a);
    out = testing::internal::GetCapturedStdout();
    return rc;
  } catch (...) {
    out = testing::internal::GetCapturedStdout();
    throw;
  }
}

}  // namespace

// decor verify over the run folder of an earlier run: every point is read from it, none simulated;
// the earlier run's file is unchanged. A (corner, cell) with no result file there fails.
TEST(Verify, ReadsTheCharacterisationsResultsAndSimulatesNoPointTheyHold) {
  VerifyFolder f("decor-verify-char-results");
  f.corners();
  decor::app::VerifyArgs a;
  a.libs = {src("tests/cases/verify/pulse_refined.lib")};
  a.corners_file = (f.path() / "corners.toml").string();
  a.cells_root = (f.path() / "cells").string();
  a.pending = src("tests/cases/verify/pending_none");
  a.run_root = (f.path() / "first").string();
  a.out_dir = (f.path() / "out1").string();
  std::string out1, out2, out3;
  const int first = verify_here(a, out1);
  ASSERT_EQ(first, 0) << out1;
  std::smatch m;
  ASSERT_TRUE(std::regex_search(out1, m, std::regex(R"(points: ([0-9]+) simulated, 0 from this run folder, 0 from)")))
      << out1;
  const std::string n = m[1];
  EXPECT_NE(n, "0");
  const std::string chr = (f.path() / "first" / "tt_025C_1v80" / kCell / "results.sqlite").string();
  const std::string before = read(chr);
  a.char_run_root = a.run_root;
  a.run_root = (f.path() / "second").string();
  a.out_dir = (f.path() / "out2").string();
  const int second = verify_here(a, out2);
  EXPECT_EQ(second, 0) << out2;
  EXPECT_NE(out2.find("points: 0 simulated, 0 from this run folder, " + n + " from the characterisation's results"),
            std::string::npos)
      << out2;
  EXPECT_EQ(read(chr), before);
  // the same checks come out
  const auto t1 = nlohmann::json::parse(read(f.path() / "out1" / "tt_025C_1v80.json")).at("tables");
  const auto t2 = nlohmann::json::parse(read(f.path() / "out2" / "tt_025C_1v80.json")).at("tables");
  EXPECT_FALSE(t1.empty());
  EXPECT_EQ(t1, t2);
  // a run root with no file for the (corner, cell)
  a.char_run_root = (f.path() / "empty").string();
  a.run_root = (f.path() / "third").string();
  try {
    verify_here(a, out3);
    ADD_FAILURE() << "no error";
  } catch (const std::exception& e) {
    EXPECT_NE(std::string(e.what()).find("empty/tt_025C_1v80/" + std::string(kCell) + "/results.sqlite: no such file"),
              std::string::npos)
        << e.what();
  }
}

// The session deck is part of every point's key: the deck verify renders from a written cell equals
// the one decor char renders from the cell's declaration (pins in the same order, the same sources,
// loads and saved nets), so verify's points can be found among char's results.
TEST(WrittenCell, RendersTheDeckOfTheDeclaration) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  const std::string spice = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  const std::string tmpl = decor::bench::read_text(src("templates/cell_tran.sp"));
  const std::vector<std::pair<std::string, std::string>> cells = {
      {"lib/tt_025C_1v80/sky130_fd_sc_hd__dlxtp_1.lib", "sky130_fd_sc_hd__dlxtp_1"},
      {"lib/tt_025C_1v80/sky130_fd_sc_hd__dlclkp_1.lib", "sky130_fd_sc_hd__dlclkp_1"},
      {"lib/tt_025C_1v80/sky130_fd_sc_hd__sdlclkp_2.lib", "sky130_fd_sc_hd__sdlclkp_2"},
      {"tests/cases/verify/flops.lib", "sky130_fd_sc_hd__sdfxtp_1"},
      {"tests/cases/verify/flops.lib", "sky130_fd_sc_hd__edfxtp_1"},
  };
  for (const auto& [file, name] : cells) {
    auto lib = decor::kit::parse_liberty_file(src(file));
    const auto* cell = lib.child("cell", name);
    ASSERT_NE(cell, nullptr) << file << ": " << name;
    const auto w = decor::app::written_cell(*cell, src(file));
    const auto d = decor::config::read_cell(src("config/cells/" + name + ".toml"));
    const auto ports = decor::bench::subckt_ports(spice, name);
    auto deck = [&](const decor::config::CellDecl& c) {
      return decor::bench::cell_deck(tmpl, "sky130A", "sky130_fd_sc_hd", c, ports, "tt_025C_1v80", "tt", 1.8, 25,
                                     "fast");
    };
    EXPECT_EQ(deck(w), deck(d)) << name;
    // what the flop bench reads of the cell
    if (d.kind == "ff") {
      EXPECT_EQ(w.kind, "ff");
      EXPECT_EQ(w.storage, d.storage) << name;
      ASSERT_EQ(w.pins.size(), d.pins.size()) << name;
      for (size_t i = 0; i < d.pins.size(); ++i) {
        EXPECT_EQ(w.pins[i].name, d.pins[i].name) << name;
        EXPECT_EQ(w.pins[i].direction, d.pins[i].direction) << name << " " << d.pins[i].name;
        EXPECT_EQ(w.pins[i].clock, d.pins[i].clock) << name << " " << d.pins[i].name;
        EXPECT_EQ(w.pins[i].function, d.pins[i].function) << name << " " << d.pins[i].name;
      }
    }
  }
}

}  // namespace test_app_verify
