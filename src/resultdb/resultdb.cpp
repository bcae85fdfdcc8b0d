// Result files: one SQLite file per run folder, written by one worker, each put its own
// transaction. merge gathers them; the cache key is xxh3-128 of length-prefixed labelled parts.
#include "resultdb/resultdb.h"

#include <sqlite3.h>
#include <unistd.h>
#include <xxhash.h>

#include <nlohmann/json.hpp>

#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <stdexcept>
#include <system_error>
#include <utility>

namespace fs = std::filesystem;

namespace decor::resultdb {
namespace {

// schema check columns, in order
const char* const kColumns[] = {"key",    "cell",       "corner",    "bench",       "point",
                                "vals",   "option_set", "converged", "sim_seconds", "run_id"};

const char* const kCreate =
    "CREATE TABLE IF NOT EXISTS results("
    "key TEXT PRIMARY KEY, cell, corner, bench, point, vals, option_set, "
    "converged INTEGER, sim_seconds REAL, run_id)";

const char* const kSelect =
    "SELECT key, cell, corner, bench, point, vals, option_set, converged, sim_seconds, run_id "
    "FROM results";

const char* const kInsert =
    "INSERT OR REPLACE INTO results"
    "(key, cell, corner, bench, point, vals, option_set, converged, sim_seconds, run_id) "
    "VALUES(?1, ?2, ?3, ?4, ?5, ?6, ?7, ?8, ?9, ?10)";

constexpr int kBusyTimeoutMs = 10000;

[[noreturn]] void fail(const std::string& file, const std::string& what, sqlite3* db = nullptr) {
  std::string msg = "result file " + file + ": " + what;
  if (db) msg += ": " + std::string(sqlite3_errmsg(db));
  throw std::runtime_error(msg);
}

// prepared statement, finalised on every path
class Stmt {
 public:
  Stmt(sqlite3* db, const char* sql, const std::string& file) {
    if (sqlite3_prepare_v2(db, sql, -1, &s_, nullptr) != SQLITE_OK) {
      std::string msg = std::string("cannot prepare \"") + sql + "\"";
      sqlite3_finalize(s_);
      s_ = nullptr;
      fail(file, msg, db);
    }
  }
  ~Stmt() { sqlite3_finalize(s_); }
  Stmt(const Stmt&) = delete;
  Stmt& operator=(const Stmt&) = delete;
  sqlite3_stmt* get() const { return s_; }

 private:
  sqlite3_stmt* s_ = nullptr;
};

void exec(sqlite3* db, const char* sql, const std::string& file) {
  char* err = nullptr;
  if (sqlite3_exec(db, sql, nullptr, nullptr, &err) != SQLITE_OK) {
    std::string msg = std::string("\"") + sql + "\" failed: " + (err ? err : sqlite3_errmsg(db));
    sqlite3_free(err);
    fail(file, msg);
  }
}

// open read-write; create: make file and table; journal: mode to set, or nullptr; read_only: open
// with SQLITE_OPEN_READONLY (no create, no journal mode)
sqlite3* open_db(const std::string& path, bool create, const char* journal, bool read_only = false) {
  if (!create && !fs::is_regular_file(path)) fail(path, "no such file");
  sqlite3* db = nullptr;
  const int flags = (read_only ? SQLITE_OPEN_READONLY : SQLITE_OPEN_READWRITE) | (create ? SQLITE_OPEN_CREATE : 0) |
                    SQLITE_OPEN_NOMUTEX;
  if (sqlite3_open_v2(path.c_str(), &db, flags, nullptr) != SQLITE_OK) {
    std::string msg = std::string("cannot open: ") + (db ? sqlite3_errmsg(db) : "out of memory");
    sqlite3_close(db);
    fail(path, msg);
  }
  try {
    // Refuse a read-only open: SQLite falls back to it where permissions forbid writing, and a
    // result file must take puts. An input of merge may be read-only.
    if (create && sqlite3_db_readonly(db, "main") != 0) fail(path, "not writable");
    sqlite3_busy_timeout(db, kBusyTimeoutMs);
    // Read the header now: a file that is not SQLite fails only at its first statement.
    exec(db, "SELECT count(*) FROM sqlite_master", path);
    if (journal) {
      const std::string jm = std::string("PRAGMA journal_mode=") + journal;
      exec(db, jm.c_str(), path);
      // synchronous=NORMAL with WAL: a commit survives a killed process, not a power cut.
      exec(db, "PRAGMA synchronous=NORMAL", path);
    }
    if (create) exec(db, kCreate, path);
    // schema check
    Stmt st(db, "PRAGMA table_info(results)", path);
    size_t n = 0;
    int rc;
    while ((rc = sqlite3_step(st.get())) == SQLITE_ROW) {
      const unsigned char* name = sqlite3_column_text(st.get(), 1);
      if (n >= std::size(kColumns) || !name || std::string(reinterpret_cast<const char*>(name)) !=
                                                   kColumns[n])
        fail(path, "table results has an unexpected column " +
                       std::string(name ? reinterpret_cast<const char*>(name) : "(null)"));
      ++n;
    }
    if (rc != SQLITE_DONE) fail(path, "cannot read the table layout", db);
    if (n == 0) fail(path, "holds no results table");
    if (n != std::size(kColumns)) fail(path, "table results lacks columns");
  } catch (...) {
    sqlite3_close(db);
    throw;
  }
  return db;
}

std::string column_text(sqlite3_stmt* st, int i, const std::string& file, const char* what) {
  if (sqlite3_column_type(st, i) == SQLITE_NULL) fail(file, std::string("NULL ") + what + " in a row");
  const unsigned char* p = sqlite3_column_text(st, i);
  const int n = sqlite3_column_bytes(st, i);
  if (!p) fail(file, std::string("unreadable ") + what + " in a row");
  return std::string(reinterpret_cast<const char*>(p), static_cast<size_t>(n));
}

bool is_key(const std::string& k) {
  if (k.size() != 32) return false;
  for (char c : k)
    if (!((c >= '0' && c <= '9') || (c >= 'a' && c <= 'f'))) return false;
  return true;
}

// current row of kSelect; errors name file and key
Row read_row(sqlite3_stmt* st, const std::string& file) {
  Row r;
  r.key = column_text(st, 0, file, "key");
  if (!is_key(r.key)) fail(file, "malformed key \"" + r.key + "\"");
  const std::string ctx = " (key " + r.key + ")";
  r.cell = column_text(st, 1, file, ("cell" + ctx).c_str());
  r.corner = column_text(st, 2, file, ("corner" + ctx).c_str());
  r.bench = column_text(st, 3, file, ("bench" + ctx).c_str());
  r.point = column_text(st, 4, file, ("point" + ctx).c_str());
  r.values = column_text(st, 5, file, ("vals" + ctx).c_str());
  r.option_set = column_text(st, 6, file, ("option_set" + ctx).c_str());
  if (sqlite3_column_type(st, 7) != SQLITE_INTEGER) fail(file, "converged is not an integer" + ctx);
  const sqlite3_int64 conv = sqlite3_column_int64(st, 7);
  if (conv != 0 && conv != 1) fail(file, "converged is neither 0 nor 1" + ctx);
  r.converged = conv == 1;
  const int t = sqlite3_column_type(st, 8);
  if (t != SQLITE_FLOAT && t != SQLITE_INTEGER) fail(file, "sim_seconds is not a number" + ctx);
  r.sim_seconds = sqlite3_column_double(st, 8);
  r.run_id = column_text(st, 9, file, ("run_id" + ctx).c_str());
  return r;
}

void check_row(const Row& r, const std::string& file) {
  if (!is_key(r.key)) fail(file, "put: key \"" + r.key + "\" is not 32 lowercase hex digits");
  const std::string ctx = " (key " + r.key + ")";
  if (!std::isfinite(r.sim_seconds) || r.sim_seconds < 0)
    fail(file, "put: sim_seconds is not a finite non-negative number" + ctx);
  if (!nlohmann::json::accept(r.point)) fail(file, "put: point is not JSON" + ctx);
  if (!nlohmann::json::accept(r.values)) fail(file, "put: values is not JSON" + ctx);
}

void insert_row(sqlite3* db, sqlite3_stmt* st, const Row& r, const std::string& file) {
  sqlite3_reset(st);
  sqlite3_clear_bindings(st);
  auto bind = [&](int i, const std::string& s) {
    if (sqlite3_bind_text(st, i, s.data(), static_cast<int>(s.size()), SQLITE_TRANSIENT) != SQLITE_OK)
      fail(file, "put: cannot bind a value (key " + r.key + ")", db);
  };
  bind(1, r.key);
  bind(2, r.cell);
  bind(3, r.corner);
  bind(4, r.bench);
  bind(5, r.point);
  bind(6, r.values);
  bind(7, r.option_set);
  if (sqlite3_bind_int(st, 8, r.converged ? 1 : 0) != SQLITE_OK ||
      sqlite3_bind_double(st, 9, r.sim_seconds) != SQLITE_OK)
    fail(file, "put: cannot bind a value (key " + r.key + ")", db);
  bind(10, r.run_id);
  if (sqlite3_step(st) != SQLITE_DONE) fail(file, "put failed (key " + r.key + ")", db);
  sqlite3_reset(st);
}

std::vector<Row> read_all(sqlite3* db, const std::string& file) {
  const std::string sql = std::string(kSelect) + " ORDER BY key";
  Stmt st(db, sql.c_str(), file);
  std::vector<Row> rows;
  int rc;
  while ((rc = sqlite3_step(st.get())) == SQLITE_ROW) rows.push_back(read_row(st.get(), file));
  if (rc != SQLITE_DONE) fail(file, "cannot read the rows", db);
  return rows;
}

// equal results
// Ignore run_id and sim_seconds: two runs of the same point differ in them.
bool same_result(const Row& a, const Row& b) {
  return a.key == b.key && a.cell == b.cell && a.corner == b.corner && a.bench == b.bench &&
         a.point == b.point && a.values == b.values && a.option_set == b.option_set &&
         a.converged == b.converged;
}

void remove_quiet(const std::string& p) {
  std::error_code ec;
  fs::remove(p, ec);
}

}  // namespace

ResultDb::ResultDb(const std::string& path, Access access) : path_(path), access_(access) {
  if (access == Access::ReadOnly)
    db_ = open_db(path, /*create=*/false, nullptr, /*read_only=*/true);
  else
    db_ = open_db(path, /*create=*/true, "WAL");
}

ResultDb::~ResultDb() { sqlite3_close(db_); }

std::optional<Row> ResultDb::get(const std::string& key) const {
  const std::string sql = std::string(kSelect) + " WHERE key = ?1";
  Stmt st(db_, sql.c_str(), path_);
  if (sqlite3_bind_text(st.get(), 1, key.data(), static_cast<int>(key.size()), SQLITE_TRANSIENT) !=
      SQLITE_OK)
    fail(path_, "get: cannot bind the key", db_);
  const int rc = sqlite3_step(st.get());
  if (rc == SQLITE_DONE) return std::nullopt;
  if (rc != SQLITE_ROW) fail(path_, "get failed (key " + key + ")", db_);
  return read_row(st.get(), path_);
}

void ResultDb::put(const Row& row) {
  if (read_only()) fail(path_, "put: the file is opened read-only (key " + row.key + ")");
  check_row(row, path_);
  Stmt st(db_, kInsert, path_);
  // autocommit, on disk at return
  insert_row(db_, st.get(), row, path_);
}

std::vector<Row> ResultDb::all() const { return read_all(db_, path_); }

void merge(const std::vector<std::string>& inputs, const std::string& out) {
  if (inputs.empty()) throw std::runtime_error("merge into " + out + ": no input files");
  // key -> (row, its file); first file's row kept
  std::map<std::string, std::pair<Row, std::string>> rows;
  for (const auto& in : inputs) {
    if (!fs::is_regular_file(in)) throw std::runtime_error("merge: input file missing: " + in);
    sqlite3* db = open_db(in, /*create=*/false, nullptr);
    std::vector<Row> got;
    try {
      got = read_all(db, in);
    } catch (...) {
      sqlite3_close(db);
      throw;
    }
    sqlite3_close(db);
    for (auto& r : got) {
      auto it = rows.find(r.key);
      if (it == rows.end()) {
        std::string k = r.key;
        rows.emplace(std::move(k), std::make_pair(std::move(r), in));
      } else if (!same_result(it->second.first, r)) {
        throw std::runtime_error("merge: key " + r.key + " has different results in " +
                                 it->second.second + " and " + in);
      }
    }
  }

  // Write a temporary file beside out and rename it over out: out is either the old file or the
  // complete new one. The temporary file uses a rollback journal so that it is one file.
  static std::atomic<unsigned> counter{0};
  const auto stamp = std::chrono::steady_clock::now().time_since_epoch().count();
  const std::string tmp = out + ".tmp-" + std::to_string(::getpid()) + "-" +
                          std::to_string(stamp) + "-" + std::to_string(counter++);
  auto cleanup = [&] {
    remove_quiet(tmp);
    remove_quiet(tmp + "-journal");
    remove_quiet(tmp + "-wal");
    remove_quiet(tmp + "-shm");
  };
  try {
    sqlite3* db = open_db(tmp, /*create=*/true, "DELETE");
    try {
      exec(db, "BEGIN IMMEDIATE", tmp);
      Stmt st(db, kInsert, tmp);
      for (const auto& [key, rf] : rows) insert_row(db, st.get(), rf.first, tmp);
      exec(db, "COMMIT", tmp);
    } catch (...) {
      sqlite3_close(db);
      throw;
    }
    if (sqlite3_close(db) != SQLITE_OK) fail(tmp, "cannot close");
    // Remove a log or journal left beside the old out: it would be replayed into the new one.
    for (const char* suffix : {"-wal", "-shm", "-journal"}) {
      std::error_code ec;
      fs::remove(out + suffix, ec);
      if (ec) throw std::runtime_error("merge: cannot remove " + out + suffix + ": " + ec.message());
    }
    std::error_code ec;
    fs::rename(tmp, out, ec);
    if (ec) throw std::runtime_error("merge: cannot rename " + tmp + " to " + out + ": " + ec.message());
  } catch (...) {
    cleanup();
    throw;
  }
}

std::string key_text(const KeyParts& k) {
  // label, byte length, newline, bytes, newline
  // The lengths keep one part's content from passing for another part's.
  const std::pair<const char*, const std::string*> parts[] = {
      {"deck_text", &k.deck_text},   {"point_state", &k.point_state},
      {"request", &k.request},       {"option_set", &k.option_set},
      {"ngspice_version", &k.ngspice_version}, {"kit_record", &k.kit_record},
      {"code_hash", &k.code_hash}};
  std::string t = "decor-key 1\n";
  for (const auto& [label, text] : parts) {
    t += label;
    t += ' ';
    t += std::to_string(text->size());
    t += '\n';
    t += *text;
    t += '\n';
  }
  return t;
}

std::string cache_key(const KeyParts& k) { return xxh128_hex(key_text(k)); }

std::string xxh128_hex(const std::string& data) {
  const XXH128_hash_t h = XXH3_128bits(data.data(), data.size());
  char buf[33];
  std::snprintf(buf, sizeof buf, "%016llx%016llx", static_cast<unsigned long long>(h.high64),
                static_cast<unsigned long long>(h.low64));
  return buf;
}

}  // namespace decor::resultdb
