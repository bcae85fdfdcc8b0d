#include "bench/runner.h"

#include <fmt/format.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <system_error>

#include "bench/deck.h"

namespace decor::bench {

std::vector<std::string> Point::alters() const {
  std::vector<std::string> a;
  for (const auto& [pin, pwl] : sources)
    a.push_back(fmt::format("alter @v{}[pwl] = {}", pin, pwl.vector_text()));
  for (const auto& [pin, c] : loads) a.push_back(fmt::format("alter c{} = {:.6e}", pin, c));
  return a;
}

std::string Point::tran() const {
  // tstep = tmax: ngspice returns a point at least every tmax
  return fmt::format("tran {:.4e} {:.9e} 0 {:.4e}", t_max, t_stop, t_max);
}

nlohmann::json Point::describe() const {
  nlohmann::json j;
  j["bench"] = bench;
  j["request"] = request;
  j["alters"] = alters();
  j["tran"] = tran();
  return j;
}

std::string ngspice_version() { return spice::Session::get().version(); }

Runner::Runner(RunnerSetup setup) : s_(std::move(setup)) {
  db_ = std::make_unique<resultdb::ResultDb>(s_.db_path);
  if (!s_.read_only_db.empty()) {
    std::error_code ec;
    if (std::filesystem::equivalent(s_.read_only_db, s_.db_path, ec))
      throw std::runtime_error(fmt::format("result file {}: the read-only result file is the runner's own file {}",
                                           s_.read_only_db, s_.db_path));
    read_only_db_ = std::make_unique<resultdb::ResultDb>(s_.read_only_db, resultdb::ResultDb::Access::ReadOnly);
  }
  ngspice_version_ = ngspice_version();
  std::string text = s_.deck_text;
  for (size_t at; (at = text.find("{PDK_ROOT}")) != std::string::npos;)
    text.replace(at, 10, s_.pdk_root);
  deck_lines_ = split_lines(text);
  for (const auto& l : deck_lines_) deck_joined_ += l + "\n";
}

std::string Runner::key_of(const Point& p) const {
  resultdb::KeyParts k;
  k.deck_text = s_.deck_text;
  std::string state;
  for (const auto& a : p.alters()) state += a + "\n";
  state += p.tran() + "\n";
  k.point_state = state;
  k.request = p.bench + "\n" + p.request;
  k.option_set = s_.option_set + "\n" + option_text(s_.option_set);
  k.ngspice_version = ngspice_version_;
  k.kit_record = s_.kit_record;
  k.code_hash = resultdb::built_code_hash();
  return resultdb::cache_key(k);
}

void Runner::ensure_loaded() {
  auto& ses = spice::Session::get();
  // another runner of this process (another cell) may have loaded its own circuit
  if (ses.loaded() && ses.loaded_deck() == deck_joined_) return;
  auto t0 = std::chrono::steady_clock::now();
  ses.load(deck_lines_);
  load_seconds_ += std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
}

void Runner::tick() {
  if (every_ > 0 && progress_ && (simulated_ + cached_) % every_ == 0) progress_(*this);
}

PointResult Runner::run(const Point& p, const MeasureFn& measure) {
  PointResult r;
  const std::string key = key_of(p);
  ++requests_;
  keys_.insert(key);
  auto stored = db_->get(key);
  if (!stored && read_only_db_) {
    // another run's result under the same key: copied as it is (its run id names that run)
    stored = read_only_db_->get(key);
    if (stored) {
      db_->put(*stored);
      ++read_only_hits_;
    }
  }
  if (stored) {
    ++cached_;
    r.cached = true;
    r.ok = stored->converged;
    if (stored->converged) {
      r.values = nlohmann::json::parse(stored->values);
    } else {
      r.error = nlohmann::json::parse(stored->values).value("error", "stored as not converged");
    }
    tick();
    return r;
  }
  if (s_.restart_after > 0 && simulated_ >= s_.restart_after) throw RestartNeeded();
  ensure_loaded();
  auto res = spice::Session::get().run(p.alters(), p.tran(), p.t_stop);
  ++simulated_;
  sim_seconds_ += res.seconds;
  resultdb::Row row;
  row.key = key;
  row.cell = s_.cell;
  row.corner = s_.corner;
  row.bench = p.bench;
  row.point = p.describe().dump();
  row.option_set = s_.option_set;
  row.converged = res.converged;
  row.sim_seconds = res.seconds;
  row.run_id = s_.run_id;
  if (const char* dump = std::getenv("DECOR_DUMP_DIR"); dump && *dump) {
    // debugging aid: the point's vectors as CSV
    std::ofstream out(fmt::format("{}/{}.csv", dump, key));
    out << "# " << p.describe().dump() << "\n";
    std::vector<std::string> names;
    for (const auto& [n, v] : res.vectors.v) names.push_back(n);
    for (size_t i = 0; i < names.size(); ++i) out << (i ? "," : "") << names[i];
    out << "\n";
    const size_t n = res.vectors.v.empty() ? 0 : res.vectors.v.begin()->second.size();
    for (size_t k = 0; k < n; ++k) {
      for (size_t i = 0; i < names.size(); ++i) out << (i ? "," : "") << res.vectors.v.at(names[i])[k];
      out << "\n";
    }
  }
  if (res.converged) {
    r.values = measure(res.vectors);
    r.ok = true;
    row.values = r.values.dump();
  } else {
    r.error = res.error;
    row.values = nlohmann::json{{"error", res.error}}.dump();
  }
  db_->put(row);
  tick();
  return r;
}

}  // namespace decor::bench
