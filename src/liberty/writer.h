// The Liberty writer (architecture step 4): a header matched to the kit's shipped one, at the
// corner's operating conditions, then the cells. Output is written to a temporary file and renamed.
#pragma once
#include <string>
#include <vector>

#include "kit/liberty.h"
#include "liberty/model.h"

namespace decor::liberty {

// Largest file of one (cell, corner) that the writer accepts (architecture step 4).
constexpr std::size_t kMaxCellFileBytes = 50 * 1024;

// The library text. `shipped_header` is the kit's library group read by kit::parse_liberty_header
// (units, thresholds, templates, driver waveform); `comment` lines go in the header comment (the
// run id, the constraint criteria, what was measured and how).
std::string write_library(const kit::Group& shipped_header, const CornerFacts& corner,
                          const std::string& library_name, const std::vector<Cell>& cells,
                          const std::vector<std::string>& comment);

// Writes text to path through a temporary file and a rename. Throws std::runtime_error.
void write_file_atomic(const std::string& path, const std::string& text);

// Merges per-cell libraries of one corner into one library: the headers must be equal (error
// naming both files otherwise); cells keep the inputs' order. Returns the merged text.
std::string merge_libraries(const std::vector<std::string>& paths, const std::string& library_name);

}  // namespace decor::liberty
