// config/ declarations: cells, the cell list, the corners
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace decor::config {

struct PinDecl {
  std::string name, direction, function;   // direction: input, output, internal
  bool clock = false;
  std::string clock_gate;        // clock gates: clock, enable, test or out
  std::string state_function;    // a statetable cell's output: "(CLK*M0)"
  std::string internal_node;     // an internal pin: the statetable's node
};

// statetable ("CLK GATE","M0") { table : "..."; } as Liberty writes it
struct StatetableDecl {
  std::string inputs, internal, table;
};

struct ArcDecl {
  // delay, gate_delay, setup, hold, pulse_width, capacitance; clock gates: clock_gate_setup,
  // clock_gate_hold, clock_gate_pulse; flip-flops (kind ff): flop_delay, flop_setup, flop_hold,
  // flop_pulse
  std::string bench;
  std::string pin;            // the constrained or output pin
  std::string related_pin;
  std::string timing_type;    // combinational, rising_edge, setup_falling, hold_falling, min_pulse_width
  std::string timing_sense;   // for delay arcs
  std::string output;         // the watched output (constraints) or the driven output
  std::string data;           // the data pin a gate/pulse bench writes through
  std::string level;          // pulse: "high" or "low"
  std::string when;           // the Liberty when as written ("D&!SCD"); its literals are in `side`
  // side pins held; with a `when`, its literals, which may name an output (the stored state)
  std::map<std::string, int> side;
  // delay: side states to measure, each entry the slowest of them; empty: `side` alone
  std::vector<std::map<std::string, int>> side_states;
  std::string origin;         // FILE:LINE
};

struct CellDecl {
  std::string name;           // full name: sky130_fd_sc_hd__dlxtp_1
  std::string footprint;
  std::string kind;           // latch, ff, comb, clock_gate
  std::string clock_gating_integrated_cell;     // clock_gate: latch_posedge, latch_posedge_precontrol
  std::optional<StatetableDecl> statetable;
  std::map<std::string, std::string> storage;   // latch: data_in, enable; ff: next_state, ...
  std::vector<PinDecl> pins;
  std::vector<ArcDecl> arcs;
  double constraint_load_pf = 0;   // load on the watched output in constraint benches
  double aux_slew_ns = 0;          // slew of edges that are not measured
  double cap_slew_ns = 0;          // slew of the capacitance bench's ramps
  std::string file;
};

// config/cells/<cell>.toml: pins, storage group and arcs in Liberty's names
// Each reader throws std::runtime_error naming the file, and the line when there is one.
// A flip-flop (kind ff) needs storage keys iq, iq_n, clocked_on (an input pin with clock = true)
// and next_state (a Liberty function of input pins and iq); each output's function is iq or iq_n.
// Its flop_* arcs are checked against next_state: a flop_delay side state names every non-clock
// input but one, which decides next_state whatever IQ holds; a flop_setup or flop_hold pin, and a
// flop_pulse data pin, decides next_state under the arc's levels (an output's level read through
// its function as IQ).
CellDecl read_cell(const std::string& path);

// config/cells.toml: the cell list
std::vector<std::string> read_cell_list(const std::string& path);

// config/corners.toml: the PVT list
struct CornerConfig {
  std::string pdk, library;
  std::string pdk_origin, library_origin;   // FILE:LINE of each key
  std::vector<std::string> correlation;    // always-run shipped corners
  struct T { std::string process; double vdd, temp; std::string origin; };
  std::vector<T> targets;
};
CornerConfig read_corner_config(const std::string& path);

}  // namespace decor::config
