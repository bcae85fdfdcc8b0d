// A process, kit or library that the kit lacks, in `decor corners` and at a worker's first load.
#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>

#include "decor_run.h"

namespace test_app_kit {

namespace fs = std::filesystem;
using decor_test::Folder;
using decor_test::Outcome;
using decor_test::read;
using decor_test::run_decor;

namespace {

// line number of the first line of `file` holding `text`
int line_of(const std::string& file, const std::string& text) {
  std::istringstream ss(read(std::string(DECOR_SOURCE_DIR) + "/" + file));
  int n = 0;
  for (std::string l; std::getline(ss, l);) {
    ++n;
    if (l.find(text) != std::string::npos) return n;
  }
  return -1;
}

Outcome corners(const Folder& f, const std::string& config) {
  return run_decor("corners --config " + config + " --out '" + (f.path() / "corners.toml").string() +
                       "' --report '" + (f.path() / "corners.md").string() + "'",
                   f.path());
}

}  // namespace

TEST(CornersCheck, ProcessXxFailsWithFileLineAndTheSections) {
  Folder f("decor-corners-xx");
  const std::string cfg = "tests/cases/corners/process_xx.toml";
  Outcome r = corners(f, cfg);
  EXPECT_NE(r.status, 0);
  const int line = line_of(cfg, "[[target]]");
  ASSERT_GT(line, 0);
  EXPECT_NE(r.err.find(cfg + ":" + std::to_string(line) + ": process 'xx' is not a section of "
                       "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (sections: tt, sf, ff, ss"),
            std::string::npos)
      << r.err;
  EXPECT_FALSE(fs::exists(f.path() / "corners.toml"));
  EXPECT_FALSE(fs::exists(f.path() / "corners.md"));
}

TEST(CornersCheck, KitOrLibraryNokitFailsWithFileLine) {
  struct Case { const char* file; const char* key; const char* says; };
  for (const Case& k : {Case{"tests/cases/corners/kit_nokit.toml", "pdk =", "kit 'nokit' is not in $PDK_ROOT (kits there: "},
                        Case{"tests/cases/corners/library_nokit.toml", "library =",
                             "library 'nokit' is not shipped by kit sky130A (libraries: "}}) {
    Folder f("decor-corners-nokit");
    Outcome r = corners(f, k.file);
    EXPECT_NE(r.status, 0) << k.file;
    const std::string where = std::string(k.file) + ":" + std::to_string(line_of(k.file, k.key)) + ": ";
    EXPECT_NE(r.err.find(where + k.says), std::string::npos) << r.err;
    EXPECT_FALSE(fs::exists(f.path() / "corners.toml")) << k.file;
  }
  // the good list passes
  Folder f("decor-corners-good");
  Outcome good = corners(f, "tests/cases/app/config/corners.toml");
  EXPECT_EQ(good.status, 0) << good.err;
}

// The corner list names a process the models lack: the worker ends at its first load with one
// clear message and a non-zero status; the driver restarts nothing and writes no library.
TEST(CharLoadFailure, EndsAtOnceWithOneMessageAndNoRestart) {
  Folder f("decor-char-xx");
  Outcome r = run_decor("char --cell sky130_fd_sc_hd__dlxtp_1 --corner tt_085C_1v50 "
                        "--corners tests/cases/app/corners_process_xx.toml --restart-after 1 --max-restarts 3 "
                        "--run-root '" + (f.path() / "run").string() + "' --out-root '" + (f.path() / "cells").string() + "'",
                        f.path());
  EXPECT_NE(r.status, 0);
  std::size_t messages = 0;
  for (std::size_t at = r.err.find("decor: "); at != std::string::npos; at = r.err.find("decor: ", at + 1)) ++messages;
  EXPECT_EQ(messages, 1u) << r.err;
  EXPECT_NE(r.err.find("sky130_fd_sc_hd__dlxtp_1 tt_085C_1v50: ngspice did not load the models and netlist: "),
            std::string::npos) << r.err;
  EXPECT_NE(r.err.find("section definition xx not found"), std::string::npos) << r.err;
  EXPECT_EQ(r.err.find("restart"), std::string::npos) << r.err;
  EXPECT_FALSE(fs::exists(f.path() / "cells/tt_085C_1v50/sky130_fd_sc_hd__dlxtp_1.lib"));
  EXPECT_FALSE(fs::exists(f.path() / "cells/tt_085C_1v50/sky130_fd_sc_hd__dlxtp_1.missing"));
}

}  // namespace test_app_kit
