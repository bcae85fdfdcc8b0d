// Liberty reader: groups, simple and complex attributes, each with its file and line. It reads the
// kit's shipped files and DECOR's written ones; the header scan stops at the first cell.
#pragma once
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace decor::kit {

// garbled file; the message starts with "FILE:LINE: "
struct LibertyError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// name : value ;            -> simple, values = {value}
// name ( v1, v2, ... ) ;    -> complex, values = {v1, v2, ...}
// Quotes are removed, but a quoted list "0.1, 0.2" stays one value: split it with numbers().
struct Attr {
  std::string name;
  std::vector<std::string> values;
  bool complex = false;
  int line = 0;
};

struct Group {
  std::string type;                 // library, cell, pin, timing, cell_rise, ...
  std::vector<std::string> names;   // the group's arguments: cell ("x") -> {"x"}
  std::vector<Attr> attrs;          // in file order
  std::vector<Group> groups;        // in file order
  int line = 0;
  std::string file;

  std::string name() const { return names.empty() ? std::string() : names.front(); }
  const Attr* attr(const std::string& n) const;                 // first with that name, or null
  std::string value(const std::string& n, const std::string& dflt = "") const;  // simple value
  std::optional<double> number(const std::string& n) const;     // simple value as a number
  // Keep the group alive while these are used: they point into it.
  std::vector<const Group*> children(const std::string& type) const;
  const Group* child(const std::string& type, const std::string& name = "") const;
  // FILE:LINE, for messages
  std::string where() const;
};

// number list ("0.01, 0.02", or several such strings) split into numbers
// Throws LibertyError naming `where` for anything that is not a number.
std::vector<double> numbers(const Attr& a, const std::string& where);

Group parse_liberty_text(const std::string& text, const std::string& filename);
Group parse_liberty_file(const std::string& path);
// library group up to its first cell, which is not read (a kit file runs to 170,000 lines)
Group parse_liberty_header(const std::string& path);

// shipped header facts for the benches and the writer
struct Template {
  std::string name;
  std::string kind;                   // lu_table_template or power_lut_template
  std::vector<std::string> variables; // variable_1, variable_2
  std::vector<std::vector<double>> index;  // index_1, index_2 as written in the template
};
struct HeaderFacts {
  std::string library;                // library group's name
  std::string time_unit, voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit;
  double cap_unit_value = 0;          // capacitive_load_unit(1.0, "pf") -> 1.0
  std::string cap_unit_name;          // "pf"
  double input_threshold_pct_rise = 0, input_threshold_pct_fall = 0;
  double output_threshold_pct_rise = 0, output_threshold_pct_fall = 0;
  double slew_lower_threshold_pct_rise = 0, slew_lower_threshold_pct_fall = 0;
  double slew_upper_threshold_pct_rise = 0, slew_upper_threshold_pct_fall = 0;
  double slew_derate_from_library = 1.0;
  std::string driver_waveform_name;   // normalized_driver_waveform's driver_waveform_name ("ramp")
  std::string operating_conditions;   // its name
  double voltage = 0, temperature = 0, process = 0;   // from operating_conditions
  std::vector<Template> templates;
  const Template* find_template(const std::string& name) const;
};
// Throws LibertyError (FILE:LINE) for a missing or unreadable fact.
HeaderFacts read_header(const Group& library);

}  // namespace decor::kit
