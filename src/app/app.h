#pragma once
#include <vector>

#include "bench/characterise.h"

namespace decor::app {
int main(int argc, char** argv);

// A whole flip-flop or latch whose clock arc (rising_edge or falling_edge) was left out is not
// written, since the writer refuses a sequential cell without it: one failure an arc so left out,
// naming its table, error and reason; none for another kind of cell.
std::vector<bench::ArcFailure> clock_arcs_left_out(const bench::CharResult& res);
}  // namespace decor::app
