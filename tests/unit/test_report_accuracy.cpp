// reports/accuracy.md and accuracy.png: statistics, bins, bound counts, bad inputs, the plot
#include <gtest/gtest.h>
#include <sys/stat.h>
#include <unistd.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "decor_run.h"
#include "report/accuracy.h"

namespace test_report_accuracy {

using namespace decor;
using report::ArcClass;
namespace fs = std::filesystem;

namespace {

std::string case_path(const std::string& name) {
  return std::string(DECOR_SOURCE_DIR) + "/tests/cases/accuracy/" + name;
}

nlohmann::json load(const std::string& name) { return report::read_accuracy_json(case_path(name)); }

report::AccuracyRun run_of(const std::string& name) {
  return report::parse_accuracy_run(load(name), name);
}

std::string read(const fs::path& p) {
  std::ifstream in(p, std::ios::binary);
  return std::string((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
}

// message of the exception `f` throws, or "no exception"
template <class F>
std::string thrown(F f) {
  try {
    f();
  } catch (const std::exception& e) {
    return e.what();
  }
  return "no exception";
}

std::vector<std::string> lines_of(const std::string& s) {
  std::vector<std::string> v;
  std::istringstream in(s);
  std::string line;
  while (std::getline(in, line)) v.push_back(line);
  return v;
}

// the text-histogram rows of `cls` in the first fenced block after `heading`: label -> (count, bar);
// a searched bin's label is "[a,b)", a bracket's "<= 8 ps (bracket)"
std::map<std::string, std::pair<int, std::string>> histogram(const std::string& md, const std::string& heading,
                                                             const std::string& cls) {
  std::map<std::string, std::pair<int, std::string>> rows;
  const auto lines = lines_of(md);
  std::size_t i = 0;
  while (i < lines.size() && lines[i] != "## Histograms of |error|") ++i;
  while (i < lines.size() && lines[i] != heading) ++i;
  while (i < lines.size() && lines[i].rfind(cls + ":", 0) != 0) ++i;
  static const std::regex row(R"(^  (\[\S+\)|<= \S+ ps \(bracket\)) +([0-9]+)(?:  (#+))?$)");
  std::smatch m;
  for (++i; i < lines.size() && std::regex_match(lines[i], m, row); ++i) rows[m[1]] = {std::stoi(m[2]), m[3]};
  return rows;
}

class TempDir {
 public:
  explicit TempDir(const std::string& name)
      : dir_(fs::temp_directory_path() / ("decor-accuracy-" + name + "-" + std::to_string(::getpid()))) {
    fs::remove_all(dir_);
    fs::create_directories(dir_);
  }
  ~TempDir() { fs::remove_all(dir_); }
  const fs::path& path() const { return dir_; }

 private:
  fs::path dir_;
};

// PATH for one test, restored after
class PathSet {
 public:
  explicit PathSet(const std::string& path) : old_(std::getenv("PATH") ? std::getenv("PATH") : "") {
    ::setenv("PATH", path.c_str(), 1);
  }
  ~PathSet() { ::setenv("PATH", old_.c_str(), 1); }

 private:
  std::string old_;
};

void write_script(const fs::path& p, const std::string& body) {
  std::ofstream(p) << "#!/bin/sh\n" << body;
  ::chmod(p.c_str(), 0755);
}

}  // namespace

// median and worst

TEST(AccuracyStats, MedianOddAndEvenCount) {
  EXPECT_DOUBLE_EQ(report::median({3, 1, 2}), 2);
  EXPECT_DOUBLE_EQ(report::median({4, 1, 3, 2}), 2.5);
  EXPECT_THROW(report::median({}), std::invalid_argument);

  const auto r = run_of("medians.json");
  // delay: |error| 3, 1, 2 ps; the median of the signed values would be 1
  const auto d = report::accuracy_stats(r, ArcClass::delay);
  EXPECT_EQ(d.points, 3u);
  EXPECT_NEAR(d.median_ps, 2.0, 1e-9);
  // slew over both tables: 1 2 10 | 3 20 30 -> (3 + 10) / 2; the mean of the tables' medians is 11
  const auto s = report::accuracy_stats(r, ArcClass::slew);
  EXPECT_EQ(s.tables, 2u);
  EXPECT_EQ(s.points, 6u);
  EXPECT_NEAR(s.median_ps, 6.5, 1e-9);
  EXPECT_NEAR(s.worst_ps, 30.0, 1e-9);

  const std::string md = report::accuracy_markdown({load("medians.json")}, "accuracy.png");
  EXPECT_NE(md.find("| delay | 1 | 3 | 0 | 3.00 | 2.00 | 1 |"), std::string::npos) << md;
  EXPECT_NE(md.find("| slew | 2 | 6 | 0 | 30.00 | 6.50 | 1 |"), std::string::npos) << md;
  EXPECT_NE(md.find("| setup | 0 | 0 | 0 | - | - | 0 |"), std::string::npos) << md;
}

TEST(AccuracyStats, WorstLargestFirstAndLast) {
  const auto r = run_of("worst_order.json");
  // setup: -12.5 ps first; hold: 12.5 ps last; delay: in the second table, last point
  EXPECT_NEAR(report::accuracy_stats(r, ArcClass::setup).worst_ps, 12.5, 1e-9);
  EXPECT_NEAR(report::accuracy_stats(r, ArcClass::hold).worst_ps, 12.5, 1e-9);
  EXPECT_NEAR(report::accuracy_stats(r, ArcClass::delay).worst_ps, 3.3, 1e-9);
  EXPECT_NEAR(report::accuracy_stats(r, ArcClass::setup).median_ps, 3.0, 1e-9);
  EXPECT_NEAR(r.tables[0].worst_ns, 0.0125, 1e-12);
  EXPECT_NEAR(r.tables[1].worst_ns, 0.0125, 1e-12);
  EXPECT_NEAR(r.tables[2].worst_ns, 0.0011, 1e-12);
  EXPECT_NEAR(r.tables[3].worst_ns, 0.0033, 1e-12);
}

// bins

TEST(AccuracyBins, JustBelowAndOnEachEdge) {
  const double edges_ns[] = {0.001, 0.002, 0.004, 0.008, 0.016};
  for (std::size_t k = 0; k < 5; ++k) {
    EXPECT_EQ(report::error_bin(std::nextafter(edges_ns[k], 0.0)), k) << edges_ns[k];
    EXPECT_EQ(report::error_bin(edges_ns[k]), k + 1) << edges_ns[k];
    EXPECT_EQ(report::error_bin(-edges_ns[k]), k + 1) << edges_ns[k];
  }
  EXPECT_EQ(report::error_bin(0.0), 0u);
  EXPECT_EQ(report::error_bin(1.0), 5u);
  EXPECT_STREQ(report::error_bin_label(2), "[2,4)");

  // 0, and 0.1 fs below and exactly on 1 2 4 8 16 ps, some negative
  const auto st = report::accuracy_stats(run_of("bin_edges.json"), ArcClass::hold);
  const std::array<std::size_t, report::kErrorBins> want = {2, 2, 2, 2, 2, 1};
  EXPECT_EQ(st.bins, want);
  EXPECT_NEAR(st.median_ps, 3.9999, 1e-9);
  EXPECT_NEAR(st.worst_ps, 16.0, 1e-9);

  const std::string md = report::accuracy_markdown({load("bin_edges.json")}, "accuracy.png");
  const auto h = histogram(md, "### tt_025C_1v80, verify", "hold");
  ASSERT_EQ(h.size(), report::kErrorBins) << md;
  EXPECT_EQ(h.at("[2,4)").first, 2);
  EXPECT_EQ(h.at("[2,4)").second, std::string(40, '#'));
  EXPECT_EQ(h.at("[16,inf)").first, 1);
  EXPECT_EQ(h.at("[16,inf)").second, std::string(20, '#'));
  EXPECT_EQ(md.find("hold: no tables"), std::string::npos);
  EXPECT_NE(md.find("delay: no tables"), std::string::npos) << md;
}

// bounds

TEST(AccuracyBounds, OverCountIsTheFailedTables) {
  const auto j = load("bounds.json");
  // the case file itself: pass agrees with 5% of simulated or abs_ns, the larger
  for (const auto& t : j["tables"]) {
    bool inside = true;
    for (const auto& p : t["points"]) {
      const double lim = std::max(t["bound"]["pct"].get<double>() / 100 * std::fabs(p["simulated"].get<double>()),
                                  t["bound"]["abs_ns"].get<double>());
      inside = inside && std::fabs(p["error"].get<double>()) <= lim;
    }
    EXPECT_EQ(inside, t["pass"].get<bool>()) << t.dump();
  }
  const auto r = report::parse_accuracy_run(j, "bounds.json");
  // just inside and just past: delay at 5 ps (5% of 100 ps) and 2 ps (above 5% of 20 ps),
  // slew at 15 ps, constraints at 8 ps
  struct Want {
    ArcClass c;
    std::size_t tables, over;
  };
  for (const Want& w : {Want{ArcClass::delay, 4, 2}, Want{ArcClass::slew, 2, 1}, Want{ArcClass::setup, 2, 1},
                        Want{ArcClass::hold, 2, 1}, Want{ArcClass::min_pulse_width, 2, 1}}) {
    const auto st = report::accuracy_stats(r, w.c);
    std::size_t failed = 0;
    for (const auto& t : r.tables) failed += t.cls == w.c && !t.pass;
    EXPECT_EQ(st.tables, w.tables) << report::arc_class_name(w.c);
    EXPECT_EQ(st.over, w.over) << report::arc_class_name(w.c);
    EXPECT_EQ(st.over, failed) << report::arc_class_name(w.c);
  }
  const std::string md = report::accuracy_markdown({j}, "accuracy.png");
  std::size_t miss = 0, pass = 0;
  for (const auto& line : lines_of(md)) {
    miss += line.find("| MISS |") != std::string::npos;
    pass += line.find("| pass |") != std::string::npos;
  }
  EXPECT_EQ(miss, 6u) << md;
  EXPECT_EQ(pass, 6u) << md;
  EXPECT_NE(md.find("| sky130_fd_sc_hd__buf_2 | X/A/combinational | cell_fall | delay | 7x7 | 2.10 | 5% or 2 ps | MISS |"),
            std::string::npos)
      << md;
  EXPECT_NE(md.find("| sky130_fd_sc_hd__dfxtp_1 | D/CLK/setup_rising | rise_constraint | setup | 7x7 | 7.90 | 8 ps | pass |"),
            std::string::npos)
      << md;
  EXPECT_NE(md.find("| min_pulse_width | 2 | 2 | 0 | 8.10 | 8.00 | 1 |"), std::string::npos) << md;
}

// the whole markdown

TEST(AccuracyMarkdown, SectionsInOrderAndRunsNamed) {
  const std::string md =
      report::accuracy_markdown({load("tt_025C_1v80.json"), load("ss_100C_1v60.json")}, "accuracy.png");
  // corners in name order, whatever the input order
  const std::vector<std::string> order = {
      "# Accuracy of the written tables between grid points",
      "- ss_100C_1v60, verify: run 2026-12-20T22:01:52Z-b4465ceaa85a-2cores, library build/lib/ss_100C_1v60.lib",
      "- tt_025C_1v80, verify: run 2026-12-20T22:01:52Z-b4465ceaa85a-2cores, library build/lib/tt_025C_1v80.lib",
      "](accuracy.png)",
      "## Worst held-out error per arc class and corner",
      "| corner | class | char: worst (ps) | char: checked by a bracket | verify: worst (ps) | verify: checked by a bracket |",
      "| ss_100C_1v60 | setup | no run | - | 11.06, 1 table over | 0 |",
      "| tt_025C_1v80 | delay | no run | - | 2.82 | 0 |",
      "## Summary",
      "### ss_100C_1v60",
      "#### Held-out points, char",
      "No table of this corner reached char's held-out check.",
      "#### Held-out points, verify",
      "| class | tables | points searched | points checked by a bracket | worst \\|error\\| (ps) | median \\|error\\| (ps) | "
      "tables over their bound |",
      "### tt_025C_1v80",
      "## Histograms of |error|",
      "### ss_100C_1v60, verify",
      "```text",
      "### tt_025C_1v80, verify",
      "## Arcs written against the kit's groups",
      "No written library was given, so no cell was compared with the kit's.",
      "## Tables",
      "| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |",
      "| sky130_fd_sc_hd__dlxtp_1 | GATE/GATE/min_pulse_width | rise_constraint | min_pulse_width | 3 |",
      "## Left out",
      "| ss_100C_1v60 | verify | sky130_fd_sc_hd__dlxbn_1 | D/GATE_N/setup_rising | 14.00 | search did not",
  };
  std::size_t at = 0;
  for (const auto& part : order) {
    const auto found = md.find(part, at);
    ASSERT_NE(found, std::string::npos) << "not found after offset " << at << ": " << part << "\n" << md;
    at = found + part.size();
  }
  // every class row in each summary, fenced blocks closed
  std::size_t fences = 0;
  for (const auto& line : lines_of(md)) fences += line.rfind("```", 0) == 0;
  EXPECT_EQ(fences, 4u);
  EXPECT_EQ(md.find("No arc was left out."), std::string::npos);
  const std::string alone = report::accuracy_markdown({load("tt_025C_1v80.json")}, "accuracy.png");
  EXPECT_NE(alone.find("No arc was left out."), std::string::npos);
}

// A check that could not run at its first point (a refinement point whose bracket stayed inverted)
// leaves its table with no points and failed: it counts as a table over its bound.
TEST(AccuracyInputs, FailedTableWithoutPointsCountsAsOver) {
  const auto j = load("empty_points_failed.json");
  const auto r = report::parse_accuracy_run(j, "empty_points_failed.json");
  ASSERT_EQ(r.tables.size(), 1u);
  EXPECT_TRUE(r.tables[0].errors_ns.empty());
  EXPECT_FALSE(r.tables[0].pass);
  EXPECT_NO_THROW(report::accuracy_markdown({j}, "accuracy.png"));
}

// inputs that cannot make a report

TEST(AccuracyInputs, GarbledOrMissingFail) {
  EXPECT_NE(thrown([] { load("not_json.json"); }).find("is not JSON"), std::string::npos);
  EXPECT_NE(thrown([] { load("absent.json"); }).find("cannot read"), std::string::npos);
  struct Bad {
    const char* file;
    const char* says;
  };
  for (const Bad& b : {Bad{"no_points.json", "tables[0].points is missing"},
                       Bad{"error_string.json", "tables[0].points[0].error is not a number"},
                       Bad{"unknown_class.json", "\"recovery\""},
                       Bad{"error_sign.json", "table - simulated"},
                       Bad{"worst_mismatch.json", "tables[0].worst"},
                       Bad{"no_left_out.json", "left_out is missing"},
                       Bad{"empty_points_passed.json", "tables[0].points is empty, and the table is not failed"}}) {
    const auto j = load(b.file);
    const std::string m = thrown([&] { report::accuracy_markdown({j}, "accuracy.png"); });
    EXPECT_NE(m.find(b.says), std::string::npos) << b.file << ": " << m;
    EXPECT_NE(thrown([&] { report::accuracy_png({j}, "unused.png", "unused"); }), "no exception") << b.file;
  }
  // not an object; no input; a corner and stage twice; nothing to report
  EXPECT_NE(thrown([] { report::accuracy_markdown({nlohmann::json::array()}, "a.png"); }), "no exception");
  EXPECT_NE(thrown([] { report::accuracy_markdown(std::vector<nlohmann::json>{}, "a.png"); }), "no exception");
  const auto tt = load("tt_025C_1v80.json");
  EXPECT_NE(thrown([&] { report::accuracy_markdown({tt, tt}, "a.png"); }).find("given twice"), std::string::npos);
  auto other_stage = tt;
  other_stage["stage"] = "refinement round 0";
  EXPECT_EQ(thrown([&] { report::accuracy_markdown({tt, other_stage}, "a.png"); }), "no exception");
  auto empty = tt;
  empty["tables"] = nlohmann::json::array();
  EXPECT_NE(thrown([&] { report::accuracy_markdown({empty}, "a.png"); }).find("no table"), std::string::npos);
  auto no_x2 = load("medians.json");
  no_x2["tables"][0]["points"][1].erase("x2");
  EXPECT_NE(thrown([&] { report::accuracy_markdown({no_x2}, "a.png"); }).find("points[1].x2 is missing"),
            std::string::npos);
}

// the plot; gnuplot absent is a failure here, not a skip

TEST(AccuracyPng, MadeByGnuplot) {
  TempDir t("png");
  const fs::path png = t.path() / "reports" / "accuracy.png";
  report::accuracy_png({load("tt_025C_1v80.json"), load("ss_100C_1v60.json")}, png.string(),
                       (t.path() / "work").string());
  ASSERT_TRUE(fs::exists(png));
  const std::string bytes = read(png);
  EXPECT_EQ(bytes.substr(0, 8), std::string("\x89PNG\r\n\x1a\n", 8));
  EXPECT_LT(bytes.size(), 100u * 1024);
  EXPECT_TRUE(fs::exists(t.path() / "work" / "accuracy.dat"));
  EXPECT_TRUE(fs::exists(t.path() / "work" / "accuracy.gp"));
  EXPECT_FALSE(fs::exists(png.string() + ".part"));
  // bound lines: 2 ps between [1,2) and [2,4), 8 ps between [4,8) and [8,16)
  const std::string gp = read(t.path() / "work" / "accuracy.gp");
  EXPECT_NE(gp.find("from first 1.5000, graph 0"), std::string::npos) << gp;
  EXPECT_NE(gp.find("from first 3.5000, graph 0"), std::string::npos) << gp;
  EXPECT_NE(gp.find("the 5% applies above 40 ps"), std::string::npos) << gp;
}

TEST(AccuracyPng, ReportWritesBoth) {
  TempDir t("both");
  const fs::path md = t.path() / "reports" / "accuracy.md";
  const fs::path png = t.path() / "reports" / "accuracy.png";
  report::write_accuracy_report({case_path("tt_025C_1v80.json"), case_path("ss_100C_1v60.json")}, md.string(),
                                png.string(), (t.path() / "work").string());
  EXPECT_NE(read(md).find("](accuracy.png)"), std::string::npos);
  EXPECT_EQ(read(png).substr(0, 4), std::string("\x89PNG", 4));
}

TEST(AccuracyPng, GnuplotMissingOrFailingThrows) {
  TempDir t("fail");
  const auto runs = std::vector<nlohmann::json>{load("tt_025C_1v80.json")};
  const fs::path png = t.path() / "accuracy.png";
  const fs::path md = t.path() / "accuracy.md";
  const fs::path bin = t.path() / "bin";
  fs::create_directories(bin);
  {
    PathSet p(bin.string());
    EXPECT_NE(thrown([&] { report::accuracy_png(runs, png.string(), t.path().string()); }).find("not on PATH"),
              std::string::npos);
    EXPECT_NE(thrown([&] {
                report::write_accuracy_report({case_path("tt_025C_1v80.json")}, md.string(), png.string(),
                                              t.path().string());
              }),
              "no exception");
  }
  EXPECT_FALSE(fs::exists(md));
  EXPECT_FALSE(fs::exists(png));

  // the stand-ins come first on PATH, before any real gnuplot
  const std::string before = bin.string() + ":" + (std::getenv("PATH") ? std::getenv("PATH") : "");
  write_script(bin / "gnuplot", "echo 'line 1: undefined variable' >&2\nexit 3\n");
  {
    PathSet p(before);
    const std::string m = thrown([&] { report::accuracy_png(runs, png.string(), t.path().string()); });
    EXPECT_NE(m.find("exited with 3"), std::string::npos) << m;
    EXPECT_NE(m.find("undefined variable"), std::string::npos) << m;
  }
  write_script(bin / "gnuplot", "exit 0\n");
  {
    PathSet p(before);
    const std::string m = thrown([&] { report::accuracy_png(runs, png.string(), t.path().string()); });
    EXPECT_NE(m.find("left no"), std::string::npos) << m;
  }
  // a file that is not a PNG at the script's output
  write_script(bin / "gnuplot",
               "out=$(sed -n \"s/^set output '\\(.*\\)'$/\\1/p\" \"$1\")\necho not a png > \"$out\"\n");
  {
    PathSet p(before);
    const std::string m = thrown([&] { report::accuracy_png(runs, png.string(), t.path().string()); });
    EXPECT_NE(m.find("not a PNG"), std::string::npos) << m;
  }
  EXPECT_FALSE(fs::exists(png));
}

// Constraint points checked against the bound only: counted apart, no error figure

namespace {

nlohmann::json checked_run(nlohmann::json point) {
  nlohmann::json t = {{"cell", "sky130_fd_sc_hd__sdfxtp_1"}, {"pin", "D"}, {"related_pin", "CLK"},
                      {"timing_type", "setup_rising"}, {"table", "rise_constraint"}, {"class", "setup"},
                      {"bound", {{"pct", 0}, {"abs_ns", 0.008}}}, {"aim", 1}, {"grid", {3, 3}}, {"pass", true}};
  t["points"] = nlohmann::json::array(
      {{{"x1", 0.25}, {"x2", 0.25}, {"table", 0.1}, {"simulated", 0.097}, {"error", 0.003}, {"within", true}},
       point});
  t["worst"] = 0.003;
  return {{"corner", "tt_025C_1v80"}, {"run_id", "r"}, {"library", "l"}, {"stage", "verify"},
          {"tables", {t}}, {"left_out", nlohmann::json::array()}};
}

nlohmann::json checked_point() {
  return {{"x1", 1.0}, {"x2", 1.0}, {"table", 0.2}, {"checked", true}, {"bracket_ns", 0.008}, {"within", true}};
}

}  // namespace

TEST(AccuracyChecked, CountedApartFromTheErrors) {
  const auto r = report::parse_accuracy_run(checked_run(checked_point()), "in");
  ASSERT_EQ(r.tables.size(), 1u);
  EXPECT_EQ(r.tables[0].checked, 1u);
  EXPECT_EQ(r.tables[0].errors_ns.size(), 1u);
  const auto st = report::accuracy_stats(r, ArcClass::setup);
  EXPECT_EQ(st.points, 1u);
  EXPECT_EQ(st.checked, 1u);
  EXPECT_NEAR(st.worst_ps, 3.0, 1e-9);
  const std::string md = report::accuracy_markdown({checked_run(checked_point())}, "a.png");
  EXPECT_NE(md.find("| setup | 1 | 1 | 1 | 3.00 | 3.00 | 0 |"), std::string::npos) << md;
  const auto h = histogram(md, "### tt_025C_1v80, verify", "setup");
  ASSERT_EQ(h.size(), report::kErrorBins + 1) << md;
  EXPECT_EQ(h.at("[2,4)").first, 1);
  EXPECT_EQ(h.at("<= 8 ps (bracket)").first, 1);
}

TEST(AccuracyChecked, AllPointsCheckedStillCountsTheTable) {
  auto run = checked_run(checked_point());
  run["tables"][0]["points"].erase(0);
  run["tables"][0]["worst"] = 0.0;
  const std::string md = report::accuracy_markdown({run}, "a.png");
  EXPECT_NE(md.find("| setup | 1 | 0 | 1 | - | - | 0 |"), std::string::npos) << md;
  EXPECT_NE(md.find("setup: 1 table, 0 points searched, 1 checked by a bracket\n"), std::string::npos) << md;
  // the held-out histogram is not empty: the bracket's bin holds the point
  const auto h = histogram(md, "### tt_025C_1v80, verify", "setup");
  ASSERT_EQ(h.size(), report::kErrorBins + 1) << md;
  EXPECT_EQ(h.at("<= 8 ps (bracket)").first, 1);
  EXPECT_EQ(h.at("<= 8 ps (bracket)").second, std::string(40, '#'));
  EXPECT_EQ(h.at("[0,1)").first, 0);
}

TEST(AccuracyChecked, GarbledCheckedPointsFail) {
  auto with = [](const char* key, nlohmann::json v) {
    auto p = checked_point();
    p[key] = v;
    return checked_run(p);
  };
  EXPECT_NE(thrown([&] { report::parse_accuracy_run(with("within", false), "in"); }).find("within"),
            std::string::npos);
  EXPECT_NE(thrown([&] { report::parse_accuracy_run(with("checked", false), "in"); }).find("checked"),
            std::string::npos);
  // a bracket just past the table's bound, and none at all
  EXPECT_NE(thrown([&] { report::parse_accuracy_run(with("bracket_ns", 0.0081), "in"); }).find("bracket_ns"),
            std::string::npos);
  EXPECT_NE(thrown([&] { report::parse_accuracy_run(with("bracket_ns", 0.0), "in"); }).find("bracket_ns"),
            std::string::npos);
  EXPECT_NE(thrown([&] { report::parse_accuracy_run(with("simulated", 0.2), "in"); }).find("no simulated"),
            std::string::npos);
  auto p = checked_point();
  p.erase("bracket_ns");
  EXPECT_NE(thrown([&] { report::parse_accuracy_run(checked_run(p), "in"); }).find("bracket_ns"), std::string::npos);
}

// Refinement rounds and held-out points apart

namespace {

// char's refine.json (rounds 0 and 1, the held-out points) and verify's run of the same corner
std::vector<nlohmann::json> char_and_verify() {
  std::vector<nlohmann::json> v;
  for (const auto& r : load("char_stages.json")) v.push_back(r);
  v.push_back(load("verify_tt_085C_1v50.json"));
  return v;
}

// the text under `heading` up to the next heading of any level
std::string section(const std::string& md, const std::string& heading) {
  const auto at = md.find("\n" + heading + "\n");
  if (at == std::string::npos) return "";
  const auto from = at + heading.size() + 2;
  const auto end = md.find("\n#", from);
  return md.substr(from, end == std::string::npos ? std::string::npos : end - from);
}

std::vector<report::AccuracyRun> runs_of(const std::vector<nlohmann::json>& js) {
  std::vector<report::AccuracyRun> v;
  for (const auto& j : js) v.push_back(report::parse_accuracy_run(j, "case"));
  return v;
}

}  // namespace

TEST(AccuracyStages, RefinementAndHeldOutApart) {
  const std::string md = report::accuracy_markdown(char_and_verify(), "a.png");
  const std::string rounds = section(md, "#### Refinement, rounds 0 to 1 together (2 rounds, aim 0.75 of the bound)");
  const std::string held = section(md, "#### Held-out points, char");
  const std::string ver = section(md, "#### Held-out points, verify");
  ASSERT_FALSE(rounds.empty()) << md;
  // rounds 0 and 1 together: setup's worst in round 0, delay's in round 1
  EXPECT_NE(rounds.find("| setup | 2 | 3 | 5 | 9.00 | 7.00 | 1 |"), std::string::npos) << md;
  EXPECT_NE(rounds.find("| delay | 2 | 4 | 0 | 4.00 | 2.00 | 0 |"), std::string::npos) << md;
  EXPECT_NE(rounds.find("| hold | 1 | 0 | 3 | - | - | 0 |"), std::string::npos) << md;
  // char's held-out stage and verify, each with its own figures
  EXPECT_NE(held.find("| setup | 1 | 0 | 4 | - | - | 0 |"), std::string::npos) << md;
  EXPECT_NE(held.find("| hold | 1 | 1 | 3 | 9.50 | 9.50 | 1 |"), std::string::npos) << md;
  EXPECT_NE(held.find("| delay | 1 | 2 | 0 | 2.50 | 2.00 | 0 |"), std::string::npos) << md;
  EXPECT_NE(ver.find("| setup | 1 | 0 | 2 | - | - | 0 |"), std::string::npos) << md;
  EXPECT_NE(ver.find("| delay | 1 | 2 | 0 | 3.10 | 2.10 | 0 |"), std::string::npos) << md;
  EXPECT_NE(ver.find("| hold | 0 | 0 | 0 | - | - | 0 |"), std::string::npos) << md;
  // near the top, char's held-out stage and verify side by side
  const auto top = md.find("## Worst held-out error per arc class and corner");
  ASSERT_NE(top, std::string::npos) << md;
  EXPECT_LT(top, md.find("## Summary"));
  EXPECT_NE(md.find("| tt_085C_1v50 | delay | 2.50 | 0 | 3.10 | 0 |", top), std::string::npos) << md;
  EXPECT_NE(md.find("| tt_085C_1v50 | setup | - | 4 (<= 8 ps) | - | 2 (<= 8 ps) |", top), std::string::npos) << md;
  EXPECT_NE(md.find("| tt_085C_1v50 | hold | 9.50, 1 table over | 3 (<= 8 ps) | - | - |", top), std::string::npos)
      << md;
  // the runs named, in round order, then the held-out stage and verify
  const std::vector<std::string> order = {
      "- tt_085C_1v50, refinement round 0: run 2026-12-22T08:00:00Z-de25629a901c-2cores, library (during "
      "characterisation)",
      "- tt_085C_1v50, refinement round 1: run 2026-12-22T08:00:00Z-de25629a901c-2cores",
      "- tt_085C_1v50, held-out points: run 2026-12-22T08:00:00Z-de25629a901c-2cores",
      "- tt_085C_1v50, verify: run 2026-12-22T09:00:00Z-de25629a901c-2cores, library build/lib/tt_085C_1v50.lib",
      "#### Refinement, rounds 0 to 1",
      "#### Held-out points, char",
      "#### Held-out points, verify",
      "| tt_085C_1v50 | held-out points | sky130_fd_sc_hd__dlxtp_1 | D/GATE/hold_falling | 9.50 | misses a held-out "
      "point by 9.50 ps at 3x3 points |",
  };
  std::size_t at = 0;
  for (const auto& part : order) {
    const auto found = md.find(part, at);
    ASSERT_NE(found, std::string::npos) << "not found after offset " << at << ": " << part << "\n" << md;
    at = found + part.size();
  }
}

TEST(AccuracyStages, CheckedPointsInTheirBracketsBin) {
  const auto runs = runs_of(char_and_verify());
  // rounds 0 and 1 together: 6 ps brackets only
  const auto pooled = report::accuracy_stats({&runs[0], &runs[1]}, ArcClass::setup);
  EXPECT_EQ(pooled.checked, 5u);
  EXPECT_EQ(pooled.bracket_bins, (std::map<double, std::size_t>{{6.0, 5}}));
  EXPECT_EQ(report::accuracy_stats(runs[2], ArcClass::setup).bracket_bins, (std::map<double, std::size_t>{{8.0, 4}}));
  EXPECT_EQ(report::bracket_bin_label(6), "<= 6 ps (bracket)");

  const std::string md = report::accuracy_markdown(char_and_verify(), "a.png");
  // round 0: the 6 ps bin beside the searched ones (7 and 9 ps)
  const auto r0 = histogram(md, "### tt_085C_1v50, refinement round 0", "setup");
  ASSERT_EQ(r0.size(), report::kErrorBins + 1) << md;
  EXPECT_EQ(r0.at("<= 6 ps (bracket)").first, 3);
  EXPECT_EQ(r0.count("<= 8 ps (bracket)"), 0u);
  EXPECT_EQ(r0.at("[4,8)").first, 1);
  EXPECT_EQ(r0.at("[8,16)").first, 1);
  EXPECT_EQ(r0.at("<= 6 ps (bracket)").second, std::string(40, '#'));
  EXPECT_EQ(r0.at("[8,16)").second, std::string(13, '#'));
  // the held-out stage: the 8 ps bin
  const auto h = histogram(md, "### tt_085C_1v50, held-out points", "hold");
  ASSERT_EQ(h.size(), report::kErrorBins + 1) << md;
  EXPECT_EQ(h.at("<= 8 ps (bracket)").first, 3);
  EXPECT_EQ(h.count("<= 6 ps (bracket)"), 0u);
  EXPECT_EQ(h.at("[8,16)").first, 1);
  // later rounds have no histogram
  const auto hist = md.find("## Histograms of |error|");
  EXPECT_EQ(md.find("### tt_085C_1v50, refinement round 1", hist), md.find("### tt_085C_1v50, refinement round 1",
                                                                          md.find("## Tables")));
}

TEST(AccuracyStages, HeldOutHistogramOfCheckedPointsOnly) {
  const std::string md = report::accuracy_markdown(char_and_verify(), "a.png");
  for (const std::string heading : {"### tt_085C_1v50, held-out points", "### tt_085C_1v50, verify"}) {
    const auto h = histogram(md, heading, "setup");
    ASSERT_EQ(h.size(), report::kErrorBins + 1) << heading << "\n" << md;
    int searched = 0;
    for (const auto& [label, row] : h)
      if (label[0] == '[') searched += row.first;
    EXPECT_EQ(searched, 0) << heading;
    EXPECT_GT(h.at("<= 8 ps (bracket)").first, 0) << heading;
    EXPECT_EQ(h.at("<= 8 ps (bracket)").second, std::string(40, '#')) << heading;
  }
  EXPECT_NE(md.find("setup: 1 table, 0 points searched, 4 checked by a bracket\n"), std::string::npos) << md;
}

TEST(AccuracyStages, PlotHasTheBracketBins) {
  TempDir t("stages");
  std::vector<nlohmann::json> plotted;
  for (const auto& r : char_and_verify())
    if (report::plotted_stage(r["stage"])) plotted.push_back(r);
  ASSERT_EQ(plotted.size(), 3u);
  EXPECT_FALSE(report::plotted_stage("refinement round 1"));
  report::accuracy_png(plotted, (t.path() / "accuracy.png").string(), (t.path() / "work").string());
  const std::string dat = read(t.path() / "work" / "accuracy.dat");
  // setup, then hold: columns round 0, held-out points, verify
  const auto setup = dat.find("# setup"), hold = dat.find("# hold");
  ASSERT_NE(setup, std::string::npos) << dat;
  ASSERT_NE(hold, std::string::npos) << dat;
  EXPECT_EQ(dat.find("\"<= 6 ps (bracket)\" 3 0 0\n", setup), dat.find("\"<= 6 ps (bracket)\"", setup)) << dat;
  EXPECT_LT(dat.find("\"<= 8 ps (bracket)\" 0 4 2\n", setup), hold) << dat;
  EXPECT_NE(dat.find("\"<= 6 ps (bracket)\" 3 0 0\n", hold), std::string::npos) << dat;
  EXPECT_NE(dat.find("\"<= 8 ps (bracket)\" 0 3 0\n", hold), std::string::npos) << dat;
  EXPECT_EQ(read(t.path() / "accuracy.png").substr(0, 4), std::string("\x89PNG", 4));
}

TEST(AccuracyStages, RoundsInNumberOrder) {
  const auto stages = load("char_stages.json");
  auto r2 = stages[1], r10 = stages[1];
  r2["stage"] = "refinement round 2";
  r10["stage"] = "refinement round 10";
  const std::string md = report::accuracy_markdown({r10, stages[0], r2}, "a.png");
  const auto a = md.find("- tt_085C_1v50, refinement round 0:"), b = md.find("- tt_085C_1v50, refinement round 2:"),
             c = md.find("- tt_085C_1v50, refinement round 10:");
  ASSERT_NE(c, std::string::npos) << md;
  EXPECT_LT(a, b);
  EXPECT_LT(b, c);
  EXPECT_NE(md.find("#### Refinement, rounds 0, 2, 10 together (3 rounds, aim 0.75 of the bound)"), std::string::npos)
      << md;
  // no held-out stage or verify run of the corner: said, not left blank
  EXPECT_NE(md.find("No table of this corner reached char's held-out check."), std::string::npos) << md;
  EXPECT_NE(md.find("No verify run of this corner."), std::string::npos) << md;
  EXPECT_NE(md.find("No table reached a held-out check at tt_085C_1v50."), std::string::npos) << md;
}

TEST(AccuracyInputs, StagesAimsAndBracketsChecked) {
  const auto stages = load("char_stages.json");
  auto with = [&](std::size_t run, const std::function<void(nlohmann::json&)>& change) {
    auto j = stages[run];
    change(j);
    return thrown([&] { report::parse_accuracy_run(j, "in"); });
  };
  EXPECT_EQ(with(0, [](nlohmann::json&) {}), "no exception");
  for (const char* stage : {"refinement", "refinement round x", "refinement round -1", "held-out", "Verify"})
    EXPECT_NE(with(0, [&](nlohmann::json& j) { j["stage"] = stage; }).find("stage is"), std::string::npos) << stage;
  // the aim: present, in (0, 1], and 1 at the held-out points
  EXPECT_NE(with(0, [](nlohmann::json& j) { j["tables"][2].erase("aim"); }).find("tables[2].aim is missing"),
            std::string::npos);
  EXPECT_NE(with(0, [](nlohmann::json& j) { j["tables"][2]["aim"] = 0; }).find("tables[2].aim"), std::string::npos);
  EXPECT_NE(with(0, [](nlohmann::json& j) { j["tables"][2]["aim"] = 1.01; }).find("tables[2].aim"), std::string::npos);
  EXPECT_NE(with(2, [](nlohmann::json& j) { j["tables"][2]["aim"] = 0.75; }).find("whole bound"), std::string::npos);
  auto verify = load("verify_tt_085C_1v50.json");
  verify["tables"][1]["aim"] = 0.75;
  EXPECT_NE(thrown([&] { report::parse_accuracy_run(verify, "in"); }).find("whole bound"), std::string::npos);
  // a bracket other than aim x bound; a bracket wider than the bound, with the aim to match
  EXPECT_NE(with(0, [](nlohmann::json& j) { j["tables"][0]["points"][0]["bracket_ns"] = 0.008; }).find("aim x bound"),
            std::string::npos);
  EXPECT_NE(with(2, [](nlohmann::json& j) { j["tables"][0]["points"][0]["bracket_ns"] = 0.006; }).find("aim x bound"),
            std::string::npos);
  EXPECT_NE(with(2,
                 [](nlohmann::json& j) {
                   j["tables"][0]["bound"]["abs_ns"] = 0.006;
                   j["tables"][0]["points"][0]["bracket_ns"] = 0.008;
                 })
                .find("not within the table's bound of 0.006 ns"),
            std::string::npos);
}

// the written groups against the kit's

namespace {

report::LibraryPair pair_of(const std::string& corner, const std::string& written, const std::string& kit) {
  return {corner, case_path(written), case_path(kit)};
}

std::vector<report::AccuracyRun> left_out_runs() {
  std::vector<nlohmann::json> v;
  for (const auto& r : load("kit_groups_left_out.json")) v.push_back(r);
  return runs_of(v);
}

using Names = std::vector<std::string>;

}  // namespace

TEST(AccuracyKitGroups, WrittenAgainstTheKitCell) {
  const auto runs = left_out_runs();
  const auto rows =
      report::kit_groups_of_files({pair_of("tt_025C_1v80", "kit_groups_written.lib", "kit_groups_kit.lib")}, runs);
  ASSERT_EQ(rows.size(), 3u);
  // c1: its D hold left out; a GATE pulse width the kit's cell lacks; not the arc left out at ss_100C_1v60
  const auto& c1 = rows[0];
  EXPECT_EQ(c1.cell, "c1");
  EXPECT_TRUE(c1.in_library);
  EXPECT_EQ(c1.kit, 4u);
  EXPECT_EQ(c1.written, 4u);
  EXPECT_EQ(c1.kit_written, 3u);
  EXPECT_EQ(c1.kit_left_out, Names{"D/GATE/hold_falling"});
  EXPECT_TRUE(c1.kit_in_part.empty());
  EXPECT_TRUE(c1.kit_neither.empty());
  EXPECT_EQ(c1.not_in_kit, Names{"GATE/GATE/min_pulse_width"});
  EXPECT_EQ(c1.left_out, Names{"D/GATE/hold_falling"});
  EXPECT_EQ(c1.kit_library, "kit_groups_kit.lib");
  // c2: kit groups without a when against written groups and arcs left out with whens
  const auto& c2 = rows[1];
  EXPECT_EQ(c2.cell, "c2");
  EXPECT_EQ(c2.kit, 5u);
  EXPECT_EQ(c2.written, 3u);
  EXPECT_EQ(c2.kit_written, 2u);
  EXPECT_EQ(c2.kit_in_part, Names{"SCE/CLK/setup_rising (left out: SCE/CLK/setup_rising/!D&SCD)"});
  EXPECT_EQ(c2.kit_left_out, Names{"D/CLK/hold_rising"});
  EXPECT_EQ(c2.kit_neither, Names{"CLK/CLK/min_pulse_width"});
  EXPECT_TRUE(c2.not_in_kit.empty());
  EXPECT_EQ(c2.left_out, (Names{"D/CLK/hold_rising/!SCE", "SCE/CLK/setup_rising/!D&SCD"}));
  // c3: not written, an arc left out
  const auto& c3 = rows[2];
  EXPECT_EQ(c3.cell, "c3");
  EXPECT_FALSE(c3.in_library);
  EXPECT_EQ(c3.kit, 2u);
  EXPECT_EQ(c3.written, 0u);
  EXPECT_EQ(c3.kit_written, 0u);
  EXPECT_EQ(c3.kit_left_out, Names{"D/CLK/setup_rising"});
  EXPECT_EQ(c3.kit_neither, Names{"Q/CLK/rising_edge"});

  const std::string md = report::accuracy_markdown_parsed(runs, "a.png", rows);
  const std::string kit = section(md, "## Arcs written against the kit's groups");
  EXPECT_NE(kit.find("| tt_025C_1v80 | c1 | 4 | 4 | 3 | 0 | 1 | 0 | 1 | D/GATE/hold_falling |"), std::string::npos)
      << md;
  EXPECT_NE(kit.find("| tt_025C_1v80 | c2 | 5 | 3 | 2 | 1 | 1 | 1 | 0 | D/CLK/hold_rising/!SCE, "
                     "SCE/CLK/setup_rising/!D&SCD |"),
            std::string::npos)
      << md;
  EXPECT_NE(kit.find("| tt_025C_1v80 | c3 | 2 | not in the library | 0 | 0 | 1 | 1 | 0 | D/CLK/setup_rising |"),
            std::string::npos)
      << md;
  EXPECT_NE(kit.find("- tt_025C_1v80 c2, kit's groups neither written nor left out: CLK/CLK/min_pulse_width\n"),
            std::string::npos)
      << md;
  EXPECT_NE(kit.find("- tt_025C_1v80 c1, written groups the kit lacks: GATE/GATE/min_pulse_width\n"),
            std::string::npos)
      << md;
  EXPECT_NE(kit.find("against the kit's kit_groups_kit.lib"), std::string::npos) << md;
}

TEST(AccuracyKitGroups, AnArcLeftOutAtAnotherCornerCountsThere) {
  const auto rows =
      report::kit_groups_of_files({pair_of("ss_100C_1v60", "kit_groups_written.lib", "kit_groups_kit.lib")},
                                  left_out_runs());
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].left_out, Names{"Q/D/combinational"});
  EXPECT_TRUE(rows[1].left_out.empty());
}

TEST(AccuracyKitGroups, AnArcWrittenAndLeftOutIsNamed) {
  auto js = load("kit_groups_left_out.json");
  js[0]["left_out"].push_back(
      {{"cell", "c1"}, {"arc", "Q/D/combinational"}, {"worst", 0.003}, {"reason", "misses a held-out point"}});
  const auto runs = runs_of({js[0]});
  const auto rows =
      report::kit_groups_of_files({pair_of("tt_025C_1v80", "kit_groups_written.lib", "kit_groups_kit.lib")}, runs);
  ASSERT_EQ(rows.size(), 3u);
  EXPECT_EQ(rows[0].written_and_left_out, Names{"Q/D/combinational"});
  EXPECT_EQ(rows[0].kit_written, 3u);
  EXPECT_TRUE(rows[1].written_and_left_out.empty());
  const std::string md = report::accuracy_markdown_parsed(runs, "a.png", rows);
  EXPECT_NE(md.find("- tt_025C_1v80 c1, arcs written and left out as well: Q/D/combinational\n"), std::string::npos)
      << md;
}

TEST(AccuracyKitGroups, MissingOrGarbledInputsFail) {
  const auto runs = left_out_runs();
  std::string m = thrown([&] {
    report::kit_groups_of_files({pair_of("tt_025C_1v80", "kit_groups_written.lib", "absent_kit.lib")}, runs);
  });
  EXPECT_NE(m.find("the kit's library for tt_025C_1v80 " + case_path("absent_kit.lib") + " cannot be read"),
            std::string::npos)
      << m;
  m = thrown([&] {
    report::kit_groups_of_files({pair_of("tt_025C_1v80", "absent_written.lib", "kit_groups_kit.lib")}, runs);
  });
  EXPECT_NE(m.find("the written library " + case_path("absent_written.lib") + " cannot be read"), std::string::npos)
      << m;
  // a written cell the kit's library lacks
  m = thrown([&] {
    report::kit_groups_of_files(
        {{"tt_025C_1v80", case_path("kit_groups_written.lib"), std::string(DECOR_SOURCE_DIR) + "/tests/cases/structure/kit.lib"}},
        {});
  });
  EXPECT_NE(m.find("has no cell c2"), std::string::npos) << m;
  // one corner twice
  m = thrown([&] {
    report::kit_groups_of_files({pair_of("tt_025C_1v80", "kit_groups_written.lib", "kit_groups_kit.lib"),
                                 pair_of("tt_025C_1v80", "kit_groups_written.lib", "kit_groups_kit.lib")},
                                runs);
  });
  EXPECT_NE(m.find("two written libraries"), std::string::npos) << m;
  // an arc left out that is not PIN/RELATED/TYPE[/WHEN]
  for (const char* arc : {"D/GATE", "D//hold_falling", "D/GATE/hold_falling/SCE/x"}) {
    auto bad = load("kit_groups_left_out.json");
    bad[0]["left_out"][0]["arc"] = arc;
    const auto r = report::parse_accuracy_run(bad[0], "in");
    m = thrown([&] { report::kit_groups_of_files({pair_of("tt_025C_1v80", "kit_groups_written.lib", "kit_groups_kit.lib")}, {r}); });
    EXPECT_NE(m.find("is not PIN/RELATED/TYPE[/WHEN]"), std::string::npos) << arc << ": " << m;
  }
}

// decor accuracy: the kit's library of the corner's index corner, found under $PDK_ROOT

TEST(AccuracyCommand, KitLibraryOfTheIndexCorner) {
  decor_test::Folder f("decor-accuracy-command");
  const std::string inputs = case_path("char_stages.json") + " " + case_path("verify_tt_085C_1v50.json");
  const std::string out = " --corners " + case_path("corners.toml") + " --md " + (f.path() / "a.md").string() +
                          " --png " + (f.path() / "a.png").string();
  const std::string lib = " --lib lib/tt_085C_1v50/sky130_fd_sc_hd__dlxtp_1.lib";
  auto r = decor_test::run_decor("accuracy " + inputs + lib + out, f.path(), "ok");
  ASSERT_EQ(r.status, 0) << r.out << r.err;
  const std::string md = read(f.path() / "a.md");
  EXPECT_NE(md.find("- tt_085C_1v50: lib/tt_085C_1v50/sky130_fd_sc_hd__dlxtp_1.lib against the kit's "
                    "sky130_fd_sc_hd__tt_025C_1v80.lib\n"),
            std::string::npos)
      << md;
  EXPECT_NE(md.find("| tt_085C_1v50 | sky130_fd_sc_hd__dlxtp_1 | "), std::string::npos) << md;

  // no library for a corner of the runs, a library that is not there
  r = decor_test::run_decor("accuracy " + inputs + out, f.path(), "nolib");
  EXPECT_EQ(r.status, 1);
  EXPECT_NE(r.err.find("corner tt_085C_1v50 has runs but no written library (--lib)"), std::string::npos) << r.err;
  r = decor_test::run_decor("accuracy " + inputs + " --lib build/lib/absent.lib" + out, f.path(), "absent");
  EXPECT_EQ(r.status, 1);
  EXPECT_NE(r.err.find("the written library build/lib/absent.lib cannot be read"), std::string::npos) << r.err;

  // a kit root without the index corner's library
  const fs::path root = f.path() / "empty-root";
  fs::create_directories(root);
  const std::string old = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "";
  ::setenv("PDK_ROOT", root.c_str(), 1);
  r = decor_test::run_decor("accuracy " + inputs + lib + out, f.path(), "nokit");
  ::setenv("PDK_ROOT", old.c_str(), 1);
  EXPECT_EQ(r.status, 1);
  EXPECT_NE(r.err.find("the kit's library for tt_085C_1v50 " + root.string() +
                       "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib cannot be read"),
            std::string::npos)
      << r.err;
}

}  // namespace test_report_accuracy
