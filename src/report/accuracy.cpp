#include "report/accuracy.h"

#include <fmt/format.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>
#include <utility>

namespace fs = std::filesystem;

namespace decor::report {

namespace {

using nlohmann::json;

// agreement asked between numbers of one input, ns
constexpr double kSameNs = 1e-6;
// bin edges, ns; literals so that an edge read from JSON compares equal
constexpr std::array<double, kErrorBins - 1> kEdgesNs = {0.001, 0.002, 0.004, 0.008, 0.016};
constexpr std::array<double, kErrorBins - 1> kEdgesPs = {1, 2, 4, 8, 16};
constexpr int kBarWidth = 40;

[[noreturn]] void bad(const std::string& origin, const std::string& where, const std::string& what) {
  throw std::runtime_error(fmt::format("accuracy report: {}: {} {}", origin, where, what));
}

const json& field(const json& j, const char* name, const std::string& origin, const std::string& where) {
  if (!j.is_object()) bad(origin, where, "is not an object");
  auto it = j.find(name);
  if (it == j.end()) bad(origin, where.empty() ? name : where + "." + name, "is missing");
  return *it;
}

std::string str(const json& j, const char* name, const std::string& origin, const std::string& where) {
  const json& v = field(j, name, origin, where);
  const std::string at = where.empty() ? name : where + "." + name;
  if (!v.is_string()) bad(origin, at, "is not a string");
  std::string s = v.get<std::string>();
  if (s.empty()) bad(origin, at, "is empty");
  return s;
}

double num(const json& j, const char* name, const std::string& origin, const std::string& where) {
  const json& v = field(j, name, origin, where);
  const std::string at = where.empty() ? name : where + "." + name;
  if (!v.is_number()) bad(origin, at, fmt::format("is not a number: {}", v.dump()));
  const double d = v.get<double>();
  if (!std::isfinite(d)) bad(origin, at, "is not finite");
  return d;
}

bool boolean(const json& j, const char* name, const std::string& origin, const std::string& where) {
  const json& v = field(j, name, origin, where);
  if (!v.is_boolean()) bad(origin, where + "." + name, fmt::format("is not true or false: {}", v.dump()));
  return v.get<bool>();
}

const json& array(const json& j, const char* name, const std::string& origin, const std::string& where) {
  const json& v = field(j, name, origin, where);
  if (!v.is_array()) bad(origin, where.empty() ? name : where + "." + name, "is not an array");
  return v;
}

ArcClass class_of(const std::string& s, const std::string& origin, const std::string& where) {
  for (ArcClass c : kArcClasses)
    if (s == arc_class_name(c)) return c;
  bad(origin, where + ".class",
      fmt::format("is \"{}\", not one of delay, slew, setup, hold, min_pulse_width", s));
}

AccuracyTable parse_table(const json& t, Stage kind, const std::string& origin, const std::string& where) {
  AccuracyTable a;
  a.cell = str(t, "cell", origin, where);
  a.pin = str(t, "pin", origin, where);
  a.related_pin = str(t, "related_pin", origin, where);
  a.timing_type = str(t, "timing_type", origin, where);
  a.table = str(t, "table", origin, where);
  a.cls = class_of(str(t, "class", origin, where), origin, where);
  const json& bound = field(t, "bound", origin, where);
  a.bound_pct = num(bound, "pct", origin, where + ".bound");
  a.bound_abs_ns = num(bound, "abs_ns", origin, where + ".bound");
  if (a.bound_pct < 0 || a.bound_abs_ns < 0 || (a.bound_pct == 0 && a.bound_abs_ns == 0))
    bad(origin, where + ".bound", fmt::format("is not a bound: {}", bound.dump()));
  a.aim = num(t, "aim", origin, where);
  if (!(a.aim > 0) || a.aim > 1) bad(origin, where + ".aim", fmt::format("is {}, not in (0, 1]", a.aim));
  if ((kind == Stage::held_out || kind == Stage::verify) && a.aim != 1)
    bad(origin, where + ".aim", fmt::format("is {}; held-out points are judged at the whole bound (1)", a.aim));
  const json& grid = array(t, "grid", origin, where);
  if (grid.size() != 1 && grid.size() != 2)
    bad(origin, where + ".grid", fmt::format("has {} axes, not 1 or 2", grid.size()));
  for (const json& n : grid) {
    if (!n.is_number_integer() || n.get<long long>() < 1)
      bad(origin, where + ".grid", fmt::format("is not a list of point counts: {}", grid.dump()));
    a.grid.push_back(n.get<int>());
  }
  const json& points = array(t, "points", origin, where);
  // a check that could not run at its first point has none; it failed, so its table is over
  if (points.empty() && (!t.contains("pass") || !t.at("pass").is_boolean() || t.at("pass").get<bool>()))
    bad(origin, where + ".points", "is empty, and the table is not failed (a check that could not run)");
  double largest = 0;
  for (std::size_t i = 0; i < points.size(); ++i) {
    const json& p = points[i];
    const std::string at = fmt::format("{}.points[{}]", where, i);
    num(p, "x1", origin, at);
    if (a.grid.size() == 2) num(p, "x2", origin, at);
    const double table = num(p, "table", origin, at);
    if (p.contains("checked")) {
      if (!boolean(p, "checked", origin, at)) bad(origin, at + ".checked", "is false; leave it out instead");
      if (!boolean(p, "within", origin, at)) bad(origin, at + ".within", "is false for a point checked by a bracket");
      const double half = num(p, "bracket_ns", origin, at);
      if (!(half > 0) || half > a.bound_abs_ns + kSameNs)
        bad(origin, at + ".bracket_ns",
            fmt::format("is {} ns, not within the table's bound of {} ns", half, a.bound_abs_ns));
      if (std::fabs(half - a.aim * a.bound_abs_ns) > kSameNs)
        bad(origin, at + ".bracket_ns",
            fmt::format("is {} ns, but aim x bound is {} ns", half, a.aim * a.bound_abs_ns));
      if (p.contains("simulated") || p.contains("error"))
        bad(origin, at, "a point checked by a bracket has no simulated value or error");
      a.brackets_ns.push_back(half);
      ++a.checked;
      continue;
    }
    const double simulated = num(p, "simulated", origin, at);
    const double error = num(p, "error", origin, at);
    boolean(p, "within", origin, at);
    // sign and column check: error is table minus simulated
    if (std::fabs(error - (table - simulated)) > kSameNs)
      bad(origin, at + ".error",
          fmt::format("is {} ns, but table - simulated is {} ns", error, table - simulated));
    a.errors_ns.push_back(error);
    largest = std::max(largest, std::fabs(error));
  }
  a.worst_ns = num(t, "worst", origin, where);
  if (std::fabs(a.worst_ns - largest) > kSameNs)
    bad(origin, where + ".worst",
        fmt::format("is {} ns, but the largest |error| of its points is {} ns", a.worst_ns, largest));
  a.worst_ns = largest;
  a.pass = boolean(t, "pass", origin, where);
  return a;
}

// the stage from its name: "refinement round N", "held-out points", "verify", "random points, ..."
void stage_of(AccuracyRun& r, const std::string& origin) {
  static const std::regex round(R"(refinement round (0|[1-9][0-9]{0,5}))");
  std::smatch m;
  if (std::regex_match(r.stage, m, round)) {
    r.kind = Stage::refinement;
    r.round = std::stoi(m[1]);
  } else if (r.stage == "held-out points") {
    r.kind = Stage::held_out;
  } else if (r.stage == "verify") {
    r.kind = Stage::verify;
  } else if (r.stage.rfind("random points, a score", 0) == 0) {
    r.kind = Stage::score;
  } else {
    bad(origin, "stage",
        fmt::format("is \"{}\", not \"refinement round N\", \"held-out points\", \"verify\" or \"random "
                    "points, a score (seed N)\"", r.stage));
  }
}

// a bracket's half width in ps, to the fs, as its bin's key
double bracket_ps(double bracket_ns) { return std::round(bracket_ns * 1e6) / 1e3; }

std::vector<AccuracyRun> parse_all(const std::vector<json>& runs) {
  std::vector<AccuracyRun> out;
  for (std::size_t i = 0; i < runs.size(); ++i) {
    std::string origin = fmt::format("input {}", i + 1);
    if (runs[i].is_object() && runs[i].contains("corner") && runs[i]["corner"].is_string())
      origin += " (" + runs[i]["corner"].get<std::string>() + ")";
    out.push_back(parse_accuracy_run(runs[i], origin));
  }
  return out;
}

// escaped for a pipe-table cell
std::string cell(std::string s) {
  std::string out;
  for (char c : s) {
    if (c == '|') out += "\\|";
    else if (c == '\n' || c == '\r') out += ' ';
    else out += c;
  }
  return out;
}

std::string ps(double ns) { return fmt::format("{:.2f}", ns * 1e3); }

std::string grid_text(const std::vector<int>& grid) {
  std::string s;
  for (int n : grid) s += (s.empty() ? "" : "x") + std::to_string(n);
  return s;
}

std::string bound_text(double pct, double abs_ns) {
  if (pct > 0 && abs_ns > 0) return fmt::format("{:g}% or {:g} ps", pct, abs_ns * 1e3);
  if (pct > 0) return fmt::format("{:g}%", pct);
  return fmt::format("{:g} ps", abs_ns * 1e3);
}

std::string run_title(const AccuracyRun& r) { return r.corner + ", " + r.stage; }

void check_runs(const std::vector<AccuracyRun>& runs) {
  if (runs.empty()) throw std::runtime_error("accuracy report: no input");
  std::set<std::pair<std::string, std::string>> seen;
  std::size_t tables = 0;
  for (const auto& r : runs) {
    if (!seen.insert({r.corner, r.stage}).second)
      throw std::runtime_error(fmt::format("accuracy report: corner {} stage \"{}\" is given twice",
                                           r.corner, r.stage));
    tables += r.tables.size();
  }
  if (tables == 0) throw std::runtime_error("accuracy report: no table in any input");
}

// corners in name order; in a corner the refinement rounds by number, the held-out points, verify,
// the score
std::vector<const AccuracyRun*> ordered(const std::vector<AccuracyRun>& runs) {
  std::vector<const AccuracyRun*> v;
  for (const auto& r : runs) v.push_back(&r);
  std::stable_sort(v.begin(), v.end(), [](const AccuracyRun* a, const AccuracyRun* b) {
    return std::make_tuple(a->corner, static_cast<int>(a->kind), a->round, a->stage) <
           std::make_tuple(b->corner, static_cast<int>(b->kind), b->round, b->stage);
  });
  return v;
}

std::string rounds_text(const std::vector<const AccuracyRun*>& rounds) {
  if (rounds.size() == 1) return fmt::format("round {}", rounds.front()->round);
  bool contiguous = true;
  for (std::size_t i = 1; i < rounds.size(); ++i) contiguous = contiguous && rounds[i]->round == rounds[i - 1]->round + 1;
  if (contiguous) return fmt::format("rounds {} to {}", rounds.front()->round, rounds.back()->round);
  std::string s;
  for (const AccuracyRun* r : rounds) s += (s.empty() ? "" : ", ") + std::to_string(r->round);
  return "rounds " + s;
}

std::string worst_text(const AccuracyStats& st) {
  if (st.tables == 0) return "-";
  std::string s = st.points ? fmt::format("{:.2f}", st.worst_ps) : "-";
  if (st.over) s += fmt::format(", {} table{} over", st.over, st.over == 1 ? "" : "s");
  return s;
}

std::string checked_text(const AccuracyStats& st) {
  if (st.tables == 0) return "-";
  if (st.checked == 0) return "0";
  std::string widths;
  for (const auto& [w, n] : st.bracket_bins) widths += (widths.empty() ? "" : ", ") + fmt::format("{:g}", w);
  return fmt::format("{} (<= {} ps)", st.checked, widths);
}

std::string stats_table(const std::vector<const AccuracyRun*>& runs) {
  std::string s =
      "| class | tables | points searched | points checked by a bracket | worst \\|error\\| (ps) | median "
      "\\|error\\| (ps) | tables over their bound |\n|---|---:|---:|---:|---:|---:|---:|\n";
  for (ArcClass c : kArcClasses) {
    const AccuracyStats st = accuracy_stats(runs, c);
    if (st.points == 0)
      s += fmt::format("| {} | {} | 0 | {} | - | - | {} |\n", arc_class_name(c), st.tables, st.checked, st.over);
    else
      s += fmt::format("| {} | {} | {} | {} | {:.2f} | {:.2f} | {} |\n", arc_class_name(c), st.tables, st.points,
                       st.checked, st.worst_ps, st.median_ps, st.over);
  }
  return s;
}

std::string names(const std::vector<std::string>& v) {
  std::string s;
  for (const auto& x : v) s += (s.empty() ? "" : ", ") + x;
  return s;
}

std::string kit_section(std::vector<KitGroups> kit) {
  std::string s = "\n## Arcs written against the kit's groups\n\n";
  if (kit.empty()) return s + "No written library was given, so no cell was compared with the kit's.\n";
  std::stable_sort(kit.begin(), kit.end(), [](const KitGroups& a, const KitGroups& b) { return a.corner < b.corner; });
  s += "Each written cell's timing groups against those of the kit's cell of the same name, by pin, related "
       "pin, timing type and when, in the kit's library of the corner (at a target corner, of its index "
       "corner). A kit group without a when counts the written groups and the arcs left out of its pin, "
       "related pin and type whatever their whens; whether those cover every state is the check of "
       "`make structure`. A kit group is written in part when some of its arcs are written and others "
       "were left out.\n\n";
  std::set<std::pair<std::string, std::string>> files;
  for (const auto& k : kit)
    if (files.insert({k.library, k.kit_library}).second)
      s += fmt::format("- {}: {} against the kit's {}\n", k.corner, k.library, k.kit_library);
  s += "\n| corner | cell | kit's groups | written groups | kit's groups written | written in part | left out | "
       "neither written nor left out | written groups the kit lacks | arcs left out |\n"
       "|---|---|---:|---:|---:|---:|---:|---:|---:|---|\n";
  for (const auto& k : kit)
    s += fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", cell(k.corner), cell(k.cell), k.kit,
                     k.in_library ? std::to_string(k.written) : std::string("not in the library"), k.kit_written,
                     k.kit_in_part.size(), k.kit_left_out.size(), k.kit_neither.size(), k.not_in_kit.size(),
                     k.left_out.empty() ? "-" : cell(names(k.left_out)));
  std::string detail;
  for (const auto& k : kit)
    for (const auto& [what, v] : {std::make_pair("kit's groups written in part", &k.kit_in_part),
                                  std::make_pair("kit's groups left out", &k.kit_left_out),
                                  std::make_pair("kit's groups neither written nor left out", &k.kit_neither),
                                  std::make_pair("written groups the kit lacks", &k.not_in_kit),
                                  std::make_pair("arcs written and left out as well", &k.written_and_left_out)})
      if (!v->empty()) detail += fmt::format("- {} {}, {}: {}\n", k.corner, k.cell, what, names(*v));
  s += detail.empty() ? "\nEvery kit group is written whole, and the kit has every written group.\n"
                      : "\nKit groups not written whole, written groups the kit lacks, and arcs both written and "
                        "left out:\n\n" + detail;
  return s;
}

// x of an |error| in ps on the plot's bin axis: bin i spans i-0.5 .. i+0.5
double bin_x(double v_ps) {
  double lo = 0;
  for (std::size_t i = 0; i < kEdgesPs.size(); ++i) {
    if (v_ps < kEdgesPs[i]) return double(i) - 0.5 + (v_ps - lo) / (kEdgesPs[i] - lo);
    lo = kEdgesPs[i];
  }
  return double(kErrorBins - 1) - 0.5 + std::min(1.0, std::log2(v_ps / lo));
}

// gnuplot single-quoted string
std::string gp_quote(const std::string& s) {
  std::string out = "'";
  for (char c : s) out += c == '\'' ? std::string("''") : std::string(1, c);
  return out + "'";
}

// gnuplot double-quoted string, where \n breaks a line
std::string gp_dquote(const std::string& s) {
  std::string out = "\"";
  for (char c : s) {
    if (c == '\n') out += "\\n";
    else if (c == '"' || c == '\\') out += std::string("\\") + c;
    else out += c;
  }
  return out + "\"";
}

// gnuplot double-quoted data column
std::string dat_quote(std::string s) {
  std::replace(s.begin(), s.end(), '"', '\'');
  return "\"" + s + "\"";
}

std::string find_on_path(const std::string& name) {
  const char* path = std::getenv("PATH");
  std::istringstream in(path ? path : "");
  std::string dir;
  while (std::getline(in, dir, ':')) {
    const std::string f = (dir.empty() ? "." : dir) + "/" + name;
    if (::access(f.c_str(), X_OK) == 0 && !fs::is_directory(f)) return f;
  }
  return "";
}

std::string read_text(const fs::path& p) {
  std::ifstream in(p, std::ios::binary);
  return std::string((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
}

void write_text(const fs::path& p, const std::string& text) {
  std::ofstream out(p, std::ios::binary | std::ios::trunc);
  out << text;
  out.close();
  if (!out) throw std::runtime_error(fmt::format("accuracy report: cannot write {}", p.string()));
}

// gnuplot on one script; its output to a log beside the script
void run_gnuplot(const std::string& exe, const fs::path& script, const fs::path& log) {
  const pid_t pid = ::fork();
  if (pid < 0) throw std::runtime_error(fmt::format("accuracy report: fork: {}", std::strerror(errno)));
  if (pid == 0) {
    std::FILE* f = std::fopen(log.c_str(), "w");
    if (f) {
      ::dup2(::fileno(f), 1);
      ::dup2(::fileno(f), 2);
    }
    ::execl(exe.c_str(), "gnuplot", script.c_str(), static_cast<char*>(nullptr));
    ::_exit(127);
  }
  int status = 0;
  while (::waitpid(pid, &status, 0) < 0)
    if (errno != EINTR)
      throw std::runtime_error(fmt::format("accuracy report: waiting for gnuplot: {}", std::strerror(errno)));
  if (WIFEXITED(status) && WEXITSTATUS(status) == 0) return;
  std::string out = read_text(log);
  if (out.size() > 2000) out = "..." + out.substr(out.size() - 2000);
  throw std::runtime_error(fmt::format(
      "accuracy report: {} {} on {}; its output:\n{}", exe,
      WIFEXITED(status) ? fmt::format("exited with {}", WEXITSTATUS(status))
                        : fmt::format("ended by signal {}", WIFSIGNALED(status) ? WTERMSIG(status) : 0),
      script.string(), out));
}

}  // namespace

const char* arc_class_name(ArcClass c) {
  switch (c) {
    case ArcClass::delay: return "delay";
    case ArcClass::slew: return "slew";
    case ArcClass::setup: return "setup";
    case ArcClass::hold: return "hold";
    case ArcClass::min_pulse_width: return "min_pulse_width";
  }
  return "?";
}

const char* error_bin_label(std::size_t bin) {
  static const char* const labels[kErrorBins] = {"[0,1)", "[1,2)", "[2,4)", "[4,8)", "[8,16)", "[16,inf)"};
  if (bin >= kErrorBins) throw std::out_of_range(fmt::format("accuracy report: no bin {}", bin));
  return labels[bin];
}

std::size_t error_bin(double abs_error_ns) {
  const double v = std::fabs(abs_error_ns);
  std::size_t b = 0;
  while (b < kEdgesNs.size() && v >= kEdgesNs[b]) ++b;
  return b;
}

double median(std::vector<double> values) {
  if (values.empty()) throw std::invalid_argument("accuracy report: median of no values");
  std::sort(values.begin(), values.end());
  const std::size_t n = values.size();
  return n % 2 ? values[n / 2] : (values[n / 2 - 1] + values[n / 2]) / 2;
}

AccuracyRun parse_accuracy_run(const json& j, const std::string& origin) {
  if (!j.is_object()) bad(origin, "the input", "is not a JSON object");
  AccuracyRun r;
  r.corner = str(j, "corner", origin, "");
  r.run_id = str(j, "run_id", origin, "");
  r.library = str(j, "library", origin, "");
  r.stage = str(j, "stage", origin, "");
  stage_of(r, origin);
  const json& tables = array(j, "tables", origin, "");
  for (std::size_t i = 0; i < tables.size(); ++i)
    r.tables.push_back(parse_table(tables[i], r.kind, origin, fmt::format("tables[{}]", i)));
  const json& left = array(j, "left_out", origin, "");
  for (std::size_t i = 0; i < left.size(); ++i) {
    const std::string at = fmt::format("left_out[{}]", i);
    AccuracyLeftOut l;
    l.cell = str(left[i], "cell", origin, at);
    l.arc = str(left[i], "arc", origin, at);
    l.worst_ns = num(left[i], "worst", origin, at);
    l.reason = str(left[i], "reason", origin, at);
    r.left_out.push_back(l);
  }
  return r;
}

json read_accuracy_json(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error(fmt::format("accuracy report: cannot read {}", path));
  std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  try {
    return json::parse(text);
  } catch (const json::parse_error& e) {
    throw std::runtime_error(fmt::format("accuracy report: {} is not JSON: {}", path, e.what()));
  }
}

AccuracyStats accuracy_stats(const AccuracyRun& run, ArcClass c) { return accuracy_stats({&run}, c); }

AccuracyStats accuracy_stats(const std::vector<const AccuracyRun*>& runs, ArcClass c) {
  AccuracyStats s;
  std::vector<double> v;
  for (const AccuracyRun* run : runs)
    for (const auto& t : run->tables)
      if (t.cls == c) {
        ++s.tables;
        s.over += !t.pass;
        s.checked += t.checked;
        for (double b : t.brackets_ns) ++s.bracket_bins[bracket_ps(b)];
        for (double e : t.errors_ns) v.push_back(std::fabs(e));
      }
  s.points = v.size();
  for (double e : v) {
    ++s.bins[error_bin(e)];
    s.worst_ps = std::max(s.worst_ps, e * 1e3);
  }
  if (!v.empty()) s.median_ps = median(v) * 1e3;
  return s;
}

std::string bracket_bin_label(double width_ps) { return fmt::format("<= {:g} ps (bracket)", width_ps); }

bool plotted_stage(const std::string& stage) {
  return stage == "refinement round 0" || stage == "held-out points" || stage == "verify";
}

std::string accuracy_markdown_parsed(const std::vector<AccuracyRun>& runs, const std::string& png_name,
                                     const std::vector<KitGroups>& kit) {
  check_runs(runs);
  const std::vector<const AccuracyRun*> order = ordered(runs);
  std::vector<std::string> corners;
  for (const AccuracyRun* r : order)
    if (corners.empty() || corners.back() != r->corner) corners.push_back(r->corner);
  auto of = [&](const std::string& corner, Stage kind) {
    std::vector<const AccuracyRun*> v;
    for (const AccuracyRun* r : order)
      if (r->corner == corner && r->kind == kind) v.push_back(r);
    return v;
  };

  std::string s = "# Accuracy of the written tables between grid points\n\n";
  s += "Every table is simulated with ngspice at points between its grid points and compared with its "
       "bilinear interpolation there. The error is table minus simulated, given here as |error| in ps, "
       "and each table's bound is given with it in the table list.\n\n"
       "Two kinds of check are reported apart. While `decor char` builds a table, each refinement round "
       "checks it at its refinement points (the centres of the grid cells and, for a constraint, the "
       "middles of the cell edges; for a delay table, picked middles crossed and on the outer grid "
       "lines) against its aim, the bound or a share of it (each run's aim), and the grid grows where "
       "a point misses the aim. The table is fitted to these points, so they prove nothing. The finished table "
       "is then checked once at its held-out points (a third of each interval on every grid line and "
       "(1/3, 2/3) inside every grid cell) at the whole bound, which is the gate. `decor verify` checks "
       "the written library at the same held-out points, and its random points (fixed seed) are a "
       "score, never a gate.\n\n"
       "A constraint point may be checked by a bracket only. Two runs at the table value plus and minus "
       "the aim times the bound then bracket the simulated threshold, so the point is within its aim "
       "but has no error figure of its own. Such a point counts in a bin [0, bracket] beside the "
       "searched bins. A point whose bracket does not hold is searched to 1 ps and has its error. A "
       "table is over its bound when one of its points is outside the bound.\n\n";
  s += "Runs:\n\n";
  for (const AccuracyRun* r : order)
    s += fmt::format("- {}, {}: run {}, library {}\n", r->corner, r->stage, r->run_id, r->library);
  s += fmt::format("\n![|error| histograms per arc class and corner]({})\n", png_name);

  // the gate, char's and verify's side by side
  s += "\n## Worst held-out error per arc class and corner\n\n"
       "The worst |error| over the held-out points searched to 1 ps, from char's check of each finished "
       "table and from verify's check of the written library. The points checked by a bracket are "
       "counted beside it with the bracket's width.\n\n"
       "| corner | class | char: worst (ps) | char: checked by a bracket | verify: worst (ps) | verify: checked "
       "by a bracket |\n|---|---|---:|---:|---:|---:|\n";
  std::vector<std::string> no_gate;
  for (const auto& corner : corners) {
    const auto held = of(corner, Stage::held_out), ver = of(corner, Stage::verify);
    bool any = false;
    for (ArcClass c : kArcClasses) {
      const AccuracyStats h = accuracy_stats(held, c), v = accuracy_stats(ver, c);
      if (h.tables == 0 && v.tables == 0) continue;
      any = true;
      s += fmt::format("| {} | {} | {} | {} | {} | {} |\n", cell(corner), arc_class_name(c),
                       held.empty() ? "no run" : worst_text(h), held.empty() ? "-" : checked_text(h),
                       ver.empty() ? "no run" : worst_text(v), ver.empty() ? "-" : checked_text(v));
    }
    if (!any) no_gate.push_back(corner);
  }
  if (!no_gate.empty()) {
    std::string list;
    for (const auto& c : no_gate) list += (list.empty() ? "" : ", ") + c;
    s += fmt::format("\nNo table reached a held-out check at {}.\n", list);
  }

  s += "\n## Summary\n\nPer corner, the refinement rounds together (a table checked in several rounds counts "
       "once a round), char's held-out points, verify and the random points. The worst and median "
       "|error| are over the points searched to 1 ps.\n";
  for (const auto& corner : corners) {
    s += fmt::format("\n### {}\n", corner);
    const auto rounds = of(corner, Stage::refinement);
    if (!rounds.empty()) {
      std::set<double> aims;
      for (const AccuracyRun* r : rounds)
        for (const auto& t : r->tables) aims.insert(t.aim);
      std::string aim_text;
      for (double a : aims) aim_text += (aim_text.empty() ? "" : ", ") + fmt::format("{:g}", a);
      s += fmt::format("\n#### Refinement, {} together ({} round{}, aim {} of the bound)\n\n", rounds_text(rounds),
                       rounds.size(), rounds.size() == 1 ? "" : "s", aim_text.empty() ? "-" : aim_text);
      s += stats_table(rounds);
    }
    const auto held = of(corner, Stage::held_out);
    s += "\n#### Held-out points, char\n\n";
    s += held.empty() ? "No table of this corner reached char's held-out check.\n" : stats_table(held);
    const auto ver = of(corner, Stage::verify);
    s += "\n#### Held-out points, verify\n\n";
    s += ver.empty() ? "No verify run of this corner.\n" : stats_table(ver);
    for (const AccuracyRun* r : of(corner, Stage::score)) {
      std::string title = r->stage;
      title[0] = static_cast<char>(std::toupper(static_cast<unsigned char>(title[0])));
      s += fmt::format("\n#### {}\n\n", title) + stats_table({r});
    }
  }

  s += "\n## Histograms of |error|\n\nPoints per |error| bin in ps; a value on an edge counts in the upper "
       "bin. A point checked by a bracket counts in the bin [0, bracket], labelled with the bracket's "
       "width. Each bar is scaled to the largest count of its class. Refinement rounds after the first "
       "are in the summary and the table list only.\n";
  for (const AccuracyRun* r : order) {
    if (r->kind == Stage::refinement && r->round != 0) continue;
    s += fmt::format("\n### {}\n\n```text\n", run_title(*r));
    bool first = true;
    for (ArcClass c : kArcClasses) {
      const AccuracyStats st = accuracy_stats(*r, c);
      s += first ? "" : "\n";
      first = false;
      if (st.tables == 0) {
        s += fmt::format("{}: no tables\n", arc_class_name(c));
        continue;
      }
      s += fmt::format("{}: {} table{}, {} point{} searched", arc_class_name(c), st.tables,
                       st.tables == 1 ? "" : "s", st.points, st.points == 1 ? "" : "s");
      if (st.points) s += fmt::format(", worst {:.2f} ps, median {:.2f} ps", st.worst_ps, st.median_ps);
      if (st.checked) s += fmt::format(", {} checked by a bracket", st.checked);
      s += "\n";
      std::size_t most = *std::max_element(st.bins.begin(), st.bins.end());
      for (const auto& [w, n] : st.bracket_bins) most = std::max(most, n);
      auto row = [&](const std::string& label, std::size_t n) {
        // a nonzero count shows at least one mark
        const std::size_t len = n == 0 ? 0 : std::max<std::size_t>(1, std::lround(double(kBarWidth) * n / most));
        std::string line = fmt::format("  {:<19}{:>7}  {}", label, n, std::string(len, '#'));
        while (line.back() == ' ') line.pop_back();
        s += line + "\n";
      };
      for (std::size_t b = 0; b < kErrorBins; ++b) row(error_bin_label(b), st.bins[b]);
      for (const auto& [w, n] : st.bracket_bins) row(bracket_bin_label(w), n);
    }
    s += "```\n";
  }

  s += kit_section(kit);

  s += "\n## Tables\n";
  for (const AccuracyRun* r : order) {
    s += fmt::format("\n### {}\n\n", run_title(*r));
    if (r->tables.empty()) {
      s += "No tables.\n";
      continue;
    }
    s += "| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |\n"
         "|---|---|---|---|---|---:|---|---|\n";
    for (const auto& t : r->tables)
      s += fmt::format("| {} | {}/{}/{} | {} | {} | {} | {} | {} | {} |\n", cell(t.cell), cell(t.pin),
                       cell(t.related_pin), cell(t.timing_type), cell(t.table), arc_class_name(t.cls),
                       grid_text(t.grid), ps(t.worst_ns), bound_text(t.bound_pct, t.bound_abs_ns),
                       t.pass ? "pass" : "MISS");
  }

  s += "\n## Left out\n\n";
  std::size_t left = 0;
  for (const auto& r : runs) left += r.left_out.size();
  if (left == 0) {
    s += "No arc was left out.\n";
  } else {
    s += "| corner | stage | cell | arc | worst (ps) | reason |\n|---|---|---|---|---:|---|\n";
    for (const AccuracyRun* r : order)
      for (const auto& l : r->left_out)
        s += fmt::format("| {} | {} | {} | {} | {} | {} |\n", cell(r->corner), cell(r->stage), cell(l.cell),
                         cell(l.arc), ps(l.worst_ns), cell(l.reason));
  }
  return s;
}

std::string accuracy_markdown(const std::vector<json>& runs, const std::string& png_name,
                              const std::vector<KitGroups>& kit) {
  return accuracy_markdown_parsed(parse_all(runs), png_name, kit);
}

void accuracy_png_parsed(const std::vector<AccuracyRun>& given, const std::string& png_path,
                         const std::string& work_dir) {
  check_runs(given);
  // a column a run, in the markdown's order
  std::vector<AccuracyRun> runs;
  for (const AccuracyRun* r : ordered(given)) runs.push_back(*r);
  const std::string exe = find_on_path("gnuplot");
  if (exe.empty())
    throw std::runtime_error("accuracy report: gnuplot is not on PATH (Debian package gnuplot-nox)");

  // classes with a point in some run, one panel each
  std::vector<ArcClass> classes;
  for (ArcClass c : kArcClasses)
    for (const auto& r : runs) {
      const AccuracyStats st = accuracy_stats(r, c);
      if (st.points + st.checked > 0) {
        classes.push_back(c);
        break;
      }
    }

  const fs::path dir(work_dir);
  fs::create_directories(dir);
  const fs::path png(png_path);
  if (png.has_parent_path()) fs::create_directories(png.parent_path());
  const fs::path dat = dir / "accuracy.dat";
  const fs::path gp = dir / "accuracy.gp";
  const fs::path log = dir / "gnuplot.log";
  const fs::path part = fs::path(png_path + ".part");
  fs::remove(part);

  // one block a class: bin label, then a column a run
  std::string d;
  for (ArcClass c : classes) {
    d += fmt::format("# {}\n\"bin\"", arc_class_name(c));
    for (const auto& r : runs) d += " " + dat_quote(r.corner + " " + r.stage);
    d += "\n";
    std::vector<AccuracyStats> st;
    std::set<double> widths;
    for (const auto& r : runs) {
      st.push_back(accuracy_stats(r, c));
      for (const auto& [w, n] : st.back().bracket_bins) widths.insert(w);
    }
    for (std::size_t b = 0; b < kErrorBins; ++b) {
      d += dat_quote(error_bin_label(b));
      for (const auto& x : st) d += fmt::format(" {}", x.bins[b]);
      d += "\n";
    }
    // the bracket bins after the searched ones
    for (double w : widths) {
      d += dat_quote(bracket_bin_label(w));
      for (const auto& x : st) d += fmt::format(" {}", x.bracket_bins.count(w) ? x.bracket_bins.at(w) : 0);
      d += "\n";
    }
    d += "\n\n";
  }
  write_text(dat, d);

  std::set<std::string> ids;
  for (const auto& r : runs) ids.insert(r.run_id);
  std::string idtext;
  for (const auto& id : ids) idtext += (idtext.empty() ? "" : ", ") + id;

  const std::size_t n = classes.size();
  const std::size_t cols = n <= 2 ? n : (n <= 4 ? 2 : 3);
  const std::size_t rows = (n + cols - 1) / cols;
  std::string g;
  g += "set terminal pngcairo size 1200,800 noenhanced font 'sans,10'\n";
  g += "set output " + gp_quote(part.string()) + "\n";
  g += fmt::format("set multiplot layout {},{} title {}\n", rows, cols,
                   gp_quote("|table - SPICE| between grid points, run " + idtext));
  g += "set style data histograms\nset style histogram clustered gap 1\n"
       "set style fill solid 0.8 border -1\nset logscale y\n"
       "set grid ytics\nset key top right opaque box samplen 1\nset ylabel 'points (log scale)'\n"
       "set xlabel '|error| (ps)'\nset xtics rotate by 30 right\n";
  for (std::size_t k = 0; k < n; ++k) {
    const ArcClass c = classes[k];
    // bounds of the class's tables: a line at each absolute part
    std::set<double> abs_ps, pcts;
    for (const auto& r : runs)
      for (const auto& t : r.tables)
        if (t.cls == c) {
          if (t.bound_abs_ns > 0) abs_ps.insert(t.bound_abs_ns * 1e3);
          if (t.bound_pct > 0) pcts.insert(t.bound_pct);
        }
    std::string title = std::string(arc_class_name(c)) + ": bound ";
    std::string pct_text, abs_text, note;
    for (double p : pcts) pct_text += (pct_text.empty() ? "" : ", ") + fmt::format("{:g}%", p);
    for (double a : abs_ps) abs_text += (abs_text.empty() ? "" : ", ") + fmt::format("{:g} ps", a);
    if (!pct_text.empty() && !abs_text.empty()) {
      title += pct_text + " or " + abs_text + ", the larger";
      for (double p : pcts)
        for (double a : abs_ps) note += fmt::format("; the {:g}% applies above {:g} ps", p, a * 100 / p);
    } else {
      title += pct_text + abs_text;
    }
    g += "set title " + gp_dquote(title + (note.empty() ? "" : "\n" + note.substr(2))) + "\n";
    // top at 8x the largest count: a free decade for the key
    std::size_t most = 1;
    for (const auto& r : runs) {
      const auto st = accuracy_stats(r, c);
      most = std::max(most, *std::max_element(st.bins.begin(), st.bins.end()));
      for (const auto& [w, n] : st.bracket_bins) most = std::max(most, n);
    }
    g += fmt::format("set yrange [0.5:{:g}]\n", std::pow(10.0, std::ceil(std::log10(8.0 * most))));
    g += "unset arrow\n";
    int arrow = 1;
    for (double a : abs_ps)
      g += fmt::format("set arrow {} from first {:.4f}, graph 0 to first {:.4f}, graph 1 nohead "
                       "lc rgb 'red' dt 2 lw 2\n",
                       arrow++, bin_x(a), bin_x(a));
    g += fmt::format("plot for [i=2:{}] {} index {} using i:xtic(1) title columnheader(i)\n",
                     runs.size() + 1, gp_quote(dat.string()), k);
    // one key, in the first panel; the colours are the same in all
    if (k == 0) g += "unset key\n";
  }
  g += "unset multiplot\nunset output\n";
  write_text(gp, g);

  run_gnuplot(exe, gp, log);
  static const char kSignature[] = "\x89PNG\r\n\x1a\n";
  const std::string made = fs::exists(part) ? read_text(part) : std::string();
  if (made.empty())
    throw std::runtime_error(fmt::format("accuracy report: gnuplot on {} left no {}", gp.string(), part.string()));
  if (made.compare(0, 8, kSignature, 8) != 0) {
    fs::remove(part);
    throw std::runtime_error(fmt::format("accuracy report: gnuplot on {} wrote {}, which is not a PNG",
                                         gp.string(), part.string()));
  }
  fs::rename(part, png);
}

void accuracy_png(const std::vector<json>& runs, const std::string& png_path, const std::string& work_dir) {
  accuracy_png_parsed(parse_all(runs), png_path, work_dir);
}

namespace {

// a timing group or an arc left out: PIN/RELATED/TYPE and its when
struct GroupKey {
  std::string base, when;
  std::string text() const { return when.empty() ? base : base + "/" + when; }
  bool operator<(const GroupKey& o) const { return std::tie(base, when) < std::tie(o.base, o.when); }
  bool operator==(const GroupKey& o) const { return base == o.base && when == o.when; }
};

std::vector<GroupKey> timing_keys(const kit::Group& cell) {
  std::vector<GroupKey> out;
  for (const auto* pin : cell.children("pin"))
    for (const auto* t : pin->children("timing"))
      out.push_back({fmt::format("{}/{}/{}", pin->name(), t->value("related_pin"),
                                 t->value("timing_type", "combinational")),
                     t->value("when")});
  return out;
}

// PIN/RELATED/TYPE[/WHEN]; a when holds no slash
GroupKey arc_key(const std::string& arc, const std::string& where) {
  std::vector<std::string> part;
  std::size_t from = 0;
  for (std::size_t at; (at = arc.find('/', from)) != std::string::npos; from = at + 1)
    part.push_back(arc.substr(from, at - from));
  part.push_back(arc.substr(from));
  if (part.size() < 3 || part.size() > 4 ||
      std::any_of(part.begin(), part.end(), [](const std::string& p) { return p.empty(); }))
    throw std::runtime_error(fmt::format("accuracy report: {}: arc \"{}\" is not PIN/RELATED/TYPE[/WHEN]", where, arc));
  return {part[0] + "/" + part[1] + "/" + part[2], part.size() == 4 ? part[3] : ""};
}

// a kit group takes a written group or an arc of its own key, or, without a when, any of its base
bool covers(const GroupKey& kit_group, const GroupKey& k) {
  return kit_group.base == k.base && (kit_group.when.empty() || kit_group.when == k.when);
}

KitGroups compare_cell(const kit::Group* written, const kit::Group& kit_cell, const std::string& corner,
                       const std::string& cell_name, const std::set<GroupKey>& left) {
  KitGroups k;
  k.corner = corner;
  k.cell = cell_name;
  k.in_library = written != nullptr;
  const std::vector<GroupKey> theirs = timing_keys(kit_cell);
  const std::vector<GroupKey> mine = written ? timing_keys(*written) : std::vector<GroupKey>{};
  k.kit = theirs.size();
  k.written = mine.size();
  for (const auto& l : left) {
    k.left_out.push_back(l.text());
    if (std::find(mine.begin(), mine.end(), l) != mine.end()) k.written_and_left_out.push_back(l.text());
  }
  for (const auto& t : theirs) {
    std::vector<std::string> out;
    bool in = false;
    for (const auto& m : mine) in = in || covers(t, m);
    for (const auto& l : left)
      if (covers(t, l) && std::find(mine.begin(), mine.end(), l) == mine.end()) out.push_back(l.text());
    if (in && out.empty()) ++k.kit_written;
    else if (in) k.kit_in_part.push_back(fmt::format("{} (left out: {})", t.text(), names(out)));
    else if (!out.empty()) k.kit_left_out.push_back(t.text());
    else k.kit_neither.push_back(t.text());
  }
  for (const auto& m : mine) {
    bool found = false;
    for (const auto& t : theirs) found = found || covers(t, m);
    if (!found) k.not_in_kit.push_back(m.text());
  }
  return k;
}

kit::Group read_library(const std::string& path, const std::string& what) {
  try {
    return kit::parse_liberty_file(path);
  } catch (const std::exception& e) {
    throw std::runtime_error(fmt::format("accuracy report: {} {} cannot be read: {}", what, path, e.what()));
  }
}

}  // namespace

std::vector<KitGroups> kit_groups(const kit::Group& written, const kit::Group& kit, const std::string& corner,
                                  const std::vector<AccuracyRun>& left_out_runs) {
  // arcs left out at this corner, by cell
  std::map<std::string, std::set<GroupKey>> left;
  for (const auto& r : left_out_runs)
    if (r.corner == corner)
      for (const auto& l : r.left_out) left[l.cell].insert(arc_key(l.arc, r.corner + ", " + r.stage + ", " + l.cell));
  std::vector<std::string> cells;
  for (const auto* c : written.children("cell")) cells.push_back(c->name());
  for (const auto& [name, arcs] : left)
    if (!written.child("cell", name)) cells.push_back(name);

  std::vector<KitGroups> out;
  for (const auto& name : cells) {
    const kit::Group* kit_cell = kit.child("cell", name);
    if (!kit_cell)
      throw std::runtime_error(fmt::format("accuracy report: the kit's library {} has no cell {} ({} at {})", kit.file,
                                           name, written.child("cell", name) ? "written" : "an arc left out", corner));
    const auto it = left.find(name);
    out.push_back(compare_cell(written.child("cell", name), *kit_cell, corner, name,
                               it == left.end() ? std::set<GroupKey>{} : it->second));
    out.back().library = written.file;
    out.back().kit_library = fs::path(kit.file).filename().string();
  }
  return out;
}

std::vector<KitGroups> kit_groups_of_files(const std::vector<LibraryPair>& pairs,
                                           const std::vector<AccuracyRun>& runs) {
  std::map<std::string, kit::Group> kits;
  std::vector<KitGroups> out;
  std::set<std::string> corners;
  for (const auto& p : pairs) {
    if (!corners.insert(p.corner).second)
      throw std::runtime_error(fmt::format("accuracy report: corner {} has two written libraries", p.corner));
    const kit::Group written = read_library(p.library, "the written library");
    auto it = kits.find(p.kit_library);
    if (it == kits.end())
      it = kits.emplace(p.kit_library, read_library(p.kit_library, "the kit's library for " + p.corner)).first;
    for (auto& k : kit_groups(written, it->second, p.corner, runs)) out.push_back(std::move(k));
  }
  return out;
}

void write_accuracy_report(const std::vector<std::string>& json_paths, const std::string& md_path,
                           const std::string& png_path, const std::string& work_dir) {
  std::vector<AccuracyRun> runs;
  for (const auto& p : json_paths) runs.push_back(parse_accuracy_run(read_accuracy_json(p), p));
  const fs::path md(md_path);
  const fs::path base = md.has_parent_path() ? md.parent_path() : fs::path(".");
  const std::string link = fs::path(png_path).lexically_relative(base).generic_string();
  const std::string text = accuracy_markdown_parsed(runs, link.empty() ? png_path : link);
  accuracy_png_parsed(runs, png_path, work_dir);
  const fs::path part = fs::path(md_path + ".part");
  write_text(part, text);
  fs::rename(part, md);
}

}  // namespace decor::report
