#include "app/stamp.h"

#include <fmt/format.h>

#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "app/record.h"
#include "liberty/printer.h"
#include "resultdb/resultdb.h"

namespace decor::app {

namespace {

const char* kRemakeSample = "remake: make, then make samples";

std::string left_trimmed(const std::string& s) {
  const auto p = s.find_first_not_of(" \t");
  return p == std::string::npos ? std::string() : s.substr(p);
}

}  // namespace

Stamp tree_stamp() { return {resultdb::built_code_hash(), built_writer_hash()}; }

std::string stamp_line(const Stamp& s) { return fmt::format("Stamp: source {}, writer {}.", s.source, s.writer); }

bool is_stamp_line(const std::string& line) { return left_trimmed(line).rfind("Stamp", 0) == 0; }

std::optional<Stamp> parse_stamp_line(const std::string& line) {
  static const std::regex form(R"(^Stamp: source ([0-9a-f]{32}), writer ([0-9a-f]{32})\.$)");
  std::smatch m;
  const std::string l = left_trimmed(line);
  if (!std::regex_match(l, m, form)) return std::nullopt;
  return Stamp{m[1].str(), m[2].str()};
}

std::vector<std::string> liberty_stamp_lines(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::ostringstream ss;
  ss << in.rdbuf();
  if (in.bad()) throw std::runtime_error("cannot read " + path);
  std::vector<std::string> out;
  for (const auto& l : liberty::read_header_comment(ss.str()))
    if (is_stamp_line(l)) out.push_back(left_trimmed(l));
  return out;
}

std::vector<std::string> sample_faults(const std::string& path, const Stamp& tree) {
  auto fault = [&](const std::string& what) { return fmt::format("{}: {}; {}", path, what, kRemakeSample); };
  std::vector<std::string> lines;
  try {
    lines = liberty_stamp_lines(path);
  } catch (const std::exception& e) {
    return {fault(e.what())};
  }
  if (lines.empty()) return {fault("no stamp line in the header comment")};
  if (lines.size() > 1) return {fault(fmt::format("{} stamp lines in the header comment, not one", lines.size()))};
  const auto s = parse_stamp_line(lines[0]);
  if (!s) return {fault(fmt::format("garbled stamp line \"{}\"", lines[0]))};
  if (*s != tree)
    return {fault(fmt::format("stamp source {}, writer {} is not the tree's (source {}, writer {})", s->source,
                              s->writer, tree.source, tree.writer))};
  return {};
}

int check_stamps(const std::vector<std::string>& samples, const std::string& record, const std::string& release_name,
                 const Stamp& tree, std::ostream& out) {
  int faults = 0;
  if (samples.empty()) {
    out << "stamps: no committed sample given\n";
    ++faults;
  }
  for (const auto& s : samples)
    for (const auto& f : sample_faults(s, tree)) {
      out << f << "\n";
      ++faults;
    }
  for (const auto& f : record_faults(record, release_name, tree)) {
    out << f << "\n";
    ++faults;
  }
  out << fmt::format("stamps: {} fault(s) in {} sample(s) and the record {}; the tree's stamp is source {}, writer {}\n",
                     faults, samples.size(), record, tree.source, tree.writer);
  return faults ? 1 : 0;
}

}  // namespace decor::app
