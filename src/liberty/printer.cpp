#include "liberty/printer.h"

#include <cmath>
#include <cstdio>
#include <regex>
#include <set>
#include <stdexcept>

namespace decor::liberty {

namespace {

// always quoted: names and Boolean expressions, even one that looks like a number (function :
// "1" of a tie cell)
const std::set<std::string>& always_quoted() {
  static const std::set<std::string> s = {
      "index_1",        "index_2",          "index_3",          "values",
      "function",       "when",             "sdf_cond",         "related_pin",
      "related_output_pin", "related_power_pin", "related_ground_pin", "related_bias_pin",
      "next_state",     "clocked_on",       "clocked_on_also",  "data_in",
      "enable",         "enable_also",      "clear",            "preset",
      "three_state",    "power_down_function", "state_function", "internal_node",
      "cell_footprint", "driver_waveform_name", "pg_type",      "voltage_name",
      "direction",      "clock",            "timing_type",      "timing_sense",
      "physical_connection", "variable_1",  "variable_2",       "variable_3",
      "table",          "clock_gating_integrated_cell"};
  return s;
}

bool is_number(const std::string& s) {
  static const std::regex re(R"(^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$)");
  return std::regex_match(s, re);
}

std::string quoted(const std::string& v, bool force) {
  if (v.find('"') != std::string::npos)
    throw std::invalid_argument("liberty printer: a value holds a double quote: " + v);
  if (v.find('\n') != std::string::npos)
    throw std::invalid_argument("liberty printer: a value holds a line break: " + v);
  if (!force && is_number(v)) return v;
  return "\"" + v + "\"";
}

std::string pad(int depth) { return std::string(static_cast<std::size_t>(depth) * 4, ' '); }

}  // namespace

std::string format_number(double v, const std::string& what) {
  if (!std::isfinite(v))
    throw std::invalid_argument("liberty writer: " + what + " is not a finite number");
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.10f", v);
  std::string s = buf;
  if (s == "-0.0000000000") s = "0.0000000000";
  return s;
}

std::string format_list(const std::vector<double>& v, const std::string& what) {
  std::string s;
  for (std::size_t i = 0; i < v.size(); ++i) {
    if (i) s += ", ";
    s += format_number(v[i], what + " [" + std::to_string(i) + "]");
  }
  return s;
}

void print_group(std::string& out, const kit::Group& g, int depth,
                 const std::vector<std::string>& comment) {
  out += pad(depth) + g.type + " (";
  for (std::size_t i = 0; i < g.names.size(); ++i) {
    if (i) out += ",";
    out += quoted(g.names[i], true);
  }
  out += ") {\n";
  if (!comment.empty()) {
    out += pad(depth + 1) + "/*\n";
    for (const auto& line : comment) {
      if (line.find("*/") != std::string::npos || line.find('\n') != std::string::npos)
        throw std::invalid_argument("liberty writer: a comment line holds \"*/\" or a line break: " +
                                    line);
      out += pad(depth + 1) + " *" + (line.empty() ? "" : " " + line) + "\n";
    }
    out += pad(depth + 1) + " */\n";
  }
  const auto& aq = always_quoted();
  for (const auto& a : g.attrs) {
    const bool force = aq.count(a.name) > 0;
    if (!a.complex) {
      if (a.values.size() != 1)
        throw std::invalid_argument("liberty printer: simple attribute " + a.name + " of " +
                                    g.type + " has " + std::to_string(a.values.size()) +
                                    " values");
      out += pad(depth + 1) + a.name + " : " + quoted(a.values[0], force) + ";\n";
      continue;
    }
    out += pad(depth + 1) + a.name + "(";
    for (std::size_t i = 0; i < a.values.size(); ++i) {
      if (i) {
        // table rows one a line, backslash-continued as the kit writes them
        if (a.name == "values")
          out += ", \\\n" + pad(depth + 2);
        else
          out += ", ";
      }
      out += quoted(a.values[i], force);
    }
    out += ");\n";
  }
  for (const auto& sub : g.groups) print_group(out, sub, depth + 1);
  out += pad(depth) + "}\n";
}

std::vector<std::string> read_header_comment(const std::string& text) {
  std::vector<std::string> lines;
  const auto lib = text.find("library");
  if (lib == std::string::npos) return lines;
  const auto brace = text.find('{', lib);
  if (brace == std::string::npos) return lines;
  auto p = text.find_first_not_of(" \t\r\n", brace + 1);
  if (p == std::string::npos || text.compare(p, 2, "/*") != 0) return lines;
  const auto end = text.find("*/", p + 2);
  if (end == std::string::npos) return lines;
  const std::string body = text.substr(p + 2, end - (p + 2));
  std::vector<std::string> raw;
  std::size_t s = 0;
  while (true) {
    const auto nl = body.find('\n', s);
    raw.push_back(body.substr(s, nl == std::string::npos ? std::string::npos : nl - s));
    if (nl == std::string::npos) break;
    s = nl + 1;
  }
  // Skip the first and last pieces: they hold what shares a line with "/*" and "*/", the block's
  // frame, empty as print_group writes it.
  for (std::size_t i = 1; i + 1 < raw.size(); ++i) {
    std::string l = raw[i];
    const auto q = l.find_first_not_of(" \t");
    l = q == std::string::npos ? std::string() : l.substr(q);
    if (!l.empty() && l[0] == '*') l.erase(0, 1);
    if (!l.empty() && l[0] == ' ') l.erase(0, 1);
    lines.push_back(l);
  }
  return lines;
}

}  // namespace decor::liberty
