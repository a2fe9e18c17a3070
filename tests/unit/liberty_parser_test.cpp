// ---------------------------------------------------------------------------
// liberty_parser_test.cpp - generic Liberty parser
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <chrono>

#include "core/types.h"
#include "liberty/parser.h"
#include "test_support.h"

using ct::LibertyGroup;
using ct::parse_liberty;
using ct::test::kit_lib;
using ct::test::read_text;

namespace {

const char* const small_library = R"(/* head comment */
library (demo) {
  define(driver_model, library, string);
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  cell ("demo_inv") {
    area : 3.75;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (t2x2) {
          index_1 ("0.01, \
0.1");
          index_2 ("0.001, 0.01");
          values ("1, 2", \
                  "3, 4");
        }
      }
    }
  }
}
)";

// The message names the source and the line of the fault
void expect_error_at(const std::string& text, int line, const std::string& words) {
  try {
    parse_liberty(text, "case.lib");
    ADD_FAILURE() << "no error for:\n" << text;
  } catch (const ct::Error& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("case.lib:" + std::to_string(line) + ":"), std::string::npos) << message;
    EXPECT_NE(message.find(words), std::string::npos) << message;
  }
}

}  // namespace

TEST(LibertyParser, ReadsGroupsAttributesAndDefines) {
  LibertyGroup library = parse_liberty(small_library, "small.lib");
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.name(), "demo");
  EXPECT_EQ(library.line, 2);
  ASSERT_NE(library.find_attribute("define"), nullptr);
  EXPECT_EQ(library.find_attribute("define")->values.size(), 3u);
  EXPECT_EQ(library.find_attribute("delay_model")->values.front().text, "table_lookup");
  EXPECT_FALSE(library.find_attribute("delay_model")->values.front().quoted);
  EXPECT_TRUE(library.find_attribute("time_unit")->values.front().quoted);
  const ct::LibertyAttribute* load_unit = library.find_attribute("capacitive_load_unit");
  ASSERT_NE(load_unit, nullptr);
  EXPECT_TRUE(load_unit->complex);
  ASSERT_EQ(load_unit->values.size(), 2u);
  EXPECT_EQ(load_unit->values[1].text, "pf");

  const LibertyGroup* cell = library.find_group("cell", "demo_inv");
  ASSERT_NE(cell, nullptr);
  const LibertyGroup* table = cell->find_group("pin", "Y")->find_groups("timing").at(0)
                                  ->find_groups("cell_rise").at(0);
  const ct::LibertyAttribute* index_1 = table->find_attribute("index_1");
  EXPECT_EQ(ct::liberty_number_list(index_1->values.front(), "small.lib", index_1->line),
            (std::vector<double>{0.01, 0.1}));
  const ct::LibertyAttribute* values = table->find_attribute("values");
  ASSERT_EQ(values->values.size(), 2u);
  EXPECT_EQ(ct::liberty_number_list(values->values[1], "small.lib", values->line),
            (std::vector<double>{3, 4}));
  EXPECT_EQ(values->line, 20);
}

TEST(LibertyParser, ReadsKitLibraryQuickly) {
  auto start = std::chrono::steady_clock::now();
  LibertyGroup library = ct::read_liberty_file(kit_lib("tt_025C_1v80"));
  double seconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  EXPECT_LT(seconds, 2.0);
  EXPECT_EQ(library.name(), "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_GT(library.find_groups("cell").size(), 400u);
  EXPECT_NE(library.find_group("cell", "sky130_fd_sc_hd__a21oi_2"), nullptr);
}

TEST(LibertyParser, GarbledFails) {
  // Missing closing brace of the pin group
  expect_error_at("library (x) {\n  cell (c) {\n    pin (A) {\n      direction : input;\n  }\n}\n",
                  7, "end of file inside");
  // Stray token inside a group
  expect_error_at("library (x) {\n  area : 1 ;;\n}\n", 2, "';'");
  expect_error_at("library (x) {\n  area : 1 2;\n}\n", 2, "expected ';'");
  expect_error_at("library (x) {\n  area 1;\n}\n", 2, "expected ':' or '('");
  // Stray closing brace after the library
  expect_error_at("library (x) {\n  area : 1;\n}\n}\n", 4, "stray");
  // A backslash that continues no line
  expect_error_at("library (x) {\n  area : \\ 1;\n}\n", 2, "backslash");
  expect_error_at("", 1, "expected a group");
}

TEST(LibertyParser, TruncatedFails) {
  expect_error_at("library (x) {\n  area : 1;\n", 3, "end of file inside library (x)");
  expect_error_at("library (x) {\n  time_unit : \"1n", 2, "string not closed");
  expect_error_at("library (x) {\n  /* comment\n  area : 1;\n", 2, "comment not closed");
  expect_error_at("library (x) {\n  values (\"1, 2\", \\\n", 3, "expected a value");
}

TEST(LibertyParser, TruncatedKitFileFails) {
  std::string text = read_text(kit_lib("tt_025C_1v80"));
  std::string half = text.substr(0, text.size() / 2);
  EXPECT_THROW(parse_liberty(half, "half.lib"), ct::Error);
}

TEST(LibertyParser, MissingFileFails) {
  EXPECT_THROW(ct::read_liberty_file(CT_SOURCE_DIR "/tests/cases/liberty/no_such_file.lib"),
               ct::Error);
}

TEST(LibertyParser, BadNumbersFail) {
  EXPECT_THROW(ct::liberty_number({"1.5x", false}, "n.lib", 1), ct::Error);
  EXPECT_THROW(ct::liberty_number({"", false}, "n.lib", 1), ct::Error);
  EXPECT_THROW(ct::liberty_number({"nan", false}, "n.lib", 1), ct::Error);
  EXPECT_THROW(ct::liberty_number_list({"1, 2,", true}, "n.lib", 1), ct::Error);
  EXPECT_THROW(ct::liberty_number_list({"1; 2", true}, "n.lib", 1), ct::Error);
  EXPECT_EQ(ct::liberty_number({"-2.5e-3", false}, "n.lib", 1), -2.5e-3);
}
