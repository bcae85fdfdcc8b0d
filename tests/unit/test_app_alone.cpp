// A table run alone equals the same table inside the cell; arc selection, entries, progress line.
#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <thread>

#include "decor_run.h"

#include <nlohmann/json.hpp>
#include "kit/liberty.h"
#include "resultdb/resultdb.h"
#include "app/app.h"

namespace test_app_alone {

namespace fs = std::filesystem;
using decor_test::Folder;
using decor_test::Outcome;
using decor_test::read;
using decor_test::run_decor;

namespace {

const char* kCell = "sky130_fd_sc_hd__dlxtp_1";
const char* kCorner = "tt_025C_1v80";

// a folder with a corner list of its own
class CornerFolder : public Folder {
 public:
  using Folder::Folder;
  std::string corners() {
    const std::string f = (path() / "corners.toml").string();
    Outcome r = run_decor("corners --out '" + f + "' --report '" + (path() / "corners.md").string() + "'", path(),
                          "corners");
    EXPECT_EQ(r.status, 0) << r.err;
    return f;
  }
};

// key -> values of the rows of the given bench kinds
std::map<std::string, std::string> rows(const fs::path& db, const std::set<std::string>& benches) {
  std::map<std::string, std::string> out;
  for (const auto& r : decor::resultdb::ResultDb(db.string()).all())
    if (benches.count(r.bench)) out[r.key] = r.values;
  return out;
}

// the tables of one timing group in a partial cell's Liberty file: name -> indices and values as written
std::map<std::string, std::vector<std::string>> tables(const fs::path& partial, const std::string& pin,
                                                       const std::string& related, const std::string& type) {
  std::map<std::string, std::vector<std::string>> out;
  const auto lib = decor::kit::parse_liberty_file(partial.string());
  const auto* cell = lib.child("cell", kCell);
  const auto* p = cell ? cell->child("pin", pin) : nullptr;
  if (!p) return out;
  for (const auto* t : p->children("timing")) {
    if (t->value("related_pin") != related || t->value("timing_type") != type) continue;
    for (const auto& g : t->groups)
      for (const char* a : {"index_1", "index_2", "values"})
        if (const auto* at = g.attr(a))
          for (const auto& v : at->values) out[g.type].push_back(std::string(a) + " " + v);
  }
  return out;
}

}  // namespace

// The delay table used to set the first step of the setup and pulse references; now each point
// depends on its own edges only. Run on the kit's grids (--no-refine): refinement keeps its entries
// per table and adds none that another table reads.
TEST(TableAlone, SetupAndPulseTablesAloneEqualTheSameTablesAfterTheDelayTable) {
  CornerFolder f("decor-alone");
  const std::string corners = f.corners();
  const std::string common = std::string("char --cell ") + kCell + " --corner " + kCorner +
                             " --corners '" + corners + "' --progress-every 0 --no-refine";
  auto run = [&](const std::string& tag, const std::string& arcs) {
    return run_decor(common + " --run-root '" + (f.path() / tag / "run").string() + "' --out-root '" +
                         (f.path() / tag / "cells").string() + "'" + arcs,
                     f.path(), tag);
  };
  // three separate run folders, run side by side
  Outcome o_whole, o_setup, o_pulse;
  {
    std::thread t1([&] { o_whole = run("whole", " --arc Q/D/combinational --arc D/GATE/setup_falling"
                                                " --arc GATE/GATE/min_pulse_width"); });
    std::thread t2([&] { o_setup = run("setup", " --arc D/GATE/setup_falling"); });
    std::thread t3([&] { o_pulse = run("pulse", " --arc GATE/GATE/min_pulse_width"); });
    t1.join();
    t2.join();
    t3.join();
  }
  for (const Outcome* o : {&o_whole, &o_setup, &o_pulse}) ASSERT_EQ(o->status, 0) << o->err;
  const fs::path whole = f.path() / "whole", setup = f.path() / "setup", pulse = f.path() / "pulse";
  const std::string db = std::string("run/") + kCorner + "/" + kCell + "/results.sqlite";
  const std::string lib = std::string("cells/") + kCorner + "/" + kCell + ".partial.lib";

  const auto whole_setup = rows(whole / db, {"setup", "setup_reference"});
  const auto whole_pulse = rows(whole / db, {"pulse", "pulse_reference"});
  ASSERT_GT(whole_setup.size(), 18u);
  ASSERT_GT(whole_pulse.size(), 6u);
  EXPECT_GT(rows(whole / db, {"delay"}).size(), 48u) << "the delay table did not run first";
  EXPECT_TRUE(whole_setup == rows(setup / db, {"setup", "setup_reference"}))
      << "setup keys or values differ between the table alone and after the delay table";
  EXPECT_TRUE(whole_pulse == rows(pulse / db, {"pulse", "pulse_reference"}))
      << "pulse keys or values differ between the table alone and after the delay table";

  const auto ws = tables(whole / lib, "D", "GATE", "setup_falling");
  ASSERT_EQ(ws.size(), 2u);
  // index_1, index_2 and three rows of values
  EXPECT_EQ(ws.at("rise_constraint").size(), 5u);
  EXPECT_EQ(ws, tables(setup / lib, "D", "GATE", "setup_falling"));
  const auto wp = tables(whole / lib, "GATE", "GATE", "min_pulse_width");
  ASSERT_EQ(wp.size(), 1u);
  EXPECT_EQ(wp, tables(pulse / lib, "GATE", "GATE", "min_pulse_width"));
  // a partial run writes its partial cell only, with the partial cell's mark first in its comment
  EXPECT_FALSE(fs::exists(setup / "cells" / kCorner / (std::string(kCell) + ".lib")));
  EXPECT_NE(read(setup / lib).find("Partial cell: the groups of D/GATE/setup_falling alone"), std::string::npos);
}

TEST(ArcSelection, UnknownArcFailsListingTheDeclaredOnes) {
  CornerFolder f("decor-arcsel");
  const std::string corners = f.corners();
  Outcome r = run_decor(std::string("char --cell ") + kCell + " --corner " + kCorner + " --corners '" + corners +
                    "' --run-root '" + (f.path() / "run").string() + "' --out-root '" +
                    (f.path() / "cells").string() + "' --arc D/GATE/setup_rising",
                f.path(), "char");
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.err.find("no arc D/GATE/setup_rising; declared: Q/D/combinational"), std::string::npos) << r.err;
  EXPECT_FALSE(fs::exists(f.path() / "cells" / kCorner / (std::string(kCell) + ".lib")));
}

TEST(PointEntries, GarbledOrMissingEntriesFailBeforeAnySimulation) {
  CornerFolder f("decor-pointbad");
  const std::string corners = f.corners();
  const std::string common = std::string("point --cell ") + kCell + " --corner " + kCorner +
                             " --corners '" + corners + "' --run-root '" + (f.path() / "run").string() + "'";
  struct Case { const char* entry; const char* says; };
  for (const Case& k : {Case{"D/GATE/setup_falling", "is not ARC@X1[,X2]"},
                        Case{"D/GATE/setup_falling@0.01,x", "'x' is not a number"},
                        Case{"D/GATE/setup_falling@0.01,0.01ns", "'0.01ns' is not a number"},
                        Case{"D/GATE/setup_falling@", "needs one or two index values"},
                        Case{"D/GATE/setup_falling@1,2,3", "needs one or two index values"},
                        Case{"D/GATE/setup_rising@0.01,0.01", "no arc D/GATE/setup_rising"}}) {
    Outcome r = run_decor(common + " --entry '" + k.entry + "'", f.path(), "point");
    EXPECT_NE(r.status, 0) << k.entry;
    EXPECT_NE(r.err.find(k.says), std::string::npos) << k.entry << ": " << r.err;
    EXPECT_TRUE(r.out.empty()) << k.entry;
    EXPECT_FALSE(fs::exists(f.path() / "run" / kCorner / kCell / "results.sqlite")) << k.entry;
  }
  Outcome none = run_decor(common, f.path(), "none");
  EXPECT_NE(none.status, 0);
}

// one line every N points, naming the cell, the corner, the points and cache hits, and the
// entries done against planned per bench kind; nothing in the result file differs
TEST(ProgressLine, OneLineEveryCountOfPoints) {
  Folder f("decor-progress");
  const std::string corners = (f.path() / "corners.toml").string();
  Outcome c = run_decor("corners --config tests/cases/app/config/corners.toml --out '" + corners + "' --report '" +
                    (f.path() / "corners.md").string() + "'", f.path(), "corners");
  ASSERT_EQ(c.status, 0) << c.err;
  const std::string common = std::string("char --cell ") + kCell + " --corner " + kCorner +
                             " --config-dir tests/cases/app/config --corners '" + corners + "'";
  // one simulating run; the others read its result file, so only one loads the models
  const std::string run_root = (f.path() / "run").string();
  auto run = [&](const std::string& tag, int every) {
    Outcome r = run_decor(common + " --progress-every " + std::to_string(every) + " --run-root '" + run_root +
                              "' --out-root '" + (f.path() / tag / "cells").string() + "'",
                          f.path(), tag);
    EXPECT_EQ(r.status, 0) << r.err;
    return r;
  };
  const std::string db = run_root + "/" + kCorner + "/" + kCell + "/results.sqlite";
  Outcome one = run("one", 1);
  const auto stored = rows(db, {"capacitance"});
  ASSERT_EQ(stored.size(), 2u);
  const std::regex line("decor: sky130_fd_sc_hd__dlxtp_1 tt_025C_1v80: ([0-9]+) points \\(([0-9]+) simulated, "
                        "([0-9]+) from the cache\\); entries done: capacitance ([0-9]+)/2\n");
  std::vector<std::smatch> found;
  for (std::sregex_iterator it(one.err.begin(), one.err.end(), line), end; it != end; ++it) found.push_back(*it);
  ASSERT_EQ(found.size(), 2u) << one.err;
  EXPECT_EQ(found[0][1], "1");
  EXPECT_EQ(found[0][2], "1");
  EXPECT_EQ(found[0][4], "0");
  EXPECT_EQ(found[1][1], "2");
  EXPECT_EQ(found[1][4], "1");
  // a rerun reads both points from the cache and says so
  Outcome again = run("again", 1);
  EXPECT_NE(again.err.find("2 points (0 simulated, 2 from the cache)"), std::string::npos) << again.err;
  Outcome two = run("two", 2);
  EXPECT_EQ(std::count(two.err.begin(), two.err.end(), '\n'), 1) << two.err;
  Outcome none = run("none", 0);
  EXPECT_EQ(none.err.find("entries done"), std::string::npos) << none.err;
  // the result file is the same whatever the progress count
  EXPECT_EQ(rows(db, {"capacitance"}), stored);
}

}  // namespace test_app_alone

namespace test_app_clock_arc {

namespace app = decor::app;
namespace bench = decor::bench;
namespace liberty = decor::liberty;

// A flip-flop or latch whose clock arc was left out is not written: one failure naming the arc;
// a left-out constraint or a combinational cell gives none.
TEST(ClockArcLeftOut, SequentialCellWithoutItsClockArcFails) {
  bench::CharResult res;
  res.left_out.push_back({"Q/CLK/rising_edge", "cell_rise", 0.1132, "misses a held-out point by 113.2 ps at 7x8 points"});
  res.left_out.push_back({"D/CLK/hold_rising/DE", "rise_constraint", 0.009, "misses a held-out point by 9.0 ps"});
  EXPECT_TRUE(app::clock_arcs_left_out(res).empty());   // no ff or latch group
  res.cell.ff = liberty::Ff{};
  auto f = app::clock_arcs_left_out(res);
  ASSERT_EQ(f.size(), 1u);
  EXPECT_EQ(f[0].arc, "Q/CLK/rising_edge");
  EXPECT_NE(f[0].reason.find("cell_rise worst 113.2 ps"), std::string::npos);
  EXPECT_NE(f[0].reason.find("flip-flop"), std::string::npos);
  res.cell.ff.reset();
  res.cell.latch = liberty::Latch{};
  res.left_out[0].arc = "Q/GATE/rising_edge";
  f = app::clock_arcs_left_out(res);
  ASSERT_EQ(f.size(), 1u);
  EXPECT_NE(f[0].reason.find("latch"), std::string::npos);
  // a garbled arc name is no clock arc
  res.left_out[0].arc = "Q";
  EXPECT_TRUE(app::clock_arcs_left_out(res).empty());
}

}  // namespace test_app_clock_arc
