// Cell declarations: clock gates, flops, and declarations that fail with file:line.
#include <gtest/gtest.h>

#include <regex>
#include <set>
#include <string>

#include "config/cellspec.h"

namespace test_config {

using namespace decor;

namespace {

std::string src(const std::string& rel) { return std::string(DECOR_SOURCE_DIR) + "/" + rel; }

// the error of reading a declaration, or "" when it reads
std::string error_of(const std::string& rel) {
  try {
    config::read_cell(src(rel));
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

}  // namespace

TEST(CellDecl, TheClockGatesReadWithRolesStatetableAndSideStates) {
  const auto d = config::read_cell(src("config/cells/sky130_fd_sc_hd__sdlclkp_2.toml"));
  EXPECT_EQ(d.kind, "clock_gate");
  EXPECT_EQ(d.clock_gating_integrated_cell, "latch_posedge_precontrol");
  ASSERT_TRUE(d.statetable.has_value());
  EXPECT_EQ(d.statetable->inputs, "CLK GATE SCE");
  EXPECT_EQ(d.statetable->internal, "M0");
  std::map<std::string, std::string> role;
  for (const auto& p : d.pins) role[p.name] = p.clock_gate;
  EXPECT_EQ(role["CLK"], "clock");
  EXPECT_EQ(role["GATE"], "enable");
  EXPECT_EQ(role["SCE"], "test");
  EXPECT_EQ(role["GCLK"], "out");
  const config::ArcDecl* delay = nullptr;
  for (const auto& a : d.arcs)
    if (a.bench == "delay") delay = &a;
  ASSERT_NE(delay, nullptr);
  ASSERT_EQ(delay->side_states.size(), 3u);
  EXPECT_EQ(delay->side, delay->side_states.front());
  EXPECT_EQ(delay->side_states[1].at("GATE"), 1);
  EXPECT_EQ(delay->side_states[1].at("SCE"), 0);
  EXPECT_EQ(error_of("tests/cases/config/gate_ok.toml"), "");
}

TEST(CellDecl, GarbledDeclarationsFailWithFileAndLine) {
  struct Case { const char* file; const char* says; bool line; };
  for (const Case& k : {Case{"kind_unknown.toml", "kind 'nokind'", true},
                        Case{"gate_no_statetable.toml", "[statetable]", false},
                        Case{"side_level_two.toml", "must be 0 or 1", true},
                        Case{"side_and_states.toml", "side and side_states together", true},
                        Case{"side_state_nopin.toml", "no pin 'NOPIN'", true},
                        Case{"role_unknown.toml", "clock_gate must be", true},
                        Case{"side_states_empty.toml", "side_states is empty", true}}) {
    const std::string rel = std::string("tests/cases/config/") + k.file;
    const std::string e = error_of(rel);
    EXPECT_NE(e.find(k.says), std::string::npos) << k.file << ": " << e;
    EXPECT_NE(e.find(k.file), std::string::npos) << k.file << ": " << e;
    if (k.line) {
      EXPECT_TRUE(std::regex_search(e, std::regex(std::string(k.file) + ":[0-9]+"))) << e;
    }
  }
  EXPECT_NE(error_of("tests/cases/config/no_such_file.toml"), "");
}

namespace {

const config::ArcDecl* find_arc(const config::CellDecl& d, const std::string& bench, const std::string& pin,
                                const std::string& when = "") {
  for (const auto& a : d.arcs)
    if (a.bench == bench && a.pin == pin && a.when == when) return &a;
  return nullptr;
}

}  // namespace

TEST(CellDecl, TheScanFlopReadsWithStorageAndWhens) {
  const auto d = config::read_cell(src("config/cells/sky130_fd_sc_hd__sdfxtp_1.toml"));
  EXPECT_EQ(d.kind, "ff");
  EXPECT_EQ(d.storage.at("iq"), "IQ");
  EXPECT_EQ(d.storage.at("iq_n"), "IQ_N");
  EXPECT_EQ(d.storage.at("clocked_on"), "CLK");
  EXPECT_EQ(d.storage.at("next_state"), "(D&!SCE) | (SCD&SCE)");
  const auto* d_setup = find_arc(d, "flop_setup", "D", "!SCE");
  ASSERT_NE(d_setup, nullptr);
  EXPECT_EQ(d_setup->side, (std::map<std::string, int>{{"SCE", 0}}));
  const auto* scd_hold = find_arc(d, "flop_hold", "SCD", "SCE");
  ASSERT_NE(scd_hold, nullptr);
  EXPECT_EQ(scd_hold->side, (std::map<std::string, int>{{"SCE", 1}}));
  const auto* sce1 = find_arc(d, "flop_setup", "SCE", "D&!SCD");
  const auto* sce2 = find_arc(d, "flop_setup", "SCE", "!D&SCD");
  ASSERT_NE(sce1, nullptr);
  ASSERT_NE(sce2, nullptr);
  EXPECT_EQ(sce1->side, (std::map<std::string, int>{{"D", 1}, {"SCD", 0}}));
  EXPECT_EQ(sce2->side, (std::map<std::string, int>{{"D", 0}, {"SCD", 1}}));
  const auto* delay = find_arc(d, "flop_delay", "Q");
  ASSERT_NE(delay, nullptr);
  EXPECT_EQ(delay->side_states.size(), 6u);
  EXPECT_TRUE(delay->when.empty());
  const auto* pulse = find_arc(d, "flop_pulse", "CLK");
  ASSERT_NE(pulse, nullptr);
  EXPECT_EQ(pulse->data, "D");
  EXPECT_EQ(pulse->side, (std::map<std::string, int>{{"SCD", 0}, {"SCE", 0}}));
}

TEST(CellDecl, TheEnableFlopReadsWithTheStoredStateInItsWhens) {
  const auto d = config::read_cell(src("config/cells/sky130_fd_sc_hd__edfxtp_1.toml"));
  EXPECT_EQ(d.storage.at("next_state"), "(D&DE) | (IQ&!DE)");
  const auto* de1 = find_arc(d, "flop_hold", "DE", "D&!Q");
  const auto* de2 = find_arc(d, "flop_setup", "DE", "!D&Q");
  ASSERT_NE(de1, nullptr);
  ASSERT_NE(de2, nullptr);
  // the output's literal stays in side under its own name
  EXPECT_EQ(de1->side, (std::map<std::string, int>{{"D", 1}, {"Q", 0}}));
  EXPECT_EQ(de2->side, (std::map<std::string, int>{{"D", 0}, {"Q", 1}}));
  const auto* d_setup = find_arc(d, "flop_setup", "D", "DE");
  ASSERT_NE(d_setup, nullptr);
  EXPECT_EQ(d_setup->side, (std::map<std::string, int>{{"DE", 1}}));
}

// each rule just met: blanks in a when, a when through an IQ_N output, `side` without a when
TEST(CellDecl, FlopsAtTheEdgeOfEachRuleRead) {
  EXPECT_EQ(error_of("tests/cases/config/ff_ok.toml"), "");
  EXPECT_EQ(error_of("tests/cases/config/ff_ok_enable.toml"), "");
  const auto d = config::read_cell(src("tests/cases/config/ff_ok.toml"));
  const auto* blanks = find_arc(d, "flop_setup", "SCE", "!D & SCD & Q_N");
  ASSERT_NE(blanks, nullptr);
  EXPECT_EQ(blanks->side, (std::map<std::string, int>{{"D", 0}, {"SCD", 1}, {"Q_N", 1}}));
  const auto* side = find_arc(d, "flop_setup", "SCD");
  ASSERT_NE(side, nullptr);
  EXPECT_EQ(side->side, (std::map<std::string, int>{{"SCE", 1}}));
  const auto e = config::read_cell(src("tests/cases/config/ff_ok_enable.toml"));
  const auto* qn = find_arc(e, "flop_setup", "DE", "D&Q_N");
  ASSERT_NE(qn, nullptr);
  EXPECT_EQ(qn->side, (std::map<std::string, int>{{"D", 1}, {"Q_N", 1}}));
}

TEST(CellDecl, GarbledFlopsAndWhensFailWithFileAndLine) {
  struct Case { const char* file; int line; const char* says; };
  for (const Case& k : {
           // when
           Case{"when_and_side.toml", 37, "when together with side or side_states"},
           Case{"when_and_states.toml", 37, "when together with side or side_states"},
           Case{"when_nopin.toml", 37, "'NOPIN' is no pin"},
           Case{"when_andand.toml", 37, "when \"D&&SCE\": an empty literal"},
           Case{"when_or.toml", 37, "when \"D|SCE\": '|'"},
           Case{"when_empty.toml", 37, "when is empty"},
           Case{"when_bang.toml", 37, "when \"!\": an empty literal"},
           Case{"when_output_nofunction.toml", 50, "holds QX, which is neither an input nor an output of function iq"},
           // storage
           Case{"ff_no_storage.toml", 4, "kind ff needs [storage]"},
           Case{"ff_no_iq.toml", 9, "lacks 'iq'"},
           Case{"ff_no_iq_n.toml", 9, "lacks 'iq_n'"},
           Case{"ff_no_clocked_on.toml", 9, "lacks 'clocked_on'"},
           Case{"ff_no_next_state.toml", 9, "lacks 'next_state'"},
           Case{"ff_clock_not_clock.toml", 12, "clocked_on 'D' names no input pin with clock = true"},
           Case{"ff_clock_nopin.toml", 12, "clocked_on 'NOPIN' names no input pin"},
           Case{"ff_next_garbled.toml", 13, "a '(' without its ')'"},
           Case{"ff_next_output.toml", 13, "next_state names 'Q', which is neither an input pin nor iq"},
           Case{"ff_function_other.toml", 32, "output Q's function 'D' is neither iq 'IQ' nor iq_n 'IQ_N'"},
           Case{"flop_bench_latch.toml", 27, "bench flop_setup needs kind ff"},
           // flop_delay
           Case{"delay_no_states.toml", 37, "flop_delay: needs side_states"},
           Case{"delay_two_free.toml", 37, "side state 2 (SCE) leaves out 2 non-clock inputs"},
           Case{"delay_none_free.toml", 37, "side state 2 (!D&SCD&SCE) leaves out 0 non-clock inputs"},
           Case{"delay_not_deciding.toml", 37, "side state 2 (!SCD&SCE): D does not decide next_state"},
           Case{"delay_not_deciding_q.toml", 37, "side state 2 (D&!SCD): SCE does not decide next_state"},
           Case{"delay_state_clock.toml", 37, "names 'CLK', which is not a non-clock input"},
           Case{"enable_delay_de_free.toml", 38, "side state 2 (D): DE does not decide"},
           // flop_setup, flop_hold
           Case{"setup_related_data.toml", 37, "related_pin 'SCD' is not clocked_on 'CLK'"},
           Case{"setup_no_output.toml", 37, "needs the watched output"},
           Case{"setup_output_input.toml", 37, "output 'SCD' is not an output pin"},
           Case{"setup_not_deciding.toml", 37, "flop_setup: D does not decide next_state '(D&!SCE) | (SCD&SCE)' under 'SCE'"},
           Case{"hold_not_deciding.toml", 37, "flop_hold: SCE does not decide next_state '(D&!SCE) | (SCD&SCE)' under 'D&SCD'"},
           Case{"hold_half_deciding.toml", 37, "flop_hold: SCE does not decide next_state '(D&!SCE) | (SCD&SCE)' under 'D'"},
           Case{"setup_own_pin.toml", 37, "the arc's levels hold its own pin D"},
           Case{"setup_when_clock.toml", 37, "holds the clock CLK"},
           Case{"enable_d_alone.toml", 46, "DE does not decide next_state '(D&DE) | (IQ&!DE)' under 'D'"},
           Case{"enable_q_like_d.toml", 46, "DE does not decide next_state '(D&DE) | (IQ&!DE)' under 'D&Q'"},
           Case{"enable_q_n_like_d.toml", 46, "DE does not decide next_state '(D&DE) | (IQ&!DE)' under 'D&!Q_N'"},
           Case{"enable_q_disagree.toml", 46, "holds outputs that disagree on IQ"},
           // flop_pulse
           Case{"pulse_pin_data.toml", 37, "pin 'D' is not clocked_on 'CLK'"},
           Case{"pulse_related_data.toml", 37, "related_pin 'SCE' is not clocked_on 'CLK'"},
           Case{"pulse_no_data.toml", 37, "needs the data pin"},
           Case{"pulse_not_deciding.toml", 37, "data D does not decide next_state '(D&!SCE) | (SCD&SCE)' under '!SCD&SCE'"},
       }) {
    const std::string e = error_of(std::string("tests/cases/config/") + k.file);
    EXPECT_NE(e.find(std::string(k.file) + ":" + std::to_string(k.line) + ": "), std::string::npos)
        << k.file << ": " << e;
    EXPECT_NE(e.find(k.says), std::string::npos) << k.file << ": " << e;
  }
}

}  // namespace test_config
