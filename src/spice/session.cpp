#include "spice/session.h"

#include <ngspice/sharedspice.h>

#include <algorithm>
#include <chrono>
#include <cstring>

#include <fmt/format.h>
#include <stdexcept>

namespace decor::spice {

namespace {

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

int cb_char(char* s, int, void* self) {
  static_cast<Session*>(self)->on_char(s);
  return 0;
}
int cb_stat(char*, int, void*) { return 0; }
int cb_exit(int status, NG_BOOL unload, NG_BOOL quit, int, void* self) {
  static_cast<Session*>(self)->on_exit(status, unload, quit);
  return 0;
}
int cb_data(pvecvaluesall v, int count, int, void* self) {
  static_cast<Session*>(self)->on_data(v, count);
  return 0;
}
int cb_init(pvecinfoall v, int, void* self) {
  static_cast<Session*>(self)->on_init_data(v);
  return 0;
}
int cb_bg(NG_BOOL, int, void*) { return 0; }

// shared library's stream prefix
std::string strip_stream(const std::string& s) {
  if (s.rfind("stdout ", 0) == 0) return s.substr(7);
  if (s.rfind("stderr ", 0) == 0) return s.substr(7);
  return s;
}

}  // namespace

const std::vector<double>& Vectors::at(const std::string& name) const {
  auto it = v.find(lower(name));
  if (it == v.end()) throw std::runtime_error("vector not returned by ngspice: " + name);
  return it->second;
}

bool is_error_line(const std::string& raw) {
  const std::string s = lower(strip_stream(raw));
  static const char* kPatterns[] = {
      "error",                 // "Error: ...", "doAnalyses: ... error"
      "timestep too small",
      "no data saved",
      "aborted",
      "singular matrix",
      "gmin stepping failed",
      "source stepping failed",
      "iteration limit reached",
      "no such vector",
      "unknown parameter",
      "no such device",
      "could not find",
      "can't find",
  };
  for (const char* p : kPatterns)
    if (s.find(p) != std::string::npos) return true;
  return false;
}

Session::Session() {
  int rc = ngSpice_Init(cb_char, cb_stat, cb_exit, cb_data, cb_init, cb_bg, this);
  if (rc != 0) throw std::runtime_error("ngSpice_Init failed");
  // One thread a run: workers run in parallel under make -j.
  command("set num_threads=1");
}

Session& Session::get() {
  static Session s;
  return s;
}

void Session::on_char(const char* line) { lines_.emplace_back(line ? line : ""); }

void Session::on_init_data(void* p) {
  auto* info = static_cast<pvecinfoall>(p);
  names_.clear();
  data_.clear();
  for (int i = 0; i < info->veccount; ++i) {
    names_.push_back(lower(info->vecs[i]->vecname));
    data_[names_.back()];
  }
}

void Session::on_data(void* p, int) {
  auto* all = static_cast<pvecvaluesall>(p);
  for (int i = 0; i < all->veccount; ++i) {
    data_[lower(all->vecsa[i]->name)].push_back(all->vecsa[i]->creal);
  }
}

void Session::on_exit(int, bool, bool) { exited_ = true; }

std::vector<std::string> Session::command(const std::string& cmd) {
  lines_.clear();
  int rc = ngSpice_Command(const_cast<char*>(cmd.c_str()));
  std::vector<std::string> out = lines_;
  if (rc != 0) throw std::runtime_error("ngspice command failed: " + cmd);
  for (const auto& l : out)
    if (is_error_line(l)) throw std::runtime_error("ngspice: " + cmd + ": " + strip_stream(l));
  if (exited_) throw std::runtime_error("ngspice exited during: " + cmd);
  return out;
}

void Session::load(const std::vector<std::string>& deck_lines) {
  if (!fatal_.empty())
    throw LoadFailed("ngspice: an earlier load ended in a fatal error (" + fatal_ +
                     "); no second load in this process");
  if (loaded_) command("remcirc");
  loaded_ = false;
  deck_.clear();
  std::vector<std::string> owned = deck_lines;
  if (owned.empty() || lower(owned.back()) != ".end") owned.push_back(".end");
  std::vector<char*> ptrs;
  for (auto& l : owned) ptrs.push_back(l.data());
  ptrs.push_back(nullptr);
  lines_.clear();
  int rc = ngSpice_Circ(ptrs.data());
  std::vector<std::string> errors;
  for (const auto& l : lines_)
    if (is_error_line(l)) errors.push_back(strip_stream(l));
  if (rc != 0 || !errors.empty() || exited_) {
    std::string first = errors.empty() ? "ngspice_Circ returned " + std::to_string(rc) : errors.front();
    while (!first.empty() && (first.back() == '\n' || first.back() == ' ')) first.pop_back();
    if (exited_) fatal_ = first;
    throw LoadFailed(first + (errors.size() > 1 ? fmt::format(" (and {} more error lines)", errors.size() - 1) : ""));
  }
  // Check a circuit exists: a load can fail silently and leave none.
  if (!ngSpice_CurPlot()) throw LoadFailed("ngspice loaded no circuit");
  loaded_ = true;
  for (const auto& l : deck_lines) deck_ += l + "\n";
}

RunResult Session::run(const std::vector<std::string>& alters, const std::string& tran_command,
                       double t_stop) {
  RunResult r;
  if (!loaded_) throw std::runtime_error("no circuit loaded");
  auto t0 = std::chrono::steady_clock::now();
  names_.clear();
  data_.clear();
  try {
    for (const auto& a : alters) command(a);
  } catch (const std::exception& e) {
    r.error = e.what();
    return r;
  }
  lines_.clear();
  int rc = ngSpice_Command(const_cast<char*>(tran_command.c_str()));
  std::vector<std::string> printed = lines_;
  std::string errors;
  for (const auto& l : printed)
    if (is_error_line(l)) errors += strip_stream(l) + "; ";
  r.vectors.v = data_;
  auto t1 = std::chrono::steady_clock::now();
  r.seconds = std::chrono::duration<double>(t1 - t0).count();
  ++points_run_;
  auto tv = r.vectors.v.find("time");
  r.t_end = (tv != r.vectors.v.end() && !tv->second.empty()) ? tv->second.back() : 0.0;
  // Destroy the plot: kept plots would grow a worker's memory with every point.
  lines_.clear();
  ngSpice_Command(const_cast<char*>("destroy all"));
  if (exited_) {
    r.error = "ngspice exited";
  } else if (rc != 0) {
    r.error = "tran returned " + std::to_string(rc) + (errors.empty() ? "" : ": " + errors);
  } else if (!errors.empty()) {
    r.error = errors;
  } else if (tv == r.vectors.v.end() || tv->second.empty()) {
    r.error = "no time points returned";
  } else if (r.t_end < t_stop * (1.0 - 1e-7)) {
    r.error = fmt::format("stopped at t={:.6g} s of {:.6g} s", r.t_end, t_stop);
  } else {
    r.converged = true;
  }
  return r;
}

std::string Session::version() {
  auto out = command("version -s");
  for (const auto& l : out) {
    std::string s = strip_stream(l);
    auto p = s.find("ngspice-");
    if (p != std::string::npos) {
      while (!s.empty() && (s.back() == '\n' || s.back() == ' ')) s.pop_back();
      return s.substr(p);
    }
  }
  throw std::runtime_error("ngspice printed no version line");
}

}  // namespace decor::spice
