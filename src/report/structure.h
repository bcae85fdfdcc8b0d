// Completeness of the written library: each written cell's timing groups (pin, related_pin,
// timing_type, when) and their tables against the shipped cell's, structure only; no value is
// read. A shipped group or table that the written cell lacks fails unless signoff/pending lists it.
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

// signoff/pending keys: the first word of each non-comment line
// Throws std::runtime_error naming the file when it cannot be read.
std::set<std::string> pending_keys(const std::string& path);

// Written cells against the shipped cells of the same name. A missing group is also accepted when
// the pending list holds missed:arc:CELL/CORNER/PIN/RELATED/TYPE, an arc left out because it
// missed its accuracy gate.
std::vector<StructureFinding> compare_structure(const kit::Group& written, const kit::Group& shipped,
                                                const std::set<std::string>& pending,
                                                const std::string& corner = "");

}  // namespace decor::report
