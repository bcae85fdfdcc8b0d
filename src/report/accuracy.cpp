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
#include <set>
#include <sstream>
#include <stdexcept>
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

AccuracyTable parse_table(const json& t, const std::string& origin, const std::string& where) {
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
  const json& grid = array(t, "grid", origin, where);
  if (grid.size() != 1 && grid.size() != 2)
    bad(origin, where + ".grid", fmt::format("has {} axes, not 1 or 2", grid.size()));
  for (const json& n : grid) {
    if (!n.is_number_integer() || n.get<long long>() < 1)
      bad(origin, where + ".grid", fmt::format("is not a list of point counts: {}", grid.dump()));
    a.grid.push_back(n.get<int>());
  }
  const json& points = array(t, "points", origin, where);
  if (points.empty()) bad(origin, where + ".points", "is empty");
  double largest = 0;
  for (std::size_t i = 0; i < points.size(); ++i) {
    const json& p = points[i];
    const std::string at = fmt::format("{}.points[{}]", where, i);
    num(p, "x1", origin, at);
    if (a.grid.size() == 2) num(p, "x2", origin, at);
    const double table = num(p, "table", origin, at);
    if (p.contains("checked")) {
      if (!boolean(p, "checked", origin, at)) bad(origin, at + ".checked", "is false; leave it out instead");
      if (!boolean(p, "within", origin, at)) bad(origin, at + ".within", "is false for a point checked against the bound");
      const double half = num(p, "bracket_ns", origin, at);
      if (!(half > 0) || half > a.bound_abs_ns + kSameNs)
        bad(origin, at + ".bracket_ns",
            fmt::format("is {} ns, not within the table's bound of {} ns", half, a.bound_abs_ns));
      if (p.contains("simulated") || p.contains("error"))
        bad(origin, at, "a point checked against the bound has no simulated value or error");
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

// |error| of every point of one class, ns
std::vector<double> abs_errors(const AccuracyRun& run, ArcClass c) {
  std::vector<double> v;
  for (const auto& t : run.tables)
    if (t.cls == c)
      for (double e : t.errors_ns) v.push_back(std::fabs(e));
  return v;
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
  const json& tables = array(j, "tables", origin, "");
  for (std::size_t i = 0; i < tables.size(); ++i)
    r.tables.push_back(parse_table(tables[i], origin, fmt::format("tables[{}]", i)));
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

AccuracyStats accuracy_stats(const AccuracyRun& run, ArcClass c) {
  AccuracyStats s;
  for (const auto& t : run.tables)
    if (t.cls == c) {
      ++s.tables;
      s.over += !t.pass;
      s.checked += t.checked;
    }
  const std::vector<double> v = abs_errors(run, c);
  s.points = v.size();
  for (double e : v) {
    ++s.bins[error_bin(e)];
    s.worst_ps = std::max(s.worst_ps, e * 1e3);
  }
  if (!v.empty()) s.median_ps = median(v) * 1e3;
  return s;
}

std::string accuracy_markdown_parsed(const std::vector<AccuracyRun>& runs, const std::string& png_name) {
  check_runs(runs);
  std::string s = "# Accuracy of the written tables at unseen points\n\n";
  s += "Each written table is simulated with ngspice at points between its grid points and compared "
       "with its bilinear interpolation there; error is table minus simulated, given here as |error| "
       "in ps. A table is over its bound when its own check failed (delay and slew: 5% or the "
       "absolute bound, whichever is larger; constraints: the absolute bound). A constraint point "
       "of the gate may be checked against the bound only: two runs at the table value plus and "
       "minus the bound bracket the simulated threshold, which is then within the bound but not "
       "searched to 1 ps, so it has no error figure; such points are counted apart. A point whose "
       "bracket does not hold is searched to 1 ps and has its error.\n\n";
  s += "Runs:\n\n";
  for (const auto& r : runs)
    s += fmt::format("- {}, {}: run {}, library {}\n", r.corner, r.stage, r.run_id, r.library);
  s += fmt::format("\n![|error| histograms per arc class and corner]({})\n", png_name);

  s += "\n## Summary\n";
  for (const auto& r : runs) {
    s += fmt::format("\n### {}\n\n", run_title(r));
    s += "| class | tables | points | worst \\|error\\| (ps) | median \\|error\\| (ps) | tables over their bound |\n"
         "|---|---:|---:|---:|---:|---:|\n";
    for (ArcClass c : kArcClasses) {
      const AccuracyStats st = accuracy_stats(r, c);
      if (st.tables == 0)
        s += fmt::format("| {} | 0 | 0 | - | - | 0 |\n", arc_class_name(c));
      else if (st.points == 0)
        s += fmt::format("| {} | {} | 0 | - | - | {} |\n", arc_class_name(c), st.tables, st.over);
      else
        s += fmt::format("| {} | {} | {} | {:.2f} | {:.2f} | {} |\n", arc_class_name(c), st.tables,
                         st.points, st.worst_ps, st.median_ps, st.over);
    }
    std::string checked;
    for (ArcClass c : kArcClasses) {
      const AccuracyStats st = accuracy_stats(r, c);
      if (st.checked) checked += fmt::format("{}{} {}", checked.empty() ? "" : ", ", arc_class_name(c), st.checked);
    }
    if (!checked.empty())
      s += fmt::format("\nPoints checked against the bound only (within it, no error figure; not in the counts "
                       "above): {}.\n", checked);
  }

  s += "\n## Histograms of |error|\n\nPoints per |error| bin in ps; a value on an edge counts in the "
       "upper bin. Each bar is scaled to the largest count of its class. Refinement rounds after the "
       "first are in the summary and the table list only.\n";
  for (const auto& r : runs) {
    // later refinement rounds: summary and tables only
    if (r.stage.rfind("refinement round ", 0) == 0 && r.stage != "refinement round 0") continue;
    s += fmt::format("\n### {}\n\n```text\n", run_title(r));
    bool first = true;
    for (ArcClass c : kArcClasses) {
      const AccuracyStats st = accuracy_stats(r, c);
      s += first ? "" : "\n";
      first = false;
      if (st.tables == 0) {
        s += fmt::format("{}: no tables\n", arc_class_name(c));
        continue;
      }
      if (st.points == 0) {
        s += fmt::format("{}: {} table{}, every point checked against the bound only ({})\n", arc_class_name(c),
                         st.tables, st.tables == 1 ? "" : "s", st.checked);
        continue;
      }
      s += fmt::format("{}: {} table{}, {} points, worst {:.2f} ps, median {:.2f} ps\n", arc_class_name(c),
                       st.tables, st.tables == 1 ? "" : "s", st.points, st.worst_ps, st.median_ps);
      const std::size_t most = *std::max_element(st.bins.begin(), st.bins.end());
      for (std::size_t b = 0; b < kErrorBins; ++b) {
        // a nonzero count shows at least one mark
        const std::size_t n = st.bins[b];
        const std::size_t len =
            n == 0 ? 0 : std::max<std::size_t>(1, std::lround(double(kBarWidth) * n / most));
        std::string line = fmt::format("  {:<9}{:>7}  {}", error_bin_label(b), n, std::string(len, '#'));
        while (line.back() == ' ') line.pop_back();
        s += line + "\n";
      }
    }
    s += "```\n";
  }

  s += "\n## Tables\n";
  for (const auto& r : runs) {
    s += fmt::format("\n### {}\n\n", run_title(r));
    if (r.tables.empty()) {
      s += "No tables.\n";
      continue;
    }
    s += "| cell | arc (pin/related_pin/timing_type) | table | class | grid | worst (ps) | bound | result |\n"
         "|---|---|---|---|---|---:|---|---|\n";
    for (const auto& t : r.tables)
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
    for (const auto& r : runs)
      for (const auto& l : r.left_out)
        s += fmt::format("| {} | {} | {} | {} | {} | {} |\n", cell(r.corner), cell(r.stage), cell(l.cell),
                         cell(l.arc), ps(l.worst_ns), cell(l.reason));
  }
  return s;
}

std::string accuracy_markdown(const std::vector<json>& runs, const std::string& png_name) {
  return accuracy_markdown_parsed(parse_all(runs), png_name);
}

void accuracy_png_parsed(const std::vector<AccuracyRun>& runs, const std::string& png_path,
                         const std::string& work_dir) {
  check_runs(runs);
  const std::string exe = find_on_path("gnuplot");
  if (exe.empty())
    throw std::runtime_error("accuracy report: gnuplot is not on PATH (Debian package gnuplot-nox)");

  // classes with a table in some run, one panel each
  std::vector<ArcClass> classes;
  for (ArcClass c : kArcClasses)
    for (const auto& r : runs)
      if (accuracy_stats(r, c).points > 0) {
        classes.push_back(c);
        break;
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
    for (const auto& r : runs) st.push_back(accuracy_stats(r, c));
    for (std::size_t b = 0; b < kErrorBins; ++b) {
      d += dat_quote(error_bin_label(b));
      for (const auto& x : st) d += fmt::format(" {}", x.bins[b]);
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
                   gp_quote("|table - SPICE| at unseen points, run " + idtext));
  g += "set style data histograms\nset style histogram clustered gap 1\n"
       "set style fill solid 0.8 border -1\nset logscale y\n"
       "set grid ytics\nset key top right opaque box samplen 1\nset ylabel 'points (log scale)'\n"
       "set xlabel '|error| (ps)'\n";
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
