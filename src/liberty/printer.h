// The one way the writer prints Liberty: a kit::Group tree, indented 4 spaces a level as the kit's
// files are. The writer builds its cells as groups and prints them with the header's templates;
// the merge re-prints groups that the reader returned.
#pragma once
#include <string>
#include <vector>

#include "kit/liberty.h"

namespace decor::liberty {

// A number as the kit prints it: fixed, 10 decimals ("0.0100000000"). Throws std::invalid_argument
// for NaN or infinity; `what` names the quantity in the message.
std::string format_number(double v, const std::string& what);

// Comma-separated numbers, each by format_number: "0.0100000000, 0.5000000000".
std::string format_list(const std::vector<double>& v, const std::string& what);

// Prints `g` at `depth` levels of indentation. Attributes come first in their order, then the
// groups in theirs. A value is quoted unless it is one number (index_N, values and the attributes
// that hold pin names or Boolean expressions are always quoted). `comment` lines, if any, are printed
// as one comment block right after the group's opening line. Throws std::invalid_argument for a
// comment line that holds "*/" or a value that holds a double quote.
void print_group(std::string& out, const kit::Group& g, int depth,
                 const std::vector<std::string>& comment = {});

// The lines of the comment block that print_group wrote right after a library's opening line, read
// back from the file's text (the reader drops comments). Empty when there is none.
std::vector<std::string> read_header_comment(const std::string& text);

}  // namespace decor::liberty
