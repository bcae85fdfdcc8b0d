// decor structure: the cells each library must hold, written or left out with a .missing file.
#include <gtest/gtest.h>

#include <string>

#include "command.h"

namespace test_app_structure_cells {

namespace {

// the same sample twice, the cells after the libraries, as make structure gives them (a vector
// option takes the words after it too)
std::string structure(const std::string& args, int* status = nullptr) {
  const std::string lib = " lib/tt_025C_1v80/sky130_fd_sc_hd__dlxtp_1.lib";
  const std::string cmd = std::string("cd '") + DECOR_SOURCE_DIR + "' && '" + DECOR_BINARY +
                          "' structure --cells-root /nonexistent" + lib + lib + " " + args;
  const auto r = decor_test::run(cmd);
  if (status) *status = r.status;
  return r.output;
}

}  // namespace

// the cells given with --cell, else config/cells.toml's list `cells`
TEST(StructureCells, TheCellsGivenAreTheOnesRequired) {
  int status = -1;
  const std::string out = structure("--cell=sky130_fd_sc_hd__dlxtp_1", &status);
  EXPECT_EQ(status, 0) << out;
  EXPECT_NE(out.find("structure: 0 failure(s) in 2 libraries"), std::string::npos) << out;
  EXPECT_EQ(out.find("is not in the library"), std::string::npos) << out;
  const std::string other = structure("--cell=sky130_fd_sc_hd__dlxtp_1 --cell=nokit_cell");
  EXPECT_NE(other.find("FAIL tt_025C_1v80: cell nokit_cell is not in the library"), std::string::npos) << other;
}

TEST(StructureCells, WithoutCellsTheLibraryListIsRequired) {
  // the sample holds the latch alone; the list `cells` holds the flops too
  const std::string out = structure("");
  EXPECT_NE(out.find("FAIL tt_025C_1v80: cell sky130_fd_sc_hd__sdfxtp_1 is not in the library"), std::string::npos)
      << out;
  EXPECT_EQ(out.find("cell sky130_fd_sc_hd__dlxtp_1 is not in the library"), std::string::npos) << out;
}

}  // namespace test_app_structure_cells
