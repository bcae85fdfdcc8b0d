// timing-group structure: written cells against the kit's
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "kit/liberty.h"
#include "report/structure.h"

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
