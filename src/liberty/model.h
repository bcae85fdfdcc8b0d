// one cell at one corner in Liberty's names: the writer's input
#pragma once
#include <Eigen/Dense>
#include <optional>
#include <string>
#include <vector>

namespace decor::liberty {

// NLDM table: rows follow index_1, columns index_2; 1-D: index_2 empty, one column
struct Table {
  std::string template_name;     // a template of the header (del_1_7_7, vio_3_3_1, constraint_3_0_1)
  std::vector<double> index_1, index_2;
  Eigen::MatrixXd values;        // in library units (ns)
};

struct NamedTable {
  std::string name;              // cell_rise, cell_fall, rise_transition, fall_transition,
                                 // rise_constraint, fall_constraint
  Table table;
};

struct TimingGroup {
  std::string related_pin;
  std::string timing_type;       // combinational, rising_edge, setup_falling, hold_falling,
                                 // min_pulse_width, ...
  std::string timing_sense;      // positive_unate, negative_unate, non_unate, or empty
  std::string when;              // empty: none
  std::string sdf_cond;          // empty: none
  std::string related_output_pin;  // empty: none
  std::vector<NamedTable> tables;  // written in this order
};

struct Pin {
  std::string name;
  std::string direction;         // input, output
  bool clock = false;
  std::optional<double> capacitance, rise_capacitance, fall_capacitance;  // pF
  std::optional<double> max_transition, max_capacitance;                  // ns, pF
  std::string function;          // outputs
  std::string related_power_pin = "VPWR", related_ground_pin = "VGND";
  // clock gates: "clock", "enable", "test" or "out" -> clock_gate_<role>_pin : "true"
  std::string clock_gate_role;
  std::string state_function;    // outputs of a statetable cell: "(CLK*M0)"
  std::string internal_node;     // direction internal: the statetable's node ("M0")
  std::vector<TimingGroup> timing;
};

struct PgPin {
  std::string name, pg_type, voltage_name, related_bias_pin, physical_connection;
};

// latch ("IQ","IQ_N") { data_in : "D"; enable : "GATE"; }
struct Latch {
  std::string iq = "IQ", iqn = "IQ_N";
  std::string data_in, enable, clear, preset;
};
// ff ("IQ","IQ_N") { next_state : "D"; clocked_on : "CLK"; clear : "!RESET_B"; }
struct Ff {
  std::string iq = "IQ", iqn = "IQ_N";
  std::string next_state, clocked_on, clear, preset;
};

// statetable ("CLK GATE","M0") { table : "L L : - : L,L H : - : H,H - : - : N"; }
struct Statetable {
  std::string inputs;            // "CLK GATE"
  std::string internal;          // "M0"
  std::string table;             // rows separated by commas, as the kit writes them
};

struct Cell {
  std::string name;
  double area = 0;
  std::string footprint;
  std::vector<PgPin> pg_pins;
  std::vector<Pin> pins;
  std::optional<Latch> latch;
  std::optional<Ff> ff;
  std::optional<Statetable> statetable;
  std::string clock_gating_integrated_cell;  // "latch_posedge", "latch_posedge_precontrol"
};

// corner of the library
struct CornerFacts {
  std::string name;              // tt_085C_1v50
  double vdd = 0, temp = 0, process = 1.0;
};

}  // namespace decor::liberty
