// Completeness of the written library (second review, case 3): each written cell's timing groups
// (pin, related_pin, timing_type, when) and their tables are compared with the shipped cell's,
// structure only (no value is read). A shipped group or table that the written cell lacks fails
// unless signoff/pending lists it; so does a cell of the cell list that is neither written nor
// listed as left out.
#pragma once
#include <set>
#include <string>
#include <vector>

#include "kit/liberty.h"

namespace decor::report {

struct StructureFinding {
  std::string key;       // notbuilt:structure:CELL/PIN/RELATED/TYPE[/WHEN][:TABLE]
  std::string text;
  bool fails = false;    // missing and not pending
};

// The keys of signoff/pending (first word of each non-comment line). Throws naming the file when
// it cannot be read.
std::set<std::string> pending_keys(const std::string& path);

// Compares the written library's cells with the same cells of the shipped library.
std::vector<StructureFinding> compare_structure(const kit::Group& written, const kit::Group& shipped,
                                                const std::set<std::string>& pending);

}  // namespace decor::report
