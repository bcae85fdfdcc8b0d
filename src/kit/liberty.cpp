// Liberty reader: a hand-written tokenizer and a recursive-descent parser for the subset that the
// kit's files and DECOR's written files use. Anything else is an error "FILE:LINE: what".
#include "kit/liberty.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <sstream>
#include <string_view>

#include <fmt/format.h>
#include <fmt/ranges.h>

namespace decor::kit {
namespace {

// accepted syntax
//   type ( args ) { statements }       group; args are words or quoted strings, comma separated
//   name : value ;                     simple attribute; ';' may be left out at the end of a line
//   name ( v1, v2, ... ) ;             complex attribute (define(...) is one); ';' required
//   /* ... */                          comment
//   backslash-newline                  continuation (whitespace; inside a string it is removed)
//   "..."                              string; a raw newline inside one is an error, as in OpenSTA
//   words                              names and numbers; a bus range din[31:0] is one word
enum class Tok { Word, String, LParen, RParen, LBrace, RBrace, Colon, Semi, Comma, End };

struct Token {
  Tok kind = Tok::End;
  std::string_view text;   // Word: the word; String: the contents without quotes (see owned)
  std::string owned;       // String with a continuation removed: the joined contents
  bool has_owned = false;
  int line = 0;
  bool nl_before = false;  // a newline (not a continuation) between this token and the last one

  std::string str() const { return has_owned ? owned : std::string(text); }
};

// header mode: end of a partial buffer, read more
struct NeedMore {};

const char* tok_name(Tok k) {
  switch (k) {
    case Tok::Word: return "word";
    case Tok::String: return "string";
    case Tok::LParen: return "'('";
    case Tok::RParen: return "')'";
    case Tok::LBrace: return "'{'";
    case Tok::RBrace: return "'}'";
    case Tok::Colon: return "':'";
    case Tok::Semi: return "';'";
    case Tok::Comma: return "','";
    case Tok::End: return "end of file";
  }
  return "?";
}

std::string describe(const Token& t) {
  if (t.kind == Tok::Word) return fmt::format("'{}'", t.text);
  if (t.kind == Tok::String) {
    std::string s = t.str();
    if (s.size() > 40) s = s.substr(0, 40) + "...";
    return fmt::format("string \"{}\"", s);
  }
  return tok_name(t.kind);
}

bool is_word_char(char c) {
  switch (c) {
    case ' ': case '\t': case '\r': case '\n': case '\f': case '\v':
    case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"':
      return false;
    default:
      return true;
  }
}

class Lexer {
 public:
  Lexer(const char* begin, const char* end, const std::string& file, bool partial)
      : p_(begin), end_(end), file_(file), partial_(partial) {}

  [[noreturn]] void fail(int line, const std::string& what) const {
    throw LibertyError(fmt::format("{}:{}: {}", file_, line, what));
  }

  const Token& peek() {
    if (!have_) {
      lex(tok_);
      have_ = true;
    }
    return tok_;
  }
  Token next() {
    peek();
    have_ = false;
    return std::move(tok_);
  }
  int line() const { return line_; }

 private:
  // backslash, blanks or CR, newline: the position after the newline, or null
  const char* continuation(const char* q) const {
    ++q;
    while (q < end_ && (*q == ' ' || *q == '\t' || *q == '\r')) ++q;
    if (q == end_ && partial_) throw NeedMore{};
    if (q < end_ && *q == '\n') return q + 1;
    return nullptr;
  }

  void lex(Token& t) {
    t.has_owned = false;
    t.owned.clear();
    t.nl_before = false;
    // whitespace, comments, continuations
    for (;;) {
      if (p_ == end_) {
        if (partial_) throw NeedMore{};
        t.kind = Tok::End;
        t.text = {};
        t.line = line_;
        return;
      }
      char c = *p_;
      if (c == '\n') {
        ++line_;
        t.nl_before = true;
        ++p_;
      } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
        ++p_;
      } else if (c == '\\') {
        const char* after = continuation(p_);
        if (!after) break;  // a backslash that starts a word
        ++line_;
        p_ = after;
      } else if (c == '/' && p_ + 1 < end_ && p_[1] == '*') {
        int start = line_;
        p_ += 2;
        for (;;) {
          if (p_ + 1 >= end_) {
            if (partial_) throw NeedMore{};
            fail(start, "unterminated comment: '/*' without '*/'");
          }
          if (*p_ == '*' && p_[1] == '/') {
            p_ += 2;
            break;
          }
          if (*p_ == '\n') {
            ++line_;
            t.nl_before = true;
          }
          ++p_;
        }
      } else if (c == '/' && p_ + 1 == end_ && partial_) {
        throw NeedMore{};
      } else {
        break;
      }
    }
    t.line = line_;
    char c = *p_;
    switch (c) {
      case '(': t.kind = Tok::LParen; t.text = {p_++, 1}; return;
      case ')': t.kind = Tok::RParen; t.text = {p_++, 1}; return;
      case '{': t.kind = Tok::LBrace; t.text = {p_++, 1}; return;
      case '}': t.kind = Tok::RBrace; t.text = {p_++, 1}; return;
      case ':': t.kind = Tok::Colon; t.text = {p_++, 1}; return;
      case ';': t.kind = Tok::Semi; t.text = {p_++, 1}; return;
      case ',': t.kind = Tok::Comma; t.text = {p_++, 1}; return;
      case '"': lex_string(t); return;
      default: break;
    }
    const char* s = p_;
    bool in_bus = false;  // a bus range din[31:0] keeps its ':' in the word
    while (p_ < end_ && (is_word_char(*p_) || (in_bus && *p_ == ':'))) {
      if (*p_ == '[') in_bus = true;
      if (*p_ == ']') in_bus = false;
      if (*p_ == '/' && p_ + 1 < end_ && p_[1] == '*') break;
      if (*p_ == '\\' && p_ != s) {
        // a continuation ends the word
        if (continuation(p_)) break;
      }
      ++p_;
    }
    if (p_ == end_ && partial_) throw NeedMore{};
    t.kind = Tok::Word;
    t.text = std::string_view(s, static_cast<std::size_t>(p_ - s));
  }

  void lex_string(Token& t) {
    int start = line_;
    ++p_;  // opening quote
    const char* s = p_;
    for (;;) {
      if (p_ == end_) {
        if (partial_) throw NeedMore{};
        fail(start, "unterminated string: end of file before the closing '\"'");
      }
      char c = *p_;
      if (c == '"') break;
      if (c == '\n') fail(start, "unterminated string: end of line before the closing '\"'");
      if (c == '\\') {
        if (const char* after = continuation(p_)) {
          // join: drop the backslash and the newline
          if (!t.has_owned) {
            t.owned.assign(s, p_);
            t.has_owned = true;
          } else {
            t.owned.append(s, p_);
          }
          ++line_;
          p_ = after;
          s = p_;
          continue;
        }
        // escaped character kept as written
        if (p_ + 1 >= end_) {
          if (partial_) throw NeedMore{};
          fail(start, "unterminated string: end of file before the closing '\"'");
        }
        if (p_[1] == '\n') fail(start, "unterminated string: end of line before the closing '\"'");
        p_ += 2;
        continue;
      }
      ++p_;
    }
    t.kind = Tok::String;
    if (t.has_owned) {
      t.owned.append(s, p_);
      t.text = {};
    } else {
      t.text = std::string_view(s, static_cast<std::size_t>(p_ - s));
    }
    ++p_;  // closing quote
  }

  const char* p_;
  const char* end_;
  std::string file_;
  bool partial_;
  int line_ = 1;
  Token tok_;
  bool have_ = false;
};

struct Open {
  std::string type, name;
  int line;
};

class Parser {
 public:
  Parser(const char* begin, const char* end, const std::string& file, bool header_only,
         bool partial)
      : lx_(begin, end, file, partial), file_(file), header_only_(header_only) {}

  Group parse() {
    Token t = lx_.next();
    if (t.kind == Tok::End) lx_.fail(t.line, "no library group: the file is empty");
    if (t.kind != Tok::Word) lx_.fail(t.line, fmt::format("stray {}: expected 'library ('", describe(t)));
    if (t.text != "library")
      lx_.fail(t.line, fmt::format("expected the library group, found {}", describe(t)));
    Token p = lx_.next();
    if (p.kind != Tok::LParen)
      lx_.fail(p.line, fmt::format("library: expected '(' after 'library', found {}", describe(p)));
    Group lib;
    lib.type = "library";
    lib.line = t.line;
    lib.file = file_;
    lib.names = args(lib.type);
    Token b = lx_.next();
    if (b.kind != Tok::LBrace)
      lx_.fail(b.line, fmt::format("library: expected '{{' after its arguments, found {}", describe(b)));
    std::vector<Open> stack;
    stack.push_back({lib.type, lib.name(), lib.line});
    if (!body(lib, stack)) return lib;  // header mode stopped at the first cell
    Token e = lx_.next();
    if (e.kind != Tok::End)
      lx_.fail(e.line, fmt::format("stray {} after the end of the library group (line {})",
                                   describe(e), lib.line));
    return lib;
  }

 private:
  // arguments after '(', through ')'
  std::vector<std::string> args(const std::string& owner) {
    std::vector<std::string> out;
    Token t = lx_.next();
    if (t.kind == Tok::RParen) return out;
    for (;;) {
      if (t.kind != Tok::Word && t.kind != Tok::String)
        lx_.fail(t.line, fmt::format("{}: expected a value in '( )', found {}", owner, describe(t)));
      out.push_back(t.str());
      Token s = lx_.next();
      if (s.kind == Tok::RParen) return out;
      if (s.kind != Tok::Comma)
        lx_.fail(s.line, fmt::format("{}: expected ',' or ')' after a value, found {}", owner,
                                     describe(s)));
      t = lx_.next();
    }
  }

  // ';' after an attribute, optional before a newline, a '}' or the end
  void terminator(const std::string& name) {
    const Token& t = lx_.peek();
    if (t.kind == Tok::Semi) {
      lx_.next();
      return;
    }
    if (t.kind == Tok::RBrace || t.kind == Tok::End || t.nl_before) return;
    lx_.fail(t.line, fmt::format("attribute {}: expected ';' after its value, found {}", name,
                                 describe(t)));
  }

  // statements up to the group's '}'; false when header mode stops at a cell
  bool body(Group& g, std::vector<Open>& stack) {
    for (;;) {
      Token t = lx_.next();
      if (t.kind == Tok::RBrace) return true;
      if (t.kind == Tok::End) {
        const Open& o = stack.back();
        lx_.fail(o.line, fmt::format("group {} ({}) is not closed: end of file at line {} before "
                                     "its '}}'",
                                     o.type, o.name, t.line));
      }
      if (t.kind != Tok::Word)
        lx_.fail(t.line, fmt::format("stray {} in group {} ({}) (line {})", describe(t),
                                     stack.back().type, stack.back().name, stack.back().line));
      const Token& n = lx_.peek();
      if (n.kind == Tok::Colon) {
        lx_.next();
        Token v = lx_.next();
        if (v.kind != Tok::Word && v.kind != Tok::String)
          lx_.fail(v.line, fmt::format("attribute {}: expected a value after ':', found {}",
                                       t.text, describe(v)));
        Attr a;
        a.name = std::string(t.text);
        a.values.push_back(v.str());
        a.line = t.line;
        terminator(a.name);
        g.attrs.push_back(std::move(a));
      } else if (n.kind == Tok::LParen) {
        if (header_only_ && stack.size() == 1 && t.text == "cell") return false;
        lx_.next();
        std::string name(t.text);
        std::vector<std::string> vals = args(name);
        const Token& after = lx_.peek();
        if (after.kind == Tok::LBrace) {
          lx_.next();
          Group c;
          c.type = std::move(name);
          c.names = std::move(vals);
          c.line = t.line;
          c.file = file_;
          // Report a group inside one of its own type (cell in cell, pin in pin) as a '}' missing
          // from the outer one, at its opening line: Liberty never nests them.
          for (const Open& o : stack) {
            if (o.type == c.type)
              lx_.fail(o.line, fmt::format("group {} ({}) is not closed: a '}}' is missing before "
                                           "group {} ({}) at line {}",
                                           o.type, o.name, c.type, c.name(), c.line));
          }
          stack.push_back({c.type, c.name(), c.line});
          if (!body(c, stack)) return false;
          stack.pop_back();
          g.groups.push_back(std::move(c));
        } else {
          // Require ';' after a complex attribute: without it a group missing its '{' reads as
          // an attribute and the error surfaces far below.
          if (after.kind != Tok::Semi)
            lx_.fail(t.line, fmt::format("{} ({}): expected '{{' (a group) or ';' (an attribute) "
                                         "after ')', found {} at line {}",
                                         name, fmt::join(vals, ", "), describe(after), after.line));
          lx_.next();
          Attr a;
          a.name = std::move(name);
          a.values = std::move(vals);
          a.complex = true;
          a.line = t.line;
          g.attrs.push_back(std::move(a));
        }
      } else {
        lx_.fail(t.line, fmt::format("stray '{}': expected ':' or '(' after it, found {}", t.text,
                                     describe(n)));
      }
    }
  }

  Lexer lx_;
  std::string file_;
  bool header_only_;
};

std::string read_all(const std::string& path) {
  std::FILE* f = std::fopen(path.c_str(), "rb");
  if (!f) throw LibertyError(fmt::format("{}:0: cannot open: {}", path, std::strerror(errno)));
  std::string out;
  char buf[1 << 16];
  std::size_t n;
  while ((n = std::fread(buf, 1, sizeof buf, f)) > 0) out.append(buf, n);
  bool err = std::ferror(f);
  std::fclose(f);
  if (err) throw LibertyError(fmt::format("{}:0: read error", path));
  return out;
}

bool parse_number(std::string_view s, double& v) {
  if (!s.empty() && s.front() == '+') s.remove_prefix(1);
  if (s.empty()) return false;
  auto r = std::from_chars(s.data(), s.data() + s.size(), v);
  return r.ec == std::errc() && r.ptr == s.data() + s.size() && std::isfinite(v);
}

std::string_view trim(std::string_view s) {
  while (!s.empty() && (s.front() == ' ' || s.front() == '\t' || s.front() == '\r' ||
                        s.front() == '\n'))
    s.remove_prefix(1);
  while (!s.empty() && (s.back() == ' ' || s.back() == '\t' || s.back() == '\r' ||
                        s.back() == '\n'))
    s.remove_suffix(1);
  return s;
}

}  // namespace

// ---- Group ----

const Attr* Group::attr(const std::string& n) const {
  for (const Attr& a : attrs)
    if (a.name == n) return &a;
  return nullptr;
}

std::string Group::value(const std::string& n, const std::string& dflt) const {
  const Attr* a = attr(n);
  if (!a || a->values.empty()) return dflt;
  return a->values.front();
}

std::optional<double> Group::number(const std::string& n) const {
  const Attr* a = attr(n);
  if (!a) return std::nullopt;
  double v = 0;
  if (a->values.size() != 1 || !parse_number(trim(a->values.front()), v))
    throw LibertyError(fmt::format("{}:{}: {}: '{}' is not a number", file, a->line, n,
                                   a->values.empty() ? std::string() : a->values.front()));
  return v;
}

std::vector<const Group*> Group::children(const std::string& t) const {
  std::vector<const Group*> out;
  for (const Group& g : groups)
    if (g.type == t) out.push_back(&g);
  return out;
}

const Group* Group::child(const std::string& t, const std::string& n) const {
  for (const Group& g : groups)
    if (g.type == t && (n.empty() || g.name() == n)) return &g;
  return nullptr;
}

std::string Group::where() const { return fmt::format("{}:{}", file, line); }

// ---- numbers ----

std::vector<double> numbers(const Attr& a, const std::string& where) {
  std::vector<double> out;
  if (a.values.empty()) throw LibertyError(fmt::format("{}: {}: no values", where, a.name));
  for (const std::string& v : a.values) {
    std::string_view s(v);
    for (;;) {
      std::size_t comma = s.find(',');
      std::string_view piece = trim(s.substr(0, comma));
      double d = 0;
      if (!parse_number(piece, d))
        throw LibertyError(fmt::format("{}: {}: '{}' is not a number (in \"{}\")", where, a.name,
                                       piece, v));
      out.push_back(d);
      if (comma == std::string_view::npos) break;
      s.remove_prefix(comma + 1);
    }
  }
  return out;
}

// ---- parsing ----

Group parse_liberty_text(const std::string& text, const std::string& filename) {
  Parser p(text.data(), text.data() + text.size(), filename, false, false);
  return p.parse();
}

Group parse_liberty_file(const std::string& path) {
  std::string text = read_all(path);
  return parse_liberty_text(text, path);
}

Group parse_liberty_header(const std::string& path) {
  std::FILE* f = std::fopen(path.c_str(), "rb");
  if (!f) throw LibertyError(fmt::format("{}:0: cannot open: {}", path, std::strerror(errno)));
  std::string buf;
  std::size_t want = 1 << 16;
  bool eof = false;
  for (;;) {
    while (!eof && buf.size() < want) {
      std::size_t old = buf.size();
      buf.resize(want);
      std::size_t n = std::fread(&buf[old], 1, want - old, f);
      buf.resize(old + n);
      if (n < want - old) {
        if (std::ferror(f)) {
          std::fclose(f);
          throw LibertyError(fmt::format("{}:0: read error", path));
        }
        eof = true;
      }
    }
    try {
      Parser p(buf.data(), buf.data() + buf.size(), path, true, !eof);
      Group g = p.parse();
      std::fclose(f);
      return g;
    } catch (const NeedMore&) {
      if (eof) {  // cannot happen: a complete buffer is not partial
        std::fclose(f);
        throw LibertyError(fmt::format("{}:0: internal error: header scan ran past the end", path));
      }
      want *= 2;
    } catch (...) {
      std::fclose(f);
      throw;
    }
  }
}

// ---- header facts ----

const Template* HeaderFacts::find_template(const std::string& name) const {
  for (const Template& t : templates)
    if (t.name == name) return &t;
  return nullptr;
}

namespace {

std::string need_value(const Group& g, const std::string& n) {
  const Attr* a = g.attr(n);
  if (!a) throw LibertyError(fmt::format("{}: {} group has no {}", g.where(), g.type, n));
  if (a->complex || a->values.size() != 1 || a->values.front().empty())
    throw LibertyError(fmt::format("{}:{}: {}: expected one value", g.file, a->line, n));
  return a->values.front();
}

double need_number(const Group& g, const std::string& n) {
  std::optional<double> v = g.number(n);
  if (!v) throw LibertyError(fmt::format("{}: {} group has no {}", g.where(), g.type, n));
  return *v;
}

double need_pct(const Group& g, const std::string& n) {
  double v = need_number(g, n);
  if (v < 0 || v > 100)
    throw LibertyError(fmt::format("{}:{}: {} : {} is outside 0..100", g.file, g.attr(n)->line, n, v));
  return v;
}

}  // namespace

HeaderFacts read_header(const Group& lib) {
  if (lib.type != "library")
    throw LibertyError(fmt::format("{}: expected the library group, got {}", lib.where(), lib.type));
  HeaderFacts h;
  h.library = lib.name();
  if (h.library.empty())
    throw LibertyError(fmt::format("{}: the library group has no name", lib.where()));
  h.time_unit = need_value(lib, "time_unit");
  h.voltage_unit = need_value(lib, "voltage_unit");
  h.current_unit = need_value(lib, "current_unit");
  h.leakage_power_unit = need_value(lib, "leakage_power_unit");
  h.pulling_resistance_unit = need_value(lib, "pulling_resistance_unit");

  const Attr* cap = lib.attr("capacitive_load_unit");
  if (!cap) throw LibertyError(fmt::format("{}: library group has no capacitive_load_unit", lib.where()));
  std::string cap_where = fmt::format("{}:{}", lib.file, cap->line);
  if (!cap->complex || cap->values.size() != 2)
    throw LibertyError(fmt::format("{}: capacitive_load_unit: expected (number, unit)", cap_where));
  {
    Attr first = *cap;
    first.values.resize(1);
    h.cap_unit_value = numbers(first, cap_where).at(0);
    h.cap_unit_name = cap->values[1];  // Liberty's names are case-insensitive: pF -> pf
    for (char& c : h.cap_unit_name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (h.cap_unit_value <= 0 || (h.cap_unit_name != "pf" && h.cap_unit_name != "ff"))
      throw LibertyError(fmt::format("{}: capacitive_load_unit ({}, {}): expected a positive "
                                     "number and pf or ff",
                                     cap_where, cap->values[0], cap->values[1]));
  }

  h.input_threshold_pct_rise = need_pct(lib, "input_threshold_pct_rise");
  h.input_threshold_pct_fall = need_pct(lib, "input_threshold_pct_fall");
  h.output_threshold_pct_rise = need_pct(lib, "output_threshold_pct_rise");
  h.output_threshold_pct_fall = need_pct(lib, "output_threshold_pct_fall");
  h.slew_lower_threshold_pct_rise = need_pct(lib, "slew_lower_threshold_pct_rise");
  h.slew_lower_threshold_pct_fall = need_pct(lib, "slew_lower_threshold_pct_fall");
  h.slew_upper_threshold_pct_rise = need_pct(lib, "slew_upper_threshold_pct_rise");
  h.slew_upper_threshold_pct_fall = need_pct(lib, "slew_upper_threshold_pct_fall");
  if (h.slew_lower_threshold_pct_rise >= h.slew_upper_threshold_pct_rise ||
      h.slew_lower_threshold_pct_fall >= h.slew_upper_threshold_pct_fall)
    throw LibertyError(fmt::format("{}: slew lower threshold is not below the upper one", lib.where()));
  // absent: 1.0, Liberty's default and OpenSTA's
  if (std::optional<double> d = lib.number("slew_derate_from_library")) {
    if (*d <= 0 || *d > 1)
      throw LibertyError(fmt::format("{}:{}: slew_derate_from_library : {} is outside (0, 1]",
                                     lib.file, lib.attr("slew_derate_from_library")->line, *d));
    h.slew_derate_from_library = *d;
  }

  if (const Group* w = lib.child("normalized_driver_waveform"))
    h.driver_waveform_name = w->value("driver_waveform_name");

  // operating conditions: the named default, else the only one
  std::vector<const Group*> ocs = lib.children("operating_conditions");
  const Group* oc = nullptr;
  std::string dflt = lib.value("default_operating_conditions");
  if (!dflt.empty()) {
    oc = lib.child("operating_conditions", dflt);
    if (!oc)
      throw LibertyError(fmt::format("{}:{}: default_operating_conditions names {}, which has no "
                                     "operating_conditions group",
                                     lib.file, lib.attr("default_operating_conditions")->line, dflt));
  } else if (ocs.size() == 1) {
    oc = ocs.front();
  } else if (ocs.empty()) {
    throw LibertyError(fmt::format("{}: library group has no operating_conditions group", lib.where()));
  } else {
    throw LibertyError(fmt::format("{}: {} operating_conditions groups and no "
                                   "default_operating_conditions",
                                   lib.where(), ocs.size()));
  }
  h.operating_conditions = oc->name();
  if (h.operating_conditions.empty())
    throw LibertyError(fmt::format("{}: operating_conditions group has no name", oc->where()));
  h.voltage = need_number(*oc, "voltage");
  h.temperature = need_number(*oc, "temperature");
  h.process = need_number(*oc, "process");

  for (const Group& g : lib.groups) {
    if (g.type != "lu_table_template" && g.type != "power_lut_template") continue;
    Template t;
    t.name = g.name();
    t.kind = g.type;
    if (t.name.empty()) throw LibertyError(fmt::format("{}: {} has no name", g.where(), g.type));
    for (int i = 1;; ++i) {
      std::string v = g.value(fmt::format("variable_{}", i));
      if (v.empty()) break;
      t.variables.push_back(v);
    }
    for (int i = 1;; ++i) {
      const Attr* a = g.attr(fmt::format("index_{}", i));
      if (!a) break;
      if (static_cast<std::size_t>(i) > t.variables.size())
        throw LibertyError(fmt::format("{}:{}: {} {}: index_{} without variable_{}", g.file, a->line,
                                       g.type, t.name, i, i));
      t.index.push_back(numbers(*a, fmt::format("{}:{}", g.file, a->line)));
    }
    for (const Attr& a : g.attrs) {
      if (a.name.rfind("index_", 0) == 0) {
        int k = std::atoi(a.name.c_str() + 6);
        if (k < 1 || static_cast<std::size_t>(k) > t.index.size())
          throw LibertyError(fmt::format("{}:{}: {} {}: {} out of order", g.file, a.line, g.type,
                                         t.name, a.name));
      }
    }
    h.templates.push_back(std::move(t));
  }
  return h;
}

}  // namespace decor::kit
