// Stamps: the writer hash, the stamp line of a sample and of a merge, decor record and decor stamps.
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include <nlohmann/json.hpp>

#include "app/record.h"
#include "app/stamp.h"
#include "decor_run.h"
#include "resultdb/resultdb.h"
#include "resultdb/srchash.h"

namespace test_app_stamps {

namespace fs = std::filesystem;
using decor::app::Stamp;
using decor_test::Folder;
using decor_test::Outcome;
using decor_test::read;
using decor_test::run_decor;

namespace {

const Stamp kOther{"0123456789abcdef0123456789abcdef", "fedcba9876543210fedcba9876543210"};

std::string src(const std::string& rel) { return std::string(DECOR_SOURCE_DIR) + "/" + rel; }

void write(const fs::path& p, const std::string& text) {
  fs::create_directories(p.parent_path());
  std::ofstream(p, std::ios::binary) << text;
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> out;
  std::istringstream ss(text);
  for (std::string l; std::getline(ss, l);) out.push_back(l);
  return out;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const auto at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

// the case sample with `stamp` as its header comment's stamp lines (none for an empty list)
std::string sample_text(const std::vector<std::string>& stamp) {
  std::string block;
  for (const auto& l : stamp) block += "     * " + l + "\n";
  return replaced(read(src("tests/cases/stamps/sample.lib")), "{STAMP}\n", block);
}

std::vector<std::string> keyed_folders() {
  std::vector<std::string> out;
  std::stringstream ss(DECOR_KEYED_FOLDER_LIST);
  for (std::string f; std::getline(ss, f, ',');) out.push_back(f);
  return out;
}

std::string read_first_line(const std::string& path) {
  std::ifstream in(path);
  std::string line;
  std::getline(in, line);
  return line;
}

// the verdict line signoff prints for a case report
std::string verdict_of(const std::string& report_case) {
  return report_case == "report_open.json" ? "SIGNOFF OPEN decor-release (not signed off): 1 passed; open: arcs"
                                           : "SIGNOFF PASS decor-release: 2 passed; not applicable: goals";
}

// a release: one stamped library under root, report.json from `report_case` naming it as its input
// with its sha256, and decor record's run on it
struct Release {
  explicit Release(const std::string& name) : dir(name) {}
  Folder dir;
  fs::path root() const { return dir.path() / "root"; }
  fs::path report() const { return dir.path() / "report.json"; }
  fs::path record() const { return dir.path() / "release-signoff.md"; }
  fs::path lib() const { return root() / "build/lib/tt_025C_1v80.lib"; }
  fs::path printed() const { return dir.path() / "signoff.out"; }
  nlohmann::ordered_json json;

  void make(const std::string& report_case, const std::vector<std::string>& lib_stamp) {
    write(lib(), sample_text(lib_stamp));
    std::ifstream in(src("tests/cases/stamps/" + report_case));
    json = nlohmann::ordered_json::parse(in);
    json["inputs"] = {{"build/lib/tt_025C_1v80.lib", decor::app::sha256_file(lib().string())}};
    save();
    write(printed(), "Lines before the verdict.\n" + verdict_of(report_case) + "\n\n");
  }
  void save() const { write(report(), json.dump(1) + "\n"); }
  Outcome run() const {
    return run_decor("record '" + report().string() + "' --printed '" + printed().string() + "' --root '" +
                         root().string() + "' -o '" + record().string() + "'",
                     dir.path(), "record");
  }
};

std::vector<std::string> faults(const std::string& record) {
  return decor::app::record_faults(record, "decor-release", decor::app::tree_stamp());
}

bool any_holds(const std::vector<std::string>& lines, const std::string& what) {
  for (const auto& l : lines)
    if (l.find(what) != std::string::npos) return true;
  return false;
}

std::string joined(const std::vector<std::string>& lines) {
  std::string s;
  for (const auto& l : lines) s += l + "\n";
  return s;
}

}  // namespace

// ---- the writer hash

TEST(WriterHash, IsTheHashOfSrcLibertyAndTheKeyedHashIsTheKeyedFolders) {
  const auto tree = decor::app::tree_stamp();
  EXPECT_EQ(tree.writer, decor::resultdb::hash_sources(DECOR_SOURCE_DIR, {"src/liberty"}));
  EXPECT_EQ(tree.source, decor::resultdb::hash_sources(DECOR_SOURCE_DIR, keyed_folders()));
  EXPECT_EQ(tree.source, decor::resultdb::built_code_hash());
  EXPECT_NE(tree.source, tree.writer);
}

TEST(WriterHash, AWriterChangeMovesTheWriterHashAloneAndAKeyedChangeTheKeyedHashAlone) {
  Folder d("decor_test_writer_hash");
  for (const auto& f : keyed_folders()) {
    fs::create_directories((d.path() / f).parent_path());
    fs::copy(src(f), d.path() / f, fs::copy_options::recursive);
  }
  fs::copy(src("src/liberty"), d.path() / "src/liberty", fs::copy_options::recursive);
  const std::string root = d.path().string();
  auto writer = [&] { return decor::resultdb::hash_sources(root, {"src/liberty"}); };
  auto keyed = [&] { return decor::resultdb::hash_sources(root, keyed_folders()); };
  const std::string w0 = writer(), k0 = keyed();
  EXPECT_EQ(w0, decor::app::tree_stamp().writer);
  EXPECT_EQ(k0, decor::app::tree_stamp().source);

  std::ofstream(d.path() / "src/liberty/writer.cpp", std::ios::app) << "// one more line\n";
  const std::string w1 = writer();
  EXPECT_NE(w1, w0);
  EXPECT_EQ(keyed(), k0);
  write(d.path() / "src/liberty/extra.h", "#pragma once\n");
  EXPECT_NE(writer(), w1);
  EXPECT_EQ(keyed(), k0);

  const std::string w2 = writer();
  std::ofstream(d.path() / "src/kit/liberty.cpp", std::ios::app) << "// one more line\n";
  EXPECT_NE(keyed(), k0);
  EXPECT_EQ(writer(), w2);
}

// ---- the stamp line

TEST(StampLine, ReadsBackAndAnythingElseIsGarbled) {
  const Stamp s = decor::app::tree_stamp();
  const std::string line = decor::app::stamp_line(s);
  EXPECT_TRUE(std::regex_match(line, std::regex("Stamp: source [0-9a-f]{32}, writer [0-9a-f]{32}\\.")));
  ASSERT_TRUE(decor::app::parse_stamp_line(line));
  EXPECT_EQ(*decor::app::parse_stamp_line(line), s);
  EXPECT_TRUE(decor::app::parse_stamp_line("  " + line));  // as a merge indents it
  const std::string a(31, 'a'), b(32, 'b'), c(33, 'c');
  for (const std::string& bad :
       {"Stamp: source " + a + ", writer " + b + ".", "Stamp: source " + b + ", writer " + c + ".",
        "Stamp: source " + b + ", writer " + b, "Stamp: source " + b + " writer " + b + ".",
        "Stamp: source " + std::string(32, 'B') + ", writer " + b + ".", "Stamp: writer " + b + ", source " + b + ".",
        "Stamp: source " + b + ", writer " + b + ". ", std::string("Stamp:")})
    EXPECT_FALSE(decor::app::parse_stamp_line(bad)) << bad;
}

TEST(StampLine, SurvivesTheMergeOfTwoCellsOnceOrOncePerCell) {
  Folder d("decor_test_stamp_merge");
  const std::string tree = decor::app::stamp_line(decor::app::tree_stamp());
  const std::string other = decor::app::stamp_line(kOther);
  // two committed samples of one corner with the stamp line where decor char writes it, after the run
  auto stamped = [&](const std::string& cell, const std::string& line) {
    const fs::path p = d.path() / (cell + "." + std::to_string(line == tree) + ".lib");
    std::string text = read(src("lib/tt_025C_1v80/" + cell + ".lib"));
    // the sample's own stamp line out first
    for (auto at = text.find("     * Stamp: "); at != std::string::npos; at = text.find("     * Stamp: "))
      text.erase(at, text.find('\n', at) + 1 - at);
    const auto run = text.find("     * Run ");
    EXPECT_NE(run, std::string::npos) << cell;
    text.insert(text.find('\n', run) + 1, "     * " + line + "\n");
    write(p, text);
    return p.string();
  };
  auto merged = [&](const std::string& a, const std::string& b, const std::string& tag) {
    const fs::path out = d.path() / (tag + ".lib");
    const Outcome r = run_decor("lib --corner tt_025C_1v80 -o '" + out.string() + "' '" + a + "' '" + b + "'", d.path(), tag);
    EXPECT_EQ(r.status, 0) << r.err;
    return decor::app::liberty_stamp_lines(out.string());
  };
  const std::string latch = "sky130_fd_sc_hd__dlxtp_1", gate = "sky130_fd_sc_hd__dlclkp_1";
  EXPECT_EQ(decor::app::liberty_stamp_lines(stamped(latch, tree)), std::vector<std::string>{tree});
  EXPECT_EQ(merged(stamped(latch, tree), stamped(gate, tree), "same"), std::vector<std::string>{tree});
  EXPECT_EQ(merged(stamped(latch, tree), stamped(gate, other), "differ"), (std::vector<std::string>{tree, other}));
  EXPECT_EQ(merged(stamped(latch, other), stamped(gate, tree), "differ2"), (std::vector<std::string>{other, tree}));
}

// ---- samples

TEST(SampleStamps, TheTreesStampPassesAndEveryOtherSampleFails) {
  Folder d("decor_test_sample_stamps");
  const Stamp tree = decor::app::tree_stamp();
  const std::string own = decor::app::stamp_line(tree);
  struct Case {
    std::string name;
    std::vector<std::string> stamp;
    std::string fault;
  };
  const std::vector<Case> cases = {
      {"own", {own}, ""},
      {"other", {decor::app::stamp_line(kOther)}, "stamp source " + kOther.source + ", writer " + kOther.writer + " is not the tree's"},
      {"other_writer", {decor::app::stamp_line({tree.source, kOther.writer})}, "is not the tree's"},
      {"other_source", {decor::app::stamp_line({kOther.source, tree.writer})}, "is not the tree's"},
      {"none", {}, "no stamp line in the header comment"},
      {"two", {own, own}, "2 stamp lines in the header comment, not one"},
      {"garbled", {"Stamp: source " + tree.source.substr(1) + ", writer " + tree.writer + "."}, "garbled stamp line"},
      {"lower", {"stamp: source " + tree.source + ", writer " + tree.writer + "."}, "no stamp line"},
  };
  for (const auto& c : cases) {
    const fs::path p = d.path() / (c.name + ".lib");
    write(p, sample_text(c.stamp));
    const auto f = decor::app::sample_faults(p.string(), tree);
    if (c.fault.empty()) {
      EXPECT_TRUE(f.empty()) << c.name << ": " << joined(f);
      continue;
    }
    ASSERT_EQ(f.size(), 1u) << c.name << ": " << joined(f);
    EXPECT_EQ(f[0].rfind(p.string() + ": ", 0), 0u) << f[0];
    EXPECT_NE(f[0].find(c.fault), std::string::npos) << f[0];
    EXPECT_NE(f[0].find("; remake: make, then make samples"), std::string::npos) << f[0];
  }
  const auto none = decor::app::sample_faults(src("tests/cases/stamps/no_comment.lib"), tree);
  ASSERT_EQ(none.size(), 1u);
  EXPECT_NE(none[0].find("no stamp line"), std::string::npos) << none[0];
  const auto missing = decor::app::sample_faults((d.path() / "no_such.lib").string(), tree);
  ASSERT_EQ(missing.size(), 1u);
  EXPECT_NE(missing[0].find("cannot read"), std::string::npos) << missing[0];
}

// ---- decor record

TEST(Record, TheFixtureGivesTheVerdictLineSignoffPrintedAndEachCheck) {
  std::ifstream in(src("tests/fixtures/signoff/report.json"));
  const auto report = nlohmann::ordered_json::parse(in);
  const std::string text = decor::app::record_markdown(
      report, "build/signoff/decor/report.json", read_first_line(src("tests/fixtures/signoff/signoff.out")), kOther,
      "2026-12-21T12:32:10Z");
  const std::vector<std::string> want = {
      "# Release sign-off record",
      "",
      "Generated by `decor record` (`make release-record`) from signoff's report.json of the run below;",
      "not edited by hand. `make stamps` fails unless it holds the tree's stamp and PASS or OPEN.",
      "",
      "Stamp: source 0123456789abcdef0123456789abcdef, writer fedcba9876543210fedcba9876543210.",
      "",
      "Run: decor, signoff 1.6c, without --release; build/signoff/decor/report.json written 2026-12-21T12:32:10Z.",
      "",
      "Inputs: 4 files unchanged since the run, 4 of them Liberty with this stamp.",
      "",
      "Verdict: SIGNOFF FAIL decor (not signed off): 2 passed; failed: rebuilt; not applicable: goals; not run: "
      "logic, arcs, reference, spec, faults",
      "",
      "| check | result | items | passed | missed | pending |",
      "|---|---|---|---|---|---|",
      "| lock | pass | 2 | 2 | 0 | 0 |",
      "| liberty | pass | 4 | 4 | 0 | 0 |",
      "| rebuilt | error | 1 | 0 | 1 | 0 |",
      "| goals | n/a | 0 | 0 | 0 | 0 |",
  };
  EXPECT_EQ(lines_of(text), want) << text;
}

TEST(Record, OpenAndPassVerdictLinesAndPendingCounts) {
  const std::vector<std::tuple<std::string, std::string, std::string>> cases = {
      {"report_pass.json", "Verdict: SIGNOFF PASS decor-release: 2 passed; not applicable: goals",
       "| liberty | pass | 2 | 2 | 0 | 0 |"},
      {"report_open.json", "Verdict: SIGNOFF OPEN decor-release (not signed off): 1 passed; open: arcs",
       "| arcs | open | 2 | 1 | 1 | 1 |"}};
  for (const auto& [name, verdict, row] : cases) {
    std::ifstream in(src("tests/cases/stamps/" + name));
    const auto text = decor::app::record_markdown(nlohmann::ordered_json::parse(in), "report.json",
                                                  verdict.substr(std::string("Verdict: ").size()), kOther, "t");
    const auto lines = lines_of(text);
    EXPECT_NE(std::find(lines.begin(), lines.end(), verdict), lines.end()) << text;
    EXPECT_NE(std::find(lines.begin(), lines.end(), row), lines.end()) << text;
  }
}

TEST(Record, AGarbledReportFailsNamingWhat) {
  std::ifstream in(src("tests/cases/stamps/report_pass.json"));
  const auto good = nlohmann::ordered_json::parse(in);
  struct Case {
    std::string what;
    nlohmann::ordered_json report;
  };
  std::vector<Case> cases;
  auto with = [&](const std::string& what, auto change) {
    auto r = good;
    change(r);
    cases.push_back({what, r});
  };
  with("no verdict", [](auto& r) { r.erase("verdict"); });
  with("no name", [](auto& r) { r.erase("name"); });
  with("no checks", [](auto& r) { r.erase("checks"); });
  with("no inputs", [](auto& r) { r.erase("inputs"); });
  with("release is a string", [](auto& r) { r["release"] = "no"; });
  with("checks.lock.status \"passed\" is unknown", [](auto& r) { r["checks"]["lock"]["status"] = "passed"; });
  with("no checks.liberty.items[].status", [](auto& r) { r["checks"]["liberty"]["items"][0].erase("status"); });
  with("verdict \"ERROR\" is unknown", [](auto& r) { r["verdict"] = "ERROR"; });
  with("checks is empty", [](auto& r) { r["checks"] = nlohmann::ordered_json::object(); });
  // the printed verdict line must name report.json's verdict and configuration
  with("is not report.json's verdict (SIGNOFF FAIL decor-release)", [](auto& r) { r["verdict"] = "FAIL"; });
  with("is not report.json's verdict (SIGNOFF PASS decor)", [](auto& r) { r["name"] = "decor"; });
  with("is no sha256", [](auto& r) { r["inputs"]["build/lib/tt_025C_1v80.lib"] = std::string(63, '0'); });
  with("not an object", [](auto& r) { r = nlohmann::ordered_json::array(); });
  for (const auto& c : cases) {
    try {
      decor::app::record_markdown(c.report, "report.json", verdict_of("report_pass.json"), kOther, "t");
      ADD_FAILURE() << c.what << ": no error";
    } catch (const std::runtime_error& e) {
      EXPECT_NE(std::string(e.what()).find(c.what), std::string::npos) << c.what << ": " << e.what();
    }
  }
}

TEST(Record, WritesFromAReportWhoseInputsCarryTheTreesStampAndAreUnchanged) {
  Release rel("decor_test_record_writes");
  const std::string own = decor::app::stamp_line(decor::app::tree_stamp());
  rel.make("report_pass.json", {own});
  const Outcome r = rel.run();
  ASSERT_EQ(r.status, 0) << r.err;
  EXPECT_NE(r.out.find("Verdict: SIGNOFF PASS decor-release: 2 passed"), std::string::npos) << r.out;
  const auto lines = lines_of(read(rel.record()));
  EXPECT_NE(std::find(lines.begin(), lines.end(), own), lines.end());
  EXPECT_TRUE(std::regex_match(lines.at(7), std::regex("Run: decor-release, signoff 1\\.6c, without --release; .*report\\.json "
                                                      "written [0-9]{4}-[0-9]{2}-[0-9]{2}T[0-9:]{8}Z\\.")))
      << lines.at(7);
  EXPECT_TRUE(faults(rel.record().string()).empty()) << joined(faults(rel.record().string()));
}

TEST(Record, InputsChangedMissingOrWithoutTheTreesStampWriteNothing) {
  const std::string own = decor::app::stamp_line(decor::app::tree_stamp());
  auto refused = [&](Release& rel, const std::string& what) {
    const Outcome r = rel.run();
    EXPECT_EQ(r.status, 1) << what << ": " << r.out << r.err;
    EXPECT_NE(r.err.find(what), std::string::npos) << r.err;
    EXPECT_NE(r.err.find("is not written"), std::string::npos) << r.err;
    EXPECT_FALSE(fs::exists(rel.record())) << what;
  };
  {
    Release rel("decor_test_record_changed");
    rel.make("report_pass.json", {own});
    std::ofstream(rel.lib(), std::ios::app) << "\n";
    refused(rel, "build/lib/tt_025C_1v80.lib: changed since the run");
  }
  {
    Release rel("decor_test_record_missing");
    rel.make("report_pass.json", {own});
    fs::remove(rel.lib());
    refused(rel, "build/lib/tt_025C_1v80.lib: an input of the run is missing");
  }
  {
    Release rel("decor_test_record_other");
    rel.make("report_pass.json", {decor::app::stamp_line(kOther)});
    refused(rel, "stamp source " + kOther.source + ", writer " + kOther.writer + " is not the tree's");
  }
  {
    Release rel("decor_test_record_unstamped");
    rel.make("report_pass.json", {});
    refused(rel, "a Liberty input of the run has no stamp line");
  }
  {
    Release rel("decor_test_record_no_liberty");
    rel.make("report_pass.json", {own});
    write(rel.root() / "signoff/pending", "# none\n");
    rel.json["inputs"] = {{"signoff/pending", decor::app::sha256_file((rel.root() / "signoff/pending").string())}};
    rel.save();
    refused(rel, "the run read no Liberty file");
  }
}

TEST(Record, AMissingOutputOrAnotherVerdictLineWritesNothing) {
  Release rel("decor_test_record_printed");
  rel.make("report_pass.json", {decor::app::stamp_line(decor::app::tree_stamp())});
  write(rel.printed(), "SIGNOFF FAIL decor-release (not signed off): 1 passed; failed: arcs\n");
  Outcome r = rel.run();
  EXPECT_EQ(r.status, 1);
  EXPECT_NE(r.err.find("is not report.json's verdict (SIGNOFF PASS decor-release)"), std::string::npos) << r.err;
  write(rel.printed(), "");
  r = rel.run();
  EXPECT_EQ(r.status, 1);
  EXPECT_NE(r.err.find("is not report.json's verdict"), std::string::npos) << r.err;
  fs::remove(rel.printed());
  r = rel.run();
  EXPECT_EQ(r.status, 1);
  EXPECT_NE(r.err.find("no output of the sign-off run"), std::string::npos) << r.err;
  EXPECT_FALSE(fs::exists(rel.record()));
}

TEST(Record, AGarbledOrMissingReportJsonFails) {
  Release rel("decor_test_record_garbled");
  rel.make("report_pass.json", {decor::app::stamp_line(decor::app::tree_stamp())});
  write(rel.report(), "{\"name\": \"decor-release\", \"verdict\": \"PASS\"");
  Outcome r = rel.run();
  EXPECT_EQ(r.status, 1);
  EXPECT_NE(r.err.find("is not JSON"), std::string::npos) << r.err;
  rel.json.erase("checks");
  rel.save();
  r = rel.run();
  EXPECT_EQ(r.status, 1);
  EXPECT_NE(r.err.find("report.json: no checks"), std::string::npos) << r.err;
  fs::remove(rel.report());
  r = rel.run();
  EXPECT_EQ(r.status, 1);
  EXPECT_NE(r.err.find("no report"), std::string::npos) << r.err;
  EXPECT_FALSE(fs::exists(rel.record()));
}

// ---- the committed record

TEST(ReleaseRecord, PassAndOpenPassAndEveryOtherRecordFails) {
  Folder d("decor_test_release_record");
  const Stamp tree = decor::app::tree_stamp();
  auto record = [&](const std::string& report_case, const Stamp& stamp) {
    std::ifstream in(src("tests/cases/stamps/" + report_case));
    return decor::app::record_markdown(nlohmann::ordered_json::parse(in), "build/signoff/decor-release/report.json",
                                       verdict_of(report_case), stamp, "2026-12-21T12:32:10Z");
  };
  const std::string pass = record("report_pass.json", tree), open = record("report_open.json", tree);
  auto faults_of = [&](const std::string& name, const std::string& text) {
    const fs::path p = d.path() / (name + ".md");
    write(p, text);
    return faults(p.string());
  };
  EXPECT_TRUE(faults_of("pass", pass).empty()) << joined(faults_of("pass", pass));
  EXPECT_TRUE(faults_of("open", open).empty()) << joined(faults_of("open", open));

  const std::string stamp = decor::app::stamp_line(tree);
  const std::string verdict = "Verdict: SIGNOFF PASS decor-release: 2 passed; not applicable: goals";
  const std::string row = "| liberty | pass | 2 | 2 | 0 | 0 |";
  const std::vector<std::pair<std::string, std::string>> cases = {
      {record("report_pass.json", kOther), "stamp source " + kOther.source + ", writer " + kOther.writer + " is not the tree's"},
      {record("report_pass.json", {tree.source, kOther.writer}), "is not the tree's"},
      {replaced(pass, stamp + "\n", ""), "garbled record: no stamp line"},
      {replaced(pass, stamp + "\n", stamp + "\n" + stamp + "\n"), "garbled record: 2 stamp lines"},
      {replaced(pass, stamp, stamp.substr(0, stamp.size() - 1)), "garbled record: garbled stamp line 6"},
      {replaced(pass, verdict + "\n", ""), "garbled record: no verdict line"},
      {replaced(pass, "Run: ", "Run:  "), "garbled record: line 8 is not one that decor record writes"},
      {replaced(pass, "Inputs: 1 files", "Inputs: 1 file"), "garbled record: line 10 is not one that decor record writes"},
      {replaced(pass, row, "| liberty | pass | 2 | 2 | 1 | 0 |"), "does not add up"},
      {replaced(pass, "| check |", "| checks |"), "garbled record: line 14 is not one"},
      {pass + "Signed off by hand.\n", "garbled record: line 19 is not one that decor record writes"},
      {replaced(pass, "Run: decor-release,", "Run: decor,"), "garbled record: the run line names decor, the verdict line decor-release"},
      {replaced(replaced(pass, "Run: decor-release,", "Run: decor,"), "PASS decor-release:", "PASS decor:"), "records a run of decor, not of decor-release"},
      {replaced(replaced(pass, verdict, "Verdict: SIGNOFF FAIL decor-release (not signed off): 1 passed; failed: liberty"), row,
                "| liberty | fail | 2 | 1 | 1 | 0 |"),
       "verdict SIGNOFF FAIL is not SIGNOFF PASS or SIGNOFF OPEN"},
      {replaced(pass, verdict, "Verdict: SIGNOFF PARTIAL decor-release (not signed off): 2 passed; not run: arcs"),
       "verdict SIGNOFF PARTIAL is not SIGNOFF PASS or SIGNOFF OPEN"},
      {replaced(pass, "# Release sign-off record\n", ""), "garbled record: no title line"},
      {"", "garbled record: no stamp line"},
  };
  for (std::size_t i = 0; i < cases.size(); ++i) {
    const auto f = faults_of("case" + std::to_string(i), cases[i].first);
    EXPECT_TRUE(any_holds(f, cases[i].second)) << "case " << i << " wants " << cases[i].second << ":\n" << joined(f);
    for (const auto& l : f)
      EXPECT_NE(l.find("; remake: make release-signoff (signoff run signoff/decor-release.toml), then make release-record"),
                std::string::npos)
          << l;
  }
  const auto missing = faults((d.path() / "no_such.md").string());
  ASSERT_EQ(missing.size(), 1u);
  EXPECT_NE(missing[0].find("no record"), std::string::npos) << missing[0];
}

// ---- decor stamps

TEST(Stamps, TheCommandPassesTheTreesStampAndFailsOneLineAFault) {
  Release rel("decor_test_stamps_command");
  const std::string own = decor::app::stamp_line(decor::app::tree_stamp());
  rel.make("report_open.json", {own});
  ASSERT_EQ(rel.run().status, 0);
  const fs::path good = rel.dir.path() / "lib/tt_025C_1v80/good.lib", bad = rel.dir.path() / "lib/tt_025C_1v80/bad.lib";
  write(good, sample_text({own}));
  write(bad, sample_text({decor::app::stamp_line(kOther)}));
  auto stamps = [&](const std::string& args) {
    return run_decor("stamps --record '" + rel.record().string() + "' " + args, rel.dir.path(), "stamps");
  };
  Outcome r = stamps("'" + good.string() + "'");
  EXPECT_EQ(r.status, 0) << r.out << r.err;
  EXPECT_EQ(lines_of(r.out).size(), 1u) << r.out;
  EXPECT_NE(r.out.find("stamps: 0 fault(s) in 1 sample(s)"), std::string::npos) << r.out;

  r = stamps("'" + good.string() + "' '" + bad.string() + "'");
  EXPECT_EQ(r.status, 1);
  ASSERT_EQ(lines_of(r.out).size(), 2u) << r.out;
  EXPECT_EQ(lines_of(r.out)[0].rfind(bad.string() + ": stamp source " + kOther.source, 0), 0u) << r.out;
  EXPECT_NE(r.out.find("stamps: 1 fault(s) in 2 sample(s)"), std::string::npos) << r.out;

  fs::remove(rel.record());
  r = stamps("'" + good.string() + "'");
  EXPECT_EQ(r.status, 1);
  EXPECT_NE(r.out.find(rel.record().string() + ": no record"), std::string::npos) << r.out;

  r = stamps("");
  EXPECT_EQ(r.status, 1);
  EXPECT_NE(r.out.find("stamps: no committed sample given"), std::string::npos) << r.out;
}

TEST(Stamps, TheStampCommandPrintsTheTreesStampLine) {
  Folder d("decor_test_stamp_command");
  const Outcome r = run_decor("stamp", d.path());
  EXPECT_EQ(r.status, 0) << r.err;
  EXPECT_EQ(r.out, decor::app::stamp_line(decor::app::tree_stamp()) + "\n");
}

}  // namespace test_app_stamps
