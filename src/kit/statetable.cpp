#include "kit/statetable.h"

#include <fmt/format.h>

#include <set>
#include <sstream>

namespace decor::kit {

namespace {

std::vector<std::string> words(const std::string& s) {
  std::istringstream ss(s);
  std::vector<std::string> out;
  for (std::string w; ss >> w;) out.push_back(w);
  return out;
}

// every field, empty ones too: "a,,b," -> a, "", b, ""
std::vector<std::string> split(const std::string& s, char sep) {
  std::vector<std::string> out(1);
  for (char c : s) {
    if (c == sep) out.emplace_back();
    else out.back() += c;
  }
  return out;
}

std::string trim(const std::string& s) {
  const auto b = s.find_first_not_of(" \t\r\n");
  if (b == std::string::npos) return "";
  return s.substr(b, s.find_last_not_of(" \t\r\n") - b + 1);
}

// one symbol of `allowed`
char symbol(const std::string& w, const std::string& allowed, const std::string& field, size_t row,
            const std::string& where) {
  if (w.size() != 1 || w[0] == ' ' || allowed.find(w[0]) == std::string::npos)
    throw LibertyError(fmt::format("{}: statetable row {}: {} '{}' is none of {}", where, row, field, w, allowed));
  return w[0];
}

bool matches(char sym, int level) { return sym == '-' || (sym == 'H') == (level == 1); }

}  // namespace

Statetable parse_statetable(const std::string& inputs, const std::string& node, const std::string& table,
                            const std::string& where) {
  Statetable st;
  st.where = where;
  st.inputs = words(inputs);
  if (st.inputs.empty()) throw LibertyError(fmt::format("{}: statetable names no input", where));
  std::set<std::string> seen;
  for (const auto& n : st.inputs)
    if (!seen.insert(n).second)
      throw LibertyError(fmt::format("{}: statetable names input {} twice", where, n));
  const auto nodes = words(node);
  if (nodes.size() != 1)
    throw LibertyError(fmt::format("{}: statetable node \"{}\" is not one name (one node is read)", where, node));
  st.node = nodes.front();
  if (trim(table).empty()) throw LibertyError(fmt::format("{}: statetable has an empty table", where));
  size_t n = 0;
  for (const auto& text : split(table, ',')) {
    ++n;
    if (trim(text).empty()) throw LibertyError(fmt::format("{}: statetable row {} is empty", where, n));
    const auto fields = split(text, ':');
    if (fields.size() != 3)
      throw LibertyError(fmt::format("{}: statetable row {} \"{}\" has {} field(s), not \"inputs : current : next\"",
                                     where, n, trim(text), fields.size()));
    StatetableRow r;
    const auto in = words(fields[0]);
    if (in.size() != st.inputs.size())
      throw LibertyError(fmt::format("{}: statetable row {} \"{}\" has {} input level(s) for {} input(s)", where, n,
                                     trim(text), in.size(), st.inputs.size()));
    for (const auto& w : in) r.inputs.push_back(symbol(w, "L H -", "input", n, where));
    const auto cur = words(fields[1]), nxt = words(fields[2]);
    if (cur.size() != 1 || nxt.size() != 1)
      throw LibertyError(fmt::format("{}: statetable row {} \"{}\" needs one current and one next value", where, n,
                                     trim(text)));
    r.current = symbol(cur.front(), "L H -", "current value", n, where);
    r.next = symbol(nxt.front(), "L H N -", "next value", n, where);
    st.rows.push_back(r);
  }
  return st;
}

Statetable parse_statetable(const Group& g) {
  if (g.names.size() != 2)
    throw LibertyError(fmt::format("{}: statetable has {} name(s), not (\"inputs\",\"node\")", g.where(),
                                   g.names.size()));
  const Attr* t = g.attr("table");
  if (!t) throw LibertyError(fmt::format("{}: statetable has no table", g.where()));
  if (t->complex || t->values.size() != 1)
    throw LibertyError(fmt::format("{}: statetable's table is not one string", g.where()));
  return parse_statetable(g.names[0], g.names[1], t->values.front(), g.where());
}

int Statetable::input_index(const std::string& name) const {
  for (size_t i = 0; i < inputs.size(); ++i)
    if (inputs[i] == name) return static_cast<int>(i);
  return -1;
}

int Statetable::next(const std::vector<int>& levels, int current) const {
  std::string state;
  for (size_t i = 0; i < levels.size() && i < inputs.size(); ++i)
    state += fmt::format("{}{}={}", i ? " " : "", inputs[i], levels[i]);
  state += fmt::format(", {}={}", node, current);
  if (levels.size() != inputs.size())
    throw std::runtime_error(fmt::format("{}: {} level(s) for a statetable of {} input(s)", where, levels.size(),
                                         inputs.size()));
  for (int l : levels)
    if (l != 0 && l != 1) throw std::runtime_error(fmt::format("{}: level {} is not 0 or 1 ({})", where, l, state));
  if (current != 0 && current != 1)
    throw std::runtime_error(fmt::format("{}: current value {} is not 0 or 1", where, current));
  int value = -1;
  size_t first = 0;
  for (size_t k = 0; k < rows.size(); ++k) {
    const auto& r = rows[k];
    bool hit = matches(r.current, current);
    for (size_t i = 0; hit && i < levels.size(); ++i) hit = matches(r.inputs[i], levels[i]);
    if (!hit) continue;
    if (r.next == '-')
      throw std::runtime_error(fmt::format("{}: statetable row {} leaves {} unspecified at {}", where, k + 1, node,
                                           state));
    const int v = r.next == 'N' ? current : r.next == 'H' ? 1 : 0;
    if (value >= 0 && v != value)
      throw std::runtime_error(fmt::format("{}: statetable rows {} and {} disagree at {}", where, first + 1, k + 1,
                                           state));
    if (value < 0) first = k;
    value = v;
  }
  if (value < 0) throw std::runtime_error(fmt::format("{}: no statetable row matches {}", where, state));
  return value;
}

int Statetable::next_named(const std::map<std::string, int>& levels, int current) const {
  std::vector<int> v(inputs.size(), -1);
  for (const auto& [name, level] : levels) {
    const int i = input_index(name);
    if (i < 0) throw std::runtime_error(fmt::format("{}: {} is no input of the statetable", where, name));
    v[static_cast<size_t>(i)] = level;
  }
  for (size_t i = 0; i < inputs.size(); ++i)
    if (v[i] < 0) throw std::runtime_error(fmt::format("{}: no level for statetable input {}", where, inputs[i]));
  return next(v, current);
}

}  // namespace decor::kit
