// A restarted worker resumes from its result file with the values of a run without restarts.
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "kit/liberty.h"

namespace test_app_restart {

namespace fs = std::filesystem;

namespace {

std::string read(const fs::path& p) {
  std::ifstream in(p);
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

struct DecorRun {
  int status;
  std::string err;
};

DecorRun run_decor(const std::string& args, const fs::path& errfile) {
  const std::string cmd = std::string(DECOR_BINARY) + " " + args + " 2>" + errfile.string() + " >/dev/null";
  int rc = std::system(cmd.c_str());
  return {WIFEXITED(rc) ? WEXITSTATUS(rc) : -1, read(errfile)};
}

double cap(const fs::path& lib, const std::string& pin, const std::string& attr) {
  auto g = decor::kit::parse_liberty_file(lib.string());
  const auto* cell = g.child("cell", "sky130_fd_sc_hd__dlxtp_1");
  EXPECT_NE(cell, nullptr);
  const auto* p = cell->child("pin", pin);
  EXPECT_NE(p, nullptr);
  return p->number(attr).value_or(-1);
}

}  // namespace

TEST(WorkerRestart, ResumesFromTheResultFileWithTheSameValues) {
  const fs::path t = fs::temp_directory_path() / ("decor_restart_" + std::to_string(::getpid()));
  fs::create_directories(t);
  // a reduced declaration of dlxtp_1: its two capacitance benches
  const std::string cfg = "--config-dir tests/cases/app/config";
  ASSERT_EQ(run_decor("corners --config tests/cases/app/config/corners.toml --out " + (t / "corners.toml").string() +
                      " --report " + (t / "corners.md").string(), t / "e0").status, 0);
  const std::string common = "char --cell sky130_fd_sc_hd__dlxtp_1 --corner tt_025C_1v80 " + cfg +
                             " --corners " + (t / "corners.toml").string();
  // One point a session: two sessions for the two points.
  DecorRun a = run_decor(common + " --run-root " + (t / "a/run").string() + " --out-root " + (t / "a/cells").string() +
                    " --restart-after 1", t / "ea");
  ASSERT_EQ(a.status, 0) << a.err;
  EXPECT_NE(a.err.find("restarting the session after 1 points"), std::string::npos) << a.err;
  // No restart.
  DecorRun b = run_decor(common + " --run-root " + (t / "b/run").string() + " --out-root " + (t / "b/cells").string(), t / "eb");
  ASSERT_EQ(b.status, 0) << b.err;
  EXPECT_EQ(b.err.find("restarting"), std::string::npos) << b.err;
  const fs::path la = t / "a/cells/tt_025C_1v80/sky130_fd_sc_hd__dlxtp_1.lib";
  const fs::path lb = t / "b/cells/tt_025C_1v80/sky130_fd_sc_hd__dlxtp_1.lib";
  for (const char* pin : {"D", "GATE"})
    for (const char* attr : {"rise_capacitance", "fall_capacitance"}) {
      const double va = cap(la, pin, attr), vb = cap(lb, pin, attr);
      EXPECT_GT(va, 0) << pin << " " << attr;
      EXPECT_EQ(va, vb) << pin << " " << attr;
    }
  // A rerun of the restarted folder simulates nothing: every point is read from the cache.
  DecorRun c = run_decor(common + " --run-root " + (t / "a/run").string() + " --out-root " + (t / "c/cells").string() +
                    " --restart-after 1", t / "ec");
  ASSERT_EQ(c.status, 0) << c.err;
  EXPECT_EQ(c.err.find("restarting"), std::string::npos) << c.err;
  fs::remove_all(t);
}

TEST(WorkerRestart, MissingDeclarationFailsWithItsName) {
  const fs::path t = fs::temp_directory_path() / ("decor_restart_missing_" + std::to_string(::getpid()));
  fs::create_directories(t);
  ASSERT_EQ(run_decor("corners --config tests/cases/app/config/corners.toml --out " + (t / "corners.toml").string() +
                      " --report " + (t / "corners.md").string(), t / "e0").status, 0);
  DecorRun r = run_decor("char --cell sky130_fd_sc_hd__nosuchcell_1 --corner tt_025C_1v80 --config-dir tests/cases/app/config"
                " --corners " + (t / "corners.toml").string() + " --run-root " + (t / "run").string() +
                " --out-root " + (t / "cells").string(), t / "e1");
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.err.find("nosuchcell"), std::string::npos) << r.err;
  fs::remove_all(t);
}

}  // namespace test_app_restart
