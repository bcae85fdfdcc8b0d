// Liberty boolean functions and `when` conditions
#pragma once
#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

namespace decor::kit {

class Function {
 public:
  Function() = default;
  // A flip-flop's next_state ("(D&!SCE) | (SCD&SCE)"), a pin's function ("IQ") or a timing group's
  // when ("D&!SCD"), with the operators as Liberty writes them: ! (prefix) and ' (postfix) for NOT,
  // & or * or a space between two operands for AND, | or + for OR, ^ for XOR, parentheses, the
  // constants 0 and 1. Precedence: NOT, then AND, then XOR, then OR.
  // Throws LibertyError starting with `where` for a garbled expression: an unknown character, an
  // operator without an operand, unbalanced parentheses, nothing at all.
  static Function parse(const std::string& text, const std::string& where);

  // 0 or 1 for the levels of the names (0 or 1 each); throws std::runtime_error naming `where`
  // and the name when a name is missing from `levels`.
  int eval(const std::map<std::string, int>& levels) const;
  const std::set<std::string>& names() const { return names_; }
  const std::string& text() const { return text_; }

  struct Node;

 private:
  std::shared_ptr<const Node> root_;
  std::set<std::string> names_;
  std::string text_, where_;
};

// Whether `pin` decides f under `levels` of some of its other names: f differs between pin = 0 and
// pin = 1 for every assignment of the names that `levels` leaves out (`pin` itself excluded).
bool decides(const Function& f, const std::string& pin, const std::map<std::string, int>& levels);

// Levels of a `when` of literals joined by '&' ("D&!SCD", "!D & Q"). Throws LibertyError starting
// with `where` for a garbled literal (empty, an operator other than ! and &, a name repeated) and
// for a name that is not in `pins`.
std::map<std::string, int> when_levels(const std::string& when, const std::set<std::string>& pins,
                                       const std::string& where);

// The `when` text of levels, literals in the order of `order` then any other name:
// {D:1, SCD:0} with order {D, SCD} gives "D&!SCD".
std::string when_text(const std::map<std::string, int>& levels, const std::vector<std::string>& order);

}  // namespace decor::kit
