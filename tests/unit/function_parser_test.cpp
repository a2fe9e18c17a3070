// ---------------------------------------------------------------------------
// function_parser_test.cpp - Liberty function parsing and evaluation
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "core/types.h"
#include "logic/function.h"
#include "test_support.h"

namespace {

// Truth table over `pins`, first pin the most significant bit
std::string truth_table(const ct::Function& function, const std::vector<std::string>& pins) {
  std::string table;
  for (std::size_t code = 0; code < (std::size_t{1} << pins.size()); ++code) {
    std::map<std::string, bool> levels;
    for (std::size_t i = 0; i < pins.size(); ++i) levels[pins[i]] = (code >> (pins.size() - 1 - i)) & 1;
    table += function.evaluate(levels) ? '1' : '0';
  }
  return table;
}

std::string failure_of(const std::string& text) {
  return ct::test::failure_of([&] { ct::Function function(text); });
}

}  // namespace

TEST(FunctionParser, PinsInOrderOfFirstUse) {
  ct::Function function("(!A1&!B1) | (!A2&!B1)");
  EXPECT_EQ(function.pins(), (std::vector<std::string>{"A1", "B1", "A2"}));
  EXPECT_EQ(function.text(), "(!A1&!B1) | (!A2&!B1)");
}

TEST(FunctionParser, AndBindsTighterThanOr) {
  // A|B&C reads A|(B&C), and A&B|C reads (A&B)|C
  EXPECT_EQ(truth_table(ct::Function("A|B&C"), {"A", "B", "C"}), "00011111");
  EXPECT_EQ(truth_table(ct::Function("A&B|C"), {"A", "B", "C"}), "01010111");
  EXPECT_EQ(truth_table(ct::Function("A+B*C"), {"A", "B", "C"}), "00011111");
}

TEST(FunctionParser, JuxtapositionIsAnd) {
  EXPECT_EQ(truth_table(ct::Function("A B"), {"A", "B"}), "0001");
  EXPECT_EQ(truth_table(ct::Function("A B|C"), {"A", "B", "C"}), "01010111");
  EXPECT_EQ(truth_table(ct::Function("A(B|C)"), {"A", "B", "C"}), "00000111");
  EXPECT_EQ(truth_table(ct::Function("A !B"), {"A", "B"}), "0010");
}

TEST(FunctionParser, NegationBindsTightest) {
  EXPECT_EQ(truth_table(ct::Function("!A&B"), {"A", "B"}), "0100");
  EXPECT_EQ(truth_table(ct::Function("A'&B"), {"A", "B"}), "0100");
  EXPECT_EQ(truth_table(ct::Function("!(A&B)"), {"A", "B"}), "1110");
  EXPECT_EQ(truth_table(ct::Function("(A&B)'"), {"A", "B"}), "1110");
  EXPECT_EQ(truth_table(ct::Function("A''"), {"A"}), "01");
  EXPECT_EQ(truth_table(ct::Function("!!A"), {"A"}), "01");
}

TEST(FunctionParser, XorBindsTighterThanAnd) {
  // A&B^C reads A&(B^C), as OpenSTA reads it
  EXPECT_EQ(truth_table(ct::Function("A&B^C"), {"A", "B", "C"}), "00000110");
  EXPECT_EQ(truth_table(ct::Function("A^B&C"), {"A", "B", "C"}), "00010100");
  EXPECT_EQ(truth_table(ct::Function("A^B|C"), {"A", "B", "C"}), "01111101");
}

TEST(FunctionParser, Constants) {
  EXPECT_EQ(truth_table(ct::Function("1"), {}), "1");
  EXPECT_EQ(truth_table(ct::Function("0"), {}), "0");
  EXPECT_EQ(truth_table(ct::Function("A|0"), {"A"}), "01");
  EXPECT_EQ(truth_table(ct::Function("A&1"), {"A"}), "01");
  EXPECT_TRUE(ct::Function("1").pins().empty());
}

TEST(FunctionParser, A21oiTable) {
  // pins A1 A2 B1: Y = !((A1&A2)|B1)
  ct::Function y("(!A1&!B1) | (!A2&!B1)");
  EXPECT_EQ(truth_table(y, {"A1", "A2", "B1"}), "10101000");
}

TEST(FunctionParser, Mux2Table) {
  ct::Function x("(A0&!S) | (A1&S)");
  // pins A0 A1 S
  EXPECT_EQ(truth_table(x, {"A0", "A1", "S"}), "00011011");
}

TEST(FunctionParser, FullAdderTables) {
  ct::Function cout("(A&B) | (A&CIN) | (B&CIN)");
  ct::Function sum("(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)");
  EXPECT_EQ(truth_table(cout, {"A", "B", "CIN"}), "00010111");
  EXPECT_EQ(truth_table(sum, {"A", "B", "CIN"}), "01101001");
  EXPECT_EQ(truth_table(ct::Function("A^B^CIN"), {"A", "B", "CIN"}), "01101001");
}

TEST(FunctionParser, GarbledFails) {
  for (const char* text : {"A1 && B1", "A1 & | B1", "A1 $ B1", "A1 | | B1", "A1 B1)", "!'A1", "2", "10",
                           "1A", "A1 ^^ B1", "()", "A1[0]"})
    EXPECT_THROW(ct::Function{text}, ct::Error) << text;
}

TEST(FunctionParser, TruncatedFails) {
  for (const char* text : {"(A1&B1", "A1&", "A1|", "!", "((A1)", "A1^", ""})
    EXPECT_THROW(ct::Function{text}, ct::Error) << text;
}

TEST(FunctionParser, MessageNamesStringAndPosition) {
  EXPECT_EQ(failure_of("A1 && B1"),
            "Liberty function \"A1 && B1\" at position 5: expected a pin, 0, 1, '!' or '(' but found '&'");
  EXPECT_EQ(failure_of("A1 $ B1"), "Liberty function \"A1 $ B1\" at position 4: unexpected '$'");
  EXPECT_EQ(failure_of("(A1&B1"),
            "Liberty function \"(A1&B1\" at position 7: missing ')' at the end of the function");
  EXPECT_EQ(failure_of("A1&"),
            "Liberty function \"A1&\" at position 4: expected a pin, 0, 1, '!' or '(' but the function ends");
}

TEST(FunctionParser, MissingLevelFails) {
  ct::Function function("A&B");
  // A=0 decides the AND, yet B's missing level must still fail
  EXPECT_THROW(function.evaluate({{"A", false}}), ct::Error);
  EXPECT_THROW(function.evaluate({}), ct::Error);
  EXPECT_FALSE(function.evaluate({{"A", false}, {"B", true}}));
}

TEST(FunctionParser, PinOrderLevels) {
  ct::Function function("B&!A");  // pins() is B, A
  EXPECT_TRUE(function.evaluate_in_pin_order({true, false}));
  EXPECT_FALSE(function.evaluate_in_pin_order({false, true}));
  EXPECT_THROW(function.evaluate_in_pin_order({true}), ct::Error);
  EXPECT_THROW(function.evaluate_in_pin_order({true, false, true}), ct::Error);
}
