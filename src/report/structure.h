// Completeness of the written cells' timing groups and tables against the kit's, no value read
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

// Written cells against the shipped cells of the same name: each timing group (pin, related_pin,
// timing_type, when) and its tables. A shipped group or table that the written cell lacks fails
// unless the pending list holds it. A missing group is also accepted when the pending list holds
// missed:arc:CELL/CORNER/PIN/RELATED/TYPE, an arc left out because it missed its accuracy gate.
// A shipped group without a when on a non-clock input of a written flip-flop (a cell with an ff
// group) is covered by the written groups of the same pin, related_pin and timing_type whose whens
// together hold every state (an assignment of the other non-clock inputs and of IQ) in which
// flipping the pin changes the ff group's next_state; an output's literal in a when reads as IQ
// through its function (IQ, or IQ_N inverted). A state that none holds fails, named as a when text,
// unless the pending list holds the group as above; each covering group needs every table of the
// shipped one. A written when that is garbled or names no pin of the written cell fails with its
// FILE:LINE, whatever the pending list holds. Other groups match exactly, when included.
std::vector<StructureFinding> compare_structure(const kit::Group& written, const kit::Group& shipped,
                                                const std::set<std::string>& pending,
                                                const std::string& corner = "");

}  // namespace decor::report
