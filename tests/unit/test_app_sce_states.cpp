// SCE's setup_rising of sdfxtp_1 in its two when states, against decor verify's bound.
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <string>
#include <vector>

#include "hand_deck.h"

namespace test_app_sce_states {

using namespace hand_deck;

namespace {

const char* kCell = "sky130_fd_sc_hd__sdfxtp_1";
const std::vector<std::string> kEntries = {
    "SCE/CLK/setup_rising/D&!SCD@0.5,0.5",
    "SCE/CLK/setup_rising/!D&SCD@0.5,0.5",
};

const Points& points() {
  static const Points p = make_points(kCell, kEntries, "test_app_sce_states.points");
  return p;
}

constexpr double kBoundNs = 0.008;   // decor verify's bound for constraints

}  // namespace

// The planted fault sce_when_inverted (tests/faults/sce_when_inverted.patch) writes the when of
// SCE's setup_rising group characterised under D&!SCD as "!D&SCD". decor verify, which builds its
// bench from the written when, can see that only where the two states give values more than its
// 8 ps bound apart: at one grid point (CLK slew 0.5 ns, SCE slew 0.5 ns) one of the two tables
// must differ by more.
TEST(SceStates, TheTwoStatesOfSceSetupDifferByMoreThanTheVerifyBound) {
  const Points& p = points();
  ASSERT_TRUE(p.error.empty()) << p.error;
  double largest = 0;
  for (const char* table : {"rise_constraint", "fall_constraint"}) {
    const double a = p.at(kEntries[0], table), b = p.at(kEntries[1], table);
    std::cout << table << ": D&!SCD " << a * 1e3 << " ps, !D&SCD " << b * 1e3 << " ps, apart "
              << std::fabs(a - b) * 1e3 << " ps\n";
    largest = std::max(largest, std::fabs(a - b));
  }
  EXPECT_GT(largest, kBoundNs) << "the two SCE states are within decor verify's bound: the planted "
                                  "fault sce_when_inverted could not be caught by a value";
}

}  // namespace test_app_sce_states
