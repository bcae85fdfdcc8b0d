// One worker's points through the cache. A point sets its whole state by alter and its tran
// command, and one already stored under its key is read back, never simulated again.
#pragma once
#include <functional>
#include <map>
#include <memory>
#include <set>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "bench/stimulus.h"
#include "resultdb/resultdb.h"
#include "spice/session.h"

namespace decor::bench {

struct Point {
  std::string bench;                    // bench kind: delay, gate_delay, setup, hold, pulse, cap
  std::string request;                  // watched output, edges and criterion, in words
  std::map<std::string, Pwl> sources;   // every signal input
  std::map<std::string, double> loads;  // every signal output, farads
  double t_stop = 0, t_max = 0;         // seconds

  std::vector<std::string> alters() const;
  std::string tran() const;
  nlohmann::json describe() const;
};

// vectors to the point's values (JSON); a value that cannot be measured is null, never a number
using MeasureFn = std::function<nlohmann::json(const spice::Vectors&)>;

struct PointResult {
  bool ok = false;
  std::string error;
  nlohmann::json values;
  bool cached = false;
};

struct RunnerSetup {
  std::string cell, corner, process, option_set = "fast";
  double vdd = 0, temp = 0;
  std::string pdk_root;                 // filled into the deck at load time, not hashed
  std::string deck_text;                // rendered, with {PDK_ROOT} still in it (hashed)
  std::string kit_record;
  std::string run_id;
  std::string db_path;
  // another run's result file, read only (SQLITE_OPEN_READONLY): a point whose key is not in
  // db_path is looked up there and, when found, copied into db_path. Empty: none. A missing file,
  // or the file of db_path itself, is an error.
  std::string read_only_db;
  int restart_after = 0;                // points simulated before the worker restarts (0: never)
};

// worker reached its count of points; the driver starts a new process on the same result file
struct RestartNeeded : std::runtime_error {
  RestartNeeded() : std::runtime_error("restart after a fixed count of points") {}
};

class Runner {
 public:
  explicit Runner(RunnerSetup setup);
  PointResult run(const Point& p, const MeasureFn& measure);
  int simulated() const { return simulated_; }
  int cached() const { return cached_; }   // read back: from the own file or the read-only one
  int read_only_hits() const { return read_only_hits_; }   // of cached(), from the read-only file
  int requests() const { return requests_; }   // calls of run()
  int distinct() const { return static_cast<int>(keys_.size()); }   // of them, with a key not asked for before
  double sim_seconds() const { return sim_seconds_; }
  double load_seconds() const { return load_seconds_; }
  std::string key_of(const Point& p) const;
  const RunnerSetup& setup() const { return s_; }
  // fn after every `every` points, simulated or cached
  void on_every(int every, std::function<void(const Runner&)> fn) {
    every_ = every;
    progress_ = std::move(fn);
  }

 private:
  void ensure_loaded();
  RunnerSetup s_;
  std::unique_ptr<resultdb::ResultDb> db_;
  std::unique_ptr<resultdb::ResultDb> read_only_db_;
  std::string ngspice_version_;
  std::vector<std::string> deck_lines_;   // the deck with the kit root filled in
  std::string deck_joined_;               // its lines joined, as the session reports a loaded deck
  void tick();
  int simulated_ = 0, cached_ = 0, read_only_hits_ = 0, requests_ = 0;
  std::set<std::string> keys_;   // every key asked for in this process
  double sim_seconds_ = 0, load_seconds_ = 0;
  int every_ = 0;
  std::function<void(const Runner&)> progress_;
};

// ngspice's version line, for the key
std::string ngspice_version();

}  // namespace decor::bench
