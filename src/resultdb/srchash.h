// Source hash for the cache key: relative paths and contents, no absolute path.
#pragma once
#include <string>
#include <vector>

namespace decor::resultdb {
// folders relative to root; a missing folder throws
std::string hash_sources(const std::string& root, const std::vector<std::string>& folders);
}
