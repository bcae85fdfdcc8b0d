// The decor command: corners, char, point, lib, merge, replay, structure.
#include "app/app.h"

#include <stdexcept>
#include <fmt/format.h>
#include <spawn.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <CLI/CLI.hpp>
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <sstream>
#include <nlohmann/json.hpp>
#include <thread>
#include <toml++/toml.hpp>

#include "app/env.h"
#include "app/record.h"
#include "app/stamp.h"
#include "app/verify.h"
#include "bench/characterise.h"
#include "bench/deck.h"
#include "bench/runner.h"
#include "config/cellspec.h"
#include "kit/corners.h"
#include "kit/lef.h"
#include "kit/liberty.h"
#include "liberty/writer.h"
#include "report/corners_report.h"
#include "report/structure.h"
#include "resultdb/resultdb.h"
#include "spice/session.h"

extern char** environ;

namespace fs = std::filesystem;

namespace decor::app {

namespace {

constexpr int kExitRestart = 3;      // a worker that reached its count of points
constexpr int kExitLoadFailed = 4;   // the models or netlist did not load: never restarted


// the folders below `dir` that hold `inside`, for an error message
std::string folders_holding(const fs::path& dir, const std::string& inside) {
  std::vector<std::string> names;
  std::error_code ec;
  for (const auto& e : fs::directory_iterator(dir, ec))
    if (e.is_directory() && fs::exists(e.path() / inside)) names.push_back(e.path().filename().string());
  std::sort(names.begin(), names.end());
  std::string s;
  for (const auto& n : names) s += (s.empty() ? "" : ", ") + n;
  return s.empty() ? "none" : s;
}

// The kit, its library and its model sections, each named where the configuration names it.
void check_kit(const config::CornerConfig& cfg, const std::vector<kit::Corner>& run,
               const std::vector<config::CornerConfig::T>& targets) {
  const fs::path root = pdk_root();
  if (!fs::is_directory(root / cfg.pdk / "libs.ref"))
    throw std::runtime_error(fmt::format("{}: kit '{}' is not in $PDK_ROOT (kits there: {})", cfg.pdk_origin,
                                         cfg.pdk, folders_holding(root, "libs.ref")));
  if (!fs::is_directory(root / cfg.pdk / "libs.ref" / cfg.library / "lib"))
    throw std::runtime_error(fmt::format("{}: library '{}' is not shipped by kit {} (libraries: {})",
                                         cfg.library_origin, cfg.library, cfg.pdk,
                                         folders_holding(root / cfg.pdk / "libs.ref", "lib")));
  const std::string models = (root / cfg.pdk / "libs.tech/combined/sky130.lib.spice").string();
  const std::string label = fmt::format("$PDK_ROOT/{}/libs.tech/combined/sky130.lib.spice", cfg.pdk);
  const auto sections = kit::model_sections(models);
  for (const auto& t : targets) kit::check_process(t.process, sections, t.origin, label);
  for (const auto& c : run) kit::check_process(c.process, sections, "corner " + c.name, label);
}

int cmd_corners(const std::string& config_path, const std::string& out, const std::string& report) {
  auto cfg = config::read_corner_config(config_path);
  check_kit(cfg, {}, cfg.targets);
  const std::string dir = lib_dir(cfg.pdk, cfg.library);
  auto shipped = kit::scan_shipped(dir, cfg.library);
  std::vector<kit::Target> targets;
  for (const auto& t : cfg.targets) targets.push_back({t.process, t.vdd, t.temp, t.origin});
  auto run = kit::resolve_corners(shipped, cfg.correlation, targets);
  check_kit(cfg, run, {});
  for (const auto& c : run)
    if (c.extrapolated)
      std::cerr << fmt::format("decor: warning: corner {} at {} C is outside {}..{} C; its models "
                               "are extrapolated\n", c.name, c.temp, kit::kTempLow, kit::kTempHigh);
  // Rewrite only on a change: make would otherwise redo every worker.
  const std::string toml_text = report::corners_toml(run);
  std::string old;
  try { old = bench::read_text(out); } catch (const std::exception&) {}
  if (old != toml_text) liberty::write_file_atomic(out, toml_text);
  const std::string label = fmt::format("$PDK_ROOT/{}/libs.ref/{}/lib", cfg.pdk, cfg.library);
  liberty::write_file_atomic(report, report::corners_markdown(shipped, run, label, run_id()));
  for (const auto& c : run) std::cout << c.name << "\n";
  return 0;
}

long peak_rss_kb() {
  struct rusage ru {};
  getrusage(RUSAGE_SELF, &ru);
  return ru.ru_maxrss;
}

struct CharArgs {
  std::string cell, corner, corners_file = "build/corners.toml", run_root = "build/run",
              out_root = "build/cells", config_dir = "config", option_set = "fast";
  int restart_after = 4000;
  int progress_every = 50;
  bool refine = true;              // unseen-point checks and grid refinement
  std::vector<std::string> arcs;   // empty: every declared arc
};

// Everything a worker needs for one (cell, corner): the declaration, the kit's cell at the index
// corner, the runner's setup. Not movable: the char setup points into the kit's library.
struct WorkerSetup {
  CornerRow corner;
  config::CornerConfig ccfg;
  std::string index_lib;
  kit::Group shipped_lib;
  bench::CharSetup cs;
  bench::RunnerSetup rs;
  WorkerSetup() = default;
  WorkerSetup(const WorkerSetup&) = delete;
  WorkerSetup& operator=(const WorkerSetup&) = delete;
};

// The declared arcs named by `names` (pin/related_pin/timing_type), in the declaration's order; an
// unknown name is an error that lists the declared ones.
std::vector<config::ArcDecl> select_arcs(const config::CellDecl& decl, const std::vector<std::string>& names) {
  if (names.empty()) return decl.arcs;
  for (const auto& n : names) {
    bool found = false;
    for (const auto& a : decl.arcs) found = found || bench::arc_name(a) == n;
    if (!found) {
      std::string known;
      for (const auto& a : decl.arcs) known += " " + bench::arc_name(a);
      throw std::runtime_error(fmt::format("{}: no arc {}; declared:{}", decl.file, n, known));
    }
  }
  std::vector<config::ArcDecl> out;
  for (const auto& a : decl.arcs)
    if (std::find(names.begin(), names.end(), bench::arc_name(a)) != names.end()) out.push_back(a);
  return out;
}

std::unique_ptr<WorkerSetup> prepare_worker(const CharArgs& a, const std::string& cell,
                                            const std::string& corner_name) {
  auto w = std::make_unique<WorkerSetup>();
  w->corner = find_corner(a.corners_file, corner_name);
  w->ccfg = config::read_corner_config(a.config_dir + "/corners.toml");
  const std::string cell_file = fmt::format("{}/cells/{}.toml", a.config_dir, cell);
  if (!fs::exists(cell_file)) throw std::runtime_error("no declaration " + cell_file);
  auto decl = config::read_cell(cell_file);
  decl.arcs = select_arcs(decl, a.arcs);
  const std::string dir = lib_dir(w->ccfg.pdk, w->ccfg.library);
  w->index_lib = fmt::format("{}/{}__{}.lib", dir, w->ccfg.library, w->corner.index_corner);
  w->shipped_lib = kit::parse_liberty_file(w->index_lib);
  const kit::Group* shipped_cell = w->shipped_lib.child("cell", cell);
  if (!shipped_cell) throw std::runtime_error(w->index_lib + ": no cell " + cell);
  auto header = kit::read_header(w->shipped_lib);
  const std::string libref = fmt::format("{}/{}/libs.ref/{}", pdk_root(), w->ccfg.pdk, w->ccfg.library);
  auto ports = bench::subckt_ports(libref + "/spice/" + w->ccfg.library + ".spice", cell);
  auto size = kit::lef_macro_size(libref + "/lef/" + w->ccfg.library + ".lef", cell);

  const std::string tmpl = bench::read_text("templates/cell_tran.sp");
  const auto& corner = w->corner;
  const std::string deck = bench::cell_deck(tmpl, w->ccfg.pdk, w->ccfg.library, decl, ports, corner.name, corner.process,
                                            corner.vdd, corner.temp, a.option_set);
  const std::string run_dir = fmt::format("{}/{}/{}", a.run_root, corner_name, cell);
  fs::create_directories(run_dir);
  auto& rs = w->rs;
  rs.cell = cell;
  rs.corner = corner_name;
  rs.process = corner.process;
  rs.option_set = a.option_set;
  rs.vdd = corner.vdd;
  rs.temp = corner.temp;
  rs.pdk_root = pdk_root();
  rs.deck_text = deck;
  rs.kit_record = kit_record(w->ccfg.pdk, w->ccfg.library);
  rs.run_id = run_id();
  rs.db_path = run_dir + "/results.sqlite";
  rs.restart_after = a.restart_after;

  auto& cs = w->cs;
  cs.decl = decl;
  cs.shipped_cell = shipped_cell;
  cs.th = bench::thresholds(header);
  cs.vdd = corner.vdd;
  cs.area = size.area();
  cs.ports = ports;
  return w;
}

// progress line
std::string progress_line(const std::string& cell, const std::string& corner, const bench::Runner& r,
                          const bench::Progress& p) {
  std::string kinds;
  for (const auto& [bench, planned] : p.planned) {
    auto it = p.done.find(bench);
    kinds += fmt::format("{} {} {}/{}", kinds.empty() ? "" : ",", bench,
                         it == p.done.end() ? 0 : it->second, planned);
  }
  return fmt::format("decor: {} {}: {} points ({} simulated, {} from the cache); entries done:{}",
                     cell, corner, r.simulated() + r.cached(), r.simulated(), r.cached(), kinds);
}

// The refinement rounds' checks, one stage a round, and the held-out check, in the accuracy
// report's form; the arcs left out go with the held-out stage (else the last).
nlohmann::json refine_json(const bench::CharResult& res, const std::string& cell, const std::string& corner,
                           const std::string& run) {
  std::map<int, nlohmann::json> stages;
  nlohmann::json held;
  auto stage = [&](const std::string& name) {
    nlohmann::json st;
    st["corner"] = corner;
    st["run_id"] = run;
    st["library"] = "(during characterisation)";
    st["stage"] = name;
    st["tables"] = nlohmann::json::array();
    st["left_out"] = nlohmann::json::array();
    return st;
  };
  for (const auto& r : res.checks) {
    auto& st = r.held_out ? held : stages[r.round];
    if (st.is_null()) st = stage(r.held_out ? "held-out points" : fmt::format("refinement round {}", r.round));
    st["tables"].push_back(bench::unseen_json(r.table, cell, r.pin, r.related_pin, r.timing_type));
  }
  nlohmann::json out = nlohmann::json::array();
  for (auto& [round, st] : stages) out.push_back(st);
  if (!held.is_null()) out.push_back(held);
  if (!out.empty())
    for (const auto& l : res.left_out)
      out.back()["left_out"].push_back({{"cell", cell}, {"arc", l.arc}, {"worst", l.worst}, {"reason", l.reason}});
  return out;
}

// one worker process: the cell at the corner, through the cache
int worker(const CharArgs& a) {
  auto w = prepare_worker(a, a.cell, a.corner);
  const auto& corner = w->corner;
  const auto& rs = w->rs;
  const auto& ccfg = w->ccfg;
  const std::string run_dir = fmt::format("{}/{}/{}", a.run_root, a.corner, a.cell);
  bench::Runner runner(rs);
  bench::Progress progress;
  if (a.progress_every > 0)
    runner.on_every(a.progress_every, [&](const bench::Runner& r) {
      std::cerr << progress_line(a.cell, a.corner, r, progress) << "\n";
    });
  auto t0 = std::chrono::steady_clock::now();
  bench::CharResult res;
  try {
    bench::CharOptions opt;
    opt.refine = a.refine;
    res = bench::characterise(runner, w->cs, &progress, opt);
  } catch (const bench::RestartNeeded&) {
    std::cerr << fmt::format("decor: {} {}: restarting the session after {} points\n", a.cell,
                             a.corner, runner.simulated());
    return kExitRestart;
  } catch (const spice::LoadFailed& e) {
    std::cerr << fmt::format("decor: {} {}: ngspice did not load the models and netlist: {}\n", a.cell,
                             a.corner, e.what());
    return kExitLoadFailed;
  }
  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();

  // per-bench counts for the run table
  nlohmann::json stats;
  stats["cell"] = a.cell;
  stats["corner"] = a.corner;
  stats["run_id"] = rs.run_id;
  stats["simulated"] = runner.simulated();
  stats["cached"] = runner.cached();
  stats["sim_seconds"] = runner.sim_seconds();
  stats["load_seconds"] = runner.load_seconds();
  stats["wall_seconds"] = wall;
  stats["peak_rss_kb"] = peak_rss_kb();
  {
    std::map<std::string, int> per_bench;
    for (const auto& row : resultdb::ResultDb(rs.db_path).all()) per_bench[row.bench]++;
    stats["points_per_bench"] = per_bench;
  }
  if (a.arcs.empty())
    for (auto& f : clock_arcs_left_out(res)) res.failures.push_back(f);
  const std::string out_lib = fmt::format("{}/{}/{}.lib", a.out_root, a.corner, a.cell);
  const std::string missing = fmt::format("{}/{}/{}.missing", a.out_root, a.corner, a.cell);
  fs::create_directories(fs::path(out_lib).parent_path());
  const std::string partial = fmt::format("{}/{}/{}.partial.lib", a.out_root, a.corner, a.cell);
  const std::string left_out = fmt::format("{}/{}/{}.left-out", a.out_root, a.corner, a.cell);
  const std::string checks = fmt::format("{}/{}/{}.refine.json", a.out_root, a.corner, a.cell);
  for (const auto& f : {out_lib, missing, partial, left_out, checks}) fs::remove(f);
  liberty::write_file_atomic(checks, refine_json(res, a.cell, a.corner, rs.run_id).dump(1) + "\n");
  if (!res.left_out.empty()) {
    std::string text;
    for (const auto& l : res.left_out)
      text += fmt::format("{}/{}/{} {} worst {:.1f} ps: {}\n", a.cell, a.corner, l.arc, l.table, l.worst * 1e3, l.reason);
    liberty::write_file_atomic(left_out, text);
    std::cerr << "decor: left out of the library:\n" << text;
  }
  if (!res.failures.empty()) {
    std::string text = fmt::format("{} at {} is left out of the library (run {}):\n", a.cell, a.corner,
                                   rs.run_id);
    for (const auto& f : res.failures) text += fmt::format("  {}: {}\n", f.arc, f.reason);
    liberty::write_file_atomic(missing, text);
    std::cerr << text;
    stats["failures"] = res.failures.size();
  } else {
    // A partial cell holds only the selected arcs' groups: its own file, which the merge refuses.
    std::vector<std::string> comment;
    if (!a.arcs.empty()) {
      std::string names;
      for (const auto& n : a.arcs) names += (names.empty() ? "" : ", ") + n;
      comment.push_back(fmt::format("{} the groups of {} alone (decor char --arc), for decor verify --arc;",
                                    liberty::kPartialMark, names));
      comment.push_back("  not a whole cell, never merged into a library.");
    }
    comment.push_back(fmt::format("DECOR: {} at {} ({} process, {} V, {} C), from ngspice runs of the kit's netlist",
                                  a.cell, a.corner, corner.process, corner.vdd, corner.temp));
    comment.push_back("  (no wiring parasitics) with the kit's combined device models;");
    comment.push_back(fmt::format("  grid indices of the kit's {} tables.",
                                  corner.index_corner));
    comment.push_back(fmt::format("Run {}.", rs.run_id));
    comment.push_back(stamp_line(tree_stamp()));
    for (const auto& n : res.notes) comment.push_back(n);
    for (const auto& l : res.left_out)
      comment.push_back(fmt::format("Left out: {} ({} {}).", l.arc, l.table, l.reason));
    liberty::CornerFacts cf{corner.name, corner.vdd, corner.temp, 1.0};
    auto hdr = kit::parse_liberty_header(w->index_lib);
    const std::string text = liberty::write_library(
        hdr, cf, fmt::format("{}__{}", ccfg.library, corner.name), {res.cell}, comment, !a.arcs.empty());
    liberty::write_cell_file(a.arcs.empty() ? out_lib : partial, text);
    stats["failures"] = 0;
  }
  liberty::write_file_atomic(run_dir + "/stats.json", stats.dump(2) + "\n");
  {
    // each searched entry's and checked point's points, for the benchmark's counts an entry
    nlohmann::json entries = {{"cell", a.cell}, {"corner", a.corner}, {"run_id", rs.run_id},
                              {"entries", nlohmann::json::array()}};
    for (const auto& e : progress.entries)
      entries["entries"].push_back({{"bench", e.bench}, {"arc", e.arc}, {"table", e.table}, {"role", e.role},
                                    {"round", e.round}, {"x1", e.x1}, {"x2", e.x2}, {"points", e.points},
                                    {"repeats", e.repeats}, {"checked", e.checked}});
    liberty::write_file_atomic(run_dir + "/entries.json", entries.dump(1) + "\n");
  }
  std::cout << fmt::format("{} {}: {} simulated, {} cached, {:.1f} s simulator, {:.1f} s load, {}\n",
                           a.cell, a.corner, runner.simulated(), runner.cached(), runner.sim_seconds(),
                           runner.load_seconds(),
                           res.failures.empty() ? "written" : "LEFT OUT");
  return 0;
}

// Entries of arcs at given index values ("ARC@X1[,X2]", library units), one JSON line each, from
// one session.
int cmd_point(const CharArgs& a, const std::vector<std::string>& entries) {
  struct Entry {
    std::string arc;
    std::vector<double> at;
  };
  std::vector<Entry> todo;
  CharArgs args = a;
  args.restart_after = 0;
  for (const auto& e : entries) {
    const auto at_sign = e.find('@');
    if (at_sign == std::string::npos)
      throw std::runtime_error("decor point: entry '" + e + "' is not ARC@X1[,X2]");
    Entry en{e.substr(0, at_sign), {}};
    std::stringstream ss(e.substr(at_sign + 1));
    for (std::string x; std::getline(ss, x, ',');) {
      size_t used = 0;
      double v = 0;
      try {
        v = std::stod(x, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used == 0 || used != x.size() || !std::isfinite(v))
        throw std::runtime_error("decor point: entry '" + e + "': '" + x + "' is not a number");
      en.at.push_back(v);
    }
    if (en.at.empty() || en.at.size() > 2)
      throw std::runtime_error("decor point: entry '" + e + "' needs one or two index values");
    todo.push_back(en);
    if (std::find(args.arcs.begin(), args.arcs.end(), en.arc) == args.arcs.end()) args.arcs.push_back(en.arc);
  }
  auto w = prepare_worker(args, a.cell, a.corner);
  bench::Runner runner(w->rs);
  int failed = 0;
  try {
    for (const auto& en : todo) {
      const config::ArcDecl* arc = nullptr;
      for (const auto& d : w->cs.decl.arcs)
        if (bench::arc_name(d) == en.arc) arc = &d;
      auto res = bench::characterise_point(runner, w->cs, *arc, en.at[0], en.at.size() > 1 ? en.at[1] : 0.0);
      if (!res.ok) {
        std::cerr << fmt::format("decor: {} {} {} at {}: {}\n", a.cell, a.corner, en.arc,
                                 nlohmann::json(en.at).dump(), res.error);
        ++failed;
        continue;
      }
      nlohmann::json j;
      j["cell"] = a.cell;
      j["corner"] = a.corner;
      j["arc"] = en.arc;
      j["at"] = en.at;
      j["values"] = res.values;
      j["run_id"] = w->rs.run_id;
      std::cout << j.dump() << "\n";
    }
  } catch (const spice::LoadFailed& e) {
    std::cerr << fmt::format("decor: {} {}: ngspice did not load the models and netlist: {}\n", a.cell,
                             a.corner, e.what());
    return kExitLoadFailed;
  }
  std::cerr << fmt::format("decor point: {} simulated, {} cached, {} failed\n", runner.simulated(),
                           runner.cached(), failed);
  return failed ? 1 : 0;
}

// Driver: runs workers in fresh processes until one finishes. A worker stops after a fixed count of
// points to bound ngspice's memory; the next resumes from the result file.
int cmd_char(const CharArgs& a, bool as_worker, int max_restarts) {
  if (as_worker) return worker(a);
  std::vector<std::string> args = {"/proc/self/exe", "char", "--worker", "--cell", a.cell,
                                   "--corner", a.corner, "--corners", a.corners_file,
                                   "--run-root", a.run_root, "--out-root", a.out_root,
                                   "--config-dir", a.config_dir, "--option-set", a.option_set,
                                   "--restart-after", std::to_string(a.restart_after),
                                   "--progress-every", std::to_string(a.progress_every)};
  for (const auto& arc : a.arcs) {
    args.push_back("--arc");
    args.push_back(arc);
  }
  if (!a.refine) args.push_back("--no-refine");
  const std::string exe = fs::read_symlink("/proc/self/exe").string();
  args[0] = exe;
  for (int round = 0; round <= max_restarts; ++round) {
    std::vector<char*> argv;
    for (auto& s : args) argv.push_back(s.data());
    argv.push_back(nullptr);
    pid_t pid;
    if (posix_spawn(&pid, exe.c_str(), nullptr, nullptr, argv.data(), environ) != 0)
      throw std::runtime_error("cannot start a worker");
    int status = 0;
    waitpid(pid, &status, 0);
    if (WIFEXITED(status) && WEXITSTATUS(status) == kExitRestart) continue;
    if (WIFEXITED(status)) return WEXITSTATUS(status);
    std::cerr << "decor: worker ended by signal " << WTERMSIG(status) << "\n";
    return 1;
  }
  std::cerr << fmt::format("decor: {} {}: more than {} restarts\n", a.cell, a.corner, max_restarts);
  return 1;
}

// one stored point in a fresh session, no cache (the benchmark's probe): simulator and load
// seconds, peak RSS
int cmd_replay(const std::string& db_path, const std::string& key, const CharArgs& a) {
  resultdb::ResultDb db(db_path);
  auto row = db.get(key);
  if (!row) throw std::runtime_error(db_path + ": no point " + key);
  const auto corner = find_corner(a.corners_file, row->corner);
  auto ccfg = config::read_corner_config(a.config_dir + "/corners.toml");
  auto decl = config::read_cell(fmt::format("{}/cells/{}.toml", a.config_dir, row->cell));
  const std::string libref = fmt::format("{}/{}/libs.ref/{}", pdk_root(), ccfg.pdk, ccfg.library);
  auto ports = bench::subckt_ports(libref + "/spice/" + ccfg.library + ".spice", row->cell);
  std::string deck = bench::cell_deck(bench::read_text("templates/cell_tran.sp"), ccfg.pdk, ccfg.library, decl, ports,
                                      corner.name, corner.process, corner.vdd, corner.temp,
                                      row->option_set);
  for (size_t at; (at = deck.find("{PDK_ROOT}")) != std::string::npos;) deck.replace(at, 10, pdk_root());
  auto point = nlohmann::json::parse(row->point);
  auto& ses = spice::Session::get();
  auto t0 = std::chrono::steady_clock::now();
  ses.load(bench::split_lines(deck));
  const double load = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  std::vector<std::string> alters = point.at("alters").get<std::vector<std::string>>();
  const std::string tran = point.at("tran").get<std::string>();
  double t_stop = 0;
  {
    std::istringstream ss(tran);
    std::string w, step;
    ss >> w >> step >> t_stop;
  }
  auto r = ses.run(alters, tran, t_stop);
  nlohmann::json j;
  j["key"] = key;
  j["cell"] = row->cell;
  j["corner"] = row->corner;
  j["bench"] = row->bench;
  j["converged"] = r.converged;
  j["error"] = r.error;
  j["sim_seconds"] = r.seconds;
  j["stored_sim_seconds"] = row->sim_seconds;
  j["load_seconds"] = load;
  j["peak_rss_kb"] = peak_rss_kb();
  j["time_points"] = r.vectors.has("time") ? r.vectors.at("time").size() : 0;
  std::cout << j.dump() << "\n";
  return r.converged ? 0 : 1;
}

// written timing groups against the kit's cells; every listed cell written or left out: the cells
// given, else config/cells.toml's list `cells`
int cmd_structure(const std::vector<std::string>& libs, const std::string& pending_path,
                  const std::string& config_dir, const std::string& cells_root,
                  const std::vector<std::string>& given_cells) {
  auto ccfg = config::read_corner_config(config_dir + "/corners.toml");
  auto cells = given_cells.empty() ? config::read_cell_list(config_dir + "/cells.toml") : given_cells;
  auto pending = report::pending_keys(pending_path);
  if (libs.empty()) throw std::runtime_error("decor structure: no library given");
  int failures = 0;
  for (const auto& path : libs) {
    auto written = kit::parse_liberty_file(path);
    auto hdr = kit::read_header(written);
    // grids and groups of the index corner's kit file
    const std::string corner = hdr.operating_conditions;
    std::string index_corner;
    try {
      index_corner = find_corner("build/corners.toml", corner).index_corner;
    } catch (const std::exception&) {
      index_corner = ccfg.correlation.empty() ? corner : ccfg.correlation.front();
    }
    const std::string kit_file =
        fmt::format("{}/{}__{}.lib", lib_dir(ccfg.pdk, ccfg.library), ccfg.library, index_corner);
    auto shipped = kit::parse_liberty_file(kit_file);
    for (const auto& f : report::compare_structure(written, shipped, pending, corner)) {
      std::cout << fmt::format("{} {}: {}\n", f.fails ? "FAIL" : "note", corner, f.text);
      failures += f.fails;
    }
    for (const auto& cell : cells) {
      if (written.child("cell", cell)) continue;
      const bool left_out = fs::exists(fmt::format("{}/{}/{}.missing", cells_root, corner, cell));
      std::cout << fmt::format("{} {}: cell {} is not in the library{}\n", left_out ? "note" : "FAIL",
                               corner, cell, left_out ? " (left out; its .missing file gives the arc and error)" : "");
      failures += !left_out;
    }
  }
  std::cout << fmt::format("structure: {} failure(s) in {} librar{}\n", failures, libs.size(),
                           libs.size() == 1 ? "y" : "ies");
  return failures ? 1 : 0;
}

int cmd_lib(const std::string& corner, const std::string& out, const std::vector<std::string>& inputs,
            const std::string& config_dir) {
  auto ccfg = config::read_corner_config(config_dir + "/corners.toml");
  if (inputs.empty()) throw std::runtime_error("decor lib: no per-cell library to merge for " + corner);
  const std::string text = liberty::merge_libraries(inputs, fmt::format("{}__{}", ccfg.library, corner));
  liberty::write_file_atomic(out, text);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"decor: re-characterises sky130_fd_sc_hd cells at PVT corners the kit does not ship"};
  app.require_subcommand(1);

  std::string cfg = "config/corners.toml", out = "build/corners.toml", report = "reports/corners.md";
  auto* corners = app.add_subcommand("corners", "resolve the PVT list against the kit's shipped corners");
  corners->add_option("--config", cfg);
  corners->add_option("--out", out);
  corners->add_option("--report", report);

  CharArgs ca;
  bool as_worker = false;
  int max_restarts = 50;
  auto* chr = app.add_subcommand("char", "characterise one cell at one corner (one worker, one run folder)");
  chr->add_option("--cell", ca.cell)->required();
  chr->add_option("--corner", ca.corner)->required();
  chr->add_option("--corners", ca.corners_file);
  chr->add_option("--run-root", ca.run_root);
  chr->add_option("--out-root", ca.out_root);
  chr->add_option("--config-dir", ca.config_dir);
  chr->add_option("--option-set", ca.option_set);
  chr->add_option("--restart-after", ca.restart_after, "points a session runs before it restarts");
  chr->add_option("--max-restarts", max_restarts);
  chr->add_option("--progress-every", ca.progress_every, "points between progress lines on stderr (0: none)");
  chr->add_option("--arc", ca.arcs, "only this arc (PIN/RELATED/TYPE[/WHEN]), written as a partial cell "
                                    "(<cell>.partial.lib); repeatable");
  bool no_refine = false;
  chr->add_flag("--no-refine", no_refine, "tables on the kit's grid only: no unseen-point check, no refinement "
                                          "(never what make writes)");
  chr->add_flag("--worker", as_worker, "run as the worker process itself");

  CharArgs pa;
  pa.run_root = "build/run-points";
  std::vector<std::string> point_entries;
  auto* pnt = app.add_subcommand("point", "entries of arcs at given index values (ns, pF), as JSON lines");
  pnt->add_option("--cell", pa.cell)->required();
  pnt->add_option("--corner", pa.corner)->required();
  pnt->add_option("--entry", point_entries, "pin/related_pin/timing_type@index_1[,index_2]; repeatable")->required();
  pnt->add_option("--corners", pa.corners_file);
  pnt->add_option("--run-root", pa.run_root);
  pnt->add_option("--config-dir", pa.config_dir);

  std::string lib_corner, lib_out, lib_config = "config";
  std::vector<std::string> lib_inputs;
  auto* lib = app.add_subcommand("lib", "merge the per-cell libraries of one corner");
  lib->add_option("--corner", lib_corner)->required();
  lib->add_option("-o,--out", lib_out)->required();
  lib->add_option("--config-dir", lib_config);
  lib->add_option("inputs", lib_inputs);

  std::string merge_out;
  std::vector<std::string> merge_inputs;
  auto* merge = app.add_subcommand("merge", "gather the run folders' result files into one");
  merge->add_option("-o,--out", merge_out)->required();
  merge->add_option("inputs", merge_inputs)->required();

  std::string replay_db, replay_key;
  auto* replay = app.add_subcommand("replay", "re-run one stored point in a fresh session, no cache");
  replay->add_option("--db", replay_db)->required();
  replay->add_option("--key", replay_key)->required();
  replay->add_option("--corners", ca.corners_file);
  replay->add_option("--config-dir", ca.config_dir);

  std::vector<std::string> st_libs;
  std::string st_pending = "signoff/pending", st_cells = "build/cells";
  auto* structure = app.add_subcommand("structure", "compare the written timing groups with the kit's cells");
  structure->add_option("libs", st_libs)->required();
  structure->add_option("--pending", st_pending);
  structure->add_option("--config-dir", ca.config_dir);
  structure->add_option("--cells-root", st_cells);
  std::vector<std::string> st_cell_list;
  // a vector option takes the words after it too: give the cells after the libraries
  structure->add_option("--cell", st_cell_list,
                        "--cell=NAME: a cell every library must hold or leave out (repeatable); default: "
                        "config/cells.toml's list cells");

  VerifyArgs va;
  auto* verify = app.add_subcommand("verify", "written libraries against fresh ngspice runs between grid points");
  verify->add_option("libs", va.libs)->required();
  verify->add_option("--corners", va.corners_file);
  verify->add_option("--config-dir", va.config_dir);
  verify->add_option("--run-root", va.run_root);
  verify->add_option("--out", va.out_dir);
  verify->add_option("--cells-root", va.cells_root);
  verify->add_option("--pending", va.pending);
  verify->add_option("--cell", va.cell, "only this cell of each library");
  verify->add_option("--arc", va.arcs, "only this arc of the cell (PIN/RELATED/TYPE[/WHEN]); repeatable, needs --cell");
  verify->add_option("--char-run-root", va.char_run_root,
                     "decor char's run folders, read only: a point stored there is not simulated again");

  AccuracyArgs aa;
  auto* accuracy = app.add_subcommand("accuracy", "error histograms of the refinement and held-out checks");
  accuracy->add_option("inputs", aa.inputs)->required();
  accuracy->add_option("--lib", aa.libs, "a corner's written library, compared with the kit's groups; repeatable")
      ->allow_extra_args(false);
  accuracy->add_option("--corners", aa.corners_file);
  accuracy->add_option("--config-dir", aa.config_dir);
  accuracy->add_option("--md", aa.md);
  accuracy->add_option("--png", aa.png);

  auto* stamp = app.add_subcommand("stamp", "print the tree's stamp: the keyed source hash and the writer's hash");

  std::vector<std::string> stamp_samples;
  std::string stamp_record = "reports/release-signoff.md", stamp_release = "decor-release";
  auto* stamps = app.add_subcommand("stamps", "committed samples and the release record against the tree's stamp");
  stamps->add_option("samples", stamp_samples, "committed Liberty samples (lib/<corner>/<cell>.lib)");
  stamps->add_option("--record", stamp_record, "the release sign-off record that decor record wrote");
  stamps->add_option("--release", stamp_release, "the release sign-off's configuration name");

  std::string record_report = "build/signoff/decor-release/report.json", record_out = "reports/release-signoff.md",
              record_root = ".", record_printed = "build/signoff-release.out";
  auto* record = app.add_subcommand("record", "the release sign-off's report.json into the committed record");
  record->add_option("report", record_report, "signoff's report.json of the release run");
  record->add_option("-o,--out", record_out);
  record->add_option("--root", record_root, "the folder the report's inputs are named from");
  record->add_option("--printed", record_printed, "signoff's output of the same run; its last line is the verdict line");

  CLI11_PARSE(app, argc, argv);
  try {
    if (*corners) return cmd_corners(cfg, out, report);
    ca.refine = !no_refine;
    if (*chr) return cmd_char(ca, as_worker, max_restarts);
    if (*pnt) return cmd_point(pa, point_entries);
    if (*verify) return cmd_verify(va);
    if (*accuracy) return cmd_accuracy(aa);
    if (*lib) return cmd_lib(lib_corner, lib_out, lib_inputs, lib_config);
    if (*replay) return cmd_replay(replay_db, replay_key, ca);
    if (*stamp) {
      std::cout << stamp_line(tree_stamp()) << "\n";
      return 0;
    }
    if (*stamps) return check_stamps(stamp_samples, stamp_record, stamp_release, tree_stamp(), std::cout);
    if (*record) return cmd_record(record_report, record_printed, record_out, record_root);
    if (*structure) return cmd_structure(st_libs, st_pending, ca.config_dir, st_cells, st_cell_list);
    if (*merge) {
      resultdb::merge(merge_inputs, merge_out);
      return 0;
    }
  } catch (const std::exception& e) {
    std::cerr << "decor: " << e.what() << "\n";
    return 1;
  }
  return 2;
}

std::vector<bench::ArcFailure> clock_arcs_left_out(const bench::CharResult& res) {
  std::vector<bench::ArcFailure> out;
  if (!res.cell.ff && !res.cell.latch) return out;
  for (const auto& l : res.left_out) {
    // PIN/RELATED/TYPE[/WHEN]
    std::vector<std::string> parts;
    std::stringstream ss(l.arc);
    for (std::string p; std::getline(ss, p, '/');) parts.push_back(p);
    if (parts.size() >= 3 && (parts[2] == "rising_edge" || parts[2] == "falling_edge"))
      out.push_back({l.arc, fmt::format("left out ({} worst {:.1f} ps: {}); a {} is not written without its clock arc",
                                        l.table, l.worst * 1e3, l.reason, res.cell.ff ? "flip-flop" : "latch")});
  }
  return out;
}

}  // namespace decor::app
