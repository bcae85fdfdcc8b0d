// Liberty printer: a kit::Group tree, 4 spaces a level as the kit's files are. The writer and the
// merge both print through it.
#pragma once
#include <string>
#include <vector>

#include "kit/liberty.h"

namespace decor::liberty {

// the kit's form: fixed, 10 decimals ("0.0100000000")
// Throws std::invalid_argument naming `what` for NaN or infinity.
std::string format_number(double v, const std::string& what);

// comma-separated, each by format_number
std::string format_list(const std::vector<double>& v, const std::string& what);

// `g` at `depth` levels; `comment` lines as one block after the opening line
// A value is quoted unless it is one number; index_N, values, pin names and Boolean expressions
// are always quoted. Throws std::invalid_argument for a comment line holding "*/" or a value
// holding a double quote.
void print_group(std::string& out, const kit::Group& g, int depth,
                 const std::vector<std::string>& comment = {});

// comment block after a library's opening line, read from the text; empty when there is none
// Read it here: the Liberty reader drops comments.
std::vector<std::string> read_header_comment(const std::string& text);

}  // namespace decor::liberty
