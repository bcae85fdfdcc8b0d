// Hash of a set of source folders, by relative path and content, in a fixed order; used at build
// time (tools/srchash.cpp) for the cache key. No absolute path enters the hash.
#pragma once
#include <string>
#include <vector>

namespace decor::resultdb {
// root: the project's root; folders: relative to it. Throws std::runtime_error on a missing folder.
std::string hash_sources(const std::string& root, const std::vector<std::string>& folders);
}
