// min_pulse_width of a latch's enable
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "bench/common.h"

namespace decor::bench {

// The pulse width at index slew `slew` (seconds, need not be a grid value): the greatest over the
// data edges (greatest_pulse), searched from `seed` where given (pulse_request).
SearchedValue pulse_entry(const Ctx& c, const config::ArcDecl& a, double slew, std::optional<Seed> seed);

// rise_constraint (a high pulse) or fall_constraint (a low one)
std::string pulse_table_name(const config::ArcDecl& a);

// The one-dimensional table on t's index_1; entries already in `memo` are reused. Empty on
// success, else the reason.
std::string pulse_grid(const Ctx& c, const config::ArcDecl& a, TableSet& t, Memo& memo);

}  // namespace decor::bench
