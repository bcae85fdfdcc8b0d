// Liberty reader: syntax, errors at FILE:LINE, header facts, the kit's tt_025C_1v80 file
#include <stdexcept>
#include <gtest/gtest.h>

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>

#include "kit/liberty.h"

namespace test_kit {

using namespace decor::kit;

namespace {

std::string cases() { return std::string(DECOR_SOURCE_DIR) + "/tests/cases/kit"; }

std::string kit_lib_dir() {
  const char* root = std::getenv("PDK_ROOT");
  return std::string((root && *root) ? root : throw std::runtime_error("PDK_ROOT is not set: the folder that holds the sky130A kit")) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib";
}

std::string tt_file() { return kit_lib_dir() + "/sky130_fd_sc_hd__tt_025C_1v80.lib"; }

// message of the LibertyError that f must throw
std::string error_of(const std::function<void()>& f) {
  try {
    f();
  } catch (const LibertyError& e) {
    return e.what();
  } catch (const std::exception& e) {
    ADD_FAILURE() << "expected LibertyError, got another exception: " << e.what();
    return e.what();
  }
  ADD_FAILURE() << "expected LibertyError, nothing was thrown";
  return "";
}

// message starts with "FILE:LINE: "
void expect_at(const std::string& msg, const std::string& file, int line) {
  std::string head = file + ":" + std::to_string(line) + ": ";
  EXPECT_EQ(msg.rfind(head, 0), 0u) << "message: " << msg << "\nexpected to start with: " << head;
}

const Group& only_child(const Group& g, const std::string& type, const std::string& name) {
  const Group* c = g.child(type, name);
  if (!c) throw std::runtime_error("no " + type + " " + name + " in " + g.type + " " + g.name());
  return *c;
}

}  // namespace

// ---- syntax ----

TEST(LibertySyntax, AcceptedConstructs) {
  const std::string f = cases() + "/syntax.lib";
  Group lib = parse_liberty_file(f);
  EXPECT_EQ(lib.type, "library");
  EXPECT_EQ(lib.name(), "syntax_lib");
  EXPECT_EQ(lib.line, 4);
  EXPECT_EQ(lib.file, f);
  EXPECT_EQ(lib.where(), f + ":4");

  // define(...): complex, three values
  const Attr* d = lib.attr("define");
  ASSERT_NE(d, nullptr);
  EXPECT_TRUE(d->complex);
  EXPECT_EQ(d->values, (std::vector<std::string>{"my_attr", "cell", "string"}));
  EXPECT_EQ(d->line, 5);
  ASSERT_NE(lib.attr("define_group"), nullptr);
  EXPECT_EQ(lib.attr("define_group")->values.size(), 2u);

  // no ';' at the end of the line; a bare word
  EXPECT_EQ(lib.value("time_unit"), "1ns");
  EXPECT_FALSE(lib.attr("time_unit")->complex);
  EXPECT_EQ(lib.attr("time_unit")->line, 7);
  EXPECT_EQ(lib.value("voltage_unit"), "1V");
  EXPECT_EQ(lib.attr("voltage_unit")->line, 8);
  EXPECT_EQ(lib.value("bus_naming_style"), "%s[%d]");

  // complex, bare and quoted values
  const Attr* cap = lib.attr("capacitive_load_unit");
  ASSERT_NE(cap, nullptr);
  EXPECT_TRUE(cap->complex);
  EXPECT_EQ(cap->values, (std::vector<std::string>{"1", "pf"}));
  const Attr* fl = lib.attr("fanout_length");
  ASSERT_NE(fl, nullptr);
  EXPECT_EQ(fl->values, (std::vector<std::string>{"1", "23.2746"}));

  // comment before ';', continuation after ':'
  EXPECT_EQ(lib.number("revision"), 1.0);
  EXPECT_EQ(lib.number("nom_temperature"), 25.0);
  EXPECT_EQ(lib.attr("nom_temperature")->line, 13);
  EXPECT_EQ(lib.number("no_such_attr"), std::nullopt);
  EXPECT_EQ(lib.value("no_such_attr", "dflt"), "dflt");

  const Group& cell = only_child(lib, "cell", "and2");
  EXPECT_EQ(cell.line, 21);
  EXPECT_EQ(cell.number("area"), 6.25);  // no ';' at the end of the line
  EXPECT_EQ(cell.value("my_attr"), "x");
  const Group& a = only_child(cell, "pin", "A");  // a group on one line
  EXPECT_EQ(a.value("direction"), "input");
  EXPECT_EQ(a.number("capacitance"), 0.0017);
  EXPECT_EQ(a.line, 24);
  const Group& x = only_child(cell, "pin", "X");
  EXPECT_EQ(x.value("function"), "(A&B)");
  ASSERT_EQ(x.children("timing").size(), 1u);
  const Group& t = *x.children("timing").front();
  EXPECT_TRUE(t.names.empty());
  EXPECT_EQ(t.line, 28);
  const Group& cr = only_child(t, "cell_rise", "del_2_2");
  // continuation inside a string
  const Attr* i1 = cr.attr("index_1");
  ASSERT_NE(i1, nullptr);
  EXPECT_EQ(i1->values.size(), 1u);
  EXPECT_EQ(numbers(*i1, cr.where()), (std::vector<double>{0.01, 0.5}));
  EXPECT_EQ(i1->line, 31);
  EXPECT_EQ(cr.attr("index_2")->line, 33);  // the line count went on past the continuation
  // values over two continued strings: two values, four numbers
  const Attr* v = cr.attr("values");
  ASSERT_NE(v, nullptr);
  EXPECT_EQ(v->values, (std::vector<std::string>{"0.1, 0.2", "0.3, 0.4"}));
  EXPECT_EQ(numbers(*v, cr.where()), (std::vector<double>{0.1, 0.2, 0.3, 0.4}));
  // bus range keeps its ':'
  const Group& bus = only_child(cell, "bus", "D");
  EXPECT_EQ(only_child(bus, "pin", "D[3:0]").value("direction"), "input");
  EXPECT_EQ(bus.line, 39);
}

TEST(LibertySyntax, TextAndFileGiveTheSameTree) {
  std::ifstream in(cases() + "/syntax.lib");
  std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  Group a = parse_liberty_text(text, "syntax.lib");
  EXPECT_EQ(a.file, "syntax.lib");
  EXPECT_EQ(a.groups.size(), 2u);
  EXPECT_EQ(a.attrs.size(), parse_liberty_file(cases() + "/syntax.lib").attrs.size());
}

// ---- garbled input: each fails with FILE:LINE ----

TEST(LibertyErrors, MissingCloseBraceNamesTheUnclosedGroup) {
  const std::string f = cases() + "/garbled/missing_close_brace.lib";
  std::string m = error_of([&] { parse_liberty_file(f); });
  expect_at(m, f, 3);
  EXPECT_NE(m.find("cell (a1) is not closed"), std::string::npos) << m;
}

TEST(LibertyErrors, MissingOpenBraceAtItsLine) {
  const std::string f = cases() + "/garbled/missing_open_brace.lib";
  std::string m = error_of([&] { parse_liberty_file(f); });
  expect_at(m, f, 4);
  EXPECT_NE(m.find("expected '{'"), std::string::npos) << m;
}

TEST(LibertyErrors, UnterminatedStringAtItsOpeningLine) {
  const std::string f = cases() + "/garbled/unterminated_string.lib";
  std::string m = error_of([&] { parse_liberty_file(f); });
  expect_at(m, f, 5);
  EXPECT_NE(m.find("unterminated string"), std::string::npos) << m;
  // at the end of the file too
  m = error_of([] { parse_liberty_text("library (x) {\n  a : \"b", "eof.lib"); });
  expect_at(m, "eof.lib", 2);
  EXPECT_NE(m.find("unterminated string"), std::string::npos) << m;
}

TEST(LibertyErrors, UnterminatedCommentAtItsOpeningLine) {
  const std::string f = cases() + "/garbled/unterminated_comment.lib";
  std::string m = error_of([&] { parse_liberty_file(f); });
  expect_at(m, f, 4);
  EXPECT_NE(m.find("unterminated comment"), std::string::npos) << m;
}

TEST(LibertyErrors, StrayWordAtItsLine) {
  const std::string f = cases() + "/garbled/stray_token.lib";
  std::string m = error_of([&] { parse_liberty_file(f); });
  expect_at(m, f, 6);
  EXPECT_NE(m.find("stray 'input'"), std::string::npos) << m;
}

TEST(LibertyErrors, SecondValueOnOneLine) {
  const std::string f = cases() + "/garbled/stray_value.lib";
  std::string m = error_of([&] { parse_liberty_file(f); });
  expect_at(m, f, 4);
  EXPECT_NE(m.find("area"), std::string::npos) << m;
}

TEST(LibertyErrors, EndOfFileInsideAGroup) {
  const std::string f = cases() + "/garbled/truncated.lib";
  std::string m = error_of([&] { parse_liberty_file(f); });
  expect_at(m, f, 7);
  EXPECT_NE(m.find("timing"), std::string::npos) << m;
}

TEST(LibertyErrors, SmallCases) {
  // text, line of the error
  const std::vector<std::pair<std::string, int>> bad = {
      {"", 1},                                            // empty file
      {"/* only a comment */\n", 2},                      // no library group
      {"cell (x) {\n}\n", 1},                             // not a library
      {"library (x) {\n}\n}\n", 3},                       // a '}' too many
      {"library (x) {\n}\nlibrary (y) {\n}\n", 3},        // two libraries
      {"library (x) {\n  ;\n}\n", 2},                     // a stray ';'
      {"library (x) {\n  a : ;\n}\n", 2},                 // no value
      {"library (x) {\n  a (1 2);\n}\n", 2},              // no ',' between values
      {"library (x) {\n  a (1,);\n}\n", 2},               // a ',' with no value after it
      {"library (x) {\n  a (1)\n  b : 2;\n}\n", 2},       // complex attribute without ';'
      {"library (x) {\n  \"s\" : 2;\n}\n", 2},            // a string where a name goes
      {"library (x) {\n  a : 1 b : 2;\n}\n", 2},          // two statements, no ';'
      {"library (x) {\n  g () {\n    a : 1;\n", 2},       // end of file in g
      {"library (x) {\n  a : \"x\ny\";\n}\n", 2},         // raw newline in a string
  };
  for (const auto& [text, line] : bad) {
    std::string m = error_of([&] { parse_liberty_text(text, "t.lib"); });
    expect_at(m, "t.lib", line);
  }
}

TEST(LibertyErrors, MissingFile) {
  std::string f = cases() + "/no_such_file.lib";
  std::string m = error_of([&] { parse_liberty_file(f); });
  EXPECT_NE(m.find(f), std::string::npos) << m;
  m = error_of([&] { parse_liberty_header(f); });
  EXPECT_NE(m.find(f), std::string::npos) << m;
}

// ---- numbers() ----

TEST(LibertyNumbers, SplitsLists) {
  Attr a;
  a.name = "index_1";
  a.values = {"0.01, 0.02"};
  EXPECT_EQ(numbers(a, "f:1"), (std::vector<double>{0.01, 0.02}));
  a.values = {" 1e-3 ,2.5E+1,-40, +3", "7"};
  EXPECT_EQ(numbers(a, "f:1"), (std::vector<double>{1e-3, 25.0, -40.0, 3.0, 7.0}));
  a.values = {"  8.333333300"};
  EXPECT_EQ(numbers(a, "f:1"), (std::vector<double>{8.3333333}));
}

TEST(LibertyNumbers, RejectsGarbage) {
  Attr a;
  a.name = "index_1";
  for (const char* s :
       {"0.1, abc", "abc, 0.1", "0.1,,0.2", "0.1, 0.2,", "", " ", "0.1 0.2", "1.0x", "nan", "inf",
        "0x10", "--1", "1e"}) {
    a.values = {s};
    std::string m = error_of([&] { numbers(a, "f.lib:12"); });
    EXPECT_EQ(m.rfind("f.lib:12: ", 0), 0u) << "value '" << s << "' gave: " << m;
  }
  a.values = {};
  error_of([&] { numbers(a, "f.lib:12"); });
}

TEST(LibertyNumbers, GroupNumberRejectsGarbage) {
  Group g = parse_liberty_text("library (x) {\n  area : 1.0x;\n  b : 2;\n}\n", "n.lib");
  std::string m = error_of([&] { g.number("area"); });
  expect_at(m, "n.lib", 2);
  EXPECT_EQ(g.number("b"), 2.0);
}

// ---- header ----

TEST(LibertyHeader, StopsAtTheFirstCell) {
  const std::string f = cases() + "/header_small.lib";
  Group h = parse_liberty_header(f);
  EXPECT_EQ(h.name(), "test_lib__tt_025C_1v80");
  EXPECT_EQ(h.line, 3);
  EXPECT_TRUE(h.children("cell").empty());
  EXPECT_NE(h.child("operating_conditions", "tt_025C_1v80"), nullptr);
  EXPECT_EQ(h.value("slew_upper_threshold_pct_rise"), "80.00000000");
  // garbled second cell, not read by the header scan
  std::string m = error_of([&] { parse_liberty_file(f); });
  expect_at(m, f, 59);
}

TEST(LibertyHeader, FactsOfASmallHeader) {
  HeaderFacts h = read_header(parse_liberty_header(cases() + "/header_small.lib"));
  EXPECT_EQ(h.library, "test_lib__tt_025C_1v80");
  EXPECT_EQ(h.time_unit, "1ns");
  EXPECT_EQ(h.voltage_unit, "1V");
  EXPECT_EQ(h.current_unit, "1mA");
  EXPECT_EQ(h.leakage_power_unit, "1nW");
  EXPECT_EQ(h.pulling_resistance_unit, "1kohm");
  EXPECT_EQ(h.cap_unit_value, 1.0);
  EXPECT_EQ(h.cap_unit_name, "pf");
  EXPECT_EQ(h.driver_waveform_name, "ramp");
  EXPECT_EQ(h.operating_conditions, "tt_025C_1v80");
  EXPECT_EQ(h.voltage, 1.8);
  EXPECT_EQ(h.temperature, 25.0);
  EXPECT_EQ(h.process, 1.0);
  ASSERT_EQ(h.templates.size(), 3u);
  const Template* p = h.find_template("power_inputs_1");
  ASSERT_NE(p, nullptr);
  EXPECT_EQ(p->kind, "power_lut_template");
  EXPECT_EQ(p->variables, (std::vector<std::string>{"input_transition_time"}));
  ASSERT_EQ(p->index.size(), 1u);
  EXPECT_EQ(p->index[0].size(), 7u);
  EXPECT_EQ(h.find_template("nothing"), nullptr);
}

TEST(LibertyHeader, MissingFactNamesTheLibraryGroup) {
  const std::string f = cases() + "/garbled/missing_fact.lib";
  std::string m = error_of([&] { read_header(parse_liberty_header(f)); });
  expect_at(m, f, 3);
  EXPECT_NE(m.find("slew_upper_threshold_pct_rise"), std::string::npos) << m;
}

TEST(LibertyHeader, MissingTemperatureNamesTheOperatingConditions) {
  const std::string f = cases() + "/garbled/no_temperature.lib";
  std::string m = error_of([&] { read_header(parse_liberty_header(f)); });
  expect_at(m, f, 10);
  EXPECT_NE(m.find("temperature"), std::string::npos) << m;
}

TEST(LibertyHeader, BadTemplateIndexAtItsLine) {
  const std::string f = cases() + "/garbled/bad_index.lib";
  std::string m = error_of([&] { read_header(parse_liberty_header(f)); });
  expect_at(m, f, 18);
  EXPECT_NE(m.find("abc"), std::string::npos) << m;
}

TEST(LibertyHeader, OtherMissingOrBadFacts) {
  std::ifstream in(cases() + "/header_small.lib");
  std::string good((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  // header only: up to the first cell, then the library's '}'
  good = good.substr(0, good.find("\n    cell (")) + "\n}\n";
  ASSERT_NO_THROW(read_header(parse_liberty_text(good, "h.lib")));
  auto with = [&](const std::string& from, const std::string& to) {
    std::string t = good;
    std::size_t at = t.find(from);
    if (at == std::string::npos) throw std::runtime_error("test text lacks " + from);
    t.replace(at, from.size(), to);
    return t;
  };
  const std::vector<std::pair<std::string, std::string>> edits = {
      {"    time_unit : \"1ns\";\n", "\n"},
      {"capacitive_load_unit(1.0000000000, \"pf\");", "capacitive_load_unit(1.0, \"pounds\");"},
      {"capacitive_load_unit(1.0000000000, \"pf\");", "capacitive_load_unit(0, \"pf\");"},
      {"capacitive_load_unit(1.0000000000, \"pf\");", "capacitive_load_unit(1.0);"},
      {"input_threshold_pct_rise : 50.000000000;", "input_threshold_pct_rise : 150;"},
      {"slew_lower_threshold_pct_rise : 20.000000000;", "slew_lower_threshold_pct_rise : 85;"},
      {"slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 0;"},
      {"default_operating_conditions : \"tt_025C_1v80\";", "default_operating_conditions : \"x\";"},
      {"        process : 1.0000000000;\n", ""},
      {"        voltage : 1.8000000000;\n", "        voltage : high;\n"},
      {"        index_2(\"1, 2, 3, 4, 5, 6, 7\");\n    }\n    normalized",
       "        index_3(\"1, 2\");\n    }\n    normalized"},
  };
  for (const auto& [from, to] : edits) {
    std::string t = with(from, to);
    std::string m = error_of([&] { read_header(parse_liberty_text(t, "h.lib")); });
    EXPECT_EQ(m.rfind("h.lib:", 0), 0u) << "edit " << from << " -> " << to << " gave: " << m;
  }
  // slew_derate_from_library absent: 1.0
  HeaderFacts h = read_header(
      parse_liberty_text(with("slew_derate_from_library : 1.0000000000;", ""), "h.lib"));
  EXPECT_EQ(h.slew_derate_from_library, 1.0);
  h = read_header(parse_liberty_text(
      with("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 0.6;"), "h.lib"));
  EXPECT_EQ(h.slew_derate_from_library, 0.6);
}

TEST(LibertyHeader, HeaderLongerThanTheFirstRead) {
  // several hundred KB of header across the first read; garbled cell after it, not read
  std::string text = "library (long) {\n  /*";
  text += std::string(100000, 'c');
  text += "*/\n  note : \"";
  for (int i = 0; i < 30000; ++i) text += "0.1, ";
  text += "0.2\";\n  last : 7;\n  cell (c) {\n    garbled\n";
  auto path = std::filesystem::temp_directory_path() / "decor_test_kit_long_header.lib";
  {
    std::ofstream out(path);
    out << text;
  }
  Group h = parse_liberty_header(path.string());
  EXPECT_EQ(h.number("last"), 7.0);
  EXPECT_EQ(numbers(*h.attr("note"), h.where()).size(), 30001u);
  // no cell: read to the end and checked
  {
    std::ofstream out(path);
    out << "library (x) {\n  a : 1;\n" << std::string(200000, ' ') << "\n}\n}\n";
  }
  std::string m = error_of([&] { parse_liberty_header(path.string()); });
  expect_at(m, path.string(), 5);
  {
    std::ofstream out(path);
    out << "library (x) {\n  a : 1;\n" << std::string(200000, ' ') << "\n}\n";
  }
  EXPECT_EQ(parse_liberty_header(path.string()).number("a"), 1.0);
  std::filesystem::remove(path);
}

// ---- the kit's own file ----

TEST(LibertyKit, HeaderFactsOfTt025C1v80) {
  // Time nothing here, only check that no cell was read: speed is the benchmark's business.
  Group lib = parse_liberty_header(tt_file());
  EXPECT_TRUE(lib.children("cell").empty());
  HeaderFacts h = read_header(lib);
  EXPECT_EQ(h.library, "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_EQ(h.input_threshold_pct_rise, 50.0);
  EXPECT_EQ(h.input_threshold_pct_fall, 50.0);
  EXPECT_EQ(h.output_threshold_pct_rise, 50.0);
  EXPECT_EQ(h.output_threshold_pct_fall, 50.0);
  EXPECT_EQ(h.slew_lower_threshold_pct_rise, 20.0);
  EXPECT_EQ(h.slew_lower_threshold_pct_fall, 20.0);
  EXPECT_EQ(h.slew_upper_threshold_pct_rise, 80.0);
  EXPECT_EQ(h.slew_upper_threshold_pct_fall, 80.0);
  EXPECT_EQ(h.slew_derate_from_library, 1.0);
  EXPECT_EQ(h.driver_waveform_name, "ramp");
  EXPECT_EQ(h.time_unit, "1ns");
  EXPECT_EQ(h.cap_unit_value, 1.0);
  EXPECT_EQ(h.cap_unit_name, "pf");
  EXPECT_EQ(h.operating_conditions, "tt_025C_1v80");
  EXPECT_EQ(h.voltage, 1.8);
  EXPECT_EQ(h.temperature, 25.0);
  EXPECT_EQ(h.process, 1.0);

  const Template* del = h.find_template("del_1_7_7");
  ASSERT_NE(del, nullptr);
  EXPECT_EQ(del->kind, "lu_table_template");
  EXPECT_EQ(del->variables,
            (std::vector<std::string>{"input_net_transition", "total_output_net_capacitance"}));
  ASSERT_EQ(del->index.size(), 2u);
  EXPECT_EQ(del->index[0].size(), 7u);
  EXPECT_EQ(del->index[1].size(), 7u);
  const Template* vio = h.find_template("vio_3_3_1");
  ASSERT_NE(vio, nullptr);
  EXPECT_EQ(vio->variables,
            (std::vector<std::string>{"related_pin_transition", "constrained_pin_transition"}));
  ASSERT_EQ(vio->index.size(), 2u);
  EXPECT_EQ(vio->index[0].size(), 3u);
  const Template* con = h.find_template("constraint_3_0_1");
  ASSERT_NE(con, nullptr);
  EXPECT_EQ(con->variables, (std::vector<std::string>{"related_pin_transition"}));
  ASSERT_EQ(con->index.size(), 1u);
  EXPECT_EQ(con->index[0].size(), 3u);
}

TEST(LibertyKit, WholeTt025C1v80AndDlxtp1) {
  Group lib = parse_liberty_file(tt_file());
  EXPECT_GT(lib.children("cell").size(), 400u);
  // whole file and header scan agree
  EXPECT_EQ(read_header(lib).templates.size(),
            read_header(parse_liberty_header(tt_file())).templates.size());

  const Group& cell = only_child(lib, "cell", "sky130_fd_sc_hd__dlxtp_1");
  std::vector<std::string> pins;
  for (const Group* p : cell.children("pin")) pins.push_back(p->name());
  EXPECT_EQ(pins, (std::vector<std::string>{"D", "GATE", "Q"}));
  const Group* latch = cell.child("latch");
  ASSERT_NE(latch, nullptr);
  EXPECT_EQ(latch->names, (std::vector<std::string>{"IQ", "IQ_N"}));
  EXPECT_EQ(latch->value("enable"), "GATE");
  EXPECT_EQ(latch->value("data_in"), "D");

  const Group& q = only_child(cell, "pin", "Q");
  EXPECT_EQ(q.value("direction"), "output");
  std::vector<std::string> related, types;
  for (const Group* t : q.children("timing")) {
    related.push_back(t->value("related_pin"));
    types.push_back(t->value("timing_type"));
    // every delay table: 7 x 7 on del_1_7_7
    for (const char* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
      const Group* tb = t->child(table);
      ASSERT_NE(tb, nullptr) << table;
      EXPECT_EQ(tb->name(), "del_1_7_7");
      EXPECT_EQ(numbers(*tb->attr("values"), tb->where()).size(), 49u) << tb->where();
      EXPECT_EQ(numbers(*tb->attr("index_1"), tb->where()).size(), 7u) << tb->where();
    }
  }
  EXPECT_EQ(related, (std::vector<std::string>{"D", "GATE"}));
  EXPECT_EQ(types, (std::vector<std::string>{"combinational", "rising_edge"}));

  // D's constraint arcs against GATE's falling edge
  const Group& d = only_child(cell, "pin", "D");
  std::vector<std::string> dtypes;
  for (const Group* t : d.children("timing")) {
    EXPECT_EQ(t->value("related_pin"), "GATE");
    dtypes.push_back(t->value("timing_type"));
  }
  EXPECT_EQ(dtypes, (std::vector<std::string>{"setup_falling", "hold_falling"}));
}

}  // namespace test_kit
