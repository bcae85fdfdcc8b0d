#include "app/verify.h"

#include <fmt/format.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <random>
#include <nlohmann/json.hpp>
#include <regex>
#include <set>
#include <sstream>

#include "app/env.h"
#include "bench/characterise.h"
#include "bench/deck.h"
#include "bench/unseen.h"
#include "liberty/printer.h"
#include "liberty/writer.h"
#include "report/accuracy.h"
#include "report/structure.h"
#include "spice/session.h"

namespace fs = std::filesystem;

namespace decor::app {

namespace {

constexpr unsigned kScoreSeed = 1;
constexpr int kScorePoints = 2;   // a table

struct WrittenArc {
  config::ArcDecl arc;
  const kit::Group* timing = nullptr;
};

// side levels of a `when` of literals joined by '&' ("D&!SCE"); a literal must name a pin
std::map<std::string, int> when_levels(const std::string& when, const std::set<std::string>& pins,
                                       const std::string& where) {
  std::map<std::string, int> out;
  std::stringstream ss(when);
  for (std::string lit; std::getline(ss, lit, '&');) {
    lit.erase(std::remove_if(lit.begin(), lit.end(), [](unsigned char ch) { return std::isspace(ch); }), lit.end());
    const bool neg = !lit.empty() && lit[0] == '!';
    const std::string pin = neg ? lit.substr(1) : lit;
    if (pin.empty() || !pins.count(pin))
      throw std::runtime_error(fmt::format("{}: when \"{}\" names no pin '{}'", where, when, pin));
    out[pin] = neg ? 0 : 1;
  }
  return out;
}

std::vector<WrittenArc> arcs_of(const kit::Group& cell) {
  std::set<std::string> pins;
  std::map<std::string, std::string> function;
  for (const auto* p : cell.children("pin")) {
    pins.insert(p->name());
    function[p->name()] = p->value("function");
  }
  // latch: data_in, enable and its active level, the output that shows the stored value
  const kit::Group* latch = cell.child("latch");
  std::string data_in, enable, stored_out;
  int enable_level = 1;
  if (latch) {
    data_in = latch->value("data_in");
    enable = latch->value("enable");
    if (!enable.empty() && enable[0] == '!') {
      enable = enable.substr(1);
      enable_level = 0;
    }
    for (const auto& [pin, f] : function)
      if (!latch->names.empty() && f == latch->names.front()) stored_out = pin;
  }
  std::vector<WrittenArc> out;
  for (const auto* p : cell.children("pin")) {
    for (const auto* t : p->children("timing")) {
      WrittenArc w;
      w.timing = t;
      config::ArcDecl& a = w.arc;
      a.pin = p->name();
      a.related_pin = t->value("related_pin");
      a.timing_type = t->value("timing_type", "combinational");
      a.timing_sense = t->value("timing_sense");
      a.origin = t->where();
      if (!pins.count(a.related_pin))
        throw std::runtime_error(fmt::format("{}: related_pin '{}' is no pin of {}", a.origin, a.related_pin, cell.name()));
      const std::string when = t->value("when");
      if (!when.empty()) a.side = when_levels(when, pins, a.origin);
      const bool from_enable = latch && a.related_pin == enable;
      const std::string closing = enable_level ? "falling" : "rising";
      const std::string opening = enable_level ? "rising" : "falling";
      if (a.timing_type == "combinational") {
        a.bench = "delay";
        if (latch && a.related_pin == data_in) a.side[enable] = enable_level;
        else if (when.empty() && pins.size() > 2)
          throw std::runtime_error(fmt::format("{}: no when and no latch to tell the side state of {}", a.origin,
                                               a.related_pin));
      } else if (from_enable && a.timing_type == opening + "_edge") {
        a.bench = "gate_delay";
        a.data = data_in;
      } else if (from_enable && (a.timing_type == "setup_" + closing || a.timing_type == "hold_" + closing)) {
        a.bench = a.timing_type.rfind("setup", 0) == 0 ? "setup" : "hold";
        a.output = stored_out;
        if (a.output.empty())
          throw std::runtime_error(fmt::format("{}: no output pin shows the latch's stored value", a.origin));
      } else if (a.timing_type == "min_pulse_width" && latch && a.pin == enable) {
        a.bench = "pulse_width";
        a.data = data_in;
        a.output = t->value("related_output_pin");
        a.level = t->child("rise_constraint") ? "high" : "low";
        if (a.output.empty())
          throw std::runtime_error(fmt::format("{}: min_pulse_width without related_output_pin", a.origin));
      } else {
        throw std::runtime_error(fmt::format("{}: no bench for timing_type {} from {} to {}", a.origin,
                                             a.timing_type, a.related_pin, a.pin));
      }
      if (!when.empty() && a.bench != "delay")
        throw std::runtime_error(fmt::format("{}: a when on {} is not built yet", a.origin, a.timing_type));
      out.push_back(w);
    }
  }
  return out;
}

// one written table as a set of its own
bench::TableSet table_set(const kit::Group& timing, const std::vector<std::string>& names) {
  bench::TableSet t;
  for (const auto& n : names) {
    const kit::Group* g = timing.child(n);
    if (!g) throw std::runtime_error(fmt::format("{}: no {} table", timing.where(), n));
    std::vector<double> i1, i2;
    if (const auto* a = g->attr("index_1")) i1 = kit::numbers(*a, g->where());
    if (const auto* a = g->attr("index_2")) i2 = kit::numbers(*a, g->where());
    const kit::Attr* va = g->attr("values");
    if (!va || i1.empty()) throw std::runtime_error(fmt::format("{}: {} has no index_1 or values", g->where(), n));
    const auto v = kit::numbers(*va, g->where());
    const size_t cols = i2.empty() ? 1 : i2.size();
    if (v.size() != i1.size() * cols)
      throw std::runtime_error(fmt::format("{}: {} values for a {}x{} table", g->where(), v.size(), i1.size(), cols));
    if (t.tables.empty()) {
      t.template_name = g->name();
      t.index_1 = i1;
      t.index_2 = i2;
    } else if (i1 != t.index_1 || i2 != t.index_2) {
      throw std::runtime_error(fmt::format("{}: {} has another grid than the group's other tables", g->where(), n));
    }
    Eigen::MatrixXd m(static_cast<Eigen::Index>(i1.size()), static_cast<Eigen::Index>(cols));
    for (size_t r = 0; r < i1.size(); ++r)
      for (size_t k = 0; k < cols; ++k) m(static_cast<Eigen::Index>(r), static_cast<Eigen::Index>(k)) = v[r * cols + k];
    t.tables[n] = m;
  }
  return t;
}

// a grid larger than its template's has been refined: every interval is checked
bench::PointRule rule_for(const bench::TableSet& t, const kit::HeaderFacts& h) {
  const auto* tmpl = h.find_template(t.template_name);
  if (!tmpl) return bench::PointRule::EveryInterval;
  const size_t n1 = tmpl->index.size() > 0 ? tmpl->index[0].size() : 0;
  const size_t n2 = tmpl->index.size() > 1 ? tmpl->index[1].size() : 0;
  const bool refined = t.index_1.size() != n1 || (!t.index_2.empty() && t.index_2.size() != n2);
  return refined ? bench::PointRule::EveryInterval : bench::PointRule::Picked;
}

double comment_number(const std::string& comment, const std::string& pattern, const std::string& file) {
  std::smatch m;
  if (!std::regex_search(comment, m, std::regex(pattern)))
    throw std::runtime_error(fmt::format("{}: the header comment does not state \"{}\"", file, pattern));
  return std::stod(m[1]);
}

}  // namespace

std::vector<config::ArcDecl> written_arcs(const kit::Group& cell) {
  std::vector<config::ArcDecl> out;
  for (const auto& w : arcs_of(cell)) out.push_back(w.arc);
  return out;
}

int cmd_verify(const VerifyArgs& a) {
  if (a.libs.empty()) throw std::runtime_error("decor verify: no library given");
  auto ccfg = config::read_corner_config(a.config_dir + "/corners.toml");
  const auto pending = report::pending_keys(a.pending);
  const std::string tmpl = bench::read_text("templates/cell_tran.sp");
  const std::string libref = fmt::format("{}/{}/libs.ref/{}", pdk_root(), ccfg.pdk, ccfg.library);
  int misses = 0;
  for (const auto& path : a.libs) {
    const std::string text = bench::read_text(path);
    kit::Group lib = kit::parse_liberty_text(text, path);
    const auto hdr = kit::read_header(lib);
    const std::string corner = hdr.operating_conditions;
    const CornerRow cr = find_corner(a.corners_file, corner);
    std::string comment;
    for (const auto& l : liberty::read_header_comment(text)) comment += l + "\n";
    const double load_pf = comment_number(comment, R"(load the watched output with ([-+0-9.eE]+) pF)", path);
    const double aux_ns = comment_number(comment, R"(a slew of ([-+0-9.eE]+) ns)", path);
    nlohmann::json run;
    run["corner"] = corner;
    run["run_id"] = run_id();
    run["library"] = path;
    run["stage"] = "verify";
    run["tables"] = nlohmann::json::array();
    run["left_out"] = nlohmann::json::array();
    // random points: a score beside the gate, from a fixed seed
    nlohmann::json score = run;
    score["stage"] = fmt::format("random points, a score (seed {})", kScoreSeed);
    std::mt19937 rng(kScoreSeed);
    for (const auto* cell : lib.children("cell")) {
      const auto arcs = arcs_of(*cell);
      config::CellDecl decl;
      decl.name = cell->name();
      decl.file = path;
      decl.constraint_load_pf = load_pf;
      decl.aux_slew_ns = aux_ns;
      for (const auto* p : cell->children("pin")) decl.pins.push_back({p->name(), p->value("direction"), "", false});
      for (const auto& w : arcs) decl.arcs.push_back(w.arc);
      const auto ports = bench::subckt_ports(libref + "/spice/" + ccfg.library + ".spice", decl.name);
      bench::RunnerSetup rs;
      rs.cell = decl.name;
      rs.corner = corner;
      rs.process = cr.process;
      rs.vdd = hdr.voltage;
      rs.temp = hdr.temperature;
      rs.pdk_root = pdk_root();
      rs.deck_text = bench::cell_deck(tmpl, ccfg.pdk, ccfg.library, decl, ports, corner, cr.process,
                                      hdr.voltage, hdr.temperature, "fast");
      rs.kit_record = kit_record(ccfg.pdk, ccfg.library);
      rs.run_id = run["run_id"];
      const std::string run_dir = fmt::format("{}/{}/{}", a.run_root, corner, decl.name);
      fs::create_directories(run_dir);
      rs.db_path = run_dir + "/results.sqlite";
      bench::Runner runner(rs);
      bench::CharSetup cs;
      cs.decl = decl;
      cs.th = bench::thresholds(hdr);
      cs.vdd = hdr.voltage;
      cs.ports = ports;
      const bench::Ctx c = bench::make_ctx(runner, cs);
      for (const auto& w : arcs) {
        std::vector<bench::TableSet> sets;
        if (w.arc.bench == "delay" || w.arc.bench == "gate_delay") {
          sets.push_back(table_set(*w.timing, {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}));
        } else {
          for (const char* n : {"rise_constraint", "fall_constraint"})
            if (w.timing->child(n)) sets.push_back(table_set(*w.timing, {n}));
          if (sets.empty()) throw std::runtime_error(w.arc.origin + ": no constraint table");
        }
        for (const auto& t : sets) {
          bench::Memo memo;
          const auto chk = bench::check_unseen(c, w.arc, t, rule_for(t, hdr), memo);
          if (!chk.error.empty())
            throw std::runtime_error(fmt::format("{}: {}: {}", w.arc.origin, bench::arc_name(w.arc), chk.error));
          for (const auto& u : chk.tables) {
            run["tables"].push_back(bench::unseen_json(u, decl.name, w.arc.pin, w.arc.related_pin, w.arc.timing_type));
            std::cout << fmt::format("{} {} {} {} {}x{}: worst {:.2f} ps over {} points, bound {}{}\n",
                                     u.pass ? "pass" : "MISS", corner, bench::arc_name(w.arc), u.table,
                                     t.index_1.size(), std::max<size_t>(1, t.index_2.size()), u.worst * 1e3,
                                     u.points.size(),
                                     u.pct > 0 ? fmt::format("{}% or {} ps", u.pct, u.abs_ns * 1e3)
                                               : fmt::format("{} ps", u.abs_ns * 1e3),
                                     u.pass ? "" : " (the gate is missed)");
            misses += !u.pass;
          }
          const auto sc = bench::check_points(c, w.arc, t, bench::random_points(t, kScorePoints, rng), memo);
          if (!sc.error.empty())
            throw std::runtime_error(fmt::format("{}: {}: {}", w.arc.origin, bench::arc_name(w.arc), sc.error));
          for (const auto& u : sc.tables) {
            score["tables"].push_back(bench::unseen_json(u, decl.name, w.arc.pin, w.arc.related_pin, w.arc.timing_type));
            std::cout << fmt::format("score {} {} {}: worst {:.2f} ps at {} random points{}\n", corner,
                                     bench::arc_name(w.arc), u.table, u.worst * 1e3, u.points.size(),
                                     u.pass ? "" : " (over the bound; a score, not a gate)");
          }
        }
      }
      // arcs left out by refinement: each listed with its error, nothing listed that was written
      const std::string lo_path = fmt::format("{}/{}/{}.left-out", a.cells_root, corner, decl.name);
      std::set<std::string> left;
      if (fs::exists(lo_path)) {
        std::istringstream ss(bench::read_text(lo_path));
        // CELL/CORNER/PIN/RELATED/TYPE TABLE worst X ps: REASON, as decor char writes it
        const std::regex form(R"(^(\S+) (\S+) worst ([-+0-9.eE]+) ps: (.*)$)");
        const std::string own = fmt::format("{}/{}/", decl.name, corner);
        int n = 0;
        for (std::string line; std::getline(ss, line);) {
          ++n;
          std::smatch m;
          if (!std::regex_match(line, m, form) || m[1].str().rfind(own, 0) != 0)
            throw std::runtime_error(fmt::format("{}:{}: not \"{}PIN/RELATED/TYPE TABLE worst X ps: REASON\"",
                                                 lo_path, n, own));
          const std::string arc = m[1];
          left.insert(arc);
          const std::string key = "missed:arc:" + arc;
          if (!pending.count(key)) {
            std::cout << fmt::format("FAIL {}: left out but not on {}: {}\n", corner, a.pending, line);
            ++misses;
          }
          run["left_out"].push_back({{"cell", decl.name}, {"arc", arc.substr(own.size())},
                                     {"worst", std::stod(m[3]) / 1e3}, {"reason", m[4].str()}});
        }
      }
      const std::string prefix = fmt::format("missed:arc:{}/{}/", decl.name, corner);
      for (const auto& key : pending)
        if (key.rfind(prefix, 0) == 0 && !left.count(key.substr(11))) {
          std::cout << fmt::format("FAIL {}: {} is on {} but was not left out\n", corner, key, a.pending);
          ++misses;
        }
    }
    fs::create_directories(a.out_dir);
    liberty::write_file_atomic(fmt::format("{}/{}.json", a.out_dir, corner), run.dump(1) + "\n");
    liberty::write_file_atomic(fmt::format("{}/{}.random.json", a.out_dir, corner), score.dump(1) + "\n");
  }
  std::cout << fmt::format("verify: {} miss(es) in {} librar{}\n", misses, a.libs.size(),
                           a.libs.size() == 1 ? "y" : "ies");
  return misses ? 1 : 0;
}

int cmd_accuracy(const std::vector<std::string>& inputs, const std::string& md, const std::string& png) {
  if (inputs.empty()) throw std::runtime_error("decor accuracy: no input");
  // runs of one corner and stage merged across cells
  std::map<std::pair<std::string, std::string>, nlohmann::json> merged;
  std::vector<std::pair<std::string, std::string>> order;
  auto add = [&](const nlohmann::json& r, const std::string& from) {
    if (!r.is_object() || !r.contains("corner") || !r.contains("stage"))
      throw std::runtime_error(from + ": not a run of unseen-point checks");
    const auto k = std::make_pair(r.at("corner").get<std::string>(), r.at("stage").get<std::string>());
    auto it = merged.find(k);
    if (it == merged.end()) {
      merged[k] = r;
      order.push_back(k);
      return;
    }
    for (const auto& t : r.at("tables")) it->second["tables"].push_back(t);
    for (const auto& l : r.at("left_out")) it->second["left_out"].push_back(l);
  };
  for (const auto& path : inputs) {
    nlohmann::json j;
    try {
      j = nlohmann::json::parse(bench::read_text(path));
    } catch (const nlohmann::json::exception& e) {
      throw std::runtime_error(path + ": " + e.what());
    }
    if (j.is_array())
      for (const auto& r : j) add(r, path);
    else
      add(j, path);
  }
  // corners in name order; within a corner, stages in name order
  std::sort(order.begin(), order.end());
  std::vector<nlohmann::json> runs;
  for (const auto& k : order) runs.push_back(merged.at(k));
  const fs::path work = fs::path("build") / "accuracy";
  fs::create_directories(work);
  // the plot: before refinement and the written library, per corner; the text holds every stage
  std::vector<nlohmann::json> plotted;
  for (const auto& r : runs) {
    const std::string st = r.at("stage").get<std::string>();
    if (st == "refinement round 0" || st == "verify") plotted.push_back(r);
  }
  report::accuracy_png(plotted.empty() ? runs : plotted, png, work.string());
  std::string text = report::accuracy_markdown(runs, fs::path(png).filename().string());
  text = "<!-- Written by `decor accuracy` (make accuracy) from build/cells/*/*.refine.json and "
         "build/verify/*.json; not edited. -->\n" + text;
  liberty::write_file_atomic(md, text);
  std::cout << "wrote " << md << " and " << png << "\n";
  return 0;
}

}  // namespace decor::app
