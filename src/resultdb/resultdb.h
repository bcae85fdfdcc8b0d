// Result files and the cache key: one SQLite file per run folder, one writer.
#pragma once
#include <optional>
#include <string>
#include <vector>

struct sqlite3;

namespace decor::resultdb {

struct Row {
  std::string key;          // xxh3-128 of the key text, 32 hex digits
  std::string cell, corner, bench;
  std::string point;        // JSON, the point's complete state
  std::string values;       // JSON, what was measured
  std::string option_set;   // "fast" or "golden"
  bool converged = false;
  double sim_seconds = 0;
  std::string run_id;
};

class ResultDb {
 public:
  enum class Access {
    ReadWrite,   // opened or created, takes puts
    ReadOnly,    // an existing file, opened with SQLITE_OPEN_READONLY: never written, no write lock
  };
  // opens or creates (ReadWrite), or opens an existing file (ReadOnly: a missing file is an
  // error); errors name the file
  explicit ResultDb(const std::string& path, Access access = Access::ReadWrite);
  ~ResultDb();
  ResultDb(const ResultDb&) = delete;
  ResultDb& operator=(const ResultDb&) = delete;

  std::optional<Row> get(const std::string& key) const;
  // Commit each put at once: a killed worker keeps what it wrote. A read-only file refuses.
  void put(const Row& row);
  bool read_only() const { return access_ == Access::ReadOnly; }
  std::vector<Row> all() const;
  const std::string& path() const { return path_; }

 private:
  sqlite3* db_ = nullptr;
  std::string path_;
  Access access_ = Access::ReadWrite;
};

// gather inputs into a new out
// A key with different results in two inputs is an error naming both files.
void merge(const std::vector<std::string>& inputs, const std::string& out);

// cache key parts
struct KeyParts {
  std::string deck_text;        // rendered deck, no absolute path
  std::string point_state;      // every alter and the tran command, in order
  std::string request;          // bench kind, watched output, edges, criterion
  std::string option_set;       // name and full text
  std::string ngspice_version;  // version line
  std::string kit_record;       // kit version record
  std::string code_hash;        // hash of every keyed source folder (see CMakeLists.txt)
};
std::string key_text(const KeyParts& k);          // exact text hashed
std::string cache_key(const KeyParts& k);         // xxh3-128 of key_text, 32 hex digits
std::string xxh128_hex(const std::string& data);

// keyed source hash of this binary, made at build time
const char* built_code_hash();

}  // namespace decor::resultdb
