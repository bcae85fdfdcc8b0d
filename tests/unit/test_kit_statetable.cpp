// Statetable reader: the kit's clock-gate tables, and bad tables that fail with FILE:LINE
#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>
#include <map>
#include <string>

#include "kit/liberty.h"
#include "kit/statetable.h"

namespace test_kit_statetable {

using namespace decor::kit;

namespace {

std::string cases() { return std::string(DECOR_SOURCE_DIR) + "/tests/cases/kit"; }

const Group& table_of(const Group& lib, const std::string& cell) {
  const Group* c = lib.child("cell", cell);
  if (!c || !c->child("statetable")) throw std::runtime_error("no statetable in cell " + cell);
  return *c->child("statetable");
}

// message of the exception of type E that f must throw
template <class E>
std::string error_of(const std::function<void()>& f) {
  try {
    f();
  } catch (const E& e) {
    return e.what();
  } catch (const std::exception& e) {
    ADD_FAILURE() << "another exception: " << e.what();
    return e.what();
  }
  ADD_FAILURE() << "nothing was thrown";
  return "";
}

}  // namespace

TEST(Statetable, TheKitsDlclkpTableParses) {
  const Group lib = parse_liberty_file(cases() + "/statetable.lib");
  const Group& g = table_of(lib, "dlclkp");
  const Statetable st = parse_statetable(g);
  EXPECT_EQ(st.inputs, (std::vector<std::string>{"CLK", "GATE"}));
  EXPECT_EQ(st.node, "M0");
  EXPECT_EQ(st.where, g.where());
  ASSERT_EQ(st.rows.size(), 3u);
  EXPECT_EQ(st.rows[0].inputs, (std::vector<char>{'L', 'L'}));
  EXPECT_EQ(st.rows[0].current, '-');
  EXPECT_EQ(st.rows[0].next, 'L');
  EXPECT_EQ(st.rows[2].inputs, (std::vector<char>{'H', '-'}));
  EXPECT_EQ(st.rows[2].next, 'N');
  EXPECT_EQ(st.input_index("GATE"), 1);
  EXPECT_EQ(st.input_index("SCE"), -1);
  // clock low: the node follows GATE whatever it held
  for (int cur = 0; cur <= 1; ++cur) {
    EXPECT_EQ(st.next({0, 0}, cur), 0);
    EXPECT_EQ(st.next({0, 1}, cur), 1);
  }
  // clock high: N keeps the current value
  for (int gate = 0; gate <= 1; ++gate) {
    EXPECT_EQ(st.next({1, gate}, 0), 0);
    EXPECT_EQ(st.next({1, gate}, 1), 1);
  }
  EXPECT_EQ(st.next_named(std::map<std::string, int>{{"GATE", 1}, {"CLK", 0}}, 0), 1);
}

TEST(Statetable, TheKitsSdlclkpTableParses) {
  const Group lib = parse_liberty_file(cases() + "/statetable.lib");
  const Statetable st = parse_statetable(table_of(lib, "sdlclkp"));
  EXPECT_EQ(st.inputs, (std::vector<std::string>{"CLK", "GATE", "SCE"}));
  ASSERT_EQ(st.rows.size(), 5u);
  // clock low: GATE or SCE
  for (int cur = 0; cur <= 1; ++cur)
    for (int gate = 0; gate <= 1; ++gate)
      for (int sce = 0; sce <= 1; ++sce) {
        EXPECT_EQ(st.next({0, gate, sce}, cur), gate | sce) << gate << sce << cur;
        EXPECT_EQ(st.next({1, gate, sce}, cur), cur) << gate << sce << cur;
      }
}

// the kit's own file holds the same tables as the case
TEST(Statetable, EveryStatetableOfTheKitsTtFileParses) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set: the folder that holds the sky130A kit";
  const Group kit = parse_liberty_file(std::string(root) +
                                       "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
  const Group lib = parse_liberty_file(cases() + "/statetable.lib");
  const Statetable dl = parse_statetable(table_of(lib, "dlclkp"));
  const Statetable sdl = parse_statetable(table_of(lib, "sdlclkp"));
  auto same = [](const Statetable& a, const Statetable& b) {
    if (a.inputs != b.inputs || a.node != b.node || a.rows.size() != b.rows.size()) return false;
    for (size_t i = 0; i < a.rows.size(); ++i)
      if (a.rows[i].inputs != b.rows[i].inputs || a.rows[i].current != b.rows[i].current ||
          a.rows[i].next != b.rows[i].next)
        return false;
    return true;
  };
  int n = 0;
  for (const auto* c : kit.children("cell"))
    for (const auto* g : c->children("statetable")) {
      const Statetable st = parse_statetable(*g);
      ++n;
      if (c->name().rfind("sky130_fd_sc_hd__dlclkp_", 0) == 0) EXPECT_TRUE(same(st, dl)) << g->where();
      else if (c->name().rfind("sky130_fd_sc_hd__sdlclkp_", 0) == 0) EXPECT_TRUE(same(st, sdl)) << g->where();
      else ADD_FAILURE() << g->where() << ": a statetable in " << c->name();
    }
  EXPECT_EQ(n, 6);
}

TEST(Statetable, TheCurrentValueColumnSelectsTheRow) {
  const Group lib = parse_liberty_file(cases() + "/statetable.lib");
  const Statetable st = parse_statetable(table_of(lib, "toggle"));
  EXPECT_EQ(st.next({0}, 0), 0);
  EXPECT_EQ(st.next({0}, 1), 1);
  EXPECT_EQ(st.next({1}, 0), 1);
  EXPECT_EQ(st.next({1}, 1), 0);
}

TEST(Statetable, RowsOverLinesAndOverlappingRowsThatAgree) {
  const Group lib = parse_liberty_file(cases() + "/statetable.lib");
  const Statetable st = parse_statetable(table_of(lib, "continued"));
  EXPECT_EQ(st.inputs, (std::vector<std::string>{"A", "B"}));
  ASSERT_EQ(st.rows.size(), 3u);
  EXPECT_EQ(st.next({0, 1}, 0), 1);   // rows 1 and 2
  EXPECT_EQ(st.next({1, 1}, 0), 1);   // row 2
  EXPECT_EQ(st.next({1, 0}, 1), 0);   // row 3
}

TEST(Statetable, RowsThatDisagreeFailWithFileLine) {
  const Group lib = parse_liberty_file(cases() + "/statetable.lib");
  const Group& g = table_of(lib, "conflict");
  const Statetable st = parse_statetable(g);
  EXPECT_EQ(st.next({0, 0}, 0), 0);   // row 1 alone
  EXPECT_EQ(st.next({1, 1}, 0), 1);   // row 2 alone
  const std::string m = error_of<std::runtime_error>([&] { st.next({0, 1}, 0); });
  EXPECT_EQ(m.rfind(g.where() + ": ", 0), 0u) << m;
  EXPECT_NE(m.find("rows 1 and 2 disagree at A=0 B=1, X=0"), std::string::npos) << m;
}

TEST(Statetable, NoMatchingRowOrAnUnspecifiedNextFails) {
  const Group lib = parse_liberty_file(cases() + "/statetable.lib");
  const Group& gap = table_of(lib, "gap");
  const Statetable st = parse_statetable(gap);
  EXPECT_EQ(st.next({1, 0}, 0), 1);
  std::string m = error_of<std::runtime_error>([&] { st.next({1, 1}, 0); });
  EXPECT_EQ(m.rfind(gap.where() + ": no statetable row matches A=1 B=1, X=0", 0), 0u) << m;
  const Group& un = table_of(lib, "unspecified");
  const Statetable u = parse_statetable(un);
  EXPECT_EQ(u.next({1}, 0), 1);
  m = error_of<std::runtime_error>([&] { u.next({0}, 1); });
  EXPECT_EQ(m.rfind(un.where() + ": statetable row 1 leaves X unspecified", 0), 0u) << m;
}

TEST(Statetable, LevelsThatAreNotOneBitAnInputFail) {
  const Group lib = parse_liberty_file(cases() + "/statetable.lib");
  const Statetable st = parse_statetable(table_of(lib, "dlclkp"));
  EXPECT_NE(error_of<std::runtime_error>([&] { st.next({0}, 0); }).find("1 level(s) for a statetable of 2"),
            std::string::npos);
  EXPECT_NE(error_of<std::runtime_error>([&] { st.next({0, 0, 0}, 0); }).find("3 level(s)"), std::string::npos);
  EXPECT_NE(error_of<std::runtime_error>([&] { st.next({0, 2}, 0); }).find("level 2 is not 0 or 1"),
            std::string::npos);
  EXPECT_NE(error_of<std::runtime_error>([&] { st.next({0, 1}, -1); }).find("current value -1"), std::string::npos);
  EXPECT_NE(error_of<std::runtime_error>([&] { st.next_named(std::map<std::string, int>{{"CLK", 0}}, 0); })
                .find("no level for statetable input GATE"),
            std::string::npos);
  EXPECT_NE(error_of<std::runtime_error>([&] {
              st.next_named(std::map<std::string, int>{{"CLK", 0}, {"GATE", 0}, {"SCE", 0}}, 0);
            }).find("SCE is no input"),
            std::string::npos);
}

TEST(Statetable, GarbledTablesFailWithTheGroupsFileLine) {
  const Group lib = parse_liberty_file(cases() + "/statetable_garbled.lib");
  const std::map<std::string, std::string> want = {
      {"two_fields", "row 2 \"L H : H\" has 2 field(s)"},
      {"four_fields", "row 1 \"L L : - : L : H\" has 4 field(s)"},
      {"input_symbol", "row 2: input 'R' is none of L H -"},
      {"current_symbol", "row 1: current value 'N' is none of L H -"},
      {"next_symbol", "row 1: next value 'X' is none of L H N -"},
      {"lower_case", "row 1: input 'l'"},
      {"three_levels", "row 2 \"L H H : - : H\" has 3 input level(s) for 2 input(s)"},
      {"one_level", "row 2 \"L : - : H\" has 1 input level(s) for 3 input(s)"},
      {"two_next", "row 1 \"L L : - : L H\" needs one current and one next value"},
      {"no_table", "statetable has no table"},
      {"empty_table", "statetable has an empty table"},
      {"trailing_comma", "statetable row 4 is empty"},
      {"complex_table", "table is not one string"},
      {"two_nodes", "node \"M0 M1\" is not one name"},
      {"repeated_input", "names input CLK twice"},
      {"one_name", "statetable has 1 name(s)"},
      {"no_inputs", "statetable names no input"},
  };
  size_t seen = 0;
  for (const auto* c : lib.children("cell")) {
    ASSERT_TRUE(want.count(c->name())) << c->name();
    ++seen;
    const Group& g = *c->child("statetable");
    const std::string m = error_of<LibertyError>([&] { parse_statetable(g); });
    EXPECT_EQ(m.rfind(g.where() + ": ", 0), 0u) << m;
    EXPECT_NE(m.find(want.at(c->name())), std::string::npos) << c->name() << ": " << m;
  }
  EXPECT_EQ(seen, want.size());
}

}  // namespace test_kit_statetable
