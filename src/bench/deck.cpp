#include "bench/deck.h"

#include <fmt/format.h>

#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace decor::bench {

std::string render(const std::string& text, const std::map<std::string, std::string>& fields,
                   const std::string& name, bool keep_pdk_root) {
  std::string out;
  std::set<std::string> used;
  size_t i = 0;
  int line = 1;
  while (i < text.size()) {
    char c = text[i];
    if (c == '\n') ++line;
    if (c != '{') {
      out += c;
      ++i;
      continue;
    }
    size_t j = text.find('}', i);
    if (j == std::string::npos) throw std::runtime_error(fmt::format("{}:{}: unclosed field", name, line));
    std::string key = text.substr(i + 1, j - i - 1);
    if (key == "PDK_ROOT" && keep_pdk_root) {
      out += "{PDK_ROOT}";
    } else {
      auto it = fields.find(key);
      if (it == fields.end())
        throw std::runtime_error(fmt::format("{}:{}: unknown field {{{}}}", name, line, key));
      out += it->second;
      used.insert(key);
    }
    i = j + 1;
  }
  for (const auto& [k, v] : fields)
    if (!used.count(k) && !(k == "PDK_ROOT" && keep_pdk_root))
      throw std::runtime_error(fmt::format("{}: field {} given but not in the template", name, k));
  return out;
}

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream ss(text);
  std::string l;
  while (std::getline(ss, l)) lines.push_back(l);
  return lines;
}

std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& cell) {
  std::ifstream in(netlist);
  if (!in) throw std::runtime_error("cannot read the kit's netlist " + netlist);
  std::string l;
  const std::string head = ".subckt " + cell + " ";
  while (std::getline(in, l)) {
    if (l.rfind(head, 0) == 0) {
      std::istringstream ss(l.substr(head.size()));
      std::vector<std::string> ports;
      std::string p;
      while (ss >> p) ports.push_back(p);
      return ports;
    }
  }
  throw std::runtime_error(netlist + ": no subcircuit " + cell);
}

std::string option_text(const std::string& set) {
  // fast: ngspice's defaults, gmin lowered for leakage-level currents; the step is set per point
  if (set == "fast") return "gmin=1e-15";
  if (set == "golden") return "gmin=1e-15 method=gear reltol=1e-5 abstol=1e-14 vntol=1e-7";
  throw std::runtime_error("unknown option set " + set);
}

}  // namespace decor::bench
