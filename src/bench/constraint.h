// Setup and hold tables (3x3, related x constrained slew) against the enable's closing edge, by
// bisection with the watched output: setup passes when the output takes the new value within 10%
// pushout and keeps it; hold passes when the output keeps its old value with no glitch above 10%.
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "bench/common.h"

namespace decor::bench {

// The constraint of one data edge at related slew s_rel and constrained slew s_con (seconds, need
// not be grid values). `seed`: the neighbouring entry's value, centre of the first bracket.
SearchedValue constraint_entry(const Ctx& c, const config::ArcDecl& a, measure::Edge data_edge,
                                 double s_rel, double s_con, std::optional<double> seed);

bool constraint_tables(const Ctx& c, const config::ArcDecl& a, liberty::Pin& pin,
                       std::vector<ArcFailure>& failures);

}  // namespace decor::bench
