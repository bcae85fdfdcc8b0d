#include "liberty/writer.h"

#include <unistd.h>

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>

#include "liberty/printer.h"

namespace decor::liberty {

namespace {

namespace fs = std::filesystem;

kit::Attr simple(const std::string& name, const std::string& value) {
  kit::Attr a;
  a.name = name;
  a.values = {value};
  return a;
}

kit::Attr complex_attr(const std::string& name, std::vector<std::string> values) {
  kit::Attr a;
  a.name = name;
  a.values = std::move(values);
  a.complex = true;
  return a;
}

kit::Group group(const std::string& type, std::vector<std::string> names) {
  kit::Group g;
  g.type = type;
  g.names = std::move(names);
  return g;
}

// header's templates and voltage names, to check tables against
struct HeaderIndex {
  std::map<std::string, std::pair<std::string, int>> templates;  // name -> (kind, variables)
  std::set<std::string> voltages;
  std::string driver_waveform;  // the named normalized_driver_waveform, empty if none
};

double header_number(const kit::Group& lib, const std::string& name) {
  const auto v = lib.number(name);
  if (!v)
    throw std::invalid_argument("liberty writer: the shipped header " + lib.where() + " has no " +
                                name);
  return *v;
}

// normalized_driver_waveform, values regenerated from its indices
// A straight ramp of index slew s (threshold-to-threshold time times slew_derate) reaches the
// normalized voltage v at v * s / ((upper - lower) / 100 * derate).
kit::Group regenerate_driver_waveform(const kit::Group& lib, const kit::Group& w) {
  const double lo_r = header_number(lib, "slew_lower_threshold_pct_rise");
  const double hi_r = header_number(lib, "slew_upper_threshold_pct_rise");
  const double lo_f = header_number(lib, "slew_lower_threshold_pct_fall");
  const double hi_f = header_number(lib, "slew_upper_threshold_pct_fall");
  const double derate = lib.number("slew_derate_from_library").value_or(1.0);
  if (std::fabs((hi_r - lo_r) - (hi_f - lo_f)) > 1e-9)
    throw std::invalid_argument(
        "liberty writer: rise and fall slew thresholds span different fractions of the swing in " +
        lib.where() + "; one ramp waveform cannot serve both");
  const double span = (hi_r - lo_r) / 100.0 * derate;
  if (!(span > 0))
    throw std::invalid_argument("liberty writer: slew thresholds of " + lib.where() +
                                " give a non-positive span");
  const std::string wname = w.value("driver_waveform_name");
  if (!wname.empty() && wname != "ramp")
    throw std::invalid_argument("liberty writer: " + w.where() + ": driver waveform \"" + wname +
                                "\" is not a ramp; only a ramp is regenerated");
  const kit::Attr* i1 = w.attr("index_1");
  const kit::Attr* i2 = w.attr("index_2");
  if (!i1 || !i2)
    throw std::invalid_argument("liberty writer: " + w.where() +
                                ": normalized_driver_waveform lacks index_1 or index_2");
  const std::vector<double> slews = kit::numbers(*i1, w.where());
  const std::vector<double> volts = kit::numbers(*i2, w.where());
  std::vector<std::string> rows;
  for (std::size_t i = 0; i < slews.size(); ++i) {
    std::vector<double> row;
    for (double v : volts) row.push_back(v * slews[i] / span);
    rows.push_back(format_list(row, "driver waveform value"));
  }
  kit::Group out = group(w.type, w.names);
  bool have_values = false;
  for (const auto& a : w.attrs) {
    if (a.name == "values") {
      out.attrs.push_back(complex_attr("values", rows));
      have_values = true;
    } else {
      out.attrs.push_back(a);
    }
  }
  if (!have_values) out.attrs.push_back(complex_attr("values", rows));
  return out;
}

int variable_count(const kit::Group& t) {
  int n = 0;
  for (const char* v : {"variable_1", "variable_2", "variable_3"})
    if (t.attr(v)) ++n;
  return n;
}

// library group at the corner, no cells
kit::Group build_header(const kit::Group& shipped, const CornerFacts& corner,
                        const std::string& library_name, HeaderIndex& index) {
  if (shipped.type != "library")
    throw std::invalid_argument("liberty writer: the shipped header " + shipped.where() +
                                " is a " + shipped.type + " group, not a library");
  if (corner.name.empty() || library_name.empty())
    throw std::invalid_argument("liberty writer: empty corner or library name");
  const std::string vdd = format_number(corner.vdd, "corner voltage");
  const std::string temp = format_number(corner.temp, "corner temperature");
  const std::string proc = format_number(corner.process, "corner process");
  if (!(corner.vdd > 0))
    throw std::invalid_argument("liberty writer: corner " + corner.name + " has voltage " + vdd);

  // Drop attributes the kit's own tool declared with define(NAME, library, TYPE): no other reader
  // knows them, and the define() statements are not written.
  std::set<std::string> tool_only = {"simulation"};
  for (const auto& a : shipped.attrs)
    if (a.name == "define" && a.values.size() == 3 && a.values[1] == "library")
      tool_only.insert(a.values[0]);

  kit::Group lib = group("library", {library_name});
  lib.attrs.push_back(complex_attr("technology", {"cmos"}));
  bool have_default_oc = false, have_nom_v = false, have_nom_t = false, have_nom_p = false;
  for (const auto& a : shipped.attrs) {
    if (a.name == "define" || a.name == "technology" || tool_only.count(a.name)) continue;
    if (a.name.rfind("default_wire_load", 0) == 0) continue;
    if (a.name == "default_operating_conditions") {
      lib.attrs.push_back(simple(a.name, corner.name));
      have_default_oc = true;
    } else if (a.name == "nom_voltage") {
      lib.attrs.push_back(simple(a.name, vdd));
      have_nom_v = true;
    } else if (a.name == "nom_temperature") {
      lib.attrs.push_back(simple(a.name, temp));
      have_nom_t = true;
    } else if (a.name == "nom_process") {
      lib.attrs.push_back(simple(a.name, proc));
      have_nom_p = true;
    } else if (a.name == "voltage_map") {
      if (a.values.size() != 2)
        throw std::invalid_argument("liberty writer: " + shipped.file + ":" +
                                    std::to_string(a.line) + ": voltage_map needs two values");
      const kit::Attr one = complex_attr("v", {a.values[1]});
      const double shipped_v = kit::numbers(one, shipped.where()).at(0);
      lib.attrs.push_back(
          complex_attr("voltage_map", {a.values[0], shipped_v != 0.0 ? vdd : format_number(0.0, "")}));
      index.voltages.insert(a.values[0]);
    } else {
      lib.attrs.push_back(a);
    }
  }
  if (!have_default_oc) lib.attrs.push_back(simple("default_operating_conditions", corner.name));
  if (!have_nom_p) lib.attrs.push_back(simple("nom_process", proc));
  if (!have_nom_t) lib.attrs.push_back(simple("nom_temperature", temp));
  if (!have_nom_v) lib.attrs.push_back(simple("nom_voltage", vdd));

  kit::Group oc = group("operating_conditions", {corner.name});
  oc.attrs = {simple("voltage", vdd), simple("process", proc), simple("temperature", temp),
              simple("tree_type", "balanced_tree")};
  bool oc_written = false;
  for (const auto& g : shipped.groups) {
    if (g.type == "operating_conditions") {
      if (!oc_written) lib.groups.push_back(oc);
      oc_written = true;
    } else if (g.type == "wire_load" || g.type == "wire_load_selection" ||
               g.type == "wire_load_table") {
      continue;
    } else if (g.type == "lu_table_template" || g.type == "power_lut_template") {
      index.templates[g.name()] = {g.type, variable_count(g)};
      lib.groups.push_back(g);
    } else if (g.type == "normalized_driver_waveform") {
      lib.groups.push_back(regenerate_driver_waveform(shipped, g));
      if (index.driver_waveform.empty()) index.driver_waveform = g.value("driver_waveform_name");
    } else if (g.type == "cell") {
      continue;
    } else {
      throw std::invalid_argument("liberty writer: " + g.where() + ": header group " + g.type +
                                  " is not one the writer knows how to carry to another corner");
    }
  }
  if (!oc_written) lib.groups.insert(lib.groups.begin(), oc);
  return lib;
}

void check_rising(const std::vector<double>& v, const std::string& what) {
  for (std::size_t i = 0; i < v.size(); ++i) {
    format_number(v[i], what);
    if (i && !(v[i] > v[i - 1]))
      throw std::invalid_argument("liberty writer: " + what + " does not rise at point " +
                                  std::to_string(i));
  }
}

kit::Group table_group(const NamedTable& nt, const HeaderIndex& index, const std::string& where) {
  const Table& t = nt.table;
  const std::string what = where + " " + nt.name;
  const auto it = index.templates.find(t.template_name);
  if (it == index.templates.end())
    throw std::invalid_argument("liberty writer: " + what + ": template \"" + t.template_name +
                                "\" is not defined by the shipped header");
  if (it->second.first != "lu_table_template")
    throw std::invalid_argument("liberty writer: " + what + ": template \"" + t.template_name +
                                "\" is a " + it->second.first + ", not a timing template");
  const int vars = it->second.second;
  const int given = t.index_2.empty() ? 1 : 2;
  if (t.index_1.empty() || vars != given)
    throw std::invalid_argument("liberty writer: " + what + ": " + std::to_string(given) +
                                " index(es) given (index_1 of " + std::to_string(t.index_1.size()) +
                                " points) for template \"" + t.template_name + "\" of " +
                                std::to_string(vars) + " variable(s)");
  const auto rows = static_cast<std::size_t>(t.values.rows());
  const auto cols = static_cast<std::size_t>(t.values.cols());
  const std::size_t want_cols = t.index_2.empty() ? 1 : t.index_2.size();
  if (rows != t.index_1.size() || cols != want_cols)
    throw std::invalid_argument("liberty writer: " + what + ": values are " + std::to_string(rows) +
                                "x" + std::to_string(cols) + ", the indices need " +
                                std::to_string(t.index_1.size()) + "x" + std::to_string(want_cols));
  check_rising(t.index_1, what + " index_1");
  check_rising(t.index_2, what + " index_2");

  kit::Group g = group(nt.name, {t.template_name});
  g.attrs.push_back(complex_attr("index_1", {format_list(t.index_1, what + " index_1")}));
  if (!t.index_2.empty())
    g.attrs.push_back(complex_attr("index_2", {format_list(t.index_2, what + " index_2")}));
  std::vector<std::string> lines;
  if (t.index_2.empty()) {
    std::vector<double> row(rows);
    for (std::size_t i = 0; i < rows; ++i) row[i] = t.values(static_cast<Eigen::Index>(i), 0);
    lines.push_back(format_list(row, what + " values"));
  } else {
    for (std::size_t i = 0; i < rows; ++i) {
      std::vector<double> row(cols);
      for (std::size_t j = 0; j < cols; ++j)
        row[j] = t.values(static_cast<Eigen::Index>(i), static_cast<Eigen::Index>(j));
      lines.push_back(format_list(row, what + " values row " + std::to_string(i)));
    }
  }
  g.attrs.push_back(complex_attr("values", lines));
  return g;
}

void add_if(kit::Group& g, const std::string& name, const std::string& value) {
  if (!value.empty()) g.attrs.push_back(simple(name, value));
}

void add_number(kit::Group& g, const std::string& name, const std::optional<double>& v,
                const std::string& where) {
  if (v) g.attrs.push_back(simple(name, format_number(*v, where + " " + name)));
}

// the one pin of an enable or clock expression, possibly inverted ("!GATE_N"), else empty
std::string single_pin(const std::string& expr) {
  std::string s;
  for (char ch : expr)
    if (ch != ' ' && ch != '(' && ch != ')') s += ch;
  while (!s.empty() && s[0] == '!') s.erase(0, 1);
  if (s.empty() || !(std::isalpha(static_cast<unsigned char>(s[0])) || s[0] == '_')) return "";
  for (char ch : s)
    if (!(std::isalnum(static_cast<unsigned char>(ch)) || ch == '_')) return "";
  return s;
}

// `f` names `id` as a whole word
bool names_word(const std::string& f, const std::string& id) {
  auto word = [](char ch) { return std::isalnum(static_cast<unsigned char>(ch)) || ch == '_'; };
  for (std::size_t at = f.find(id); at != std::string::npos; at = f.find(id, at + 1)) {
    const bool left = at == 0 || !word(f[at - 1]);
    const bool right = at + id.size() >= f.size() || !word(f[at + id.size()]);
    if (left && right) return true;
  }
  return false;
}

// Refuse a latch or flip-flop output without its arc from the enable or clock pin: OpenSTA warns
// "no latch enable found" and a path through the cell has no launch.
void check_sequential_arcs(const Cell& c) {
  std::string en, iq, iqn, what;
  if (c.latch) {
    en = single_pin(c.latch->enable);
    iq = c.latch->iq;
    iqn = c.latch->iqn;
    what = "latch enable";
  } else if (c.ff) {
    en = single_pin(c.ff->clocked_on);
    iq = c.ff->iq;
    iqn = c.ff->iqn;
    what = "flip-flop clock";
  }
  if (en.empty()) return;
  for (const auto& pin : c.pins) {
    if (pin.direction != "output" || pin.function.empty()) continue;
    if (!names_word(pin.function, iq) && !names_word(pin.function, iqn)) continue;
    bool found = false;
    for (const auto& t : pin.timing)
      if (t.related_pin == en && (t.timing_type == "rising_edge" || t.timing_type == "falling_edge"))
        found = true;
    if (!found)
      throw std::invalid_argument("liberty writer: cell " + c.name + " pin " + pin.name +
                                  " has no rising_edge or falling_edge arc from its " + what +
                                  " " + en);
  }
}

kit::Group cell_group(const Cell& c, const HeaderIndex& index, bool partial) {
  if (c.name.empty()) throw std::invalid_argument("liberty writer: a cell has no name");
  const std::string where = "cell " + c.name;
  kit::Group g = group("cell", {c.name});
  g.attrs.push_back(simple("area", format_number(c.area, where + " area")));
  add_if(g, "cell_footprint", c.footprint);
  add_if(g, "clock_gating_integrated_cell", c.clock_gating_integrated_cell);
  // driver waveform: the benches drive the header's ramp, and the kit's cells say so too
  add_if(g, "driver_waveform_fall", index.driver_waveform);
  add_if(g, "driver_waveform_rise", index.driver_waveform);

  if (int(c.latch.has_value()) + int(c.ff.has_value()) + int(c.statetable.has_value()) > 1)
    throw std::invalid_argument("liberty writer: " + where +
                                " has more than one of latch, ff and statetable");
  if (!partial) check_sequential_arcs(c);
  if (c.latch) {
    kit::Group l = group("latch", {c.latch->iq, c.latch->iqn});
    add_if(l, "data_in", c.latch->data_in);
    add_if(l, "enable", c.latch->enable);
    add_if(l, "clear", c.latch->clear);
    add_if(l, "preset", c.latch->preset);
    g.groups.push_back(l);
  }
  if (c.ff) {
    kit::Group f = group("ff", {c.ff->iq, c.ff->iqn});
    add_if(f, "next_state", c.ff->next_state);
    add_if(f, "clocked_on", c.ff->clocked_on);
    add_if(f, "clear", c.ff->clear);
    add_if(f, "preset", c.ff->preset);
    g.groups.push_back(f);
  }
  if (c.statetable) {
    if (c.statetable->inputs.empty() || c.statetable->internal.empty() ||
        c.statetable->table.empty())
      throw std::invalid_argument("liberty writer: " + where + ": statetable lacks its inputs, "
                                  "internal node or table");
    kit::Group st = group("statetable", {c.statetable->inputs, c.statetable->internal});
    st.attrs.push_back(simple("table", c.statetable->table));
    g.groups.push_back(st);
  }
  for (const auto& pg : c.pg_pins) {
    if (!index.voltages.count(pg.voltage_name))
      throw std::invalid_argument("liberty writer: " + where + " pg_pin " + pg.name +
                                  ": voltage_name \"" + pg.voltage_name +
                                  "\" is not in the header's voltage_map");
    kit::Group p = group("pg_pin", {pg.name});
    add_if(p, "pg_type", pg.pg_type);
    add_if(p, "voltage_name", pg.voltage_name);
    add_if(p, "related_bias_pin", pg.related_bias_pin);
    add_if(p, "physical_connection", pg.physical_connection);
    g.groups.push_back(p);
  }
  std::set<std::string> seen;
  for (const auto& pin : c.pins) {
    const std::string pw = where + " pin " + pin.name;
    if (pin.name.empty() || !seen.insert(pin.name).second)
      throw std::invalid_argument("liberty writer: " + where + ": empty or repeated pin name \"" +
                                  pin.name + "\"");
    if (pin.direction != "input" && pin.direction != "output" && pin.direction != "inout" &&
        pin.direction != "internal")
      throw std::invalid_argument("liberty writer: " + pw + ": direction \"" + pin.direction +
                                  "\" is not a Liberty direction");
    kit::Group p = group("pin", {pin.name});
    p.attrs.push_back(simple("direction", pin.direction));
    if (pin.direction == "input") p.attrs.push_back(simple("clock", pin.clock ? "true" : "false"));
    if (!pin.clock_gate_role.empty()) {
      const std::string& r = pin.clock_gate_role;
      if (r != "clock" && r != "enable" && r != "test" && r != "out" && r != "obs")
        throw std::invalid_argument("liberty writer: " + pw + ": clock gate role \"" + r +
                                    "\" is none of clock, enable, test, out, obs");
      p.attrs.push_back(simple("clock_gate_" + r + "_pin", "true"));
    }
    add_number(p, "capacitance", pin.capacitance, pw);
    add_number(p, "rise_capacitance", pin.rise_capacitance, pw);
    add_number(p, "fall_capacitance", pin.fall_capacitance, pw);
    add_number(p, "max_transition", pin.max_transition, pw);
    add_number(p, "max_capacitance", pin.max_capacitance, pw);
    add_if(p, "function", pin.function);
    add_if(p, "state_function", pin.state_function);
    add_if(p, "internal_node", pin.internal_node);
    add_if(p, "related_power_pin", pin.related_power_pin);
    add_if(p, "related_ground_pin", pin.related_ground_pin);
    for (const auto& t : pin.timing) {
      const std::string tw = pw + " timing " + t.related_pin + " " + t.timing_type;
      if (t.related_pin.empty() || t.timing_type.empty())
        throw std::invalid_argument("liberty writer: " + tw + ": related_pin and timing_type are required");
      kit::Group tg = group("timing", {});
      add_if(tg, "related_pin", t.related_pin);
      add_if(tg, "timing_type", t.timing_type);
      add_if(tg, "timing_sense", t.timing_sense);
      add_if(tg, "when", t.when);
      add_if(tg, "sdf_cond", t.sdf_cond);
      add_if(tg, "related_output_pin", t.related_output_pin);
      if (t.tables.empty())
        throw std::invalid_argument("liberty writer: " + tw + " has no table");
      for (const auto& nt : t.tables) tg.groups.push_back(table_group(nt, index, tw));
      p.groups.push_back(tg);
    }
    g.groups.push_back(p);
  }
  return g;
}

// first difference of two headers, cells left out
std::optional<std::string> header_difference(const kit::Group& a, const kit::Group& b,
                                             const std::string& path, bool top) {
  const std::string at = path.empty() ? "" : path + ": ";
  if (a.type != b.type || (!top && a.names != b.names)) {
    auto label = [](const kit::Group& g) {
      std::string s = g.type + " (";
      for (std::size_t i = 0; i < g.names.size(); ++i) s += (i ? "," : "") + g.names[i];
      return s + ")";
    };
    return at + "group " + label(a) + " (line " + std::to_string(a.line) + ") vs " + label(b) +
           " (line " + std::to_string(b.line) + ")";
  }
  const std::size_t na = a.attrs.size(), nb = b.attrs.size();
  for (std::size_t i = 0; i < std::max(na, nb); ++i) {
    if (i >= na)
      return at + "attribute " + b.attrs[i].name + " (line " + std::to_string(b.attrs[i].line) +
             ") only in the second";
    if (i >= nb)
      return at + "attribute " + a.attrs[i].name + " (line " + std::to_string(a.attrs[i].line) +
             ") only in the first";
    const auto& x = a.attrs[i];
    const auto& y = b.attrs[i];
    if (x.name != y.name || x.complex != y.complex || x.values != y.values) {
      auto show = [](const kit::Attr& t) {
        std::string s = t.name + (t.complex ? "(" : " : ");
        for (std::size_t k = 0; k < t.values.size(); ++k) s += (k ? ", " : "") + t.values[k];
        return s + (t.complex ? ")" : "") + " (line " + std::to_string(t.line) + ")";
      };
      return at + "attribute " + show(x) + " vs " + show(y);
    }
  }
  std::vector<const kit::Group*> ga, gb;
  for (const auto& g : a.groups)
    if (g.type != "cell") ga.push_back(&g);
  for (const auto& g : b.groups)
    if (g.type != "cell") gb.push_back(&g);
  for (std::size_t i = 0; i < std::max(ga.size(), gb.size()); ++i) {
    if (i >= ga.size())
      return at + "group " + gb[i]->type + " (" + gb[i]->name() + ") only in the second";
    if (i >= gb.size())
      return at + "group " + ga[i]->type + " (" + ga[i]->name() + ") only in the first";
    const std::string sub = path + (path.empty() ? "" : " / ") + ga[i]->type + " (" +
                            ga[i]->name() + ")";
    if (auto d = header_difference(*ga[i], *gb[i], sub, false)) return d;
  }
  return std::nullopt;
}

// comment items
// A line continues the one above when it starts with a blank or the line above lacks a final
// period; a lower-case start is no sign ("min_pulse_width: ..." starts an item).
std::vector<std::vector<std::string>> comment_items(const std::vector<std::string>& lines) {
  std::vector<std::vector<std::string>> items;
  for (const auto& l : lines) {
    const std::string* above = items.empty() ? nullptr : &items.back().back();
    const bool continues = above && !above->empty() && !l.empty() &&
                           (l[0] == ' ' || above->back() != '.');
    if (continues)
      items.back().push_back(l);
    else
      items.push_back({l});
  }
  return items;
}

// merged header comment: per input its cells and own items, then the common items once
// A single input keeps its comment as written.
std::vector<std::string> merged_comment(const std::vector<std::vector<std::string>>& comments,
                                        const std::vector<std::string>& headings) {
  if (comments.size() == 1) return comments.front();
  std::vector<std::vector<std::vector<std::string>>> items;
  for (const auto& c : comments) items.push_back(comment_items(c));
  std::set<std::vector<std::string>> common(items[0].begin(), items[0].end());
  for (std::size_t i = 1; i < items.size(); ++i) {
    const std::set<std::vector<std::string>> here(items[i].begin(), items[i].end());
    for (auto it = common.begin(); it != common.end();)
      it = here.count(*it) ? std::next(it) : common.erase(it);
  }
  auto indent = [](std::vector<std::string>& out, const std::vector<std::string>& item) {
    for (const auto& l : item) out.push_back(l.empty() ? l : "  " + l);
  };
  std::vector<std::string> out;
  for (std::size_t i = 0; i < items.size(); ++i) {
    out.push_back(headings[i] + ":");
    for (const auto& item : items[i])
      if (!common.count(item)) indent(out, item);
  }
  if (!common.empty()) {
    out.push_back("Every cell:");
    std::set<std::vector<std::string>> written;
    for (const auto& item : items[0])
      if (common.count(item) && written.insert(item).second) indent(out, item);
  }
  return out;
}

std::string read_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("liberty merge: cannot read " + path);
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

}  // namespace

std::string write_library(const kit::Group& shipped_header, const CornerFacts& corner,
                          const std::string& library_name, const std::vector<Cell>& cells,
                          const std::vector<std::string>& comment, bool partial) {
  if (partial && (comment.empty() || comment.front().rfind(kPartialMark, 0) != 0))
    throw std::invalid_argument(std::string("liberty writer: a partial cell's comment must start with \"") +
                                kPartialMark + "\"");
  HeaderIndex index;
  kit::Group lib = build_header(shipped_header, corner, library_name, index);
  std::set<std::string> names;
  for (const auto& c : cells) {
    if (!names.insert(c.name).second)
      throw std::invalid_argument("liberty writer: cell " + c.name + " is given twice");
    lib.groups.push_back(cell_group(c, index, partial));
  }
  std::string out;
  print_group(out, lib, 0, comment);
  return out;
}

void write_file_atomic(const std::string& path, const std::string& text) {
  const fs::path p(path);
  std::error_code ec;
  if (p.has_parent_path()) {
    fs::create_directories(p.parent_path(), ec);
    if (ec)
      throw std::runtime_error("cannot create folder " + p.parent_path().string() + " for " +
                               path + ": " + ec.message());
  }
  const std::string tmp = path + ".tmp." + std::to_string(::getpid());
  {
    std::ofstream out(tmp, std::ios::binary | std::ios::trunc);
    if (!out) throw std::runtime_error("cannot write " + tmp + ": " + std::strerror(errno));
    out.write(text.data(), static_cast<std::streamsize>(text.size()));
    out.close();
    if (!out) {
      fs::remove(tmp, ec);
      throw std::runtime_error("cannot write " + tmp + ": " + std::strerror(errno));
    }
  }
  if (std::rename(tmp.c_str(), path.c_str()) != 0) {
    const std::string why = std::strerror(errno);
    fs::remove(tmp, ec);
    throw std::runtime_error("cannot rename " + tmp + " to " + path + ": " + why);
  }
}

void write_cell_file(const std::string& path, const std::string& text) {
  if (text.size() > kMaxCellFileBytes)
    throw std::runtime_error("liberty writer: " + path + " would be " +
                             std::to_string(text.size()) + " bytes, over the 50 KB limit (" +
                             "kMaxCellFileBytes = " + std::to_string(kMaxCellFileBytes) +
                             " bytes) of a file of one cell");
  write_file_atomic(path, text);
}

std::string merge_libraries(const std::vector<std::string>& paths,
                            const std::string& library_name) {
  if (paths.empty()) throw std::runtime_error("liberty merge: no input file");
  std::vector<kit::Group> libs;
  for (const auto& p : paths) {
    std::error_code ec;
    if (!fs::is_regular_file(p, ec)) throw std::runtime_error("liberty merge: no file " + p);
    libs.push_back(kit::parse_liberty_file(p));
    if (libs.back().type != "library")
      throw std::runtime_error("liberty merge: " + p + " holds a " + libs.back().type +
                               " group, not a library");
  }
  for (std::size_t i = 1; i < libs.size(); ++i)
    if (auto d = header_difference(libs[0], libs[i], "", true))
      throw std::runtime_error("liberty merge: the headers of " + paths[0] + " and " + paths[i] +
                               " differ: " + *d);

  kit::Group merged = group("library", {library_name});
  merged.attrs = libs[0].attrs;
  for (const auto& g : libs[0].groups)
    if (g.type != "cell") merged.groups.push_back(g);
  std::map<std::string, std::string> owner;
  std::vector<std::string> headings;
  std::vector<std::vector<std::string>> comments;
  for (std::size_t i = 0; i < libs.size(); ++i) {
    std::string heading;
    for (const auto& g : libs[i].groups) {
      if (g.type != "cell") continue;
      const auto [it, fresh] = owner.emplace(g.name(), paths[i]);
      if (!fresh)
        throw std::runtime_error("liberty merge: cell " + g.name() + " is in both " + it->second +
                                 " and " + paths[i]);
      merged.groups.push_back(g);
      heading += (heading.empty() ? "" : ", ") + g.name();
    }
    headings.push_back(heading.empty() ? "no cell" : heading);
    comments.push_back(read_header_comment(read_text(paths[i])));
    for (const auto& line : comments.back())
      if (line.rfind(kPartialMark, 0) == 0)
        throw std::runtime_error("liberty merge: " + paths[i] + " holds a partial cell (" + line +
                                 "); a partial cell is never merged into a library");
  }
  std::string out;
  print_group(out, merged, 0, merged_comment(comments, headings));
  return out;
}

}  // namespace decor::liberty
