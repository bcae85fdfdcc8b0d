// Hand-deck tests: values from `decor point`, and plain `ngspice -b` runs of tests/cases/hand/.
#pragma once
#include <fcntl.h>
#include <sys/file.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <nlohmann/json.hpp>
#include <random>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace hand_deck {

namespace fs = std::filesystem;

constexpr double kVdd = 1.8;
constexpr double kNs = 1e-9;
constexpr double kPs = 1e-12;
constexpr double kPushout = 1.10;   // criteria of the library header
constexpr double kGlitch = 0.10;
// the decks are written for this corner (tt models, 25 C, 1.8 V)
constexpr const char* kCorner = "tt_025C_1v80";

inline std::string pdk_root() {
  const char* r = std::getenv("PDK_ROOT");
  return (r && *r) ? r : throw std::runtime_error("PDK_ROOT is not set: the folder that holds the sky130A kit");
}

inline std::string read(const fs::path& p) {
  std::ifstream in(p);
  if (!in) throw std::runtime_error("cannot read " + p.string());
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

inline std::string quote(const std::string& s) { return "'" + s + "'"; }

inline int shell(const std::string& cmd) {
  const int rc = std::system(cmd.c_str());
  return WIFEXITED(rc) ? WEXITSTATUS(rc) : -1;
}

inline std::string num(double x) {
  char b[64];
  std::snprintf(b, sizeof b, "%.10g", x);
  return b;
}

// ---- the values under test

struct Points {
  std::map<std::string, std::map<std::string, double>> values;   // entry -> table -> value
  std::string error;
  double at(const std::string& entry, const std::string& table) const {
    auto e = values.find(entry);
    if (e == values.end()) throw std::runtime_error("decor point gave no entry " + entry);
    auto t = e->second.find(table);
    if (t == e->second.end()) throw std::runtime_error("decor point gave no " + table + " for " + entry);
    return t->second;
  }
};

// `decor point` of `cell` at kCorner for `entries` (arc@index, as it takes them). One folder
// `folder` next to the decor binary, under a file lock: ctest runs each test in its own process,
// the file's HandPoints test first; the others read every point from its result file. Entries come
// back keyed arc@index with the index printed %.10g ("...@0.01,0.00342157").
inline Points make_points(const std::string& cell, const std::vector<std::string>& entries,
                          const std::string& folder) {
  Points out;
  const fs::path t = fs::path(DECOR_BINARY).parent_path() / folder;
  fs::create_directories(t);
  const int fd = ::open((t / "lock").c_str(), O_CREAT | O_RDWR, 0644);
  if (fd < 0 || ::flock(fd, LOCK_EX) != 0) {
    out.error = "cannot lock " + (t / "lock").string();
    return out;
  }
  const std::string cd = "cd " + quote(DECOR_SOURCE_DIR) + " && ";
  const std::string decor = quote(DECOR_BINARY);
  int rc = shell(cd + decor + " corners --out " + quote((t / "corners.toml").string()) + " --report " +
                 quote((t / "corners.md").string()) + " >" + quote((t / "corners.log").string()) + " 2>&1");
  if (rc != 0) {
    out.error = "decor corners failed: " + read(t / "corners.log");
  } else {
    std::string args;
    for (const auto& e : entries) args += " --entry " + quote(e);
    rc = shell(cd + decor + " point --cell " + cell + " --corner " + kCorner + " --run-root " +
               quote((t / "run").string()) + " --corners " + quote((t / "corners.toml").string()) + args +
               " >" + quote((t / "point.json").string()) + " 2>" + quote((t / "point.log").string()));
    if (rc != 0) {
      out.error = "decor point failed (" + std::to_string(rc) + "): " + read(t / "point.log");
    } else {
      try {
        std::istringstream ss(read(t / "point.json"));
        for (std::string line; std::getline(ss, line);) {
          const auto j = nlohmann::json::parse(line);
          std::string at;
          for (const auto& x : j.at("at")) {
            char b[32];
            std::snprintf(b, sizeof b, "%.10g", x.get<double>());
            at += (at.empty() ? "" : ",") + std::string(b);
          }
          auto& v = out.values[j.at("arc").get<std::string>() + "@" + at];
          for (const auto& [k, x] : j.at("values").items()) v[k] = x.get<double>();
        }
        std::cout << "decor point: " << read(t / "point.log");
      } catch (const std::exception& e) {
        out.error = std::string("decor point output: ") + e.what();
      }
    }
  }
  ::flock(fd, LOCK_UN);
  ::close(fd);
  return out;
}

// ---- the hand decks

struct Meas {
  std::map<std::string, double> v;   // .meas name -> value
  std::set<std::string> failed;      // .meas lines ngspice reports as failed (no such crossing)
  std::string output;
  bool has(const std::string& k) const { return v.count(k) != 0; }
  double at(const std::string& k) const {
    auto it = v.find(k);
    if (it == v.end()) throw std::runtime_error("no measurement " + k + " in:\n" + output);
    return it->second;
  }
};

class TempDir {
 public:
  TempDir() {
    std::random_device rd;
    const auto t = std::chrono::steady_clock::now().time_since_epoch().count();
    dir_ = fs::temp_directory_path() / ("decor-test-hand-" + std::to_string(::getpid()) + "-" +
                                        std::to_string(t) + "-" + std::to_string(rd()));
    fs::create_directories(dir_);
  }
  ~TempDir() {
    std::error_code ec;
    fs::remove_all(dir_, ec);
  }
  TempDir(const TempDir&) = delete;
  TempDir& operator=(const TempDir&) = delete;
  const fs::path& path() const { return dir_; }

 private:
  fs::path dir_;
};

// Fills the deck's fields ($PDK_ROOT, @NAME@), runs `ngspice -b` on one thread in a temporary
// folder and reads the .meas results. Throws when ngspice fails or prints another error. The
// decks share no code with src/bench. A deck with the same fields again in this process is not
// run again: the tests of one suite, run in one process, share its run.
inline Meas run_deck(const std::string& name, const std::map<std::string, std::string>& fields) {
  static std::map<std::string, Meas> done;
  std::string key = name;
  for (const auto& [k, val] : fields) key += "\n" + k + "=" + val;
  if (const auto it = done.find(key); it != done.end()) return it->second;
  std::string deck = read(std::string(DECOR_SOURCE_DIR) + "/tests/cases/hand/" + name);
  for (size_t at; (at = deck.find("$PDK_ROOT")) != std::string::npos;) deck.replace(at, 9, pdk_root());
  for (const auto& [k, val] : fields) {
    const std::string token = "@" + k + "@";
    if (deck.find(token) == std::string::npos) throw std::runtime_error(name + ": no field " + token);
    for (size_t at; (at = deck.find(token)) != std::string::npos;) deck.replace(at, token.size(), val);
  }
  if (std::regex_search(deck, std::regex("@[A-Z0-9_]+@")))
    throw std::runtime_error(name + ": a field was left unfilled");
  TempDir tmp;
  {
    std::ofstream(tmp.path() / "deck.sp") << deck;
    // One simulator thread (ngspice's own default for its device loops is more).
    std::ofstream(tmp.path() / ".spiceinit") << "set num_threads=1\n";
  }
  const int rc = shell("cd " + quote(tmp.path().string()) + " && ngspice -b deck.sp > deck.out 2>&1");
  Meas m;
  m.output = read(tmp.path() / "deck.out");
  if (rc != 0) throw std::runtime_error("ngspice -b " + name + " returned " + std::to_string(rc) + ":\n" + m.output);
  const size_t start = m.output.find("Measurements for Transient Analysis");
  if (start == std::string::npos) throw std::runtime_error(name + ": no measurements printed:\n" + m.output);
  std::istringstream ss(m.output);
  const std::regex value(R"(^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+))");
  const std::regex failed(R"(^\s*\.meas\s+tran\s+([a-z0-9_]+)\s.*failed!)");
  bool in_meas = false;
  for (std::string l; std::getline(ss, l);) {
    if (l.find("Measurements for Transient Analysis") != std::string::npos) in_meas = true;
    std::smatch mm;
    if (std::regex_search(l, mm, failed)) {
      m.failed.insert(mm[1]);
      continue;
    }
    if (in_meas && std::regex_search(l, mm, value)) m.v[mm[1]] = std::stod(mm[2]);
    // Any error other than a failed measurement voids the run.
    if (l.find("rror") != std::string::npos && l.find("Error: measure") == std::string::npos)
      throw std::runtime_error(name + ": ngspice: " + l + "\n" + m.output);
  }
  done.emplace(key, m);
  return m;
}

}  // namespace hand_deck

// each test file defines points(): its own make_points, run once a process
#define POINTS_OR_FAIL(pts)                   \
  const hand_deck::Points& pts = points();    \
  ASSERT_TRUE(pts.error.empty()) << pts.error
