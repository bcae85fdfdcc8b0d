#include "report/structure.h"

#include <fmt/format.h>

#include <algorithm>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>

#include "kit/function.h"

namespace decor::report {

namespace {

const std::vector<std::string> kTables = {"cell_rise", "cell_fall", "rise_transition",
                                          "fall_transition", "rise_constraint", "fall_constraint"};

// one timing group: CELL/PIN/RELATED/TYPE, its when and its tables
struct Timing {
  std::string base, pin, when;
  bool has_when = false;   // a when attribute, even an empty one
  std::set<std::string> tables;
  const kit::Group* group = nullptr;
  std::string key() const { return when.empty() ? base : base + "/" + when; }
};

std::vector<Timing> timings(const kit::Group& cell) {
  std::vector<Timing> out;
  for (const auto* pin : cell.children("pin")) {
    for (const auto* t : pin->children("timing")) {
      Timing x;
      x.base = fmt::format("{}/{}/{}/{}", cell.name(), pin->name(), t->value("related_pin"),
                           t->value("timing_type", "combinational"));
      x.pin = pin->name();
      x.when = t->value("when");
      x.has_when = t->attr("when") != nullptr;
      x.group = t;
      for (const auto& name : kTables)
        if (t->child(name)) x.tables.insert(name);
      out.push_back(x);
    }
  }
  return out;
}

// key of a timing group -> its table names
std::map<std::string, std::set<std::string>> timing_groups(const std::vector<Timing>& all) {
  std::map<std::string, std::set<std::string>> out;
  for (const auto& t : all) {
    auto& tables = out[t.key()];
    tables.insert(t.tables.begin(), t.tables.end());
  }
  return out;
}

// A written cell's ff group as the coverage rule reads it: next_state, IQ and IQ_N, the clock pins,
// the non-clock inputs in pin order, each output's function. `error` (FILE:LINE first) when the
// group cannot be read.
struct Flop {
  std::optional<kit::Function> next_state;
  std::string iq, iq_n, error;
  std::set<std::string> clocks;
  std::vector<std::string> data;               // non-clock inputs, in pin order
  std::map<std::string, std::string> outputs;  // output pin -> its function
  std::set<std::string> pins;                  // every pin of the cell
};

Flop read_flop(const kit::Group& cell, const kit::Group& ff) {
  Flop f;
  auto at = [&](const char* name) {
    const kit::Attr* a = ff.attr(name);
    return a ? fmt::format("{}:{}", ff.file, a->line) : ff.where();
  };
  if (ff.names.size() != 2) {
    f.error = fmt::format("{}: ff group of {} names {} state variables, not IQ and IQ_N", ff.where(), cell.name(),
                          ff.names.size());
    return f;
  }
  f.iq = ff.names[0];
  f.iq_n = ff.names[1];
  for (const auto* p : cell.children("pin")) {
    f.pins.insert(p->name());
    if (p->value("direction") == "output") f.outputs[p->name()] = p->value("function");
  }
  try {
    const std::string clocked_on = ff.value("clocked_on");
    if (clocked_on.empty()) {
      f.error = fmt::format("{}: ff group of {} has no clocked_on", ff.where(), cell.name());
      return f;
    }
    f.clocks = kit::Function::parse(clocked_on, at("clocked_on")).names();
    if (ff.value("next_state").empty()) {
      f.error = fmt::format("{}: ff group of {} has no next_state", ff.where(), cell.name());
      return f;
    }
    f.next_state = kit::Function::parse(ff.value("next_state"), at("next_state"));
  } catch (const std::exception& e) {
    f.error = e.what();
    return f;
  }
  for (const auto* p : cell.children("pin"))
    if (p->value("direction") == "input" && !f.clocks.count(p->name())) f.data.push_back(p->name());
  for (const auto& n : f.next_state->names())
    if (n != f.iq && n != f.iq_n && std::find(f.data.begin(), f.data.end(), n) == f.data.end()) {
      f.error = fmt::format("{}: next_state \"{}\" names {}, which is neither a non-clock input nor {} or {}",
                            at("next_state"), f.next_state->text(), n, f.iq, f.iq_n);
      return f;
    }
  return f;
}

// The written groups with whens of one kit group without a when, against the states in which the
// group's pin decides next_state.
struct Cover {
  std::vector<std::map<std::string, int>> states;   // every decisive state: non-clock inputs and IQ
  std::optional<std::map<std::string, int>> first_uncovered;
  std::vector<bool> used;                           // per written group: covers a decisive state
};

Cover cover(const Flop& f, const std::string& pin, const std::vector<std::map<std::string, int>>& whens) {
  std::vector<std::string> vars;
  for (const auto& d : f.data)
    if (d != pin) vars.push_back(d);
  vars.push_back(f.iq);
  if (vars.size() > 20) throw std::runtime_error("more than 20 inputs to enumerate");
  Cover c;
  c.used.assign(whens.size(), false);
  for (unsigned k = 0; k < (1u << vars.size()); ++k) {
    std::map<std::string, int> s;
    for (size_t i = 0; i < vars.size(); ++i) s[vars[i]] = static_cast<int>((k >> (vars.size() - 1 - i)) & 1u);
    auto v = s;
    v[f.iq_n] = 1 - s[f.iq];
    v[pin] = 0;
    const int lo = f.next_state->eval(v);
    v[pin] = 1;
    if (f.next_state->eval(v) == lo) continue;
    c.states.push_back(s);
    bool covered = false;
    for (size_t w = 0; w < whens.size(); ++w) {
      bool ok = true;
      for (const auto& [n, lv] : whens[w]) {
        auto it = s.find(n);
        ok &= it != s.end() && it->second == lv;
      }
      if (ok) covered = c.used[w] = true;
    }
    if (!covered && !c.first_uncovered) c.first_uncovered = s;
  }
  return c;
}

// a state as a when text in the cell's pin names: IQ through the output of function IQ (or IQ_N)
std::string state_text(const Flop& f, const std::map<std::string, int>& s) {
  std::map<std::string, int> levels;
  std::vector<std::string> order = f.data;
  for (const auto& [n, v] : s) {
    if (n != f.iq) {
      levels[n] = v;
      continue;
    }
    std::string q = f.iq;
    int lv = v;
    for (const auto& [o, fn] : f.outputs)
      if (fn == f.iq) {
        q = o;
        break;
      }
    if (q == f.iq)
      for (const auto& [o, fn] : f.outputs)
        if (fn == f.iq_n) {
          q = o;
          lv = 1 - v;
          break;
        }
    levels[q] = lv;
    order.push_back(q);
  }
  return kit::when_text(levels, order);
}

}  // namespace

std::set<std::string> pending_keys(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read the pending list " + path);
  std::set<std::string> keys;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream ss(line);
    std::string key;
    if (!(ss >> key) || key[0] == '#') continue;
    keys.insert(key);
  }
  return keys;
}

std::vector<StructureFinding> compare_structure(const kit::Group& written, const kit::Group& shipped,
                                                const std::set<std::string>& pending, const std::string& corner) {
  std::vector<StructureFinding> out;
  for (const auto* cell : written.children("cell")) {
    const kit::Group* kit_cell = shipped.child("cell", cell->name());
    if (!kit_cell) {
      out.push_back({"notbuilt:structure:" + cell->name(),
                     fmt::format("{}: the kit has no cell {} to compare with", cell->where(), cell->name()),
                     true});
      continue;
    }
    const kit::Group* ff = cell->child("ff");
    auto mine_all = timings(*cell);
    const auto theirs_all = timings(*kit_cell);

    // A flop's written whens read over the written cell's pins; a garbled one (an empty one too)
    // fails here, once, and an empty one matches no group.
    std::vector<std::optional<std::map<std::string, int>>> levels_of(mine_all.size());
    if (ff) {
      std::set<std::string> pins;
      for (const auto* p : cell->children("pin")) pins.insert(p->name());
      std::vector<Timing> kept;
      std::vector<std::optional<std::map<std::string, int>>> kept_levels;
      for (const auto& t : mine_all) {
        std::optional<std::map<std::string, int>> lv;
        if (t.has_when) {
          try {
            lv = kit::when_levels(t.when, pins, t.group->where());
          } catch (const std::exception& e) {
            out.push_back({"notbuilt:structure:" + t.key(), e.what(), true});
          }
          if (t.when.empty()) continue;
        }
        kept.push_back(t);
        kept_levels.push_back(lv);
      }
      mine_all = kept;
      levels_of = kept_levels;
    }
    auto mine = timing_groups(mine_all);
    auto theirs = timing_groups(theirs_all);

    std::optional<Flop> flop;
    if (ff) {
      flop = read_flop(*cell, *ff);
      if (!flop->error.empty()) out.push_back({"notbuilt:structure:" + cell->name(), flop->error, true});
    }
    std::set<std::string> covering;   // written keys that cover a kit group without a when

    // pending rows of a kit group: notbuilt:structure:KEY, or missed:arc:CELL/CORNER/PIN/RELATED/TYPE
    auto listed_by = [&](const std::string& key) -> std::string {
      const std::string row = "notbuilt:structure:" + key;
      if (pending.count(row)) return row;
      if (!corner.empty()) {
        const auto slash = key.find('/');
        const std::string missed = "missed:arc:" + key.substr(0, slash) + "/" + corner + key.substr(slash);
        if (pending.count(missed)) return missed;
      }
      return "";
    };
    // Groups left out at this corner stand in the pending list with their when
    // (missed:arc:CELL/CORNER/PIN/RELATED/TYPE/WHEN): those rows, when the written whens and theirs
    // together cover every state in which the pin decides the next state; else empty.
    auto listed_with_whens = [&](const std::string& key, const std::string& pin,
                                 std::vector<std::map<std::string, int>> whens) -> std::string {
      if (corner.empty() || !flop || !flop->error.empty()) return "";
      const auto slash = key.find('/');
      const std::string prefix = "missed:arc:" + key.substr(0, slash) + "/" + corner + key.substr(slash) + "/";
      std::set<std::string> pins;
      for (const auto* p : cell->children("pin")) pins.insert(p->name());
      std::string rows;
      for (const auto& k : pending) {
        if (k.rfind(prefix, 0) != 0) continue;
        std::map<std::string, int> lv;
        try {
          for (const auto& [n, v] : kit::when_levels(k.substr(prefix.size()), pins, "signoff/pending " + k)) {
            auto o = flop->outputs.find(n);
            if (o == flop->outputs.end()) lv[n] = v;
            else if (o->second == flop->iq) lv[flop->iq] = v;
            else if (o->second == flop->iq_n) lv[flop->iq] = 1 - v;
          }
        } catch (const std::exception&) {
          continue;   // a row whose when is no when of this cell lists nothing here
        }
        whens.push_back(lv);
        rows += (rows.empty() ? "" : ", ") + k;
      }
      if (rows.empty()) return "";
      try {
        const Cover all = cover(*flop, pin, whens);
        return all.states.empty() || all.first_uncovered ? "" : rows;
      } catch (const std::exception&) {
        return "";
      }
    };
    auto check_tables = [&](const std::string& key, const std::set<std::string>& want,
                            const std::set<std::string>& have) {
      const std::string row = "notbuilt:structure:" + key;
      for (const auto& t : want) {
        if (have.count(t)) continue;
        const std::string trow = row + ":" + t;
        const bool listed = pending.count(trow) != 0;
        out.push_back({trow, fmt::format("timing group {} lacks its {} table{}", key, t,
                                         listed ? " (listed in signoff/pending)" : ""), !listed});
      }
    };

    for (const auto& [key, tables] : theirs) {
      const std::string row = "notbuilt:structure:" + key;
      auto it = mine.find(key);
      if (it != mine.end()) {
        check_tables(key, tables, it->second);
        continue;
      }
      // A kit group without a when, on a non-clock input of a written flop: covered by the written
      // groups of the same (pin, related_pin, timing_type) whose whens together hold every state in
      // which the pin decides next_state.
      const Timing* kit_t = nullptr;
      for (const auto& t : theirs_all)
        if (t.key() == key) kit_t = &t;
      std::vector<size_t> cands;
      for (size_t i = 0; i < mine_all.size(); ++i)
        if (!mine_all[i].when.empty() && mine_all[i].base == key) cands.push_back(i);
      const bool flop_rule = kit_t && kit_t->when.empty() && flop && flop->error.empty() && !cands.empty() &&
                             std::find(flop->data.begin(), flop->data.end(), kit_t->pin) != flop->data.end();
      if (!flop_rule) {
        std::string listed = listed_by(key);
        // every covering group left out: the listed groups' whens alone must cover
        if (listed.empty() && kit_t && kit_t->when.empty() && flop && flop->error.empty() &&
            std::find(flop->data.begin(), flop->data.end(), kit_t->pin) != flop->data.end())
          listed = listed_with_whens(key, kit_t->pin, {});
        out.push_back({row, fmt::format("timing group {} is missing{}", key,
                                        listed.empty() ? "" : " (listed in signoff/pending)"), listed.empty()});
        continue;
      }
      for (size_t i : cands) covering.insert(mine_all[i].key());
      // each readable when as levels of the state's names: an output's literal through its function
      std::vector<std::map<std::string, int>> whens;
      std::vector<size_t> read;   // index into mine_all of each entry of whens
      for (size_t i : cands) {
        if (!levels_of[i]) continue;   // garbled: its finding is out already
        std::map<std::string, int> lv;
        std::string bad;
        for (const auto& [n, v] : *levels_of[i]) {
          auto o = flop->outputs.find(n);
          if (o == flop->outputs.end()) {
            if (n == kit_t->pin || flop->clocks.count(n) ||
                std::find(flop->data.begin(), flop->data.end(), n) == flop->data.end())
              bad = fmt::format("holds {}, which the states of {} leave free (the group's own pin, a clock or "
                                "an internal pin)", n, kit_t->pin);
            lv[n] = v;
          } else if (o->second == flop->iq || o->second == flop->iq_n) {
            const int q = o->second == flop->iq ? v : 1 - v;
            if (lv.count(flop->iq) && lv[flop->iq] != q)
              bad = fmt::format("holds outputs that disagree on {}", flop->iq);
            lv[flop->iq] = q;
          } else {
            bad = fmt::format("names output {}, whose function \"{}\" is neither {} nor {}", n, o->second,
                              flop->iq, flop->iq_n);
          }
        }
        if (!bad.empty()) {
          out.push_back({"notbuilt:structure:" + mine_all[i].key(),
                         fmt::format("{}: when \"{}\" {}", mine_all[i].group->where(), mine_all[i].when, bad), true});
          continue;
        }
        whens.push_back(lv);
        read.push_back(i);
      }
      Cover c;
      try {
        c = cover(*flop, kit_t->pin, whens);
      } catch (const std::exception& e) {
        out.push_back({row, fmt::format("timing group {}: {}", key, e.what()), true});
        continue;
      }
      std::vector<std::string> names;
      for (size_t i : cands) names.push_back("\"" + mine_all[i].when + "\"");
      std::string joined;
      for (const auto& n : names) joined += (joined.empty() ? "" : ", ") + n;
      if (c.states.empty() || c.first_uncovered) {
        const std::string why =
            c.states.empty()
                ? fmt::format("{} decides next_state \"{}\" in no state, so the written groups with whens ({}) "
                              "cover nothing", kit_t->pin, flop->next_state->text(), joined)
                : fmt::format("the written groups with whens ({}) leave {} uncovered, a state in which {} decides "
                              "next_state \"{}\"", joined, state_text(*flop, *c.first_uncovered), kit_t->pin,
                              flop->next_state->text());
        std::string listed = listed_by(key);
        if (listed.empty() && !c.states.empty()) listed = listed_with_whens(key, kit_t->pin, whens);
        out.push_back({row, fmt::format("timing group {}: {}{}", key, why,
                                        listed.empty() ? "" : " (listed in signoff/pending as " + listed + ")"),
                       listed.empty()});
      }
      for (size_t w = 0; w < read.size(); ++w) {
        const Timing& t = mine_all[read[w]];
        if (c.used[w])
          check_tables(t.key(), tables, t.tables);
        else
          out.push_back({"", fmt::format("timing group {} covers no state in which {} decides next_state", t.key(),
                                         kit_t->pin), false});
      }
    }
    for (const auto& [key, tables] : mine)
      if (!theirs.count(key) && !covering.count(key))
        out.push_back({"", fmt::format("timing group {} is written but the kit's cell has none", key),
                       false});
  }
  return out;
}

}  // namespace decor::report
