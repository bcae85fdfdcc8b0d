// Liberty writer: hand-made cells read back by DECOR, OpenSTA and Yosys; refusals; the merge.
#include <stdexcept>
#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "command.h"
#include "kit/liberty.h"
#include "liberty/model.h"
#include "liberty/printer.h"
#include "liberty/writer.h"

namespace test_liberty {

namespace fs = std::filesystem;
using namespace decor;
using liberty::Cell;
using liberty::CornerFacts;
using liberty::NamedTable;
using liberty::Table;

namespace {

std::string kit_lib() {
  const char* root = std::getenv("PDK_ROOT");
  return std::string((root && *root) ? root : throw std::runtime_error("PDK_ROOT is not set: the folder that holds the sky130A kit")) +
         "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

const kit::Group& shipped() {
  static const kit::Group g = kit::parse_liberty_header(kit_lib());
  return g;
}

std::string case_file(const std::string& name) {
  return std::string(DECOR_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

fs::path scratch() {
  static const fs::path p = fs::temp_directory_path() /
                            ("decor_test_liberty_" + std::to_string(::getpid()));
  fs::create_directories(p);
  return p;
}

// scratch folder removed after the last test
struct RemoveScratch : ::testing::Environment {
  void TearDown() override {
    std::error_code ec;
    fs::remove_all(scratch(), ec);
  }
};
const auto* const kRemoveScratch = ::testing::AddGlobalTestEnvironment(new RemoveScratch);

const CornerFacts kTT{"tt_085C_1v50", 1.5, 85.0, 1.0};
const CornerFacts kSS{"ss_125C_1v60", 1.6, 125.0, 1.0};

const std::vector<double> kSlew7 = {0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
const std::vector<double> kLoad7 = {0.0005,    0.00130797, 0.00342157, 0.00895062,
                                    0.0234143, 0.0612504,  0.160227};
const std::vector<double> kSlew3 = {0.01, 0.5, 1.5};

// made-up values, every entry different; `base` keeps tables apart, some constraints negative
Table table(const std::string& tmpl, const std::vector<double>& i1, const std::vector<double>& i2,
            double base) {
  Table t;
  t.template_name = tmpl;
  t.index_1 = i1;
  t.index_2 = i2;
  const auto cols = static_cast<Eigen::Index>(i2.empty() ? 1 : i2.size());
  t.values.resize(static_cast<Eigen::Index>(i1.size()), cols);
  for (Eigen::Index i = 0; i < t.values.rows(); ++i)
    for (Eigen::Index j = 0; j < cols; ++j)
      t.values(i, j) = base + 0.0123456789 * static_cast<double>(i) +
                       0.0009876543 * static_cast<double>(j) +
                       0.0001234567 * static_cast<double>(i * j);
  return t;
}

std::vector<liberty::PgPin> pg_pins() {
  return {{"VGND", "primary_ground", "VGND", "VNB", ""},
          {"VNB", "pwell", "VNB", "", "device_layer"},
          {"VPB", "nwell", "VPB", "", "device_layer"},
          {"VPWR", "primary_power", "VPWR", "VPB", ""}};
}

// latch shaped like sky130_fd_sc_hd__dlxtp_1: D->Q 7x7, D setup_falling 3x3, GATE pulse 1-D
Cell dlxtp() {
  Cell c;
  c.name = "sky130_fd_sc_hd__dlxtp_1";
  c.area = 15.0144;
  c.footprint = "sky130_fd_sc_hd__dlxtp";
  c.latch = liberty::Latch{"IQ", "IQ_N", "D", "GATE", "", ""};
  c.pg_pins = pg_pins();

  liberty::Pin d;
  d.name = "D";
  d.direction = "input";
  d.capacitance = 0.00171234;
  d.rise_capacitance = 0.00178765;
  d.fall_capacitance = 0.00163703;
  d.max_transition = 1.5;
  liberty::TimingGroup setup;
  setup.related_pin = "GATE";
  setup.timing_type = "setup_falling";
  setup.tables = {{"rise_constraint", table("vio_3_3_1", kSlew3, kSlew3, 0.0812345678)},
                  {"fall_constraint", table("vio_3_3_1", kSlew3, kSlew3, -0.1423456789)}};
  d.timing = {setup};

  liberty::Pin gate;
  gate.name = "GATE";
  gate.direction = "input";
  gate.clock = true;
  gate.capacitance = 0.00169876;
  gate.max_transition = 1.5;
  liberty::TimingGroup mpw;
  mpw.related_pin = "GATE";
  mpw.timing_type = "min_pulse_width";
  mpw.related_output_pin = "Q";
  mpw.tables = {{"rise_constraint", table("constraint_3_0_1", kSlew3, {}, 0.1654321098)}};
  gate.timing = {mpw};

  liberty::Pin q;
  q.name = "Q";
  q.direction = "output";
  q.function = "IQ";
  q.max_capacitance = 0.160227;
  q.max_transition = 1.49876;
  liberty::TimingGroup comb;
  comb.related_pin = "D";
  comb.timing_type = "combinational";
  comb.timing_sense = "positive_unate";
  comb.tables = {{"cell_rise", table("del_1_7_7", kSlew7, kLoad7, 0.2912345671)},
                 {"cell_fall", table("del_1_7_7", kSlew7, kLoad7, 0.1987654321)},
                 {"rise_transition", table("del_1_7_7", kSlew7, kLoad7, 0.0234567891)},
                 {"fall_transition", table("del_1_7_7", kSlew7, kLoad7, 0.0165432198)}};
  // enable arc: without it OpenSTA finds no latch enable for D -> Q
  liberty::TimingGroup open;
  open.related_pin = "GATE";
  open.timing_type = "rising_edge";
  open.timing_sense = "non_unate";
  open.tables = {{"cell_rise", table("del_1_7_7", kSlew7, kLoad7, 0.2712345679)},
                 {"cell_fall", table("del_1_7_7", kSlew7, kLoad7, 0.2408765432)},
                 {"rise_transition", table("del_1_7_7", kSlew7, kLoad7, 0.0231234567)},
                 {"fall_transition", table("del_1_7_7", kSlew7, kLoad7, 0.0167654321)}};
  q.timing = {comb, open};
  c.pins = {d, gate, q};
  return c;
}

// inverter-shaped cell, second of the merge
Cell inv() {
  Cell c;
  c.name = "sky130_fd_sc_hd__inv_1";
  c.area = 3.7536;
  c.footprint = "sky130_fd_sc_hd__inv";
  c.pg_pins = pg_pins();
  liberty::Pin a;
  a.name = "A";
  a.direction = "input";
  a.capacitance = 0.00231111;
  liberty::Pin y;
  y.name = "Y";
  y.direction = "output";
  y.function = "(!A)";
  y.max_capacitance = 0.0731;
  liberty::TimingGroup t;
  t.related_pin = "A";
  t.timing_type = "combinational";
  t.timing_sense = "negative_unate";
  t.tables = {{"cell_rise", table("del_1_7_7", kSlew7, kLoad7, 0.0311111111)},
              {"cell_fall", table("del_1_7_7", kSlew7, kLoad7, 0.0222222222)},
              {"rise_transition", table("del_1_7_7", kSlew7, kLoad7, 0.0433333333)},
              {"fall_transition", table("del_1_7_7", kSlew7, kLoad7, 0.0244444444)}};
  y.timing = {t};
  c.pins = {a, y};
  return c;
}

// clock gate shaped like sky130_fd_sc_hd__dlclkp_1: statetable, node M0, pin roles
Cell dlclkp() {
  Cell c;
  c.name = "sky130_fd_sc_hd__dlclkp_1";
  c.area = 17.5168;
  c.footprint = "sky130_fd_sc_hd__dlclkp";
  c.clock_gating_integrated_cell = "latch_posedge";
  c.statetable = liberty::Statetable{"CLK GATE", "M0", "L L : - : L,L H : - : H,H - : - : N"};
  c.pg_pins = pg_pins();
  liberty::Pin clk;
  clk.name = "CLK";
  clk.direction = "input";
  clk.clock = true;
  clk.clock_gate_role = "clock";
  clk.capacitance = 0.00412345;
  liberty::TimingGroup mpw;
  mpw.related_pin = "CLK";
  mpw.timing_type = "min_pulse_width";
  mpw.related_output_pin = "GCLK";
  mpw.tables = {{"fall_constraint", table("constraint_3_0_1", kSlew3, {}, 0.1876543219)}};
  clk.timing = {mpw};
  liberty::Pin gate;
  gate.name = "GATE";
  gate.direction = "input";
  gate.clock_gate_role = "enable";
  gate.capacitance = 0.00176543;
  liberty::TimingGroup setup, hold;
  setup.related_pin = hold.related_pin = "CLK";
  setup.timing_type = "setup_rising";
  hold.timing_type = "hold_rising";
  setup.tables = {{"rise_constraint", table("vio_3_3_1", kSlew3, kSlew3, 0.0712345678)},
                  {"fall_constraint", table("vio_3_3_1", kSlew3, kSlew3, 0.1023456789)}};
  hold.tables = {{"rise_constraint", table("vio_3_3_1", kSlew3, kSlew3, -0.0512345678)},
                 {"fall_constraint", table("vio_3_3_1", kSlew3, kSlew3, -0.0623456789)}};
  gate.timing = {setup, hold};
  liberty::Pin gclk;
  gclk.name = "GCLK";
  gclk.direction = "output";
  gclk.clock_gate_role = "out";
  gclk.state_function = "(CLK*M0)";
  gclk.max_capacitance = 0.152903;
  liberty::TimingGroup comb;
  comb.related_pin = "CLK";
  comb.timing_type = "combinational";
  comb.timing_sense = "positive_unate";
  comb.tables = {{"cell_rise", table("del_1_7_7", kSlew7, kLoad7, 0.1412345678)},
                 {"cell_fall", table("del_1_7_7", kSlew7, kLoad7, 0.1512345678)},
                 {"rise_transition", table("del_1_7_7", kSlew7, kLoad7, 0.0312345678)},
                 {"fall_transition", table("del_1_7_7", kSlew7, kLoad7, 0.0212345678)}};
  gclk.timing = {comb};
  liberty::Pin m0;
  m0.name = "M0";
  m0.direction = "internal";
  m0.internal_node = "M0";
  c.pins = {clk, gate, gclk, m0};
  return c;
}

const std::vector<std::string> kComment = {"DECOR test library: made-up values.",
                                           "Constraint criterion: none (hand-made)."};

std::string write_one(const Cell& c, const CornerFacts& corner) {
  return liberty::write_library(shipped(), corner, "decor_test_" + corner.name, {c}, kComment);
}

using decor_test::Run;
using decor_test::run;

bool on_path(const std::string& tool) { return run("command -v " + tool).status == 0; }

std::vector<std::string> lines_with(const std::string& text, const std::vector<std::string>& words) {
  std::vector<std::string> hits;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line))
    for (const auto& w : words)
      if (line.find(w) != std::string::npos) {
        hits.push_back(line);
        break;
      }
  return hits;
}

// cells OpenSTA lists from `file`; a missing binary, a warning or an error fails the test
std::vector<std::string> sta_reads(const std::string& file) {
  if (!on_path("sta")) {
    ADD_FAILURE() << "OpenSTA's sta is not on PATH";
    return {};
  }
  const Run r = run("DECOR_LIB='" + file + "' sta -no_init -exit '" + case_file("read_liberty.tcl") +
                    "'");
  EXPECT_EQ(r.status, 0) << r.output;
  const auto bad = lines_with(r.output, {"Warning", "Error", "error"});
  EXPECT_TRUE(bad.empty()) << "OpenSTA on " << file << ":\n" << r.output;
  std::vector<std::string> cells;
  std::istringstream in(r.output);
  std::string line;
  while (std::getline(in, line))
    if (line.rfind("cell ", 0) == 0) cells.push_back(line.substr(5));
  return cells;
}

void yosys_reads(const std::string& file, const std::vector<std::string>& cells) {
  if (!on_path("yosys")) {
    ADD_FAILURE() << "yosys is not on PATH";
    return;
  }
  // Select with "=": the cells read as blackbox modules, which a plain selection leaves out.
  std::string script = "read_liberty -lib " + file + "; select -assert-mod-count " +
                       std::to_string(cells.size()) + " =*";
  for (const auto& c : cells) script += "; select -assert-mod-count 1 =" + c;
  const Run r = run("yosys -q -p '" + script + "'");
  EXPECT_EQ(r.status, 0) << r.output;
  const auto bad = lines_with(r.output, {"Warning", "ERROR"});
  EXPECT_TRUE(bad.empty()) << "Yosys on " << file << ":\n" << r.output;
}

void expect_table(const kit::Group& timing, const NamedTable& nt) {
  SCOPED_TRACE(nt.name);
  const kit::Group* g = timing.child(nt.name);
  ASSERT_NE(g, nullptr);
  EXPECT_EQ(g->name(), nt.table.template_name);
  const auto i1 = kit::numbers(*g->attr("index_1"), g->where());
  ASSERT_EQ(i1.size(), nt.table.index_1.size());
  for (std::size_t i = 0; i < i1.size(); ++i) EXPECT_NEAR(i1[i], nt.table.index_1[i], 1e-9);
  if (nt.table.index_2.empty()) {
    EXPECT_EQ(g->attr("index_2"), nullptr);
  } else {
    ASSERT_NE(g->attr("index_2"), nullptr);
    const auto i2 = kit::numbers(*g->attr("index_2"), g->where());
    ASSERT_EQ(i2.size(), nt.table.index_2.size());
    for (std::size_t i = 0; i < i2.size(); ++i) EXPECT_NEAR(i2[i], nt.table.index_2[i], 1e-9);
  }
  const kit::Attr* v = g->attr("values");
  ASSERT_NE(v, nullptr);
  EXPECT_EQ(v->values.size(), nt.table.index_2.empty() ? 1u : nt.table.index_1.size());
  const auto vals = kit::numbers(*v, g->where());
  const auto& m = nt.table.values;
  ASSERT_EQ(vals.size(), static_cast<std::size_t>(m.size()));
  for (Eigen::Index i = 0; i < m.rows(); ++i)
    for (Eigen::Index j = 0; j < m.cols(); ++j)
      EXPECT_NEAR(vals[static_cast<std::size_t>(i * m.cols() + j)], m(i, j), 1e-9)
          << "row " << i << " column " << j;
}

const kit::Attr* voltage_map(const kit::Group& lib, const std::string& name) {
  for (const auto& a : lib.attrs)
    if (a.name == "voltage_map" && !a.values.empty() && a.values[0] == name) return &a;
  return nullptr;
}

double num(const std::string& s) { return std::stod(s); }

std::string save(const std::string& name, const std::string& text) {
  const std::string p = (scratch() / name).string();
  liberty::write_file_atomic(p, text);
  return p;
}

}  // namespace

TEST(LibertyWriter, EveryValueReadsBack) {
  const Cell c = dlxtp();
  const std::string text = write_one(c, kTT);
  const kit::Group lib = kit::parse_liberty_text(text, "written.lib");
  EXPECT_EQ(lib.name(), "decor_test_tt_085C_1v50");
  const kit::Group* cell = lib.child("cell", c.name);
  ASSERT_NE(cell, nullptr);
  EXPECT_NEAR(*cell->number("area"), c.area, 1e-9);
  EXPECT_EQ(cell->value("cell_footprint"), c.footprint);
  EXPECT_EQ(cell->value("driver_waveform_rise"), "ramp");
  EXPECT_EQ(cell->value("driver_waveform_fall"), "ramp");
  const kit::Group* latch = cell->child("latch");
  ASSERT_NE(latch, nullptr);
  EXPECT_EQ(latch->names, (std::vector<std::string>{"IQ", "IQ_N"}));
  EXPECT_EQ(latch->value("data_in"), "D");
  EXPECT_EQ(latch->value("enable"), "GATE");
  EXPECT_EQ(latch->attr("clear"), nullptr);
  EXPECT_EQ(latch->attr("preset"), nullptr);
  EXPECT_EQ(cell->children("pg_pin").size(), 4u);
  const kit::Group* vnb = cell->child("pg_pin", "VNB");
  ASSERT_NE(vnb, nullptr);
  EXPECT_EQ(vnb->value("physical_connection"), "device_layer");
  EXPECT_EQ(vnb->attr("related_bias_pin"), nullptr);

  ASSERT_EQ(cell->children("pin").size(), c.pins.size());
  for (std::size_t k = 0; k < c.pins.size(); ++k) {
    const liberty::Pin& p = c.pins[k];
    SCOPED_TRACE(p.name);
    const kit::Group* g = cell->children("pin")[k];
    EXPECT_EQ(g->name(), p.name);
    EXPECT_EQ(g->value("direction"), p.direction);
    if (p.direction == "input")
      EXPECT_EQ(g->value("clock"), p.clock ? "true" : "false");
    else
      EXPECT_EQ(g->attr("clock"), nullptr);
    for (const auto& [name, v] :
         std::vector<std::pair<std::string, std::optional<double>>>{
             {"capacitance", p.capacitance},       {"rise_capacitance", p.rise_capacitance},
             {"fall_capacitance", p.fall_capacitance}, {"max_transition", p.max_transition},
             {"max_capacitance", p.max_capacitance}}) {
      if (v) {
        ASSERT_TRUE(g->number(name).has_value()) << name;
        EXPECT_NEAR(*g->number(name), *v, 1e-9) << name;
      } else {
        EXPECT_EQ(g->attr(name), nullptr) << name;
      }
    }
    EXPECT_EQ(g->value("function"), p.function);
    EXPECT_EQ(g->value("related_power_pin"), "VPWR");
    EXPECT_EQ(g->value("related_ground_pin"), "VGND");
    const auto timing = g->children("timing");
    ASSERT_EQ(timing.size(), p.timing.size());
    for (std::size_t t = 0; t < timing.size(); ++t) {
      const liberty::TimingGroup& want = p.timing[t];
      EXPECT_EQ(timing[t]->value("related_pin"), want.related_pin);
      EXPECT_EQ(timing[t]->value("timing_type"), want.timing_type);
      EXPECT_EQ(timing[t]->value("timing_sense"), want.timing_sense);
      EXPECT_EQ(timing[t]->value("related_output_pin"), want.related_output_pin);
      EXPECT_EQ(timing[t]->attr("when"), nullptr);
      EXPECT_EQ(timing[t]->attr("sdf_cond"), nullptr);
      ASSERT_EQ(timing[t]->groups.size(), want.tables.size());
      for (std::size_t n = 0; n < want.tables.size(); ++n) {
        EXPECT_EQ(timing[t]->groups[n].type, want.tables[n].name);
        expect_table(*timing[t], want.tables[n]);
      }
    }
  }
}

TEST(LibertyWriter, HeaderIsTheCorner) {
  const std::string text = write_one(dlxtp(), kTT);
  const kit::Group lib = kit::parse_liberty_text(text, "written.lib");
  const kit::Group* oc = lib.child("operating_conditions", "tt_085C_1v50");
  ASSERT_NE(oc, nullptr);
  EXPECT_NEAR(*oc->number("voltage"), 1.5, 1e-12);
  EXPECT_NEAR(*oc->number("temperature"), 85.0, 1e-12);
  EXPECT_NEAR(*oc->number("process"), 1.0, 1e-12);
  EXPECT_EQ(oc->value("tree_type"), "balanced_tree");
  EXPECT_EQ(lib.children("operating_conditions").size(), 1u);
  EXPECT_EQ(lib.value("default_operating_conditions"), "tt_085C_1v50");
  EXPECT_NEAR(*lib.number("nom_voltage"), 1.5, 1e-12);
  EXPECT_NEAR(*lib.number("nom_temperature"), 85.0, 1e-12);
  EXPECT_NEAR(*lib.number("nom_process"), 1.0, 1e-12);
  for (const char* p : {"VPWR", "VPB", "KAPWR", "LOWLVPWR", "VPWRIN"}) {
    const kit::Attr* a = voltage_map(lib, p);
    ASSERT_NE(a, nullptr) << p;
    EXPECT_NEAR(num(a->values.at(1)), 1.5, 1e-12) << p;
  }
  for (const char* g : {"VGND", "VNB", "VSS"}) {
    const kit::Attr* a = voltage_map(lib, g);
    ASSERT_NE(a, nullptr) << g;
    EXPECT_EQ(num(a->values.at(1)), 0.0) << g;
  }
  // gone: what DECOR does not characterise and what only the kit's tool read
  EXPECT_TRUE(lib.children("wire_load").empty());
  for (const char* a : {"define", "default_wire_load", "default_wire_load_mode", "simulation",
                        "driver_model", "default_arc_mode", "min_pulse_width_mode",
                        "switching_power_split_model"})
    EXPECT_EQ(lib.attr(a), nullptr) << a;
  // shipped attributes kept in their order
  std::vector<std::string> kept, want;
  for (const auto& a : lib.attrs) kept.push_back(a.name);
  for (const char* a : {"technology", "delay_model", "time_unit", "capacitive_load_unit",
                        "default_operating_conditions", "library_features", "in_place_swap_mode",
                        "nom_voltage", "slew_upper_threshold_pct_rise"})
    want.push_back(a);
  std::size_t at = 0;
  for (const auto& name : kept)
    if (at < want.size() && name == want[at]) ++at;
  EXPECT_EQ(at, want.size()) << "attribute order differs from the kit's";
  EXPECT_EQ(lib.value("time_unit"), "1ns");
  const kit::Attr* cap = lib.attr("capacitive_load_unit");
  ASSERT_NE(cap, nullptr);
  EXPECT_EQ(cap->values, (std::vector<std::string>{"1.0000000000", "pf"}));
  // shipped templates; header facts at the corner
  const kit::HeaderFacts facts = kit::read_header(lib);
  const kit::HeaderFacts kit_facts = kit::read_header(shipped());
  EXPECT_EQ(facts.operating_conditions, "tt_085C_1v50");
  EXPECT_NEAR(facts.voltage, 1.5, 1e-12);
  EXPECT_NEAR(facts.temperature, 85.0, 1e-12);
  EXPECT_EQ(facts.driver_waveform_name, "ramp");
  ASSERT_EQ(facts.templates.size(), kit_facts.templates.size());
  for (std::size_t i = 0; i < facts.templates.size(); ++i) {
    EXPECT_EQ(facts.templates[i].name, kit_facts.templates[i].name);
    EXPECT_EQ(facts.templates[i].kind, kit_facts.templates[i].kind);
    EXPECT_EQ(facts.templates[i].variables, kit_facts.templates[i].variables);
    EXPECT_EQ(facts.templates[i].index, kit_facts.templates[i].index);
  }
  // comment block right after the library's opening line
  EXPECT_EQ(liberty::read_header_comment(text), kComment);
}

TEST(LibertyWriter, DriverWaveformEqualsTheKits) {
  const kit::Group lib = kit::parse_liberty_text(write_one(dlxtp(), kTT), "written.lib");
  const kit::Group* ours = lib.child("normalized_driver_waveform");
  const kit::Group* kits = shipped().child("normalized_driver_waveform");
  ASSERT_NE(ours, nullptr);
  ASSERT_NE(kits, nullptr);
  EXPECT_EQ(ours->name(), "driver_waveform_template");
  EXPECT_EQ(ours->value("driver_waveform_name"), "ramp");
  const auto a = kit::numbers(*ours->attr("values"), ours->where());
  const auto b = kit::numbers(*kits->attr("values"), kits->where());
  ASSERT_EQ(a.size(), b.size());
  ASSERT_EQ(a.size(), 24u);
  for (std::size_t i = 0; i < a.size(); ++i) EXPECT_NEAR(a[i], b[i], 1e-6) << "entry " << i;
}

TEST(LibertyWriter, OpenStaAndYosysRead) {
  const Cell c = dlxtp();
  const std::string file = save("dlxtp_tt.lib", write_one(c, kTT));
  EXPECT_EQ(sta_reads(file), std::vector<std::string>{c.name});
  yosys_reads(file, {c.name});
}

TEST(LibertyWriter, ClockGateReads) {
  const Cell c = dlclkp();
  const std::string text = write_one(c, kTT);
  const kit::Group lib = kit::parse_liberty_text(text, "gate.lib");
  const kit::Group* cell = lib.child("cell", c.name);
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(cell->value("clock_gating_integrated_cell"), "latch_posedge");
  const kit::Group* st = cell->child("statetable");
  ASSERT_NE(st, nullptr);
  EXPECT_EQ(st->names, (std::vector<std::string>{"CLK GATE", "M0"}));
  EXPECT_EQ(st->value("table"), c.statetable->table);
  EXPECT_EQ(cell->child("pin", "CLK")->value("clock_gate_clock_pin"), "true");
  EXPECT_EQ(cell->child("pin", "GATE")->value("clock_gate_enable_pin"), "true");
  EXPECT_EQ(cell->child("pin", "GCLK")->value("clock_gate_out_pin"), "true");
  EXPECT_EQ(cell->child("pin", "GCLK")->value("state_function"), "(CLK*M0)");
  EXPECT_EQ(cell->child("pin", "M0")->value("internal_node"), "M0");
  EXPECT_EQ(cell->child("pin", "M0")->attr("clock"), nullptr);
  const std::string file = save("dlclkp_tt.lib", text);
  EXPECT_EQ(sta_reads(file), std::vector<std::string>{c.name});
  yosys_reads(file, {c.name});
  Cell role = dlclkp();
  role.pins[1].clock_gate_role = "gate";
  EXPECT_THROW(write_one(role, kTT), std::invalid_argument);
}

TEST(LibertyWriter, RefusesALatchWithoutItsEnableArc) {
  Cell c = dlxtp();
  c.pins[2].timing.pop_back();  // GATE -> Q rising_edge
  EXPECT_THROW(write_one(c, kTT), std::invalid_argument);
}

// a partial cell (decor char --arc) may lack the enable arc, and says so first in its comment
TEST(LibertyWriter, PartialCellWithoutItsEnableArcIsWrittenWithItsMark) {
  Cell c = dlxtp();
  c.pins[2].timing.pop_back();  // GATE -> Q rising_edge
  const std::vector<std::string> comment = {"Partial cell: the groups of D/GATE/setup_falling alone.",
                                            kComment[0]};
  const std::string text = liberty::write_library(shipped(), kTT, "decor_test_tt", {c}, comment, true);
  EXPECT_EQ(liberty::read_header_comment(text).front(), comment.front());
  EXPECT_NE(kit::parse_liberty_text(text, "partial.lib").child("cell", c.name), nullptr);
  // without its mark, or without the partial flag, it is refused
  EXPECT_THROW(liberty::write_library(shipped(), kTT, "decor_test_tt", {c}, kComment, true), std::invalid_argument);
  EXPECT_THROW(liberty::write_library(shipped(), kTT, "decor_test_tt", {c}, {}, true), std::invalid_argument);
  EXPECT_THROW(liberty::write_library(shipped(), kTT, "decor_test_tt", {c}, comment), std::invalid_argument);
}

TEST(LibertyWriter, RefusesWrongShape) {
  Cell c = dlxtp();
  Table& t = c.pins[2].timing[0].tables[0].table;
  t.values.conservativeResize(7, 6);
  EXPECT_THROW(write_one(c, kTT), std::invalid_argument);
  Cell one_d = dlxtp();
  one_d.pins[1].timing[0].tables[0].table.values.resize(1, 3);  // a row where a column belongs
  one_d.pins[1].timing[0].tables[0].table.values.setConstant(0.2);
  EXPECT_THROW(write_one(one_d, kTT), std::invalid_argument);
}

TEST(LibertyWriter, RefusesNonFinite) {
  Cell c = dlxtp();
  c.pins[0].timing[0].tables[1].table.values(2, 2) = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(write_one(c, kTT), std::invalid_argument);
  Cell inf = dlxtp();
  inf.pins[0].capacitance = std::numeric_limits<double>::infinity();
  EXPECT_THROW(write_one(inf, kTT), std::invalid_argument);
  CornerFacts bad = kTT;
  bad.temp = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(write_one(dlxtp(), bad), std::invalid_argument);
}

TEST(LibertyWriter, RefusesUnknownTemplate) {
  Cell c = dlxtp();
  c.pins[2].timing[0].tables[3].table.template_name = "del_1_9_9";
  EXPECT_THROW(write_one(c, kTT), std::invalid_argument);
  Cell power = dlxtp();  // a power template under a timing table
  power.pins[2].timing[0].tables[0].table.template_name = "power_outputs_1";
  EXPECT_THROW(write_one(power, kTT), std::invalid_argument);
}

TEST(LibertyWriter, RefusesIndexCountOtherThanTheTemplates) {
  Cell two = dlxtp();  // constraint_3_0_1 has one variable; two indices given
  two.pins[1].timing[0].tables[0].table = table("constraint_3_0_1", kSlew3, kSlew3, 0.1);
  EXPECT_THROW(write_one(two, kTT), std::invalid_argument);
  Cell one = dlxtp();  // del_1_7_7 has two variables; one index given
  one.pins[2].timing[0].tables[0].table = table("del_1_7_7", kSlew7, {}, 0.1);
  EXPECT_THROW(write_one(one, kTT), std::invalid_argument);
}

TEST(LibertyWriter, RefusesOtherGarbledCells) {
  Cell falling = dlxtp();  // an index that does not rise
  std::swap(falling.pins[2].timing[0].tables[0].table.index_1[2],
            falling.pins[2].timing[0].tables[0].table.index_1[3]);
  EXPECT_THROW(write_one(falling, kTT), std::invalid_argument);
  Cell vname = dlxtp();  // a supply the header does not map
  vname.pg_pins[3].voltage_name = "VDDX";
  EXPECT_THROW(write_one(vname, kTT), std::invalid_argument);
  EXPECT_THROW(liberty::write_library(shipped(), kTT, "x", {dlxtp()}, {"ends a comment */"}),
               std::invalid_argument);
  EXPECT_THROW(liberty::write_library(shipped(), kTT, "x", {dlxtp(), dlxtp()}, {}),
               std::invalid_argument);
}

TEST(LibertyFiles, CellFileLimit) {
  const std::string over(liberty::kMaxCellFileBytes + 1, ' ');
  const std::string at(liberty::kMaxCellFileBytes, ' ');
  const std::string p_over = (scratch() / "limit" / "over.lib").string();
  const std::string p_at = (scratch() / "limit" / "at.lib").string();
  try {
    liberty::write_cell_file(p_over, over);
    ADD_FAILURE() << "a text of kMaxCellFileBytes + 1 bytes was written";
  } catch (const std::runtime_error& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find(std::to_string(liberty::kMaxCellFileBytes + 1)), std::string::npos) << m;
    EXPECT_NE(m.find("50 KB"), std::string::npos) << m;
  }
  EXPECT_FALSE(fs::exists(p_over));
  EXPECT_NO_THROW(liberty::write_cell_file(p_at, at));
  EXPECT_EQ(fs::file_size(p_at), liberty::kMaxCellFileBytes);
  for (const auto& e : fs::directory_iterator(scratch() / "limit"))
    EXPECT_EQ(e.path().filename().string().find(".tmp."), std::string::npos) << e.path();
  // written latch under the limit
  EXPECT_LT(write_one(dlxtp(), kTT).size(), liberty::kMaxCellFileBytes);
}

TEST(LibertyFiles, AtomicWriteRefusesAnUnwritableFolder) {
  const std::string blocker = save("blocker", "a file where a folder should be\n");
  EXPECT_THROW(liberty::write_file_atomic(blocker + "/sub/x.lib", "x"), std::runtime_error);
}

TEST(LibertyMerge, TwoCellsOneLibrary) {
  const std::string a = (scratch() / "merge" / "tt_085C_1v50" / "dlxtp_1.lib").string();
  const std::string b = (scratch() / "merge" / "tt_085C_1v50" / "inv_1.lib").string();
  liberty::write_cell_file(a, write_one(dlxtp(), kTT));
  liberty::write_cell_file(b, write_one(inv(), kTT));
  const std::string text = liberty::merge_libraries({a, b}, "decor_tt_085C_1v50");
  const kit::Group lib = kit::parse_liberty_text(text, "merged.lib");
  EXPECT_EQ(lib.name(), "decor_tt_085C_1v50");
  const auto cells = lib.children("cell");
  ASSERT_EQ(cells.size(), 2u);
  EXPECT_EQ(cells[0]->name(), "sky130_fd_sc_hd__dlxtp_1");
  EXPECT_EQ(cells[1]->name(), "sky130_fd_sc_hd__inv_1");
  // the same comment in both: each cell named, the lines kept once
  EXPECT_EQ(liberty::read_header_comment(text),
            (std::vector<std::string>{"sky130_fd_sc_hd__dlxtp_1:", "sky130_fd_sc_hd__inv_1:",
                                      "Every cell:", "  " + kComment[0], "  " + kComment[1]}));
  const std::string merged = save("merged_tt.lib", text);
  EXPECT_EQ(sta_reads(merged),
            (std::vector<std::string>{"sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__inv_1"}));
  yosys_reads(merged, {"sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__inv_1"});
}

namespace {

// per-cell library at kTT with its own header comment
std::string save_with(const Cell& c, const std::vector<std::string>& comment) {
  return save("merge_comment_" + c.name + ".lib",
              liberty::write_library(shipped(), kTT, "decor_test_tt_085C_1v50", {c}, comment));
}

std::vector<std::string> decor_lines(const std::string& cell, const std::string& run) {
  return {"DECOR: " + cell + " at tt_085C_1v50 (tt process, 1.5 V, 85 C), from ngspice runs",
          "with the kit's combined device models; grid indices of the kit's tt_025C_1v80 tables.",
          "Run " + run + "."};
}

std::vector<std::string> cat(std::vector<std::string> a, const std::vector<std::string>& b) {
  a.insert(a.end(), b.begin(), b.end());
  return a;
}

std::vector<std::string> indented(const std::vector<std::string>& v) {
  std::vector<std::string> out;
  for (const auto& l : v) out.push_back("  " + l);
  return out;
}

std::size_t occurrences(const std::vector<std::string>& v, const std::string& line) {
  std::size_t n = 0;
  for (const auto& l : v) n += l == line;
  return n;
}

const std::string kDelayLine = "Delay: 50% of the input to 50% of the output.";
const std::vector<std::string> kSetupItem = {
    "Setup (latch, against the closing edge): the output takes the new value",
    "  within 1.10x its delay and keeps it after the close."};
const std::string kHoldLine = "Hold: the output keeps its old value.";
const std::string kPulseLine = "min_pulse_width: the narrowest full-swing pulse that propagates.";

}  // namespace

TEST(LibertyMerge, CommentNamesEveryCellInBothOrders) {
  const std::string dl = "sky130_fd_sc_hd__dlxtp_1", in = "sky130_fd_sc_hd__inv_1";
  const std::string a =
      save_with(dlxtp(), cat(cat(decor_lines(dl, "R-A"), {kDelayLine}), kSetupItem));
  const std::string b = save_with(inv(), cat(decor_lines(in, "R-B"), {kDelayLine}));
  const std::vector<std::string> block_a =
      cat(cat({dl + ":"}, indented(decor_lines(dl, "R-A"))), indented(kSetupItem));
  const std::vector<std::string> block_b = cat({in + ":"}, indented(decor_lines(in, "R-B")));
  const std::vector<std::string> every = {"Every cell:", "  " + kDelayLine};
  {
    const std::string text = liberty::merge_libraries({a, b}, "decor_tt_085C_1v50");
    const auto comment = liberty::read_header_comment(text);
    EXPECT_EQ(comment, cat(cat(block_a, block_b), every));
    const kit::Group lib = kit::parse_liberty_text(text, "ab.lib");
    const auto cells = lib.children("cell");
    ASSERT_EQ(cells.size(), 2u);
    EXPECT_EQ(cells[0]->name(), dl);
    EXPECT_EQ(cells[1]->name(), in);
  }
  {
    const std::string text = liberty::merge_libraries({b, a}, "decor_tt_085C_1v50");
    const auto comment = liberty::read_header_comment(text);
    EXPECT_EQ(comment, cat(cat(block_b, block_a), every));
    // a continuation under a differing line stays with it, though its own text is shared
    EXPECT_EQ(occurrences(comment, "  " + decor_lines(dl, "")[1]), 2u);
    EXPECT_EQ(occurrences(comment, "  " + kDelayLine), 1u);
    const kit::Group lib = kit::parse_liberty_text(text, "ba.lib");
    const auto cells = lib.children("cell");
    ASSERT_EQ(cells.size(), 2u);
    EXPECT_EQ(cells[0]->name(), in);
    EXPECT_EQ(cells[1]->name(), dl);
  }
}

TEST(LibertyMerge, CommentKeepsASharedRunLineOnce) {
  const std::string dl = "sky130_fd_sc_hd__dlxtp_1", in = "sky130_fd_sc_hd__inv_1";
  const std::string a = save_with(dlxtp(), decor_lines(dl, "R-1"));
  const std::string b = save_with(inv(), decor_lines(in, "R-1"));
  const auto comment =
      liberty::read_header_comment(liberty::merge_libraries({a, b}, "decor_tt_085C_1v50"));
  const std::vector<std::string> want = {dl + ":",
                                         "  " + decor_lines(dl, "R-1")[0],
                                         "  " + decor_lines(dl, "R-1")[1],
                                         in + ":",
                                         "  " + decor_lines(in, "R-1")[0],
                                         "  " + decor_lines(in, "R-1")[1],
                                         "Every cell:",
                                         "  Run R-1."};
  EXPECT_EQ(comment, want);
}

TEST(LibertyMerge, CommentLineInAllButOneInputStaysPerCell) {
  // hold line in two of three inputs, just short of common; lower-case pulse line in all three
  const std::string dl = "sky130_fd_sc_hd__dlxtp_1", in = "sky130_fd_sc_hd__inv_1",
                    cg = "sky130_fd_sc_hd__dlclkp_1";
  const std::string a = save_with(dlxtp(), {"Cell " + dl + ".", kDelayLine, kHoldLine, kPulseLine});
  const std::string b = save_with(inv(), {"Cell " + in + ".", kDelayLine, kPulseLine});
  const std::string c =
      save_with(dlclkp(), {"Cell " + cg + ".", kHoldLine, kPulseLine, kDelayLine});
  const std::vector<std::string> every = {"Every cell:", "  " + kDelayLine, "  " + kPulseLine};
  const std::vector<std::string> block_a = {dl + ":", "  Cell " + dl + ".", "  " + kHoldLine};
  const std::vector<std::string> block_b = {in + ":", "  Cell " + in + "."};
  const std::vector<std::string> block_c = {cg + ":", "  Cell " + cg + ".", "  " + kHoldLine};
  EXPECT_EQ(liberty::read_header_comment(liberty::merge_libraries({a, b, c}, "x")),
            cat(cat(cat(block_a, block_b), block_c), every));
  EXPECT_EQ(liberty::read_header_comment(liberty::merge_libraries({c, b, a}, "x")),
            cat(cat(cat(block_c, block_b), block_a),
                {"Every cell:", "  " + kPulseLine, "  " + kDelayLine}));
}

TEST(LibertyMerge, InputWithoutACommentIsStillNamed) {
  const std::string dl = "sky130_fd_sc_hd__dlxtp_1", in = "sky130_fd_sc_hd__inv_1";
  const std::string a = save_with(dlxtp(), decor_lines(dl, "R-1"));
  const std::string b = save_with(inv(), {});
  const auto comment = liberty::read_header_comment(liberty::merge_libraries({b, a}, "x"));
  EXPECT_EQ(comment, cat({in + ":", dl + ":"}, indented(decor_lines(dl, "R-1"))));
}

TEST(LibertyMerge, OneFileReprintsItsText) {
  const std::string text = write_one(dlxtp(), kTT);
  const std::string p = save("single.lib", text);
  EXPECT_EQ(liberty::merge_libraries({p}, "decor_test_tt_085C_1v50"), text);
}

TEST(LibertyMerge, DifferentCornersFailNamingBothFiles) {
  const std::string a = save("corner_tt.lib", write_one(dlxtp(), kTT));
  const std::string b = save("corner_ss.lib", write_one(inv(), kSS));
  try {
    liberty::merge_libraries({a, b}, "x");
    ADD_FAILURE() << "libraries of two corners merged";
  } catch (const std::runtime_error& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find(a), std::string::npos) << m;
    EXPECT_NE(m.find(b), std::string::npos) << m;
    EXPECT_NE(m.find("default_operating_conditions"), std::string::npos) << m;
  }
}

TEST(LibertyMerge, SameCellTwiceFails) {
  const std::string a = save("twice_a.lib", write_one(dlxtp(), kTT));
  const std::string b = save("twice_b.lib", write_one(dlxtp(), kTT));
  EXPECT_THROW(liberty::merge_libraries({a, b}, "x"), std::runtime_error);
}

TEST(LibertyMerge, PartialCellIsNeverMergedInEitherOrder) {
  const std::string whole = save_with(inv(), {"Cell sky130_fd_sc_hd__inv_1."});
  const std::string part = save("merge_partial.lib",
                                liberty::write_library(shipped(), kTT, "decor_test_tt_085C_1v50", {dlxtp()},
                                                       {"Partial cell: the groups of D/GATE/setup_falling alone."},
                                                       true));
  for (const auto& inputs : {std::vector<std::string>{whole, part}, std::vector<std::string>{part, whole},
                             std::vector<std::string>{part}}) {
    try {
      liberty::merge_libraries(inputs, "x");
      ADD_FAILURE() << "a partial cell was merged";
    } catch (const std::runtime_error& e) {
      EXPECT_NE(std::string(e.what()).find(part + " holds a partial cell"), std::string::npos) << e.what();
    }
  }
}

TEST(LibertyMerge, MissingOrGarbledFileFails) {
  const std::string a = save("present.lib", write_one(dlxtp(), kTT));
  const std::string missing = (scratch() / "no_such.lib").string();
  try {
    liberty::merge_libraries({a, missing}, "x");
    ADD_FAILURE() << "a missing file merged";
  } catch (const std::runtime_error& e) {
    EXPECT_NE(std::string(e.what()).find(missing), std::string::npos) << e.what();
  }
  EXPECT_THROW(liberty::merge_libraries({a, case_file("garbled.lib")}, "x"), std::runtime_error);
  EXPECT_THROW(liberty::merge_libraries({}, "x"), std::runtime_error);
}

}  // namespace test_liberty
