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

// The pulse-width table on the kit's three slews misses at 0.255 ns (the ramp bound's knee lies
// inside the first interval); the refined table with the knee meets the 8 ps gate.
TEST(Verify, UnrefinedPulseTableMissesAndTheRefinedOneMeetsTheGate) {
  VerifyFolder f("decor-verify-pulse");
  f.corners();
  Outcome miss = f.decor(f.verify(src("tests/cases/verify/pulse_kit_grid.lib"), src("signoff/pending")));
  EXPECT_NE(miss.status, 0) << miss.out << miss.err;
  EXPECT_NE(miss.out.find("MISS tt_025C_1v80 GATE/GATE/min_pulse_width rise_constraint 3x1"), std::string::npos)
      << miss.out;
  Outcome pass = f.decor(f.verify(src("tests/cases/verify/pulse_refined.lib"), src("signoff/pending")));
  EXPECT_EQ(pass.status, 0) << pass.out << pass.err;
  EXPECT_NE(pass.out.find("pass tt_025C_1v80 GATE/GATE/min_pulse_width rise_constraint 4x1"), std::string::npos)
      << pass.out;
  const auto j = read(f.path() / "verify" / "tt_025C_1v80.json");
  EXPECT_NE(j.find("\"stage\": \"verify\""), std::string::npos);
}
