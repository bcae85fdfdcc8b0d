// Liberty writer, and the merge of one corner's cell files into its library
#pragma once
#include <string>
#include <vector>

#include "kit/liberty.h"
#include "liberty/model.h"

namespace decor::liberty {

// largest file of one (cell, corner)
constexpr std::size_t kMaxCellFileBytes = 50 * 1024;

// how the header comment of a partial cell's file starts
constexpr const char* kPartialMark = "Partial cell:";

// library text from the kit's header (kit::parse_liberty_header) and the cells
// `comment` lines go in the header comment: run id, criteria, what was measured and how.
// The shipped attributes keep their order, less define(), the wire loads and those only the kit's
// own tool read; operating_conditions, nom_*, default_operating_conditions and voltage_map are the
// corner's; templates stay as read; normalized_driver_waveform's values are regenerated from its
// indices.
// Throws std::invalid_argument for a non-finite number, a table whose values' shape differs from
// its indices, a template the header does not define, a count of indices that differs from the
// template's count of variables, an index that does not rise, a pg_pin whose voltage_name the
// header does not map, and a comment line holding "*/".
// `partial`: the cells hold only the groups of some arcs (decor char --arc), so a latch or flop
// output without its arc from the enable or clock is not refused; the comment must then start
// with a line beginning kPartialMark, which the merge refuses.
std::string write_library(const kit::Group& shipped_header, const CornerFacts& corner,
                          const std::string& library_name, const std::vector<Cell>& cells,
                          const std::vector<std::string>& comment, bool partial = false);

// through a temporary file and a rename; throws std::runtime_error
void write_file_atomic(const std::string& path, const std::string& text);

// file of one (cell, corner), by write_file_atomic
// Throws std::runtime_error naming the size and the limit for a text over kMaxCellFileBytes.
void write_cell_file(const std::string& path, const std::string& text);

// one corner's per-cell libraries merged into one library's text, cells in the inputs' order
// The header comment names each input's cells over its own lines, then gives the lines common to
// all once; a single input keeps its comment. Throws std::runtime_error for a missing or garbled
// input, a partial cell's file, a cell in two inputs, or headers that differ (naming both files).
std::string merge_libraries(const std::vector<std::string>& paths, const std::string& library_name);

}  // namespace decor::liberty
