#include "resultdb/srchash.h"

#include <xxhash.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace decor::resultdb {

std::string hash_sources(const std::string& root, const std::vector<std::string>& folders) {
  std::vector<std::string> files;
  for (const auto& f : folders) {
    fs::path dir = fs::path(root) / f;
    if (!fs::is_directory(dir)) throw std::runtime_error("source folder missing: " + f);
    for (const auto& e : fs::recursive_directory_iterator(dir)) {
      if (e.is_regular_file()) files.push_back(fs::relative(e.path(), root).generic_string());
    }
  }
  std::sort(files.begin(), files.end());
  std::string all;
  for (const auto& rel : files) {
    std::ifstream in(fs::path(root) / rel, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read source file: " + rel);
    std::ostringstream ss;
    ss << in.rdbuf();
    if (in.bad()) throw std::runtime_error("cannot read source file: " + rel);
    const std::string body = ss.str();
    all += rel + '\n' + std::to_string(body.size()) + '\n' + body;
  }
  XXH128_hash_t h = XXH3_128bits(all.data(), all.size());
  char buf[33];
  std::snprintf(buf, sizeof buf, "%016llx%016llx", (unsigned long long)h.high64,
                (unsigned long long)h.low64);
  return buf;
}

}  // namespace decor::resultdb
