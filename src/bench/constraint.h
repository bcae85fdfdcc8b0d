// Latch setup and hold tables against the enable's closing edge
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "bench/common.h"

namespace decor::bench {

// The constraint of one data edge at related slew s_rel and constrained slew s_con (seconds, need
// not be grid values). `seed`: the first bracket, else one from far before to just after the edge.
SearchedValue constraint_entry(const Ctx& c, const config::ArcDecl& a, measure::Edge data_edge,
                                 double s_rel, double s_con, std::optional<Seed> seed);

// The table of one data edge (rise_constraint or fall_constraint) on t's grid; entries already
// in `memo` are reused. Empty on success, else the reason.
std::string constraint_grid(const Ctx& c, const config::ArcDecl& a, measure::Edge data_edge, TableSet& t,
                            Memo& memo);

// rise_constraint or fall_constraint
std::string constraint_table_name(measure::Edge data_edge);

}  // namespace decor::bench
