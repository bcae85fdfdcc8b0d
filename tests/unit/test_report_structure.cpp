// timing-group structure: written cells against the kit's
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "kit/liberty.h"
#include "report/structure.h"

namespace test_report_structure {

using namespace decor;

namespace {

kit::Group kit_lib() {
  return kit::parse_liberty_file(std::string(DECOR_SOURCE_DIR) + "/tests/cases/structure/kit.lib");
}

// kit-like library with the text `drop` removed
kit::Group written_without(const std::string& drop) {
  std::ifstream in(std::string(DECOR_SOURCE_DIR) + "/tests/cases/structure/kit.lib");
  std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  if (!drop.empty()) {
    auto at = text.find(drop);
    EXPECT_NE(at, std::string::npos) << drop;
    text.erase(at, drop.size());
  }
  return kit::parse_liberty_text(text, "written.lib");
}

int failures(const std::vector<report::StructureFinding>& f) {
  int n = 0;
  for (const auto& x : f) n += x.fails;
  return n;
}

}  // namespace

TEST(Structure, EqualStructurePasses) {
  EXPECT_EQ(failures(report::compare_structure(written_without(""), kit_lib(), {})), 0);
}

TEST(Structure, MissingTimingGroupFails) {
  const std::string group =
      "      timing () {\n        related_pin : \"GATE\";\n        timing_type : \"setup_falling\";\n"
      "        rise_constraint (\"vio\") { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, 4\"); }\n"
      "        fall_constraint (\"vio\") { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, 4\"); }\n"
      "      }\n";
  auto f = report::compare_structure(written_without(group), kit_lib(), {});
  ASSERT_EQ(failures(f), 1);
  EXPECT_EQ(f[0].key, "notbuilt:structure:c1/D/GATE/setup_falling");
}

TEST(Structure, PendingRowListsTheMissingGroup) {
  const std::string group =
      "      timing () {\n        related_pin : \"GATE\";\n        timing_type : \"setup_falling\";\n"
      "        rise_constraint (\"vio\") { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, 4\"); }\n"
      "        fall_constraint (\"vio\") { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, 4\"); }\n"
      "      }\n";
  auto f = report::compare_structure(written_without(group), kit_lib(),
                                     {"notbuilt:structure:c1/D/GATE/setup_falling"});
  EXPECT_EQ(failures(f), 0);
  ASSERT_EQ(f.size(), 1u);
}

// an arc left out because it missed its accuracy gate, listed for its corner only
TEST(Structure, MissedArcRowOfTheCornerListsTheMissingGroup) {
  const std::string group =
      "      timing () {\n        related_pin : \"GATE\";\n        timing_type : \"setup_falling\";\n"
      "        rise_constraint (\"vio\") { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, 4\"); }\n"
      "        fall_constraint (\"vio\") { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, 4\"); }\n"
      "      }\n";
  const std::set<std::string> pending = {"missed:arc:c1/tt_025C_1v80/D/GATE/setup_falling"};
  EXPECT_EQ(failures(report::compare_structure(written_without(group), kit_lib(), pending, "tt_025C_1v80")), 0);
  // another corner's row does not list it, nor does a row without a corner
  EXPECT_EQ(failures(report::compare_structure(written_without(group), kit_lib(), pending, "ss_125C_1v60")), 1);
  EXPECT_EQ(failures(report::compare_structure(written_without(group), kit_lib(), pending)), 1);
  EXPECT_EQ(failures(report::compare_structure(written_without(group), kit_lib(),
                                               {"missed:arc:c1/tt_025C_1v80/D/GATE/hold_falling"}, "tt_025C_1v80")),
            1);
}

TEST(Structure, MissingTableFails) {
  auto f = report::compare_structure(
      written_without("        cell_fall (\"del\") { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, 4\"); }\n"),
      kit_lib(), {});
  ASSERT_EQ(failures(f), 1);
  EXPECT_EQ(f[0].key, "notbuilt:structure:c1/Q/D/combinational:cell_fall");
}

TEST(Structure, WhenIsPartOfTheGroup) {
  // without its when: another group, and the kit's SCE group missing
  auto f = report::compare_structure(written_without("        when : \"SCE\";\n"), kit_lib(), {});
  EXPECT_EQ(failures(f), 1);
  bool extra_noted = false;
  for (const auto& x : f) extra_noted |= !x.fails && x.text.find("written but the kit") != std::string::npos;
  EXPECT_TRUE(extra_noted);
}

TEST(Structure, CellTheKitLacksFails) {
  auto written = kit::parse_liberty_text("library (w) { cell (\"c9\") { area : 1; } }", "w.lib");
  EXPECT_EQ(failures(report::compare_structure(written, kit_lib(), {})), 1);
}

TEST(Structure, MissingPendingFileFails) {
  EXPECT_THROW(report::pending_keys("tests/cases/structure/no-such-pending"), std::runtime_error);
}

TEST(Structure, PendingKeysSkipCommentsAndBlankLines) {
  const auto path = std::filesystem::temp_directory_path() / "decor_structure_pending";
  {
    std::ofstream out(path);
    out << "# comment\n\n  \nnotbuilt:x   reason words\nother:key reason\n";
  }
  auto keys = report::pending_keys(path.string());
  EXPECT_EQ(keys, (std::set<std::string>{"notbuilt:x", "other:key"}));
  std::filesystem::remove(path);
}

// Flops: the kit's constraint groups carry no when; the written ones split by when.
namespace {

kit::Group kit_flops() {
  return kit::parse_liberty_file(std::string(DECOR_SOURCE_DIR) + "/tests/cases/structure/kit_flops.lib");
}

std::string written_flops_text() {
  std::ifstream in(std::string(DECOR_SOURCE_DIR) + "/tests/cases/structure/written_flops.lib");
  return std::string((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
}

// the written flops with each `from` (which must occur) replaced by its `to`
kit::Group written_flops(const std::vector<std::pair<std::string, std::string>>& edits = {}) {
  std::string text = written_flops_text();
  for (const auto& [from, to] : edits) {
    auto at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos) text.replace(at, from.size(), to);
  }
  return kit::parse_liberty_text(text, "written.lib");
}

// the timing group of the written text whose when is `when`, whole (both constraint tables)
std::string group_with(const std::string& when) {
  const std::string text = written_flops_text();
  const auto w = text.find("when : \"" + when + "\";");
  EXPECT_NE(w, std::string::npos) << when;
  const auto start = text.rfind("      timing () {\n", w);
  const auto end = text.find("      }\n", w) + 8;
  return text.substr(start, end - start);
}

std::vector<report::StructureFinding> failing(const std::vector<report::StructureFinding>& f) {
  std::vector<report::StructureFinding> out;
  for (const auto& x : f)
    if (x.fails) out.push_back(x);
  return out;
}

}  // namespace

TEST(StructureFlops, WhensThatCoverEveryDecidingStatePass) {
  const auto f = report::compare_structure(written_flops(), kit_flops(), {});
  EXPECT_EQ(failures(f), 0);
  // the covering groups are not noted as groups the kit lacks
  for (const auto& x : f) EXPECT_EQ(x.text.find("written but the kit"), std::string::npos) << x.text;
}

TEST(StructureFlops, SceWithOneOfItsTwoStatesFailsNamingTheOther) {
  const auto f = failing(report::compare_structure(written_flops({{group_with("!D&SCD"), ""}}), kit_flops(), {}));
  ASSERT_EQ(f.size(), 1u);
  EXPECT_EQ(f[0].key, "notbuilt:structure:sdf/SCE/CLK/setup_rising");
  EXPECT_EQ(f[0].text,
            "timing group sdf/SCE/CLK/setup_rising: the written groups with whens (\"D&!SCD\") leave !D&SCD&!Q "
            "uncovered, a state in which SCE decides next_state \"(D&!SCE) | (SCD&SCE)\"");
  // the other one alone: its own missing state
  const auto g = failing(report::compare_structure(written_flops({{group_with("D&!SCD"), ""}}), kit_flops(), {}));
  ASSERT_EQ(g.size(), 1u);
  EXPECT_NE(g[0].text.find("(\"!D&SCD\") leave D&!SCD&!Q uncovered"), std::string::npos) << g[0].text;
}

TEST(StructureFlops, DWithSceLowPassesAndWithSceHighFails) {
  EXPECT_EQ(failures(report::compare_structure(written_flops(), kit_flops(), {})), 0);
  const auto f = failing(report::compare_structure(
      written_flops({{"when : \"!SCE\";", "when : \"SCE\";"}}), kit_flops(), {}));
  ASSERT_EQ(f.size(), 1u);
  EXPECT_EQ(f[0].key, "notbuilt:structure:sdf/D/CLK/setup_rising");
  EXPECT_NE(f[0].text.find("(\"SCE\") leave !SCD&!SCE&!Q uncovered"), std::string::npos) << f[0].text;
}

TEST(StructureFlops, EnableWithTheStatesThatChangeQPassesAndWithOneFails) {
  EXPECT_EQ(failures(report::compare_structure(written_flops(), kit_flops(), {})), 0);
  const auto f = failing(report::compare_structure(written_flops({{group_with("!D&Q"), ""}}), kit_flops(), {}));
  ASSERT_EQ(f.size(), 1u);
  EXPECT_EQ(f[0].key, "notbuilt:structure:edf/DE/CLK/hold_rising");
  EXPECT_EQ(f[0].text,
            "timing group edf/DE/CLK/hold_rising: the written groups with whens (\"D&!Q\") leave !D&Q uncovered, "
            "a state in which DE decides next_state \"(D&DE) | (IQ&!DE)\"");
  // Q's level read as IQ: D with Q high (IQ high) is not a state that changes Q
  const auto g = failing(report::compare_structure(
      written_flops({{"when : \"!D&Q\";", "when : \"D&Q\";"}}), kit_flops(), {}));
  ASSERT_EQ(g.size(), 1u);
  EXPECT_NE(g[0].text.find("leave !D&Q uncovered"), std::string::npos) << g[0].text;
}

// an output of function IQ_N reads inverted: D&Q_N is D&!IQ
TEST(StructureFlops, AnIqNOutputsLiteralReadsInverted) {
  const std::string qn =
      "    pin (\"Q_N\") {\n      direction : \"output\";\n      function : \"IQ_N\";\n    }\n  }\n}\n";
  const std::string tail = "    }\n  }\n}\n";
  auto text_end = written_flops_text();
  ASSERT_EQ(text_end.substr(text_end.size() - tail.size()), tail);
  EXPECT_EQ(failures(report::compare_structure(
                written_flops({{"when : \"D&!Q\";", "when : \"D&Q_N\";"}, {"      }\n    }\n  }\n}\n", "      }\n    }\n" + qn}}),
                kit_flops(), {})),
            0);
  const auto f = failing(report::compare_structure(
      written_flops({{"when : \"D&!Q\";", "when : \"D&!Q_N\";"}, {"      }\n    }\n  }\n}\n", "      }\n    }\n" + qn}}),
      kit_flops(), {}));
  ASSERT_EQ(f.size(), 1u);
  EXPECT_NE(f[0].text.find("leave D&!Q uncovered"), std::string::npos) << f[0].text;
  // Q and Q_N at odds over IQ
  const auto g = failing(report::compare_structure(
      written_flops({{"when : \"D&!Q\";", "when : \"D&!Q&!Q_N\";"}, {"      }\n    }\n  }\n}\n", "      }\n    }\n" + qn}}),
      kit_flops(), {}));
  bool odds = false;
  for (const auto& x : g) odds |= x.text.rfind("written.lib:85: when \"D&!Q&!Q_N\" holds outputs that disagree on IQ", 0) == 0;
  EXPECT_TRUE(odds) << (g.empty() ? "no failure" : g[0].text);
}

TEST(StructureFlops, BothOrdersOfTheTwoWrittenGroupsGiveTheSameOutcome) {
  for (const auto& [a, b] : {std::pair<std::string, std::string>{"D&!SCD", "!D&SCD"}, {"D&!Q", "!D&Q"}}) {
    const std::string ga = group_with(a), gb = group_with(b);
    // swapped: b's group first
    EXPECT_EQ(failures(report::compare_structure(written_flops({{ga + gb, gb + ga}}), kit_flops(), {})), 0) << a;
  }
  // one of SCE's groups renamed to a state that changes nothing: the same finding in both orders
  const std::string ga = group_with("D&!SCD"), gb = group_with("!D&SCD");
  std::string gb_dead = gb;
  gb_dead.replace(gb_dead.find("!D&SCD"), 6, "D&SCD");
  const auto first = failing(report::compare_structure(written_flops({{ga + gb, ga + gb_dead}}), kit_flops(), {}));
  const auto second = failing(report::compare_structure(written_flops({{ga + gb, gb_dead + ga}}), kit_flops(), {}));
  ASSERT_EQ(first.size(), 1u);
  ASSERT_EQ(second.size(), 1u);
  EXPECT_NE(first[0].text.find("leave !D&SCD&!Q uncovered"), std::string::npos) << first[0].text;
  EXPECT_EQ(first[0].key, second[0].key);
  EXPECT_NE(second[0].text.find("leave !D&SCD&!Q uncovered"), std::string::npos) << second[0].text;
}

TEST(StructureFlops, AGarbledOrUnknownWhenFailsWithFileAndLine) {
  for (const std::string bad : {"!D&&SCD", "!D|SCD", "!D&NOPIN", "", "!"}) {
    const auto f = failing(
        report::compare_structure(written_flops({{"when : \"!D&SCD\";", "when : \"" + bad + "\";"}}), kit_flops(), {}));
    bool at_line = false;
    for (const auto& x : f) at_line |= x.text.rfind("written.lib:46: when \"" + bad + "\"", 0) == 0;
    EXPECT_TRUE(at_line) << bad << ": " << (f.empty() ? "no failure" : f[0].text);
    // the garbled group covers nothing: SCE's !D&SCD states stay uncovered
    EXPECT_EQ(f.size(), 2u) << bad;
  }
  // a pending row does not excuse a garbled when
  const auto f = failing(report::compare_structure(
      written_flops({{"when : \"!D&SCD\";", "when : \"!D&&SCD\";"}}), kit_flops(),
      {"notbuilt:structure:sdf/SCE/CLK/setup_rising", "notbuilt:structure:sdf/SCE/CLK/setup_rising/!D&&SCD"}));
  ASSERT_EQ(f.size(), 1u);
  EXPECT_EQ(f[0].text.rfind("written.lib:46: ", 0), 0u) << f[0].text;
}

TEST(StructureFlops, AWhenHoldingItsOwnPinOrTheClockFailsWithFileAndLine) {
  for (const std::string bad : {"!D&SCD&SCE", "!D&SCD&CLK"}) {
    const auto f = failing(
        report::compare_structure(written_flops({{"when : \"!D&SCD\";", "when : \"" + bad + "\";"}}), kit_flops(), {}));
    bool at_line = false;
    for (const auto& x : f) at_line |= x.text.rfind("written.lib:46: when \"" + bad + "\" holds ", 0) == 0;
    EXPECT_TRUE(at_line) << bad << ": " << (f.empty() ? "no failure" : f[0].text);
  }
}

TEST(StructureFlops, AKitGroupWithNoWrittenGroupFailsAsToday) {
  const auto f = failing(report::compare_structure(
      written_flops({{group_with("D&!SCD") + group_with("!D&SCD"), ""}}), kit_flops(), {}));
  ASSERT_EQ(f.size(), 1u);
  EXPECT_EQ(f[0].key, "notbuilt:structure:sdf/SCE/CLK/setup_rising");
  EXPECT_EQ(f[0].text, "timing group sdf/SCE/CLK/setup_rising is missing");
}

TEST(StructureFlops, AnUncoveredStateListedInPendingPassesAndSaysWhichRow) {
  const auto edits = std::vector<std::pair<std::string, std::string>>{{group_with("!D&SCD"), ""}};
  const std::string missed = "missed:arc:sdf/tt_025C_1v80/SCE/CLK/setup_rising";
  auto f = report::compare_structure(written_flops(edits), kit_flops(), {missed}, "tt_025C_1v80");
  EXPECT_EQ(failures(f), 0);
  bool said = false;
  for (const auto& x : f) said |= x.text.find("(listed in signoff/pending as " + missed + ")") != std::string::npos;
  EXPECT_TRUE(said);
  // another corner's row does not list it
  EXPECT_EQ(failures(report::compare_structure(written_flops(edits), kit_flops(), {missed}, "ss_125C_1v60")), 1);
  const std::string row = "notbuilt:structure:sdf/SCE/CLK/setup_rising";
  f = report::compare_structure(written_flops(edits), kit_flops(), {row});
  EXPECT_EQ(failures(f), 0);
  said = false;
  for (const auto& x : f) said |= x.text.find("(listed in signoff/pending as " + row + ")") != std::string::npos;
  EXPECT_TRUE(said);
}

TEST(StructureFlops, EachCoveringGroupNeedsEveryTableOfTheKitGroup) {
  std::string g = group_with("!D&SCD");
  std::string lacking = g;
  const std::string fall = "        fall_constraint (\"vio\") { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, 4\"); }\n";
  lacking.erase(lacking.find(fall), fall.size());
  const auto f = failing(report::compare_structure(written_flops({{g, lacking}}), kit_flops(), {}));
  ASSERT_EQ(f.size(), 1u);
  EXPECT_EQ(f[0].key, "notbuilt:structure:sdf/SCE/CLK/setup_rising/!D&SCD:fall_constraint");
}

// without its ff group, a written cell's whens match exactly as before: the kit's D group is missing
TEST(StructureFlops, WhensWithoutAnFfGroupMatchExactly) {
  const std::string ff =
      "    ff (\"IQ\",\"IQ_N\") {\n      clocked_on : \"CLK\";\n      next_state : \"(D&!SCE) | (SCD&SCE)\";\n    }\n";
  const auto f = failing(report::compare_structure(written_flops({{ff, ""}}), kit_flops(), {}));
  std::set<std::string> keys;
  for (const auto& x : f) keys.insert(x.key);
  EXPECT_EQ(keys, (std::set<std::string>{"notbuilt:structure:sdf/D/CLK/setup_rising",
                                         "notbuilt:structure:sdf/SCD/CLK/setup_rising",
                                         "notbuilt:structure:sdf/SCE/CLK/setup_rising"}));
}

TEST(StructureFlops, AGarbledNextStateFailsWithFileAndLine) {
  const auto f = failing(report::compare_structure(
      written_flops({{"next_state : \"(D&!SCE) | (SCD&SCE)\";", "next_state : \"(D&!SCE | (SCD&SCE)\";"}}),
      kit_flops(), {}));
  bool at_line = false;
  for (const auto& x : f) at_line |= x.text.rfind("written.lib:6: ", 0) == 0;
  EXPECT_TRUE(at_line) << (f.empty() ? "no failure" : f[0].text);
}

// a group left out at the corner stands in the pending list with its when, and covers its states
TEST(StructureFlops, AGroupLeftOutWithItsWhenCoversItsStatesAtItsCornerOnly) {
  const auto edits = std::vector<std::pair<std::string, std::string>>{{group_with("D&!SCD"), ""}};
  const std::string missed = "missed:arc:sdf/tt_025C_1v80/SCE/CLK/setup_rising/D&!SCD";
  auto f = report::compare_structure(written_flops(edits), kit_flops(), {missed}, "tt_025C_1v80");
  EXPECT_EQ(failures(f), 0);
  bool said = false;
  for (const auto& x : f) said |= x.text.find("(listed in signoff/pending as " + missed + ")") != std::string::npos;
  EXPECT_TRUE(said);
  // at another corner, with the other state's when, or with a when of no pin of the cell, it lists nothing
  EXPECT_EQ(failures(report::compare_structure(written_flops(edits), kit_flops(), {missed}, "ss_125C_1v60")), 1);
  const std::string other = "missed:arc:sdf/tt_025C_1v80/SCE/CLK/setup_rising/!D&SCD";
  EXPECT_EQ(failures(report::compare_structure(written_flops(edits), kit_flops(), {other}, "tt_025C_1v80")), 1);
  const std::string nopin = "missed:arc:sdf/tt_025C_1v80/SCE/CLK/setup_rising/D&!nokit";
  EXPECT_EQ(failures(report::compare_structure(written_flops(edits), kit_flops(), {nopin}, "tt_025C_1v80")), 1);
}

// every written group of a kit group left out: the listed groups' whens alone must cover
TEST(StructureFlops, EveryGroupLeftOutIsListedOnlyWhenTheListedWhensCover) {
  const auto edits = std::vector<std::pair<std::string, std::string>>{{group_with("D&!SCD"), ""},
                                                                      {group_with("!D&SCD"), ""}};
  const std::string a = "missed:arc:sdf/tt_025C_1v80/SCE/CLK/setup_rising/D&!SCD";
  const std::string b = "missed:arc:sdf/tt_025C_1v80/SCE/CLK/setup_rising/!D&SCD";
  EXPECT_EQ(failures(report::compare_structure(written_flops(edits), kit_flops(), {a, b}, "tt_025C_1v80")), 0);
  EXPECT_EQ(failures(report::compare_structure(written_flops(edits), kit_flops(), {b, a}, "tt_025C_1v80")), 0);
  EXPECT_EQ(failures(report::compare_structure(written_flops(edits), kit_flops(), {a}, "tt_025C_1v80")), 1);
  EXPECT_EQ(failures(report::compare_structure(written_flops(edits), kit_flops(), {b}, "tt_025C_1v80")), 1);
}

}  // namespace test_report_structure
