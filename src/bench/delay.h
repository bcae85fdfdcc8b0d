// Delay and slew tables (7x7, input slew x load): the related input toggles with the side pins
// held (delay), or the enable opens on data written while it was closed (gate_delay).
#pragma once
#include <string>
#include <vector>

#include "bench/common.h"

namespace decor::bench {

// One entry of the four tables, in seconds.
struct DelayEntry {
  double d_rise = 0, d_fall = 0, s_rise = 0, s_fall = 0;
};

// First guesses of a point's window and output slew (0: unknown).
struct DelayHint {
  double settle = 1.0 * kNs;   // after the input ramp ends
  double out_slew = 0;
};

// The entry at input slew `slew` and load `load` (seconds, farads), which need not be grid values;
// with side states, each figure the slowest of them. Empty on success, else the reason.
std::string delay_entry(const Ctx& c, const config::ArcDecl& a, double slew, double load,
                        const DelayHint& hint, DelayEntry& out);

// The four tables on t's grid: cell_rise, cell_fall, rise_transition, fall_transition. Entries
// already in `memo` are reused. Empty on success, else the reason.
std::string delay_grid(const Ctx& c, const config::ArcDecl& a, TableSet& t, Memo& memo);

// Each figure the larger of the two side states' (the slowest state, table by table).
DelayEntry slowest(const DelayEntry& a, const DelayEntry& b);

// the entry's four values by table name, library units
std::map<std::string, double> delay_values(const DelayEntry& e);

}  // namespace decor::bench
