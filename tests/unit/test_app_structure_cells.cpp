// decor structure: which cells each library must hold (written, or left out with a .missing file):
// the cells given with --cell, else config/cells.toml's list `cells`.
#include <gtest/gtest.h>

#include <string>

#include "command.h"

namespace {

std::string structure(const std::string& args) {
  const std::string cmd = std::string("cd '") + DECOR_SOURCE_DIR + "' && '" + DECOR_BINARY +
                          "' structure --cells-root /nonexistent " + args +
                          " lib/tt_025C_1v80/sky130_fd_sc_hd__dlxtp_1.lib";
  return decor_test::run(cmd).output;
}

}  // namespace

TEST(StructureCells, TheCellsGivenAreTheOnesRequired) {
  const std::string out = structure("--cell sky130_fd_sc_hd__dlxtp_1");
  EXPECT_EQ(out.find("is not in the library"), std::string::npos) << out;
  const std::string other = structure("--cell sky130_fd_sc_hd__dlxtp_1 --cell nokit_cell");
  EXPECT_NE(other.find("FAIL tt_025C_1v80: cell nokit_cell is not in the library"), std::string::npos) << other;
}

TEST(StructureCells, WithoutCellsTheLibraryListIsRequired) {
  // the sample holds the latch alone; the list `cells` holds the flops too
  const std::string out = structure("");
  EXPECT_NE(out.find("FAIL tt_025C_1v80: cell sky130_fd_sc_hd__sdfxtp_1 is not in the library"), std::string::npos)
      << out;
  EXPECT_EQ(out.find("cell sky130_fd_sc_hd__dlxtp_1 is not in the library"), std::string::npos) << out;
}
