// Liberty statetable: input names, one internal node, and rows
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit/liberty.h"

namespace decor::kit {

struct StatetableRow {
  std::vector<char> inputs;   // 'L', 'H' or '-', in the table's input order
  char current = '-';         // 'L', 'H' or '-'
  char next = 'N';            // 'L', 'H', 'N' or '-'
};

struct Statetable {
  std::vector<std::string> inputs;
  std::string node;
  std::vector<StatetableRow> rows;
  std::string where;          // FILE:LINE of the group, for messages

  // position in `inputs`, or -1
  int input_index(const std::string& name) const;
  // The node's next value (0/1) for input levels (0/1, in `inputs` order) and its current value.
  // Throws std::runtime_error naming `where` for no matching row, matching rows that disagree, a
  // matching row with next '-', or levels that are not one 0/1 an input.
  int next(const std::vector<int>& levels, int current) const;
  // the same with each input named; a name the table lacks, or an input left out, is an error
  int next_named(const std::map<std::string, int>& levels, int current) const;
};

// Rows "in1 in2 ... : current : next"  with inputs L H -, current L H -, next L H N -
// ('-' in an input or current field matches either level; next N keeps the current value, next
// '-' leaves it unspecified). Other Liberty symbols (R, F, L/H, X) are not read.
// inputs "CLK GATE", node "M0", table "L L : - : L,L H : - : H,H - : - : N"
// Throws LibertyError starting with `where` for a garbled table: a row without three fields, an
// unknown symbol, a row whose input count differs from the names, no rows, no or repeated names.
Statetable parse_statetable(const std::string& inputs, const std::string& node, const std::string& table,
                            const std::string& where);
// statetable ("CLK GATE","M0") { table : "..."; }; also a missing or non-simple table attribute
Statetable parse_statetable(const Group& g);

}  // namespace decor::kit
