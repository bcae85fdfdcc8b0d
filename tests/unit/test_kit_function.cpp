// Liberty functions and when conditions: parsing, evaluation, which pin decides, when literals
#include <gtest/gtest.h>

#include <map>
#include <set>
#include <string>

#include "kit/function.h"
#include "kit/liberty.h"

namespace test_kit_function {

using decor::kit::decides;
using decor::kit::Function;
using decor::kit::when_levels;
using decor::kit::when_text;

namespace {

int at(const Function& f, std::map<std::string, int> v) { return f.eval(v); }

}  // namespace

TEST(Function, ScanFlopNextStateTruthTable) {
  const Function f = Function::parse("(D&!SCE) | (SCD&SCE)", "t.lib:3");
  EXPECT_EQ(f.names(), (std::set<std::string>{"D", "SCD", "SCE"}));
  for (int d = 0; d <= 1; ++d)
    for (int scd = 0; scd <= 1; ++scd)
      for (int sce = 0; sce <= 1; ++sce)
        EXPECT_EQ(at(f, {{"D", d}, {"SCD", scd}, {"SCE", sce}}), sce ? scd : d) << d << scd << sce;
}

TEST(Function, EnableFlopNextStateTruthTable) {
  const Function f = Function::parse("(D&DE) | (IQ&!DE)", "t.lib:3");
  for (int d = 0; d <= 1; ++d)
    for (int de = 0; de <= 1; ++de)
      for (int iq = 0; iq <= 1; ++iq) EXPECT_EQ(at(f, {{"D", d}, {"DE", de}, {"IQ", iq}}), de ? d : iq);
}

TEST(Function, LibertyOperatorsAndPrecedence) {
  // + and * and a blank between operands, postfix ', ^ below AND and above OR
  EXPECT_EQ(at(Function::parse("A B", "w"), {{"A", 1}, {"B", 0}}), 0);
  EXPECT_EQ(at(Function::parse("A B", "w"), {{"A", 1}, {"B", 1}}), 1);
  EXPECT_EQ(at(Function::parse("A+B*C", "w"), {{"A", 0}, {"B", 1}, {"C", 0}}), 0);
  EXPECT_EQ(at(Function::parse("A+B*C", "w"), {{"A", 1}, {"B", 0}, {"C", 0}}), 1);
  EXPECT_EQ(at(Function::parse("A'", "w"), {{"A", 1}}), 0);
  EXPECT_EQ(at(Function::parse("!(A|B)", "w"), {{"A", 0}, {"B", 0}}), 1);
  EXPECT_EQ(at(Function::parse("A^B&C", "w"), {{"A", 1}, {"B", 1}, {"C", 0}}), 1);
  EXPECT_EQ(at(Function::parse("A|B^C", "w"), {{"A", 1}, {"B", 1}, {"C", 1}}), 1);
  EXPECT_EQ(at(Function::parse("1&!0", "w"), {}), 1);
  EXPECT_EQ(at(Function::parse("IQ", "w"), {{"IQ", 0}}), 0);
}

TEST(Function, GarbledFunctionsFailNamingThePlace) {
  for (const char* bad : {"", "  ", "D&", "&D", "(D|SCE", "D|SCE)", "D$SCE", "!", "D||SCE", "2A"}) {
    try {
      Function::parse(bad, "cells.lib:42");
      ADD_FAILURE() << "parsed: '" << bad << "'";
    } catch (const decor::kit::LibertyError& e) {
      EXPECT_NE(std::string(e.what()).find("cells.lib:42"), std::string::npos) << e.what();
    }
  }
}

TEST(Function, MissingLevelFails) {
  const Function f = Function::parse("D&!SCE", "cells.lib:7");
  EXPECT_THROW(f.eval({{"D", 1}}), std::runtime_error);
}

TEST(Function, DecidesUnderEveryLevelLeftOut) {
  const Function scan = Function::parse("(D&!SCE) | (SCD&SCE)", "w");
  EXPECT_TRUE(decides(scan, "D", {{"SCE", 0}}));          // SCD left out: either level
  EXPECT_FALSE(decides(scan, "D", {{"SCE", 1}}));
  EXPECT_FALSE(decides(scan, "SCE", {{"D", 1}}));         // SCD = 1 leaves SCE without effect
  EXPECT_TRUE(decides(scan, "SCE", {{"D", 1}, {"SCD", 0}}));
  EXPECT_TRUE(decides(scan, "SCE", {{"D", 0}, {"SCD", 1}}));
  EXPECT_FALSE(decides(scan, "SCE", {{"D", 1}, {"SCD", 1}}));
  const Function en = Function::parse("(D&DE) | (IQ&!DE)", "w");
  EXPECT_TRUE(decides(en, "D", {{"DE", 1}}));
  EXPECT_FALSE(decides(en, "DE", {{"D", 1}}));            // IQ left out: IQ = 1 gives no change
  EXPECT_TRUE(decides(en, "DE", {{"D", 1}, {"IQ", 0}}));
  EXPECT_TRUE(decides(en, "DE", {{"D", 0}, {"IQ", 1}}));
  EXPECT_FALSE(decides(en, "CLK", {}));                   // a name the function lacks
}

TEST(When, LevelsOfLiterals) {
  const std::set<std::string> pins = {"CLK", "D", "SCD", "SCE", "Q"};
  EXPECT_EQ(when_levels("D&!SCD", pins, "w"), (std::map<std::string, int>{{"D", 1}, {"SCD", 0}}));
  EXPECT_EQ(when_levels(" !D & Q ", pins, "w"), (std::map<std::string, int>{{"D", 0}, {"Q", 1}}));
  EXPECT_EQ(when_levels("!SCE", pins, "w"), (std::map<std::string, int>{{"SCE", 0}}));
}

TEST(When, GarbledOrUnknownFailsNamingThePlace) {
  const std::set<std::string> pins = {"CLK", "D", "SCD", "SCE", "Q"};
  for (const char* bad : {"", "!", "D&&SCE", "D|SCE", "D&!", "nokit_pin", "D&D", "D&!D", "(D)"}) {
    try {
      when_levels(bad, pins, "sdfxtp.toml:51");
      ADD_FAILURE() << "read: '" << bad << "'";
    } catch (const decor::kit::LibertyError& e) {
      EXPECT_NE(std::string(e.what()).find("sdfxtp.toml:51"), std::string::npos) << e.what();
    }
  }
}

TEST(When, TextFollowsTheOrderGiven) {
  EXPECT_EQ(when_text({{"SCD", 0}, {"D", 1}}, {"D", "SCD"}), "D&!SCD");
  EXPECT_EQ(when_text({{"SCD", 0}, {"D", 1}}, {"SCD", "D"}), "!SCD&D");
  EXPECT_EQ(when_text({{"Q", 0}, {"D", 1}}, {"D"}), "D&!Q");
  EXPECT_EQ(when_text({}, {"D"}), "");
}

}  // namespace test_kit_function
