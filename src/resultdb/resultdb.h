// Result files and the cache (architecture section 5): one SQLite file per run folder, one writer.
#pragma once
#include <optional>
#include <string>
#include <vector>

struct sqlite3;

namespace decor::resultdb {

struct Row {
  std::string key;          // 32 hex digits: xxh3-128 of the key text
  std::string cell, corner, bench;
  std::string point;        // JSON: the point's complete state
  std::string values;       // JSON: what was measured
  std::string option_set;   // "fast" or "golden"
  bool converged = false;
  double sim_seconds = 0;
  std::string run_id;
};

class ResultDb {
 public:
  // Opens (creating) the file; throws std::runtime_error naming the file on failure.
  explicit ResultDb(const std::string& path);
  ~ResultDb();
  ResultDb(const ResultDb&) = delete;
  ResultDb& operator=(const ResultDb&) = delete;

  std::optional<Row> get(const std::string& key) const;
  // Inserts or replaces the row with its key; committed at once (a killed worker keeps it).
  void put(const Row& row);
  std::vector<Row> all() const;
  const std::string& path() const { return path_; }

 private:
  sqlite3* db_ = nullptr;
  std::string path_;
};

// Gathers the rows of every input file into out (created anew); a key seen twice with different
// values is an error (std::runtime_error naming both files).
void merge(const std::vector<std::string>& inputs, const std::string& out);

// The parts of a point's cache key (R2 and the second review's case 4).
struct KeyParts {
  std::string deck_text;        // the rendered deck, with no absolute path of the project
  std::string point_state;      // every alter and the tran command, in order
  std::string request;          // bench kind, watched output, edges, criterion
  std::string option_set;       // the option set's name and its full text
  std::string ngspice_version;  // ngspice's version line
  std::string kit_record;       // the kit's version record
  std::string code_hash;        // hash of measure/, search/, spice/, bench/ and templates/
};
std::string key_text(const KeyParts& k);          // the exact text hashed
std::string cache_key(const KeyParts& k);         // xxh3-128 of key_text, 32 hex digits
std::string xxh128_hex(const std::string& data);

// The hash of the keyed sources that this binary was built from (generated at build time).
const char* built_code_hash();

}  // namespace decor::resultdb
