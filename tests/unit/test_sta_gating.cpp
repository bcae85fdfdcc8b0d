// OpenSTA's clock-gating checks from a written clock gate (sta/clock_gating.tcl).
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <optional>
#include <stdexcept>
#include <sstream>
#include <string>
#include <vector>

#include "command.h"
#include "kit/liberty.h"

namespace test_sta_gating {

namespace fs = std::filesystem;
using decor::kit::Group;

namespace {

const std::string kGateCell = "sky130_fd_sc_hd__dlclkp_1";

std::string source(const std::string& rel) { return std::string(DECOR_SOURCE_DIR) + "/" + rel; }

// the project's committed sample, written by `decor char`
std::string sample_lib() { return source("lib/tt_025C_1v80/sky130_fd_sc_hd__dlclkp_1.lib"); }

using decor_test::Run;
using decor_test::run;

// sta/clock_gating.tcl with the kit's tt_025C_1v80 library for the flop; nothing when it cannot
// run, after a failure that says why
std::optional<Run> run_gating(const std::string& gate_lib) {
  const char* root = std::getenv("PDK_ROOT");
  if (!(root && *root)) {
    ADD_FAILURE() << "PDK_ROOT is not set: the folder that holds the sky130A kit";
    return std::nullopt;
  }
  const std::string flop_lib =
      std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
  const std::string script = source("sta/clock_gating.tcl");
  const std::string netlist = source("tests/cases/sta/gated_flop.v");
  for (const auto& f : {gate_lib, flop_lib, script, netlist})
    if (!fs::is_regular_file(f)) {
      ADD_FAILURE() << "missing file " << f;
      return std::nullopt;
    }
  if (run("command -v sta").status != 0) {
    ADD_FAILURE() << "OpenSTA's sta is not on PATH";
    return std::nullopt;
  }
  return run("GATE_LIB='" + gate_lib + "' FLOP_LIB='" + flop_lib + "' NETLIST='" + netlist +
             "' sta -no_init -exit '" + script + "'");
}

// one report_checks path: from its "Startpoint:" line to the next
struct Report {
  std::string path_type;  // max, min
  std::string endpoint;
  std::string text;
};

std::vector<Report> reports(const std::string& output) {
  std::vector<Report> out;
  std::istringstream in(output);
  std::string line;
  while (std::getline(in, line)) {
    if (line.rfind("Startpoint:", 0) == 0) out.emplace_back();
    if (out.empty()) continue;
    Report& r = out.back();
    r.text += line + "\n";
    if (line.rfind("Endpoint: ", 0) == 0) r.endpoint = line.substr(10);
    if (line.rfind("Path Type: ", 0) == 0) r.path_type = line.substr(11);
  }
  return out;
}

// "gating setup|hold SLACK LIBRARY_TIME DATA_EDGE CLOCK_SLEW DATA_SLEW"
struct Check {
  double slack = 0, time = 0, clock_slew = 0, data_slew = 0;
  std::string edge;
};

std::optional<Check> check_line(const std::string& output, const std::string& kind) {
  std::istringstream in(output);
  std::string line;
  while (std::getline(in, line)) {
    if (line.rfind("gating " + kind + " ", 0) != 0) continue;
    std::istringstream f(line.substr(8 + kind.size()));
    Check c;
    if (f >> c.slack >> c.time >> c.edge >> c.clock_slew >> c.data_slew) return c;
    ADD_FAILURE() << "unparsed line: " << line;
    return std::nullopt;
  }
  return std::nullopt;
}

const Group& child(const Group& g, const std::string& type, const std::string& name = "") {
  const Group* c = g.child(type, name);
  if (!c) throw std::runtime_error(g.where() + ": no " + type + " (\"" + name + "\")");
  return *c;
}

// position of `x` (printed to 4 decimals) on a table axis
std::size_t grid_index(const std::vector<double>& axis, double x, const std::string& what) {
  for (std::size_t i = 0; i < axis.size(); ++i)
    if (std::abs(axis[i] - x) < 5e-5) return i;
  throw std::runtime_error(what + " " + std::to_string(x) + " is no index point of the table");
}

// GATE's `timing_type` table against CLK for a rise or fall data edge, at the two slews
double table_value(const Group& lib, const std::string& timing_type, const std::string& edge,
                   double clock_slew, double data_slew) {
  const Group& gate = child(child(lib, "cell", kGateCell), "pin", "GATE");
  const Group* arc = nullptr;
  for (const Group* t : gate.children("timing"))
    if (t->value("timing_type") == timing_type && t->value("related_pin") == "CLK") arc = t;
  if (!arc) throw std::runtime_error(gate.where() + ": no " + timing_type + " arc against CLK");
  const Group& table = child(*arc, edge + "_constraint");
  const Group& tmpl = child(lib, "lu_table_template", table.name());
  const auto need = [&](const std::string& a) {
    const auto* at = table.attr(a);
    if (!at) throw std::runtime_error(table.where() + ": no " + a);
    return decor::kit::numbers(*at, table.where());
  };
  const auto i1 = need("index_1"), i2 = need("index_2"), v = need("values");
  if (v.size() != i1.size() * i2.size()) throw std::runtime_error(table.where() + ": values size");
  const bool clock_first = tmpl.value("variable_1") == "related_pin_transition";
  if (tmpl.value(clock_first ? "variable_2" : "variable_1") != "constrained_pin_transition")
    throw std::runtime_error(tmpl.where() + ": not a related/constrained pin transition template");
  const std::size_t a = grid_index(i1, clock_first ? clock_slew : data_slew, "slew");
  const std::size_t b = grid_index(i2, clock_first ? data_slew : clock_slew, "slew");
  return v[a * i2.size() + b];
}

}  // namespace

TEST(StaGating, WrittenGateGivesGatingChecksAtItsTables) {
  const auto r = run_gating(sample_lib());
  ASSERT_TRUE(r);
  EXPECT_EQ(r->status, 0) << r->output;

  // both checks end at a clock gating-check end-point and take the library's time
  const auto reps = reports(r->output);
  for (const auto& [type, line] : {std::pair{"max", "library setup time"}, std::pair{"min", "library hold time"}}) {
    SCOPED_TRACE(type);
    const Report* rep = nullptr;
    for (const auto& x : reps)
      if (x.path_type == type) rep = &x;
    ASSERT_NE(rep, nullptr) << "no " << type << " path:\n" << r->output;
    EXPECT_NE(rep->endpoint.find("clock gating-check end-point"), std::string::npos) << rep->text;
    EXPECT_NE(rep->text.find(line), std::string::npos) << rep->text;
  }

  const Group lib = decor::kit::parse_liberty_file(sample_lib());
  ASSERT_EQ(lib.value("time_unit"), "1ns") << "OpenSTA prints in the flop library's ns";
  for (const auto& [kind, type] : {std::pair{"setup", "setup_rising"}, std::pair{"hold", "hold_rising"}}) {
    SCOPED_TRACE(kind);
    const auto c = check_line(r->output, kind);
    ASSERT_TRUE(c) << "no 'gating " << kind << "' line:\n" << r->output;
    ASSERT_TRUE(c->edge == "rise" || c->edge == "fall") << c->edge;
    // the script sets 0.01 ns on clk and en, the first index of the kit's constraint grid
    EXPECT_NEAR(c->clock_slew, 0.01, 5e-5);
    EXPECT_NEAR(c->data_slew, 0.01, 5e-5);
    double want = 0;
    ASSERT_NO_THROW(want = table_value(lib, type, c->edge, c->clock_slew, c->data_slew));
    EXPECT_NEAR(c->time, want, 1e-3) << "OpenSTA's " << kind << " time against the " << c->edge
                                     << "_constraint of " << type;
  }
}

TEST(StaGating, GateWithoutGatingAttributesHasNoGatingCheck) {
  // The setup and hold arcs remain, so OpenSTA times GATE as a flip-flop's data pin.
  const auto r = run_gating(source("tests/cases/sta/dlclkp_no_gating.lib"));
  ASSERT_TRUE(r);
  EXPECT_NE(r->status, 0) << r->output;
  EXPECT_NE(r->output.find("no gating check"), std::string::npos) << r->output;
  EXPECT_NE(r->output.find("edge-triggered flip-flop"), std::string::npos) << r->output;
  EXPECT_NE(r->output.find("library setup time"), std::string::npos) << r->output;
  EXPECT_EQ(r->output.find("clock gating-check end-point"), std::string::npos) << r->output;
  EXPECT_FALSE(check_line(r->output, "setup"));
  EXPECT_FALSE(check_line(r->output, "hold"));
}

TEST(StaGating, GateLibraryWithoutTheGateRefusesTheKitsCell) {
  // a written library with no dlclkp_1: the kit's dlclkp_1 must not stand in for it
  const auto r = run_gating(source("lib/tt_025C_1v80/sky130_fd_sc_hd__dlxtp_1.lib"));
  ASSERT_TRUE(r);
  EXPECT_NE(r->status, 0) << r->output;
  EXPECT_NE(r->output.find("clock_gating.tcl: the netlist has 0 instances of cells from"),
            std::string::npos)
      << r->output;
  EXPECT_EQ(r->output.find("Endpoint:"), std::string::npos) << r->output;
}

}  // namespace test_sta_gating
