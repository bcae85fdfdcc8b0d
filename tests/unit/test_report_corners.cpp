// reports/corners.md: the range sentence and each corner's extrapolation cell
#include <gtest/gtest.h>

#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit/corners.h"
#include "report/corners_report.h"

namespace test_report_corners {

using namespace decor;

namespace {

const std::string kRule =
    "A temperature outside -40 to 125 C is an extrapolation of the kit's characterised range";

kit::Corner corner(const std::string& process, double vdd, double temp, bool extrapolated) {
  kit::Corner c;
  c.name = kit::corner_name(process, vdd, temp);
  c.process = process;
  c.vdd = vdd;
  c.temp = temp;
  c.role = "target";
  c.index_corner = "tt_025C_1v80";
  c.extrapolated = extrapolated;
  return c;
}

std::string markdown(const std::vector<kit::Corner>& run) {
  return report::corners_markdown({}, run, "LIB_DIR", "RUN");
}

// the row of `name` in the "Corners run" table, or empty
std::string row_of(const std::string& md, const std::string& name) {
  std::istringstream in(md);
  std::string line;
  while (std::getline(in, line))
    if (line.rfind("| " + name + " |", 0) == 0) return line;
  return "";
}

// the last cell of a table row
std::string last_cell(const std::string& row) {
  if (row.size() < 2 || row.back() != '|') return "";
  const auto bar = row.rfind('|', row.size() - 2);
  if (bar == std::string::npos) return "";
  std::string cell = row.substr(bar + 1, row.size() - 2 - bar);
  while (!cell.empty() && cell.front() == ' ') cell.erase(0, 1);
  while (!cell.empty() && cell.back() == ' ') cell.pop_back();
  return cell;
}

std::size_t count(const std::string& s, const std::string& part) {
  std::size_t n = 0;
  for (auto at = s.find(part); at != std::string::npos; at = s.find(part, at + 1)) ++n;
  return n;
}

}  // namespace

TEST(CornersReport, AllInsideStatesTheRule) {
  const std::string md = markdown({corner("ss", 1.60, -40, false), corner("tt", 1.80, 25, false),
                                 corner("ff", 1.95, 125, false)});
  EXPECT_EQ(count(md, kRule), 1u) << md;
  EXPECT_NE(md.find("| corner | process | V | C | role | grid indices from | extrapolation |"),
            std::string::npos)
      << md;
  for (const char* name : {"ss_n40C_1v60", "tt_025C_1v80", "ff_125C_1v95"}) {
    const std::string row = row_of(md, name);
    ASSERT_FALSE(row.empty()) << name << "\n" << md;
    EXPECT_EQ(last_cell(row), "no") << row;
  }
  EXPECT_EQ(md.find("yes:"), std::string::npos) << md;
}

TEST(CornersReport, NoCornerStillStatesTheRule) {
  EXPECT_EQ(count(markdown({}), kRule), 1u);
}

TEST(CornersReport, JustPastEachEndSaysYes) {
  const std::string md = markdown({corner("ss", 1.60, -41, true), corner("ss", 1.60, -40, false),
                                 corner("tt", 1.80, 125, false), corner("tt", 1.80, 126, true)});
  EXPECT_EQ(count(md, kRule), 1u) << md;
  EXPECT_EQ(last_cell(row_of(md, "ss_n41C_1v60")), "yes: -41 C is outside -40..125 C") << md;
  EXPECT_EQ(last_cell(row_of(md, "ss_n40C_1v60")), "no") << md;
  EXPECT_EQ(last_cell(row_of(md, "tt_125C_1v80")), "no") << md;
  EXPECT_EQ(last_cell(row_of(md, "tt_126C_1v80")), "yes: 126 C is outside -40..125 C") << md;
  EXPECT_EQ(count(md, "yes:"), 2u) << md;
}

TEST(CornersReport, FractionJustPastEachEndSaysYes) {
  const std::string md =
      markdown({corner("tt", 1.80, -40.01, true), corner("tt", 1.80, 125.01, true)});
  EXPECT_EQ(last_cell(row_of(md, "tt_n40p01C_1v80")), "yes: -40.01 C is outside -40..125 C") << md;
  EXPECT_EQ(last_cell(row_of(md, "tt_125p01C_1v80")), "yes: 125.01 C is outside -40..125 C") << md;
}

TEST(CornersReport, RowsKeepTheirOwnAnswerInBothOrders) {
  const kit::Corner in = corner("tt", 1.50, 85, false);
  const kit::Corner out = corner("tt", 1.50, 150, true);
  for (const auto& run : {std::vector<kit::Corner>{in, out}, std::vector<kit::Corner>{out, in}}) {
    const std::string md = markdown(run);
    EXPECT_EQ(last_cell(row_of(md, "tt_085C_1v50")), "no") << md;
    EXPECT_EQ(last_cell(row_of(md, "tt_150C_1v50")), "yes: 150 C is outside -40..125 C") << md;
    EXPECT_EQ(count(md, kRule), 1u) << md;
  }
}

TEST(CornersReport, ResolvedTargetsJustPastAndJustInside) {
  // the resolver's flag reaches the table
  kit::ShippedCorner tt{"tt_025C_1v80", "tt", 1.80, 25, {"sky130_fd_sc_hd__tt_025C_1v80.lib"}};
  const std::vector<kit::Target> targets = {{"tt", 1.80, -41, "t1"}, {"tt", 1.80, -40, "t2"},
                                            {"tt", 1.80, 125, "t3"}, {"tt", 1.80, 126, "t4"}};
  const auto run = kit::resolve_corners({tt}, {"tt_025C_1v80"}, targets);
  const std::string md = report::corners_markdown({tt}, run, "LIB_DIR", "RUN");
  EXPECT_EQ(count(md, kRule), 1u) << md;
  EXPECT_EQ(last_cell(row_of(md, "tt_025C_1v80")), "no") << md;
  EXPECT_EQ(last_cell(row_of(md, "tt_n41C_1v80")), "yes: -41 C is outside -40..125 C") << md;
  EXPECT_EQ(last_cell(row_of(md, "tt_n40C_1v80")), "no") << md;
  EXPECT_EQ(last_cell(row_of(md, "tt_125C_1v80")), "no") << md;
  EXPECT_EQ(last_cell(row_of(md, "tt_126C_1v80")), "yes: 126 C is outside -40..125 C") << md;
}

TEST(CornersReport, FlagThatDisagreesWithTheTemperatureFails) {
  EXPECT_THROW(markdown({corner("tt", 1.80, 126, false)}), std::invalid_argument);
  EXPECT_THROW(markdown({corner("tt", 1.80, -41, false)}), std::invalid_argument);
  EXPECT_THROW(markdown({corner("tt", 1.80, 125, true)}), std::invalid_argument);
  EXPECT_THROW(markdown({corner("tt", 1.80, -40, true)}), std::invalid_argument);
}

TEST(CornersReport, NonFiniteTemperatureFails) {
  kit::Corner c = corner("tt", 1.80, 25, false);
  c.temp = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(markdown({c}), std::invalid_argument);
  c.temp = std::numeric_limits<double>::infinity();
  c.extrapolated = true;
  EXPECT_THROW(markdown({c}), std::invalid_argument);
}

}  // namespace test_report_corners
