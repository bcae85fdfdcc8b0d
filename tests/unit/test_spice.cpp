// ngspice session in process, on the decks of tests/cases/spice/
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "spice/session.h"

namespace test_spice {

using decor::spice::RunResult;
using decor::spice::Session;
using decor::spice::is_error_line;

namespace {

std::vector<std::string> deck_lines(const std::string& name) {
  const std::string path = std::string(DECOR_SOURCE_DIR) + "/tests/cases/spice/" + name;
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::vector<std::string> lines;
  std::string l;
  while (std::getline(in, l)) lines.push_back(l);
  return lines;
}

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

// vector value at t, interpolated
double at_time(const decor::spice::Vectors& v, const std::string& name, double t) {
  const auto& tt = v.at("time");
  const auto& y = v.at(name);
  for (size_t i = 1; i < tt.size(); ++i)
    if (tt[i] >= t) return y[i - 1] + (y[i] - y[i - 1]) * (t - tt[i - 1]) / (tt[i] - tt[i - 1]);
  throw std::runtime_error("time past the end of the vectors");
}

constexpr double kTau = 1e-9;   // R1 * C1 of rc_saved.sp

}  // namespace

// ---- a point made not to converge

TEST(SessionConvergence, TimestepTooSmallIsNotConvergedWithTheReason) {
  auto& s = Session::get();
  s.load(deck_lines("nonconverging.sp"));
  const RunResult r = s.run({}, "tran 1e-12 2e-9 0 1e-12", 2e-9);
  EXPECT_FALSE(r.converged);
  EXPECT_NE(lower(r.error).find("timestep too small"), std::string::npos) << r.error;
  // aborted well before t_stop
  EXPECT_LT(r.t_end, 2e-9);
}

TEST(SessionConvergence, SessionStillRunsAfterAFailedPoint) {
  auto& s = Session::get();
  s.load(deck_lines("nonconverging.sp"));
  const RunResult bad = s.run({}, "tran 1e-12 2e-9 0 1e-12", 2e-9);
  ASSERT_FALSE(bad.converged);
  s.load(deck_lines("rc_saved.sp"));
  const RunResult good = s.run({}, "tran 1e-11 2e-9 0 1e-11", 2e-9);
  EXPECT_TRUE(good.converged) << good.error;
  EXPECT_TRUE(good.error.empty()) << good.error;
}

TEST(SessionConvergence, TranStoppingBeforeTStopIsNotConverged) {
  auto& s = Session::get();
  s.load(deck_lines("rc_saved.sp"));
  // tran to 1 ns, point to 2 ns
  const RunResult r = s.run({}, "tran 1e-11 1e-9 0 1e-11", 2e-9);
  EXPECT_FALSE(r.converged);
  EXPECT_NE(r.error.find("stopped at"), std::string::npos) << r.error;
  EXPECT_NEAR(r.t_end, 1e-9, 1e-15);
  // just past the limit: 1e-6 relative short
  const RunResult r2 = s.run({}, "tran 1e-11 1e-9 0 1e-11", 1e-9 * (1 + 1e-6));
  EXPECT_FALSE(r2.converged);
  EXPECT_NE(r2.error.find("stopped at"), std::string::npos) << r2.error;
  // the tran's own stop time
  const RunResult ok = s.run({}, "tran 1e-11 1e-9 0 1e-11", 1e-9);
  EXPECT_TRUE(ok.converged) << ok.error;
}

TEST(SessionConvergence, AlterNamingNoDeviceIsAnError) {
  auto& s = Session::get();
  s.load(deck_lines("rc_saved.sp"));
  const RunResult src = s.run({"alter @vnosuch[pwl] = [ 0 0 1e-12 1 ]"}, "tran 1e-11 1e-9 0 1e-11", 1e-9);
  EXPECT_FALSE(src.converged);
  EXPECT_FALSE(src.error.empty());
  EXPECT_NE(lower(src.error).find("vnosuch"), std::string::npos) << src.error;
  const RunResult cap = s.run({"alter cnosuch = 1e-15"}, "tran 1e-11 1e-9 0 1e-11", 1e-9);
  EXPECT_FALSE(cap.converged);
  EXPECT_NE(lower(cap.error).find("cnosuch"), std::string::npos) << cap.error;
  // the deck's own devices
  const RunResult ok = s.run({"alter @v1[pwl] = [ 0 0 1e-12 1 ]", "alter c1 = 1e-12"},
                             "tran 1e-11 1e-9 0 1e-11", 1e-9);
  EXPECT_TRUE(ok.converged) << ok.error;
}

TEST(SessionCommand, RawCommandReportingAnErrorThrows) {
  auto& s = Session::get();
  s.load(deck_lines("rc_saved.sp"));
  EXPECT_THROW(s.command("alter @vnosuch[pwl] = [ 0 0 1e-12 1 ]"), std::runtime_error);
  EXPECT_NO_THROW(s.command("alter @v1[pwl] = [ 0 0 1e-12 1 ]"));
}

TEST(SessionLoad, GarbledDeckFailsToLoad) {
  auto& s = Session::get();
  // resistor without value, unknown element
  EXPECT_THROW(s.load({"* garbled", "R1 a", "Q9 a b c nomodel", ".end"}), std::runtime_error);
}

// A model section the library lacks ends in ngspice's fatal error: the first load fails with the
// simulator's own line, and the process refuses any later load. Run in a child process, since the
// shared library is not trusted after it.
// child process body: 0 when both loads fail as they should
[[noreturn]] void missing_section_child() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) {
    std::fprintf(stderr, "PDK_ROOT is not set\n");
    std::exit(2);
  }
  auto& s = Session::get();
  std::string first, second;
  try {
    s.load({"* missing section", std::string(".lib \"") + root + "/sky130A/libs.tech/combined/sky130.lib.spice\" xx",
            "R1 a 0 1k", "V1 a 0 1", ".end"});
  } catch (const decor::spice::LoadFailed& e) {
    first = e.what();
  }
  try {
    s.load(deck_lines("rc_saved.sp"));
  } catch (const decor::spice::LoadFailed& e) {
    second = e.what();
  }
  std::fprintf(stderr, "first: %s\nsecond: %s\n", first.c_str(), second.c_str());
  const bool ok = first.find("section definition xx not found") != std::string::npos &&
                  second.find("an earlier load ended in a fatal error") != std::string::npos && !s.loaded();
  std::exit(ok ? 0 : 1);
}

TEST(SessionLoad, MissingModelSectionFailsAtOnceAndNoLoadFollows) {
  GTEST_FLAG_SET(death_test_style, "threadsafe");
  EXPECT_EXIT(missing_section_child(), ::testing::ExitedWithCode(0), "first: .*section definition xx not found");
}

// a load that fails without a fatal error does not stop the next one
TEST(SessionLoad, GarbledDeckThenGoodDeckLoads) {
  auto& s = Session::get();
  EXPECT_THROW(s.load({"* garbled", "R1 a", "Q9 a b c nomodel", ".end"}), decor::spice::LoadFailed);
  EXPECT_NO_THROW(s.load(deck_lines("rc_saved.sp")));
  EXPECT_TRUE(s.loaded());
}

// ---- is_error_line

TEST(SessionErrorLines, ErrorLinesAreErrors) {
  for (const char* l : {
           "stderr Error: no such vector foo",
           "stderr doAnalyses: TRAN:  Timestep too small; time = 2.77778e-11, timestep = 1.25e-24: "
           "trouble with node \"b\"",
           "stderr run simulation(s) aborted",
           "stdout Error: no data saved for Transient analysis; analysis not run",
           "stderr Warning: singular matrix:  check node a",
           "stderr Error: unknown parameter (foo)",
           "stderr Error: no such device or model name vnosuch",
           "Error: gmin stepping failed",
           "stderr Warning: source stepping failed",
           "stderr Error: iteration limit reached",
           "stderr Could not find include file foo.spice",
       })
    EXPECT_TRUE(is_error_line(l)) << l;
}

TEST(SessionErrorLines, OrdinaryLinesAreNot) {
  for (const char* l : {
           "stdout ******",
           "stdout ** ngspice-45 : Circuit level simulation program",
           "stdout Circuit: * rc deck",
           "stdout Note: No compatibility mode selected!",
           "stdout Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
           "stdout Initial Transient Solution",
           "stdout Reference value :  1.00000e-09",
           "stdout No. of Data Rows : 208",
           "stdout Using SPARSE 1.3 as Direct Linear Solver",
           "stdout tran 1e-11 1e-9 0 1e-11",
           "",
       })
    EXPECT_FALSE(is_error_line(l)) << l;
}

// ---- vectors: only the .save list, plus time

TEST(SessionVectors, OnlySavedNetsComeBack) {
  auto& s = Session::get();
  s.load(deck_lines("rc_saved.sp"));
  const RunResult r = s.run({}, "tran 1e-11 2e-9 0 1e-11", 2e-9);
  ASSERT_TRUE(r.converged) << r.error;
  std::set<std::string> names;
  for (const auto& [n, v] : r.vectors.v) names.insert(n);
  EXPECT_EQ(names, (std::set<std::string>{"time", "out", "v1#branch"}));
  EXPECT_FALSE(r.vectors.has("mid"));
  EXPECT_FALSE(r.vectors.has("in"));
  EXPECT_THROW(r.vectors.at("mid"), std::runtime_error);
  const size_t n = r.vectors.at("time").size();
  EXPECT_GT(n, 100u);
  EXPECT_EQ(r.vectors.at("out").size(), n);
  EXPECT_EQ(r.vectors.at("v1#branch").size(), n);
  EXPECT_NEAR(r.t_end, 2e-9, 1e-15);
  // hand values
  // v(out) = 1 - exp(-t / tau), shifted 0.5 ps by the 1 ps step. V1's branch current is positive
  // into its + terminal, so it is minus what V1 delivers: -((1 - v(out)) / 1k + 1 V / 2k).
  EXPECT_NEAR(at_time(r.vectors, "out", 1e-9), 1 - std::exp(-1.0), 0.005 * (1 - std::exp(-1.0)));
  const double i_hand = -(std::exp(-2e-9 / kTau) / 1e3 + 0.5e-3);
  EXPECT_NEAR(at_time(r.vectors, "v1#branch", 2e-9), i_hand, 0.005 * std::abs(i_hand));
}

TEST(SessionVectors, AlterChangesTheNextPointOnly) {
  auto& s = Session::get();
  s.load(deck_lines("rc_saved.sp"));
  // 2 V step, C1 halved: v(out)(1 ns) = 2 (1 - e^-2)
  const RunResult a = s.run({"alter @v1[pwl] = [ 0 0 1e-12 2 ]", "alter c1 = 0.5e-12"},
                            "tran 1e-11 2e-9 0 1e-11", 2e-9);
  ASSERT_TRUE(a.converged) << a.error;
  EXPECT_NEAR(at_time(a.vectors, "out", 1e-9), 2 * (1 - std::exp(-2.0)), 0.01);
  // deck's own state re-applied
  const RunResult b = s.run({"alter @v1[pwl] = [ 0 0 1e-12 1 ]", "alter c1 = 1e-12"},
                            "tran 1e-11 2e-9 0 1e-11", 2e-9);
  ASSERT_TRUE(b.converged) << b.error;
  EXPECT_NEAR(at_time(b.vectors, "out", 1e-9), 1 - std::exp(-1.0), 0.005);
  EXPECT_GE(s.points_run(), 2);
}

TEST(SessionVersion, VersionLineNamesNgspice) {
  // part of every cache key
  const std::string v = Session::get().version();
  EXPECT_EQ(v.rfind("ngspice-", 0), 0u) << v;
}

}  // namespace test_spice
