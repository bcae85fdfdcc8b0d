#include "kit/function.h"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <stdexcept>

#include "kit/liberty.h"

namespace decor::kit {

struct Function::Node {
  enum Kind { Const, Name, Not, And, Or, Xor } kind = Const;
  int value = 0;                      // Const
  std::string name;                   // Name
  std::shared_ptr<const Node> a, b;   // operands
};

namespace {

using NodeP = std::shared_ptr<const Function::Node>;

NodeP make(Function::Node::Kind k, NodeP a = nullptr, NodeP b = nullptr) {
  auto n = std::make_shared<Function::Node>();
  n->kind = k;
  n->a = std::move(a);
  n->b = std::move(b);
  return n;
}

bool name_char(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']' || c == '.';
}

// Recursive descent: or := xor ('|'|'+' xor)*; xor := and ('^' and)*; and := unary (('&'|'*'|' ') unary)*;
// unary := '!' unary | atom '\''*; atom := name | 0 | 1 | '(' or ')'
class Parser {
 public:
  Parser(const std::string& text, const std::string& where, std::set<std::string>& names)
      : s_(text), where_(where), names_(names) {}

  NodeP parse() {
    skip();
    if (at_end()) fail("an empty function");
    NodeP n = parse_or();
    skip();
    if (!at_end()) fail(fmt::format("unexpected '{}' at column {}", s_[i_], i_ + 1));
    return n;
  }

 private:
  [[noreturn]] void fail(const std::string& what) const {
    throw LibertyError(fmt::format("{}: function \"{}\": {}", where_, s_, what));
  }
  bool at_end() const { return i_ >= s_.size(); }
  void skip() {
    while (!at_end() && std::isspace(static_cast<unsigned char>(s_[i_]))) ++i_;
  }
  // the next non-blank character, or 0
  char peek() {
    skip();
    return at_end() ? '\0' : s_[i_];
  }
  bool starts_operand(char c) const { return c == '!' || c == '(' || name_char(c); }

  NodeP parse_or() {
    NodeP n = parse_xor();
    for (char c = peek(); c == '|' || c == '+'; c = peek()) {
      ++i_;
      n = make(Function::Node::Or, n, parse_xor());
    }
    return n;
  }
  NodeP parse_xor() {
    NodeP n = parse_and();
    while (peek() == '^') {
      ++i_;
      n = make(Function::Node::Xor, n, parse_and());
    }
    return n;
  }
  NodeP parse_and() {
    NodeP n = parse_unary();
    for (;;) {
      const char c = peek();
      if (c == '&' || c == '*') {
        ++i_;
        n = make(Function::Node::And, n, parse_unary());
      } else if (starts_operand(c)) {
        // two operands side by side: Liberty's AND
        n = make(Function::Node::And, n, parse_unary());
      } else {
        return n;
      }
    }
  }
  NodeP parse_unary() {
    const char c = peek();
    if (c == '\0') fail("an operator without its operand at the end");
    if (c == '!') {
      ++i_;
      return make(Function::Node::Not, parse_unary());
    }
    NodeP n = parse_atom();
    while (peek() == '\'') {
      ++i_;
      n = make(Function::Node::Not, n);
    }
    return n;
  }
  NodeP parse_atom() {
    const char c = peek();
    if (c == '(') {
      ++i_;
      NodeP n = parse_or();
      if (peek() != ')') fail("a '(' without its ')'");
      ++i_;
      return n;
    }
    if (!name_char(c)) fail(fmt::format("'{}' at column {} where an operand belongs", c, i_ + 1));
    std::string w;
    while (!at_end() && name_char(s_[i_])) w += s_[i_++];
    auto n = std::make_shared<Function::Node>();
    if (w == "0" || w == "1") {
      n->kind = Function::Node::Const;
      n->value = w == "1";
    } else {
      if (std::isdigit(static_cast<unsigned char>(w[0]))) fail(fmt::format("'{}' is neither a name nor 0 or 1", w));
      n->kind = Function::Node::Name;
      n->name = w;
      names_.insert(w);
    }
    return n;
  }

  const std::string& s_;
  const std::string& where_;
  std::set<std::string>& names_;
  size_t i_ = 0;
};

int eval_node(const Function::Node& n, const std::map<std::string, int>& levels, const std::string& where,
              const std::string& text) {
  switch (n.kind) {
    case Function::Node::Const:
      return n.value;
    case Function::Node::Name: {
      auto it = levels.find(n.name);
      if (it == levels.end())
        throw std::runtime_error(fmt::format("{}: function \"{}\": no level given for {}", where, text, n.name));
      return it->second ? 1 : 0;
    }
    case Function::Node::Not:
      return 1 - eval_node(*n.a, levels, where, text);
    case Function::Node::And:
      return eval_node(*n.a, levels, where, text) & eval_node(*n.b, levels, where, text);
    case Function::Node::Or:
      return eval_node(*n.a, levels, where, text) | eval_node(*n.b, levels, where, text);
    case Function::Node::Xor:
      return eval_node(*n.a, levels, where, text) ^ eval_node(*n.b, levels, where, text);
  }
  return 0;
}

}  // namespace

Function Function::parse(const std::string& text, const std::string& where) {
  Function f;
  f.text_ = text;
  f.where_ = where;
  Parser p(text, where, f.names_);
  f.root_ = p.parse();
  return f;
}

int Function::eval(const std::map<std::string, int>& levels) const {
  if (!root_) throw std::runtime_error("an empty function was evaluated");
  return eval_node(*root_, levels, where_, text_);
}

bool decides(const Function& f, const std::string& pin, const std::map<std::string, int>& levels) {
  std::vector<std::string> free;
  for (const auto& n : f.names())
    if (n != pin && !levels.count(n)) free.push_back(n);
  if (!f.names().count(pin)) return false;
  for (unsigned k = 0; k < (1u << free.size()); ++k) {
    std::map<std::string, int> v = levels;
    for (size_t i = 0; i < free.size(); ++i) v[free[i]] = static_cast<int>((k >> i) & 1u);
    v[pin] = 0;
    const int lo = f.eval(v);
    v[pin] = 1;
    if (f.eval(v) == lo) return false;
  }
  return true;
}

std::map<std::string, int> when_levels(const std::string& when, const std::set<std::string>& pins,
                                       const std::string& where) {
  std::map<std::string, int> out;
  auto bad = [&](const std::string& why) {
    throw LibertyError(fmt::format("{}: when \"{}\": {}", where, when, why));
  };
  std::string bare;
  for (char c : when)
    if (!std::isspace(static_cast<unsigned char>(c))) bare += c;
  if (bare.empty()) bad("no literal");
  size_t start = 0;
  for (;;) {
    const size_t amp = bare.find('&', start);
    const std::string lit = bare.substr(start, amp == std::string::npos ? std::string::npos : amp - start);
    const bool neg = !lit.empty() && lit[0] == '!';
    const std::string name = neg ? lit.substr(1) : lit;
    if (name.empty()) bad("an empty literal (a literal is a pin name or ! and a pin name, joined by &)");
    for (char c : name)
      if (!name_char(c)) bad(fmt::format("'{}' in literal '{}' (only ! and & are read in a when)", c, lit));
    if (!pins.count(name)) bad(fmt::format("'{}' is no pin of the cell", name));
    if (out.count(name)) bad(fmt::format("pin {} appears twice", name));
    out[name] = neg ? 0 : 1;
    if (amp == std::string::npos) break;
    start = amp + 1;
  }
  return out;
}

std::string when_text(const std::map<std::string, int>& levels, const std::vector<std::string>& order) {
  std::string out;
  auto add = [&](const std::string& n, int v) { out += (out.empty() ? "" : "&") + std::string(v ? "" : "!") + n; };
  for (const auto& n : order)
    if (auto it = levels.find(n); it != levels.end()) add(n, it->second);
  for (const auto& [n, v] : levels)
    if (std::find(order.begin(), order.end(), n) == order.end()) add(n, v);
  return out;
}

}  // namespace decor::kit
