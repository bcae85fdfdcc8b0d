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
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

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

// the text-histogram rows of `cls` in the first fenced block after `heading`: label -> (count, bar)
std::map<std::string, std::pair<int, std::string>> histogram(const std::string& md, const std::string& heading,
                                                             const std::string& cls) {
  std::map<std::string, std::pair<int, std::string>> rows;
  const auto lines = lines_of(md);
  std::size_t i = 0;
  while (i < lines.size() && lines[i] != "## Histograms of |error|") ++i;
  while (i < lines.size() && lines[i] != heading) ++i;
  while (i < lines.size() && lines[i].rfind(cls + ":", 0) != 0) ++i;
  for (++i; i < lines.size() && lines[i].rfind("  [", 0) == 0; ++i) {
    std::istringstream in(lines[i]);
    std::string label, bar;
    int count = -1;
    in >> label >> count >> bar;
    rows[label] = {count, bar};
  }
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
  EXPECT_NE(md.find("| delay | 1 | 3 | 3.00 | 2.00 | 1 |"), std::string::npos) << md;
  EXPECT_NE(md.find("| slew | 2 | 6 | 30.00 | 6.50 | 1 |"), std::string::npos) << md;
  EXPECT_NE(md.find("| setup | 0 | 0 | - | - | 0 |"), std::string::npos) << md;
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
  EXPECT_NE(md.find("| min_pulse_width | 2 | 2 | 8.10 | 8.00 | 1 |"), std::string::npos) << md;
}

// the whole markdown

TEST(AccuracyMarkdown, SectionsInOrderAndRunsNamed) {
  const std::string md =
      report::accuracy_markdown({load("tt_025C_1v80.json"), load("ss_100C_1v60.json")}, "accuracy.png");
  const std::vector<std::string> order = {
      "# Accuracy of the written tables at unseen points",
      "- tt_025C_1v80, verify: run 2026-12-20T22:01:52Z-b4465ceaa85a-2cores, library build/lib/tt_025C_1v80.lib",
      "- ss_100C_1v60, verify: run 2026-12-20T22:01:52Z-b4465ceaa85a-2cores, library build/lib/ss_100C_1v60.lib",
      "](accuracy.png)",
      "## Summary",
      "### tt_025C_1v80, verify",
      "| class | tables | points | worst \\|error\\| (ps) | median \\|error\\| (ps) | tables over their bound |",
      "### ss_100C_1v60, verify",
      "## Histograms of |error|",
      "```text",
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
                       Bad{"no_left_out.json", "left_out is missing"}}) {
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
                      {"bound", {{"pct", 0}, {"abs_ns", 0.008}}}, {"grid", {3, 3}}, {"pass", true}};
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
  EXPECT_NE(md.find("Points checked against the bound only (within it, no error figure; not in the counts "
                    "above): setup 1."),
            std::string::npos)
      << md;
}

TEST(AccuracyChecked, AllPointsCheckedStillCountsTheTable) {
  auto run = checked_run(checked_point());
  run["tables"][0]["points"].erase(0);
  run["tables"][0]["worst"] = 0.0;
  const std::string md = report::accuracy_markdown({run}, "a.png");
  EXPECT_NE(md.find("| setup | 1 | 0 | - | - | 0 |"), std::string::npos) << md;
  EXPECT_NE(md.find("setup: 1 table, every point checked against the bound only (1)"), std::string::npos) << md;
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

}  // namespace test_report_accuracy
