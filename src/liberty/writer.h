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
// The header keeps the shipped library group's attributes in their order except define(), the wire
// loads and the attributes that only the kit's own tool read; operating_conditions, the nom_*
// attributes, default_operating_conditions and voltage_map are the corner's; the templates are
// re-emitted as read and normalized_driver_waveform's values are regenerated from its indices.
// Throws std::invalid_argument for a non-finite number, a table whose values' shape differs from
// its indices, a template the header does not define, a count of indices that differs from the
// template's count of variables, an index that does not rise, a pg_pin whose voltage_name the
// header does not map, and a comment line holding "*/".
std::string write_library(const kit::Group& shipped_header, const CornerFacts& corner,
                          const std::string& library_name, const std::vector<Cell>& cells,
                          const std::vector<std::string>& comment);

// Writes text to path through a temporary file and a rename. Throws std::runtime_error.
void write_file_atomic(const std::string& path, const std::string& text);

// The file of one (cell, corner): refuses (std::runtime_error naming the size and the limit) a text
// longer than kMaxCellFileBytes, else write_file_atomic.
void write_cell_file(const std::string& path, const std::string& text);

// Merges per-cell libraries of one corner into one library: the headers must be equal (error
// naming both files otherwise); cells keep the inputs' order. Returns the merged text.
std::string merge_libraries(const std::vector<std::string>& paths, const std::string& library_name);

}  // namespace decor::liberty
