// The stamp of a written Liberty file: the cache's source hash and the writer's hash (src/liberty).
// Every committed sample and the release sign-off record must carry the tree's own.
#pragma once
#include <optional>
#include <ostream>
#include <string>
#include <vector>

namespace decor::app {

struct Stamp {
  std::string source, writer;  // 32 hex digits each
  bool operator==(const Stamp& o) const { return source == o.source && writer == o.writer; }
  bool operator!=(const Stamp& o) const { return !(*this == o); }
};

// generated at build time from src/liberty
const char* built_writer_hash();

// the keyed source hash and the writer hash this command was built from
Stamp tree_stamp();

// "Stamp: source X, writer Y." as the header comment and the record give it
std::string stamp_line(const Stamp& s);

// a line that starts with "Stamp" once its leading blanks are dropped (a merged library indents it)
bool is_stamp_line(const std::string& line);

// the stamp of a stamp line; nullopt for a garbled one
std::optional<Stamp> parse_stamp_line(const std::string& line);

// The stamp lines of a Liberty file's header comment. Throws std::runtime_error for a file that
// cannot be read.
std::vector<std::string> liberty_stamp_lines(const std::string& path);

// One line a fault of a committed sample: unreadable, no stamp line, more than one, a garbled one,
// another stamp than `tree`. Each names the file and the commands that remake it.
std::vector<std::string> sample_faults(const std::string& path, const Stamp& tree);

// decor stamps: the faults of every sample and of the record, one line each, then a summary line;
// 1 when there is a fault or no sample
int check_stamps(const std::vector<std::string>& samples, const std::string& record, const std::string& release_name,
                 const Stamp& tree, std::ostream& out);

}  // namespace decor::app
