// Rising-edge flip-flops: CLK->Q, setup and hold per data edge, CLK's pulse widths
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "bench/common.h"
#include "kit/function.h"

namespace decor::bench {

constexpr double kFlopInitHigh = 0.5 * kNs;   // CLK high in the init edge, 50% to 50%
constexpr double kFlopDataLead = 1.0 * kNs;   // CLK->Q: from a data ramp's end to the CLK ramp that samples it
// The levels a point moves to after the init edge stand this long before its first measured ramp:
// a master that has just been leaving the old value is still moving 0.25 ns later at the slow corners.
constexpr double kFlopOldHold = 2.0 * kNs;

// ---- the flop's logic, from the declaration

struct FlopLogic {
  kit::Function next_state;
  std::string iq, iq_n, clock;
  std::vector<std::string> data_inputs;    // the non-clock inputs, in the declaration's order
  std::map<std::string, bool> inverted;    // each output: its function is iq_n (Q = !IQ)
};

// Throws naming the declaration's file for a cell that is no ff, a storage key missing, or an
// output whose function is neither iq nor iq_n.
FlopLogic flop_logic(const config::CellDecl& decl);

// next_state at `levels` (every non-clock input it names) with IQ = iq; throws when a name is missing.
int stored_value(const FlopLogic& f, const std::map<std::string, int>& levels, int iq);

// The levels the init edge holds while CLK rises, so that it stores q0 whatever IQ held: `own`
// when they do, else the assignment of the non-clock inputs nearest to `own` (fewest pins
// changed; among equals the first in binary order, the first non-clock input the most
// significant bit) that does. Throws when no assignment stores q0.
std::map<std::string, int> init_levels(const FlopLogic& f, const std::map<std::string, int>& own, int q0);

// ---- setup, hold and pulse cases: levels, start value and the pass rule of one data edge

enum class FlopRule {
  Pushout,   // Q takes the sampled value: CLK 50% -> Q 50% within 1.10x the reference, no way back
  Still,     // Q keeps q0: no excursion above 10% of the swing
};
const char* rule_name(FlopRule r);

struct FlopCase {
  std::string pin;                             // the pin that moves (constrained pin or data)
  std::map<std::string, int> old_levels, new_levels;   // every non-clock input
  int q0 = 0;                                  // Q before the measured CLK edge
  int sampled = 0;                             // the value the measured CLK edge must store
  FlopRule rule = FlopRule::Still;             // Pushout when sampled != q0
  std::map<std::string, int> init;             // the init edge's levels (for old_levels)
};

// The case of a flop_setup (hold = false) or flop_hold (hold = true) arc for the data edge `e` of
// its pin: side levels from the arc's side (its when's literals; inputs it leaves free held low),
// q0 from the when's output literal, else the value the old levels store; sampled: setup
// next_state(new levels, IQ = q0), hold next_state(old levels, IQ = q0). Throws, naming the arc,
// when the pin does not decide the next state under the levels, or when q0 is not fixed.
FlopCase flop_case(const FlopLogic& f, const config::ArcDecl& a, measure::Edge e, bool hold);

// A flop_pulse arc's case for the data edge `e` of a.data under a.side: q0 the value the old
// levels store, sampled the value the new levels store (both whatever IQ held); Pushout always.
// Throws, naming the arc, when the data does not decide the stored value.
FlopCase pulse_case(const FlopLogic& f, const config::ArcDecl& a, measure::Edge e);

// A flop_delay side state: the one non-clock input it leaves out (the data pin) and the data
// level that stores 0 (the other stores 1), whatever IQ held. Throws, naming the arc, otherwise.
struct DelayState {
  std::map<std::string, int> side;
  std::string data;
  int store_0 = 0;     // the data level that stores 0
};
DelayState delay_state(const FlopLogic& f, const config::ArcDecl& a, const std::map<std::string, int>& side);

// ---- what a point shows on Q

struct QSeen {
  std::optional<double> t_clk;   // CLK's first 50% rise at or after t_from
  double q_start = 0;            // Q at t_from
  std::optional<double> t_out;   // Q's first 50% crossing away from q0 at or after t_from, within t_stop
  bool back = false;             // Q crosses back through 50% after t_out within the window
  double end = 0;                // Q at t_stop
  double excursion = 0;          // largest |Q - q0's rail| in [t_from, t_stop]
  std::optional<double> s_out;   // slew of Q's edge away from q0
};

QSeen q_seen(const measure::Wave& clk, const measure::Wave& q, int q0, double t_from, double t_stop, double vdd,
             const measure::Thresholds& th);
nlohmann::json q_json(const QSeen& g);
QSeen q_from_json(const nlohmann::json& j);

// Pushout: Q took 1 - q0 within kPushout x d_ref of CLK's 50%, never back through 50%, within 10%
// of the rail at the end; margin kPushout - d / d_ref. Still: no excursion above 10% of the swing;
// margin 0.1 vdd - excursion (volts). Both: Error when the window has no CLK edge, or when Q was
// not within 10% of q0's rail as the window began (the init edge did not store q0).
search::Probe judge_pushout(const QSeen& g, int q0, double d_ref, double vdd);
search::Probe judge_still(const QSeen& g, int q0, double vdd);

// ---- rendered points (exposed for the tests)

// One setup (hold = false: x > 0 is the pin's 50% before CLK's) or hold (x > 0: after) point of
// the case, laid out for a reference delay d_ref, output slew q_slew and maximum step tmax.
struct FlopPlan {
  Point p;
  double t_init = 0;   // CLK's 50% rise of the init edge
  double t_clk = 0;    // the measured CLK edge's 50% (the rise that samples, or that ends a low pulse)
  double t_data = 0;   // the moving pin's 50%
  double t_from = 0;   // the watched window's start
};
FlopPlan flop_constraint_plan(const Ctx& c, const config::ArcDecl& a, const FlopCase& k, measure::Edge e,
                              bool hold, double s_rel, double s_con, double x, double d_ref, double q_slew,
                              double tmax);

// One pulse point: high (CLK high for w after the data was set long before) or low (the data
// changed while CLK was high, CLK low for w).
FlopPlan flop_pulse_plan(const Ctx& c, const config::ArcDecl& a, const FlopCase& k, measure::Edge e, bool high,
                         double slew, double w, double d_ref, double q_slew, double tmax);

// ---- entries

// One probe of a flop_setup or flop_hold arc (its reference run first), x as in flop_constraint_plan.
search::Probe flop_probe(const Ctx& c, const config::ArcDecl& a, measure::Edge e, double s_rel, double s_con,
                         double x);

// The constraint of one data edge at related slew s_rel and constrained slew s_con (seconds).
SearchedValue flop_constraint_entry(const Ctx& c, const config::ArcDecl& a, measure::Edge e, double s_rel,
                                    double s_con, std::optional<Seed> seed);

// CLK's narrowest high (rise_constraint) or low (fall_constraint) pulse at index slew `slew`: the
// greater over the data edges (greatest_pulse), searched from `seed` where given (pulse_request).
SearchedValue flop_pulse_entry(const Ctx& c, const config::ArcDecl& a, bool high, double slew,
                               std::optional<Seed> seed);

// CLK->Q at CLK slew `slew` and Q load `load` (seconds, farads), each figure the slowest of the
// arc's side states, in seconds. Empty on success, else the reason.
struct FlopDelay {
  double d_rise = 0, d_fall = 0, s_rise = 0, s_fall = 0;
};
struct FlopDelayHint {
  double settle = 1.0 * kNs;   // after CLK's ramp ends, before the next event
  double out_slew = 0;         // 0: unknown
};
std::string flop_delay_entry(const Ctx& c, const config::ArcDecl& a, double slew, double load,
                             const FlopDelayHint& hint, FlopDelay& out);
// cell_rise, cell_fall, rise_transition, fall_transition in ns
std::map<std::string, double> flop_delay_values(const FlopDelay& e);
// each figure the larger of the two
FlopDelay flop_slowest(const FlopDelay& a, const FlopDelay& b);

// ---- grids

// The four CLK->Q tables on t's grid. Empty on success.
std::string flop_delay_grid(const Ctx& c, const config::ArcDecl& a, TableSet& t, Memo& memo);
// One constraint table (rise_constraint or fall_constraint) of a flop_setup, flop_hold or
// flop_pulse arc on t's grid. Empty on success.
std::string flop_constraint_grid(const Ctx& c, const config::ArcDecl& a, const std::string& table, TableSet& t,
                                 Memo& memo);

}  // namespace decor::bench
